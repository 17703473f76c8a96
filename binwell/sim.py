import os
import re
import resource
import subprocess
import threading
from pathlib import Path

from binwell.measure import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
# The pixel is a drawn cell: signoff hands it over in $SIGNOFF_NETLIST, extracted, with the leaf blocks.
LEVELS = ("channel", "macro")

# Lines of an ngspice log that make its results worthless
# A subcircuit defined twice keeps its first definition (signoff's cell in place of a deck's own view), and a
# d_cosim that cannot open its compiled file holds its outputs at zero while ngspice exits 0.
FATAL = re.compile(r"(?im)^.*(timestep too small|simulation\(s\) aborted|^error\b|\berror:|"
                   r"could not find a valid modelname|unable to find definition|no such vector|"
                   r"singular matrix|redefinition of \.subckt|unable to open input file|"
                   r"mismatched xspice/co-simulator).*$")

# The compiled co-simulated sequencer (make cosim), the name that spice/sequencer_cosim.spice gives it, and
# the line that rtl/sequencer_cosim.v prints when Icarus runs it.
COSIM_FILE = ROOT / "build" / "sequencer_cosim.vvp"
COSIM_NAME = "sequencer_cosim.vvp"
COSIM_RAN = "sequencer_cosim: Icarus runs the gate-level sequencer"


class SimulationError(RuntimeError):
    pass


def log_faults(text):
    """Lines of a log that void the run; an empty list for a clean one."""
    if not text.strip():
        return ["the log is empty"]
    return [match.group(0).strip()[:200] for match in FATAL.finditer(text)]


def signoff_inputs():
    """The header, netlist and run folder that signoff hands a command bench."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set: run this bench through signoff "
                              "(signoff sim signoff/binwell.toml BENCH --corner typical)")
    paths = [Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")]
    for path in paths:
        if not path.exists():
            raise SimulationError(f"{path} does not exist")
    return paths


def corner_value(name):
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        raise SimulationError(f"SIGNOFF_{name.upper()} not set")
    return float(text)


def corner_name():
    name = os.environ.get("SIGNOFF_CORNER", "").strip()
    if not name:
        raise SimulationError("SIGNOFF_CORNER not set: run this bench through signoff")
    return name


def unique_subcircuits(text):
    """The netlist with each subcircuit once, and whether any was repeated. A schematic netlist from signoff
    repeats the pixel's leaf blocks; only exact repeats are dropped, and every other line stays in place."""
    kept, pieces, last = {}, [], 0
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?", text):
        name, body = match[1].lower(), match[0].strip()
        if name not in kept:
            kept[name] = body
            continue
        if kept[name] != body:
            raise SimulationError(f"subcircuit {match[1]} is defined twice, differently")
        pieces.append(text[last:match.start()])
        last = match.end()
    pieces.append(text[last:])
    return "".join(pieces), last > 0


def preamble(title, levels=LEVELS, header=None, netlist=None):
    default_header, default_netlist, folder = signoff_inputs()
    header = header or default_header
    if netlist is None:
        # A schematic netlist from signoff repeats the pixel's leaf blocks, which ngspice warns of and the run
        # code fails, so a copy with each subcircuit once is included in its place.
        netlist = default_netlist
        once, repeated = unique_subcircuits(netlist.read_text())
        if repeated:
            netlist = folder / "cells_once.spice"
            partial = folder / f"cells_once.{os.getpid()}.{threading.get_ident()}"
            partial.write_text(once)
            partial.replace(netlist)
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{ROOT / "spice" / (level + ".spice")}"' for level in levels]
    return "\n".join(lines)


# MISMATCH

LIBRARY = re.compile(r"(?im)^(\.lib\s+(\S+)\s+)((mos|res|cap|hbt)_\w+?)(_mismatch)?\s*$")
SEED = re.compile(r"(?i)\bseed\s*=\s*\d+")


def die_header(text, seed):
    """A corner header turned into one die: every kit library with a mismatch section switched to it, and a seed."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise SimulationError(f"seed must be a whole number of 1 or more, not {seed!r}")
    switched = []

    def mismatch(match):
        section = match.group(3) + "_mismatch"
        path = Path(match.group(2).strip("'\""))
        try:
            found = re.search(rf"(?im)^\.lib\s+{section}\s*$", path.read_text())
        except OSError as error:
            raise SimulationError(f"cannot read {path}: {error.strerror}") from None
        if not found:
            raise SimulationError(f"{path} has no section {section}")
        switched.append(section)
        return match.group(1) + section

    text = LIBRARY.sub(mismatch, text)
    if not any(section.startswith("mos_") for section in switched):
        raise SimulationError("the header has no MOS library to switch to mismatch")
    options = re.findall(r"(?im)^\.options?\b.*$", text)
    if sum(len(SEED.findall(line)) for line in options) > 1:
        raise SimulationError("the header sets the seed more than once")
    if any(SEED.search(line) for line in options):
        return SEED.sub(f"seed={seed}", text)
    return text.rstrip("\n") + f"\n.option seed={seed}\n"


def link_cosim(folder, compiled=None):
    """Link the compiled sequencer into folder under the lower-case name that the co-simulated view opens,
    since ngspice lowers the case of a path in sim_args."""
    compiled = Path(compiled or COSIM_FILE)
    if not compiled.is_file():
        raise SimulationError(f"{compiled} does not exist: build it with make cosim")
    place = Path(folder) / COSIM_NAME
    place.unlink(missing_ok=True)
    place.symlink_to(compiled.resolve())
    return place


def run(deck, folder, name, minutes=30, cosim=False):
    """Run one deck in folder, return its log text; any fault raises. A co-simulating deck (cosim) gets the
    compiled sequencer linked beside it, and its log must show that Icarus ran."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if cosim:
        link_cosim(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck.rstrip() + "\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path} ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    faults = log_faults(text)
    if cosim and COSIM_RAN not in text:
        faults.append("the log does not show the co-simulated sequencer running in Icarus")
    if done.returncode != 0:
        faults.append(f"ngspice exit code {done.returncode}")
    if faults:
        raise SimulationError(f"{path}: {faults[0]}")
    return text


def waves(folder, name, vectors):
    """The wrdata file that a deck's control block wrote for these vectors."""
    return read_wrdata(Path(folder) / f"{name}.dat", names=list(vectors), single_scale=True)


PIXEL_PROBE = re.compile(r"(\.xpixel\.)([\w.]+)", re.IGNORECASE)


def pixel_is_flat(netlist_text):
    """Whether the pixel in this netlist is the extracted one, flat, with no block instances in it."""
    body = re.search(r"(?ims)^\.subckt\s+pixel\b(.*?)^\.ends", netlist_text)
    if body is None:
        raise SimulationError("the netlist has no pixel subcircuit")
    return not re.search(r"(?im)^x(comparator|chain|counter|follow_pd|follow_mem)\s", body.group(1))


def pixel_source(netlist_text):
    """How a run with this netlist simulates the pixel, as the benches and calibration records name it."""
    return "extracted pixel" if pixel_is_flat(netlist_text) else "schematic"


def pixel_probe(probe, flat):
    """A probe written as in the schematic, v(xdut.xpixel.xcounter.reset_g), renamed as the extracted,
    flat pixel names its nets (xcounter/reset_g becomes xcounter_reset_g) when flat is true."""
    if not flat:
        return probe
    return PIXEL_PROBE.sub(lambda match: match.group(1) + match.group(2).replace(".", "_"), probe)


def control(name, vectors, analysis):
    """A control block that runs the analysis and writes the vectors with one scale column. Probes inside the
    pixel's blocks are named as the pixel in $SIGNOFF_NETLIST has them."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist and Path(netlist).exists() and any("." in match.group(2) for vector in vectors for match in PIXEL_PROBE.finditer(vector)):
        flat = pixel_is_flat(Path(netlist).read_text())
        vectors = [pixel_probe(vector, flat) for vector in vectors]
    return "\n".join([".control", "set wr_singlescale", "save " + " ".join(vectors), analysis,
                      f"wrdata {name}.dat " + " ".join(vectors), ".endc"])


def simulation_cpu_seconds():
    """User and system CPU time of every simulation that this process ran and waited for, in seconds. A bench
    prints it as cpu_s, which CI's record of bench times reads."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
