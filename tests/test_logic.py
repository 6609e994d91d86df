# ============================================================================
# test_logic.py    drift figures of the logic bench on altered band tables
# ============================================================================
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SHRINK_MHZ = 20.0

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                reason="Icarus Verilog is missing")


def read_rows(path):
    return [line.split() for line in path.read_text().splitlines()
            if line.strip() and not line.startswith("#")]


def write_shrunk(source, target, shrink_mhz):
    """The source table with every band's ends moved towards f(vcal) by shrink_mhz."""
    step = int(round(shrink_mhz * 1000))
    lines = [f"# {source.stem} with its ends moved in by {shrink_mhz} MHz"]
    for band, high, middle, low in read_rows(source):
        lines.append(f"{band} {int(high) - step} {middle} {int(low) + step}")
    target.write_text("\n".join(lines) + "\n")


def write_index(folder, corners):
    """An index of the sign-off corners among corners, each with its partner where present."""
    partners = {"tt": "-", "ss_cold": "ss_hot", "ss_hot": "ss_cold", "ff_cold": "ff_hot",
                "ff_hot": "ff_cold"}
    lines = [f"{corner} {partners[corner]} signoff" for corner in corners]
    (folder / "index.txt").write_text("\n".join(lines) + "\n")


def run_logic(tables):
    env = dict(os.environ, AFC_TABLES=str(tables))
    env.pop("SIGNOFF_DIR", None)
    result = subprocess.run(["sh", "afc/run_logic.sh"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=600)
    values = {}
    for line in result.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            values[name.strip()] = float(value)
    return result.returncode, values


def test_drift_against_shrunk_partners(tmp_path):
    # ss_hot is ss_cold with its ends moved in, and ff_cold is ff_hot so moved: with f(vcal)
    # equal, both corners of a pair choose alike, and the drift is the margin less the shrink
    # one way and the margin itself the other way, so both orders of the pair are read.
    tables = ROOT / "afc" / "tables"
    for corner in ("tt", "ss_cold", "ff_hot"):
        shutil.copy(tables / f"{corner}.tbl", tmp_path / f"{corner}.tbl")
    write_shrunk(tables / "ss_cold.tbl", tmp_path / "ss_hot.tbl", SHRINK_MHZ)
    write_shrunk(tables / "ff_hot.tbl", tmp_path / "ff_cold.tbl", SHRINK_MHZ)
    write_index(tmp_path, ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"))
    status, values = run_logic(tmp_path)
    assert status == 0
    ss_cold = values["search_margin_ss_cold_mhz"]
    ff_hot = values["search_margin_ff_hot_mhz"]
    assert values["search_margin_ss_hot_mhz"] == pytest.approx(ss_cold - SHRINK_MHZ, abs=2e-3)
    assert values["drift_margin_ss_cold_to_ss_hot_mhz"] == pytest.approx(ss_cold - SHRINK_MHZ, abs=2e-3)
    assert values["drift_margin_ss_hot_to_ss_cold_mhz"] == pytest.approx(ss_cold, abs=2e-3)
    assert values["drift_margin_ff_hot_to_ff_cold_mhz"] == pytest.approx(ff_hot - SHRINK_MHZ, abs=2e-3)
    assert values["drift_margin_ff_cold_to_ff_hot_mhz"] == pytest.approx(ff_hot, abs=2e-3)
    assert values["drift_margin_mhz"] == pytest.approx(
        min(ss_cold, ff_hot) - SHRINK_MHZ, abs=2e-3)


def test_missing_partner_table_fails(tmp_path):
    tables = ROOT / "afc" / "tables"
    for corner in ("tt", "ss_cold", "ss_hot", "ff_cold"):
        shutil.copy(tables / f"{corner}.tbl", tmp_path / f"{corner}.tbl")
    write_index(tmp_path, ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"))
    status, values = run_logic(tmp_path)
    assert status != 0
    assert "drift_margin_mhz" not in values


def test_garbled_partner_table_fails(tmp_path):
    tables = ROOT / "afc" / "tables"
    for corner in ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"):
        shutil.copy(tables / f"{corner}.tbl", tmp_path / f"{corner}.tbl")
    write_index(tmp_path, ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"))
    rows = (tmp_path / "ff_hot.tbl").read_text().replace("\n3 ", "\n3 x")
    (tmp_path / "ff_hot.tbl").write_text(rows)
    status, values = run_logic(tmp_path)
    assert status != 0
    assert "drift_margin_mhz" not in values
