"""Count of fixed-seed mismatch dies: every die's figures from its run folder, and their spread."""
import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

import numpy as np

from binwell.measure import MeasureError

SIGMA_ALLOWANCE = 1.15  # sigma of 30 samples taken 15 % high for its own sampling error
FIGURES = ("resets", "t_d_ns", "t15_us")
LINE = re.compile(r"^(\w+) = (\S+)$")
FOLDER = re.compile(r"^(\w+)_sample_(\d+)$")


@dataclasses.dataclass
class Die:
    seed: int
    resets: int
    t_d_ns: float
    t15_us: float  # nan where the die has no 15th crossing in the exposure


@dataclasses.dataclass
class Spread:
    mean: float
    sigma: float
    margin: float  # mean + 3 sigma, sigma with the allowance
    worst: float


def read_log(path, seed):
    """One die from its command.log: resets and t_d must be there, t15 may be missing."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match and match[1] in FIGURES:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise MeasureError(f"{path}: unreadable value in '{line.strip()}'") from None
    for name in ("resets", "t_d_ns"):
        if name not in found:
            raise MeasureError(f"{path}: no {name}")
    if "t15_us" not in found and "no crossing 15" not in text:
        raise MeasureError(f"{path}: no t15_us and no reason for it")
    return Die(seed, int(found["resets"]), found["t_d_ns"], found.get("t15_us", math.nan))


def read_corner(folder, corner):
    """Every sample folder of one corner under a signoff sim output's spec/count_die."""
    dies = []
    for path in Path(folder).glob("spec/count_die/*"):
        match = FOLDER.match(path.name)
        if match and match[1] == corner:
            dies.append(read_log(path / "command.log", int(match[2])))
    if not dies:
        raise MeasureError(f"no dies of {corner} under {folder}")
    return sorted(dies, key=lambda die: die.seed)


def spread(values, worst="max"):
    """Mean, sample sigma, mean + 3 sigma (sigma with the allowance, on the side of worst) and the worst value."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise MeasureError(f"{len(values)} values, a spread needs two")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value is missing")
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    if worst == "max":
        return Spread(mean, sigma, mean + 3 * SIGMA_ALLOWANCE * sigma, float(np.max(values)))
    if worst == "min":
        return Spread(mean, sigma, mean - 3 * SIGMA_ALLOWANCE * sigma, float(np.min(values)))
    raise ValueError(f"worst is max or min, not {worst!r}")


def report(corner, dies):
    lines = [f"{corner}: {len(dies)} dies", "seed  m   t_d_ns  t15_us"]
    for die in dies:
        t15 = f"{die.t15_us:.4g}" if math.isfinite(die.t15_us) else "none"
        lines.append(f"{die.seed:4d}  {die.resets:2d}  {die.t_d_ns:6.4g}  {t15}")
    lines.append("figure  mean  sigma  mean-or+3sigma(x1.15, worst side)  worst")
    for name, worst in (("m", "min"), ("t_d_ns", "max"), ("t15_us", "max")):
        values = [die.resets if name == "m" else getattr(die, name) for die in dies]
        try:
            s = spread(values, worst)
        except MeasureError as error:
            missing = [die.seed for die in dies if not math.isfinite(die.t15_us)]
            lines.append(f"{name}: not given, {error} (seeds without a 15th crossing: {missing})")
            continue
        lines.append(f"{name}  {s.mean:.4g}  {s.sigma:.3g}  {s.margin:.4g}  {s.worst:.4g}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="spread of the count over fixed-seed dies")
    parser.add_argument("folder", help="signoff sim output folder")
    parser.add_argument("corner")
    args = parser.parse_args(argv)
    try:
        print(report(args.corner, read_corner(args.folder, args.corner)))
    except MeasureError as error:
        sys.exit(f"dies: {error}")


if __name__ == "__main__":
    main()
