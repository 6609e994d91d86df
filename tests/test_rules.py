# ============================================================================
# test_rules.py    LU.b and wide-metal checks on small generated layouts
# ============================================================================
import os
import xml.etree.ElementTree as ElementTree

import klayout.db as db
import pytest

from layout import rules

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")
KIT_LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def write_gds(path, boxes, cell="shuvik_case"):
    """One cell holding (layer name, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for name, *corners in boxes:
        top.shapes(layout.layer(*rules.LAYERS[name])).insert(db.DBox(*corners))
    layout.write(str(path))
    return str(path)


def check(tmp_path, boxes, rule):
    return rule(*rules.load(write_gds(tmp_path / "case.gds", boxes)))


def tie(x=0.0, y=0.0, contacted=True):
    """A 2 um ptap with its lower left corner at (x, y)."""
    boxes = [("Activ", x, y, x + 2, y + 2), ("pSD", x - 0.5, y - 0.5, x + 2.5, y + 2.5)]
    if contacted:
        boxes.append(("Cont", x + 0.92, y + 0.92, x + 1.08, y + 1.08))
    return boxes


def nplus(gap, length=1.0):
    """N+ Activ starting gap um right of the tie at the origin."""
    return [("Activ", 2 + gap, 0, 2 + gap + length, 2)]


def bars(name, width_low, width_high, run, gap, x=0.0):
    return [(name, x, 0, x + run, width_low),
            (name, x, width_low + gap, x + run, width_low + gap + width_high)]


def every_metal(x=-100.0):
    return [(name, x, 0, x + 10, 10) for name in METALS]


# ---- layer numbers ------------------------------------------------------------

@pytest.mark.skipif(not os.path.isfile(KIT_LAYERS), reason="no SG13G2 layer properties")
def test_layer_numbers_match_the_kit():
    kit = {}
    for properties in ElementTree.parse(KIT_LAYERS).getroot().iter("properties"):
        source = properties.findtext("source", "").split("@")[0]
        if "/" in source:
            kit[properties.findtext("name")] = tuple(int(part) for part in source.split("/"))

    for name, numbers in rules.LAYERS.items():
        assert kit[name if "." in name else name + ".drawing"] == numbers, name


# ---- LU.b ---------------------------------------------------------------------

@pytest.mark.parametrize("gap, length, violations", [
    (15.0, 1.0, 0),
    (25.0, 1.0, 1),
    (18.9, 1.0, 0),
    (19.1, 1.0, 1),
    (2.0, 23.0, 1),
])
def test_lu_b_reach(tmp_path, gap, length, violations):
    found = check(tmp_path, tie() + nplus(gap, length), rules.lu_b_violations)
    assert len(found) == violations


def test_lu_b_reports_only_the_far_part(tmp_path):
    found = check(tmp_path, tie() + nplus(2.0, 23.0), rules.lu_b_violations)
    assert found[0][0] == pytest.approx(2 * 5.0)


def test_lu_b_needs_a_contact_on_the_tie(tmp_path):
    boxes = tie(contacted=False) + nplus(5.0) + tie(x=-100.0)
    assert len(check(tmp_path, boxes, rules.lu_b_violations)) == 1


def test_lu_b_skips_nwell(tmp_path):
    boxes = tie() + nplus(25.0) + [("NWell", 26, -1, 29, 3)]
    assert check(tmp_path, boxes, rules.lu_b_violations) == []


def test_lu_b_tie_in_nwell_does_not_count(tmp_path):
    boxes = tie() + [("NWell", -1, -1, 3, 3)] + nplus(5.0) + tie(x=-100.0)
    assert len(check(tmp_path, boxes, rules.lu_b_violations)) == 1


def test_lu_b_without_activ_cannot_run(tmp_path):
    with pytest.raises(rules.RuleError, match="Activ"):
        check(tmp_path, [("pSD", 0, 0, 2, 2), ("Cont", 0, 0, 1, 1)], rules.lu_b_violations)


# ---- wide-metal spacing -------------------------------------------------------

@pytest.mark.parametrize("name, width_low, width_high, run, gap, expected", [
    ("Metal1",    0.40,  0.40,  2.0, 0.21, ["M1.e"]),
    ("Metal1",    0.40,  0.40,  2.0, 0.23, []),
    ("Metal1",    0.30,  0.30,  2.0, 0.21, []),
    ("Metal2",    0.50,  0.50,  2.0, 0.23, ["M2.e"]),
    ("Metal2",    0.50,  0.50,  2.0, 0.25, []),
    ("Metal2",    0.50,  0.20,  2.0, 0.23, ["M2.e"]),
    ("Metal2",    0.38,  0.38,  2.0, 0.23, []),
    ("Metal2",    0.50,  0.50,  0.9, 0.23, []),
    ("Metal3",   12.0,  12.0,  12.0, 0.50, ["M3.f"]),
    ("Metal3",   12.0,  12.0,  12.0, 0.70, []),
    ("Metal3",   12.0,  12.0,   9.5, 0.50, []),
    ("Metal5",   12.0,   0.20, 12.0, 0.22, ["M5.e", "M5.f"]),
    ("TopMetal2", 6.0,   6.0,  60.0, 4.0,  ["TM2.bR"]),
    ("TopMetal2", 6.0,   6.0,  60.0, 5.5,  []),
    ("TopMetal2", 6.0,   6.0,  45.0, 4.0,  []),
    ("TopMetal2", 4.9,   4.9,  60.0, 4.0,  []),
])
def test_wide_metal_spacing(tmp_path, name, width_low, width_high, run, gap, expected):
    boxes = every_metal() + bars(name, width_low, width_high, run, gap)
    found = check(tmp_path, boxes, rules.wide_metal_violations)
    assert sorted(text.split()[0] for _, text in found) == expected
    for _, text in found:
        assert f" {gap:.3f} um " in text


def test_wide_metal_skips_topmetal2_in_ind(tmp_path):
    boxes = every_metal() + bars("TopMetal2", 6.0, 6.0, 60.0, 4.0) + [("IND", -1, -1, 61, 20)]
    assert check(tmp_path, boxes, rules.wide_metal_violations) == []


def test_wide_metal_without_metal5_cannot_run(tmp_path):
    boxes = [box for box in every_metal() if box[0] != "Metal5"]
    with pytest.raises(rules.RuleError, match="Metal5"):
        check(tmp_path, boxes, rules.wide_metal_violations)


# ---- command ------------------------------------------------------------------

def test_command_passes_a_clean_layout(tmp_path, capsys):
    path = write_gds(tmp_path / "clean.gds", tie() + nplus(15.0) + every_metal())
    assert rules.main([path]) == 0
    assert capsys.readouterr().out.split("\n")[:2] == ["lu_b_violations = 0",
                                                       "wide_metal_violations = 0"]


def test_command_fails_on_violations(tmp_path, capsys):
    boxes = tie() + nplus(25.0) + every_metal() + bars("Metal2", 0.5, 0.5, 2.0, 0.23)
    assert rules.main([write_gds(tmp_path / "bad.gds", boxes)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("lu_b_violations = 1 ")
    assert lines[1].startswith("wide_metal_violations = 1 ")
    assert "M2.e 0.230 um (min 0.24) near (1.000, 0.615)" in lines[1]


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert rules.main([str(tmp_path / "absent.gds")]) == 2
    assert "no GDS file" in capsys.readouterr().err


def test_command_fails_on_a_missing_cell(tmp_path, capsys):
    path = write_gds(tmp_path / "clean.gds", tie() + nplus(15.0) + every_metal())
    assert rules.main([path, "--cell", "shuvik_absent"]) == 2
    assert "no cell shuvik_absent" in capsys.readouterr().err


def test_command_fails_without_activ(tmp_path, capsys):
    path = write_gds(tmp_path / "metal_only.gds", every_metal())
    assert rules.main([path]) == 2
    captured = capsys.readouterr()
    assert "lu_b_violations" not in captured.out
    assert "Activ (1/0)" in captured.err
