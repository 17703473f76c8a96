import dataclasses
import json
from pathlib import Path

import numpy as np

from binwell import decode, measure, sim
from binwell.measure import MeasureError

EDGE = 5e-9  # bench line edges
T_S = 20.5e-6
T_RR = 0.5e-6
BENCHES = sim.ROOT / "benches"

LINES = ("en", "rst", "rstm", "sel", "sink")


def pwl(events, high):
    """A PWL source text from (time, level) events, levels 0 or 1, with real edges; high is a value or an expression."""
    value = {0: "0", 1: str(high)}
    points, level = [(0.0, 0)], 0
    for time, new in sorted(events):
        if new != level:
            points += [(time, level), (time + EDGE, new)]
            level = new
    return "pwl(" + " ".join(f"{time:.9g} {value[level]}" for time, level in points) + ")"


@dataclasses.dataclass
class Schedule:
    """Bench-driven line times of one channel exposure, in seconds."""

    exposure: float = 20e-6
    wake: float = 0.2e-6
    reset: float = 3.2e-6
    columns_always: bool = False
    read: bool = True
    loop: bool = True
    sleep: float = None  # WAKE_H falls here, if set
    stop_at: float = None

    @property
    def release(self):
        return self.reset + 0.5e-6

    @property
    def exposure_end(self):
        return self.release + self.exposure

    @property
    def sample_signal(self):
        return self.exposure_end + 0.5e-6

    @property
    def read_reset(self):
        return self.sample_signal + 1.0e-6

    @property
    def read_release(self):
        return self.read_reset + 0.5e-6

    @property
    def sample_reference(self):
        return self.read_release + T_RR

    @property
    def stop(self):
        if self.stop_at:
            return self.stop_at
        return self.sample_reference + 0.3e-6 if self.read else self.exposure_end + 0.5e-6

    def wake_events(self):
        return [(self.wake, 1)] + ([(self.sleep, 0)] if self.sleep else [])

    def events(self):
        columns_on = self.reset - 0.2e-6 if self.columns_always else self.exposure_end
        lines = {
            "en": [(self.release, 1), (self.exposure_end, 0)] if self.loop else [],
            "rst": [(self.reset, 1), (self.release, 0)],
            "rstm": [(self.reset, 1), (self.release, 0)],
            "sel": [(columns_on, 1)],
            "sink": [(columns_on, 1)],
        }
        if self.read:
            for name in ("rst", "rstm"):
                lines[name] += [(self.read_reset, 1), (self.read_release, 0)]
        return lines


CHANNEL_INSTANCE = "Xdut pd vref vrstm col_pd col_mem en_l rst_l rstm_l sel_l sink_l wake_h vddl vddh 0 channel"


def channel_deck(title, schedule, iph, vectors, name, step="10n", pd_source=None, header=None, netlist=None):
    """A transient deck of the channel, its lines driven through kit buffers on VDDL."""
    lines = [sim.preamble(title, header=header, netlist=netlist), f".param iph={iph:.6g}",
             # The run starts from the operating point of the sleeping channel, whose bias and loop are off.
             # With the extracted pixel that point has nodes that only leakage defines, and ngspice found it
             # only with 1 Tohm from every node to ground: 1 pA a volt, under the photodiode's 10 pA of dark
             # current (0.03 % of 10 nA on PD, 0.1 mV on MEM over an exposure).
             ".option rshunt=1e12",
             # A truncation tolerance of 20 in place of 7, on the 800 nA block run at typical (30 us, extracted
             # pixel), took a fifth of the CPU time away and moved t_d by 0.12 ns (105.15 to 105.03 ns), Q_th by
             # 0.003 fC, no crossing by more than 2.1 ns and no MEM level by more than 0.32 mV. The macro decks
             # use the same tolerance.
             ".options trtol=20",
             "Vddh vddh 0 {vdd}", "Vddl vddl 0 {vddl}",
             f"Vwake wake_src 0 {pwl(schedule.wake_events(), '{vdd}')}", "Rwake wake_src wake_h 1k"]
    if pd_source:
        lines += [f'.include "{BENCHES / part}"' for part in ("references.inc", "columns.inc")] + [pd_source]
    else:
        lines.append(f'.include "{BENCHES / "pixel_board.inc"}"')
    for line, events in schedule.events().items():
        lines += [f"Vline_{line} {line}_src 0 {pwl(events, '{vddl}')}", f"Rline_{line} {line}_src {line}_in 1k",
                  f"Xbuffer_{line} {line}_l {line}_in vddl 0 sg13g2_buf_1"]
    lines.append(CHANNEL_INSTANCE)
    lines.append(sim.control(name, vectors, f"tran {step} {schedule.stop:.9g}"))
    return "\n".join(lines) + "\n.end\n"


PROBES = {
    "pd": "v(pd)", "vref": "v(vref)", "col_pd": "v(col_pd)", "col_mem": "v(col_mem)",
    "mem": "v(xdut.xpixel.mem)", "pulse": "v(xdut.xpixel.pulse)", "reset_gate": "v(xdut.xpixel.xcounter.reset_g)",
    "en_loop": "v(xdut.en_loop)",
}


def run_channel(folder, name, schedule, iph, title=None, header=None, netlist=None, step="10n"):
    deck = channel_deck(title or f"channel {name}", schedule, iph, PROBES.values(), name, step=step, header=header,
                        netlist=netlist)
    sim.run(deck, folder, name)
    return sim.waves(folder, name, PROBES.keys())


@dataclasses.dataclass
class Ramp:
    """What one exposure shows of the loop: releases, crossings and the charge between them."""

    current: float
    releases: np.ndarray
    crossings: np.ndarray
    pulses: np.ndarray
    c_pd: float
    q_th: float
    t_d: float


def loop_events(table, vdd, current, schedule):
    t = table.x
    half = vdd / 2
    releases = measure.crossings(t, table["reset_gate"], half, "rising")
    releases = releases[releases > schedule.release - 0.1e-6]

    # Pulses are found up to the end of the run, so that one cut by the exposure's end still has its width.
    later = t > schedule.release
    pulses = measure.pulses(t[later], table["pulse"][later], half)
    if not np.all(np.isfinite(pulses)):
        open_at = pulses[~np.all(np.isfinite(pulses), axis=1)][0]
        raise MeasureError(f"{current * 1e9:g} nA: a reset pulse has no start or no end ({open_at[0] * 1e6:.4g} to "
                           f"{open_at[1] * 1e6:.4g} us)")
    pulses = pulses[pulses[:, 0] < schedule.exposure_end]

    # PD crossing VREF, falling, during the exposure
    crossings = measure.crossings(t, table["pd"] - table["vref"], 0.0, "falling")
    crossings = crossings[(crossings > schedule.release) & (crossings < schedule.exposure_end)]
    if len(releases) == 0 or len(crossings) == 0:
        raise MeasureError(f"{current * 1e9:g} nA: no release or no crossing in the exposure")
    first = releases[0]
    if abs(first - schedule.release) > 50e-9:
        raise MeasureError(f"the first release is at {first * 1e6:.4f} us, not near {schedule.release * 1e6:.4f} us")

    # threshold charge and dead time
    q_th, t_d = [], []
    for crossing in crossings:
        before = releases[releases < crossing]
        after = releases[releases > crossing]
        if len(before) and len(after):
            q_th.append(current * (crossing - before[-1]))
            t_d.append(after[0] - crossing)
    if not q_th:
        raise MeasureError(f"{current * 1e9:g} nA: no whole reset in the exposure")

    # capacitance on the first ramp, between 20% and 80% of its drop
    start, stop = first, crossings[0]
    c_pd = measure.capacitance(current, t, table["pd"], start + 0.2 * (stop - start), start + 0.8 * (stop - start))
    return Ramp(current, releases, crossings, pulses, c_pd, float(np.mean(q_th)), float(np.mean(t_d)))


def step_levels(table, ramp, name="col_mem"):
    """The memory's level before each crossing, from level 0 (after the release) upwards."""
    before = [crossing - 30e-9 for crossing in ramp.crossings]
    return measure.step_levels(table.x, table[name], before, 0.0)


def memory_levels(table, ramp, schedule, name="mem"):
    """Level 0 and the level after each counted reset: before each crossing, and at the exposure's end."""
    levels = np.append(step_levels(table, ramp, name), measure.value_at(table.x, table[name], schedule.exposure_end))
    resets = len(ramp.pulses)
    if len(levels) < resets + 1:
        raise MeasureError(f"{resets} reset pulses but only {len(ramp.crossings)} crossings")
    return levels[:resets + 1]


# FOLLOWER TRANSFERS

def sweep_transfer(vin, vout, points=120, minimum=10):
    """Output against input on an even grid, over the longest stretch where the output rises."""
    vin, vout = measure.paired_arrays(vin, vout, "follower sweep")
    if vin[0] > vin[-1]:
        vin, vout = vin[::-1], vout[::-1]
    if np.any(np.diff(vin) < 0.0):
        raise MeasureError("follower input does not move one way")
    distinct = np.concatenate([[True], np.diff(vin) > 0.0])
    vin, vout = vin[distinct], vout[distinct]

    grid = np.linspace(vin[0], vin[-1], points)
    out = np.interp(grid, vin, vout)
    rising = np.concatenate([[False], np.diff(out) > 1e-5, [False]]).astype(int)
    starts = np.flatnonzero(np.diff(rising) == 1)
    stops = np.flatnonzero(np.diff(rising) == -1)
    if starts.size == 0:
        raise MeasureError("follower output never rises")
    longest = int(np.argmax(stops - starts))
    first, last = starts[longest], stops[longest]  # grid points first to last, inclusive
    if last - first + 1 < minimum:
        raise MeasureError(f"follower output rises over only {last - first + 1} of {points} grid points")
    return grid[first:last + 1], out[first:last + 1]


def follower_deck(title, name, vdd_low=0.9, header=None):
    schedule = Schedule(exposure=20e-6, columns_always=True, read=False, loop=False)
    start, stop = schedule.release + 0.5e-6, schedule.exposure_end
    # The sweep starts 200 mV above VDDH, so the range covers a reference read just after a release on a
    # die whose PD follower and sink sit above the nominal ones. With 50 mV, one of the eight mismatch dies
    # (its reads about 40 mV above nominal) had its 10 nA reference read flagged off the range.
    source = "Vpd pd 0 pwl(0 {vdd} 1u {vdd} 2u {vdd+0.2} " + f"{start:.9g} " + "{vdd+0.2} " + f"{stop:.9g} {vdd_low})"
    deck = channel_deck(title, schedule, 0.0, ["v(pd)", "v(col_pd)"], name, step="5n", pd_source=source, header=header)
    return deck, start, stop


def follower_transfer(folder, name="follower", header=None):
    """The PD follower's transfer, PD driven from a slow ramp with SEL and the sink on."""
    deck, start, stop = follower_deck("PD follower transfer", name, header=header)
    sim.run(deck, folder, name)
    table = sim.waves(folder, name, ["pd", "col_pd"])
    keep = (table.x > start) & (table.x < stop)
    return sweep_transfer(table["pd"][keep], table["col_pd"][keep])


# SETTLED PD FOLLOWER
# A DC sweep of PD with SEL and the sinks on and the loop off gives the PD follower's output with every bias
# line settled, against which COL_PD is held at the signal sample.
SETTLED_STEP = 0.005


def settled_deck(title, name, vdd, low=0.9, high_above=0.2, header=None):
    lines = [sim.preamble(title, header=header), ".option rshunt=1e12",
             "Vddh vddh 0 {vdd}", "Vddl vddl 0 {vddl}", "Vwake wake_h 0 {vdd}",
             f'.include "{BENCHES / "references.inc"}"', f'.include "{BENCHES / "columns.inc"}"', "Vpd pd 0 {vdd}"]
    for line, level in (("en", "0"), ("rst", "0"), ("rstm", "0"), ("sel", "{vddl}"), ("sink", "{vddl}")):
        lines += [f"Vline_{line} {line}_in 0 {level}", f"Xbuffer_{line} {line}_l {line}_in vddl 0 sg13g2_buf_1"]
    lines.append(CHANNEL_INSTANCE)
    lines.append(sim.control(name, ["v(pd)", "v(col_pd)"], f"dc Vpd {vdd + high_above:.6g} {low:.6g} {-SETTLED_STEP:g}"))
    return "\n".join(lines) + "\n.end\n"


def settled_transfer(folder, vdd, name="follower_settled", header=None):
    """The PD follower's settled transfer, (PD, COL_PD) with PD rising."""
    sim.run(settled_deck("PD follower, settled transfer", name, vdd, header=header), folder, name)
    table = sim.waves(folder, name, ["pd", "col_pd"])
    return rising_transfer(table["pd"], table["col_pd"])


def rising_transfer(vin, vout, minimum=10):
    """A swept transfer in order of rising input, which the output must follow strictly."""
    vin, vout = measure.paired_arrays(vin, vout, "settled follower transfer")
    order = np.argsort(vin)
    vin, vout = vin[order], vout[order]
    if vin.size < minimum or np.any(np.diff(vin) <= 0.0) or np.any(np.diff(vout) <= 0.0):
        raise MeasureError(f"the settled follower transfer does not rise with PD over {minimum} points or more")
    return vin, vout


def column_settling(table, when, transfer):
    """COL_PD at a sample less the settled follower output for PD at that instant, in volts."""
    vin, vout = (np.asarray(values, dtype=float) for values in transfer)
    pd = measure.value_at(table.x, table["pd"], when)
    if not vin[0] <= pd <= vin[-1]:
        raise MeasureError(f"PD at {when * 1e6:.4g} us ({pd:.4g} V) is outside the settled transfer "
                           f"({vin[0]:.4g} to {vin[-1]:.4g} V)")
    return measure.value_at(table.x, table["col_pd"], when) - float(np.interp(pd, vin, vout))


# The MEM follower's transfer is read off the staircase of a long exposure with SEL and the sinks on from the start,
# because the reset switch cannot pass VRSTM above about 2.48 V at typical, short of the top levels.
TRANSFER_CURRENT = 800e-9
TRANSFER_EXPOSURE = 30e-6


def memory_transfer(table, ramp, schedule, minimum=4):
    """MEM against COL_MEM at each level of a staircase run with the columns on, while both still rise."""
    vin = memory_levels(table, ramp, schedule, "mem")
    vout = memory_levels(table, ramp, schedule, "col_mem")
    rising = (np.diff(vin) > 1e-3) & (np.diff(vout) > 1e-3)
    length = int(np.argmin(rising)) + 1 if not np.all(rising) else len(vin)
    if length < minimum:
        raise MeasureError(f"memory transfer rises over only {length} levels")
    return vin[:length], vout[:length]


def memory_transfer_run(folder, vdd, name="memory_transfer", header=None):
    schedule = Schedule(exposure=TRANSFER_EXPOSURE, columns_always=True, read=False)
    table = run_channel(folder, name, schedule, TRANSFER_CURRENT, title="MEM follower transfer", header=header)
    return memory_transfer(table, loop_events(table, vdd, TRANSFER_CURRENT, schedule), schedule)


def map_levels(levels, transfer, tolerance=0.01):
    """Levels through a follower transfer, extended along its end slopes by no more than tolerance."""
    vin, vout = (np.asarray(values, dtype=float) for values in transfer)
    levels = np.asarray(levels, dtype=float)
    if not np.all(np.isfinite(levels)):
        raise MeasureError("a level to map is not finite")
    outside = levels[(levels < vin[0] - tolerance) | (levels > vin[-1] + tolerance)]
    if outside.size:
        raise MeasureError(f"level {outside[0]:.4g} V is outside the follower transfer ({vin[0]:.4g} to {vin[-1]:.4g} V)")
    mapped = np.interp(levels, vin, vout)
    low, high = levels < vin[0], levels > vin[-1]
    mapped[low] = vout[0] + (levels[low] - vin[0]) * (vout[1] - vout[0]) / (vin[1] - vin[0])
    mapped[high] = vout[-1] + (levels[high] - vin[-1]) * (vout[-1] - vout[-2]) / (vin[-1] - vin[-2])
    return mapped


# CALIBRATION

DARK = 10e-12  # the bench photodiode's dark current


def reads(table, schedule):
    """COL_MEM and COL_PD at the signal and the reference sample."""
    def at(probe, when):
        return measure.value_at(table.x, table[probe], when)

    return decode.Reads(mem_signal=at("col_mem", schedule.sample_signal), mem_reference=at("col_mem", schedule.sample_reference),
                        pd_signal=at("col_pd", schedule.sample_signal), pd_reference=at("col_pd", schedule.sample_reference))


def release_kick(table, schedule, vdd):
    """PD's distance from VDDH at the reference sample of a dark exposure."""
    return abs(vdd - measure.value_at(table.x, table["pd"], schedule.sample_reference))


def calibration_record(corner, folder, runs, follower, steps, dark_reads, kick, source="schematic"):
    """The decode's calibration from block runs of this corner: runs is {current: Ramp}, steps are on COL_MEM
    from level 0, and level 0 is the memory read of the dark exposure, which runs the real read sequence with
    no photocurrent."""
    middle = sorted(runs)[len(runs) // 2]
    dark_reads = decode.Reads(*dark_reads)
    vin, vout = follower
    record = {
        "corner": corner, "source": source,
        "c_pd_f": runs[middle].c_pd, "q_th_c": runs[middle].q_th,
        "t_d": [[current, runs[current].t_d] for current in sorted(runs)],
        "t_s_s": T_S, "t_rr_s": T_RR,
        "step_table_v": [float(level) + dark_reads.mem_signal - dark_reads.mem_reference for level in steps],
        "follower_pd": {"vin_v": [float(v) for v in vin], "vout_v": [float(v) for v in vout]},
        "release_kick_v": float(kick),
    }
    (Path(folder) / "calibration.json").write_text(json.dumps(record, indent=1))
    return record


@dataclasses.dataclass
class BlockRuns:
    tables: dict  # current: Table
    memory_transfer: tuple
    follower: tuple
    dark_reads: decode.Reads


CHARACTERISATION = {100e-9: 11e-6, 400e-9: 8e-6, 800e-9: 26e-6}  # current: exposure


def characterise(folder, corner, vdd, workers=3, header=None):
    """Block runs of the channel at this corner, and the decode's calibration from them."""
    from concurrent.futures import ThreadPoolExecutor

    schedules = {current: Schedule(exposure=exposure, read=False) for current, exposure in CHARACTERISATION.items()}
    dark = Schedule(exposure=20e-6)
    with ThreadPoolExecutor(workers) as pool:
        follower = pool.submit(follower_transfer, folder, header=header)
        transfer = pool.submit(memory_transfer_run, folder, vdd, header=header)
        dark_table = pool.submit(run_channel, folder, "dark", dark, 0.0, header=header)
        tables = {current: pool.submit(run_channel, folder, f"ramp_{current * 1e9:.0f}n", schedules[current], current,
                                       header=header)
                  for current in schedules}
        tables = {current: future.result() for current, future in tables.items()}
        follower, transfer, dark_table = follower.result(), transfer.result(), dark_table.result()
    ramps = {current: loop_events(tables[current], vdd, current, schedules[current]) for current in tables}

    # step table: MEM levels of the brightest run, in the product's conditions, seen through the MEM follower
    brightest = max(ramps)
    levels = map_levels(memory_levels(tables[brightest], ramps[brightest], schedules[brightest]), transfer)
    dark_reads = reads(dark_table, dark)
    _, netlist, _ = sim.signoff_inputs()
    source = sim.pixel_source(netlist.read_text())
    record = calibration_record(corner, folder, ramps, follower, levels - levels[0], dark_reads,
                                release_kick(dark_table, dark, vdd), source)
    return record, ramps, BlockRuns(tables, transfer, follower, dark_reads)
