# ============================================================================
# amp3.py   Layout generator of the amp3 amplifier
# ============================================================================

import math
import os
import sys
import tomllib
from pathlib import Path

import pya

# The pins come from the package, so the layout and the netlists share one list.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from segnest.block import PORTS  # noqa: E402

SIZES_PATH = os.environ.get("AMP3_SIZES", "sizes/amp3.toml")
GDS_PATH   = os.environ.get("AMP3_GDS", "build/gds/amp3.gds")

# ----------------------------------------------------------------------------
# Topology
# ----------------------------------------------------------------------------
# type, drain, gate, source. NMOS bodies are the substrate (VSS), PMOS
# bodies the NWell (VDD).
TRANSISTORS = {
    "mb1": ("nmos", "IBIAS", "IBIAS", "VSS"),
    "mb2": ("nmos", "pb",    "IBIAS", "VSS"),
    "mb3": ("pmos", "pb",    "pb",    "VDD"),
    "m0":  ("nmos", "tail",  "IBIAS", "VSS"),
    "m1":  ("nmos", "d1",    "INP",   "tail"),
    "m2":  ("nmos", "v1",    "INN",   "tail"),
    "m3":  ("pmos", "d1",    "d1",    "VDD"),
    "m4":  ("pmos", "v1",    "d1",    "VDD"),
    "m5":  ("nmos", "v2",    "IBIAS", "VSS"),
    "m6":  ("pmos", "v2",    "v1",    "VDD"),
    "m7":  ("nmos", "OUT",   "IBIAS", "VSS"),
    "m8":  ("pmos", "OUT",   "v2",    "VDD"),
    "m9":  ("pmos", "v3",    "pb",    "VDD"),
    "m10": ("pmos", "d10",   "v2",    "VDD"),
    "m11": ("nmos", "d10",   "d10",   "VSS"),
    "m12": ("nmos", "v3",    "d10",   "VSS"),
}
# DC path of V3, one rppd segment between each two neighbours
DC_PATH  = ["v3", "nb1", "nb2", "nb3", "nb4", "nb5", "pb"]
SEGMENTS = [f"rb{index}" for index in range(1, len(DC_PATH))]
PASSIVES = {"cc": "cmim", "cd": "cmim", "rd": "rppd"} | {name: "rppd" for name in SEGMENTS}

# top plate, bottom plate
CC_NETS = ("v1", "v3")
CD_NETS = ("vx", "VSS")
# the two ends of rd, its body is the substrate
RD_NETS = ("v3", "vx")

# left to right: (NMOS row, PMOS row), with the compensation between
# the second stage and the output stage
STAGES_BEFORE = [
    (["mb1", "mb2", "m0", "m1", "m2"], ["mb3", "m3", "m4"]),
    (["m5", "m11", "m12"],             ["m6", "m9", "m10"]),
]
STAGES_AFTER = [
    (["m7"], ["m8"]),
]

# ----------------------------------------------------------------------------
# Layers and spacings (um)
# ----------------------------------------------------------------------------
LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Via1":      (19, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "MIM":       (36, 0),
    "TopMetal1": (126, 0),
}
TEXT_LAYERS = {"Metal1": (8, 25), "Metal3": (30, 25)}

GRID          = 0.005
CUT           = 0.19     # Via1 to Via3
CUT_PITCH     = 0.41
RISER         = 0.20     # vertical Metal2 and Metal4
M1_PAD        = 0.50     # shortest Metal1 pad, for the 0.09 um2 area rule
METAL_PAD     = 0.74     # shortest Metal2/Metal3 pad, for 0.144 um2
TRACK         = 0.30     # horizontal Metal3
TRACK_PITCH   = 0.60
TRACK_GAP     = 0.60     # between two nets sharing one track
TRACK_MARGIN  = 0.35
GATE_OFFSET   = 0.35     # gate riser beyond the right edge of Activ
DEVICE_GAP    = 0.60     # gate riser to the next Activ
STAGE_GAP     = 1.50
RAIL          = 1.20
NMOS_GAP      = 0.60     # VSS rail to NMOS Activ
PMOS_GAP      = 1.20     # PMOS Activ to VDD rail, keeps ntap1's nBuLay 1 um away
GATE_REACH    = 0.55     # gate bar beyond Activ
PMOS_REACH    = 0.80     # lowest Metal3 below a PMOS Activ
CAP_GAP       = 4.00     # between the two cmim bottom plates
TOP_VIA_SET   = 2.00     # top-plate via_stack centre to the bottom plate
PLATE_MARGIN  = 0.60     # Metal5 beyond MIM in the cmim PCell
TOP_INSET     = 0.40     # TopMetal1 inside MIM in the cmim PCell
TOP_PAD       = 1.05     # half of the 2x2 TopVia1 stack
SEGMENT_GAP   = 0.60     # between two rppd SalBlocks, Sal.b is 0.42
WELL_GAP      = 1.00     # NWell to the lowest rppd SalBlock, keeps the body on the substrate
RISER_INSET   = 1.00     # DC path risers inside the edge of the CC plate
PATH_JOG      = 0.80     # pb riser to the right of the v3 riser


# Errors are raised as exceptions, because klayout -zz exits with status 0
# on a SystemExit that carries a message.
class LayoutError(Exception):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def um(value):
    return f"{snap(value):g}u"


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
class Canvas:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("amp3")
        self.layers = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.texts = {name: self.layout.layer(*spec) for name, spec in TEXT_LAYERS.items()}

    def pcell(self, name, params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise LayoutError(f"amp3.py: PCell {name} not found in SG13_dev, is KLAYOUT_PATH set?")
        return cell

    def shapes_of(self, cell, layer):
        index = self.layers[layer]
        return [shape.dbbox() for shape in cell.shapes(index).each() if shape.is_box() or shape.is_polygon()]

    def place(self, cell, x, y, rotation=0):
        trans = pya.DTrans(rotation, False, pya.DVector(snap(x), snap(y)))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layers[layer]).insert(
            pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def cut(self, layer, x, y):
        half = CUT / 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        self.top.shapes(self.texts[layer]).insert(pya.DText(text, snap(x), snap(y)))

    def stack(self, bottom, top, x, y, columns=1, rows=1):
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows,
                  "vt1_columns": 2, "vt1_rows": 2}
        self.place(self.pcell("via_stack", params), x, y)


def via_centres(y0, y1):
    usable = (y1 - y0) - 0.2
    count = max(1, int((usable - CUT) / CUT_PITCH) + 1)
    first = snap((y0 + y1) / 2 - (count - 1) * CUT_PITCH / 2)
    return [snap(first + k * CUT_PITCH) for k in range(count)]


# ----------------------------------------------------------------------------
# Transistor
# ----------------------------------------------------------------------------
class Transistor:
    def __init__(self, canvas, name, spec):
        self.canvas = canvas
        self.kind, self.drain, self.gate, self.source = TRANSISTORS[name]
        fingers = int(spec["ng"])
        finger_width = spec["w"] / fingers
        if abs(finger_width * 100 - round(finger_width * 100)) > 1e-6:
            raise LayoutError(f"amp3.py: {name} finger width {finger_width:g} um is no multiple of 10 nm")
        self.cell = canvas.pcell(self.kind, {"w": um(spec["w"]), "l": um(spec["l"]), "ng": str(fingers)})

        # Below 0.3 um the PCell draws a dogbone, so Activ is taken as the
        # bounding box of all its pieces.
        activ = pya.DBox()
        for piece in canvas.shapes_of(self.cell, "Activ"):
            activ += piece
        self.activ = activ
        self.width = activ.width()
        self.height = activ.height()
        stripes = {round(b.center().x, 4) for b in canvas.shapes_of(self.cell, "Metal1")}
        self.stripes = sorted(snap(x - activ.left) for x in stripes)
        polys = {}
        for piece in canvas.shapes_of(self.cell, "GatPoly"):
            polys[round(piece.center().x, 4)] = piece
        self.fingers = sorted((snap(x - activ.left), piece.width()) for x, piece in polys.items())
        self.poly_over = min(min(piece.top - activ.top, activ.bottom - piece.bottom) for piece in polys.values())
        if len(self.stripes) != fingers + 1 or len(self.fingers) != fingers:
            raise LayoutError(f"amp3.py: {name} PCell drew {len(self.stripes)} stripes for {fingers} fingers")
        self.x = 0.0

    @property
    def footprint(self):
        return self.width + GATE_OFFSET + DEVICE_GAP

    @property
    def gate_x(self):
        return self.x + self.width + GATE_OFFSET

    def stripe_net(self, index):
        return self.source if index % 2 == 0 else self.drain

    def pins(self):
        rail = "VSS" if self.kind == "nmos" else "VDD"
        found = [(self.gate, self.gate_x)]
        for index, offset in enumerate(self.stripes):
            net = self.stripe_net(index)
            if net != rail:
                found.append((net, self.x + offset))
        return found

    def draw(self, bottom, rails, tracks):
        canvas = self.canvas
        top = bottom + self.height
        canvas.place(self.cell, self.x - self.activ.left, bottom - self.activ.bottom)
        nmos = self.kind == "nmos"
        rail = "VSS" if nmos else "VDD"

        # source and drain stripes
        for index, offset in enumerate(self.stripes):
            x = self.x + offset
            net = self.stripe_net(index)
            if net == rail:
                if nmos:
                    canvas.box("Metal1", x - 0.08, rails["VSS"] - 0.1, x + 0.08, bottom + 0.1)
                else:
                    canvas.box("Metal1", x - 0.08, top - 0.1, x + 0.08, rails["VDD"] + 0.1)
                continue
            centres = via_centres(bottom, top)
            low, high = centres[0] - 0.145, centres[-1] + 0.145
            # short pads grow away from the gate bar
            if nmos:
                canvas.box("Metal1", x - 0.105, min(low, high - M1_PAD), x + 0.105, high)
            else:
                canvas.box("Metal1", x - 0.105, low, x + 0.105, max(high, low + M1_PAD))
            for y in centres:
                canvas.cut("Via1", x, y)
            track = tracks[net]
            if nmos:
                canvas.box("Metal2", x - RISER / 2, low, x + RISER / 2, track + TRACK / 2)
                canvas.cut("Via2", x, track)
            else:
                for layer in ("Metal2", "Metal3"):
                    canvas.box(layer, x - RISER / 2, low, x + RISER / 2, max(high, low + METAL_PAD))
                for y in centres:
                    canvas.cut("Via2", x, y)
                    canvas.cut("Via3", x, y)
                canvas.box("Metal4", x - RISER / 2, track - TRACK / 2, x + RISER / 2, high)
                canvas.cut("Via3", x, track)

        # gate bar, one contact per finger
        overlap = min(0.15, self.poly_over - 0.03)
        if nmos:
            bar_low, bar_high, y = top + overlap, top + GATE_REACH, top + 0.40
            metal_low, metal_high = top + 0.25, top + GATE_REACH
        else:
            bar_low, bar_high, y = bottom - GATE_REACH, bottom - overlap, bottom - 0.40
            metal_low, metal_high = bottom - GATE_REACH, bottom - 0.25
        first, last = self.fingers[0], self.fingers[-1]
        canvas.box("GatPoly", self.x + first[0] - max(first[1] / 2, 0.15), bar_low,
                   self.x + last[0] + max(last[1] / 2, 0.15), bar_high)
        for offset, _ in self.fingers:
            canvas.stack("GatPoly", "Metal1", self.x + offset, y)
        gate_x = self.gate_x
        canvas.box("Metal1", self.x + first[0] - 0.13, metal_low, gate_x + 0.145, metal_high)
        canvas.cut("Via1", gate_x, y)
        track = tracks[self.gate]
        if nmos:
            canvas.box("Metal2", gate_x - RISER / 2, y - 0.145, gate_x + RISER / 2, track + TRACK / 2)
            canvas.cut("Via2", gate_x, track)
        else:
            for layer in ("Metal2", "Metal3"):
                canvas.box(layer, gate_x - RISER / 2, y - METAL_PAD / 2, gate_x + RISER / 2, y + METAL_PAD / 2)
            canvas.cut("Via2", gate_x, y)
            canvas.cut("Via3", gate_x, y)
            canvas.box("Metal4", gate_x - RISER / 2, track - TRACK / 2, gate_x + RISER / 2, y + 0.145)
            canvas.cut("Via3", gate_x, track)


# ----------------------------------------------------------------------------
# Passives
# ----------------------------------------------------------------------------
class Capacitor:
    def __init__(self, canvas, spec, nets):
        self.canvas = canvas
        self.top_net, self.bottom_net = nets
        self.mim_width, self.mim_height = snap(spec["w"]), snap(spec["l"])
        self.cell = canvas.pcell("cmim", {"w": um(spec["w"]), "l": um(spec["l"])})
        self.plate_width = self.mim_width + 2 * PLATE_MARGIN
        self.plate_height = self.mim_height + 2 * PLATE_MARGIN
        self.x = self.y = 0.0

    @property
    def mim(self):
        x0, y0 = self.x + PLATE_MARGIN, self.y + PLATE_MARGIN
        return pya.DBox(x0, y0, x0 + self.mim_width, y0 + self.mim_height)

    @property
    def top_via_x(self):
        return self.x - TOP_VIA_SET

    def draw(self):
        mim = self.mim
        self.canvas.place(self.cell, mim.left, mim.bottom)

    def draw_top(self, track):
        # The top plate leaves on TopMetal1 to a via_stack beside the bottom
        # plate, so no Metal5 of the stack touches the bottom plate.
        canvas = self.canvas
        x = self.top_via_x
        canvas.stack("Metal3", "TopMetal1", x, track)
        canvas.box("Metal4", x - 0.45, track - TRACK / 2, x + 0.45, track + TRACK / 2)
        plate = self.mim.enlarged(-TOP_INSET, -TOP_INSET)
        side = 2 * TOP_PAD
        low = min(max(track - TOP_PAD, plate.bottom), plate.top - side)
        canvas.box("TopMetal1", x - TOP_PAD, min(track - TOP_PAD, low),
                   plate.left + side, max(track + TOP_PAD, low + side))

    def draw_bottom(self, track):
        canvas = self.canvas
        mim = self.mim
        x = snap(mim.right + PLATE_MARGIN / 2)
        canvas.stack("Metal3", "Metal5", x, track)
        canvas.box("Metal4", x - 0.45, track - TRACK / 2, x + 0.45, track + TRACK / 2)
        canvas.box("Metal5", mim.right, min(track - 0.35, self.y), mim.right + PLATE_MARGIN,
                   max(track + 0.35, self.y + self.plate_height))


class Resistor:
    def __init__(self, canvas, spec, nets):
        self.canvas = canvas
        self.nets = nets
        self.cell = canvas.pcell("rppd", {"w": um(spec["w"]), "l": um(spec["l"]), "b": "0"})
        # laid along x: R90 turns the PCell's length from y to -x
        self.rotation = 1
        probe = pya.DTrans(self.rotation, False, pya.DVector())
        self.bbox = self.cell.dbbox().transformed(probe)
        self.pads = sorted((b.transformed(probe) for b in canvas.shapes_of(self.cell, "Metal1")),
                           key=lambda b: b.center().x)
        self.x = self.y = 0.0

    @property
    def length(self):
        return self.bbox.width()

    @property
    def height(self):
        return self.bbox.height()

    @property
    def reach(self):
        return snap(self.pads[-1].center().x - self.bbox.left)

    def pad_boxes(self):
        shift = pya.DVector(self.x - self.bbox.left, self.y - self.bbox.bottom)
        return [self.pads[0].moved(shift), self.pads[-1].moved(shift)]

    def pad_centres(self):
        return [(snap(pad.center().x), snap(pad.center().y)) for pad in self.pad_boxes()]

    def pad_of(self, net):
        return self.pad_boxes()[self.nets.index(net)]

    def pins(self):
        return [(net, x) for net, (x, _) in zip(self.nets, self.pad_centres())]

    def place(self):
        self.canvas.place(self.cell, self.x - self.bbox.left, self.y - self.bbox.bottom, self.rotation)

    def draw(self, tracks):
        canvas = self.canvas
        self.place()
        for net, (x, y) in zip(self.nets, self.pad_centres()):
            canvas.cut("Via1", x, y)
            canvas.box("Metal2", x - RISER / 2, y - 0.145, x + RISER / 2, tracks[net] + TRACK / 2)
            canvas.cut("Via2", x, tracks[net])


class DcPath:
    """rb1 to rb6 stacked along y with their right pads in one column, rb1 lowest."""

    def __init__(self, canvas, devices):
        self.canvas = canvas
        self.segments = []
        for index, name in enumerate(SEGMENTS):
            ends = (DC_PATH[index], DC_PATH[index + 1])
            # Every other segment turns round, so each join stays at one end and
            # the even count brings v3 and pb out on the right.
            nets = ends[::-1] if index % 2 == 0 else ends
            self.segments.append(Resistor(canvas, devices[name], nets))
        self.right = 0.0

    @property
    def reach(self):
        return max(segment.reach for segment in self.segments)

    def risers(self):
        return [(DC_PATH[0], self.right), (DC_PATH[-1], snap(self.right + PATH_JOG))]

    def place(self, bottom):
        y = bottom
        for segment in self.segments:
            segment.x = snap(self.right - segment.reach)
            segment.y = snap(y)
            y += segment.height + SEGMENT_GAP

    def join(self, lower, upper, net):
        canvas = self.canvas
        low, high = lower.pad_of(net), upper.pad_of(net)
        centres = (low.center().x, high.center().x)
        outer = max(centres) if lower.nets[1] == net else min(centres)
        half = low.width() / 2
        canvas.box("Metal1", outer - half, low.bottom, outer + half, high.top)
        # Pads of unequal segments meet through an arm that runs outward.
        for pad in (low, high):
            canvas.box("Metal1", min(pad.left, outer - half), pad.bottom, max(pad.right, outer + half), pad.top)

    def draw(self, tracks):
        canvas = self.canvas
        for segment in self.segments:
            segment.place()

        # joins, alternately left and right
        for index, (lower, upper) in enumerate(zip(self.segments, self.segments[1:])):
            self.join(lower, upper, DC_PATH[index + 1])

        # v3 and pb down to the channel
        first = self.segments[0].pad_of(DC_PATH[0])
        last = self.segments[-1].pad_of(DC_PATH[-1])
        (v3_net, v3_x), (pb_net, pb_x) = self.risers()
        canvas.box("Metal1", last.left, last.bottom, pb_x + 0.15, last.top)
        for net, x, y in ((v3_net, v3_x, first.center().y), (pb_net, pb_x, last.center().y)):
            canvas.cut("Via1", x, y)
            canvas.box("Metal2", x - RISER / 2, tracks[net] - TRACK / 2, x + RISER / 2, y + 0.145)
            canvas.cut("Via2", x, tracks[net])


# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------
def assign_tracks(pins):
    spans = {}
    for net, x in pins:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    spans = {net: (low - 0.3, max(high + 0.3, low + 0.7)) for net, (low, high) in spans.items()}
    ends = []
    rows = {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for row, end in enumerate(ends):
            if end + TRACK_GAP <= low:
                ends[row] = high
                break
        else:
            row = len(ends)
            ends.append(high)
        rows[net] = row
    return rows, spans, len(ends)


# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------
def read_sizes(path):
    with open(path, "rb") as handle:
        sizes = tomllib.load(handle)
    devices = sizes.get("device", {})
    expected = {name: row[0] for name, row in TRANSISTORS.items()} | PASSIVES
    for name, kind in expected.items():
        if name not in devices:
            raise LayoutError(f"amp3.py: {path} has no device {name}")
        if devices[name].get("type") != kind:
            raise LayoutError(f"amp3.py: {path} gives {name} the type {devices[name].get('type')}, not {kind}")
        for key in ("w", "l"):
            value = devices[name].get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
                raise LayoutError(f"amp3.py: {path} gives {name} no positive {key} in um, but {value!r}")
    return devices


def place_row(devices, x):
    for device in devices:
        device.x = snap(x)
        x += device.footprint
    return x - DEVICE_GAP


def generate(sizes_path, gds_path):
    devices = read_sizes(sizes_path)
    canvas = Canvas()
    mos = {name: Transistor(canvas, name, devices[name]) for name in TRANSISTORS}
    cc = Capacitor(canvas, devices["cc"], CC_NETS)
    cd = Capacitor(canvas, devices["cd"], CD_NETS)
    rd = Resistor(canvas, devices["rd"], RD_NETS)
    path = DcPath(canvas, devices)

    # placement along x
    stages = []
    x = 0.5

    def place_stage(nmos_names, pmos_names, x):
        nmos_row = [mos[n] for n in nmos_names]
        pmos_row = [mos[n] for n in pmos_names]
        end = max(place_row(nmos_row, x), place_row(pmos_row, x))
        stages.append((nmos_row, pmos_row))
        return end + STAGE_GAP

    for nmos_names, pmos_names in STAGES_BEFORE:
        x = place_stage(nmos_names, pmos_names, x)

    cc.x = snap(x + TOP_VIA_SET + TOP_PAD)
    column = cc.x + cc.plate_width + CAP_GAP
    right = max(column + cd.plate_width, column + rd.length + 2.5)
    cd.x = snap(right - cd.plate_width)
    rd.x = snap(column)
    x = right + STAGE_GAP

    for nmos_names, pmos_names in STAGES_AFTER:
        x = place_stage(nmos_names, pmos_names, x)
    width = snap(x - STAGE_GAP + 0.5)

    # The DC path lies above the first two stages and runs on under CC, where
    # its risers reach the channel clear of every device. The kit has no rule
    # against GatPoly under a MIM, and an rppd has no Activ.
    lowest = snap(cc.x + RISER_INSET)
    highest = snap(cc.x + cc.plate_width - RISER_INSET - PATH_JOG)
    if highest < lowest:
        raise LayoutError(f"amp3.py: cc is {cc.mim_width:g} um wide, too narrow for the risers of the DC path")
    path.right = min(max(snap(0.5 + path.reach), lowest), highest)

    # channel tracks
    pins = [pin for device in mos.values() for pin in device.pins()] + rd.pins() + path.risers()
    pins += [(cc.top_net, cc.top_via_x), (cc.bottom_net, cc.mim.right + PLATE_MARGIN / 2),
             (cd.top_net, cd.top_via_x)]
    rows, spans, count = assign_tracks(pins)

    # heights
    nmos_all = [d for d in mos.values() if d.kind == "nmos"]
    pmos_all = [d for d in mos.values() if d.kind == "pmos"]
    nmos_bottom = RAIL + NMOS_GAP
    rd.y = nmos_bottom
    nmos_top = max([nmos_bottom + d.height + GATE_REACH for d in nmos_all] + [rd.y + rd.height])
    first_track = nmos_top + TRACK_MARGIN + TRACK / 2
    tracks = {net: snap(first_track + row * TRACK_PITCH) for net, row in rows.items()}
    channel_top = first_track + (count - 1) * TRACK_PITCH + TRACK / 2
    pmos_bottom = channel_top + TRACK_MARGIN + PMOS_REACH
    pmos_top = snap(pmos_bottom + max(d.height for d in pmos_all))
    vdd_rail = snap(pmos_top + PMOS_GAP)
    well_top = snap(vdd_rail + RAIL / 2 + 0.74)
    rails = {"VSS": RAIL, "VDD": vdd_rail}
    path.place(well_top + WELL_GAP)
    cc.y = 0.0
    cd.y = snap(rd.y + rd.height + 0.6)

    # rails and taps
    canvas.box("Metal1", 0, 0, width, RAIL)
    canvas.box("Metal1", 0, vdd_rail, width, vdd_rail + RAIL)
    canvas.label("Metal1", "VSS", 0.6, RAIL / 2)
    canvas.label("Metal1", "VDD", 0.6, vdd_rail + RAIL / 2)
    for nmos_row, pmos_row in stages:
        low = nmos_row[0].x
        high = nmos_row[-1].gate_x + 0.3
        tap = canvas.pcell("ptap1", {"w": um(high - low), "l": "0.78u"})
        canvas.place(tap, low, RAIL / 2 - 0.39)
        low = pmos_row[0].x
        high = pmos_row[-1].gate_x + 0.3
        tap = canvas.pcell("ntap1", {"w": um(high - low), "l": "1u"})
        canvas.place(tap, low, vdd_rail + RAIL / 2 - 0.5)
        well_bottom = min(pmos_top - d.height for d in pmos_row) - 0.31
        canvas.box("NWell", low - 0.31, well_bottom, high + 0.24, well_top)

    # devices
    for device in nmos_all:
        device.draw(nmos_bottom, rails, tracks)
    for device in pmos_all:
        device.draw(snap(pmos_top - device.height), rails, tracks)
    rd.draw(tracks)
    path.draw(tracks)

    # compensation capacitors
    cc.draw()
    cd.draw()
    cc.draw_top(tracks[cc.top_net])
    cd.draw_top(tracks[cd.top_net])
    cc.draw_bottom(tracks[cc.bottom_net])
    tab_x = snap(cd.x + cd.plate_width - 0.5)
    canvas.stack("Metal1", "Metal5", tab_x, RAIL / 2, 2, 2)
    canvas.box("Metal5", tab_x - 0.5, RAIL / 2 - 0.5, tab_x + 0.5, cd.y + 1.0)

    # tracks and port labels
    for net, (low, high) in spans.items():
        canvas.box("Metal3", low, tracks[net] - TRACK / 2, high, tracks[net] + TRACK / 2)
        if net in PORTS:
            canvas.label("Metal3", net, low + 0.3, tracks[net])

    # nothing active under a MIM
    layout = canvas.layout
    activ = pya.Region(canvas.top.begin_shapes_rec(canvas.layers["Activ"]))
    mim = pya.Region(canvas.top.begin_shapes_rec(canvas.layers["MIM"]))
    if not (activ & mim).is_empty():
        raise LayoutError("amp3.py: Activ lies under a cmim")

    os.makedirs(os.path.dirname(os.path.abspath(gds_path)), exist_ok=True)
    layout.write(gds_path)
    box = canvas.top.dbbox()
    print(f"amp3.py: wrote {gds_path}, {box.width():.2f} x {box.height():.2f} um")


generate(SIZES_PATH, GDS_PATH)
