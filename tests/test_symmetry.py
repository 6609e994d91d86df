# ============================================================================
# test_symmetry.py    tank-net capacitance balance on small netlists
# ============================================================================
import os

import pytest

from layout import symmetry


def case(cases, name):
    return os.path.join(cases, name)


# ---- known answer -------------------------------------------------------------

def test_known_capacitances(cases):
    result = symmetry.figures(case(cases, "symmetry_core.spice"), area=1234.5)
    assert result["dp_ff"] == pytest.approx(46.5)
    assert result["dn_ff"] == pytest.approx(48.0)
    assert result["gp_ff"] == pytest.approx(11.0)
    assert result["gn_ff"] == pytest.approx(10.0)
    assert result["tap_ff"] == pytest.approx(7.0)
    assert result["wiring_ff"] == pytest.approx(115.0)
    assert result["dp_dn_mismatch_pct"] == pytest.approx(1.5 / 47.25 * 100, rel=1e-6)
    assert result["gp_gn_mismatch_pct"] == pytest.approx(1.0 / 10.5 * 100, rel=1e-6)
    assert result["area_um2"] == 1234.5


def test_order_of_the_nets_does_not_matter(cases):
    straight = symmetry.figures(case(cases, "symmetry_core.spice"))
    swapped = symmetry.figures(case(cases, "symmetry_swapped.spice"))
    for name in ("dp_dn_mismatch_pct", "gp_gn_mismatch_pct"):
        assert swapped[name] == pytest.approx(straight[name], rel=1e-9)
    assert swapped["dp_ff"] == pytest.approx(straight["dn_ff"])
    assert swapped["gp_ff"] == pytest.approx(straight["gn_ff"])


def test_mismatch_is_symmetric():
    assert symmetry.mismatch_pct(81.9, 102.2) == pytest.approx(symmetry.mismatch_pct(102.2, 81.9))
    assert symmetry.mismatch_pct(81.9, 102.2) == pytest.approx(22.05, abs=0.01)


def test_command_prints_the_figures(cases, capsys):
    assert symmetry.main([case(cases, "symmetry_core.spice"), "--area", "500"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["dp_dn_mismatch_pct"]) == pytest.approx(3.175, abs=0.001)
    assert float(printed["area_um2"]) == 500.0


# ---- inputs that must fail ----------------------------------------------------

@pytest.mark.parametrize("name", ["symmetry_no_gn.spice", "symmetry_garbled.spice",
                                  "symmetry_bad_value.spice", "no_such_netlist.spice"])
def test_bad_netlist_fails(cases, capsys, name):
    with pytest.raises(symmetry.NetlistError):
        symmetry.figures(case(cases, name))
    assert symmetry.main([case(cases, name)]) != 0
    assert "mismatch" not in capsys.readouterr().out


def test_other_cell_is_refused(cases):
    with pytest.raises(symmetry.NetlistError):
        symmetry.figures(case(cases, "symmetry_core.spice"), cell="shuvik_pair")
