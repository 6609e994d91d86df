# ============================================================================
# test_logic.py    figures of the logic bench on altered band tables
# ============================================================================
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "afc" / "tables"
RAISE_MHZ = 90.0
PARTNERS = {"tt": "-", "ss_cold": "ss_hot", "ss_hot": "ss_cold", "ff_cold": "ff_hot",
            "ff_hot": "ff_cold"}

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                reason="Icarus Verilog is missing")


def read_rows(path):
    return [line.split() for line in path.read_text().splitlines()
            if line.strip() and not line.startswith("#")]


def write_raised(source, target, raise_mhz):
    """The source table with every band's bottom raised by raise_mhz and its top kept."""
    step = int(round(raise_mhz * 1000))
    lines = [f"# {source.stem} with its bottoms raised by {raise_mhz} MHz"]
    for band, high, low in read_rows(source):
        lines.append(f"{band} {high} {int(low) + step}")
    target.write_text("\n".join(lines) + "\n")


def write_index(folder, entries):
    """Index lines of (corner, partner, kind)."""
    (folder / "index.txt").write_text("".join(f"{' '.join(entry)}\n" for entry in entries))


def signoff_entries(corners):
    return [(corner, PARTNERS[corner], "signoff") for corner in corners]


def copy_tables(folder, corners):
    for corner in corners:
        shutil.copy(TABLES / f"{corner}.tbl", folder / f"{corner}.tbl")


def run_logic(tables):
    env = dict(os.environ, AFC_TABLES=str(tables))
    env.pop("SIGNOFF_DIR", None)
    env.pop("AFC_EVERY_PHASE", None)
    result = subprocess.run(["sh", "afc/run_logic.sh"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=900)
    values = {}
    for line in result.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            values[name.strip()] = float(value)
    return result.returncode, values


# ---- drift ---------------------------------------------------------------------

def test_drift_against_raised_partners(tmp_path):
    # ss_hot is ss_cold with its bottoms raised, and ff_cold is ff_hot so raised. The tops,
    # at which the search counts, are equal, so both corners of a pair choose alike, and the
    # drift from one to the other is the other's own margin: both orders of a pair are read.
    copy_tables(tmp_path, ("tt", "ss_cold", "ff_hot"))
    write_raised(TABLES / "ss_cold.tbl", tmp_path / "ss_hot.tbl", RAISE_MHZ)
    write_raised(TABLES / "ff_hot.tbl", tmp_path / "ff_cold.tbl", RAISE_MHZ)
    write_index(tmp_path, signoff_entries(PARTNERS))
    status, values = run_logic(tmp_path)
    assert status == 0
    for cold, hot in (("ss_cold", "ss_hot"), ("ff_cold", "ff_hot")):
        assert values[f"drift_margin_{cold}_to_{hot}_mhz"] == values[f"search_margin_{hot}_mhz"]
        assert values[f"drift_margin_{hot}_to_{cold}_mhz"] == values[f"search_margin_{cold}_mhz"]
    assert values["search_margin_ss_hot_mhz"] < values["search_margin_ss_cold_mhz"] - 10
    assert values["search_margin_ff_cold_mhz"] < values["search_margin_ff_hot_mhz"] - 10
    assert values["drift_margin_mhz"] == min(values["search_margin_ss_hot_mhz"],
                                             values["search_margin_ff_cold_mhz"])
    assert values["logic_failures"] > 0


def test_missing_partner_table_fails(tmp_path):
    copy_tables(tmp_path, ("tt", "ss_cold", "ss_hot", "ff_cold"))
    write_index(tmp_path, signoff_entries(PARTNERS))
    status, values = run_logic(tmp_path)
    assert status != 0
    assert "drift_margin_mhz" not in values


def test_garbled_partner_table_fails(tmp_path):
    copy_tables(tmp_path, PARTNERS)
    write_index(tmp_path, signoff_entries(PARTNERS))
    rows = (tmp_path / "ff_hot.tbl").read_text().replace("\n3 ", "\n3 x")
    (tmp_path / "ff_hot.tbl").write_text(rows)
    status, values = run_logic(tmp_path)
    assert status != 0
    assert "drift_margin_mhz" not in values


# ---- index ---------------------------------------------------------------------

def test_missing_index_fails(tmp_path):
    copy_tables(tmp_path, PARTNERS)
    status, values = run_logic(tmp_path)
    assert status != 0
    assert "logic_failures" not in values


@pytest.mark.parametrize("entry", [("tt", "-", "typical"), ("tt", "-"), ("tt", "ss_cold", "signoff")])
def test_garbled_or_unpaired_index_fails(tmp_path, entry):
    copy_tables(tmp_path, ("tt",))
    write_index(tmp_path, [entry])
    status, values = run_logic(tmp_path)
    assert status != 0
    assert "logic_failures" not in values


# ---- crossings -----------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_crossing_margin_is_the_least_crossing(tmp_path, order):
    # x_wide is ss_cold itself and x_narrow ss_cold with its bottoms raised into a miss. The
    # crossing figure takes the narrower in either order, a miss there is no logic failure,
    # and the sign-off figure stays that of tt alone.
    copy_tables(tmp_path, ("tt",))
    shutil.copy(TABLES / "ss_cold.tbl", tmp_path / "x_wide.tbl")
    write_raised(TABLES / "ss_cold.tbl", tmp_path / "x_narrow.tbl", RAISE_MHZ)
    crossings = [("x_wide", "x_narrow", "crossing"), ("x_narrow", "x_wide", "crossing")][::order]
    write_index(tmp_path, signoff_entries(("tt",)) + crossings)
    status, values = run_logic(tmp_path)
    assert status == 0
    narrow, wide = values["search_margin_x_narrow_mhz"], values["search_margin_x_wide_mhz"]
    assert narrow < 0 < wide
    assert values["crossing_margin_mhz"] == narrow
    assert values["crossing_drift_margin_mhz"] == narrow
    assert values["crossing_misses"] > 0
    assert values["logic_failures"] == 0
    assert values["search_margin_mhz"] == values["search_margin_tt_mhz"]
