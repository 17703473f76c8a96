"""The dead time's spread from each device's threshold mismatch: a gate shift of one sigma a device."""
import dataclasses
import math
import re
from pathlib import Path

from binwell.measure import MeasureError

MODELS = {"sg13_hv_nmos": "sg13g2_hv_nmos", "sg13_hv_pmos": "sg13g2_hv_pmos"}


@dataclasses.dataclass(frozen=True)
class Device:
    cell: str
    name: str
    model: str
    gate: str
    width_um: float
    length_um: float
    drain: str = ""
    source: str = ""

    @property
    def key(self):
        return f"{self.cell}.{self.name}"


def _size_um(text):
    match = re.fullmatch(r"([0-9.eE+-]+)(u?)", text)
    if not match:
        raise MeasureError(f"unreadable size {text}")
    return float(match[1]) * (1.0 if match[2] else 1e6)


def _body(text, cell):
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\b[^\n]*\n(.*?)^\.ends", text)
    if match is None:
        raise MeasureError(f"the netlist has no subcircuit {cell}")
    return match


def devices(text, cell):
    """The MOS devices of one subcircuit, as written in a schematic netlist."""
    found = []
    for words, values in _mos_lines(_body(text, cell).group(1)):
        if "w" not in values or "l" not in values:
            raise MeasureError(f"{cell}.{words[0]}: no w or l")
        found.append(Device(cell, words[0], words[5], words[2], _size_um(values["w"]), _size_um(values["l"]),
                            words[1], words[3]))
    if not found:
        raise MeasureError(f"{cell} has no MOS devices")
    return found


def kit_sigmas(path):
    """Threshold mismatch of each model in V um, from the kit's mismatch parameters."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    sigmas = {}
    for model, prefix in MODELS.items():
        match = re.search(rf"(?im)^\.param\s+{prefix}_delvto_mm\s*=\s*([0-9.eE+-]+)", text)
        if match is None:
            raise MeasureError(f"{path}: no {prefix}_delvto_mm")
        sigmas[model] = float(match[1])
    return sigmas


def sigma_vt(device, sigmas):
    """One device's threshold sigma in V, as the kit's mismatch model deals it: the coefficient over sqrt(W L)."""
    return sigmas[device.model] / math.sqrt(device.width_um * device.length_um)


@dataclasses.dataclass(frozen=True)
class Placement:
    """Where a schematic device sits in the simulated netlist: its subcircuit, its device lines and gate net."""
    cell: str
    names: tuple
    gate: str


def placements(text, found, instances):
    """Each device's lines in the netlist. Blocks drawn inside an extracted, flat cell (instances maps a block
    to that cell, its instance name and its port nets) are found there by model, gate, drain-source pair and
    length, and their drawn widths must add up to the schematic's; every other device is its own line."""
    placed, drawn = {}, {}
    for device in found:
        if device.cell not in instances:
            placed[device.key] = Placement(device.cell, (device.name,), device.gate)
            continue
        parent, instance, ports = instances[device.cell]
        if parent not in drawn:
            drawn[parent] = [(words[0], words[1].lower(), words[2].lower(), words[3].lower(), words[5],
                              _size_um(values["w"]), _size_um(values["l"]))
                             for words, values in _mos_lines(_body(text, parent).group(1))]

        def net(name):
            return ports.get(name.lower(), f"{instance}_{name}".lower())

        gate, ends = net(device.gate), {net(device.drain), net(device.source)}
        hits = [line for line in drawn[parent] if line[4] == device.model and line[2] == gate
                and {line[1], line[3]} == ends and math.isclose(line[6], device.length_um)]
        width = sum(line[5] for line in hits)
        if not hits or not math.isclose(width, device.width_um, rel_tol=1e-6):
            raise MeasureError(f"{device.key}: drawn as {len(hits)} devices of {width:g} um in all in {parent}, "
                               f"not {device.width_um:g} um")
        placed[device.key] = Placement(parent, tuple(line[0] for line in hits), gate)
    return placed


def instances(schematic, parent, netlist):
    """The blocks instantiated in parent's schematic: block -> (parent, instance, {block port: parent net}),
    the block's ports read from its subcircuit in netlist."""
    found = {}
    for line in _body(schematic, parent).group(1).splitlines():
        words = line.split(";")[0].split()
        if len(words) > 2 and words[0][0] in "Xx":
            ports = _body(netlist, words[-1]).group(0).split("\n", 1)[0].split()[2:]
            if len(ports) != len(words) - 2:
                raise MeasureError(f"{parent}.{words[0]}: {len(words) - 2} nets for the {len(ports)} ports of {words[-1]}")
            found[words[-1]] = (parent, words[0].lower(), {port.lower(): net.lower() for port, net in zip(ports, words[1:-1])})
    return found


def _mos_lines(body):
    for line in body.splitlines():
        words = line.split(";")[0].split()
        if len(words) > 5 and words[0][0] in "Xx" and words[5] in MODELS:
            yield words, dict(word.split("=", 1) for word in words[6:] if "=" in word)


def shifted(text, place, volts, tag):
    """The netlist with one device's gate (every line of it) driven through a source that sits volts below the
    gate net."""
    match = _body(text, place.cell)
    lines = match.group(1).splitlines(keepends=True)
    inner, changed = f"{tag}_shifted_gate", 0
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0] in place.names:
            words[2] = inner
            lines[index] = " ".join(words) + "\n"
            changed += 1
    if changed != len(place.names):
        raise MeasureError(f"{place.cell}: {changed} of the lines {', '.join(place.names)} found")
    lines.append(f"Vshift_{tag} {inner} {place.gate} {-volts:.6g}\n")
    return text[:match.start(1)] + "".join(lines) + text[match.end(1):]


def root_sum_square(values):
    return math.sqrt(sum(value * value for value in values))
