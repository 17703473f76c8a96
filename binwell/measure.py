import dataclasses
import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Table:
    x: np.ndarray  # time or frequency
    columns: dict[str, np.ndarray]

    def __getitem__(self, name):
        if name not in self.columns:
            raise MeasureError(f"no vector '{name}' (have {', '.join(self.columns)})")
        return self.columns[name]


# WRDATA FILES

def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, names=None, single_scale=False):
    """Read ngspice wrdata output, one scale column per vector unless single_scale is set."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")

    header = None
    if not all(_is_number(token) for token in lines[0][1]):
        header = lines[0][1]
        lines = lines[1:]
    if not lines:
        raise MeasureError(f"{path} has a header and no data")

    width = len(lines[0][1])
    rows = []
    for number, tokens in lines:
        if len(tokens) != width:
            raise MeasureError(f"{path}:{number}: ragged row, {len(tokens)} columns where {width} were expected")
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric value in '{' '.join(tokens)}'") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        row = int(np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0])
        raise MeasureError(f"{path}:{lines[row][0]}: non-finite value")
    if header is not None and len(header) != width:
        raise MeasureError(f"{path}: header has {len(header)} names for {width} columns")

    # column layout
    if single_scale:
        scale, value_columns = data[:, 0], list(range(1, width))
    else:
        if width % 2:
            raise MeasureError(f"{path}: {width} columns cannot be time/value pairs")
        scale, value_columns = data[:, 0], list(range(1, width, 2))
        for column in range(2, width, 2):
            if not np.array_equal(data[:, column], scale):
                raise MeasureError(f"{path}: scale column {column + 1} differs from the first")
    if not value_columns:
        raise MeasureError(f"{path}: no value columns")

    if names is None:
        names = [header[column] for column in value_columns] if header else [f"v{index}" for index in range(len(value_columns))]
    elif len(names) != len(value_columns):
        raise MeasureError(f"{path}: {len(value_columns)} vectors where {len(names)} names were given")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated vector names {names}")
    return Table(x=scale, columns={name: data[:, column] for name, column in zip(names, value_columns)})


# WAVEFORMS

def paired_arrays(x, y, what="waveform"):
    """Two matching 1-D arrays of finite floats, two or more points long."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise MeasureError(f"{what} needs matching 1-D arrays of two or more points, got {x.shape} and {y.shape}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{what} has non-finite samples")
    return x, y


def _wave(t, v):
    t, v = paired_arrays(t, v)
    if np.any(np.diff(t) < 0.0):
        raise MeasureError("waveform time is not increasing")
    return t, v


def crossings(t, v, level, edge="either"):
    t, v = _wave(t, v)
    if edge not in ("rising", "falling", "either"):
        raise MeasureError(f"edge must be 'rising', 'falling' or 'either', not '{edge}'")

    # a sample exactly on the level counts as above it, so a touch gives one rise and one fall
    above = v >= level
    change = np.flatnonzero(above[1:] != above[:-1])
    if edge == "rising":
        change = change[above[change + 1]]
    elif edge == "falling":
        change = change[~above[change + 1]]

    v0, v1 = v[change], v[change + 1]
    t0, t1 = t[change], t[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def crossing(t, v, level, edge="rising", n=1, after=None):
    """Time of the nth crossing (counted from 1), optionally only those after a given time."""
    if n < 1:
        raise MeasureError(f"crossing number must be 1 or more, not {n}")
    times = crossings(t, v, level, edge)
    if after is not None:
        times = times[times > after]
    if times.size < n:
        where = f" after {after:g} s" if after is not None else ""
        raise MeasureError(f"{edge} crossing {n} of {level:g} not found{where} ({times.size} found)")
    return float(times[n - 1])


def value_at(t, v, time):
    t, v = _wave(t, v)
    if not t[0] <= time <= t[-1]:
        raise MeasureError(f"time {time:g} s is outside the waveform ({t[0]:g} to {t[-1]:g} s)")
    return float(np.interp(time, t, v))


def pulses(t, v, level):
    """Start and end of every high pulse. A pulse already high at the first sample has start nan,
    one still high at the last sample has end nan."""
    t, v = _wave(t, v)
    rises = list(crossings(t, v, level, "rising"))
    falls = list(crossings(t, v, level, "falling"))
    if v[0] >= level:
        rises.insert(0, math.nan)
    if v[-1] >= level:
        falls.append(math.nan)
    return np.column_stack([rises, falls]).reshape(-1, 2)


def next_after(times, time):
    times = np.asarray(times, dtype=float)
    later = times[times > time]
    if later.size == 0:
        raise MeasureError(f"no event after {time:g} s")
    return float(later.min())


def level_after(t, v, edge_time, delay, span=0.0):
    """Level at delay after an edge, averaged over span when span is not zero."""
    start = edge_time + delay
    if span <= 0.0:
        return value_at(t, v, start)
    return window_mean(t, v, start, start + span)


def window(t, v, start, stop):
    """Samples between start and stop, with interpolated end points."""
    t, v = _wave(t, v)
    if not start < stop:
        raise MeasureError(f"window start {start:g} s is not before stop {stop:g} s")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the waveform ({t[0]:g} to {t[-1]:g} s)")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    return times, values


def window_mean(t, v, start, stop):
    times, values = window(t, v, start, stop)
    return float(np.trapezoid(values, times) / (stop - start))


def window_min(t, v, start, stop):
    """Lowest value in the window and its time."""
    times, values = window(t, v, start, stop)
    index = int(np.argmin(values))
    return float(values[index]), float(times[index])


def window_max(t, v, start, stop):
    times, values = window(t, v, start, stop)
    index = int(np.argmax(values))
    return float(values[index]), float(times[index])


def step_levels(t, v, edge_times, delay, span=0.0):
    """Level after each edge (one memory step per reset pulse)."""
    return np.array([level_after(t, v, edge, delay, span) for edge in edge_times])


def settling_error(t, v, at, final_at):
    """Value at a sample time minus the settled value at a later time."""
    if not final_at > at:
        raise MeasureError(f"settled time {final_at:g} s is not after the sample time {at:g} s")
    return value_at(t, v, at) - value_at(t, v, final_at)


# PIXEL FIGURES

def capacitance(current, t, v, start, stop):
    """C = I dt / dV for a known current discharging the node between start and stop."""
    if not stop > start:
        raise MeasureError(f"stop {stop:g} s is not after start {start:g} s")
    drop = value_at(t, v, start) - value_at(t, v, stop)
    if current <= 0.0 or drop <= 0.0:
        raise MeasureError(f"current {current:g} A and drop {drop:g} V must both be positive")
    return current * (stop - start) / drop


def threshold_charge(c_pd, v_release, v_trip):
    """Charge from the level after release down to the comparator crossing."""
    drop = v_release - v_trip
    if c_pd <= 0.0 or drop <= 0.0:
        raise MeasureError(f"capacitance {c_pd:g} F and drop {drop:g} V must both be positive")
    return c_pd * drop


def reset_delays(t, v_pd, v_trip, release_times):
    """Falling crossing of the trip level to the next release, for every crossing followed by one."""
    delays = []
    release_times = np.asarray(release_times, dtype=float)
    for cross in crossings(t, v_pd, v_trip, "falling"):
        later = release_times[release_times > cross]
        if later.size:
            delays.append(later.min() - cross)
    if not delays:
        raise MeasureError(f"no crossing of {v_trip:g} V followed by a release")
    return np.array(delays)
