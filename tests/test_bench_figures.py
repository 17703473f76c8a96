import math

import numpy as np
import pytest

from binwell import channel, decode, figures
from binwell.measure import MeasureError, Table
from synthetic import VDD, loop_run
from test_decode import follower, record

SCHEDULE = channel.Schedule(exposure=20e-6, read=False)


# COUNT

def test_fifteenth_crossing_from_the_release():
    table, truth = loop_run()
    ramp = channel.loop_events(table, VDD, 800e-9, SCHEDULE)
    assert figures.crossing_time(ramp, SCHEDULE, 15) == pytest.approx(truth.crossings[14] - SCHEDULE.release, abs=1e-12)
    assert figures.crossing_time(ramp, SCHEDULE, 15) == pytest.approx(14 * 1.225e-6 + 1.125e-6, abs=1e-12)


def test_fewer_than_fifteen_crossings_fail():
    table, _ = loop_run(current=700e-9)
    ramp = channel.loop_events(table, VDD, 700e-9, SCHEDULE)
    assert len(ramp.crossings) == 14
    with pytest.raises(MeasureError, match="14 crossings in the exposure, no crossing 15"):
        figures.crossing_time(ramp, SCHEDULE, 15)
    steps = figures.steps(channel.memory_levels(table, ramp, SCHEDULE), len(ramp.pulses))
    with pytest.raises(MeasureError, match="14 memory steps, no step 15"):
        figures.step_spread_pct(steps, 15)


def test_steps_one_a_reset():
    assert list(figures.steps([1.6, 1.66, 1.71, 1.75, 1.75], 3)) == pytest.approx([0.06, 0.05, 0.04], rel=1e-6, abs=0)
    with pytest.raises(MeasureError, match="4 memory levels for 4 resets"):
        figures.steps([1.6, 1.66, 1.71, 1.75], 4)


@pytest.mark.parametrize("values", [[0.068, 0.061, 0.054], [0.054, 0.061, 0.068]])
def test_smallest_step_either_order(values):
    assert figures.smallest_step(values) == 0.054


def test_step_spread_of_the_synthetic_staircase():
    table, _ = loop_run()
    ramp = channel.loop_events(table, VDD, 800e-9, SCHEDULE)
    steps = figures.steps(channel.memory_levels(table, ramp, SCHEDULE), len(ramp.pulses))
    assert figures.step_spread_pct(steps) == pytest.approx(14 / 68 * 100, rel=1e-6, abs=0)
    assert figures.step_spread_pct(steps[::-1]) == pytest.approx(14 / 53 * 100, rel=1e-6, abs=0)


@pytest.mark.parametrize("values, message", [([], "no memory steps"), ([0.05, math.nan], "non-finite"),
                                             ([-0.01] + [0.05] * 14, "first memory step")])
def test_garbled_steps_fail(values, message):
    with pytest.raises(MeasureError, match=message):
        figures.smallest_step(values) if len(values) < 15 else figures.step_spread_pct(values)


def test_pulse_width():
    assert figures.pulse_width([[0.0, 30e-9], [1e-6, 1.04e-6]]) == pytest.approx(35e-9, rel=1e-6, abs=0)
    with pytest.raises(MeasureError, match="no start or no end"):
        figures.pulse_width([[0.0, 30e-9], [1e-6, math.nan]])
    with pytest.raises(MeasureError, match="no reset pulse"):
        figures.pulse_width(np.zeros((0, 2)))
    with pytest.raises(MeasureError, match="ends before"):
        figures.pulse_width([[1e-6, 0.9e-6]])


# WORST OF SEVERAL

@pytest.mark.parametrize("values", [[0.4, -2.5, 1.0], [-2.5, 1.0, 0.4], [1.0, 0.4, -2.5]])
def test_worst_magnitude_any_order(values):
    assert figures.worst_magnitude(values) == 2.5
    assert figures.worst_magnitude([-value for value in values]) == 2.5


@pytest.mark.parametrize("values, message", [([], "no errors"), ([1.0, math.nan], "non-finite")])
def test_worst_magnitude_garbled(values, message):
    with pytest.raises(MeasureError, match=message):
        figures.worst_magnitude(values)


def test_sweep_errors_fail_on_a_flag():
    good = decode.Decoded(i_ph=101e-9, m=3, dv=0.1, flags=())
    flagged = decode.Decoded(i_ph=math.nan, m=20, dv=0.1, flags=("over_range",))
    assert figures.sweep_errors([100e-9, 50e-9], [good, decode.Decoded(48e-9, 1, 0.1, ())]).worst_pct == pytest.approx(4.0, rel=1e-6, abs=0)
    with pytest.raises(MeasureError, match="800 nA .over_range."):
        figures.sweep_errors([100e-9, 800e-9], [good, flagged])


def test_point_error():
    calibration = decode.parse_calibration(record())
    _, error = figures.point_error(calibration, 10e-9, decode.Reads(1.6, 1.6, follower(3.0), follower(3.21)))
    assert error == pytest.approx(5.0, rel=1e-6, abs=0)
    result, error = figures.point_error(calibration, 10e-9, decode.Reads(1.6, 1.6, 0.0, 2.0))
    assert result.residual_range and math.isnan(error)


@pytest.mark.parametrize("order", [1, -1])
def test_mismatch_totals(order):
    dies = [figures.Die(1, {10e-9: 0.3, 800e-9: -1.2}, []),
            figures.Die(2, {10e-9: math.nan, 800e-9: 0.8}, ["10 nA: off_table"]),
            figures.Die(3, {10e-9: 2.1, 800e-9: 0.1}, [])][::order]
    assert figures.mismatch_totals(dies) == (2.1, 1)
    with pytest.raises(MeasureError, match="no read"):
        figures.mismatch_totals([figures.Die(1, {10e-9: math.nan}, ["calibration"])])


# CYCLE

def _cycle_table():
    t = np.linspace(0.0, 62.5e-6, 6251)
    samples = np.array([25e-6, 27e-6, 55e-6, 57e-6])

    def steps(values):
        return np.select([t < 26e-6, t < 40e-6, t < 56e-6], values[:3], values[3])

    table = Table(x=t, columns={"col_mem": steps([1.2, 0.7, 1.25, 0.71]), "col_pd": steps([1.5, 2.1, 1.4, 2.2])})
    return t, table, samples


def test_cycle_reads_known_answer():
    t, table, samples = _cycle_table()
    first, second = figures.cycle_reads(t, table, samples)
    assert first == decode.Reads(mem_signal=1.2, mem_reference=0.7, pd_signal=1.5, pd_reference=2.1)
    assert second == decode.Reads(mem_signal=1.25, mem_reference=0.71, pd_signal=1.4, pd_reference=2.2)
    with pytest.raises(MeasureError, match="expected 4 SAMPLE pulses in 2 cycles, saw 3"):
        figures.cycle_reads(t, table, samples[:3])


def _wake(t, high):
    return np.where(np.any([(t >= start) & (t < stop) for start, stop in high], axis=0), 1.2, 0.0)


def test_awake_windows():
    t = np.linspace(0.0, 62.5e-6, 6251)
    windows = figures.awake_windows(t, _wake(t, [(1.5e-6, 31.5e-6), (32.5e-6, 99.0)]), 0.6)
    assert windows == pytest.approx(np.array([[1.495e-6, 31.495e-6], [32.495e-6, 62.5e-6]]), abs=1e-12)
    with pytest.raises(MeasureError, match="high at the start"):
        figures.awake_windows(t, _wake(t, [(-1.0, 31.5e-6)]), 0.6)
    with pytest.raises(MeasureError, match="never rises"):
        figures.awake_windows(t, np.zeros_like(t), 0.6)


@pytest.mark.parametrize("dips", [(1.13, 1.16), (1.16, 1.13)])
def test_lowest_after_release_either_dip(dips):
    t = np.linspace(0.0, 36e-6, 36001)
    vddl_sw = np.full_like(t, 1.2)
    vddl_sw[t < 3e-6] = 0.0  # the header coming up, before the release
    vddl_sw[(t > 10e-6) & (t < 10.5e-6)] = dips[0]
    vddl_sw[(t > 30e-6) & (t < 30.5e-6)] = dips[1]
    reset_n = _wake(t, [(6e-6, 99.0)])
    lowest, at = figures.lowest_after_release(t, vddl_sw, reset_n, 0.6)
    assert lowest == pytest.approx(1.13, abs=1e-9)
    assert at == pytest.approx(10.001e-6 if dips[0] < dips[1] else 30.001e-6, abs=2e-9)
    with pytest.raises(MeasureError, match="not found"):
        figures.lowest_after_release(t, vddl_sw, np.zeros_like(t), 0.6)


def test_reset_deassertions():
    t = np.linspace(0.0, 62.5e-6, 62501)
    windows = np.array([[1.5e-6, 31.5e-6], [32.5e-6, 62.5e-6]])
    # released after each wake, dropped at each sleep
    clean = _wake(t, [(2.5e-6, 31.5e-6), (33.5e-6, 99.0)])
    assert figures.reset_deassertions(t, clean, 0.6, windows) == 0
    glitch = _wake(t, [(2.5e-6, 20e-6), (20.2e-6, 31.5e-6), (33.5e-6, 99.0)])
    assert figures.reset_deassertions(t, glitch, 0.6, windows) == 1


# SEQUENCE AT THE SHIFTERS

def test_sequence_at_shifters_known_answer():
    t = np.linspace(0.0, 36e-6, 36001)
    en_loop = np.where((t >= 9e-6) & (t < 29e-6), 3.3, 0.0)
    sample = _wake(t, [(30e-6, 30.5e-6), (31e-6, 31.5e-6)])
    width, samples = figures.sequence_at_shifters(t, en_loop, sample, 3.3, 1.2)
    assert width == pytest.approx(20e-6, abs=2e-9)
    assert samples == 2
    # SAMPLE judged at VDDL/2, EN_LOOP at VDD/2: an EN_LOOP at the low supply's level is no pulse
    with pytest.raises(MeasureError, match="one whole EN_LOOP"):
        figures.sequence_at_shifters(t, en_loop * 1.2 / 3.3 * 1.3, sample, 3.3, 1.2)


@pytest.mark.parametrize("case", ["none", "two", "cut"])
def test_sequence_at_shifters_garbled(case):
    t = np.linspace(0.0, 36e-6, 36001)
    en_loop = {"none": np.zeros_like(t),
               "two": np.where(((t >= 9e-6) & (t < 19e-6)) | ((t >= 20e-6) & (t < 29e-6)), 3.3, 0.0),
               "cut": np.where(t >= 9e-6, 3.3, 0.0)}[case]
    with pytest.raises(MeasureError, match="one whole EN_LOOP"):
        figures.sequence_at_shifters(t, en_loop, np.zeros_like(t), 3.3, 1.2)


def test_sequence_at_shifters_cut_sample_fails():
    t = np.linspace(0.0, 36e-6, 36001)
    en_loop = np.where((t >= 9e-6) & (t < 29e-6), 3.3, 0.0)
    with pytest.raises(MeasureError, match="SAMPLE pulse is cut"):
        figures.sequence_at_shifters(t, en_loop, _wake(t, [(35e-6, 99.0)]), 3.3, 1.2)


# WAKE-UP

def _wake_up_waves(order="right"):
    t = np.linspace(0.0, 12e-6, 12001)
    wake = _wake(t, [(1.5e-6, 99.0)])
    rst_pix = np.where(t < 7.1e-6, 3.3, 0.0)
    pulse = np.where(((t >= 8.4e-6) & (t < 8.45e-6)) | ((t >= 9.6e-6) & (t < 9.65e-6)), 3.3, 0.0)
    if order == "pulse before release":
        pulse = np.where((t >= 6.0e-6) & (t < 6.05e-6), 3.3, 0.0) + np.where((t >= 8.4e-6) & (t < 8.45e-6), 3.3, 0.0)
    return t, wake, rst_pix, pulse


def test_wake_up_known_answer():
    t, wake, rst_pix, pulse = _wake_up_waves()
    time, release = figures.wake_up(t, wake, rst_pix, pulse, 1.2, 3.3)
    assert time == pytest.approx(6.9e-6, abs=2e-9)
    assert release == pytest.approx(5.6e-6, abs=2e-9)


def test_wake_up_takes_the_first_pulse_after_the_release():
    # a pulse while the reset is still held is no self-reset
    t, wake, rst_pix, pulse = _wake_up_waves("pulse before release")
    time, _ = figures.wake_up(t, wake, rst_pix, pulse, 1.2, 3.3)
    assert time == pytest.approx(6.9e-6, abs=2e-9)


def test_wake_up_without_a_pulse_or_a_wake_fails():
    t, wake, rst_pix, pulse = _wake_up_waves()
    with pytest.raises(MeasureError, match="not found"):
        figures.wake_up(t, wake, rst_pix, np.zeros_like(t), 1.2, 3.3)
    with pytest.raises(MeasureError, match="not found"):
        figures.wake_up(t, np.zeros_like(t), rst_pix, pulse, 1.2, 3.3)
    # the release judged at VDD/2: an RST_PIX that never leaves VDDL's level never releases
    with pytest.raises(MeasureError, match="not found"):
        figures.wake_up(t, wake, np.full_like(t, 1.0), pulse, 1.2, 3.3)
