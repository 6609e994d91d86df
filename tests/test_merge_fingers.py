# ============================================================================
# test_merge_fingers.py    folding of extracted MOS fingers
# ============================================================================
import pytest

from layout import merge_fingers

FINGER = "sg13_lv_nmos ad=0.38p as=0.38p pd=2.38u ps=2.38u w=2u l=0.13u pre_layout=0"


def test_identical_fingers_fold_with_m():
    lines = [".subckt core d g s", f"X0 d g s s {FINGER}", f"X1 d g s s {FINGER}",
             f"X2 d g s s {FINGER}", ".ends"]
    merged = merge_fingers.merge(lines)
    assert merged[0] == ".subckt core d g s" and merged[-1] == ".ends"
    assert len(merged) == 3
    assert merged[1].startswith("X0 d g s s sg13_lv_nmos") and merged[1].endswith("m=3")


def test_reversed_finger_folds_with_junctions_swapped():
    forward = "X0 a g b vss sg13_lv_nmos ad=0.68p as=0.38p pd=4.68u ps=2.38u w=2u l=0.13u"
    reverse = "X1 b g a vss sg13_lv_nmos ad=0.38p as=0.68p pd=2.38u ps=4.68u w=2u l=0.13u"
    merged = merge_fingers.merge([forward, reverse])
    assert len(merged) == 1 and merged[0].endswith("m=2")
    assert "ad=0.68p" in merged[0] and "as=0.38p" in merged[0]


def test_reversed_finger_with_other_junctions_stays_apart():
    forward = "X0 a g b vss sg13_lv_nmos ad=0.68p as=0.38p pd=4.68u ps=2.38u w=2u l=0.13u"
    same_way = "X1 a g b vss sg13_lv_nmos ad=0.38p as=0.68p pd=2.38u ps=4.68u w=2u l=0.13u"
    assert len(merge_fingers.merge([forward, same_way])) == 2


@pytest.mark.parametrize("other", [
    "X1 d g2 s s " + FINGER,
    "X1 d g s s " + FINGER.replace("w=2u", "w=2.4u"),
    "X1 d g s s " + FINGER.replace("sg13_lv_nmos", "sg13_hv_nmos"),
    "X1 d g s s " + FINGER.replace("ad=0.38p", "ad=0.68p"),
])
def test_different_fingers_stay_apart(other):
    assert len(merge_fingers.merge([f"X0 d g s s {FINGER}", other])) == 2


def test_capacitors_and_resistors_kept():
    lines = ["Cw0 d s 1.5e-17", f"X0 d g s s {FINGER}", "X9 d s vss rppd l=19u w=0.5u b=0",
             f"X1 d g s s {FINGER}"]
    merged = merge_fingers.merge(lines)
    assert merged[0] == "Cw0 d s 1.5e-17" and merged[2] == lines[2]
    assert merged[1].endswith("m=2")


def test_multiplied_input_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([f"X0 d g s s {FINGER} m=2"])


def test_garbled_parameter_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([f"X0 d g s s {FINGER} junk"])


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1


def test_file_without_devices_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt core a b\nC0 a b 1f\n.ends\n")
    assert merge_fingers.main([str(source), str(tmp_path / "out.spice")]) == 1


def test_command_writes_folded_netlist(tmp_path, capsys):
    source = tmp_path / "core.spice"
    source.write_text("\n".join([".subckt core d g s", *[f"X{i} d g s s {FINGER}" for i in range(4)],
                                 ".ends"]) + "\n")
    target = tmp_path / "folded.spice"
    assert merge_fingers.main([str(source), str(target)]) == 0
    text = target.read_text()
    assert text.count("sg13_lv_nmos") == 1 and "m=4" in text
    assert "mos_fingers = 4" in capsys.readouterr().out
