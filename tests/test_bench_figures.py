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
def test_lowest_while_awake_either_window(dips):
    t = np.linspace(0.0, 62.5e-6, 6251)
    vddl_sw = np.full_like(t, 1.2)
    vddl_sw[(t > 10e-6) & (t < 10.5e-6)] = dips[0]
    vddl_sw[(t > 40e-6) & (t < 40.5e-6)] = dips[1]
    vddl_sw[t < 4e-6] = 0.0  # the header coming up
    windows = np.array([[1.5e-6, 31.5e-6], [32.5e-6, 62.5e-6]])
    assert figures.lowest_while_awake(t, vddl_sw, windows, 3e-6) == pytest.approx(1.13, rel=1e-6, abs=0)
    with pytest.raises(MeasureError, match="no longer than"):
        figures.lowest_while_awake(t, vddl_sw, np.array([[1.5e-6, 31.5e-6], [32.5e-6, 34e-6]]), 3e-6)


def test_reset_deassertions():
    t = np.linspace(0.0, 62.5e-6, 62501)
    windows = np.array([[1.5e-6, 31.5e-6], [32.5e-6, 62.5e-6]])
    # released after each wake, dropped at each sleep
    clean = _wake(t, [(2.5e-6, 31.5e-6), (33.5e-6, 99.0)])
    assert figures.reset_deassertions(t, clean, 0.6, windows) == 0
    glitch = _wake(t, [(2.5e-6, 20e-6), (20.2e-6, 31.5e-6), (33.5e-6, 99.0)])
    assert figures.reset_deassertions(t, glitch, 0.6, windows) == 1
