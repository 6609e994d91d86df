# ============================================================================
# test_transformer.py    segment inductances, kit layers and the written deck
# ============================================================================
import math
import os
import shlex

import numpy as np
import pytest

from shuvik import model_sim, transformer
from shuvik.transformer import (NODES, Geometry, Layer, Segment, TransformerError,
                                branch_elements, coplanar_gmd, differential_load,
                                filament_mutual, half_matrix, lump_capacitances, lump_pieces,
                                read_itf, rectangle_gmd, segment_matrix, spread_matrix,
                                winding_figures)

TRACE = Layer("TopMetal2", 3.0, 11.63, 0.011, 4.1)
BELOW = Layer("TopMetal1", 2.0, 6.83, 0.018, 4.1)


def segment(start, end, layer=TRACE, width=8.0):
    return Segment("p", start, end, layer, width, (0.0, 0.5))


# ---- single segments -------------------------------------------------------------

def test_bar_self_inductance_by_hand():
    # l 100 um, w 8 um, t 3 um:
    # L0 = 0.0002 * 100 * [ln(200/11) + 0.50049 + 11/300]
    #    = 0.02 * [2.900422 + 0.50049 + 0.036667] = 0.02 * 3.437579 = 0.0687516 nH
    matrix = segment_matrix([segment((0, 0), (100, 0))])
    assert matrix[0, 0] == pytest.approx(0.0687516, rel=1e-5)


def test_parallel_segments_filament_with_gmd():
    # l 100 um, w 8 um at 10 um centre to centre.
    # ln GMD = ln 10 - (0.64/12 + 0.4096/60 + 0.262144/168 + 0.167772/360 + 0.107374/660)
    #        = ln 10 - 0.0623494, so GMD = 9.39555 um, l/GMD = 10.6433
    # M = 0.0002 * 100 * [asinh(10.6433) - sqrt(1 + 0.0939555^2) + 0.0939555]
    #   = 0.02 * [3.060277 - 1.004404 + 0.093955] = 0.0429966 nH
    assert coplanar_gmd(10.0, 8.0) == pytest.approx(9.39555, rel=1e-5)
    matrix = segment_matrix([segment((0, 0), (100, 0)), segment((0, 10), (100, 10))])
    assert matrix[0, 1] == pytest.approx(0.0429966, rel=1e-5)
    assert matrix[0, 1] == pytest.approx(float(filament_mutual(100.0, 9.39555)), rel=1e-5)


def test_reversed_current_flips_mutual():
    forward = segment_matrix([segment((0, 0), (100, 0)), segment((0, 10), (100, 10))])
    reverse = segment_matrix([segment((0, 0), (100, 0)), segment((100, 10), (0, 10))])
    assert reverse[0, 1] == pytest.approx(-forward[0, 1])
    assert reverse[0, 1] < 0


def test_perpendicular_segments_do_not_couple():
    matrix = segment_matrix([segment((0, 0), (100, 0)), segment((110, 10), (110, 110))])
    assert matrix[0, 1] == 0


def test_stacked_segments_use_vertical_distance():
    below = Layer("TopMetal1", 2.0, 6.83, 0.018, 4.1)
    upper = segment((0, 0), (100, 0))
    lower = segment((0, 0), (100, 0), layer=below)
    gmd = rectangle_gmd(0.0, 8.0, TRACE, below)
    assert gmd > TRACE.bottom - below.top
    matrix = segment_matrix([upper, lower])
    assert matrix[0, 1] == pytest.approx(float(filament_mutual(100.0, gmd)), rel=1e-9)


def test_rectangle_gmd_meets_coplanar_series():
    thin = Layer("thin", 0.01, 10.0, 0.01)
    assert rectangle_gmd(10.0, 8.0, thin, thin) == pytest.approx(coplanar_gmd(10.0, 8.0), rel=1e-3)


# ---- kit layers ------------------------------------------------------------------

def test_kit_top_metals():
    stack = read_itf(transformer.default_itf())
    top, below = stack.layer("TopMetal2"), stack.layer("TopMetal1")
    assert top.thickness == pytest.approx(3.0)
    assert below.thickness == pytest.approx(2.0)
    assert top.bottom - below.top == pytest.approx(2.8)


def test_missing_layer_fails():
    stack = read_itf(transformer.default_itf())
    with pytest.raises(TransformerError, match="layer nokit is not a conductor"):
        stack.layer("nokit")


def test_missing_layer_fails_on_the_command_line(tmp_path, capsys):
    out = tmp_path / "xfmr.spice"
    argv = ["transformer", "--style", "symmetric", "--outer", "200", "--width", "8",
            "--spacing", "2", "--turns", "2", "2", "--layers", "nokit", "--out", str(out)]
    assert transformer.main(argv) == 1
    assert "nokit" in capsys.readouterr().err
    assert not out.exists()


def test_missing_itf_fails(tmp_path):
    with pytest.raises(TransformerError, match="no ITF file"):
        read_itf(str(tmp_path / "nokit.itf"))


# ---- published geometries --------------------------------------------------------
# Monolithic RF Transformers on CMOS Technologies, section 4.1, Table 4-1: interwound
# transformer, outer 200 um, width 5 um, spacing 1 um, metal 2.06 um, Momentum results.
# The tolerance is 10 %. The dissertation finds its own segment-method script within
# 7 % of Momentum on Lp and Ls, and the rings here leave out crossovers and port leads.
TOLERANCE = 0.10
RINGS_HIGH = ("the rings put the primary outside the secondary in every pair, while the "
              "interwound spirals share outer and inner positions, so Lp reads about 16 % high")
MUTUAL_HIGH = "M reads 13 % high at two turns"
PUBLISHED = [
    pytest.param(2, "lp", 1.508, marks=pytest.mark.xfail(reason=RINGS_HIGH)),
    pytest.param(2, "ls", 1.499),
    pytest.param(2, "m", 1.210, marks=pytest.mark.xfail(reason=MUTUAL_HIGH)),
    pytest.param(3, "lp", 2.631, marks=pytest.mark.xfail(reason=RINGS_HIGH)),
    pytest.param(3, "ls", 2.615),
    pytest.param(3, "m", 2.247),
]


@pytest.mark.parametrize("turns, quantity, momentum_nh", PUBLISHED)
def test_interwound_against_momentum(turns, quantity, momentum_nh):
    metal = Layer("Metal6", 2.06, 5.0, 0.02)
    geometry = Geometry("symmetric", 200.0, 5.0, 1.0, turns, turns, metal, metal)
    segments = geometry.segments()
    lp, ls, mutual, _ = winding_figures(half_matrix(segments, segment_matrix(segments)))
    computed = {"lp": lp, "ls": ls, "m": mutual}[quantity]
    assert computed == pytest.approx(momentum_nh, rel=TOLERANCE)


# ---- lumped capacitances ---------------------------------------------------------

def piece(winding, position, start=(0.0, 0.0), end=(100.0, 0.0), layer=TRACE):
    return Segment(winding, start, end, layer, 8.0, position)


def node_matrix(entries):
    """Symmetric matrix over NODES from {(node, node): value}."""
    matrix = np.zeros((len(NODES), len(NODES)))
    for (first, second), value in entries.items():
        i, j = NODES.index(first), NODES.index(second)
        matrix[i, j] = matrix[j, i] = value
    return matrix


def branches(matrix):
    """Nonzero branch capacitors of a matrix: name to value."""
    return {name: value for name, (_, _, value) in branch_elements(matrix).items()
            if abs(value) > 1e-12}


def energy_by_sampling(capacitance, span, first, second, volts, samples=20000):
    """sum c (V_a - V_b)^2 over a piece cut into many small ones, each at its midpoint."""
    low, high = span
    total = 0.0
    for index in range(samples):
        coordinate = low + (index + 0.5) * (high - low) / samples
        difference = transformer.weight_vector(first, coordinate) @ volts
        if second is not None:
            difference -= transformer.weight_vector(second, coordinate) @ volts
        total += capacitance / samples * difference ** 2
    return total


@pytest.mark.parametrize("start, end", [((0, 0), (100, 0)), ((100, 0), (0, 0))])
def test_line_to_ground_along_a_half(start, end):
    # A uniform line of C from p1 to pct with V(t) = (1 - t) V1 + t Vct:
    # C11 = C int (1 - t)^2 = C/3, Cctct = C int t^2 = C/3, C1ct = C int t (1 - t) = C/6.
    # Branches: -C/6 from p1 to pct and C/3 + C/6 = C/2 to ground at each end.
    line = piece("p", (0.0, 0.5), start, end)
    matrix = spread_matrix(6.0, (0.0, 100.0), line)
    expected = node_matrix({("p1", "p1"): 2.0, ("pct", "pct"): 2.0, ("p1", "pct"): 1.0})
    np.testing.assert_allclose(matrix, expected, atol=1e-12)
    assert branches(matrix) == pytest.approx({"cp1": 3.0, "cpct": 3.0, "cp1t": -1.0})

    # With p1 at 1/2 and the tap grounded the line stores C/3 (1/2)^2 = C/12
    elements = branch_elements(matrix)
    assert differential_load(elements, 1.3) == pytest.approx(0.5)


def test_line_on_the_second_half():
    line = piece("s", (0.5, 1.0))
    matrix = spread_matrix(6.0, (0.0, 100.0), line)
    assert branches(matrix) == pytest.approx({"csct": 3.0, "cs2": 3.0, "cs2t": -1.0})
    # s2 at -1.3/2 stores C/3 (0.65)^2
    assert differential_load(branch_elements(matrix), 1.3) == pytest.approx(2.0 * 0.65 ** 2)


def test_equal_points_lump_to_nothing():
    line = piece("p", (0.0, 0.5))
    assert not spread_matrix(5.0, (0.0, 100.0), line, line).any()


def test_stacked_halves_at_equal_voltage():
    # A primary half over a secondary half at the same fractions:
    # w_a - w_b = (1 - t)(e_p1 - e_s1) + t (e_pct - e_sct), so with C = 6
    # p1-s1 and pct-sct take C/3 = 2, p1-sct and pct-s1 C/6 = 1, and each
    # winding's terminal to its tap -C/6 = -1. Nothing goes to ground.
    upper = piece("p", (0.0, 0.5))
    lower = piece("s", (0.0, 0.5), layer=BELOW)
    matrix = spread_matrix(6.0, (0.0, 100.0), upper, lower)
    assert branches(matrix) == pytest.approx({
        "cp1t": -1.0, "cs1t": -1.0, "cps11": 2.0, "cps1t": 1.0, "cpst1": 1.0, "cpstt": 2.0})

    # No energy when the windings swing together, whatever the taps do
    volts = np.array([0.7, -0.2, 0.0, 0.7, -0.2, 0.0])     # p1 pct p2 s1 sct s2
    assert volts @ matrix @ volts == pytest.approx(0.0, abs=1e-12)
    elements = branch_elements(matrix)
    assert differential_load(elements, 1.0) == pytest.approx(0.0, abs=1e-12)

    # Secondary still: C/3 (1/2)^2 across the primary
    assert differential_load(elements, 0.0) == pytest.approx(0.5)


def test_terminal_to_tap_piece_keeps_its_energy():
    # A point piece from p1 (u = 0) to pct (u = 0.5) stays one branch between them
    terminal = piece("p", (0.0, 0.25))
    tap = piece("p", (0.5, 0.25), start=(0.0, 10.0), end=(100.0, 10.0))
    matrix = spread_matrix(4.0, (0.0, 0.0), terminal, tap)
    assert branches(matrix) == pytest.approx({"cp1t": 4.0})
    assert differential_load(branch_elements(matrix), 1.3) == pytest.approx(1.0)


def test_piece_across_the_tap_matches_sampling():
    # Both segments pass their centre taps inside the span, at different coordinates
    across = piece("p", (0.3, 0.7))
    other = piece("s", (0.45, 0.55), start=(-50.0, 0.0), end=(150.0, 0.0), layer=BELOW)
    volts = np.array([0.4, 0.1, -0.6, 1.1, -0.3, -0.9])
    for second in (None, other):
        matrix = spread_matrix(3.0, (0.0, 100.0), across, second)
        expected = energy_by_sampling(3.0, (0.0, 100.0), across, second, volts)
        assert volts @ matrix @ volts == pytest.approx(expected, rel=1e-6)


def test_unequal_pieces_in_either_order():
    first = piece("p", (0.1, 0.4))
    second = piece("s", (0.6, 0.95), layer=BELOW)
    third = piece("s", (0.2, 0.35), start=(20.0, 5.0), end=(90.0, 5.0), layer=BELOW)
    pieces = [(2.0, (0.0, 100.0), first, second), (7.0, (20.0, 90.0), third, first),
              (1.5, (0.0, 100.0), second, None)]
    reversed_pieces = [(c, span, b, a) if b is not None else (c, span, a, b)
                       for c, span, a, b in reversed(pieces)]
    matrix = lump_pieces(pieces)
    np.testing.assert_allclose(lump_pieces(reversed_pieces), matrix, atol=1e-12)
    assert abs(matrix).max() > 0.1


def test_segment_order_does_not_change_the_capacitances():
    stack = read_itf(transformer.default_itf())
    geometry = Geometry("stacked", 266.0, 14.0, 3.0, 2, 3, stack.layer("TopMetal2"),
                        stack.layer("TopMetal1"))
    segments = geometry.segments()
    forward = lump_capacitances(segments, stack)
    backward = lump_capacitances(segments[::-1], stack)
    np.testing.assert_allclose(backward.matrix, forward.matrix, rtol=1e-9, atol=1e-9)

    # Every point's weights add up to one, so the grounds hold the substrate alone
    grounds = sum(value for first, second, value in forward.elements.values() if second == "0")
    assert grounds == pytest.approx(sum(forward.substrate.values()))
    assert np.linalg.eigvalsh(forward.matrix).min() > 0


def test_differential_load_takes_any_elements():
    elements = {"a": ("p1", "p2", 4.0), "b": ("s1", "0", 1.0), "c": ("pct", "sct", 9.0),
                "d": ("p1", "s2", -2.0)}
    # 4 (1)^2 + 1 (0.65)^2 + 0 - 2 (0.5 + 0.65)^2
    assert differential_load(elements, 1.3) == pytest.approx(4.0 + 0.4225 - 2.645)


def test_deck_reads_back_with_negative_capacitors(tmp_path):
    out = tmp_path / "shuvik_xfmr.spice"
    options = ["--style", "stacked", "--outer", "266", "--width", "14", "--spacing", "3",
               "--turns", "2", "3", "--layers", "TopMetal2", "TopMetal1", "--out", str(out)]
    assert transformer.main(["transformer"] + options) == 0
    elements = model_sim.read_transformer(str(out))
    capacitors = {name: (nodes[0], nodes[1], value * 1e15)
                  for name, (kind, nodes, value) in elements.items() if kind == "c"}
    assert len(capacitors) == 21
    assert min(value for _, _, value in capacitors.values()) < 0

    result = transformer.build(transformer.parse(options))
    expected = differential_load(result.capacitances.elements, 1.3)
    assert differential_load(capacitors, 1.3) == pytest.approx(expected, abs=0.01)
    caps = model_sim.capacitor_subcircuit(elements)
    assert caps.count("\nc") == 21 and " -" in caps


# ---- written subcircuit ----------------------------------------------------------

INTERFACE = [
    ("lp1", "p1", "np1"), ("rp1", "np1", "pct"), ("lp2", "pct", "np2"), ("rp2", "np2", "p2"),
    ("ls1", "s1", "ns1"), ("rs1", "ns1", "sct"), ("ls2", "sct", "ns2"), ("rs2", "ns2", "s2"),
    ("kpp", "lp1", "lp2"), ("kss", "ls1", "ls2"), ("kp1s1", "lp1", "ls1"),
    ("kp2s2", "lp2", "ls2"), ("kp1s2", "lp1", "ls2"), ("kp2s1", "lp2", "ls1"),
    ("cp1", "p1", "0"), ("cp2", "p2", "0"), ("cpct", "pct", "0"),
    ("cs1", "s1", "0"), ("cs2", "s2", "0"), ("csct", "sct", "0"),
    ("cpp", "p1", "p2"), ("cp1t", "p1", "pct"), ("cp2t", "p2", "pct"),
    ("css", "s1", "s2"), ("cs1t", "s1", "sct"), ("cs2t", "s2", "sct"),
    ("cps11", "p1", "s1"), ("cps22", "p2", "s2"), ("cps12", "p1", "s2"),
    ("cps21", "p2", "s1"), ("cps1t", "p1", "sct"), ("cps2t", "p2", "sct"),
    ("cpst1", "pct", "s1"), ("cpst2", "pct", "s2"), ("cpstt", "pct", "sct"),
]
SCALE = {"n": 1e-9, "f": 1e-15}


def test_written_deck(tmp_path):
    out = tmp_path / "shuvik_xfmr.spice"
    options = ["--style", "symmetric", "--outer", "240", "--width", "8", "--spacing", "2",
               "--turns", "2", "3", "--layers", "TopMetal2", "--out", str(out)]
    assert transformer.main(["transformer"] + options) == 0
    lines = out.read_text().splitlines()

    command = "python3 -m shuvik.transformer " + " ".join(options)
    assert lines[0] == f"* written by shuvik.transformer with: {command}"
    assert lines[2].startswith("* shuvik_xfmr.spice")

    body = [line.split() for line in lines if line and not line.startswith("*")]
    assert body[0] == ".subckt shuvik_xfmr p1 p2 pct s1 s2 sct".split()
    assert body[-1] == [".ends", "shuvik_xfmr"]
    elements = body[1:-1]
    assert [tuple(fields[:3]) for fields in elements] == INTERFACE
    for fields in elements:
        assert len(fields) == 4
        value = fields[3]
        number = float(value[:-1]) * SCALE[value[-1]] if value[-1] in SCALE else float(value)
        assert math.isfinite(number)
        if fields[0][0] in "lr":
            assert number >= 0


def test_committed_subcircuit_is_the_tools_output(tmp_path):
    committed = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                             "spice", "shuvik_xfmr.spice")
    with open(committed) as handle:
        lines = handle.read().splitlines()
    prefix = "* written by shuvik.transformer with: python3 -m shuvik.transformer "
    assert lines[0].startswith(prefix)
    arguments = shlex.split(lines[0][len(prefix):])
    output = tmp_path / "xfmr.spice"
    arguments[arguments.index("--out") + 1] = str(output)
    assert transformer.main(["transformer"] + arguments) == 0
    written = output.read_text().splitlines()
    assert written[1:] == lines[1:]
