import dataclasses
import math

import numpy as np

from binwell import decode, measure
from binwell.measure import MeasureError


def _finite(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"no {name}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a non-finite value at index {int(np.flatnonzero(~np.isfinite(array))[0])}")
    return array


def worst_magnitude(values, name="errors"):
    """The value of largest magnitude, as a magnitude."""
    return float(np.max(np.abs(_finite(values, name))))


# COUNT

def crossing_time(ramp, schedule, n=15):
    """Time of the nth crossing from the release that starts the exposure."""
    if len(ramp.crossings) < n:
        raise MeasureError(f"{len(ramp.crossings)} crossings in the exposure, no crossing {n}")
    return float(ramp.crossings[n - 1] - schedule.release)


def steps(levels, resets):
    """The step of each counted reset, from level 0 and one level a reset."""
    levels = _finite(levels, "memory levels")
    if len(levels) < resets + 1:
        raise MeasureError(f"{len(levels)} memory levels for {resets} resets")
    return np.diff(levels[:resets + 1])


def smallest_step(values):
    return float(np.min(_finite(values, "memory steps")))


def step_spread_pct(values, n=15):
    """First and nth steps, difference against the first."""
    values = _finite(values, "memory steps")
    if len(values) < n:
        raise MeasureError(f"{len(values)} memory steps, no step {n}")
    if values[0] <= 0.0:
        raise MeasureError(f"first memory step is {values[0]:g}")
    return float(abs(values[n - 1] - values[0]) / values[0] * 100)


def pulse_width(pulses):
    """Mean width of the reset pulses; a pulse with no start or no end fails."""
    pulses = np.asarray(pulses, dtype=float).reshape(-1, 2)
    if len(pulses) == 0:
        raise MeasureError("no reset pulse")
    if not np.all(np.isfinite(pulses)):
        raise MeasureError("a reset pulse has no start or no end")
    widths = pulses[:, 1] - pulses[:, 0]
    if np.any(widths <= 0.0):
        raise MeasureError("a reset pulse ends before it starts")
    return float(np.mean(widths))


# SWEEPS

def point_error(calibration, current, reads):
    """Decode one exposure of known current: the result and its signed error in %, nan where flagged."""
    result = decode.decode(calibration, *reads)
    if result.flags:
        return result, math.nan
    return result, (result.i_ph - current) / current * 100


def sweep_errors(currents, results):
    flagged = [f"{current * 1e9:g} nA ({', '.join(result.flags)})" for current, result in zip(currents, results)
               if result.flags]
    if flagged:
        raise MeasureError(f"decode flagged {'; '.join(flagged)}")
    if len(currents) != len(results):
        raise MeasureError(f"{len(results)} decodes for {len(currents)} currents")
    return decode.error_pct([result.i_ph for result in results], currents)


@dataclasses.dataclass
class Die:
    seed: int
    errors: dict  # current: signed error in %, nan where the read was flagged
    flags: list  # one text a flagged read


def mismatch_totals(dies):
    """Worst error magnitude over every decoded read of every die, and the number of flagged reads."""
    errors = [error for die in dies for error in die.errors.values() if math.isfinite(error)]
    if not errors:
        raise MeasureError("no read of any die was decoded")
    return worst_magnitude(errors), sum(len(die.flags) for die in dies)


# CYCLE AND DROOP

def cycle_reads(t, table, samples, cycles=2):
    """The four column reads of each cycle at its signal and reference SAMPLE edges."""
    if len(samples) != 2 * cycles:
        raise MeasureError(f"expected {2 * cycles} SAMPLE pulses in {cycles} cycles, saw {len(samples)}")
    found = []
    for cycle in range(cycles):
        signal, reference = samples[2 * cycle], samples[2 * cycle + 1]
        found.append(decode.Reads(
            mem_signal=measure.value_at(t, table["col_mem"], signal),
            mem_reference=measure.value_at(t, table["col_mem"], reference),
            pd_signal=measure.value_at(t, table["col_pd"], signal),
            pd_reference=measure.value_at(t, table["col_pd"], reference)))
    return found


def awake_windows(t, wake, level):
    """Start and end of every WAKE high; one still high at the end of the run ends there."""
    windows = measure.pulses(t, wake, level)
    if len(windows) == 0:
        raise MeasureError("WAKE never rises")
    if not np.isfinite(windows[0, 0]):
        raise MeasureError("WAKE is high at the start of the run")
    windows[~np.isfinite(windows[:, 1]), 1] = t[-1]
    return windows


def lowest_after_release(t, v, reset_n, level):
    """Lowest value from RESET_N's first rise (the logic's release) to the end of the run, and its time."""
    release = measure.crossing(t, reset_n, level, "rising")
    return measure.window_min(t, v, release, t[-1])


def reset_deassertions(t, reset_n, level, windows, guard=10e-9):
    """Falls of RESET_N while awake after it was released in the same window, short of the window's end."""
    releases = measure.crossings(t, reset_n, level, "rising")
    drops = measure.crossings(t, reset_n, level, "falling")
    return sum(1 for drop in drops for start, stop in windows
               if any(start < release < drop for release in releases) and drop < stop - guard)


# WAKE-UP

def wake_up(t, wake, rst_pix, pulse, vddl, vdd):
    """From WAKE's first rise (at VDDL/2) to the first reset pulse after it (PULSE at VDD/2), and to the
    pixel's first reset release (RST_PIX falling) after it: (wake-up, release), in seconds."""
    start = measure.crossing(t, wake, vddl / 2, "rising")
    release = measure.crossing(t, rst_pix, vdd / 2, "falling", after=start)
    first = measure.crossing(t, pulse, vdd / 2, "rising", after=release)
    return first - start, release - start


def sequence_at_shifters(t, en_loop, sample, vdd, vddl):
    """The sample cycle as it leaves the shifters and the always-on gates: the width of the one whole EN_LOOP
    pulse (at VDD/2) and the number of whole SAMPLE pulses (at VDDL/2)."""
    loops = measure.pulses(t, en_loop, vdd / 2)
    whole = loops[np.all(np.isfinite(loops), axis=1)] if len(loops) else loops
    if len(loops) != 1 or len(whole) != 1:
        raise MeasureError(f"expected one whole EN_LOOP pulse, saw {len(loops)} pulses, {len(whole)} whole")
    samples = measure.pulses(t, sample, vddl / 2)
    if len(samples) and not np.all(np.isfinite(samples)):
        raise MeasureError("a SAMPLE pulse is cut by the run's start or end")
    return float(whole[0, 1] - whole[0, 0]), len(samples)
