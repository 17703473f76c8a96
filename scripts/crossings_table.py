"""Write doc/crossings.md from the log of `make crossings` and its run folders (the figures that signoff sim printed)."""
import re
import sys
from pathlib import Path

LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+): (?P<rest>.*)$")
FIGURE = re.compile(r"^(?P<name>\w+)=(?P<value>\S+)$")
MORE = re.compile(r" and \d+ more$")
ECHOED = re.compile(r"^(?P<name>\w+) = (?P<value>\S+)\s*$", re.M)
CORNERS = ("ss_high_cold", "ff_low_hot", "ff_passives_wcs", "ss_passives_bcs")


def parse(text, runs=None):
    """{bench: {corner: {figure: value} or str}}: a str where the run printed no figures.

    signoff abbreviates a long line with "and N more"; the whole set is then read from the figures
    that the deck echoed into its run folder's run.log under `runs` (runs/<bench>/<corner>/run.log).
    """
    results = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match["corner"] not in CORNERS:
            continue
        rest = match["rest"].strip()
        if MORE.search(rest):
            if runs is None:
                raise SystemExit(f"{match['bench']} {match['corner']}: abbreviated line and no run folder given")
            log = Path(runs) / match["bench"] / match["corner"] / "run.log"
            if not log.is_file():
                raise SystemExit(f"{match['bench']} {match['corner']}: abbreviated line and no {log}")
            echoed = {m["name"]: m["value"] for m in ECHOED.finditer(log.read_text())}
            if not echoed:
                raise SystemExit(f"{match['bench']} {match['corner']}: no figures in {log}")
            results.setdefault(match["bench"], {})[match["corner"]] = echoed
            continue
        figures = {}
        for part in match["rest"].split(", "):
            found = FIGURE.match(part.strip())
            if not found:
                figures = match["rest"].strip()
                break
            figures[found["name"]] = found["value"]
        results.setdefault(match["bench"], {})[match["corner"]] = figures
    if not results:
        raise SystemExit("no bench lines at the crossing corners in the log")
    return results


def table(results, commit):
    lines = ["# Crossings of the specification's ranges", "",
             "Each block's shortest bench, on the schematic, at the crossings of the ranges: ss at 3.63 V and",
             "-20 C, ff at 2.97 V and 85 C (both with VDDL at 1.08 V), and the passives against the transistors",
             f"(res and cap wcs with ff, bcs with ss). Written by scripts/crossings_table.py from `make crossings` at {commit}.",
             ""]
    for bench, corners in sorted(results.items()):
        names = sorted({name for figures in corners.values() if isinstance(figures, dict) for name in figures})
        lines += [f"## {bench}", "", "| Figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
        failures = {corner: figures for corner, figures in corners.items() if isinstance(figures, str)}
        for name in names:
            cells = [corners.get(corner, {}).get(name, "") if corner not in failures else "" for corner in CORNERS]
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
        lines += [f"- {corner}: run gave no figures: {text}" for corner, text in failures.items()]
        lines.append("")
    return "\n".join(lines)


def main():
    log, out, runs = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3])
    commit = sys.argv[4] if len(sys.argv) > 4 else "the working tree"
    Path(out).write_text(table(parse(log.read_text(), runs), commit))


if __name__ == "__main__":
    main()
