# ============================================================================
# shuvik_core_layout.py    drawn core: pair, band array, varactors, tail
# ============================================================================
import math

import pya

# ---- device sizes (um) --------------------------------------------------------
PAIR_W            = 100.0     # each of the two devices
PAIR_L            = 0.13
PAIR_FINGER_W     = 2.0
PAIR_DUMMY_NG     = 2

VARACTOR_COUNT    = 20                       # devices on each side
VARACTOR_ROWS     = 3
VARACTOR_DEVICE   = (16.0, 0.4, 4)           # w, l, ng
VARACTOR_CAP      = 30.0
VARACTOR_BIAS     = (1.0, 8.5, 1)
VARACTOR_SWITCHED = 4                        # devices on each side switched with b2
TUNE_CAP          = 36.5
SEGMENT_CAP       = 18.0
# model           w     l     ng  gate   even    odd      body
SEGMENT_SWITCH = (
    ("sg13_lv_nmos", 1.0,  0.13, 1, "b2",   "vss",   "b2_n",  "vss"),
    ("sg13_lv_nmos", 4.0,  0.13, 2, "b2",   "vband", "vtune", "vss"),
    ("sg13_lv_nmos", 2.0,  0.13, 1, "b2_n", "vss",   "vband", "vss"),
    ("sg13_lv_pmos", 2.0,  0.13, 1, "b2",   "vdd",   "b2_n",  "vdd"),
    ("sg13_lv_pmos", 8.0,  0.13, 4, "b2_n", "vband", "vtune", "vdd"),
)

TAIL_CASCODE      = (280.0, 0.13, 40)        # main and dummy cascode each
TAIL_DUMMY_LOAD   = (200.0, 0.13, 100)
TAIL_RESERVOIR    = (400.0, 2.0, 40, 4)      # w, l, ng, count
TAIL_FILTER_R     = (0.5, 800.0, 8)
TAIL_FILTER_CAP   = 58.0                     # two in parallel
TAIL_TAP_CAP      = 45.0
TAIL_KICK_CAP     = 12.0
# name      w       l    ng   gate        drain           all sources on vdd
TAIL_MIRROR = {
    "M1":  (70.0,   1.3, 10,  "iref",     "iref"),
    "M3":  (2380.0, 1.3, 340, "filtered", "mirror_drain"),
    "M7":  (35.0,   1.3, 5,   "filtered", "vbn_drain"),
    "M10": (17.5,   1.3, 3,   "filtered", "sink_bias"),
}
# fingers from left to right, bottom row first; every row is centred on x = 0
TAIL_MIRROR_ROWS = (
    (("M3", 28), ("M7", 5), ("M3", 28)),
    (("M3", 59),),
    (("M3", 27), ("M1", 5), ("M3", 27)),
    (("M3", 27), ("M1", 5), ("M3", 27)),
    (("M3", 59),),
    (("M3", 29), ("M10", 3), ("M3", 29)),
)
# name    model           w     l     ng  gate           even           odd            body
TAIL_SMALL = (
    ("M9",  "sg13_lv_nmos", 2.0,  0.5,  1, "vbn",          "vss",          "vbn",          "vss"),
    ("M12", "sg13_lv_nmos", 2.0,  1.0,  1, "sink_bias",    "vss",          "sink_bias",    "vss"),
    ("M13", "sg13_lv_nmos", 2.0,  1.0,  1, "sink_bias",    "vss",          "cascode_bias", "vss"),
    ("M20", "sg13_lv_nmos", 1.0,  0.13, 1, "en",           "vss",          "en_n",         "vss"),
    ("M22", "sg13_lv_nmos", 2.0,  0.13, 1, "en_n",         "vss",          "en_buf",       "vss"),
    ("M24", "sg13_lv_nmos", 2.0,  0.13, 1, "en_buf",       "vss",          "en_late",      "vss"),
    ("M26", "sg13_lv_nmos", 20.0, 0.13, 4, "en_buf",       "cascode_bias", "cascode_gate", "vss"),
    ("M28", "sg13_lv_nmos", 10.0, 0.13, 2, "en_late",      "cascode_bias", "dummy_gate",   "vss"),
    ("M14", "sg13_lv_pmos", 1.2,  1.0,  1, "cascode_bias", "vdd",          "cascode_bias", "vdd"),
    ("M19", "sg13_lv_pmos", 2.0,  0.13, 1, "en",           "vdd",          "en_n",         "vdd"),
    ("M21", "sg13_lv_pmos", 4.0,  0.13, 1, "en_n",         "vdd",          "en_buf",       "vdd"),
    ("M23", "sg13_lv_pmos", 4.0,  0.13, 1, "en_buf",       "vdd",          "en_late",      "vdd"),
    ("M25", "sg13_lv_pmos", 1.0,  0.13, 1, "en_buf",       "vdd",          "cascode_gate", "vdd"),
    ("M27", "sg13_lv_pmos", 1.0,  0.13, 1, "en_late",      "vdd",          "dummy_gate",   "vdd"),
    ("M8",  "sg13_lv_pmos", 3.5,  0.13, 1, "cascode_bias", "vbn_drain",    "vbn",          "vbn_drain"),
)

BAND_UNIT_BITS    = (0, 1, 1, 2, 2, 2, 2)
BAND_CAP          = 9.0
BAND_SWITCH       = (60.0, 0.13, 25)         # w, l, ng
BAND_BIAS         = (0.5, 57.0, 3)           # w, l, segments
BAND_TOP_BIAS     = (0.5, 77.0, 7)
BAND_BOTTOM_BIAS  = (0.5, 154.0, 7)
BAND_FIXED_CAP    = 0.0                      # antiparallel pair across dp and dn; 0 for none
BAND_INVERTER     = (("sg13_lv_nmos", 1.0, 0.13, 1), ("sg13_lv_pmos", 2.0, 0.13, 1))
BAND_GATE_DRIVER  = (("sg13_lv_nmos", 2.0, 0.13, 1), ("sg13_lv_pmos", 4.0, 0.13, 2))
BAND_FOOT         = ("sg13_lv_nmos", 4.0, 0.13, 1)

# ---- geometry (um) ------------------------------------------------------------
GRID = 0.005
CAP_EDGE = 23.58             # inner edge of the band capacitors
# The trunks clear the outer edge of the band capacitors, so neither lies over a switch node's plate.
TRUNK_INNER = round(CAP_EDGE + max(BAND_CAP, BAND_FIXED_CAP) + 1.0, 3)
TRUNK = (TRUNK_INNER, TRUNK_INNER + 7.0)     # inner and outer edge of the dp and dn trunks
OUTSIDE = TRUNK[1] + 2.0     # first x clear of a trunk, for wiring beside the tank
DRIVER_WIDTH = 12.5         # one bit driver column
VBAND_RISER = 2.5            # vband from the segment row down to its link
SPINE = (63.0, 66.0)         # vss spine on the left, vdd spine on the right, Metal4
TAIL_RAILS = ("vss", "vdd", "iref", "filtered", "cascode_bias", "vbn_drain", "vbn", "sink_bias",
              "en", "en_n", "en_buf", "en_late", "cascode_gate", "dummy_gate", "mirror_drain", "dummy_drain")
UNIT_PITCH = 12.0
BIT_LINES = {"vss": -3.6, "g0": -2.4, "vb0": -1.2, "g1": 0.0, "vb1": 1.2, "g2": 2.4, "vb2": 3.6}

# ---- layers -------------------------------------------------------------------
LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "Via1":        (19, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
    "Via4":        (66, 0),
    "Metal5":      (67, 0),
    "TopVia1":     (125, 0),
    "TopMetal1":   (126, 0),
    "TopVia2":     (133, 0),
    "TopMetal2":   (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
MIN_WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2,
             "TopMetal1": 1.64, "TopMetal2": 2.0}

# cut between METALS[i] and METALS[i + 1]. Every array keeps the spacing of large
# arrays (V1.b1, 0.29 um), so rows and columns never need counting.
# name       size   space  lower  upper enclosure
CUTS = [
    ("Via1",    0.19,  0.29,  0.05,  0.05),
    ("Via2",    0.19,  0.29,  0.05,  0.05),
    ("Via3",    0.19,  0.29,  0.05,  0.05),
    ("Via4",    0.19,  0.29,  0.05,  0.05),
    ("TopVia1", 0.42,  0.42,  0.10,  0.42),
    ("TopVia2", 0.90,  1.06,  0.50,  0.50),
]
PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_pmos": "pmosHV"}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def microns(value):
    return f"{snap(value):g}u"


# ---- drawing ------------------------------------------------------------------

class Core:
    """The top cell and the few primitives that the blocks are drawn with."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*value) for key, value in LAYERS.items()}

    def rect(self, layer, x1, y1, x2, y2):
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layers[layer]).insert(box)
        return (box.left, box.bottom, box.right, box.top)

    def place(self, pcell, params, x, y, rotation=0, mirror=False):
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"no PCell {pcell}")
        transform = pya.DCplxTrans(1.0, rotation, mirror, snap(x), snap(y))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), transform))
        return cell

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """An array of cuts centred in a box; the box must hold at least one."""
        pitch = size + space
        columns = int((x2 - x1 + space) / pitch + 1e-6)
        rows = int((y2 - y1 + space) / pitch + 1e-6)
        if columns < 1 or rows < 1:
            raise RuntimeError(f"no room for {layer} in {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}")
        left = snap((x1 + x2 - columns * pitch + space) / 2)
        bottom = snap((y1 + y2 - rows * pitch + space) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.rect(layer, x, y, x + size, y + size)

    def stack(self, x1, y1, x2, y2, low, high):
        """Metal boxes from one metal to another with every via between them."""
        x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
        first, last = sorted((METALS.index(low), METALS.index(high)))
        boxes = []
        for level in range(first, last + 1):
            metal = METALS[level]
            grow = [max(0.0, (MIN_WIDTH[metal] - (x2 - x1)) / 2), max(0.0, (MIN_WIDTH[metal] - (y2 - y1)) / 2)]
            if (x2 - x1 + 2 * grow[0]) * (y2 - y1 + 2 * grow[1]) < 0.16:
                grow[0] = max(grow[0], (0.16 / (y2 - y1 + 2 * grow[1]) - (x2 - x1)) / 2 + GRID)
            boxes.append(self.rect(metal, x1 - grow[0], y1 - grow[1], x2 + grow[0], y2 + grow[1]))
        for level in range(first, last):
            name, size, space, lower, upper = CUTS[level]
            below, above = boxes[level - first], boxes[level - first + 1]
            self.cuts(name, max(below[0] + lower, above[0] + upper), max(below[1] + lower, above[1] + upper),
                      min(below[2] - lower, above[2] - upper), min(below[3] - lower, above[3] - upper), size, space)
        return boxes

    def label(self, net, metal, x, y):
        number = LAYERS[metal][0]
        self.top.shapes(self.layout.layer(number, 25)).insert(pya.DText(net, snap(x), snap(y)))

    def ptap(self, x1, y1, x2, y2):
        self.place("ptap1", {"w": microns(x2 - x1), "l": microns(y2 - y1)}, x1, y1)
        return (x1 + 0.16, y1 + 0.08, x2 - 0.16, y2 - 0.08)

    def ntap(self, x1, y1, x2, y2):
        # Every ntap1 is drawn 1 um across, as the kit's nBuLay rule NBL.a asks.
        self.place("ntap1", {"w": microns(x2 - x1), "l": microns(y2 - y1)}, x1, y1)
        return (x1 + 0.08, y1 + 0.18, x2 - 0.08, y2 - 0.18)


class Mos:
    """A multi-finger MOS PCell with its origin at the lower left of its active area."""

    def __init__(self, core, model, w, l, ng, x, y):
        self.core, self.l = core, l
        self.finger = snap(w / ng)
        self.pitch = snap(l + 0.38)
        self.x, self.y = snap(x), snap(y)
        self.right = snap(x + ng * self.pitch + 0.30)
        self.top = snap(y + self.finger)
        self.columns = [snap(x + 0.15 + index * self.pitch) for index in range(ng + 1)]
        self.gates = [snap(x + 0.34 + index * self.pitch) for index in range(ng)]
        core.place(PCELLS[model], {"w": microns(w), "l": microns(l), "ng": str(ng)}, x, y)

    def gate_bar(self):
        """Poly bar below the fingers with contacts; returns its Metal1 box."""
        core, y = self.core, self.y
        left, right = self.gates[0], self.gates[-1] + self.l
        if right - left < 0.40:
            middle = (left + right) / 2
            left, right = middle - 0.20, middle + 0.20
        for gate in self.gates:
            core.rect("GatPoly", gate, y - 0.70, gate + self.l, y)
        core.rect("GatPoly", left, y - 0.70, right, y - 0.34)
        core.cuts("Cont", left + 0.07, y - 0.60, right - 0.07, y - 0.44, 0.16, 0.20)
        return core.rect("Metal1", left, y - 0.68, right, y - 0.38)

    def straps(self, even, odd=None, left=None, right=None):
        """Metal2 bands joining the even and the odd source/drain columns; returns {net: box}."""
        core, y, finger = self.core, self.y, self.finger
        odd = odd or even
        inside = finger >= 1.6
        left = self.columns[0] - 0.105 if left is None else left
        right = self.columns[-1] + 0.105 if right is None else right
        if even == odd:
            bands = {even: (y + 0.10, y + finger - 0.10) if inside else (y + finger + 0.30, y + finger + 0.80)}
        elif inside:
            bands = {even: (y + 0.10, y + finger / 2 - 0.15), odd: (y + finger / 2 + 0.15, y + finger - 0.10)}
        else:
            bands = {even: (y + finger + 0.30, y + finger + 0.80), odd: (y + finger + 1.10, y + finger + 1.60)}
        boxes = {}
        for net, (bottom, top) in bands.items():
            boxes[net] = core.rect("Metal2", left, bottom, right, top)
        for index, column in enumerate(self.columns):
            net = even if index % 2 == 0 else odd
            bottom, top = bands[net]
            core.rect("Metal1", column - 0.105, y, column + 0.105, max(y + finger, top))
            core.cuts("Via1", column - 0.095, bottom + 0.05, column + 0.095, top - 0.05, 0.19, 0.22)
        return boxes


class Resistor:
    """A serial rppd PCell; first and last are the Metal1 pads at its two ends."""

    def __init__(self, core, w, length, segments, x, y, rotation=0, mirror=False):
        # 'b 0' keeps CntB.h1 clean. The PCell spaces its segments at its default 2 um pitch.
        piece = snap(length / segments)
        if abs(piece * segments - length) > 1e-6:
            raise RuntimeError(f"rppd {length} um does not split into {segments} equal segments")
        core.place("rppd", {"w": microns(w), "l": microns(piece), "b": "0", "NumberOfSegments": segments,
                            "SegmentConnection": "Serial"}, x, y, rotation, mirror)
        transform = pya.DCplxTrans(1.0, rotation, mirror, snap(x), snap(y))
        last_x = 2.0 * (segments - 1)
        first = pya.DBox(0.02, -0.43, w - 0.02, -0.13)
        last = pya.DBox(last_x + 0.02, -0.43, last_x + w - 0.02, -0.13)
        if segments % 2:
            last = pya.DBox(last_x + 0.02, piece + 0.13, last_x + w - 0.02, piece + 0.43)
        self.first, self.last = [self.corners(transform * box) for box in (first, last)]

    @staticmethod
    def corners(box):
        return (snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))


def to_rail(core, pad, rail, low="Metal1", high="Metal3"):
    """Joins a pad to a vertical rail at x = rail through a Metal2 jog at the pad's height."""
    core.stack(*pad, low, "Metal2")
    core.rect("Metal2", min(pad[0], rail - 0.3), pad[1], max(pad[2], rail + 0.3), pad[3])
    core.stack(rail - 0.3, pad[1], rail + 0.3, pad[3], "Metal2", high)


def draw_column(core, x, y, width, entries, rails):
    """Small devices stacked upward from y, each net on a Metal3 rail at x = rails[net]; returns the top."""
    inset = 1.0
    tie = core.ptap(x, y, x + width, y + 1.0)
    core.stack(rails["vss"] - 0.3, tie[1], rails["vss"] + 0.3, tie[3], "Metal1", "Metal3")
    cursor, well, previous = y + 1.0, None, None

    def close_well(top):
        body, bottom = well
        tap = core.ntap(x, top + 0.8, x + width, top + 1.8)
        core.stack(rails[body] - 0.3, tap[1], rails[body] + 0.3, tap[3], "Metal1", "Metal3")
        core.rect("NWell", x - 0.6, bottom, x + width + 0.6, top + 2.4)
        return top + 2.4

    for model, w, l, ng, gate, even, odd, body in entries:
        pmos = model != "sg13_lv_nmos"
        if pmos and (well is None or well[0] != body):
            if well:
                cursor = close_well(cursor) + 2.6
            else:
                if previous == "nmos":
                    tie = core.ptap(x, cursor + 0.3, x + width, cursor + 1.3)
                    core.stack(rails["vss"] - 0.3, tie[1], rails["vss"] + 0.3, tie[3], "Metal1", "Metal3")
                    cursor += 1.6
                cursor += 1.5
            well = [body, cursor]
            tap = core.ntap(x, cursor + 0.6, x + width, cursor + 1.6)
            core.stack(rails[body] - 0.3, tap[1], rails[body] + 0.3, tap[3], "Metal1", "Metal3")
            cursor += 2.2
        elif not pmos and well:
            cursor = close_well(cursor) + 1.5
            well = None
        previous = "pmos" if pmos else "nmos"
        device = Mos(core, model, w, l, ng, x + inset, cursor + 1.0)
        bar = device.gate_bar()
        core.rect("Metal1", x, bar[1], x + width, bar[3])
        core.stack(rails[gate] - 0.3, bar[1], rails[gate] + 0.3, bar[3], "Metal1", "Metal3")
        bands = device.straps(even, odd, x, x + width)
        for net, band in bands.items():
            core.stack(rails[net] - 0.3, band[1], rails[net] + 0.3, band[3], "Metal2", "Metal3")
        cursor = max(box[3] for box in bands.values()) + 0.4
    if well:
        cursor = close_well(cursor)
    return cursor


# ---- pair ---------------------------------------------------------------------

def draw_pair(core, y):
    """ABBA row with dummies, centred on x = 0, active from y; returns its wiring ends."""
    # An odd finger count gives halves one finger apart. The larger A and B halves sit on
    # opposite sides, so the two centroids still meet at x = 0.
    fingers = int(round(PAIR_W / PAIR_FINGER_W))
    low, high = fingers // 2, fingers - fingers // 2
    order = [("dummy", PAIR_DUMMY_NG), ("dp", low), ("dn", high), ("dn", low), ("dp", high), ("dummy", PAIR_DUMMY_NG)]
    gap = 1.0
    row = sum(ng * (PAIR_L + 0.38) + 0.30 for _, ng in order) + (len(order) - 1) * gap
    x = -row / 2

    # devices
    devices = []
    for drain, segment_ng in order:
        if drain == "dummy":
            device = Mos(core, "sg13_lv_nmos", PAIR_DUMMY_NG * PAIR_FINGER_W, PAIR_L, PAIR_DUMMY_NG, x, y)
            bar = device.gate_bar()
            device.straps("vss")
            core.rect("Metal1", device.columns[0] - 0.105, bar[1], device.columns[0] + 0.105, y)
            core.rect("Metal1", device.columns[0] - 0.105, bar[1], bar[2], bar[3])
        else:
            device = Mos(core, "sg13_lv_nmos", segment_ng * PAIR_FINGER_W, PAIR_L, segment_ng, x, y)
            device.bar = device.gate_bar()
            device.bands = device.straps("vss", drain)
        device.drain = drain
        devices.append(device)
        x = device.right + gap
    left, right = devices[0].x, devices[-1].right

    # source band and substrate ties
    finger = devices[0].finger
    source = core.rect("Metal2", left - 2.0, y + 0.10, right + 2.0, y + finger / 2 - 0.15)
    tie = core.ptap(left - 2.0, y - 6.0, right + 2.0, y - 5.0)
    for end in (left - 2.0, right + 0.8):
        core.rect("Metal3", end, tie[1], end + 1.2, source[3])
        core.stack(end, source[1], end + 1.2, source[3], "Metal2", "Metal3")
        core.stack(end, tie[1], end + 1.2, tie[3], "Metal1", "Metal3")

    # Drain straps above the row, gate straps below. The gate straps change places at the
    # axis (gp inner on the left, outer on the right), so each net sees both surroundings.
    straps = {"dn": (y + finger + 0.7, y + finger + 1.7), "dp": (y + finger + 2.3, y + finger + 3.3)}
    inner, outer = (y - 2.2, y - 1.4), (y - 3.6, y - 2.8)
    gate_level = {(-1, "gp"): inner, (-1, "gn"): outer, (1, "gp"): outer, (1, "gn"): inner}
    gate_of = {"dp": "gp", "dn": "gn"}
    ends = {}
    for device in devices:
        if device.drain == "dummy":
            continue
        band = device.bands[device.drain]
        drain_low, drain_high = straps[device.drain]
        side = -1 if device.x + device.right < 0 else 1
        gate_low, gate_high = gate_level[(side, gate_of[device.drain])]
        count = max(2, int((device.right - device.x) / 4.0))
        for index in range(count):
            middle = device.x + (index + 0.5) * (device.right - device.x) / count
            core.rect("Metal2", middle - 0.3, band[1], middle + 0.3, drain_high)
            core.stack(middle - 0.3, drain_low, middle + 0.3, drain_high, "Metal2", "Metal3")
            core.stack(middle - 0.3, device.bar[1], middle + 0.3, device.bar[3], "Metal1", "Metal2")
            core.rect("Metal2", middle - 0.3, gate_low, middle + 0.3, device.bar[3])
            core.stack(middle - 0.3, gate_low, middle + 0.3, gate_high, "Metal2", "Metal3")
    # Every strap spans the whole row, so the inner B straps are as long as the outer A ones.
    active = [device for device in devices if device.drain != "dummy"]
    for net in ("dp", "dn"):
        low, high = straps[net]
        ends[net] = core.rect("Metal3", active[0].x, low, active[-1].right, high)
    for (side, net), (low, high) in gate_level.items():
        strap = core.rect("Metal3", active[0].x if side < 0 else 0.6, low, -0.6 if side < 0 else active[-1].right, high)
        if (low, high) == outer:
            ends[net] = strap

    # crossover at the axis: gp over Metal4, gn under Metal2
    core.stack(-1.6, inner[0], -0.6, inner[1], "Metal3", "Metal4")
    core.rect("Metal4", -1.6, outer[0], -0.6, inner[1])
    core.rect("Metal4", -1.6, outer[0], 1.6, outer[1])
    core.stack(0.6, outer[0], 1.6, outer[1], "Metal3", "Metal4")
    core.stack(-1.6, outer[0], -0.6, outer[1], "Metal2", "Metal3")
    core.rect("Metal2", -1.6, outer[0], -0.6, inner[1])
    core.rect("Metal2", -1.6, inner[0], 1.6, inner[1])
    core.stack(0.6, inner[0], 1.6, inner[1], "Metal2", "Metal3")
    ends["vss"] = source
    ends["left"] = left - 2.0
    ends["right"] = right + 0.8
    ends["top"] = straps["dp"][1]
    return ends


# ---- band array ---------------------------------------------------------------

def band_unit(core, y, bit):
    """Switch between cap_cmim to dp and to dn, with its two bias resistors, from y upward."""
    w, l, ng = BAND_SWITCH
    tie = core.ptap(-6.0, y + 0.2, 6.0, y + 0.9)
    core.stack(BIT_LINES["vss"] - 0.3, tie[1], BIT_LINES["vss"] + 0.3, tie[3], "Metal1", "Metal3")

    # switch
    width = ng * (l + 0.38) + 0.30
    switch = Mos(core, "sg13_lv_nmos", w, l, ng, -width / 2, y + 2.2)
    bar = switch.gate_bar()
    gate = BIT_LINES[f"g{bit}"]
    core.stack(gate - 0.3, bar[1], gate + 0.3, bar[3], "Metal1", "Metal3")
    bands = switch.straps("sp", "sn")
    sp = core.rect("Metal2", -24.2, bands["sp"][1], bands["sp"][2], bands["sp"][3])
    sn = core.rect("Metal2", bands["sn"][0], bands["sn"][1], 24.2, bands["sn"][3])

    # bias resistors, joined at the middle
    bias_w, bias_l, segments = BAND_BIAS
    left = Resistor(core, bias_w, bias_l, segments, -4.5, y + 5.8, 90)
    right = Resistor(core, bias_w, bias_l, segments, 4.5, y + 5.8, 90, True)
    join = core.rect("Metal1", left.first[0], left.first[1], right.first[2], right.first[3])
    bias = BIT_LINES[f"vb{bit}"]
    core.stack(bias - 0.3, join[1], bias + 0.3, join[3], "Metal1", "Metal3")
    for pad, band in ((left.last, sp), (right.last, sn)):
        core.stack(*pad, "Metal1", "Metal2")
        core.rect("Metal2", pad[0], band[1], pad[2], pad[3])

    # capacitors: dp and dn on the top plates, the switch nodes on the bottom plates
    low = y + 6.0 - BAND_CAP / 2
    for side, band in ((-1, sp), (1, sn)):
        x = CAP_EDGE if side > 0 else -CAP_EDGE - BAND_CAP
        core.place("cmim", {"w": microns(BAND_CAP), "l": microns(BAND_CAP)}, x, low)
        core.stack(side * 22.6, band[1], side * 24.2, band[3], "Metal2", "Metal5")
        plate_to_trunk(core, side, "TopMetal1", side * (CAP_EDGE + 2.0), y + 6.0)


def plate_to_trunk(core, side, metal, start, middle):
    """A 2.2 um lead from a capacitor plate out to the trunk on that side, with its via stack."""
    low, high = middle - 1.1, middle + 1.1
    core.rect(metal, start, low, side * (TRUNK[1] - 0.5), high)
    core.stack(side * (TRUNK[0] + 0.5), low, side * (TRUNK[1] - 0.5), high, metal, "TopMetal2")


def fixed_caps(core, y):
    """Two antiparallel cap_cmim across dp and dn, each bottom plate led across to the far trunk."""
    size, right_cap = BAND_FIXED_CAP, CAP_EDGE
    low = y + 6.0 - size / 2
    for side, x in ((-1, -right_cap - size), (1, right_cap)):
        core.place("cmim", {"w": microns(size), "l": microns(size)}, x, low)
        plate_to_trunk(core, side, "TopMetal1", side * (right_cap + size - 2.0), y + 6.0)
    # leads at the TopMetal1 minimum keep the wide-metal space between them on a 4 um capacitor
    for side, level in ((1, low + 0.2), (-1, low + size - 1.84)):
        core.rect("Metal5", -side * (right_cap - 0.1), level, side * 20.9, level + 1.64)
        core.stack(side * 19.2, level, side * 20.9, level + 1.64, "Metal5", "TopMetal1")
        core.rect("TopMetal1", side * 19.2, level, side * (right_cap + 2.0), level + 1.64)


def draw_drivers(core, x, y, lane, vbn):
    """The three bit drivers side by side from (x, y) upward, and the divider foot under the last one,
    its gate on a Metal4 run at y = lane from the vbn rail at x = vbn; returns the drivers' rails and top."""
    top_w, top_l, top_segments = BAND_TOP_BIAS
    bottom_w, bottom_l, bottom_segments = BAND_BOTTOM_BIAS
    (n_inv, n_inv_w, n_inv_l, n_inv_ng), (p_inv, p_inv_w, p_inv_l, p_inv_ng) = BAND_INVERTER
    (n_drv, n_drv_w, n_drv_l, n_drv_ng), (p_drv, p_drv_w, p_drv_l, p_drv_ng) = BAND_GATE_DRIVER
    entries = [(n_inv, n_inv_w, n_inv_l, n_inv_ng, "b", "vss", "nb", "vss"),
               (n_drv, n_drv_w, n_drv_l, n_drv_ng, "nb", "vss", "g", "vss"),
               (p_inv, p_inv_w, p_inv_l, p_inv_ng, "b", "vdd", "nb", "vdd"),
               (p_drv, p_drv_w, p_drv_l, p_drv_ng, "nb", "vdd", "g", "vdd")]
    names = ("vdd", "vss", "g", "vb", "nb", "b", "divider_foot", "vbn")
    rails = {bit: {name: x + bit * (DRIVER_WIDTH + 2.0) + 0.9 + 1.2 * index for index, name in enumerate(names)}
             for bit in range(3)}
    foot = rails[2]
    tops = []
    for bit, net in rails.items():
        left = net["vdd"] - 0.9
        bottom = Resistor(core, bottom_w, bottom_l, bottom_segments, left, y + 0.5)
        upper = Resistor(core, top_w, top_l, top_segments, left, y + bottom_l / bottom_segments + 2.5)
        to_rail(core, bottom.first, foot["divider_foot"])
        to_rail(core, bottom.last, net["vb"])
        to_rail(core, upper.first, net["vb"])
        to_rail(core, upper.last, net["nb"])
        start = y + bottom_l / bottom_segments + top_l / top_segments + 4.0
        tops.append(draw_column(core, left, start, DRIVER_WIDTH, entries, net))

    # divider foot under the last driver, vss taken up to that driver's rail
    model, w, l, ng = BAND_FOOT
    low = y - 8.0
    foot_top = draw_column(core, foot["vdd"] - 0.9, low, DRIVER_WIDTH,
                           [(model, w, l, ng, "vbn", "vss", "divider_foot", "vss")], foot)
    core.rect("Metal3", foot["vss"] - 0.3, low, foot["vss"] + 0.3, y + 0.5)
    core.rect("Metal3", foot["divider_foot"] - 0.3, low, foot["divider_foot"] + 0.3, bottom.first[3])
    core.rect("Metal3", foot["vbn"] - 0.3, lane, foot["vbn"] + 0.3, foot_top)
    for rail in (vbn, foot["vbn"]):
        core.stack(rail - 0.3, lane, rail + 0.3, lane + 0.6, "Metal3", "Metal4")
    core.rect("Metal4", vbn - 0.3, lane, foot["vbn"] + 0.3, lane + 0.6)
    return rails, max(tops)


def draw_band(core, rails, y, bottom):
    """Tracks from the drivers (rails from y = bottom) at y, then the seven units; returns the nets' ends."""
    tracks = [("vss", [rails[bit]["vss"] for bit in range(3)] + [BIT_LINES["vss"]]),
              ("vdd", [rails[bit]["vdd"] for bit in range(3)])]
    for bit in range(3):
        tracks += [(f"g{bit}", [rails[bit]["g"], BIT_LINES[f"g{bit}"]]),
                   (f"vb{bit}", [rails[bit]["vb"], BIT_LINES[f"vb{bit}"]])]
    ends = {}
    for index, (net, xs) in enumerate(tracks):
        level = y + 1.0 * index
        ends[net] = core.rect("Metal4", min(xs) - 0.3, level, max(xs) + 0.3, level + 0.5)
        for x in xs:
            core.stack(x - 0.3, level, x + 0.3, level + 0.5, "Metal3", "Metal4")
            if x in rails[0].values() or x in rails[1].values() or x in rails[2].values():
                core.rect("Metal3", x - 0.3, bottom, x + 0.3, level + 0.5)
    units = y + 1.0 * len(tracks) + 1.0
    for bit in range(3):
        core.rect("Metal3", rails[bit]["nb"] - 0.3, bottom, rails[bit]["nb"] + 0.3, y - 1.0)
        ends[f"b{bit}"] = core.rect("Metal3", rails[bit]["b"] - 0.3, bottom, rails[bit]["b"] + 0.3, y - 1.0)
    for net, x in BIT_LINES.items():
        core.rect("Metal3", x - 0.3, y, x + 0.3, units + UNIT_PITCH * len(BAND_UNIT_BITS))
    for index, bit in enumerate(BAND_UNIT_BITS):
        band_unit(core, units + UNIT_PITCH * index, bit)
    ends["units"] = units
    ends["top"] = units + UNIT_PITCH * len(BAND_UNIT_BITS)
    if BAND_FIXED_CAP:
        fixed_caps(core, ends["top"])
        ends["top"] += UNIT_PITCH
    return ends


# ---- varactors ----------------------------------------------------------------

def draw_varactor(core, y, segment, b2_riser):
    """vtune capacitor, the two mirrored device groups, then the coupling capacitors, from y upward.
    The b2 segment's switches start at y = segment, and b2 arrives on a Metal3 riser at x = b2_riser."""
    ends = {}

    # vtune capacitor, vss on its bottom plate
    core.place("cmim", {"w": microns(TUNE_CAP), "l": microns(TUNE_CAP)}, -TUNE_CAP / 2, y + 1.0)
    # The vss strap runs on under the dn trunk as well, so both trunks cross it.
    ends["vss"] = core.rect("Metal5", -SPINE[1], y + 2.0, TRUNK[1] + 1.0, y + 6.0)
    core.stack(-SPINE[1], y + 2.0, -SPINE[0], y + 6.0, "Metal4", "Metal5")
    tune_top = y + 1.0 + TUNE_CAP
    core.stack(-1.5, tune_top + 1.5, 1.5, tune_top + 3.5, "Metal3", "TopMetal1")
    core.rect("TopMetal1", -1.5, tune_top - 1.0, 1.5, tune_top + 3.5)

    # devices: per row, gates joined on Metal1, channels on one Metal2 band
    w, l, ng = VARACTOR_DEVICE
    width = ng * (l + 0.38) + 0.30
    gap = 1.0
    per_row = math.ceil(VARACTOR_COUNT / VARACTOR_ROWS)
    outer = 1.5 + per_row * width + (per_row - 1) * gap
    first_row = tune_top + 6.0
    islands = []
    rows = [(min(per_row, VARACTOR_COUNT - row * per_row), "vtune") for row in range(VARACTOR_ROWS)]
    if VARACTOR_SWITCHED:
        rows.append((VARACTOR_SWITCHED, "vband"))
    for row, (count, channel) in enumerate(rows):
        level = first_row + row * (w / ng + 4.0)
        bands = []
        for side in (-1, 1):
            bars = []
            for index in range(count):
                offset = 1.5 + index * (width + gap)
                x = offset if side > 0 else -offset - width
                device = Mos(core, "sg13_hv_pmos", w, l, ng, x, level)
                bars.append(device.gate_bar())
                bands.append(device.straps(channel)[channel])
            bar_low, bar_high = bars[0][1], bars[0][3]
            island = (side * (outer + 0.5), bar_low - 1.2, side * (outer + 2.2), bar_high)
            core.rect("Metal1", side * 1.5, bar_low, side * (outer + 2.2), bar_high)
            core.stack(*island, "Metal1", "TopMetal1")
            islands.append((side, island))
        if channel == "vtune":
            band = core.rect("Metal2", -outer, bands[0][1], outer, bands[0][3])
            core.stack(-0.5, band[1], 0.5, band[3], "Metal2", "Metal3")
            tune_end = band[3]
        else:
            band = core.rect("Metal2", -outer, bands[0][1], outer, bands[0][3])
            core.stack(VBAND_RISER - 0.3, band[1], VBAND_RISER + 0.3, band[3], "Metal2", "Metal3")
            segment_end = band[3]
    last_row = first_row + (len(rows) - 1) * (w / ng + 4.0)
    ends["vtune"] = core.rect("Metal3", -0.5, segment + 8.0, 0.5, tune_end)

    # well, thick oxide and its tie to vdd
    # Each tie also gets a stub out past the dp trunk, so both trunks cross vdd alike.
    tap = core.ntap(-outer, last_row + w / ng + 1.0, outer, last_row + w / ng + 2.0)
    lower = core.ntap(-outer, first_row - 3.2, outer, first_row - 2.2)
    for strip in (tap, lower):
        for side in (-1, 1):
            core.stack(side * (outer - 2.0), strip[1], side * (outer - 1.0), strip[3], "Metal1", "Metal4")
        core.rect("Metal4", outer - 2.0, strip[1], SPINE[1], strip[3])
        core.rect("Metal4", -(TRUNK[1] + 1.0), strip[1], -(outer - 2.0), strip[3])
    for layer in ("NWell", "ThickGateOx"):
        core.rect(layer, -outer - 0.8, first_row - 4.0, outer + 0.8, tap[3] + 0.8)

    # gate bias resistors, outside the well
    bias_w, bias_l, segments = VARACTOR_BIAS
    for side in (-1, 1):
        island = [box for which, box in islands if which == side][0]
        x = side * (outer + 3.5) - (bias_w if side < 0 else 0)
        resistor = Resistor(core, bias_w, bias_l, segments, x, island[1] - bias_l - 0.43)
        core.stack(*resistor.last, "Metal1", "Metal2")
        core.rect("Metal2", resistor.last[0], resistor.last[1], island[0], resistor.last[3])
        # vss is taken from the vtune capacitor's bottom plate, so each run stays on its own side.
        pad = core.stack(*resistor.first, "Metal1", "Metal4")[-1]
        plate = side * TUNE_CAP / 2
        core.rect("Metal5", plate, pad[1] - 0.4, plate + side * 3.0, pad[3] + 0.4)
        core.stack(plate + side * 1.5, pad[1] - 0.4, plate + side * 3.0, pad[3] + 0.4, "Metal4", "Metal5")
        core.rect("Metal4", pad[0], pad[1], plate + side * 1.5, pad[3])

    # b2 segment: its switches, and its capacitor beside the vtune one
    if VARACTOR_SWITCHED:
        names = ("vss", "vdd", "b2", "b2_n", "vtune", "vband")
        left = -(OUTSIDE + 13.5)
        rails = {net: left + 0.9 + 1.2 * index for index, net in enumerate(names)}
        column_top = draw_column(core, left, segment + 0.5, 12.5, SEGMENT_SWITCH, rails)
        for net, x in rails.items():
            core.rect("Metal3", x - 0.3, segment + 0.5, x + 0.3, column_top if net != "vband" else column_top + 3.0)

        # capacitor above the switches: vband on the top plate, vss on the bottom plate
        low = column_top + 5.0
        x = -(OUTSIDE + SEGMENT_CAP + 1.0)
        core.place("cmim", {"w": microns(SEGMENT_CAP), "l": microns(SEGMENT_CAP)}, x, low)
        core.rect("Metal5", -SPINE[1], low + 2.0, x, low + 5.0)
        core.stack(-SPINE[1], low + 2.0, -SPINE[0], low + 5.0, "Metal4", "Metal5")
        vband = rails["vband"]
        core.rect("TopMetal1", vband - 1.0, low - 4.3, vband + 1.0, low + 1.0)
        core.stack(vband - 1.0, low - 4.3, vband + 1.0, low - 2.3, "Metal3", "TopMetal1")
        ends["segment_top"] = low + SEGMENT_CAP + 0.6

        # The vband and vtune links run on past the dn trunk, and b2 comes from the right, so
        # both trunks cross every link.
        links = (("vss", -SPINE[1], 2.0), ("vdd", SPINE[1], 4.0), ("vband", TRUNK[1] + 1.0, 6.0),
                 ("vtune", TRUNK[1] + 1.0, 8.0), ("b2", b2_riser, 10.0))
        for net, reach, level in links:
            core.stack(rails[net] - 0.3, segment + level, rails[net] + 0.3, segment + level + 0.5, "Metal3", "Metal4")
            core.rect("Metal4", min(rails[net], reach) - 0.3, segment + level, max(rails[net], reach) + 0.3,
                      segment + level + 0.5)
        core.stack(-0.3, segment + 8.0, 0.3, segment + 8.5, "Metal3", "Metal4")
        core.stack(VBAND_RISER - 0.3, segment + 6.0, VBAND_RISER + 0.3, segment + 6.5, "Metal3", "Metal4")
        core.rect("Metal3", VBAND_RISER - 0.3, segment + 6.0, VBAND_RISER + 0.3, segment_end)
        ends["b2"] = core.stack(b2_riser - 0.3, segment + 10.0, b2_riser + 0.3, segment + 10.5, "Metal3", "Metal4")[0]

    # coupling capacitors: gate node on the top plate, dp or dn on the bottom plate
    low = last_row + w / ng + 5.0
    for side in (-1, 1):
        island = [box for which, box in islands if which == side][0]
        # A wider varactor group moves the capacitor out, so the island stays inside its top plate.
        reach = max(11.5 + VARACTOR_CAP, outer + 3.0)
        x = side * reach - (VARACTOR_CAP if side > 0 else 0)
        core.place("cmim", {"w": microns(VARACTOR_CAP), "l": microns(VARACTOR_CAP)}, x, low)
        core.rect("TopMetal1", island[0], island[1], island[0] + side * 1.7, low + 2.0)
        tab = side * (TRUNK[0] + 1.0), side * (TRUNK[1] - 1.0)
        core.rect("Metal5", tab[0], low + VARACTOR_CAP, tab[1], low + VARACTOR_CAP + 4.5)
        core.stack(tab[0], low + VARACTOR_CAP + 1.7, tab[1], low + VARACTOR_CAP + 3.9, "Metal5", "TopMetal2")
    ends["top"] = low + VARACTOR_CAP + 4.5
    return ends


# ---- tail ---------------------------------------------------------------------

def jumper(core, box, low, rail):
    """Joins a box to a Metal3 rail at x = rail with a Metal4 run at the box's height."""
    core.stack(*box, low, "Metal4")
    core.rect("Metal4", min(box[0], rail - 0.3), box[1], max(box[2], rail + 0.3), box[3])
    core.stack(rail - 0.3, box[1], rail + 0.3, box[3], "Metal3", "Metal4")


def draw_tail(core, y):
    """Mirror under the filter capacitors, reservoir, device rows, then the small devices, R and C beside them."""
    rails = {net: -61.4 + 1.2 * index for index, net in enumerate(TAIL_RAILS)}
    left = -62.0
    ends = {}

    # filter capacitors: filtered on the top plates, vdd on the bottom plates
    size = TAIL_FILTER_CAP
    for x in (-1.0 - size, 1.0):
        core.place("cmim", {"w": microns(size), "l": microns(size)}, x, y + 1.0)
    core.rect("Metal5", -1.0, y + 0.4, 1.0, y + 1.6 + size)
    core.rect("TopMetal1", -1.5, y + 2.0, 1.5, y + size)
    core.rect("Metal5", left + 1.0, y + 5.0, -size, y + 10.0)
    core.stack(rails["vdd"] - 0.3, y + 5.0, rails["vdd"] + 0.3, y + 10.0, "Metal3", "Metal5")
    filtered = rails["filtered"]
    core.stack(filtered - 0.3, y + size + 2.8, filtered + 0.3, y + size + 4.5, "Metal3", "Metal4")
    core.stack(filtered - 1.0, y + size + 2.8, filtered + 1.0, y + size + 4.5, "Metal4", "TopMetal1")
    core.rect("TopMetal1", filtered - 1.0, y + size - 1.0, filtered + 1.0, y + size + 4.5)

    # mirror array under the filter capacitors
    for name, (w, l, ng, gate, drain) in TAIL_MIRROR.items():
        drawn = sum(fingers for row in TAIL_MIRROR_ROWS for part, fingers in row if part == name)
        if drawn != ng:
            raise RuntimeError(f"{name} has {ng} fingers, the mirror rows {drawn}")
    gap = 1.0

    def span(row):
        return sum(fingers * (TAIL_MIRROR[name][1] + 0.38) + 0.30 for name, fingers in row) + gap * (len(row) - 1)

    array_right = max(span(row) for row in TAIL_MIRROR_ROWS) / 2 + 0.5
    finger = max(w / ng for w, l, ng, gate, drain in TAIL_MIRROR.values())
    base = y + 1.0
    for index, row in enumerate(TAIL_MIRROR_ROWS):
        level = base + index * (finger + 3.0)
        x = -span(row) / 2
        devices = []
        for name, fingers in row:
            w, l, ng, gate, drain = TAIL_MIRROR[name]
            device = Mos(core, "sg13_lv_pmos", fingers * w / ng, l, fingers, x, level)
            device.gate, device.drain, device.bar = gate, drain, device.gate_bar()
            devices.append(device)
            x = device.right + gap
        first = devices[0]

        # gates: the first bar out to its rail, the others of its net joined to it
        core.rect("Metal1", left, first.bar[1], first.bar[2], first.bar[3])
        core.stack(rails[first.gate] - 0.3, first.bar[1], rails[first.gate] + 0.3, first.bar[3], "Metal1", "Metal3")
        joined = first
        for previous, device in zip(devices, devices[1:]):
            if device.gate != first.gate:
                jumper(core, device.bar, "Metal1", rails[device.gate])
                continue
            if previous is joined:
                core.rect("Metal1", joined.bar[2], device.bar[1], device.bar[0], device.bar[3])
            else:
                # bridge on Metal2 below the devices between
                for x, bar in ((joined.bar[2] - 1.0, joined.bar), (device.bar[0], device.bar)):
                    core.stack(x, bar[1], x + 1.0, bar[3], "Metal1", "Metal2")
                    core.rect("Metal2", x, bar[1] - 1.4, x + 1.0, bar[3])
                core.rect("Metal2", joined.bar[2] - 1.0, joined.bar[1] - 1.4, device.bar[0] + 1.0, joined.bar[1] - 0.8)
            joined = device

        # sources on one band, first drain out to its rail, the others over Metal4
        bands = first.straps("vdd", first.drain, left, first.columns[-1] + 0.105)
        for net, band in bands.items():
            core.stack(rails[net] - 0.3, band[1], rails[net] + 0.3, band[3], "Metal2", "Metal3")
        sources = [bands["vdd"]]
        for order, device in enumerate(devices[1:]):
            device_bands = device.straps("vdd", device.drain)
            sources.append(device_bands["vdd"])
            drain = device_bands[device.drain]
            # The runs alternate between the bottom and the top of the drain bands, so a row takes two.
            bottom = drain[1] if order % 2 == 0 else drain[3] - 0.8
            jumper(core, (drain[0], bottom, drain[2], bottom + 0.8), "Metal2", rails[device.drain])
        # The source band stops under the lowest drain band, which a shorter finger brings down.
        core.rect("Metal2", left, sources[0][1], sources[-1][2], min(band[3] for band in sources))

        tap = core.ntap(left, level + finger + 0.8, array_right, level + finger + 1.8)
        core.stack(rails["vdd"] - 0.3, tap[1], rails["vdd"] + 0.3, tap[3], "Metal1", "Metal3")
    core.rect("NWell", left - 0.6, base - 1.5, array_right + 0.6, level + finger + 2.4)

    # reservoir: MOS capacitors from cascode_bias to vdd
    w, l, ng, count = TAIL_RESERVOIR
    halves = 2 * count
    rows = math.ceil(halves / 2)
    base = y + size + 6.0
    pitch = w / ng + 3.0
    for row in range(rows):
        level = base + row * pitch
        devices = [Mos(core, "sg13_lv_pmos", w / 2, l, ng // 2, x, level) for x in (-49.0, 1.1)]
        bars = [device.gate_bar() for device in devices]
        core.rect("Metal1", left, bars[0][1], bars[1][2], bars[0][3])
        core.stack(rails["cascode_bias"] - 0.3, bars[0][1], rails["cascode_bias"] + 0.3, bars[0][3], "Metal1", "Metal3")
        for device in devices:
            band = device.straps("vdd", "vdd", left, devices[1].columns[-1] + 0.105)["vdd"]
        core.stack(rails["vdd"] - 0.3, band[1], rails["vdd"] + 0.3, band[3], "Metal2", "Metal3")
        if row < rows - 1:
            tap = core.ntap(left, level + w / ng + 0.8, 49.0, level + w / ng + 1.8)
            core.stack(rails["vdd"] - 0.3, tap[1], rails["vdd"] + 0.3, tap[3], "Metal1", "Metal3")
    top = base + (rows - 1) * pitch + w / ng
    tap = core.ntap(left, top + 1.0, 49.0, top + 2.0)
    core.stack(rails["vdd"] - 0.3, tap[1], rails["vdd"] + 0.3, tap[3], "Metal1", "Metal3")
    core.rect("NWell", left - 0.6, base - 1.5, 49.6, top + 2.6)

    # dummy load: diode-connected NMOS
    level = top + 8.0
    tie = core.ptap(left, level - 3.4, 20.0, level - 2.4)
    core.stack(rails["vss"] - 0.3, tie[1], rails["vss"] + 0.3, tie[3], "Metal1", "Metal3")
    w, l, ng = TAIL_DUMMY_LOAD
    devices = [Mos(core, "sg13_lv_nmos", w / 2, l, ng // 2, x, level) for x in (-36.0, -36.0 + ng // 2 * (l + 0.38) + 1.3)]
    bars = [device.gate_bar() for device in devices]
    core.rect("Metal1", left, bars[0][1], bars[1][2], bars[0][3])
    core.stack(rails["dummy_drain"] - 0.3, bars[0][1], rails["dummy_drain"] + 0.3, bars[0][3], "Metal1", "Metal3")
    for device in devices:
        bands = device.straps("vss", "dummy_drain", left, devices[1].columns[-1] + 0.105)
    for net, band in bands.items():
        core.stack(rails[net] - 0.3, band[1], rails[net] + 0.3, band[3], "Metal2", "Metal3")

    # cascode row: dummy cascode on the left, tail cascode on the tap trunk
    w, l, ng = TAIL_CASCODE
    finger = w / ng
    level = devices[0].top + 4.0
    dummy = Mos(core, "sg13_lv_pmos", w, l, ng, -22.0 - ng * (l + 0.38), level)
    cascode = Mos(core, "sg13_lv_pmos", w, l, ng, -21.0, level)
    dummy_bar, cascode_bar = dummy.gate_bar(), cascode.gate_bar()
    core.rect("Metal1", left, dummy_bar[1], dummy_bar[2], dummy_bar[3])
    core.stack(rails["dummy_gate"] - 0.3, dummy_bar[1], rails["dummy_gate"] + 0.3, dummy_bar[3], "Metal1", "Metal3")
    jumper(core, cascode_bar, "Metal1", rails["cascode_gate"])
    dummy_bands = dummy.straps("mirror_drain", "dummy_drain", left, dummy.columns[-1] + 0.105)
    cascode_bands = cascode.straps("mirror_drain", "tap")
    core.rect("Metal2", left, dummy_bands["mirror_drain"][1], cascode.columns[-1] + 0.105, dummy_bands["mirror_drain"][3])
    for net, band in dummy_bands.items():
        core.stack(rails[net] - 0.3, band[1], rails[net] + 0.3, band[3], "Metal2", "Metal3")
    band = cascode_bands["tap"]
    ends["tap"] = core.stack(-2.0, band[1], 2.0, band[3], "Metal2", "TopMetal2")[-1]
    tap = core.ntap(left, level + finger + 1.0, cascode.right + 0.5, level + finger + 2.0)
    core.stack(rails["mirror_drain"] - 0.3, tap[1], rails["mirror_drain"] + 0.3, tap[3], "Metal1", "Metal3")
    core.rect("NWell", left - 0.6, level - 1.2, cascode.right + 1.1, level + finger + 2.6)

    # small devices
    start = level + finger + 4.5
    entries = [entry[1:] for entry in TAIL_SMALL]
    column_top = draw_column(core, left, start, 1.2 * len(TAIL_RAILS) + 1.9, entries, rails)

    # tap capacitor under the trunk, vss on its bottom plate
    size = TAIL_TAP_CAP
    low = start + 1.0
    core.place("cmim", {"w": microns(size), "l": microns(size)}, -size / 2, low)
    core.stack(-2.0, low + 2.0, 2.0, low + size - 2.0, "TopMetal1", "TopMetal2")
    core.rect("Metal5", -size / 2 - 2.5, low + 20.0, -size / 2, low + 24.0)
    jumper(core, (-size / 2 - 2.5, low + 20.0, -size / 2 - 0.8, low + 24.0), "Metal5", rails["vss"])

    # kick capacitor: cascode_bias on the top plate, en_late on the bottom; the bit drivers go above it
    kick = TAIL_KICK_CAP
    x = size / 2 + 2.0
    ends["drivers"] = (size / 2, low + kick + 9.0)
    # Metal4 is free between the kick capacitor's two runs, so vbn crosses to the divider foot there.
    ends["lane"] = low + 10.0
    core.place("cmim", {"w": microns(kick), "l": microns(kick)}, x, low + 3.0)
    core.rect("TopMetal1", x + 2.0, low + 3.0 + kick - 1.0, x + 4.0, low + kick + 7.0)
    jumper(core, (x + 2.0, low + kick + 5.0, x + 4.0, low + kick + 7.0), "TopMetal1", rails["cascode_bias"])
    core.rect("Metal5", x + kick, low + 4.0, x + kick + 2.5, low + 6.0)
    jumper(core, (x + kick + 0.8, low + 4.0, x + kick + 2.5, low + 6.0), "Metal5", rails["en_late"])

    # rails, power to the spines
    for net, x in rails.items():
        core.rect("Metal3", x - 0.3, y - 6.0, x + 0.3, column_top)
    ends["vss"] = core.rect("Metal4", -SPINE[1], y - 3.0, rails["vss"] + 0.3, y - 1.5)
    core.stack(rails["vss"] - 0.3, y - 3.0, rails["vss"] + 0.3, y - 1.5, "Metal3", "Metal4")
    ends["vdd"] = core.rect("Metal4", rails["vdd"] - 0.3, y - 5.5, SPINE[1], y - 4.0)
    core.stack(rails["vdd"] - 0.3, y - 5.5, rails["vdd"] + 0.3, y - 4.0, "Metal3", "Metal4")
    for net in ("iref", "en", "vbn"):
        ends[net] = (rails[net] - 0.3, column_top - 2.0, rails[net] + 0.3, column_top)
    ends["rails"], ends["column_top"] = rails, column_top
    ends["top"] = max(column_top, low + size + 1.0)
    return ends


def draw_filter(core, y, rails, bottom):
    """Filter resistor beside the dp trunk from y upward, on the iref and filtered rails raised from bottom."""
    res_w, res_l, segments = TAIL_FILTER_R
    # The body may run under the iref and filtered rails, so it starts just inside the vss spine.
    x = -(SPINE[0] - 1.0)
    resistor = Resistor(core, res_w, res_l, segments, x, y + 2.0)
    for net in ("iref", "filtered"):
        core.rect("Metal3", rails[net] - 0.3, bottom, rails[net] + 0.3, y + 2.0)
    jumper(core, resistor.first, "Metal1", rails["iref"])
    if segments % 2:
        jumper(core, resistor.last, "Metal1", rails["filtered"])
    else:
        # An even count puts both pads at the bottom, so the filtered run drops 1.5 um below the iref run.
        pad = resistor.last
        core.stack(*pad, "Metal1", "Metal2")
        core.rect("Metal2", pad[0], pad[1] - 1.5, pad[2], pad[3])
        jumper(core, (pad[0], pad[1] - 1.5, pad[2], pad[1] - 1.2), "Metal2", rails["filtered"])
    return y + 2.0 + res_l / segments + 0.5


# ---- top level ----------------------------------------------------------------

def main():
    core = Core("shuvik_core")
    tail = draw_tail(core, 0.0)
    rails, drivers_top = draw_drivers(core, *tail["drivers"], tail["lane"], tail["rails"]["vbn"])
    band = draw_band(core, rails, max(tail["top"], drivers_top) + 2.0, tail["drivers"][1])
    filter_top = draw_filter(core, band["units"], tail["rails"], tail["column_top"])
    b2_riser = rails[2]["b"]
    varactor = draw_varactor(core, band["top"] + 4.0, max(filter_top + 2.0, band["top"] + 4.0), b2_riser)
    pair = draw_pair(core, varactor["top"] + 8.0)
    edge = pair["top"] + 7.0

    # power spines
    bottom = tail["vdd"][1]
    core.rect("Metal4", -SPINE[1], bottom, -SPINE[0], pair["vss"][3])
    core.rect("Metal4", SPINE[0], bottom, SPINE[1], pair["vss"][3])
    core.rect("Metal4", -SPINE[1], band["vss"][1], band["vss"][0], band["vss"][3])
    core.rect("Metal4", band["vdd"][2], band["vdd"][1], SPINE[1], band["vdd"][3])
    # The pair's vss runs to the left spine; a stub on the right crosses the dn trunk alike.
    for rail in (pair["left"], pair["right"]):
        core.stack(rail, pair["vss"][1], rail + 1.2, pair["vss"][3], "Metal3", "Metal4")
    core.rect("Metal4", -SPINE[1], pair["vss"][1], pair["left"] + 1.2, pair["vss"][3])
    core.rect("Metal4", pair["right"], pair["vss"][1], OUTSIDE, pair["vss"][3])

    # tank trunks and the drain straps
    for side, net in ((-1, "dp"), (1, "dn")):
        core.rect("TopMetal2", side * TRUNK[0], band["units"], side * TRUNK[1], edge)
        strap = pair[net]
        middle = (strap[1] + strap[3]) / 2
        inner, outer = side * (TRUNK[0] + 1.0), side * (TRUNK[1] - 1.0)
        core.rect("Metal3", strap[0] if side < 0 else strap[2], strap[1], outer, strap[3])
        core.stack(inner, strap[1], outer, strap[3], "Metal3", "Metal4")
        core.stack(inner, middle - 1.2, outer, middle + 1.2, "Metal4", "TopMetal2")
        core.label(net, "TopMetal2", side * (TRUNK[0] + TRUNK[1]) / 2, edge - 1.0)

    # gates fed from the middle of their straps
    for side, net in ((-1, "gn"), (1, "gp")):
        strap = pair[net]
        x = side * 7.0
        core.stack(x - 0.3, strap[1], x + 0.3, strap[3], "Metal3", "Metal4")
        core.rect("Metal4", x - 0.3, strap[1], x + 0.3, pair["top"] + 3.0)
        core.stack(x - 1.0, pair["top"] + 1.0, x + 1.0, pair["top"] + 3.0, "Metal4", "TopMetal2")
        core.rect("TopMetal2", x - 2.0, pair["top"] + 1.0, x + 2.0, edge)
        core.label(net, "TopMetal2", x, edge - 1.0)

    # b2 reaches the varactor segment
    if VARACTOR_SWITCHED:
        core.rect("Metal3", b2_riser - 0.3, band["b2"][1], b2_riser + 0.3, varactor["b2"][3])

    # tap trunk from the cascode through the tap capacitor to the edge
    core.rect("TopMetal2", -2.0, tail["tap"][1], 2.0, edge)
    core.label("tap", "TopMetal2", 0.0, edge - 1.0)

    # remaining ports
    for net in ("iref", "en", "vbn"):
        core.label(net, "Metal3", (tail[net][0] + tail[net][2]) / 2, tail[net][1] + 0.5)
    for net in ("b0", "b1", "b2"):
        core.label(net, "Metal3", (band[net][0] + band[net][2]) / 2, band[net][1] + 0.5)
    core.label("vtune", "Metal3", 0.0, varactor["vtune"][3] - 0.3)
    core.label("vss", "Metal4", -(SPINE[0] + SPINE[1]) / 2, bottom + 0.5)
    core.label("vdd", "Metal4", (SPINE[0] + SPINE[1]) / 2, bottom + 0.5)
    core.layout.write(globals().get("out") or "build/gds/shuvik_core.gds")


main()
