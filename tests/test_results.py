# ============================================================================
# test_results.py    datasheet table from a run's values
# ============================================================================
import pytest

from shuvik import results
from shuvik.results import ResultsError

LIMITS = """
[[spec]]
name = "tune_low"
figure = "tune.f_low_ghz"
max = 3.7
unit = "GHz"
about = "Lowest frequency"

[[spec]]
name = "overlap"
figure = "tune.overlap_min_mhz"
min = 45
unit = "MHz"
samples = 8
about = "Least overlap"

[[spec]]
name = "stretch"
figure = "model.pn_1mhz_dbc"
max = -120
stretch = true
about = "Stretch"
"""

CONFIG = """include = "{limits}"

[[spec]]
name = "standby"
figure = "powerdown.idd_off_ua"
max = 10
unit = "uA"
about = "Standby current"
"""


@pytest.fixture
def config(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    path = tmp_path / "config.toml"
    path.write_text(CONFIG.format(limits=limits))
    return str(path)


def write_values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return str(path)


def test_rows_in_order_with_includes(config):
    assert [row["name"] for row in results.read_rows(config)] == ["tune_low", "overlap", "stretch", "standby"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_samples_both_orders(tmp_path, config, order):
    samples = ["overlap,tt sample 1,52.0,MHz,extracted", "overlap,tt sample 2,48.5,MHz,extracted"][::order]
    values = results.read_values(write_values(tmp_path, samples))
    row = results.read_rows(config)[1]
    assert results.corner_values(row, values["overlap"]) == {"tt": 48.5}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_under_a_max_is_the_largest(tmp_path, config, order):
    lines = ["tune_low,ss_cold,3.48,GHz,extracted", "tune_low,ff_hot,3.59,GHz,extracted"][::order]
    rows = results.read_rows(config)
    text = results.table(rows, results.read_values(write_values(tmp_path, lines)))
    assert "     - 3.48\n" in text and "     - 3.59\n" in text
    # margin from the worst corner: 3.7 - 3.59
    assert "     - 0.11 GHz\n" in text


def test_row_without_values_says_not_run(tmp_path, config):
    text = results.table(results.read_rows(config), results.read_values(write_values(tmp_path, [])))
    assert text.count("not run") == 4
    assert "Stretch (stretch, gates nothing)" in text


def test_bars_in_a_description_are_escaped(tmp_path):
    row = {"name": "kvco", "about": "Largest over least |Kvco|", "max": 2}
    text = results.table([row], results.read_values(write_values(tmp_path, ["kvco,tt,1.4,,extracted"])))
    assert "least \\|Kvco\\|" in text


def test_garbled_value_fails(tmp_path):
    with pytest.raises(ResultsError):
        results.read_values(write_values(tmp_path, ["tune_low,tt,fast,GHz,extracted"]))


def test_missing_file_fails(tmp_path):
    with pytest.raises(ResultsError):
        results.read_values(str(tmp_path / "none.csv"))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\ntune_low,3.5\n")
    with pytest.raises(ResultsError):
        results.read_values(str(path))


def test_unknown_corner_fails(tmp_path, config):
    values = results.read_values(write_values(tmp_path, ["tune_low,warm,3.5,GHz,extracted"]))
    with pytest.raises(ResultsError):
        results.corner_values(results.read_rows(config)[0], values["tune_low"])


def test_main_writes_the_header(tmp_path, config):
    out = tmp_path / "doc" / "results.rst"
    values = write_values(tmp_path, ["standby,tt,0.07,uA,extracted"])
    assert results.main(["results", config, values, str(out)]) == 0
    assert out.read_text().startswith(".. Written by python3 -m shuvik.results")
    assert results.main(["results", config, str(tmp_path / "none.csv"), str(out)]) == 1


@pytest.mark.parametrize("order", [1, -1])
def test_two_sided_row_takes_the_nearer_side(order):
    row = {"name": "gap", "min": -3, "max": 3}
    assert results.worst(row, [2.4, -1.0][::order]) == 2.4
    assert results.worst(row, [-2.9, 2.0][::order]) == -2.9
    assert results.margin(row, -2.9) == pytest.approx(0.1)
