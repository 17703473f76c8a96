import dataclasses
import hashlib
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from binwell import channel, decode, measure, sim
from binwell.measure import MeasureError

RUNT_WIDTH = 0.8  # of the nominal pulse width
GLITCH_LEVEL = 0.1  # of VDDH, an excursion of PULSE that stays below half


# ONE RUN

def point_deck(title, schedule, current, name, levels, header=None):
    """The channel deck of channel.run_channel with the photocurrent to nine digits and the pixel, channel and
    macro levels read from the copies in levels."""
    deck = channel.channel_deck(title, schedule, current, channel.PROBES.values(), name, header=header)

    # Points a few picoamperes apart need more digits than the channel deck gives.
    deck, found = re.subn(r"(?m)^\.param iph=\S+$", f".param iph={current:.9g}", deck)
    if found != 1:
        raise sim.SimulationError(f"the channel deck has {found} photocurrent parameters, not one")

    # Another edit of spice/ while the bench runs must not reach half of its points.
    for level in sim.LEVELS:
        original = f'.include "{sim.ROOT / "spice" / (level + ".spice")}"'
        if deck.count(original) != 1:
            raise sim.SimulationError(f"the channel deck does not include spice/{level}.spice once")
        deck = deck.replace(original, f'.include "{Path(levels) / (level + ".spice")}"')
    return deck


def pin_levels(folder):
    """Copies of the pixel, channel and macro levels for every run of the bench."""
    target = Path(folder) / "levels"
    target.mkdir(parents=True, exist_ok=True)
    for level in sim.LEVELS:
        shutil.copyfile(sim.ROOT / "spice" / (level + ".spice"), target / (level + ".spice"))
    return target


def changed_levels(levels):
    """Levels in spice/ that no longer match their copies."""
    return [f"spice/{level}.spice" for level in sim.LEVELS
            if (sim.ROOT / "spice" / (level + ".spice")).read_bytes() != (Path(levels) / (level + ".spice")).read_bytes()]


def run_point(folder, name, schedule, current, levels, header=None):
    deck = point_deck(f"runt point {current * 1e9:.6f} nA", schedule, current, name, levels, header=header)
    sim.run(deck, folder, name)
    return sim.waves(folder, name, channel.PROBES.keys())


# WHAT ONE RUN SHOWS

@dataclasses.dataclass
class Point:
    current: float
    count: int
    trip_to_fall: float  # the target crossing of VREF by PD, less EN_LOOP's fall
    pulse_to_fall: float  # the last pulse's start less EN_LOOP's fall
    last_width: float
    nominal_width: float
    glitches: int
    reads: decode.Reads

    @property
    def runt(self):
        return self.glitches > 0 or self.last_width < RUNT_WIDTH * self.nominal_width


def glitches(t, v, vdd):
    """Excursions above GLITCH_LEVEL of VDDH that never reach half of it."""
    low = measure.pulses(t, v, GLITCH_LEVEL * vdd)
    high = measure.pulses(t, v, vdd / 2)
    return sum(1 for start, end in low if not np.any((high[:, 0] >= start) & (high[:, 1] <= end)))


def loop_end(table, schedule, vdd, current, trip):
    """Count, runt and timing of one exposure against EN_LOOP's fall; trip numbers PD's crossings of VREF from 1."""
    t = table.x
    falls = measure.crossings(t, table["en_loop"], vdd / 2, "falling")
    falls = falls[falls > schedule.release]
    if len(falls) == 0:
        raise MeasureError(f"{current * 1e9:.6f} nA: EN_LOOP does not fall after the release")
    fall = float(falls[0])

    # pulses and crossings from the release to the read's reset
    inside = (t > schedule.release) & (t < schedule.read_reset)
    t, pulse = t[inside], table["pulse"][inside]
    pulses = measure.pulses(t, pulse, vdd / 2)
    if not np.all(np.isfinite(pulses)):
        raise MeasureError(f"{current * 1e9:.6f} nA: a reset pulse is cut by the window")
    if len(pulses) < 2:
        raise MeasureError(f"{current * 1e9:.6f} nA: {len(pulses)} reset pulses, too few to judge the last")
    crossings = measure.crossings(t, table["pd"][inside] - table["vref"][inside], 0.0, "falling")
    if len(crossings) < trip:
        raise MeasureError(f"{current * 1e9:.6f} nA: {len(crossings)} crossings of VREF, no crossing {trip}")

    widths = pulses[:, 1] - pulses[:, 0]
    return Point(current=current, count=len(pulses), trip_to_fall=float(crossings[trip - 1]) - fall,
                 pulse_to_fall=float(pulses[-1, 0]) - fall, last_width=float(widths[-1]),
                 nominal_width=float(np.median(widths[:-1])), glitches=glitches(t, pulse, vdd),
                 reads=channel.reads(table, schedule))


# THE READ AGAINST THE TABLE

def table_distance(levels, mem_read):
    """Nearest level of the step table, the read less that level, and its distance in quarters of the local step,
    the step that decode.match_count holds it to."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) < 2 or not np.all(np.diff(levels) > 0.0):
        raise MeasureError("the step table needs two or more increasing levels")
    if not math.isfinite(mem_read):
        raise MeasureError(f"memory read {mem_read} is not finite")
    nearest = int(np.argmin(np.abs(levels - mem_read)))
    distance = float(mem_read - levels[nearest])
    if distance >= 0.0:
        local = levels[nearest + 1] - levels[nearest] if nearest + 1 < len(levels) else levels[-1] - levels[-2]
    else:
        local = levels[nearest] - levels[nearest - 1] if nearest > 0 else levels[1] - levels[0]
    return nearest, distance, abs(distance) / (0.25 * local)


# BRACKETING THE FLIP

@dataclasses.dataclass(frozen=True)
class Line:
    """PD's crossing less EN_LOOP's fall against photocurrent, fitted."""

    slope: float  # s/A, negative
    intercept: float
    rms: float  # residual

    def current_at(self, trip_to_fall):
        return (trip_to_fall - self.intercept) / self.slope


def trip_line(points):
    currents = np.array([point.current for point in points])
    times = np.array([point.trip_to_fall for point in points])
    if len(np.unique(currents)) < 2:
        raise MeasureError("the crossing time needs runs at two or more currents")
    centre = currents.mean()
    slope, intercept = np.polyfit(currents - centre, times, 1)
    if not slope < 0.0:
        raise MeasureError(f"the crossing does not come earlier with more photocurrent (slope {slope:g} s/A)")
    residual = times - (intercept + slope * (currents - centre))
    return Line(slope=float(slope), intercept=float(intercept - slope * centre), rms=float(np.sqrt(np.mean(residual ** 2))))


def flips(points):
    """Neighbouring runs, by current, across which the count rises by exactly one."""
    ordered = sorted(points, key=lambda point: point.current)
    return [(low, high) for low, high in zip(ordered, ordered[1:])
            if high.count == low.count + 1 and high.current > low.current]


def count_changes(points):
    """Where the count changes, the runs taken in order of their crossing, latest first: pairs of crossing times."""
    ordered = sorted(points, key=lambda point: -point.trip_to_fall)
    return [(later.trip_to_fall, earlier.trip_to_fall) for later, earlier in zip(ordered, ordered[1:])
            if later.count != earlier.count]


def chain_delay(ramp):
    """PD's crossing of VREF to the start of its reset pulse, median over a block run."""
    delays = []
    for start in ramp.pulses[:, 0]:
        before = ramp.crossings[ramp.crossings < start]
        if len(before):
            delays.append(start - before[-1])
    if not delays:
        raise MeasureError("no reset pulse follows a crossing")
    return float(np.median(delays))


def predict(ramp, schedule, trip_to_fall):
    """The crossing nearest EN_LOOP's fall in a block run with the loop held on, and the photocurrent at which it
    would come trip_to_fall from the fall, with the ramps' charge going as 1/I and their dead times held.
    Returns the crossing's number, the current and the slope of its time against current."""
    target = schedule.exposure_end + trip_to_fall
    if len(ramp.crossings) == 0:
        raise MeasureError("no crossing in the block run")
    if ramp.crossings[-1] < target:
        raise MeasureError("the block run ends before EN_LOOP would fall")
    trip = int(np.argmin(np.abs(ramp.crossings - target))) + 1
    charge = trip * ramp.q_th
    dead = ramp.crossings[trip - 1] - schedule.release - charge / ramp.current
    current = charge / (target - schedule.release - dead)
    return trip, float(current), -charge / current ** 2


# SOURCE STATE

def git(*arguments):
    done = subprocess.run(["git", *arguments], cwd=sim.ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise sim.SimulationError(f"git {' '.join(arguments)}: {done.stderr.strip()}")
    return done.stdout.split()


def commit():
    return git("rev-parse", "--short", "HEAD")[0]


def source_state(netlist, levels):
    """Commit, the files of spice/ behind the runs that differ from it, and a digest of what the runs read."""
    text = Path(netlist).read_text()
    cells = re.findall(r"(?im)^\.subckt\s+(\S+)", text)
    used = sorted({f"spice/{name}.spice" for name in [*cells, *sim.LEVELS]} & set(git("ls-files", "--", "spice")))
    digest = hashlib.sha256(text.encode())
    for level in sim.LEVELS:
        digest.update((Path(levels) / (level + ".spice")).read_bytes())
    changed = git("diff", "--name-only", "HEAD", "--", *used) if used else []
    return {"commit": commit(), "spice_changed": sorted(changed), "netlist_sha256": digest.hexdigest()[:16]}
