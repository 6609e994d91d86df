# ============================================================================
# transformer.py    segment-method transformer inductances and capacitances
# ============================================================================
import argparse
import math
import os
import shlex
import sys
from dataclasses import dataclass

import numpy as np

EPSILON_0 = 8.854e-18           # F/um
NH_PER_UM = 2e-4                # mu_0 / 2 pi in nH/um
SELF_GMD_RATIO = 0.2235         # GMD of a rectangle to its own (w + t)
ITF_RELATIVE = "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"
STYLES = ("symmetric", "stacked")
MAX_TURNS = 4
NODES = ("p1", "pct", "p2", "s1", "sct", "s2")
HALVES = ("p1", "p2", "s1", "s2")


class TransformerError(Exception):
    pass


# ---- kit layer stack -------------------------------------------------------------

@dataclass(frozen=True)
class Layer:
    name: str
    thickness: float            # um
    bottom: float               # um above the substrate
    sheet_resistance: float     # ohm per square
    permittivity: float = 1.0   # relative, around the conductor

    @property
    def top(self):
        return self.bottom + self.thickness

    @property
    def centre(self):
        return self.bottom + 0.5 * self.thickness


def spanned(dielectrics, bottom, top):
    """Thickness of each dielectric between two heights, with its permittivity."""
    return [(max(0.0, min(top, high) - max(bottom, low)), relative)
            for _, low, high, relative in dielectrics]


@dataclass(frozen=True)
class Stack:
    path: str
    layers: dict
    dielectrics: tuple          # (name, bottom, top, relative permittivity), bottom first

    def layer(self, name):
        if name not in self.layers:
            known = ", ".join(sorted(self.layers))
            raise TransformerError(f"layer {name} is not a conductor in {self.path} "
                                   f"(conductors: {known})")
        return self.layers[name]

    def permittivity(self, bottom, top):
        """Series permittivity between two heights: er = (z1 - z0) / sum(t_i / er_i)."""
        pieces = [(thickness, relative) for thickness, relative
                  in spanned(self.dielectrics, bottom, top) if thickness > 0]
        if top <= bottom or sum(t for t, _ in pieces) < 0.999 * (top - bottom):
            raise TransformerError(f"the dielectrics of {self.path} do not span "
                                   f"{bottom:g} to {top:g} um")
        return (top - bottom) / sum(t / relative for t, relative in pieces)


def side_permittivity(dielectrics, bottom, top):
    """Thickness-weighted permittivity beside a conductor: er = sum(t_i er_i) / t."""
    return sum(t * relative for t, relative in spanned(dielectrics, bottom, top)) / (top - bottom)


def itf_fields(line):
    """KIND name {KEY=value ...} of one ITF line, or None for anything else."""
    if "{" not in line or "}" not in line:
        return None
    head, body = line.split("{", 1)
    words = head.split()
    if len(words) != 2:
        return None
    fields = {}
    for item in body.split("}", 1)[0].split():
        if "=" not in item:
            raise TransformerError(f"unparsed ITF field {item!r} in line: {line.strip()}")
        key, value = item.split("=", 1)
        fields[key.upper()] = value
    return words[0].upper(), words[1], fields


def read_itf(path):
    """Layer heights from an ITF stack, listed top first.

    Dielectric thicknesses add up from the substrate. A conductor sits on the
    top of the dielectrics listed below it and is embedded in those above.
    """
    if not os.path.isfile(path):
        raise TransformerError(f"no ITF file at {path}")
    entries = []
    with open(path) as itf:
        for line in itf:
            stripped = line.split("$", 1)[0].strip()
            if not stripped or stripped.upper().startswith(("TECHNOLOGY", "VIA")):
                continue
            parsed = itf_fields(stripped)
            if parsed is None:
                raise TransformerError(f"unparsed ITF line in {path}: {stripped}")
            if parsed[0] in ("DIELECTRIC", "CONDUCTOR"):
                entries.append(parsed)
    if not any(kind == "CONDUCTOR" for kind, _, _ in entries):
        raise TransformerError(f"no conductors in {path}")

    try:
        height = 0.0
        dielectrics = []
        conductors = []
        for kind, name, fields in reversed(entries):
            thickness = float(fields["THICKNESS"])
            if kind == "DIELECTRIC":
                dielectrics.append((name, height, height + thickness, float(fields["ER"])))
                height += thickness
            else:
                conductors.append((name, height, thickness, float(fields.get("RPSQ", "nan"))))
    except (KeyError, ValueError) as error:
        raise TransformerError(f"bad ITF entry in {path}: {error}") from None

    layers = {name: Layer(name, thickness, bottom, sheet,
                          side_permittivity(dielectrics, bottom, bottom + thickness))
              for name, bottom, thickness, sheet in conductors}
    return Stack(path, layers, tuple(dielectrics))


def default_itf():
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), ITF_RELATIVE)


# ---- winding geometry ------------------------------------------------------------
# Every turn is a closed square ring. A winding runs through its rings by
# half-rings, crossing between rings at the top and bottom centre lines, so both
# of its terminals sit at the bottom and its centre tap falls on the innermost
# ring. The crossovers and port leads are short and are left out.

@dataclass(frozen=True)
class Segment:
    winding: str                # "p" or "s"
    start: tuple                # (x, y) um, on the centre line
    end: tuple
    layer: Layer
    width: float
    position: tuple             # (u0, u1) fraction of the winding length, 0 at terminal 1

    @property
    def axis(self):
        return 0 if self.start[1] == self.end[1] else 1

    @property
    def length(self):
        return abs(self.end[0] - self.start[0]) + abs(self.end[1] - self.start[1])

    @property
    def direction(self):
        return 1.0 if self.end[self.axis] > self.start[self.axis] else -1.0

    @property
    def span(self):
        return tuple(sorted((self.start[self.axis], self.end[self.axis])))

    @property
    def offset(self):
        return self.start[1 - self.axis]

    @property
    def half(self):
        return f"{self.winding}{1 if self.position[1] <= 0.5 + 1e-12 else 2}"

    def fraction(self, coordinate):
        """Winding fraction at a point along the segment."""
        along = (coordinate - self.start[self.axis]) / (self.end[self.axis] - self.start[self.axis])
        return self.position[0] + along * (self.position[1] - self.position[0])


def half_ring(half_side, side):
    """Corner points of a clockwise half-ring from one centre line to the other."""
    a = half_side
    if side == "left":
        return [(0.0, -a), (-a, -a), (-a, a), (0.0, a)]
    return [(0.0, a), (a, a), (a, -a), (0.0, -a)]


def winding_route(ring_count):
    """Ring and side of each half-ring: inward on alternate sides, back out on the others."""
    inward = [(ring, "left" if ring % 2 == 0 else "right") for ring in range(ring_count)]
    outward = [(ring, "right" if side == "left" else "left") for ring, side in reversed(inward)]
    return inward + outward


def winding_segments(winding, half_sides, layer, width):
    """Segments of one winding, split at its centre tap."""
    pieces = []
    for ring, side in winding_route(len(half_sides)):
        corners = half_ring(half_sides[ring], side)
        pieces += list(zip(corners[:-1], corners[1:]))

    lengths = [abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in pieces]
    total = sum(lengths)
    segments = []
    done = 0.0
    for (start, end), length in zip(pieces, lengths):
        u0, u1 = done / total, (done + length) / total
        done += length
        if u0 < 0.5 < u1:
            along = (0.5 - u0) / (u1 - u0)
            middle = tuple(a + along * (b - a) for a, b in zip(start, end))
            segments.append(Segment(winding, start, middle, layer, width, (u0, 0.5)))
            segments.append(Segment(winding, middle, end, layer, width, (0.5, u1)))
        else:
            segments.append(Segment(winding, start, end, layer, width, (u0, u1)))
    return segments


def ring_order(primary_turns, secondary_turns):
    """Interleaved ring owners, outside in: the larger winding starts and keeps the extra rings."""
    larger, smaller = ("p", "s") if primary_turns >= secondary_turns else ("s", "p")
    counts = {"p": primary_turns, "s": secondary_turns}
    order = []
    while counts[larger] or counts[smaller]:
        for owner in (larger, smaller):
            if counts[owner]:
                order.append(owner)
                counts[owner] -= 1
    return "".join(order)


@dataclass(frozen=True)
class Geometry:
    style: str
    outer: float                # um, outer edge to outer edge
    width: float
    spacing: float
    primary_turns: int
    secondary_turns: int
    primary_layer: Layer
    secondary_layer: Layer
    order: str = ""             # symmetric ring owners, outside in ("spsps")

    def check(self):
        if self.style not in STYLES:
            raise TransformerError(f"style {self.style} is not one of {', '.join(STYLES)}")
        for turns in (self.primary_turns, self.secondary_turns):
            if not 1 <= turns <= MAX_TURNS:
                raise TransformerError(f"{turns} turns: a winding takes 1 to {MAX_TURNS} turns")
        if self.width <= 0 or self.spacing <= 0:
            raise TransformerError("width and spacing must be positive")
        if self.style == "symmetric":
            if self.primary_layer != self.secondary_layer:
                raise TransformerError("the symmetric style has both windings on one layer")
            rings = "p" * self.primary_turns + "s" * self.secondary_turns
            if sorted(self.owners()) != sorted(rings):
                raise TransformerError(f"ring order {self.owners()} does not hold "
                                       f"{self.primary_turns} primary and {self.secondary_turns} "
                                       "secondary rings")
        elif self.primary_layer.bottom <= self.secondary_layer.top:
            raise TransformerError("the stacked style puts the primary on a layer above the "
                                   "secondary")
        if self.inner() <= self.width:
            raise TransformerError(f"outer dimension {self.outer} um leaves no opening inside "
                                   "the innermost ring")

    def owners(self):
        return (self.order or ring_order(self.primary_turns, self.secondary_turns)).lower()

    def half_side(self, ring):
        return 0.5 * self.outer - 0.5 * self.width - ring * (self.width + self.spacing)

    def inner(self):
        """Inner opening, edge to edge."""
        rings = (self.primary_turns + self.secondary_turns if self.style == "symmetric"
                 else max(self.primary_turns, self.secondary_turns))
        return 2 * self.half_side(rings - 1) - self.width

    def segments(self):
        self.check()
        if self.style == "symmetric":
            owners = self.owners()
            primary = [self.half_side(r) for r, owner in enumerate(owners) if owner == "p"]
            secondary = [self.half_side(r) for r, owner in enumerate(owners) if owner == "s"]
        else:
            primary = [self.half_side(r) for r in range(self.primary_turns)]
            secondary = [self.half_side(r) for r in range(self.secondary_turns)]
        return (winding_segments("p", primary, self.primary_layer, self.width)
                + winding_segments("s", secondary, self.secondary_layer, self.width))


# ---- segment inductances ---------------------------------------------------------

def bar_self_inductance(length, width, thickness):
    """L0 = 0.0002 l [ln(2l/(w+t)) + 0.50049 + (w+t)/(3l)], nH with um."""
    # Greenhouse, Design of Planar Rectangular Microelectronic Inductors, self-inductance of a bar
    # (Monolithic RF Transformers on CMOS Technologies, section 2.4, equation 17)
    ratio = (width + thickness) / length
    return NH_PER_UM * length * (math.log(2.0 / ratio) + 0.50049 + ratio / 3.0)


def filament_mutual(length, gmd):
    """M = 0.0002 l [ln(l/GMD + sqrt(1 + (l/GMD)^2)) - sqrt(1 + (GMD/l)^2) + GMD/l], nH with um."""
    # Greenhouse, mutual inductance parameter of two equal parallel filaments.
    # The dissertation's section 2.4, equations 20 and 21, prints l/GMD under the
    # second root, which drives M negative for any long segment; GMD/l is used here.
    length = np.asarray(length, dtype=float)
    ratio = np.divide(gmd, length, out=np.full_like(length, np.inf), where=length > 0)
    with np.errstate(invalid="ignore", divide="ignore"):
        parameter = np.arcsinh(1.0 / ratio) - np.sqrt(1.0 + ratio ** 2) + ratio
    return np.where(length > 0, NH_PER_UM * length * parameter, 0.0)


def offset_mutual(span_a, span_b, gmd):
    """2 M = M(|a1 - b0|) + M(|b1 - a0|) - M(|a1 - b1|) - M(|a0 - b0|) over spans a and b."""
    # Greenhouse, mutual inductance of parallel segments that do not face each other fully;
    # every term is the equal-length filament formula at the same GMD
    (a0, a1), (b0, b1) = span_a, span_b
    far = filament_mutual(np.abs(a1 - b0), gmd) + filament_mutual(np.abs(b1 - a0), gmd)
    near = filament_mutual(np.abs(a1 - b1), gmd) + filament_mutual(np.abs(a0 - b0), gmd)
    return 0.5 * (far - near)


def coplanar_gmd(distance, width):
    """ln GMD = ln d - (w/d)^2/12 - (w/d)^4/60 - (w/d)^6/168 - (w/d)^8/360 - (w/d)^10/660."""
    # Greenhouse, geometric mean distance of two equal strips side by side
    ratio = (width / distance) ** 2
    series = ratio / 12 + ratio ** 2 / 60 + ratio ** 3 / 168 + ratio ** 4 / 360 + ratio ** 5 / 660
    return distance * math.exp(-series)


GAUSS_POINTS, GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(8)


def rectangle_gmd(lateral, width, layer_a, layer_b):
    """ln GMD = (1/(A1 A2)) integral of ln r over both cross-sections, by Gauss-Legendre."""
    # Geometric mean distance by its definition, for traces on two layers, which the
    # coplanar series does not cover
    def nodes(centre, size):
        return centre + 0.5 * size * GAUSS_POINTS, 0.5 * GAUSS_WEIGHTS

    x1, wx1 = nodes(0.0, width)
    z1, wz1 = nodes(layer_a.centre, layer_a.thickness)
    x2, wx2 = nodes(lateral, width)
    z2, wz2 = nodes(layer_b.centre, layer_b.thickness)
    dx = x1[:, None, None, None] - x2[None, None, :, None]
    dz = z1[None, :, None, None] - z2[None, None, None, :]
    weights = (wx1[:, None, None, None] * wz1[None, :, None, None]
               * wx2[None, None, :, None] * wz2[None, None, None, :])
    return math.exp(float(np.sum(weights * 0.5 * np.log(dx ** 2 + dz ** 2))))


def pair_gmd(first, second, cache):
    """GMD of two parallel segments' cross-sections."""
    lateral = abs(first.offset - second.offset)
    if first.layer == second.layer:
        if lateral < 1e-9:
            # Collinear pieces of one side: the section's own GMD, which cancels in the
            # offset combination as long as the pieces do not overlap
            return SELF_GMD_RATIO * (first.width + first.layer.thickness)
        return coplanar_gmd(lateral, first.width)
    key = (round(lateral, 6), first.layer.name, second.layer.name, first.width)
    if key not in cache:
        cache[key] = rectangle_gmd(lateral, first.width, first.layer, second.layer)
    return cache[key]


def segment_matrix(segments):
    """Signed segment inductances: L0 on the diagonal, +-M between parallel segments."""
    count = len(segments)
    matrix = np.zeros((count, count))
    cache = {}
    for i, first in enumerate(segments):
        matrix[i, i] = bar_self_inductance(first.length, first.width, first.layer.thickness)
        for j in range(i + 1, count):
            second = segments[j]
            if first.axis != second.axis:
                continue
            if (first.layer == second.layer and abs(first.offset - second.offset) < 1e-9
                    and overlap(first.span, second.span) > 1e-9):
                raise TransformerError("two segments overlap on one layer")
            mutual = offset_mutual(first.span, second.span, pair_gmd(first, second, cache))
            # Greenhouse, sign by current direction: same direction adds, opposite subtracts
            matrix[i, j] = matrix[j, i] = first.direction * second.direction * float(mutual)
    return matrix


def half_matrix(segments, matrix):
    """L_gh = sum over segments i in half g and j in half h of L_ij."""
    selector = np.array([[segment.half == half for segment in segments] for half in HALVES], float)
    return selector @ matrix @ selector.T


# ---- transformer figures ---------------------------------------------------------

def winding_figures(halves):
    """Lp = L11 + L22 + 2 L12 per winding, M the cross sum, k = M / sqrt(Lp Ls)."""
    # Monolithic RF Transformers on CMOS Technologies, section 2.3.2, equations 4 and 8
    lp = halves[0, 0] + halves[1, 1] + 2 * halves[0, 1]
    ls = halves[2, 2] + halves[3, 3] + 2 * halves[2, 3]
    mutual = halves[0:2, 2:4].sum()
    return lp, ls, mutual, mutual / math.sqrt(lp * ls)


def coupling(halves, first, second):
    """k_gh = L_gh / sqrt(L_gg L_hh)."""
    i, j = HALVES.index(first), HALVES.index(second)
    return halves[i, j] / math.sqrt(halves[i, i] * halves[j, j])


def series_resistance(inductance_nh, frequency, quality):
    """R = 2 pi f L / Q."""
    # Monolithic RF Transformers on CMOS Technologies, section 2.6, equation 22
    return 2 * math.pi * frequency * inductance_nh * 1e-9 / quality


def dc_resistance(segments, half):
    """R = Rsheet l / w over the half's segments."""
    return sum(segment.layer.sheet_resistance * segment.length / segment.width
               for segment in segments if segment.half == half)


# ---- capacitances ----------------------------------------------------------------
# A distributed capacitance is lumped by its energy. The voltage along a half
# runs linearly from its terminal to its centre tap, so a point at winding
# fraction u has fixed weights on the two nodes, and a piece between points a
# and b adds c (w_a - w_b)(w_a - w_b)^T to the node capacitance matrix.

def node_weights(winding, fraction):
    """Terminal 1, centre tap and terminal 2 shares of the voltage at winding fraction u."""
    return {f"{winding}1": max(0.0, 1 - 2 * fraction), f"{winding}ct": 1 - abs(1 - 2 * fraction),
            f"{winding}2": max(0.0, 2 * fraction - 1)}


def weight_vector(segment, coordinate):
    """Node weights over NODES of a point along a segment."""
    vector = np.zeros(len(NODES))
    for node, weight in node_weights(segment.winding, segment.fraction(coordinate)).items():
        vector[NODES.index(node)] = weight
    return vector


def tap_crossing(segment):
    """Coordinate at which a segment passes its centre tap, or None."""
    u0, u1 = segment.position
    if (u0 - 0.5) * (u1 - 0.5) >= 0:
        return None
    a, b = segment.start[segment.axis], segment.end[segment.axis]
    return a + (0.5 - u0) / (u1 - u0) * (b - a)


def spread_matrix(capacitance, span, first, second=None):
    """C = sum over pieces of c (w_a - w_b)(w_a - w_b)^T for a piece spread evenly over a span.

    The weights are linear in the coordinate within one half, so the integrand
    is quadratic there and Simpson's rule is exact. The span is cut where
    either segment passes its centre tap. With no second segment the piece
    runs to ground.
    """
    def difference(coordinate):
        vector = weight_vector(first, coordinate)
        return vector - weight_vector(second, coordinate) if second is not None else vector

    low, high = span
    if high - low <= 0:
        vector = difference(low)
        return capacitance * np.outer(vector, vector)

    matrix = np.zeros((len(NODES), len(NODES)))
    crossings = [tap_crossing(segment) for segment in (first, second) if segment is not None]
    cuts = sorted({low, high} | {x for x in crossings if x is not None and low < x < high})
    for start, end in zip(cuts[:-1], cuts[1:]):
        share = capacitance * (end - start) / (high - low)
        for coordinate, simpson in ((start, 1 / 6), (0.5 * (start + end), 4 / 6), (end, 1 / 6)):
            vector = difference(coordinate)
            matrix += share * simpson * np.outer(vector, vector)
    return matrix


def overlap(span_a, span_b):
    """Common length of two intervals."""
    return max(0.0, min(span_a[1], span_b[1]) - max(span_a[0], span_b[0]))


def lateral_overlap(first, second):
    """Common width of two parallel traces seen from above."""
    edges_a = (first.offset - 0.5 * first.width, first.offset + 0.5 * first.width)
    edges_b = (second.offset - 0.5 * second.width, second.offset + 0.5 * second.width)
    return overlap(edges_a, edges_b)


def plate_capacitance(permittivity, area, gap):
    """C = e0 er A / g, fF with um."""
    return EPSILON_0 * permittivity * area / gap * 1e15


def edge_fringe(permittivity, thickness, height, length):
    """C = e0 er 1.40 (t/h)^0.222 l for one free edge of a line over a plane, fF with um."""
    # Sakurai and Tamaru, Simple Formulas for Two- and Three-Dimensional Capacitances,
    # IEEE Trans. Electron Devices, 1983, single line over a plane: C/e = 1.15 (w/h) + 2.80 (t/h)^0.222, the second term
    # being the fringe of both edges
    return EPSILON_0 * permittivity * 1.40 * (thickness / height) ** 0.222 * length * 1e15


def substrate_pieces(segments, stack):
    """C = e0 er (w l - shadowed area) / h + free-edge fringe, each segment to ground.

    A piece is (fF, span, segment, None), spread evenly over the span.
    """
    pieces = []
    for first in segments:
        height = first.layer.bottom
        permittivity = stack.permittivity(0.0, height)
        shadow = 0.0
        covered = [0.0, 0.0]
        for second in segments:
            if second is first or second.axis != first.axis:
                continue
            along = overlap(first.span, second.span)
            if along == 0:
                continue
            lower = second.layer.top <= first.layer.bottom
            under = lateral_overlap(first, second) if lower else 0.0
            shadow += under * along
            gap = abs(second.offset - first.offset) - 0.5 * (first.width + second.width)
            side = 1 if second.offset > first.offset else 0

            # A trace right under an edge, or a neighbour closer than the height, takes its fringe
            if under >= first.width - 1e-9:
                covered = [max(covered[0], along), max(covered[1], along)]
            elif under > 0 or (second.layer == first.layer and 0 < gap < height):
                covered[side] = max(covered[side], along)
        area = max(0.0, first.width * first.length - shadow)
        capacitance = plate_capacitance(permittivity, area, height)
        for side in (0, 1):
            free = max(0.0, first.length - covered[side])
            capacitance += edge_fringe(permittivity, first.layer.thickness, height, free)
        pieces.append((capacitance, first.span, first, None))
    return pieces


def coupling_pieces(segments, stack):
    """Sidewalls of neighbours on one layer and overlaps between layers.

    A piece is (fF, common span, first segment, second segment), spread evenly over the span.
    """
    pieces = []
    for i, first in enumerate(segments):
        for second in segments[i + 1:]:
            if second.axis != first.axis:
                continue
            along = overlap(first.span, second.span)
            if along == 0:
                continue
            span = (max(first.span[0], second.span[0]), min(first.span[1], second.span[1]))
            if first.layer == second.layer:
                gap = abs(second.offset - first.offset) - 0.5 * (first.width + second.width)
                if gap <= 0 or not nearest(first, second, segments):
                    continue
                capacitance = plate_capacitance(first.layer.permittivity,
                                                first.layer.thickness * along, gap)
            else:
                width = lateral_overlap(first, second)
                if width == 0:
                    continue
                lower, upper = sorted((first.layer, second.layer), key=lambda layer: layer.bottom)
                gap = upper.bottom - lower.top
                capacitance = plate_capacitance(stack.permittivity(lower.top, upper.bottom),
                                                width * along, gap)
            pieces.append((capacitance, span, first, second))
    return pieces


def nearest(first, second, segments):
    """True when no trace on the layer runs between two parallel segments."""
    low, high = sorted((first.offset, second.offset))
    span = (max(first.span[0], second.span[0]), min(first.span[1], second.span[1]))
    return not any(other.layer == first.layer and other.axis == first.axis
                   and low < other.offset < high and overlap(other.span, span) > 0
                   for other in segments)


# Branch capacitors of the subcircuit, by section: every node to ground and every node pair
BRANCHES = {
    "to ground": {
        "cp1": ("p1", "0"), "cp2": ("p2", "0"), "cpct": ("pct", "0"),
        "cs1": ("s1", "0"), "cs2": ("s2", "0"), "csct": ("sct", "0"),
    },
    "within a winding": {
        "cpp": ("p1", "p2"), "cp1t": ("p1", "pct"), "cp2t": ("p2", "pct"),
        "css": ("s1", "s2"), "cs1t": ("s1", "sct"), "cs2t": ("s2", "sct"),
    },
    "primary to secondary": {
        "cps11": ("p1", "s1"), "cps22": ("p2", "s2"), "cps12": ("p1", "s2"),
        "cps21": ("p2", "s1"), "cps1t": ("p1", "sct"), "cps2t": ("p2", "sct"),
        "cpst1": ("pct", "s1"), "cpst2": ("pct", "s2"), "cpstt": ("pct", "sct"),
    },
}


@dataclass(frozen=True)
class Capacitances:
    elements: dict              # element name to (node, node, fF)
    substrate: dict             # winding to total fF
    matrix: np.ndarray          # fF, node capacitance matrix in NODES order


def branch_elements(matrix):
    """Branches of a node capacitance matrix: -C_ij between nodes, the row sum to ground."""
    elements = {}
    for section in BRANCHES.values():
        for name, (first, second) in section.items():
            i = NODES.index(first)
            value = matrix[i].sum() if second == "0" else -matrix[i, NODES.index(second)]
            elements[name] = (first, second, float(value))
    return elements


def lump_pieces(pieces):
    """Node capacitance matrix of (fF, span, first, second) pieces, summed by energy."""
    matrix = np.zeros((len(NODES), len(NODES)))
    for piece in pieces:
        matrix += spread_matrix(*piece)
    return matrix


def lump_capacitances(segments, stack):
    """Substrate and coupling pieces onto the subcircuit's branch capacitors."""
    substrate = substrate_pieces(segments, stack)
    matrix = lump_pieces(substrate + coupling_pieces(segments, stack))
    totals = {winding: sum(piece[0] for piece in substrate if piece[2].winding == winding)
              for winding in "ps"}
    return Capacitances(branch_elements(matrix), totals, matrix)


def differential_load(elements, ratio):
    """C = sum C_ij (V_i - V_j)^2 over the elements, for p1, p2 at +-1/2 and s1, s2 at +-ratio/2.

    elements maps a name to (node, node, value), with nodes among NODES and "0".
    """
    # Energy-equivalent capacitance across the primary with both taps at ground and the
    # secondary swinging in phase with the primary by the given voltage ratio
    volts = {"p1": 0.5, "p2": -0.5, "pct": 0.0, "s1": 0.5 * ratio, "s2": -0.5 * ratio,
             "sct": 0.0, "0": 0.0}
    return sum(value * (volts[first] - volts[second]) ** 2
               for first, second, value in elements.values())


# ---- whole transformer -----------------------------------------------------------

@dataclass(frozen=True)
class Result:
    geometry: Geometry
    halves: np.ndarray          # nH, rows and columns in HALVES order
    lp: float
    ls: float
    mutual: float
    k: float
    resistance: dict            # half to ohm, for the quality factor
    dc_resistance: dict         # half to ohm
    lengths: dict               # winding to um
    capacitances: Capacitances


def analyse(geometry, stack, frequency=4e9, quality=10.0):
    """Half-winding matrix, whole-winding figures, resistances and capacitances."""
    segments = geometry.segments()
    halves = half_matrix(segments, segment_matrix(segments))
    if np.min(np.linalg.eigvalsh(halves)) <= 0:
        raise TransformerError("half-winding inductance matrix is not positive definite")
    lp, ls, mutual, k = winding_figures(halves)

    # Whole-winding Q, split equally between the halves
    resistance = {}
    for half in HALVES:
        whole = lp if half.startswith("p") else ls
        resistance[half] = 0.5 * series_resistance(whole, frequency, quality)

    return Result(
        geometry, halves, lp, ls, mutual, k, resistance,
        {half: dc_resistance(segments, half) for half in HALVES},
        {winding: sum(s.length for s in segments if s.winding == winding) for winding in "ps"},
        lump_capacitances(segments, stack))


# ---- subcircuit ------------------------------------------------------------------

def rule(title):
    return f"* ---- {title} " + "-" * (70 - len(title))


def element(name, first, second, value):
    return f"{name:<6}{first:<5}{second:<6}{value}"


def subcircuit(result, command, frequency, quality, ratio):
    g = result.geometry
    halves = result.halves
    c = result.capacitances.elements
    kpp = coupling(halves, "p1", "p2")
    kss = coupling(halves, "s1", "s2")
    layers = (g.primary_layer.name if g.style == "symmetric"
              else f"{g.primary_layer.name} over {g.secondary_layer.name}")
    ruler = "* " + "=" * 76
    lines = [
        f"* written by shuvik.transformer with: {command}",
        ruler,
        "* shuvik_xfmr.spice    lumped centre-tapped transformer, four half-windings",
        ruler,
        f"* {g.style.capitalize()} windings of {g.primary_turns} and {g.secondary_turns} turns on "
        f"{layers}, outer {g.outer:g} um,",
        f"* width {g.width:g} um, spacing {g.spacing:g} um, by the Greenhouse segment method.",
        f"* Whole windings: Lp {result.lp:.3f} nH, Ls {result.ls:.3f} nH, "
        f"M {result.mutual:.3f} nH, k {result.k:.3f}.",
        f"* Resistances give Q {quality:g} at {frequency / 1e9:g} GHz on each whole winding.",
        "* Capacitances are lumped by energy, with the voltage linear along each half,",
        "* so some branches are negative. Across the primary, with the taps grounded and",
        f"* the secondary at {ratio:g} times the primary's voltage, they load "
        f"{differential_load(c, ratio):.1f} fF.",
        "* Dots: p1 and s1 move together.",
        "",
        ".subckt shuvik_xfmr p1 p2 pct s1 s2 sct",
        "",
        rule("primary halves"),
        element("lp1", "p1", "np1", f"{halves[0, 0]:.4f}n"),
        element("rp1", "np1", "pct", f"{result.resistance['p1']:.3f}"),
        element("lp2", "pct", "np2", f"{halves[1, 1]:.4f}n"),
        element("rp2", "np2", "p2", f"{result.resistance['p2']:.3f}"),
        "",
        rule("secondary halves"),
        element("ls1", "s1", "ns1", f"{halves[2, 2]:.4f}n"),
        element("rs1", "ns1", "sct", f"{result.resistance['s1']:.3f}"),
        element("ls2", "sct", "ns2", f"{halves[3, 3]:.4f}n"),
        element("rs2", "ns2", "s2", f"{result.resistance['s2']:.3f}"),
        "",
        rule("couplings"),
        element("kpp", "lp1", "lp2", f"{kpp:.4f}"),
        element("kss", "ls1", "ls2", f"{kss:.4f}"),
        element("kp1s1", "lp1", "ls1", f"{coupling(halves, 'p1', 's1'):.4f}"),
        element("kp2s2", "lp2", "ls2", f"{coupling(halves, 'p2', 's2'):.4f}"),
        element("kp1s2", "lp1", "ls2", f"{coupling(halves, 'p1', 's2'):.4f}"),
        element("kp2s1", "lp2", "ls1", f"{coupling(halves, 'p2', 's1'):.4f}"),
    ]
    for title, section in BRANCHES.items():
        lines += ["", rule(title)]
        for name in section:
            first, second, value = c[name]
            # a value that rounds to zero is written unsigned
            value = 0.0 if abs(value) < 5e-4 else value
            lines.append(element(name, first, second, f"{value:.3f}f"))
    lines.append(".ends shuvik_xfmr")
    return "\n".join(lines) + "\n"


def summary(result, ratio):
    halves = result.halves
    c = result.capacitances
    rows = [
        ("Lp, Ls, M (nH)", f"{result.lp:.4f}  {result.ls:.4f}  {result.mutual:.4f}"),
        ("k", f"{result.k:.4f}"),
        ("half L p1 p2 s1 s2 (nH)", "  ".join(f"{halves[i, i]:.4f}" for i in range(4))),
        ("kpp, kss", f"{coupling(halves, 'p1', 'p2'):.4f}  {coupling(halves, 's1', 's2'):.4f}"),
        ("k same side p1s1 p2s2", f"{coupling(halves, 'p1', 's1'):.4f}  "
                                  f"{coupling(halves, 'p2', 's2'):.4f}"),
        ("k opposite p1s2 p2s1", f"{coupling(halves, 'p1', 's2'):.4f}  "
                                 f"{coupling(halves, 'p2', 's1'):.4f}"),
        ("R for Q, half (ohm)", "  ".join(f"{result.resistance[h]:.3f}" for h in HALVES)),
        ("R dc, half (ohm)", "  ".join(f"{result.dc_resistance[h]:.3f}" for h in HALVES)),
        ("trace p, s (um)", f"{result.lengths['p']:.0f}  {result.lengths['s']:.0f}"),
        ("substrate p, s (fF)", f"{c.substrate['p']:.2f}  {c.substrate['s']:.2f}"),
    ]
    rows += [(f"{name} {first}-{second} (fF)", f"{value:.2f}")
             for name, (first, second, value) in c.elements.items()]
    load = differential_load(c.elements, ratio)
    rows.append((f"differential at s/p {ratio:g} (fF)", f"{load:.1f}"))
    width = max(len(name) for name, _ in rows)
    return "\n".join(f"{name:<{width}}  {value}" for name, value in rows)


# ---- command line ----------------------------------------------------------------

def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m shuvik.transformer",
                                     description="square transformer by the segment method")
    parser.add_argument("--style", choices=STYLES, required=True)
    parser.add_argument("--outer", type=float, required=True, help="outer dimension, um")
    parser.add_argument("--width", type=float, required=True, help="trace width, um")
    parser.add_argument("--spacing", type=float, required=True, help="trace spacing, um")
    parser.add_argument("--turns", type=int, nargs=2, required=True,
                        metavar=("PRIMARY", "SECONDARY"))
    parser.add_argument("--layers", nargs="+", required=True,
                        help="one kit layer (symmetric) or primary and secondary layers (stacked)")
    parser.add_argument("--order", default="", help="symmetric ring owners outside in, e.g. spsps")
    parser.add_argument("--itf", default=None, help="kit ITF stack, default under $PDK_ROOT")
    parser.add_argument("--frequency", type=float, default=4e9, help="Hz")
    parser.add_argument("--quality", type=float, default=10.0)
    parser.add_argument("--ratio", type=float, default=1.3,
                        help="secondary to primary voltage for the differential load")
    parser.add_argument("--out", default=None, help="subcircuit to write")
    return parser.parse_args(argv)


def geometry_and_stack(arguments):
    """The geometry named on a command line, with the kit's layer stack."""
    stack = read_itf(arguments.itf or default_itf())
    layers = [stack.layer(name) for name in arguments.layers]
    wanted = 1 if arguments.style == "symmetric" else 2
    if len(layers) != wanted:
        raise TransformerError(f"the {arguments.style} style takes {wanted} layer name(s)")
    geometry = Geometry(arguments.style, arguments.outer, arguments.width, arguments.spacing,
                        arguments.turns[0], arguments.turns[1], layers[0], layers[-1],
                        arguments.order)
    return geometry, stack


def build(arguments):
    geometry, stack = geometry_and_stack(arguments)
    return analyse(geometry, stack, arguments.frequency, arguments.quality)


def main(argv):
    arguments = parse(argv[1:])
    try:
        result = build(arguments)
    except TransformerError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(summary(result, arguments.ratio))
    if arguments.out:
        command = "python3 -m shuvik.transformer " + shlex.join(argv[1:])
        os.makedirs(os.path.dirname(os.path.abspath(arguments.out)), exist_ok=True)
        with open(arguments.out, "w") as deck:
            deck.write(subcircuit(result, command, arguments.frequency, arguments.quality,
                                  arguments.ratio))
        print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
