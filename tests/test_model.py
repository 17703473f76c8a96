import dataclasses
import math

import numpy as np
import pytest

from binwell import channel, decode, model
from binwell.measure import MeasureError, Table
from synthetic import loop_run

# An ideal channel: 1 pF, trip 0.9 V below the release, 100 ns from trip to release with the pulse at 50 ns,
# followers with unit slope 1 V down, and memory steps of 0.1 V.
IDEAL = model.Parameters(
    corner="typical", vdd_v=3.3, vref_v=2.4, c_pd_f=1e-12, i_dark_a=0.0, top_leak_a_per_v=0.0, trip_offset_v=0.0,
    q_th_c=0.9e-12,
    reset_release_v=3.3, dead_time=((100e-9, 100e-9), (800e-9, 100e-9)),
    comparator_delay=((100e-9, 50e-9), (800e-9, 50e-9)),
    memory_level_v=tuple(1.6 + 0.1 * level for level in range(20)),
    follower_pd=((0.5, 3.5), (-0.5, 2.5)), follower_mem=((1.0, 3.5), (0.0, 2.5)),
)
RELEASE = 3.7e-6  # the bench's first reset release


def ideal_record():
    vin = list(np.linspace(0.5, 3.5, 31))
    return {
        "corner": "typical", "source": "model", "c_pd_f": 1e-12, "q_th_c": 0.9e-12,
        "t_d": [[100e-9, 100e-9], [400e-9, 100e-9], [800e-9, 100e-9]], "t_s_s": 20.5e-6, "t_rr_s": 0.5e-6,
        "step_table_v": [0.003 + 0.1 * level for level in range(20)],
        "follower_pd": {"vin_v": vin, "vout_v": [v - 1.0 for v in vin]}, "release_kick_v": 0.0,
    }


# TRIP OFFSET

def trip_table(trip_at, falls=1, falling=True):
    """PD 40 mV above VREF ramping to 40 mV below it (or back up), and the comparator's output falling where PD
    is trip_at above VREF, then switching again each microsecond for each further fall."""
    t = np.linspace(0.0, 30e-6, 3001)
    overdrive = np.interp(t, [0.0, 30e-6], [0.04, -0.04] if falling else [-0.04, 0.04])
    first = (0.04 - trip_at) / 0.08 * 30e-6
    trip_b = np.full_like(t, 3.3)
    for edge in range(2 * falls - 1):
        trip_b[t >= first + 0.5e-6 * edge] = 0.0 if edge % 2 == 0 else 3.3
    return Table(x=t, columns={"pd": 2.4 + overdrive, "vref": np.full_like(t, 2.4), "trip_b": trip_b})


@pytest.mark.parametrize("trip_at", [-0.002, 0.0015])
def test_trip_offset_known_answer_and_sign(trip_at):
    assert model.trip_offset(trip_table(trip_at), 0.0, 30e-6) == pytest.approx(trip_at, abs=2e-5)


def test_trip_offset_needs_one_fall_on_a_falling_ramp():
    with pytest.raises(MeasureError, match="falls 3 times"):
        model.trip_offset(trip_table(-0.002, falls=3), 0.0, 30e-6)
    with pytest.raises(MeasureError, match="does not ramp down"):
        model.trip_offset(trip_table(-0.002, falling=False), 0.0, 30e-6)
    flat = trip_table(-0.002)
    flat.columns["trip_b"] = np.full_like(flat.x, 3.3)
    with pytest.raises(MeasureError, match="does not switch"):
        model.trip_offset(flat, 0.0, 30e-6)


# PULSE DELAY

def test_pulse_delay_known_answer():
    table, _ = loop_run(current=800e-9, delay=60e-9, width=40e-9)
    ramp = channel.loop_events(table, 3.3, 800e-9, channel.Schedule(exposure=20e-6, read=False))
    assert model.pulse_delay(ramp) == pytest.approx(60e-9, abs=1.5e-9)
    table, _ = loop_run(current=400e-9, delay=90e-9, width=30e-9)
    ramp = channel.loop_events(table, 3.3, 400e-9, channel.Schedule(exposure=20e-6, read=False))
    assert model.pulse_delay(ramp) == pytest.approx(90e-9, abs=1.5e-9)


def test_pulse_delay_without_pulse_fails():
    ramp = channel.Ramp(800e-9, np.array([1e-6]), np.array([2e-6]), np.array([[1.5e-6, 1.6e-6]]), 1e-12, 1e-12, 1e-7)
    with pytest.raises(MeasureError, match="no reset pulse"):
        model.pulse_delay(ramp)


# PARAMETERS FROM BLOCK RUNS

def block_parameters(trip, delays=None):
    record = ideal_record()
    delays = delays or {100e-9: 50e-9, 400e-9: 50e-9, 800e-9: 50e-9}
    return model.from_block_runs(record, 3.3, trip, 3.3, [1.6, 1.7, 1.8], ((1.0, 3.0), (0.0, 2.0)), delays)


def test_block_parameters_keep_the_measured_charge_and_delays():
    parameters = block_parameters(0.002, {100e-9: 70e-9, 400e-9: 60e-9, 800e-9: 50e-9})
    assert parameters.q_th_c == pytest.approx(0.9e-12)
    assert parameters.trip_offset_v == pytest.approx(0.002)
    assert np.asarray(parameters.dead_time) == pytest.approx(np.array([[100e-9, 100e-9], [400e-9, 100e-9],
                                                                        [800e-9, 100e-9]]))
    assert np.asarray(parameters.comparator_delay) == pytest.approx(np.array([[100e-9, 70e-9], [400e-9, 60e-9],
                                                                               [800e-9, 50e-9]]))
    assert parameters.vref_v == pytest.approx(2.4)


def test_parameters_reject_delays_that_do_not_fit():
    with pytest.raises(MeasureError, match="not at the currents"):
        block_parameters(0.0, {100e-9: 50e-9, 800e-9: 50e-9})
    with pytest.raises(MeasureError, match="does not start between"):
        block_parameters(0.0, {100e-9: 50e-9, 400e-9: 120e-9, 800e-9: 50e-9})
    with pytest.raises(MeasureError, match="does not start between"):
        block_parameters(0.0, {100e-9: 50e-9, 400e-9: 0.0, 800e-9: 50e-9})


# LEAK ABOVE VDDH

def dark_table(start_above, drift_per_us):
    t = np.linspace(0.0, 24.5e-6, 2451)
    schedule = channel.Schedule(exposure=20e-6)
    pd = np.where(t < schedule.release, 3.3, 3.3 + start_above - drift_per_us * (t - schedule.release) * 1e6)
    return Table(x=t, columns={"pd": pd}), schedule


def test_top_leak_known_answer():
    # 2 mV/us on 1 pF is 2 nA, less the 10 pA of dark current, at 19 mV above VDDH on average over the window
    table, schedule = dark_table(0.038, 0.002)
    mean_above = 0.038 - 0.002 * (1.0 + 19.8) / 2
    assert model.top_leak(table, schedule, 1e-12, 3.3) == pytest.approx((2e-9 - model.DARK) / mean_above, rel=1e-3)
    table, schedule = dark_table(0.038, 0.001)
    assert model.top_leak(table, schedule, 2e-12, 3.3) == pytest.approx((2e-9 - model.DARK) / (0.038 - 0.001 * 10.4),
                                                                         rel=1e-3)


def test_no_top_leak_below_vddh_or_while_rising():
    assert model.top_leak(*dark_table(-0.01, 0.0001), 1e-12, 3.3) == 0.0
    assert model.top_leak(*dark_table(0.02, -0.0001), 1e-12, 3.3) == 0.0


# PARAMETER FILE

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "channel.params"
    model.write_parameters(path, IDEAL, "ideal channel\nfor the tests")
    assert path.read_text().startswith("# ideal channel\n# for the tests\ncorner typical\n")
    back = model.read_parameters(path)
    for field in dataclasses.fields(model.Parameters):
        want, got = getattr(IDEAL, field.name), getattr(back, field.name)
        if isinstance(want, str):
            assert got == want
        else:
            assert np.asarray(got, dtype=float) == pytest.approx(np.asarray(want, dtype=float), rel=1e-8)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("q_th_c 9e-13\n", ""), "missing q_th_c"),
    (lambda text: text.replace("q_th_c 9e-13", "q_th_c 0.9p"), "not a number"),
    (lambda text: text.replace("q_th_c 9e-13", "q_th_c 9e-13 1"), "garbled"),
    (lambda text: text + "gain 2\n", "garbled"),
    (lambda text: text.replace("corner typical\n", ""), "missing corner"),
])
def test_parameter_file_faults(tmp_path, change, message):
    path = tmp_path / "channel.params"
    model.write_parameters(path, IDEAL, "test")
    path.write_text(change(path.read_text()))
    with pytest.raises(model.ModelError, match=message):
        model.read_parameters(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.read_parameters(tmp_path / "none.params")


# TABLES

def test_follower_interpolates_and_extends_its_end_slopes():
    transfer = ((1.0, 2.0, 3.0), (0.5, 1.0, 2.0))
    assert model.follower(transfer, 1.5) == pytest.approx(0.75)
    assert model.follower(transfer, 2.5) == pytest.approx(1.5)
    assert model.follower(transfer, 0.0) == pytest.approx(0.0)
    assert model.follower(transfer, 4.0) == pytest.approx(3.0)
    with pytest.raises(model.ModelError, match="rising inputs"):
        model.follower(((2.0, 1.0), (0.0, 1.0)), 1.5)


def test_memory_goes_on_with_its_last_step():
    assert model.memory_at((1.0, 1.1, 1.25), 2) == pytest.approx(1.25)
    assert model.memory_at((1.0, 1.1, 1.25), 4) == pytest.approx(1.55)


# MODEL RUNS

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model"))


def run(tmp_path, compiled, currents, parameters=IDEAL):
    path = tmp_path / "channel.params"
    model.write_parameters(path, parameters, "test")
    return model.run_model(tmp_path, path, currents, compiled=compiled)


def expected_count(current, parameters=IDEAL, exposure=20e-6):
    """Resets whose pulse starts before EN_LOOP falls, for the ideal channel's constant delays."""
    period = parameters.q_th_c / current + parameters.dead_time[0][1]
    return int(math.floor((exposure - parameters.q_th_c / current - parameters.comparator_delay[0][1]) / period)) + 1


def test_model_reads_known_answer(tmp_path, compiled):
    dark, bright = run(tmp_path, compiled, [0.0, 400e-9])
    assert dark.resets == 0 and dark.reads.pd_signal == pytest.approx(2.3, abs=1e-9)
    assert bright.resets == expected_count(400e-9) == 8
    period = 0.9e-12 / 400e-9 + 100e-9
    pd_signal = 3.3 - 400e-9 * (20.5e-6 - 8 * period) / 1e-12
    assert bright.reads.pd_signal == pytest.approx(pd_signal - 1.0, abs=1e-6)
    assert bright.reads.pd_reference == pytest.approx(3.3 - 400e-9 * 0.5e-6 / 1e-12 - 1.0, abs=1e-6)
    assert bright.reads.mem_signal - bright.reads.mem_reference == pytest.approx(0.8, abs=1e-9)


def test_pulse_needs_en_loop_at_its_start(tmp_path, compiled):
    # the ninth trip comes 30 ns (gated, 50 ns delay) or 70 ns (counted) before EN_LOOP falls
    period = lambda current: 0.9e-12 / current + 100e-9
    late = 0.9e-12 / ((20e-6 - 30e-9 - 8 * 100e-9) / 9)
    early = 0.9e-12 / ((20e-6 - 70e-9 - 8 * 100e-9) / 9)
    for current, count in ((late, 8), (early, 9)):
        assert 8 * period(current) + 0.9e-12 / current < 20e-6
        (cycle,) = run(tmp_path, compiled, [current])
        assert cycle.resets == count, current


def test_model_decodes_to_its_own_current(tmp_path, compiled):
    currents = [0.0, 10e-9, 100e-9, 400e-9, 800e-9]
    # with the bench's dark current, which the decode counts as photocurrent
    cycles = run(tmp_path, compiled, currents, dataclasses.replace(IDEAL, i_dark_a=model.DARK))
    calibration = model.model_calibration(ideal_record(), cycles[0])
    assert calibration.step_table_v[0] == pytest.approx(0.0, abs=1e-12)
    for cycle in cycles[1:]:
        result = decode.decode(calibration, *cycle.reads)
        assert result.m == cycle.resets
        assert result.i_ph == pytest.approx(cycle.current + model.DARK, rel=2e-5)


def test_model_run_faults(tmp_path, compiled):
    with pytest.raises(model.ModelError, match="none negative"):
        run(tmp_path, compiled, [-1e-9])
    path = tmp_path / "broken.params"
    model.write_parameters(path, IDEAL, "test")
    path.write_text(path.read_text().replace("c_pd_f", "cpd"))
    with pytest.raises(model.ModelError, match="failed"):
        model.run_model(tmp_path, path, [1e-7], compiled=compiled)


def test_model_leaks_above_vddh_only(tmp_path, compiled):
    # 10 nA/V above VDDH, released 20 mV above it: the dark cycle decays towards VDDH, a bright one passes
    # the top in a few ns and then falls at I / C_pd
    leak = 10e-9
    parameters = dataclasses.replace(IDEAL, top_leak_a_per_v=leak, reset_release_v=3.32)
    dark, bright = run(tmp_path, compiled, [0.0, 400e-9], parameters)
    assert dark.reads.pd_signal == pytest.approx(3.3 + 0.02 * math.exp(-leak * 20.5e-6 / 1e-12) - 1.0, abs=1e-7)
    assert dark.reads.pd_reference == pytest.approx(3.3 + 0.02 * math.exp(-leak * 0.5e-6 / 1e-12) - 1.0, abs=1e-7)
    above = 1e-12 / leak * math.log((400e-9 + leak * 0.02) / 400e-9)
    assert bright.reads.pd_reference == pytest.approx(3.3 - 400e-9 * (0.5e-6 - above) / 1e-12 - 1.0, abs=1e-7)


def test_garbled_reads_fail(tmp_path):
    path = tmp_path / "model.reads"
    path.write_text("# header\n4e-07 8 1.2 0.7 1.8 nan\n")
    with pytest.raises(model.ModelError, match="not finite"):
        model.read_cycles(path, 1)
    path.write_text("4e-07 8 1.2 0.7 1.8\n")
    with pytest.raises(model.ModelError, match="garbled"):
        model.read_cycles(path, 1)
    path.write_text("4e-07 8 1.2 0.7 1.8 2.0\n")
    with pytest.raises(model.ModelError, match="1 cycles, expected 2"):
        model.read_cycles(path, 2)


def test_model_follower_matches_the_python_table(tmp_path, compiled):
    # a bent PD transfer of seven points, read inside its range and past its top
    vin = (0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.2)
    vout = tuple(0.8 * v - 0.6 - 0.05 * (v - 0.5) ** 2 for v in vin)
    parameters = dataclasses.replace(IDEAL, follower_pd=(vin, vout))
    dark, cycle = run(tmp_path, compiled, [0.0, 400e-9], parameters)
    period = 0.9e-12 / 400e-9 + 100e-9
    pd_signal = 3.3 - 400e-9 * (20.5e-6 - 8 * period) / 1e-12
    assert cycle.reads.pd_signal == pytest.approx(model.follower((vin, vout), pd_signal), abs=1e-6)
    assert cycle.reads.pd_reference == pytest.approx(model.follower((vin, vout), 3.3 - 0.2), abs=1e-6)
    top_slope = (vout[-1] - vout[-2]) / (vin[-1] - vin[-2])
    assert dark.reads.pd_signal == pytest.approx(vout[-1] + 0.1 * top_slope, abs=1e-6)


# RECORDS

def test_sweep_currents_span_the_range():
    currents = model.sweep_currents(5)
    assert currents[0] == pytest.approx(10e-9) and currents[-1] == pytest.approx(800e-9)
    assert np.all(np.diff(np.log(currents)) == pytest.approx(np.log(80) / 4))
    with pytest.raises(model.ModelError):
        model.sweep_currents(1)


def test_calibrated_sweep_of_the_ideal_channel(tmp_path, compiled):
    parameters = dataclasses.replace(IDEAL, i_dark_a=model.DARK)
    cycles = run(tmp_path, compiled, [0.0, 500e-9, 10e-9, 400e-9, 800e-9], parameters)
    points, fit = model.calibrated_sweep(ideal_record(), cycles[0], cycles[1], cycles[2:])
    assert fit.count == cycles[1].resets
    assert [point.current for point in points] == [10e-9, 400e-9, 800e-9]
    for point in points:
        assert point.error_pct == pytest.approx(model.DARK / point.current * 100, abs=5e-3)
        assert point.m == point.resets


def test_heartbeat_spans_zero_to_one():
    beat = model.heartbeat(np.linspace(0.0, 1.0, 20001), 1.0)
    assert beat.min() == pytest.approx(0.0, abs=1e-6) and beat.max() == pytest.approx(1.0, abs=1e-6)


def test_pulse_amplitude_known_answers():
    times = np.arange(500) / 100.0
    assert model.pulse_amplitude(times, 600e-9 + 6e-9 * model.heartbeat(times, 1.2), 1.2) == pytest.approx(6e-9,
                                                                                                        rel=1e-6)
    assert model.pulse_amplitude(times, 1.0 + 0.5 * np.sin(2 * np.pi * 1.2 * times), 1.2) == pytest.approx(1.0,
                                                                                                        rel=1e-6)


def test_pulse_amplitude_needs_a_whole_beat():
    times = np.arange(50) / 100.0
    with pytest.raises(model.ModelError, match="whole beat"):
        model.pulse_amplitude(times, np.ones_like(times), 1.2)
    with pytest.raises(MeasureError):
        model.pulse_amplitude(times, np.ones(10), 1.2)


def test_ppg_shot_noise_has_its_size_and_seed():
    times, currents, noisy = model.ppg_currents(600e-9, 6e-9, 1.2, 100.0, 40.0, 20e-6, seed=3)
    assert times.size == 4000 and np.all(currents >= 600e-9) and np.all(currents <= 606e-9 + 1e-18)
    expected = np.sqrt(600e-9 * model.ELECTRON / 20e-6)
    assert np.std(noisy - currents) == pytest.approx(expected, rel=0.05)
    assert np.array_equal(noisy, model.ppg_currents(600e-9, 6e-9, 1.2, 100.0, 40.0, 20e-6, seed=3)[2])
    with pytest.raises(model.ModelError):
        model.ppg_currents(600e-9, 6e-9, 60.0, 100.0, 5.0, 20e-6)


# TRIP OFFSET, DELAY TABLES AND THE FILE'S UNITS

# Delays that fall with the current as the block runs' do, the pulse starting 10 ns before the release
DEAD_TIMES = {100e-9: 150e-9, 400e-9: 95e-9, 800e-9: 75e-9}
PULSE_WIDTH = 10e-9


def offset_parameters(record, trip):
    delays = {current: delay - PULSE_WIDTH for current, delay in record["t_d"]}
    return model.from_block_runs(record, 3.3, trip, 3.3, [1.6 + 0.1 * level for level in range(20)],
                                 ((1.0, 3.5), (0.0, 2.5)), delays)


def sloped_record():
    return {**ideal_record(), "t_d": [[current, delay] for current, delay in DEAD_TIMES.items()]}


# Each reset must take Q_th + I t_d(I) at every current, not only at the three currents of the t_d table,
# so the model decodes to its own current with the record that it was made from. The comparator trips
# 4 mV either side of VREF. (At -8 mV and 50 nA the delays held flat below the table's 100 nA would be
# shorter than the 160 ns from the crossing to the trip, and the model holds them at zero.)
@pytest.mark.parametrize("trip", [-0.004, 0.004])
@pytest.mark.parametrize("current", [50e-9, 200e-9, 400e-9, 600e-9])
def test_trip_offset_keeps_the_charge_of_a_reset_between_table_currents(tmp_path, compiled, current, trip):
    path = tmp_path / "channel.params"
    model.write_parameters(path, offset_parameters(sloped_record(), trip), "test")
    dark, cycle = model.run_model(tmp_path, path, [0.0, current], compiled=compiled)
    result = decode.decode(model.model_calibration(sloped_record(), dark), *cycle.reads)
    assert result.m == cycle.resets >= 1
    assert result.i_ph == pytest.approx(current + model.DARK, rel=2e-4)


# With no trip offset the model's delays must follow the decode's rule (linear in log(I) between the table's
# currents, flat beyond them): PD at the signal sample is its release level less the charge since the last
# release, one reset taking Q_th + I t_d(I).
@pytest.mark.parametrize("current", [50e-9, 200e-9, 600e-9])
def test_delays_between_and_beyond_the_table_follow_the_decode(tmp_path, compiled, current):
    parameters = dataclasses.replace(offset_parameters(sloped_record(), 0.0), i_dark_a=0.0)
    path = tmp_path / "channel.params"
    model.write_parameters(path, parameters, "test")
    (cycle,) = model.run_model(tmp_path, path, [current], compiled=compiled)
    dead_time = decode.reset_delay(decode.parse_calibration(sloped_record()), current)
    period = 0.9e-12 / current + dead_time
    assert cycle.resets == int((20e-6 - 0.9e-12 / current - (dead_time - PULSE_WIDTH)) // period) + 1
    pd_signal = 3.3 - current * (20.5e-6 - cycle.resets * period) / 1e-12
    assert cycle.reads.pd_signal == pytest.approx(pd_signal - 1.0, abs=1e-6)


# Past the top of its table MEM goes on with the last step (a table of four levels, 800 nA)
def test_memory_past_the_table_goes_on_with_its_last_step(tmp_path, compiled):
    parameters = dataclasses.replace(offset_parameters(sloped_record(), 0.0), memory_level_v=(1.6, 1.7, 1.81, 1.93))
    path = tmp_path / "channel.params"
    model.write_parameters(path, parameters, "test")
    (cycle,) = model.run_model(tmp_path, path, [800e-9], compiled=compiled)
    assert cycle.resets > 3
    level = 1.93 + (cycle.resets - 3) * 0.12
    assert cycle.reads.mem_signal == pytest.approx(level - 1.0, abs=1e-9)
    assert cycle.reads.mem_reference == pytest.approx(0.6, abs=1e-9)


# The block runs fix when each pulse starts after PD crosses VREF, so a trip offset of either sign must not
# move a pulse across the fall of EN_LOOP. With constant delays (100 ns to the release, 50 ns to the pulse)
# the ninth pulse starts 10 ns before EN_LOOP falls (nine counted) or 10 ns after it (eight). An offset of
# 4 mV taken with the wrong sign moves it by about 19 ns.
@pytest.mark.parametrize("trip", [0.0, 0.004, -0.004])
@pytest.mark.parametrize("margin, count", [(10e-9, 9), (-10e-9, 8)])
def test_trip_offset_of_either_sign_keeps_the_count(tmp_path, compiled, trip, margin, count):
    record = {**ideal_record(), "t_d": [[100e-9, 100e-9], [400e-9, 100e-9], [800e-9, 100e-9]]}
    parameters = offset_parameters(record, trip)
    pulse_delays = tuple((current, delay - 50e-9) for current, delay in parameters.dead_time)
    parameters = dataclasses.replace(parameters, comparator_delay=pulse_delays)
    current = 9 * 0.9e-12 / (20e-6 - margin - 8 * 100e-9 - 50e-9)
    path = tmp_path / "channel.params"
    model.write_parameters(path, parameters, "test")
    (cycle,) = model.run_model(tmp_path, path, [current], compiled=compiled)
    assert cycle.resets == count


# The parameter file is the model's only input, so a table out of order or a value in the wrong unit must
# stop it, as a garbled calibration record stops the decode.
@pytest.mark.parametrize("change", [
    lambda text: text.replace("dead_time 1e-07", "dead_time 9e-07"),
    lambda text: text.replace("c_pd_f 1e-12", "c_pd_f 1"),
    lambda text: text.replace("follower_pd 0.5 -0.5", "follower_pd 3.6 -0.5"),
])
def test_parameter_file_rejects_order_and_unit_slips(tmp_path, change):
    path = tmp_path / "channel.params"
    model.write_parameters(path, offset_parameters(sloped_record(), 0.0), "test")
    path.write_text(change(path.read_text()))
    with pytest.raises(model.ModelError):
        model.read_parameters(path)


# The decode solves I (t_s - t_rr - m t_d(I)) = m Q_th + C_pd dV. Reads made from that equation, with t_d
# falling with the current as in the block runs, must give their current back near the top of the range.
@pytest.mark.parametrize("current, count", [(200e-9, 4), (700e-9, 14)])
def test_decode_solves_its_equation_with_a_sloped_dead_time(current, count):
    calibration = decode.parse_calibration(sloped_record())
    dead_time = decode.reset_delay(calibration, current)
    dv = (current * (20.5e-6 - 0.5e-6 - count * dead_time) - count * 0.9e-12) / 1e-12
    assert 0.0 < dv < 0.9
    reads = (calibration.step_table_v[count], 0.0, 2.3 - dv, 2.3)
    result = decode.decode(calibration, *reads)
    assert result.m == count
    assert result.i_ph == pytest.approx(current, rel=1e-6)
