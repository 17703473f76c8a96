import dataclasses
import json
import math
import typing
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator


class CalibrationError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Calibration:
    corner: str
    source: str
    c_pd_f: float
    q_th_c: float
    t_d: tuple[tuple[float, float], ...]  # (photocurrent A, crossing to release s)
    t_s_s: float
    t_rr_s: float
    step_table_v: tuple[float, ...]
    follower_vin_v: tuple[float, ...]
    follower_vout_v: tuple[float, ...]
    release_kick_v: float  # PD's step at a release, the tolerance on a negative fall from the release level


class Reads(typing.NamedTuple):
    """The four column reads of one sample cycle, in volts."""

    mem_signal: float
    mem_reference: float
    pd_signal: float
    pd_reference: float


@dataclasses.dataclass(frozen=True)
class Decoded:
    i_ph: float
    m: int
    dv: float
    flags: tuple[str, ...]

    @property
    def over_range(self):
        return "over_range" in self.flags

    @property
    def off_table(self):
        return "off_table" in self.flags

    @property
    def residual_range(self):
        return "residual_range" in self.flags

    @property
    def negative_residual(self):
        return "negative_residual" in self.flags


@dataclasses.dataclass(frozen=True)
class DieFit:
    """What a die's calibration exposure gave."""

    count: int
    count_quotient: float  # before rounding
    step_scale: float
    q_th_c: float
    dv: float


@dataclasses.dataclass(frozen=True)
class SweepError:
    signed_pct: np.ndarray
    worst_pct: float  # largest magnitude
    worst_index: int


# CALIBRATION RECORD

FIELDS = ("corner", "source", "c_pd_f", "q_th_c", "t_d", "t_s_s", "t_rr_s", "step_table_v", "follower_pd",
          "release_kick_v")

# Plausible ranges in SI units. A value entered in pF, ns or mV lands outside them.
RANGES = {
    "c_pd_f": (1e-15, 1e-9),
    "q_th_c": (1e-16, 1e-9),
    "t_s_s": (1e-7, 1e-2),
    "t_rr_s": (1e-10, 1e-3),
    "t_d.current": (1e-13, 1e-2),
    "t_d.delay": (1e-11, 1e-5),
    "volt": (-1.0, 6.0),
    "kick": (0.0, 0.1),
}


def _number(value, name, bounds=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CalibrationError(f"field '{name}' must be a number, got {type(value).__name__}")
    value = float(value)
    if not math.isfinite(value):
        raise CalibrationError(f"field '{name}' is not finite ({value})")
    if bounds is not None and not bounds[0] <= value <= bounds[1]:
        raise CalibrationError(
            f"field '{name}' = {value:g} is outside {bounds[0]:g} to {bounds[1]:g} (check its units)"
        )
    return value


def _increasing(values, name, bounds, minimum_length=2):
    if not isinstance(values, list):
        raise CalibrationError(f"field '{name}' must be a list, got {type(values).__name__}")
    if len(values) < minimum_length:
        raise CalibrationError(f"field '{name}' needs at least {minimum_length} entries, has {len(values)}")
    numbers = tuple(_number(value, f"{name}[{index}]", bounds) for index, value in enumerate(values))
    for index in range(1, len(numbers)):
        if numbers[index] <= numbers[index - 1]:
            raise CalibrationError(
                f"field '{name}' is not strictly increasing at index {index} "
                f"({numbers[index - 1]:g} then {numbers[index]:g})"
            )
    return numbers


def _text(value, name):
    if not isinstance(value, str) or not value.strip():
        raise CalibrationError(f"field '{name}' must be a non-empty string")
    return value


def parse_calibration(record):
    if not isinstance(record, dict):
        raise CalibrationError(f"calibration record must be a JSON object, got {type(record).__name__}")
    missing = [name for name in FIELDS if name not in record]
    if missing:
        raise CalibrationError(f"missing field '{missing[0]}'")
    unknown = [name for name in record if name not in FIELDS]
    if unknown:
        raise CalibrationError(f"unknown field '{unknown[0]}'")

    c_pd = _number(record["c_pd_f"], "c_pd_f", RANGES["c_pd_f"])
    q_th = _number(record["q_th_c"], "q_th_c", RANGES["q_th_c"])
    if not 0.0 < q_th / c_pd < RANGES["volt"][1]:
        raise CalibrationError(
            f"field 'q_th_c' gives a threshold drop of {q_th / c_pd:g} V on c_pd_f (check its units)"
        )
    t_s = _number(record["t_s_s"], "t_s_s", RANGES["t_s_s"])
    t_rr = _number(record["t_rr_s"], "t_rr_s", RANGES["t_rr_s"])
    if t_rr >= t_s:
        raise CalibrationError(f"field 't_rr_s' ({t_rr:g} s) must be shorter than 't_s_s' ({t_s:g} s)")

    # delay table
    table = record["t_d"]
    if not isinstance(table, list) or len(table) != 3:
        raise CalibrationError("field 't_d' must be a list of exactly three [current_a, delay_s] pairs")
    pairs = []
    for index, pair in enumerate(table):
        if not isinstance(pair, list) or len(pair) != 2:
            raise CalibrationError(f"field 't_d[{index}]' must be a [current_a, delay_s] pair")
        pairs.append((
            _number(pair[0], f"t_d[{index}][0]", RANGES["t_d.current"]),
            _number(pair[1], f"t_d[{index}][1]", RANGES["t_d.delay"]),
        ))
    for index in range(1, 3):
        if pairs[index][0] <= pairs[index - 1][0]:
            raise CalibrationError(f"field 't_d' currents are not strictly increasing at index {index}")

    steps = _increasing(record["step_table_v"], "step_table_v", RANGES["volt"])

    # follower transfer
    follower = record["follower_pd"]
    if not isinstance(follower, dict):
        raise CalibrationError("field 'follower_pd' must be an object with 'vin_v' and 'vout_v'")
    for name in ("vin_v", "vout_v"):
        if name not in follower:
            raise CalibrationError(f"missing field 'follower_pd.{name}'")
    extra = [name for name in follower if name not in ("vin_v", "vout_v")]
    if extra:
        raise CalibrationError(f"unknown field 'follower_pd.{extra[0]}'")
    vin = _increasing(follower["vin_v"], "follower_pd.vin_v", RANGES["volt"])
    vout = _increasing(follower["vout_v"], "follower_pd.vout_v", RANGES["volt"])
    if len(vin) != len(vout):
        raise CalibrationError(
            f"fields 'follower_pd.vin_v' and 'follower_pd.vout_v' differ in length ({len(vin)} and {len(vout)})"
        )

    return Calibration(
        corner=_text(record["corner"], "corner"),
        source=_text(record["source"], "source"),
        c_pd_f=c_pd,
        q_th_c=q_th,
        t_d=tuple(pairs),
        t_s_s=t_s,
        t_rr_s=t_rr,
        step_table_v=steps,
        follower_vin_v=vin,
        follower_vout_v=vout,
        release_kick_v=_number(record["release_kick_v"], "release_kick_v", RANGES["kick"]),
    )


def load_calibration(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CalibrationError(f"cannot read calibration file {path}: {error.strerror}") from error
    try:
        record = json.loads(text)
    except json.JSONDecodeError as error:
        raise CalibrationError(f"calibration file {path} is not valid JSON: {error}") from error
    try:
        return parse_calibration(record)
    except CalibrationError as error:
        raise CalibrationError(f"{path}: {error}") from None


# PER-DIE CALIBRATION

SCALE_RANGE = (0.7, 1.4)  # about 4 sigma of the first cut's step mismatch
COUNT_TOLERANCE = 0.3  # of one count, on the calibration exposure's count before rounding
Q_TH_RANGE = (0.8, 1.25)  # fitted against nominal threshold charge


def scale_step_table(calibration, count, mem_read):
    """Scale every step of the table about level 0 so that level `count` equals a memory read of known count."""
    levels = calibration.step_table_v
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or not 1 <= count < len(levels):
        raise CalibrationError(f"count {count} is not a level of the step table (1 to {len(levels) - 1})")
    mem_read = _read(mem_read, "mem_read")
    factor = (mem_read - levels[0]) / (levels[count] - levels[0])
    if not SCALE_RANGE[0] <= factor <= SCALE_RANGE[1]:
        raise CalibrationError(f"memory read {mem_read:g} V at count {count} scales the steps by {factor:.4g}, "
                               f"outside {SCALE_RANGE[0]} to {SCALE_RANGE[1]}")
    scaled = tuple(levels[0] + (level - levels[0]) * factor for level in levels)
    return dataclasses.replace(calibration, step_table_v=scaled), factor


def calibrate_die(calibration, current, reads):
    """A die's own table and threshold charge from one exposure at a known current."""
    current = _read(current, "current")
    if current <= 0.0:
        raise CalibrationError(f"calibration current {current:g} A is not positive")
    reads = Reads(*reads)
    dv, flags = residual(calibration, reads.pd_signal, reads.pd_reference)
    if not flags and below_release(calibration, dv, current) < -calibration.release_kick_v:
        flags = ("negative_residual",)
    if flags:
        raise CalibrationError(f"calibration exposure at {current * 1e9:g} nA flagged {', '.join(flags)}")

    # count from the known current and the residual
    charge = current * (calibration.t_s_s - calibration.t_rr_s) - calibration.c_pd_f * dv
    t_d = reset_delay(calibration, current)
    quotient = charge / (calibration.q_th_c + current * t_d)
    count = int(round(quotient))
    if abs(quotient - count) > COUNT_TOLERANCE:
        raise CalibrationError(f"calibration exposure gives {quotient:.3f} counts, too far from a whole count")
    if not 1 <= count < len(calibration.step_table_v):
        raise CalibrationError(f"calibration count {count} is not a level of the step table "
                               f"(1 to {len(calibration.step_table_v) - 1})")

    scaled, factor = scale_step_table(calibration, count, reads.mem_signal - reads.mem_reference)
    q_th = charge / count - current * t_d
    if not Q_TH_RANGE[0] <= q_th / calibration.q_th_c <= Q_TH_RANGE[1]:
        raise CalibrationError(f"fitted threshold charge {q_th:g} C is {q_th / calibration.q_th_c:.3g} of nominal")
    fit = DieFit(count=count, count_quotient=float(quotient), step_scale=float(factor), q_th_c=float(q_th), dv=dv)
    return dataclasses.replace(scaled, q_th_c=float(q_th)), fit


# DECODE

def _read(value, name):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"read '{name}' is not finite ({value})")
    return value


def reset_delay(calibration, i_ph):
    """t_d interpolated in log(I), held flat outside the table."""
    if not (math.isfinite(i_ph) and i_ph > 0.0):
        raise ValueError(f"no reset delay for a photocurrent of {i_ph:g} A")
    currents = np.log([pair[0] for pair in calibration.t_d])
    delays = [pair[1] for pair in calibration.t_d]
    return float(np.interp(math.log(i_ph), currents, delays))


def match_count(step_table_v, mem_read):
    """Nearest level of the step table, with the range flags of that read."""
    levels = np.asarray(step_table_v)
    last_step = levels[-1] - levels[-2]
    if mem_read > levels[-1] + 0.25 * last_step:
        return len(levels) - 1, ("over_range",)

    nearest = int(np.argmin(np.abs(levels - mem_read)))
    if mem_read >= levels[nearest]:
        local = levels[nearest + 1] - levels[nearest] if nearest + 1 < len(levels) else last_step
    else:
        local = levels[nearest] - levels[nearest - 1] if nearest > 0 else levels[1] - levels[0]
    if abs(mem_read - levels[nearest]) > 0.25 * local:
        return nearest, ("off_table",)
    return nearest, ()


def residual(calibration, pd_signal, pd_reference):
    """dV from the two PD reads through the inverse follower, nan and a flag where a read is off its range."""
    pd_signal = _read(pd_signal, "col_pd_sig")
    pd_reference = _read(pd_reference, "col_pd_ref")
    vout = calibration.follower_vout_v
    if not (vout[0] <= pd_signal <= vout[-1] and vout[0] <= pd_reference <= vout[-1]):
        return math.nan, ("residual_range",)
    inverse = PchipInterpolator(vout, calibration.follower_vin_v)
    return float(inverse(pd_reference) - inverse(pd_signal)), ()


def below_release(calibration, dv, i_ph):
    """PD's fall from its release level at the signal sample.

    dV itself goes down to -I t_rr / C_pd when the last reset comes just before the sample, so the
    check for garbled reads is made on this fall, which can only be negative by noise and the kick.
    """
    return dv + i_ph * calibration.t_rr_s / calibration.c_pd_f


def photocurrent(calibration, m, dv, t_d):
    charge = m * calibration.q_th_c + calibration.c_pd_f * dv
    time = calibration.t_s_s - calibration.t_rr_s - m * t_d
    if time <= 0.0:
        raise ValueError(f"no integration time left for m = {m} at t_d = {t_d:g} s")
    return charge / time


SOLVE_STEPS = 50
SOLVE_TOLERANCE = 1e-12  # relative


def solve_current(calibration, m, dv, first):
    """I of I (T_s - t_rr - m t_d(I)) = m Q_th + C_pd dV by fixed-point steps from first. t_d changes by
    tens of ns over a decade of current, so each step takes the error down by some 1e-3."""
    current = first
    for _ in range(SOLVE_STEPS):
        following = photocurrent(calibration, m, dv, reset_delay(calibration, current))
        if following <= 0.0:
            raise ValueError(f"no positive photocurrent for m = {m} and dV = {dv:g} V")
        if abs(following - current) <= SOLVE_TOLERANCE * following:
            return following
        current = following
    raise ValueError(f"the photocurrent for m = {m} and dV = {dv:g} V did not settle in {SOLVE_STEPS} steps")


def decode(calibration, col_mem_sig, col_mem_ref, col_pd_sig, col_pd_ref):
    mem_read = _read(col_mem_sig, "col_mem_sig") - _read(col_mem_ref, "col_mem_ref")
    m, flags = match_count(calibration.step_table_v, mem_read)
    dv, residual_flags = residual(calibration, col_pd_sig, col_pd_ref)
    flags += residual_flags
    if flags:
        return Decoded(i_ph=math.nan, m=m, dv=dv, flags=flags)

    # with no reset there is no dead time, else t_d(I) and I solved together from a first estimate
    if m == 0:
        i_ph = photocurrent(calibration, 0, dv, 0.0)
    else:
        i_ph = photocurrent(calibration, m, dv, calibration.t_d[1][1])
        if i_ph <= 0.0:
            return Decoded(i_ph=math.nan, m=m, dv=dv, flags=("negative_residual",))
        i_ph = solve_current(calibration, m, dv, i_ph)
    if below_release(calibration, dv, i_ph) < -calibration.release_kick_v:
        return Decoded(i_ph=math.nan, m=m, dv=dv, flags=("negative_residual",))
    return Decoded(i_ph=i_ph, m=m, dv=dv, flags=())


# SWEEPS

def _currents(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"'{name}' must be a non-empty list of currents")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise ValueError(f"'{name}' has a non-finite value at index {bad[0]} (a flagged decode?)")
    return array


def error_pct(i_decoded, i_true):
    i_decoded = _currents(i_decoded, "i_decoded")
    i_true = _currents(i_true, "i_true")
    if i_true.size != i_decoded.size:
        raise ValueError(f"sweep lengths differ ({i_decoded.size} and {i_true.size})")
    if np.any(i_true == 0.0):
        raise ValueError("a true current of zero has no relative error")
    signed = 100.0 * (i_decoded - i_true) / i_true
    worst = int(np.argmax(np.abs(signed)))
    return SweepError(signed_pct=signed, worst_pct=float(abs(signed[worst])), worst_index=worst)
