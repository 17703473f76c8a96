import dataclasses
import re
import sys
from pathlib import Path

import klayout.db as db

# Runs under klayout -zz with KLAYOUT_PATH at the kit's klayout folder (see mk/layout.mk): the kit's
# autorun macro registers the SG13_dev PCells, which a plain python run does not have.
OUT = Path(globals().get("out", "build/gds"))
SCHEMATICS = Path("spice")

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
VIA3 = (49, 0)
VIA4 = (66, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
LABEL = 25

# RULES, nm
VIA = 190
VIA_END = 50            # V1.c1, M2.c1, V2.c1, M3.c1
VIA_SIDE = 10           # V1.c on Metal1; Metal2 and Metal3 need only 5
TRACK = 200             # Metal2 track and Metal3 stub width
TRACK_PITCH = 410       # M2.a + M2.b
STUB_M1 = VIA + 2 * VIA_SIDE
CONT_SIZE = 160
POLY_PAD = 340          # Cnt.a + 2 Cnt.d, with room for Gat.e
PAD_OFFSET = 300        # gate pad centre beyond the active edge, keeps the Metal3 stubs 0.21 um apart
DEVICE_GAP = 400        # from the gate pad to the next device's active
WELL_ENCLOSURE = 620    # NW.c1 and NW.e1 inside ThickGateOx
WELL_GAP = 2400         # NW.b1 (1.8) and NBL.d (2.2) between wells on different nets
ISLAND_GAP = 1400       # NW.d1 twice, and NBL.e from an island's tie to the NMOS
TAP = 1000              # ntap1 and ptap1 are 1 um square, NBL.a
RAIL_TAP_PITCH = 4000
NMOS_ABOVE_TAP = 800    # pSD.j1 from the substrate ties
NTAP_ABOVE_PMOS = 900   # NBL.f from the tie's buried layer
CHANNEL_MARGIN = 400
PMOS_CLEARANCE = 1200   # top track to the PMOS active bottoms, room for the gate pads' via stacks
TGO_MARGIN = 500


def parse_size(text):
    scale = {"u": 1e-6, "n": 1e-9, "m": 1e-3, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([0-9.eE+-]+)([unmpf]?)", text)
    if not match:
        raise ValueError(f"unreadable size {text}")
    return float(match[1]) * scale.get(match[2], 1)


# SCHEMATIC

@dataclasses.dataclass
class Mos:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float   # um, whole device
    length: float  # um
    fingers: int = 1

    @property
    def pmos(self):
        return self.model == "sg13_hv_pmos"


def read_subckt(cell):
    """The ports and MOS devices of one block as the schematic draws them. Estimated wire loads are left out."""
    text = (SCHEMATICS / f"{cell}.spice").read_text()
    text = re.sub(r"\n\+", " ", text)
    ports, devices, inside = None, {}, False
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == cell:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx" and len(words) > 5 and words[5] in ("sg13_hv_nmos", "sg13_hv_pmos"):
            values = dict(word.split("=") for word in words[6:])
            if "m" in values:
                raise ValueError(f"{cell}: {words[0]} has m=, which the layout does not draw")
            devices[words[0]] = Mos(words[0], words[5], *words[1:5], width=parse_size(values["w"]) * 1e6,
                                    length=parse_size(values["l"]) * 1e6, fingers=int(values.get("ng", 1)))
        elif inside and words[0][0] in "Cc":
            continue
        elif inside:
            raise ValueError(f"{cell}: no layout for the line '{line}'")
    if ports is None:
        raise ValueError(f"{cell}: no .subckt {cell} in {SCHEMATICS / f'{cell}.spice'}")
    return ports, devices


# DRAWING

class Drawing:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise ValueError(f"{self.cell.name}: empty box on {layer} at ({left}, {bottom})")
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Box(left, bottom, right, top))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(layer[0], LABEL)).insert(db.Text(text, x, y))

    def via1(self, x, y):
        """Via1 with Metal1 ends above and below, Metal2 ends left and right."""
        half = VIA // 2
        self.box(VIA1, x - half, y - half, x + half, y + half)
        self.box(METAL1, x - half - VIA_SIDE, y - half - VIA_END, x + half + VIA_SIDE, y + half + VIA_END)
        self.box(METAL2, x - half - VIA_END, y - half - 5, x + half + VIA_END, y + half + 5)

    def via2(self, x, y):
        """Via2 with Metal2 ends left and right, Metal3 ends above and below."""
        half = VIA // 2
        self.box(VIA2, x - half, y - half, x + half, y + half)
        self.box(METAL2, x - half - VIA_END, y - half - 5, x + half + VIA_END, y + half + 5)
        self.box(METAL3, x - half - 5, y - half - VIA_END, x + half + 5, y + half + VIA_END)

    def stack(self, x, y):
        """Metal1 to Metal3 at one point. The Metal2 patch is grown to M2.d's area."""
        self.via1(x, y)
        self.via2(x, y)
        self.box(METAL2, x - 150, y - 250, x + 150, y + 250)

    def place(self, cell, x, y):
        self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(x, y))))


@dataclasses.dataclass
class Pcell:
    cell: object
    active: db.Box
    strips: list   # Metal1 source and drain strips, left to right
    gates: list    # GatPoly fingers, left to right


class Kit:
    """PCells of SG13_dev, one variant each."""

    def __init__(self, layout):
        self.layout = layout
        self.cache = {}
        if not db.Library.library_by_name("SG13_dev"):
            sys.exit("the SG13_dev PCell library is not loaded: run under klayout with KLAYOUT_PATH set to the kit's klayout folder")

    def get(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            cell = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
            if cell is None:
                raise ValueError(f"SG13_dev has no PCell {name}")
            self.cache[key] = self.measure(cell)
        return self.cache[key]

    def measure(self, cell):
        def shapes(layer):
            return sorted((shape.bbox() for shape in cell.shapes(self.layout.layer(*layer)).each()), key=lambda box: box.left)
        active = db.Box()
        for box in shapes(ACTIV):
            active += box
        return Pcell(cell, active, shapes(METAL1), shapes(GATPOLY))

    def mos(self, model, width, length, fingers):
        finger = width / fingers
        if finger < 0.3 and abs(finger * 100 - round(finger * 100)) > 1e-6:
            raise ValueError(f"finger width {finger:g} um has no contacts in the kit's PCell")
        name = "pmosHV" if model == "sg13_hv_pmos" else "nmosHV"
        return self.get(name, w=f"{width:g}u", l=f"{length:g}u", ng=fingers)


# ROW BLOCK
# A block is a row of NMOS on a VSS rail at the bottom, a channel of Metal2 tracks, and a row of PMOS
# under a VDDH rail at the top. Source and drain strips reach the tracks on Metal1 from below and on
# Metal3 from above, so the two rows never meet on one layer. Devices line up on the channel's edges,
# which keeps the signal stubs short and puts the long straps on the rails. The rows, tracks and port
# sides are set by hand in each block's table; sizes come from the schematic.

@dataclasses.dataclass
class Terminal:
    net: str
    x: int
    y: int          # where the stub starts
    kind: str       # strip, pad or tap


@dataclasses.dataclass
class Item:
    left: int
    right: int
    active: db.Box = None
    well: str = None
    terminals: list = dataclasses.field(default_factory=list)


class RowBlock(Drawing):
    def __init__(self, layout, kit, name, nmos, pmos, tracks, west=(), east=(), inner=(), fingers=None, span=None):
        super().__init__(layout, name)
        self.span = span
        self.kit = kit
        self.ports, self.devices = read_subckt(name)
        self.fingers = fingers or {}
        self.tracks = tracks
        self.west, self.east, self.inner = list(west), list(east), list(inner)
        self.uses = {}
        for entry in [*nmos, *pmos]:
            if entry != "tap" and not entry.startswith(("tie:", "dummy:", "gap:")):
                self.uses[entry] = self.uses.get(entry, 0) + 1
        missing = set(self.devices) - set(self.uses)
        unknown = set(self.uses) - set(self.devices)
        if missing or unknown:
            raise ValueError(f"{name}: not placed {sorted(missing)}, not in the schematic {sorted(unknown)}")
        self.draw(nmos, pmos)

    # PIECES

    def piece(self, name):
        """One drawn part of a device: the device itself, or an equal share where it is placed more than once."""
        device = self.devices[name]
        share = self.uses[name]
        fingers = self.fingers.get(name, device.fingers * share) // share
        return device, self.kit.mos(device.model, device.width / share, device.length, fingers)

    def mos_item(self, x, device, pcell, top_row, nets):
        """Place a MOS with its active's left edge at x, and its gate pad east of it."""
        if top_row:
            move = db.Point(x - pcell.active.left, self.pmos_bottom - pcell.active.bottom)
        else:
            move = db.Point(x - pcell.active.left, self.nmos_top - pcell.active.top)
        self.place(pcell.cell, move.x, move.y)
        active = pcell.active.moved(move)
        drain, gate, source = nets
        item = Item(active.left, active.right + PAD_OFFSET + POLY_PAD // 2, active, device.body if device.pmos else None)

        # The strip beside the gate pad is a source, so the gate's stub does not run along the drain's.
        last = len(pcell.strips) - 1
        for index, strip in enumerate(pcell.strips):
            strip = strip.moved(move)
            net = drain if (last - index) % 2 else source
            item.terminals.append(Terminal(net, strip.center().x, strip.bottom if top_row else strip.top, "strip"))

        # gate bar on the channel side, joining every finger to one contact
        pad_x = active.right + PAD_OFFSET
        if top_row:
            bar_bottom, bar_top = active.bottom - 100 - POLY_PAD, active.bottom - 100
        else:
            bar_bottom, bar_top = active.top + 100, active.top + 100 + POLY_PAD
        first = pcell.gates[0].moved(move)
        self.box(GATPOLY, first.left, bar_bottom, pad_x + POLY_PAD // 2, bar_top)
        pad_y = (bar_bottom + bar_top) // 2
        half = CONT_SIZE // 2
        self.box(CONT, pad_x - half, pad_y - half, pad_x + half, pad_y + half)
        self.box(METAL1, pad_x - 150, pad_y - 150, pad_x + 150, pad_y + 150)
        item.terminals.append(Terminal(gate, pad_x, pad_y, "pad"))
        return item

    def tap_item(self, x, net, top_row):
        """An n-well tie for a well that is not on VDDH, at the row's channel edge."""
        tap = self.kit.get("ntap1", w="1u", l="1u")
        y = self.pmos_bottom if top_row else self.nmos_top - TAP
        self.place(tap.cell, x, y)
        item = Item(x, x + TAP, tap.active.moved(db.Point(x, y)), net)
        item.terminals.append(Terminal(net, x + TAP // 2, y + TAP // 2, "tap"))
        return item

    @staticmethod
    def clearance(previous, well):
        """Least distance from the last active to the next, by the wells they sit in."""
        if previous.well == well:
            return 0
        if previous.well and well:
            return WELL_GAP + 2 * WELL_ENCLOSURE
        return ISLAND_GAP

    def row(self, entries, top_row):
        items, x = [], 1000
        for entry in entries:
            if items:
                x = items[-1].right + DEVICE_GAP
            if entry.startswith("gap:"):
                items.append(Item(x, x + round(float(entry[4:]) * 1000)))
                continue
            if entry.startswith("tie:"):
                if entry[4:] != ("VDDH" if top_row else "VSS"):
                    raise ValueError(f"{self.cell.name}: {entry} must tie the row's own rail")
                items.append(Item(x, x + STUB_M1, terminals=[Terminal(entry[4:], x + STUB_M1 // 2, None, "tie")]))
                continue
            placed = [item for item in items if item.active]
            if entry == "tap":
                if not placed or not placed[-1].well:
                    raise ValueError(f"{self.cell.name}: a tap must follow a PMOS")
                items.append(self.tap_item(x, placed[-1].well, top_row))
                continue
            if entry.startswith("dummy:"):
                device, pcell = self.piece(entry[6:])
                rail = "VDDH" if top_row else "VSS"
                nets = (rail, rail, rail)
                device = dataclasses.replace(device, body=rail)
            else:
                device, pcell = self.piece(entry)
                nets = (device.drain, device.gate, device.source)
            if top_row and not device.pmos:
                raise ValueError(f"{self.cell.name}: NMOS {entry} is in the PMOS row")
            if not top_row and device.pmos and device.body == "VDDH":
                raise ValueError(f"{self.cell.name}: PMOS {entry} on VDDH belongs in the PMOS row")
            if not device.pmos and device.body != "VSS":
                raise ValueError(f"{self.cell.name}: NMOS {entry} must have its body on VSS, the substrate")
            well = device.body if device.pmos else None
            if placed:
                x = max(x, placed[-1].active.right + self.clearance(placed[-1], well))
            items.append(self.mos_item(x, device, pcell, top_row, nets))
        return items

    # WHOLE BLOCK

    def draw(self, nmos_entries, pmos_entries):
        def tallest(entries):
            devices = [entry.removeprefix("dummy:") for entry in entries if entry != "tap" and not entry.startswith(("tie:", "gap:"))]
            return max((self.piece(name)[1].active.height() for name in devices), default=0)

        tallest_n, tallest_p = max(tallest(nmos_entries), TAP), tallest(pmos_entries)
        natural = (TAP + NMOS_ABOVE_TAP + tallest_n + 100 + POLY_PAD + CHANNEL_MARGIN + (len(self.tracks) - 1) * TRACK_PITCH
                   + TRACK // 2 + PMOS_CLEARANCE + tallest_p + NTAP_ABOVE_PMOS)
        span = self.span or natural
        if span < natural:
            raise ValueError(f"{self.cell.name}: the rails need {natural} nm, more than the {span} nm asked for")

        # a block padded to a taller neighbour's rail pitch takes the room under its NMOS
        self.ptap_y = 0
        self.nmos_bottom = self.ptap_y + TAP + NMOS_ABOVE_TAP + span - natural
        self.nmos_top = self.nmos_bottom + tallest_n
        self.channel_bottom = self.nmos_top + 100 + POLY_PAD + CHANNEL_MARGIN
        self.track_y = [self.channel_bottom + index * TRACK_PITCH for index in range(len(self.tracks))]
        channel_top = self.track_y[-1] + TRACK // 2
        self.pmos_bottom = channel_top + PMOS_CLEARANCE
        self.pmos_top = self.pmos_bottom + tallest_p
        self.ntap_y = self.pmos_top + NTAP_ABOVE_PMOS
        self.natural = natural

        nmos = self.row(nmos_entries, False)
        pmos = self.row(pmos_entries, True)
        self.width = max(item.right for item in nmos + pmos) + 1000

        self.rails(nmos, pmos)
        spans = self.stubs(nmos, pmos)
        self.channel(spans)
        self.cover(nmos + pmos)

    @staticmethod
    def wells(items):
        """Runs of neighbouring items in one well, with the well's net."""
        groups = []
        for item in items:
            if not item.active:
                continue
            if item.well and groups and groups[-1][0] == item.well:
                groups[-1][1].append(item)
            elif item.well:
                groups.append((item.well, [item]))
            else:
                groups.append((None, [item]))
        return [(net, members) for net, members in groups if net]

    def rails(self, nmos, pmos):
        ptap = self.kit.get("ptap1", w="1u", l="1u")
        ntap = self.kit.get("ntap1", w="1u", l="1u")
        for net, members in self.wells(nmos) + self.wells(pmos):
            if not any(terminal.kind == "tap" for item in members for terminal in item.terminals) and not (members[0] in pmos and net == "VDDH"):
                raise ValueError(f"{self.cell.name}: the well on {net} at x = {members[0].left / 1000:g} um has no tap")
        wells = []
        for net, members in self.wells(nmos):
            left = min(item.active.left for item in members) - WELL_ENCLOSURE
            right = max(item.active.right for item in members) + WELL_ENCLOSURE
            top = max(item.active.top for item in members) + WELL_ENCLOSURE
            bottom = min(item.active.bottom for item in members) - WELL_ENCLOSURE
            self.box(NWELL, left, bottom, right, top)
            wells.append((left, right))

        # substrate ties along VSS, clear of NW.f1 under the islands
        self.box(METAL1, 0, self.ptap_y + 30, self.width, self.ptap_y + TAP - 30)
        self.label(METAL1, "VSS", 500, self.ptap_y + TAP // 2)
        x = 300
        while x <= self.width - TAP - 300:
            if any(x < right + 700 and left - 700 < x + TAP for left, right in wells):
                x += 250
                continue
            self.place(ptap.cell, x, self.ptap_y)
            x += RAIL_TAP_PITCH

        if not pmos:
            return
        self.box(METAL1, 0, self.ntap_y + 30, self.width, self.ntap_y + TAP - 30)
        self.label(METAL1, "VDDH", 500, self.ntap_y + TAP // 2)

        # the VDDH wells reach up under the rail's ties
        for net, members in self.wells(pmos):
            left = min(item.active.left for item in members) - WELL_ENCLOSURE
            right = max(item.active.right for item in members) + WELL_ENCLOSURE
            bottom = min(item.active.bottom for item in members) - WELL_ENCLOSURE
            top = self.ntap_y + TAP + WELL_ENCLOSURE if net == "VDDH" else max(item.active.top for item in members) + WELL_ENCLOSURE
            self.box(NWELL, left, bottom, right, top)
            if net == "VDDH":
                first, last = left + WELL_ENCLOSURE, right - WELL_ENCLOSURE - TAP
                places = list(range(first, last + 1, RAIL_TAP_PITCH)) or [(first + last) // 2]
                for x in places:
                    self.place(ntap.cell, x, self.ntap_y)

    def stubs(self, nmos, pmos):
        """Join every terminal to its rail or to its net's track. Returns each track net's x extent."""
        spans = {}
        self.risers = {}   # net: PMOS via stacks, where the pixel can take the net up to Metal4
        track_of = {net: index for index, nets in enumerate(self.tracks) for net in nets}

        def to_track(net, x):
            if net not in track_of:
                raise ValueError(f"{self.cell.name}: net {net} has no track")
            span = spans.setdefault(net, [x, x])
            span[0], span[1] = min(span[0], x), max(span[1], x)
            return self.track_y[track_of[net]]

        for item in nmos:
            for terminal in item.terminals:
                x, y = terminal.x, terminal.y
                if terminal.kind == "tie":
                    y = self.ptap_y + TAP // 2
                if terminal.net == "VSS" and terminal.kind != "tie":
                    low = self.ptap_y + TAP - 30
                    self.box(METAL1, x - 80 if terminal.kind == "strip" else x - 150, low, x + 80 if terminal.kind == "strip" else x + 150, y)
                    continue
                track = to_track(terminal.net, x)
                self.box(METAL1, x - STUB_M1 // 2, y, x + STUB_M1 // 2, track + VIA // 2 + VIA_END)
                self.via1(x, track)

        for item in pmos:
            for terminal in item.terminals:
                x, y = terminal.x, terminal.y
                if terminal.kind == "tie":
                    y = self.ntap_y + TAP // 2
                    self.stack(x, y)
                elif terminal.net == "VDDH":
                    high = self.ntap_y + 30
                    if terminal.kind == "strip":
                        self.box(METAL1, x - 80, y, x + 80, high)
                    else:
                        self.box(METAL1, x - 150, y, x + 150, high)
                    continue
                elif terminal.kind == "strip":
                    # The patch reaches past a 0.3 um strip, which alone is short of M1.d's area.
                    y += 250
                    self.box(METAL1, x - STUB_M1 // 2, y - 145, x + STUB_M1 // 2, y + 245)
                    self.stack(x, y)
                elif terminal.kind == "pad":
                    y -= 450
                    self.box(METAL1, x - 150, y, x + 150, terminal.y)
                    self.stack(x, y)
                else:
                    self.stack(x, y)
                track = to_track(terminal.net, x)
                self.box(METAL3, x - TRACK // 2, track - VIA // 2 - VIA_END, x + TRACK // 2, y + VIA // 2 + VIA_END)
                self.via2(x, track)
                if terminal.kind in ("strip", "pad"):
                    self.risers.setdefault(terminal.net, []).append((x, y))
        return spans

    def channel(self, spans):
        self.ends = {}
        self.probes = {}
        for index, nets in enumerate(self.tracks):
            y = self.track_y[index]
            taken = []
            for net in nets:
                if net not in spans and net in self.ports and (net in self.west or net in self.east):
                    # a port that no device uses yet still gets its labelled stub at the edge
                    spans[net] = [1000, 1000] if net in self.west else [self.width - 1000] * 2
                elif net not in spans:
                    raise ValueError(f"{self.cell.name}: track net {net} joins nothing")
                left = 0 if net in self.west else spans[net][0] - VIA // 2 - VIA_END
                right = self.width if net in self.east else spans[net][1] + VIA // 2 + VIA_END
                if (right - left) * TRACK < 144_000:
                    middle = 5 * round((left + right) / 10)
                    left, right = middle - 360, middle + 360   # M2.d
                for other, (a, b) in taken:
                    if left < b + 210 and a < right + 210:
                        raise ValueError(f"{self.cell.name}: {net} and {other} overlap on track {index}")
                taken.append((net, (left, right)))
                self.box(METAL2, left, y - TRACK // 2, right, y + TRACK // 2)
                if net in self.west or net in self.east:
                    self.ends[net] = y
                if net in self.west:
                    self.label(METAL2, net, left + 100, y)
                elif net in self.east:
                    self.label(METAL2, net, right - 100, y)
                elif net in self.inner or (net in self.ports and net not in ("VDDH", "VSS")):
                    self.label(METAL2, net, (left + right) // 2, y)
                if net in self.inner:
                    self.probes[net] = ((left + right) // 2, y)
        unrouted = set(self.ports) - {"VDDH", "VSS"} - set(spans)
        if unrouted:
            raise ValueError(f"{self.cell.name}: ports with no track {sorted(unrouted)}")

    def cover(self, items):
        area = db.Box()
        for item in items:
            if item.active:
                area += item.active
        area += db.Box(0, self.ptap_y, self.width, self.ptap_y + TAP)
        if any(item.well == "VDDH" for item in items):
            area += db.Box(0, self.ntap_y, self.width, self.ntap_y + TAP)
        self.box(THICKGATEOX, area.left - TGO_MARGIN, area.bottom - TGO_MARGIN, area.right + TGO_MARGIN, area.top + TGO_MARGIN)


# BLOCKS

def follower(layout, kit, span=None):
    return RowBlock(
        layout, kit, "follower", span=span,
        nmos=["XM1", "XM2"],
        pmos=["XM3", "tie:VDDH"],
        tracks=[["IN"], ["SOURCE"], ["COL"], ["SEL"], ["SEL_B"], ["VDDH"]],
        west=["IN", "COL", "SEL", "SEL_B"],
    )


def comparator(layout, kit, span=None):
    return RowBlock(
        layout, kit, "comparator", span=span,
        nmos=["XM12", "XM8", "XM10", "XM15", "XM7", "XM5", "dummy:XM1", "XM1", "XM2", "XM2", "XM1", "dummy:XM1"],
        pmos=["XM11", "XM9", "XM16", "XM6", "tap", "XM13", "dummy:XM3", "XM3", "XM4", "XM4", "XM3", "dummy:XM3"],
        # STAGE2 shares a track with PD, which starts east of XM5 however far a larger XM7 pushes it.
        tracks=[["SLEEP", "STAGE2_S", "TAIL"], ["STAGE2", "PD"], ["PULSE", "MIRROR"], ["TRIP_B", "OUT1"], ["WAKE_H", "VREF"],
                ["VBN_COMP"]],
        west=["WAKE_H", "VBN_COMP"],
        east=["PD", "VREF"],
        inner=["OUT1", "MIRROR", "STAGE2", "TAIL"],
    )


def pulse_chain(layout, kit, span=None):
    # The gates on Q follow the latch ahead of the reset timer. Q takes the track next to the NMOS row with
    # only PULSE_N's short run above it, and the tracks are ordered so that no switching net runs along
    # another one for long. The starving bias ports stay at the east end, beside XM22 and XM24.
    return RowBlock(
        layout, kit, "pulse_chain", span=span,
        nmos=["XM2", "XM4",
              "XM40", "XM56", "XM43", "XM44", "XM47", "XM48", "XM51", "XM52",
              "XM7", "XM8", "XM54",
              "XM11", "XM12", "XM16", "XM17", "XM18",
              "XM60", "XM36", "XM58", "XM38", "XM62",
              "XM64", "XM65", "XM67", "tap", "gap:10.5", "tie:VSS",
              "XM34", "XM32",
              "XM30", "XM26", "XM21", "XM22"],
        pmos=["XM1", "XM3",
              "XM39", "XM55", "XM41", "XM42", "XM45", "XM46", "XM49", "XM50",
              "XM5", "XM6", "XM53",
              "XM9", "XM10", "XM13", "XM14", "XM15",
              "XM59", "XM35", "XM57", "XM37", "XM61",
              "XM69", "XM66", "XM68", "XM63",
              "XM33", "XM31",
              "XM20", "XM29", "XM25", "XM24"],
        fingers={"XM22": 1, "XM24": 1},
        tracks=[["EN_LOOP", "TRIP", "Q", "VBN_STARVE"],
                ["PULSE_N"],
                ["REARM", "ARM", "SET", "Q_P2", "PULSE_B", "PUMP", "TIMER", "VSS", "D1_N"],
                ["D2_B"],
                ["TRIP_BB", "SET_P2", "QB", "PUMP_B", "D2"],
                ["PULSE"],
                ["SLEEP"],
                ["EN_B", "DONE_B", "TIMER_P"],
                ["WAKE_H", "D2_P"],
                ["ARM_B_P", "ARM_P", "SET_P1", "Q_P1"],
                ["TRIP_B", "REARM_P", "ARM_B", "QB_P", "CLR", "D1", "VBP_STARVE"]],
        west=["EN_LOOP", "WAKE_H"],
        east=["VBN_STARVE", "VBP_STARVE"],
        inner=["Q", "QB", "D1", "D2", "TIMER"],
    )


def reset_counter(layout, kit, span=None):
    return RowBlock(
        layout, kit, "reset_counter", span=span,
        nmos=["XM6", "XM4", "XM5", "XM9", "XM16", "XM17", "XM25", "XM26", "XM27", "XM19", "XM20", "XM21", "XM15",
              "XM14", "tap"],
        pmos=["XM1", "XM3", "XM2", "XM7", "XM8", "XM10", "XM11", "XM22", "XM23", "XM24", "tie:VDDH", "XM18", "XM13",
              "XM12"],
        fingers={"XM7": 4, "XM14": 2},
        tracks=[["RESET_N", "HOLD_S", "PUMP_S1", "PUMP_S2", "HOLD", "VBN_STARVE"],
                ["RST_PIX", "PUMP_N", "FOLLOW", "VRSTM"],
                ["PULSE", "HOLD_G", "RST_MEM"],
                ["RESET_G", "PUMP_G"],
                ["PUMP"],
                ["WAKE_H", "MEM"],
                ["PD", "VDDH", "VBP_PUMP"],
                ["RESET_P", "PUMP_S"]],
        west=["PD", "RST_PIX", "WAKE_H"],
        east=["MEM", "VBN_STARVE", "VBP_PUMP", "RST_MEM", "VRSTM"],
        inner=["RESET_G", "PUMP_S", "HOLD", "FOLLOW"],
    )


# PIXEL
# The pulse chain is the lower tier. The comparator, the PD follower, the reset counter and the MEM
# follower stand above it upside down, so that both tiers' VDDH rails meet in the middle. Block ports
# leave their channels on Metal2 into gutters, climb to Metal4 lanes there, and Metal5 links join
# lanes across blocks; Metal4 and Metal5 are free over every block. The nets that switch at every
# reset (TRIP_B, PULSE, PUMP) instead rise from a PMOS via stack of each block straight to the gap
# between the tiers, which keeps them out of the gutters and off long parallel runs.

LANE = 200
LANE_PITCH = 600         # room for the Metal3 landing pads, which run along the track
GUTTER_MARGIN = 1500
TIER_GAP = 2900          # between the tiers' VDDH ties: NBL.b and NW.b, and room for four links
LINK_PITCH = 600
PAD_LENGTH = 750         # Metal3 landing, M3.d


class Pixel(Drawing):
    def __init__(self, layout, chain, comparator, follower, counter):
        super().__init__(layout, "pixel")
        self.ports = read_ports("pixel")
        self.lanes = {}      # net: list of (x, bottom, top)
        self.landed = {}     # (net, lane x): landing heights

        # Gutters and their lanes, west to east; a gutter is named by the block west of it, and None keeps a
        # lane free.
        gutters = {
            "west": ["EN_LOOP", "VSS", "WAKE_H", "VBN_COMP"],
            "comparator": ["VREF", "PD", "COL_PD", "SEL", "SEL_B"],
            "follower_pd": ["PD", "RST_PIX", "WAKE_H"],
            "counter": ["VBP_PUMP", "VRSTM", "RST_MEM", "VBN_STARVE", "MEM", "COL_MEM", "SEL", "SEL_B"],
            "chain": ["VBP_STARVE", "VBN_STARVE"],
        }
        width = {name: 2 * GUTTER_MARGIN + (len(nets) - 1) * LANE_PITCH for name, nets in gutters.items()}

        # tier 1 upright, tier 2 mirrored about its VDDH rail
        self.place(chain.cell, 0, 0)
        tier2_ties = chain.ntap_y + TAP + TIER_GAP
        self.flip_y = tier2_ties + comparator.ntap_y + TAP
        x, placed = 0, []
        for instance, block, gutter in [("comparator", comparator, "comparator"), ("follower_pd", follower, "follower_pd"),
                                        ("counter", counter, "counter"), ("follower_mem", follower, None)]:
            if block.ntap_y != comparator.ntap_y:
                raise ValueError(f"pixel: {block.cell.name} has its rails at another pitch than the comparator")
            self.cell.insert(db.CellInstArray(block.cell.cell_index(), db.Trans(db.Trans.M0, db.Vector(x, self.flip_y))))
            placed.append((instance, block, x))
            x += block.width + (width[gutter] if gutter else 0)
        self.width = max(x, chain.width + width["chain"])
        tier2 = {instance: (block, x) for instance, block, x in placed}

        # lane positions
        lane_x = {}
        west = -width["west"]
        lane_x["west"] = {net: west + GUTTER_MARGIN + index * LANE_PITCH for index, net in enumerate(gutters["west"]) if net}
        for gutter in ("comparator", "follower_pd", "counter"):
            block, left = tier2[gutter]
            start = left + block.width + GUTTER_MARGIN
            lane_x[gutter] = {net: start + index * LANE_PITCH for index, net in enumerate(gutters[gutter]) if net}
        start = chain.width + GUTTER_MARGIN
        lane_x["chain"] = {net: start + index * LANE_PITCH for index, net in enumerate(gutters["chain"]) if net}

        # ports into the gutters: (block, left, mirrored, side, gutter, {block port: pixel net})
        counter_left = tier2["counter"][1]
        joins = [
            (chain, 0, False, "west", "west", {"EN_LOOP": "EN_LOOP", "WAKE_H": "WAKE_H"}),
            (chain, 0, False, "east", "chain", {net: net for net in ["VBN_STARVE", "VBP_STARVE"]}),
            (comparator, 0, True, "west", "west", {"WAKE_H": "WAKE_H", "VBN_COMP": "VBN_COMP"}),
            (comparator, 0, True, "east", "comparator", {"PD": "PD", "VREF": "VREF"}),
            (follower, tier2["follower_pd"][1], True, "west", "comparator", {"IN": "PD", "COL": "COL_PD", "SEL": "SEL", "SEL_B": "SEL_B"}),
            (counter, counter_left, True, "west", "follower_pd", {net: net for net in ["PD", "RST_PIX", "WAKE_H"]}),
            (counter, counter_left, True, "east", "counter", {net: net for net in ["MEM", "VBN_STARVE", "VBP_PUMP", "RST_MEM", "VRSTM"]}),
            (follower, tier2["follower_mem"][1], True, "west", "counter", {"IN": "MEM", "COL": "COL_MEM", "SEL": "SEL", "SEL_B": "SEL_B"}),
        ]
        for block, left, mirrored, side, gutter, nets in joins:
            for port, net in nets.items():
                y = self.flip_y - block.ends[port] if mirrored else block.ends[port]
                edge = left if side == "west" else left + block.width
                self.landing(net, edge, lane_x[gutter][net], y)

        # Risers: the blocks each net joins, as (block, left, mirrored). Each block's riser is the PMOS via
        # stack nearest the pulse chain's.
        risers = {
            "TRIP_B": [(comparator, 0, True), (chain, 0, False)],
            "PULSE": [(chain, 0, False), (comparator, 0, True), (counter, counter_left, True)],
            "PUMP": [(chain, 0, False), (counter, counter_left, True)],
        }
        riser_x = {}
        for net, ends in risers.items():
            chain_x = min(chain.risers[net], key=lambda spot: spot[0])[0]
            for block, left, mirrored in ends:
                x, y = min(block.risers[net], key=lambda spot: abs(left + spot[0] - chain_x))
                x, y = left + x, self.flip_y - y if mirrored else y
                self.via3(x, y)
                self.lanes.setdefault(net, []).append((x, y, y))
                riser_x.setdefault(net, []).append(x)

        # Links across blocks on Metal5, in the gap between the tiers unless given. PULSE and WAKE_H, the two
        # long links, take the outer places.
        middle = chain.ntap_y + TAP + TIER_GAP // 2
        pd_y = self.flip_y - comparator.ends["PD"]
        sel_y = self.flip_y - follower.ends["SEL"]
        sel_b_y = self.flip_y - follower.ends["SEL_B"]
        links = [
            ("PULSE", middle - 3 * LINK_PITCH // 2, riser_x["PULSE"]),
            ("TRIP_B", middle - LINK_PITCH // 2, riser_x["TRIP_B"]),
            ("VBN_STARVE", middle - LINK_PITCH // 2, [lane_x["chain"]["VBN_STARVE"], lane_x["counter"]["VBN_STARVE"]]),
            ("PUMP", middle + LINK_PITCH // 2, riser_x["PUMP"]),
            ("WAKE_H", middle + 3 * LINK_PITCH // 2, [lane_x["west"]["WAKE_H"], lane_x["follower_pd"]["WAKE_H"]]),
            ("PD", pd_y, [lane_x["comparator"]["PD"], lane_x["follower_pd"]["PD"]]),
            ("SEL", sel_y, [lane_x["comparator"]["SEL"], lane_x["counter"]["SEL"]]),
            ("SEL_B", sel_b_y, [lane_x["comparator"]["SEL_B"], lane_x["counter"]["SEL_B"]]),
        ]
        for net, y, xs in links:
            for x in xs:
                self.lanes[net].append((x, y, y))
                self.via4(x, y)
            self.box(METAL5, min(xs) - VIA // 2 - VIA_END, y - LANE // 2, max(xs) + VIA // 2 + VIA_END, y + LANE // 2)

        # the blocks' probed nets keep their flat names under a layout fault too
        for instance, block, left, mirrored in [("xchain", chain, 0, False), ("xcomparator", comparator, 0, True),
                                                ("xcounter", counter, counter_left, True)]:
            for net, (x, y) in block.probes.items():
                self.label(METAL2, f"{instance}_{net.lower()}", left + x, self.flip_y - y if mirrored else y)

        self.power(chain, comparator, tier2, lane_x["west"]["VSS"], west)
        self.draw_lanes()
        self.box(THICKGATEOX, west, -TGO_MARGIN, self.width, self.flip_y + TGO_MARGIN)

    def via3(self, x, y):
        half = VIA // 2
        self.box(VIA3, x - half, y - half, x + half, y + half)
        self.box(METAL4, x - half - 5, y - half - VIA_END, x + half + 5, y + half + VIA_END)

    def via4(self, x, y):
        half = VIA // 2
        self.box(VIA4, x - half, y - half, x + half, y + half)
        self.box(METAL4, x - half - 5, y - half - VIA_END, x + half + 5, y + half + VIA_END)
        self.box(METAL5, x - half - VIA_END, y - half - 5, x + half + VIA_END, y + half + 5)

    def landing(self, net, edge, x, y):
        """A block port's track carried on Metal2 from the block's edge to its lane, and up to Metal4."""
        toward = -1 if x > edge else 1
        half = VIA // 2
        self.box(METAL2, min(edge, x - half - VIA_END), y - TRACK // 2, max(edge, x + half + VIA_END), y + TRACK // 2)

        # a landing just beside another one of its net joins it on Metal2, since two vias would crowd
        near = [other for other in self.landed.get((net, x), []) if abs(other - y) < 3 * TRACK]
        if near:
            self.box(METAL2, x - half - VIA_END, min(y, near[0]) - TRACK // 2, x + half + VIA_END, max(y, near[0]) + TRACK // 2)
            return
        self.landed.setdefault((net, x), []).append(y)
        self.box(VIA2, x - half, y - half, x + half, y + half)
        far = x + toward * (PAD_LENGTH - half - VIA_END)
        self.box(METAL3, min(far, x - toward * (half + VIA_END)), y - TRACK // 2, max(far, x - toward * (half + VIA_END)), y + TRACK // 2)
        self.via3(x, y)
        self.lanes.setdefault(net, []).append((x, y, y))

    def draw_lanes(self):
        columns = {}
        for net, spots in self.lanes.items():
            for x, low, high in spots:
                column = columns.setdefault((net, x), [low, high])
                column[0], column[1] = min(column[0], low), max(column[1], high)
        drawn = []
        for (net, x), (low, high) in sorted(columns.items(), key=lambda item: item[0][1]):
            box = db.Box(x - LANE // 2, low - VIA // 2 - VIA_END, x + LANE // 2, high + VIA // 2 + VIA_END)
            if box.height() * box.width() < 144_000:
                box = db.Box(box.left, box.center().y - 360, box.right, box.center().y + 360)
            for other, other_box in drawn:
                if other != net and box.enlarged(210, 210).overlaps(other_box):
                    raise ValueError(f"pixel: the lanes of {net} and {other} meet near x = {x / 1000:g} um")
            drawn.append((net, box))
            self.box(METAL4, box.left, box.bottom, box.right, box.top)
            if net in self.ports or net in ("PULSE", "PUMP", "TRIP_B", "MEM"):
                self.label(METAL4, net, x, (low + high) // 2)

    def power(self, chain, comparator, tier2, vss_x, west):
        # VDDH: both tiers' rails and the gap between them, across the whole width
        self.box(METAL1, 0, chain.ntap_y + 30, self.width, self.flip_y - comparator.ntap_y - 30)
        self.label(METAL1, "VDDH", self.width // 2, chain.ntap_y + TAP + TIER_GAP // 2)

        # VSS: the upper rails joined over the gutters, and both tiers brought to a lane in the west gutter
        upper = (self.flip_y - TAP + 30, self.flip_y - 30)
        self.box(METAL1, vss_x - 300, upper[0], self.width, upper[1])
        self.box(METAL1, vss_x - 300, 30, chain.width, TAP - 30)
        self.label(METAL1, "VSS", self.width // 2, (upper[0] + upper[1]) // 2)
        for y in ((upper[0] + upper[1]) // 2, TAP // 2):
            self.via1(vss_x, y)
            self.via2(vss_x, y)
            self.box(METAL2, vss_x - 150, y - 250, vss_x + 150, y + 250)
            self.box(METAL3, vss_x - 150, y - 250, vss_x + 150, y + 250)
            self.via3(vss_x, y)
            self.lanes.setdefault("VSS", []).append((vss_x, y, y))


def read_ports(cell):
    text = (SCHEMATICS / f"{cell}.spice").read_text()
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise ValueError(f"no .subckt {cell} in {SCHEMATICS / f'{cell}.spice'}")
    return match[1].split()


def write(layout, cell, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    layout.write(str(path), options)


def natural_span(function):
    """The VSS to VDDH rail distance that a block needs on its own."""
    scratch = db.Layout()
    scratch.dbu = 0.001
    scratch.technology_name = "sg13g2"
    return function(scratch, Kit(scratch)).natural


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    kit = Kit(layout)

    # the upper tier shares one rail pitch, so its VSS rails line up
    span = max(natural_span(function) for function in (comparator, follower, reset_counter))
    blocks = {"pulse_chain": pulse_chain(layout, kit), "comparator": comparator(layout, kit, span),
              "follower": follower(layout, kit, span), "reset_counter": reset_counter(layout, kit, span)}
    blocks["pixel"] = Pixel(layout, blocks["pulse_chain"], blocks["comparator"], blocks["follower"], blocks["reset_counter"])
    for name, block in blocks.items():
        write(layout, block.cell, OUT / f"{name}.gds")
        print(f"{name}: {block.cell.bbox().width() / 1000:g} x {block.cell.bbox().height() / 1000:g} um")


main()
