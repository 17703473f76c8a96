import dataclasses
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np

from binwell import channel, decode, measure, sim
from binwell.measure import MeasureError

MODEL = sim.ROOT / "model" / "channel_model.sv"
BENCH = sim.ROOT / "tb" / "channel_model_tb.sv"
VREF_BELOW_VDD = 0.9
DARK = channel.DARK


class ModelError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Parameters:
    """The channel model's parameters, in SI units."""

    corner: str
    vdd_v: float
    vref_v: float
    c_pd_f: float
    i_dark_a: float
    top_leak_a_per_v: float  # PD's leak towards VDDH per volt above it
    trip_offset_v: float  # comparator trip above VREF, at a slow ramp
    q_th_c: float  # release to the crossing of VREF
    reset_release_v: float  # PD after RST_PIX falls
    dead_time: tuple[tuple[float, float], ...]  # (photocurrent A, crossing of VREF to release s)
    comparator_delay: tuple[tuple[float, float], ...]  # (photocurrent A, crossing of VREF to the reset pulse s)
    memory_level_v: tuple[float, ...]  # MEM after 0, 1, 2 ... resets
    follower_pd: tuple[tuple[float, ...], tuple[float, ...]]
    follower_mem: tuple[tuple[float, ...], tuple[float, ...]]


# PARAMETERS FROM BLOCK RUNS

def trip_offset(table, start, stop):
    """PD less VREF where the comparator's output falls on a slow downward ramp of PD, between start and stop."""
    keep = (table.x >= start) & (table.x <= stop)
    t = table.x[keep]
    overdrive = table["pd"][keep] - table["vref"][keep]
    trip_b = table["trip_b"][keep]
    if overdrive.size < 2 or not overdrive[0] > overdrive[-1]:
        raise MeasureError("the trip run's PD does not ramp down through VREF")
    half = 0.5 * (np.max(trip_b) + np.min(trip_b))
    if np.max(trip_b) - np.min(trip_b) < 1.0:
        raise MeasureError("the comparator's output does not switch in the trip run")
    falls = measure.crossings(t, trip_b, half, "falling")
    if len(falls) != 1:
        raise MeasureError(f"the comparator's output falls {len(falls)} times in the trip run, not once")
    return float(np.interp(falls[0], t, overdrive))


def pulse_delay(ramp):
    """Mean time from PD crossing VREF to the start of the reset pulse that follows, over one block run."""
    starts = ramp.pulses[:, 0]
    delays = []
    for crossing in ramp.crossings:
        later = starts[starts > crossing]
        if later.size:
            delays.append(later[0] - crossing)
    if not delays:
        raise MeasureError(f"{ramp.current * 1e9:g} nA: no reset pulse follows a crossing")
    return float(np.mean(delays))


def from_block_runs(record, vdd, trip, reset_release, memory_levels, memory_transfer, pulse_delays, leak=0.0):
    """Model parameters from the calibration record of the channel's block runs, the comparator's trip offset,
    PD after a global reset, the MEM levels of the brightest run, the MEM follower's transfer, the delays
    from a crossing to its reset pulse ({current: delay}, at the currents of the record's t_d) and PD's leak
    above VDDH (A/V).

    Q_th, t_d and t_c stay as the block runs time them, to PD crossing VREF itself. The model trips at VREF plus
    the offset and adds C_pd V_os / I to both delays at its own current, so each reset takes Q_th + I t_d(I) at
    every current, as the decode has it.
    """
    c_pd = float(record["c_pd_f"])
    dead_time = tuple((float(current), float(delay)) for current, delay in record["t_d"])
    if sorted(pulse_delays) != [current for current, _ in dead_time]:
        raise MeasureError("the pulse delays are not at the currents of the dead-time table")
    comparator_delay = tuple((current, float(pulse_delays[current])) for current, _ in dead_time)
    if any(pulse <= 0.0 or pulse >= dead for (_, pulse), (_, dead) in zip(comparator_delay, dead_time)):
        raise MeasureError("a reset pulse does not start between its crossing and the release that ends it")
    follower = record["follower_pd"]
    return Parameters(
        corner=record["corner"], vdd_v=float(vdd), vref_v=float(vdd) - VREF_BELOW_VDD, c_pd_f=c_pd, i_dark_a=DARK,
        top_leak_a_per_v=float(leak),
        trip_offset_v=float(trip), q_th_c=float(record["q_th_c"]), reset_release_v=float(reset_release),
        dead_time=dead_time, comparator_delay=comparator_delay, memory_level_v=tuple(float(level) for level in memory_levels),
        follower_pd=(tuple(follower["vin_v"]), tuple(follower["vout_v"])),
        follower_mem=tuple(tuple(float(value) for value in values) for values in memory_transfer),
    )


def reset_release(dark_table, schedule, c_pd):
    """PD at the release of a global reset, from the dark exposure's reference sample."""
    return measure.value_at(dark_table.x, dark_table["pd"], schedule.sample_reference) + DARK * channel.T_RR / c_pd


def top_leak(dark_table, schedule, c_pd, vdd):
    """PD's leak towards VDDH per volt above it (A/V), from its drift in the dark exposure.

    After a release PD rests some 20 mV above VDDH, where it leaks towards VDDH far more than the dark current
    at fast_hot. An exposure leaves that level within microseconds, so the leak is taken as k (PD - VDDH)
    above VDDH and none below.
    """
    start, stop = schedule.release + 1e-6, schedule.exposure_end - 0.2e-6
    keep = (dark_table.x >= start) & (dark_table.x <= stop)
    if np.count_nonzero(keep) < 10:
        raise MeasureError("the dark exposure has too few points to give PD's drift")
    slope = np.polyfit(dark_table.x[keep], dark_table["pd"][keep], 1)[0]
    above = float(np.mean(dark_table["pd"][keep])) - vdd
    leak = -c_pd * slope - DARK
    if above <= 1e-3 or leak <= 0.0:
        return 0.0
    return leak / above


# The comparator's trip, PD driven from a ramp of about 2.7 mV/us through VREF with the loop off, slowly
# enough that the comparator's delay moves the trip by well under a millivolt.
TRIP_SCHEDULE = channel.Schedule(exposure=30e-6, read=False, loop=False)
TRIP_SPAN = 0.04


def trip_run(folder, name="trip", header=None):
    schedule = TRIP_SCHEDULE
    start, stop = schedule.release + 0.3e-6, schedule.exposure_end
    source = f"Vpd pd vref pwl(0 {TRIP_SPAN} {start:.9g} {TRIP_SPAN} {stop:.9g} {-TRIP_SPAN})"
    deck = channel.channel_deck("comparator trip on a slow ramp", schedule, 0.0,
                                ["v(pd)", "v(vref)", "v(xdut.xpixel.trip_b)"], name, step="20n", pd_source=source,
                                header=header)
    sim.run(deck, folder, name)
    return trip_offset(sim.waves(folder, name, ["pd", "vref", "trip_b"]), start, stop)


# PARAMETER FILE

SCALARS = ("vdd_v", "vref_v", "c_pd_f", "i_dark_a", "top_leak_a_per_v", "trip_offset_v", "q_th_c",
           "reset_release_v")


def write_parameters(path, parameters, note):
    check_parameters(parameters)
    lines = [f"# {line}" for line in note.splitlines()] + [f"corner {parameters.corner}"]
    lines += [f"{name} {getattr(parameters, name):.9g}" for name in SCALARS]
    lines += [f"dead_time {current:.6g} {delay:.9g}" for current, delay in parameters.dead_time]
    lines += [f"comparator_delay {current:.6g} {delay:.9g}" for current, delay in parameters.comparator_delay]
    lines += [f"memory_level {level:.9g}" for level in parameters.memory_level_v]
    for name in ("follower_pd", "follower_mem"):
        vin, vout = getattr(parameters, name)
        if len(vin) != len(vout):
            raise ModelError(f"{name} has {len(vin)} inputs and {len(vout)} outputs")
        lines += [f"{name} {x:.9g} {y:.9g}" for x, y in zip(vin, vout)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    scalars, corner = {}, None
    tables = {"dead_time": [], "comparator_delay": [], "memory_level": [], "follower_pd": [], "follower_mem": []}
    widths = {"dead_time": 2, "comparator_delay": 2, "memory_level": 1, "follower_pd": 2, "follower_mem": 2}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        key, *fields = line.split()
        if key == "corner" and len(fields) == 1:
            corner = fields[0]
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number in '{line}'") from None
        if key in SCALARS and len(values) == 1:
            scalars[key] = values[0]
        elif key in tables and len(values) == widths[key]:
            tables[key].append(values)
        else:
            raise ModelError(f"{path}:{number}: garbled line '{line}'")
    missing = [name for name in SCALARS if name not in scalars] + [name for name in tables if len(tables[name]) < 2]
    if corner is None or missing:
        raise ModelError(f"{path}: missing {'corner' if corner is None else missing[0]}")
    parameters = Parameters(
        corner=corner, **scalars, dead_time=tuple(tuple(row) for row in tables["dead_time"]),
        comparator_delay=tuple(tuple(row) for row in tables["comparator_delay"]),
        memory_level_v=tuple(row[0] for row in tables["memory_level"]),
        follower_pd=tuple(tuple(column) for column in zip(*tables["follower_pd"])),
        follower_mem=tuple(tuple(column) for column in zip(*tables["follower_mem"])),
    )
    try:
        check_parameters(parameters)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None
    return parameters


# Plausible ranges in SI units, as the decode's; a value written in pF, fC or ns lands outside them.
SCALAR_RANGES = {
    "vdd_v": decode.RANGES["volt"], "vref_v": decode.RANGES["volt"], "c_pd_f": decode.RANGES["c_pd_f"],
    "i_dark_a": (0.0, 1e-9), "top_leak_a_per_v": (0.0, 1e-3), "trip_offset_v": (-0.1, 0.1),
    "q_th_c": decode.RANGES["q_th_c"], "reset_release_v": decode.RANGES["volt"],
}


def _rising(values, name):
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise ModelError(f"{name} does not rise strictly")


def check_parameters(parameters):
    """Units, order and the delays' sense, as channel_model.sv also checks them."""
    for name, (low, high) in SCALAR_RANGES.items():
        value = getattr(parameters, name)
        if not (math.isfinite(value) and low <= value <= high):
            raise ModelError(f"{name} = {value:g} is outside {low:g} to {high:g} (check its units)")
    if not 0.0 < parameters.q_th_c / parameters.c_pd_f < parameters.vdd_v:
        raise ModelError("q_th_c over c_pd_f is not a swing below the supply")
    for name in ("dead_time", "comparator_delay"):
        table = getattr(parameters, name)
        _rising([current for current, _ in table], f"{name} currents")
        for current, delay in table:
            if not (decode.RANGES["t_d.current"][0] <= current <= decode.RANGES["t_d.current"][1]
                    and decode.RANGES["t_d.delay"][0] <= delay <= decode.RANGES["t_d.delay"][1]):
                raise ModelError(f"{name} {current:g} {delay:g} is outside its ranges (check its units)")
    if [current for current, _ in parameters.dead_time] != [current for current, _ in parameters.comparator_delay]:
        raise ModelError("comparator_delay is not at the currents of dead_time")
    if any(pulse >= dead for (_, pulse), (_, dead) in zip(parameters.comparator_delay, parameters.dead_time)):
        raise ModelError("a reset pulse starts after the release that ends it")
    _rising(parameters.memory_level_v, "memory_level")
    for name in ("follower_pd", "follower_mem"):
        vin, vout = getattr(parameters, name)
        _rising(vin, f"{name} inputs")
        if not all(decode.RANGES["volt"][0] <= value <= decode.RANGES["volt"][1] for value in vin + vout):
            raise ModelError(f"{name} holds a level outside {decode.RANGES['volt']} V")


# RUNS

def compile_model(folder):
    """The model and its sample-cycle bench, compiled into folder."""
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise ModelError("iverilog is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / "channel_model.vvp"
    done = subprocess.run([iverilog, "-g2012", "-Wall", "-Wno-timescale", "-s", "channel_model_tb", "-o",
                           str(compiled), str(BENCH), str(MODEL)], capture_output=True, text=True)
    (folder / "channel_model.compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"the model does not compile: {(done.stdout + done.stderr).strip()[:400]}")
    return compiled


@dataclasses.dataclass(frozen=True)
class Cycle:
    current: float
    resets: int
    reads: decode.Reads


def read_cycles(path, expected):
    """The reads file of the model's bench, one cycle a line."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    cycles = []
    for line in lines:
        fields = line.split()
        try:
            if len(fields) != 6:
                raise ValueError
            values = [float(field) for field in fields]
        except ValueError:
            raise ModelError(f"{path}: garbled line '{line}'") from None
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"{path}: a read is not finite in '{line}'")
        cycles.append(Cycle(values[0], int(values[1]), decode.Reads(*values[2:])))
    if len(cycles) != expected:
        raise ModelError(f"{path}: {len(cycles)} cycles, expected {expected}")
    return cycles


def run_model(folder, parameters_path, currents, name="model", compiled=None):
    """One sample cycle of the model at each current, in order; its reads and counts."""
    folder = Path(folder)
    compiled = compiled or compile_model(folder)
    currents = [float(current) for current in currents]
    if not currents or not all(math.isfinite(current) and current >= 0.0 for current in currents):
        raise ModelError("the model needs one or more currents, none negative")
    currents_path, reads_path = folder / f"{name}.currents", folder / f"{name}.reads"
    currents_path.write_text("".join(f"{current:.9e}\n" for current in currents))
    reads_path.unlink(missing_ok=True)
    done = subprocess.run(["vvp", "-n", str(Path(compiled).resolve()), f"+channel_params={Path(parameters_path).resolve()}",
                           f"+currents={currents_path.resolve()}", f"+reads={reads_path.resolve()}"],
                          cwd=folder, capture_output=True, text=True, timeout=3600)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or "FATAL" in log.upper() or f"{len(currents)} cycles" not in log:
        raise ModelError(f"the model run {name} failed: {log.strip()[-400:]}")
    return read_cycles(reads_path, len(currents))


# THE MODEL'S TABLES, AS channel_model.sv READS THEM

def follower(transfer, vin):
    """A follower's output, linear between the transfer's points and along its end slopes beyond them."""
    inputs, outputs = (np.asarray(values, dtype=float) for values in transfer)
    if inputs.size < 2 or inputs.size != outputs.size or np.any(np.diff(inputs) <= 0.0):
        raise ModelError("a follower transfer needs two or more points with rising inputs")
    index = int(np.clip(np.searchsorted(inputs, vin) - 1, 0, inputs.size - 2))
    slope = (outputs[index + 1] - outputs[index]) / (inputs[index + 1] - inputs[index])
    return float(outputs[index] + (vin - inputs[index]) * slope)


def memory_at(levels, count):
    """MEM after count resets; past the top of the table it goes on with the last step."""
    last = len(levels) - 1
    if count <= last:
        return float(levels[count])
    return float(levels[last] + (count - last) * (levels[last] - levels[last - 1]))


def follower_level(transfer, levels, count):
    return follower(transfer, memory_at(levels, count))


# DECODE

def model_calibration(record, dark):
    """The decode's calibration for the model: the block runs' record, with level 0 of the step table from the
    memory read of the model's own dark cycle in place of the transistors'."""
    reads = dark.reads
    offset = reads.mem_signal - reads.mem_reference
    transistor_offset = record["step_table_v"][0]
    steps = [level - transistor_offset + offset for level in record["step_table_v"]]
    return decode.parse_calibration({**record, "source": "model", "step_table_v": steps})


# RECORDS

def sweep_currents(points, low=10e-9, high=800e-9):
    """Log-spaced photocurrents from low to high, both ends included."""
    if points < 2 or not 0.0 < low < high:
        raise ModelError(f"no sweep of {points} points from {low:g} to {high:g} A")
    return list(np.geomspace(low, high, points))


@dataclasses.dataclass(frozen=True)
class SweepPoint:
    current: float
    resets: int
    m: int
    decoded: float
    error_pct: float


def calibrated_sweep(record, dark, calibration_cycle, cycles):
    """Each cycle decoded with the model's calibration and one gain calibration at calibration_cycle's current."""
    nominal = model_calibration(record, dark)
    calibration, fit = decode.calibrate_die(nominal, calibration_cycle.current, calibration_cycle.reads)
    points = []
    for cycle in cycles:
        result = decode.decode(calibration, *cycle.reads)
        if result.flags:
            raise ModelError(f"{cycle.current * 1e9:.4g} nA: decode flagged {', '.join(result.flags)}")
        error = (result.i_ph - cycle.current) / cycle.current * 100
        points.append(SweepPoint(cycle.current, cycle.resets, result.m, result.i_ph, error))
    return points, fit


# A PPG-like heartbeat: a raised cosine with a second harmonic that steepens the systolic rise, scaled to a
# peak-to-peak of one.
HARMONIC = 0.25


def heartbeat(times, rate_hz):
    phase = 2 * np.pi * rate_hz * np.asarray(times, dtype=float)
    shape = -np.cos(phase) + HARMONIC * np.sin(2 * phase)
    grid = -np.cos(np.linspace(0, 2 * np.pi, 4001)) + HARMONIC * np.sin(2 * np.linspace(0, 2 * np.pi, 4001))
    return (shape - grid.min()) / (grid.max() - grid.min())


ELECTRON = 1.602176634e-19


def ppg_currents(ambient, amplitude, rate_hz, sample_hz, seconds, exposure, seed=1):
    """Sample times, the photocurrent at each, and that current with the light's shot noise over one exposure."""
    if not (ambient > 0.0 and amplitude >= 0.0 and rate_hz > 0.0 and sample_hz > 2 * rate_hz and seconds > 0.0):
        raise ModelError("a PPG record needs a positive ambient, rate, length and a sample rate above twice the rate")
    times = np.arange(int(round(seconds * sample_hz))) / sample_hz
    currents = ambient + amplitude * heartbeat(times, rate_hz)
    electrons = currents * exposure / ELECTRON
    noisy = electrons + np.sqrt(electrons) * np.random.default_rng(seed).standard_normal(times.size)
    return times, currents, noisy * ELECTRON / exposure


def pulse_amplitude(times, currents, rate_hz):
    """Peak-to-peak of the least-squares fit of a constant, the heart rate and its second harmonic."""
    times, currents = measure.paired_arrays(times, currents, "PPG record")
    phase = 2 * np.pi * rate_hz * times
    basis = np.column_stack([np.ones_like(phase), np.cos(phase), np.sin(phase), np.cos(2 * phase), np.sin(2 * phase)])
    if times.size < 2 * basis.shape[1] or times[-1] - times[0] < 1.0 / rate_hz:
        raise ModelError("a PPG record needs one whole beat and ten samples or more")
    coefficients, *_ = np.linalg.lstsq(basis, currents, rcond=None)
    grid = np.linspace(0, 2 * np.pi, 4001)
    fitted = np.column_stack([np.ones_like(grid), np.cos(grid), np.sin(grid), np.cos(2 * grid),
                              np.sin(2 * grid)]) @ coefficients
    return float(fitted.max() - fitted.min())


def write_csv(path, header, rows):
    lines = [",".join(header)] + [",".join(f"{value:.9g}" if isinstance(value, float) else str(value)
                                           for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")
