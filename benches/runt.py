import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from binwell import channel, decode, runt, sim
from binwell.decode import CalibrationError
from binwell.measure import MeasureError
from binwell.sim import SimulationError

WORKERS = 4
CALIBRATION_CURRENT = 500e-9
LINEARITY_PCT = 3.0
TABLE_MV = 5.0

# search, in time of the target crossing against EN_LOOP's fall
TOLERANCE = 0.1e-9
SEARCH_RUNS = 28
WIDE = (-30e-9, -10e-9, 10e-9, 30e-9)
NEAR = (-1.5e-9, -0.5e-9, 0.5e-9, 1.5e-9)

# sweep, about the flip
FINE = tuple(0.2e-9 * step for step in range(-10, 11))
COARSE = (-20e-9, -5e-9, 5e-9, 20e-9)

SCHEDULE = channel.Schedule(exposure=20e-6)


class Bench:
    def __init__(self, folder, vdd, levels, header):
        self.folder, self.vdd, self.levels, self.header = folder, vdd, levels, header
        self.trip = None
        self.points = []  # every point measured so far

    def reads(self, name, current):
        table = runt.run_point(self.folder, name, SCHEDULE, current, self.levels, header=self.header)
        return channel.reads(table, SCHEDULE)

    def point(self, name, current):
        table = runt.run_point(self.folder, name, SCHEDULE, current, self.levels, header=self.header)
        point = runt.loop_end(table, SCHEDULE, self.vdd, current, self.trip)
        self.points.append(point)
        return point


# SEARCH

def even(low, high, width):
    """Evenly inside the bracket, no more probes than it takes to bring it within the tolerance."""
    probes = min(WORKERS, math.ceil(width / TOLERANCE - 1e-6) - 1)
    return [low.current + (high.current - low.current) * step / (probes + 1) for step in range(1, probes + 1)]


def search(pool, bench, ramp, log):
    """Bracket the current at which the target crossing's pulse is just cut by EN_LOOP's fall."""
    guess = -runt.chain_delay(ramp)
    bench.trip, centre, slope = runt.predict(ramp, SCHEDULE, guess)
    log(f"target crossing {bench.trip}, predicted at {centre * 1e9:.4f} nA "
        f"with the crossing {guess * 1e9:.2f} ns from the fall")

    points, near_done, rounds = [], False, 0
    currents = [centre + offset / slope for offset in WIDE]
    while True:
        if len(points) + len(currents) > SEARCH_RUNS:
            raise MeasureError(f"no flip of the count within {SEARCH_RUNS} runs")
        rounds += 1
        names = [f"search{rounds}_{index}" for index in range(len(currents))]
        found = list(pool.map(bench.point, names, currents))
        points += found
        for point in found:
            log(f"search round {rounds}: {point.current * 1e9:.6f} nA, {point.count} pulses, "
                f"crossing {point.trip_to_fall * 1e9:+.3f} ns from the fall")

        line = runt.trip_line(points)
        pairs = runt.flips(points)
        if not pairs:
            currents = [line.current_at(guess) + offset / line.slope for offset in WIDE]
            continue
        estimate = line.current_at(guess)
        low, high = min(pairs, key=lambda pair: abs(pair[0].current + pair[1].current - 2 * estimate))
        width = -line.slope * (high.current - low.current)
        if width <= TOLERANCE * 1.001:
            return points, low, high, line

        # The first bracket is narrowed about the flip that the pulse chain's delay predicts, later ones evenly.
        currents = even(low, high, width)
        if not near_done:
            near_done = True
            near = [estimate + offset / line.slope for offset in NEAR]
            if all(low.current < current < high.current for current in near):
                currents = sorted(near)


# DECODE AND FIGURES

def judge(calibration, point):
    """The product's decode of one point, and where its memory read lies against the table."""
    result = decode.decode(calibration, *point.reads)
    mem_read = point.reads.mem_signal - point.reads.mem_reference
    level, distance, quarters = runt.table_distance(calibration.step_table_v, mem_read)
    error = math.nan if result.flags else (result.i_ph - point.current) / point.current * 100
    return {
        "current_a": point.current, "trip_to_fall_s": point.trip_to_fall, "pulse_to_fall_s": point.pulse_to_fall,
        "pulses": point.count, "runt": point.runt, "last_width_s": point.last_width,
        "nominal_width_s": point.nominal_width, "glitches": point.glitches,
        "level": level, "table_mv": distance * 1e3, "quarter_steps": quarters,
        "m": result.m, "flags": list(result.flags), "error_pct": error,
    }


def figures(points, rows, failures):
    decoded = [row for row in rows if not row["flags"]]
    return {
        "points": len(rows),
        "count_changes": len(runt.count_changes(points)),
        "worst_error_pct": max(abs(row["error_pct"]) for row in decoded) if decoded else math.nan,
        "flagged": len(rows) - len(decoded),
        "unflagged_bad": sum(1 for row in decoded if abs(row["error_pct"]) > LINEARITY_PCT),
        "mem_off_table_mv": max(abs(row["table_mv"]) for row in decoded) if decoded else math.nan,
        "runts": sum(1 for row in rows if row["runt"]),
        "failed_runs": len(failures),
    }


def row_text(row):
    outcome = ", ".join(row["flags"]) if row["flags"] else f"{row['error_pct']:+.3g} %"
    return (f"{row['current_a'] * 1e9:.6f} nA: crossing {row['trip_to_fall_s'] * 1e9:+7.2f} ns from the fall, "
            f"{row['pulses']} pulses, the last {row['last_width_s'] * 1e9:.1f} ns long from "
            f"{row['pulse_to_fall_s'] * 1e9:+.2f} ns{' RUNT' if row['runt'] else ''}, "
            f"table {row['table_mv']:+.2f} mV ({row['quarter_steps']:.2f} quarter steps), m {row['m']}, {outcome}")


def measure(results, folder, corner, vdd, bench):
    # block runs on three workers, the calibration exposure on the fourth
    with ThreadPoolExecutor(1) as single:
        exposure = single.submit(bench.reads, "calibration", CALIBRATION_CURRENT)
        record, ramps, _ = channel.characterise(folder, corner, vdd, workers=WORKERS - 1)
        exposure = exposure.result()

    # The block runs read spice/ itself, so they must have seen the same levels as the copies.
    changed = runt.changed_levels(bench.levels)
    if changed:
        raise SimulationError(f"{', '.join(changed)} changed while the block runs ran")
    calibration, fit = decode.calibrate_die(decode.parse_calibration(record), CALIBRATION_CURRENT, exposure)
    results["calibration"] = {"count": fit.count, "step_scale": fit.step_scale, "q_th_c": fit.q_th_c}
    print(f"calibration_count = {fit.count}")
    print(f"step_scale = {fit.step_scale:.5g}")
    print(f"q_th_fc = {fit.q_th_c * 1e15:.5g}")

    with ThreadPoolExecutor(WORKERS) as pool:
        try:
            points, low, high, line = search(pool, bench, ramps[max(ramps)], print)
        finally:
            results["points"] = sorted((judge(calibration, point) for point in bench.points),
                                       key=lambda row: row["current_a"])
        flip = (low.current + high.current) / 2
        results["flip"] = {"trip": bench.trip, "current_a": flip, "trip_to_fall_s": line.intercept + line.slope * flip,
                           "bracket_s": -line.slope * (high.current - low.current), "search_runs": len(points),
                           "slope_s_per_a": line.slope, "fit_rms_s": line.rms}
        print(f"flip_current_na = {flip * 1e9:.6f}")
        print(f"flip_trip_to_fall_ns = {results['flip']['trip_to_fall_s'] * 1e9:.4g}")
        print(f"bracket_ns = {results['flip']['bracket_s'] * 1e9:.3g}")
        print(f"search_runs = {len(points)}")
        print(f"trip_fit_rms_ns = {line.rms * 1e9:.3g}")

        # the sweep, by time of the target crossing about the flip
        offsets = sorted(COARSE + FINE)
        names = [f"sweep_{index:02d}" for index in range(len(offsets))]

        def attempt(name, offset):
            current = flip + offset / line.slope
            try:
                bench.point(name, current)
            except (SimulationError, MeasureError) as error:
                results["failures"].append(f"{name} at {current * 1e9:.6f} nA: {error}")

        list(pool.map(attempt, names, offsets))

    rows = sorted((judge(calibration, point) for point in bench.points), key=lambda row: row["current_a"])
    results["points"] = rows
    for row in rows:
        print(row_text(row))
    for failure in results["failures"]:
        print(f"failed: {failure}")
    results["changes_s"] = runt.count_changes(bench.points)
    results["figures"] = figures(bench.points, rows, results["failures"])
    for name, value in results["figures"].items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


# RECORD

CORNERS = ("typical", "slow_cold", "fast_hot")


def corner_results(build, corner):
    """A corner's results, or a stand-in that carries why there are none."""
    path = build / corner / "spec" / "runt" / corner / "results.json"
    if path.exists():
        return json.loads(path.read_text())
    log = build / f"{corner}.log"
    lines = [line.strip() for line in log.read_text().splitlines() if line.strip()] if log.exists() else []
    return {"corner": corner, "source": None, "figures": {}, "points": [],
            "failures": [f"no results.json; the log ends: {lines[-1] if lines else '(no log)'}"]}


def verdict(results):
    figures = results["figures"]
    if results["failures"] or not figures.get("points"):
        return "failed to run"
    if figures["unflagged_bad"] == 0 and figures["mem_off_table_mv"] <= TABLE_MV:
        return "met"
    return "not met"


def source_text(source):
    if not source:
        return "unknown"
    changed = ", ".join(f"`{path}`" for path in source["spice_changed"])
    return f"{source['commit']}" + (f" with local changes to {changed}" if changed else ", spice/ as committed")


def number(value, digits=4):
    return "" if value is None or (isinstance(value, float) and math.isnan(value)) else f"{value:.{digits}g}"


def point_table(rows):
    lines = ["| Current (nA) | Crossing to fall (ns) | Pulses | Last pulse to fall (ns) | Last pulse (ns) | Runt | "
             "From level (mV) | Quarter steps | m | Decode |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        outcome = ", ".join(row["flags"]) if row["flags"] else f"{row['error_pct']:+.3g} %"
        lines.append(f"| {row['current_a'] * 1e9:.6f} | {row['trip_to_fall_s'] * 1e9:+.2f} | {row['pulses']} | "
                     f"{row['pulse_to_fall_s'] * 1e9:+.2f} | {row['last_width_s'] * 1e9:.1f} | "
                     f"{'yes' if row['runt'] else 'no'} | "
                     f"{row['table_mv']:+.2f} | {row['quarter_steps']:.2f} | {row['m']} | {outcome} |")
    return lines


def record_text(found, commit):
    corners = list(found)
    heading = "| | " + " | ".join(corners) + " |"
    rule = "|---|" + "---|" * len(corners)

    def row(label, pick):
        return f"| {label} | " + " | ".join(pick(found[corner]) for corner in corners) + " |"

    def figure(name, digits=4):
        return lambda results: number(results["figures"].get(name), digits)

    def flip(name, scale, digits):
        return lambda results: number(results["flip"][name] * scale, digits) if "flip" in results else ""

    text = [
        "# Runt pulses at the end of the exposure",
        "",
        f"This record is written by `benches/runt.py record` after `make runt RUNT_CORNER=<corner>`, at commit "
        f"{commit}. It is not edited by hand.",
        "",
        "EN_LOOP enables the pixel's reset loop for exactly 40 clock cycles and gates only the set of the pulse "
        "latch, whose clear comes from the end of the starved delay chain. A comparator trip that comes as "
        "EN_LOOP falls can leave a runt pulse, with part of a memory step and part of a reset of PD (review "
        "finding R15). The decode flags a memory read more than a quarter step from a table level.",
        "",
        "The `runt` bench of `signoff/runt/runt.toml` steps the photocurrent near 800 nA so that the last "
        "crossing of VREF slides across EN_LOOP's fall. It calibrates the die as the sweep bench does (block "
        "runs, then the 500 nA exposure), brackets the current at which the count changes by one to "
        f"{TOLERANCE * 1e9:g} ns of crossing time, and then runs {len(FINE)} points {(FINE[1] - FINE[0]) * 1e9:.2g} ns apart "
        f"and {len(COARSE)} coarser points about it. Every run goes through the full read sequence and is "
        "decoded with the die's calibration. The bracketing runs are decoded and judged too.",
        "",
        "Every read must be decoded within the linearity limit or flagged, and every read that is not flagged "
        "must lie within the table limit of its level:",
        "",
        "| Figure | Meaning | Limit |",
        "|---|---|---|",
        f"| unflagged_bad | reads decoded more than {LINEARITY_PCT:g} % from the true current | 0 |",
        f"| mem_off_table_mv | worst distance of a read that is not flagged from its table level | {TABLE_MV:g} mV |",
        "",
        "## Results",
        "",
        "Every run is on the schematic, with the corner's models and supplies.",
        "",
        heading, rule,
        row("Source", lambda results: source_text(results["source"])),
        row("Target crossing", lambda results: str(results["flip"]["trip"]) if "flip" in results else ""),
        row("Flip current (nA)", flip("current_a", 1e9, 9)),
        row("Crossing to fall at the flip (ns)", flip("trip_to_fall_s", 1e9, 4)),
        row("Bracket (ns)", flip("bracket_s", 1e9, 3)),
        row("Crossing against current, fit residual (ns)", flip("fit_rms_s", 1e9, 2)),
        row("Bracketing runs", lambda results: str(results["flip"]["search_runs"]) if "flip" in results else ""),
        row("Points", figure("points")),
        row("worst_error_pct", figure("worst_error_pct")),
        row("flagged", figure("flagged")),
        row("unflagged_bad", figure("unflagged_bad")),
        row("mem_off_table_mv", figure("mem_off_table_mv", 3)),
        row("Runt pulses", figure("runts")),
        row("Count changes, by crossing", figure("count_changes")),
        row("Failed runs", lambda results: str(len(results["failures"]))),
        row("R15", verdict),
        "",
    ]
    for corner in corners:
        results = found[corner]
        text += [f"## Points at {corner}", ""]
        if results["points"]:
            text += ["The crossing is PD's crossing of VREF that the search aimed at, less EN_LOOP's fall inside "
                     "the channel. A runt is a last pulse shorter than "
                     f"{runt.RUNT_WIDTH:g} of the others or an excursion of PULSE that stays below half of VDDH.",
                     "", *point_table(results["points"]), ""]
        changes = results.get("changes_s", [])
        if changes:
            between = "; ".join(f"{later * 1e9:+.2f} and {earlier * 1e9:+.2f} ns" for later, earlier in changes)
            times = "once" if len(changes) == 1 else f"{len(changes)} times"
            text += [f"Taken in order of the crossing, the count changes {times}, between crossings at {between} "
                     "from the fall.", ""]
        if results["failures"]:
            text += ["Failures as they stand:", "", *[f"- {failure}" for failure in results["failures"]], ""]
    return "\n".join(text).rstrip("\n") + "\n"


def write_record(build, target):
    build = Path(build)
    found = {corner: corner_results(build, corner) for corner in CORNERS if (build / corner).exists()
             or (build / f"{corner}.log").exists()}
    if not found:
        sys.exit(f"runt record: no corner has been run under {build}")
    Path(target).write_text(record_text(found, runt.commit()))
    missed = [corner for corner, results in found.items() if verdict(results) != "met"]
    if missed:
        sys.exit(f"runt record: R15 not shown at {', '.join(missed)} (see {target})")


def main():
    header, netlist, folder = sim.signoff_inputs()
    corner = sim.corner_name()
    vdd = sim.corner_value("vdd")
    levels = runt.pin_levels(folder)
    source = runt.source_state(netlist, levels)
    results = {"corner": corner, "source": source, "figures": {}, "points": [], "failures": []}
    print(f"source: commit {source['commit']}, spice/ changed: {', '.join(source['spice_changed']) or 'none'}, "
          f"netlist {source['netlist_sha256']}")

    try:
        measure(results, folder, corner, vdd, Bench(folder, vdd, levels, header))
    except Exception as error:
        results["failures"].append(f"{type(error).__name__}: {error}")
        raise
    finally:
        (folder / "results.json").write_text(json.dumps(results, indent=1))
    if results["failures"]:
        sys.exit(f"runt: {len(results['failures'])} runs failed")


if __name__ == "__main__":
    if sys.argv[1:2] == ["record"] and len(sys.argv) == 4:
        write_record(sys.argv[2], sys.argv[3])
    elif len(sys.argv) == 1:
        main()
    else:
        sys.exit("usage: python3 benches/runt.py [record BUILD_FOLDER RECORD_FILE]")
