"""Write doc/crossings.md from the log of `make crossings` (the figures that signoff sim printed)."""
import re
import sys
from pathlib import Path

LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+): (?P<rest>.*)$")
FIGURE = re.compile(r"^(?P<name>\w+)=(?P<value>\S+)$")
CORNERS = ("ss_high_cold", "ff_low_hot", "ff_passives_wcs", "ss_passives_bcs")


def parse(text):
    """{bench: {corner: {figure: value} or str}}: a str where the run printed no figures."""
    results = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match["corner"] not in CORNERS:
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
    log, out = Path(sys.argv[1]), Path(sys.argv[2])
    commit = sys.argv[3] if len(sys.argv) > 3 else "the working tree"
    Path(out).write_text(table(parse(log.read_text()), commit))


if __name__ == "__main__":
    main()
