# ============================================================================
# test_plots.py    datasheet plots from synthetic run folders
# ============================================================================
import math
import os

import numpy as np
import pytest

from conftest import uneven_time
from shuvik import plots, tune
from shuvik.waveform import MeasurementError

WRDATA_COLUMNS = ("time", "tank", "vout", "idd", "vtune", "tap", "dp", "dn", "gp", "gn", "vdd",
                  "vgp", "vgn", "sp1", "sn1", "sw0")
PN_OFFSETS_HZ = np.logspace(4, 7, 31)


def write_wrdata(path, waves):
    names = list(waves)
    np.savetxt(path, np.column_stack([waves[name] for name in names]), fmt="%.10e",
               header=" ".join(names), comments="")


def band_f_hz(code, vtune):
    return 4.4e9 - 0.1e9 * code - 0.2e9 * vtune


# ---- synthetic runs -----------------------------------------------------------

@pytest.fixture(scope="module")
def tune_folder(tmp_path_factory):
    """A file for each band and tuning point, each at its own vtune."""
    folder = tmp_path_factory.mktemp("tune")
    time = uneven_time(tune.WINDOW[1] + 2e-9, 25e-12)
    for code in plots.BANDS:
        for index, level in enumerate(tune.VTUNE_POINTS):
            vtune = np.full_like(time, level)
            frequency = band_f_hz(code, vtune)
            phase = 2 * math.pi * np.concatenate(([0.0], np.cumsum(frequency[:-1] * np.diff(time))))
            waves = {name: np.zeros_like(time) for name in WRDATA_COLUMNS}
            waves.update(time=time, tank=0.8 * np.sin(phase), vout=0.5 * np.sin(phase - 0.4),
                         idd=6e-3 + 0 * time, vtune=vtune, vdd=1.2 + 0 * time)
            write_wrdata(folder / tune.point_file(code, index), waves)
    return str(folder)


def write_pn_curve(folder, worst_vtune=0.6):
    rows = ["band,vtune_v,offset_hz,leeson_dbc,vtune_dbc,varactor_bias_dbc,tail_dbc,pn_dbc"]
    for band in (0, 3, 7):
        for vtune in (0.2, 0.6, 1.0):
            shift = 3.0 if vtune == worst_vtune else 0.0
            for offset in PN_OFFSETS_HZ:
                slope = 20 * math.log10(offset / 1e6)
                terms = [-110 + shift - slope, -115 - slope, -120 - slope, -math.inf]
                total = 10 * math.log10(sum(10 ** (term / 10) for term in terms))
                rows.append(f"{band},{vtune},{offset:.6g},"
                            + ",".join(f"{term:.2f}" for term in terms) + f",{total:.2f}")
    (folder / plots.PN_CSV).write_text("\n".join(rows) + "\n")


@pytest.fixture
def model_folder(tmp_path):
    folder = tmp_path / "model"
    folder.mkdir()
    write_pn_curve(folder)
    return folder


@pytest.fixture
def startup_folder(tmp_path):
    folder = tmp_path / "startup"
    folder.mkdir()
    time = uneven_time(40e-9, 5e-12)
    envelope = 0.8 / (1 + np.exp(-(time - 10e-9) * 1e9))
    write_wrdata(folder / plots.START_FILE,
                 {"time": time, "tank": envelope * np.sin(2 * math.pi * 4e9 * time)})
    return folder


def assert_png(path):
    assert os.path.isfile(path)
    with open(path, "rb") as handle:
        assert handle.read(8) == b"\x89PNG\r\n\x1a\n"
    assert 0 < os.path.getsize(path) < 80e3


# ---- plots --------------------------------------------------------------------

def test_tuning_curves(tune_folder, tmp_path):
    curves = plots.tuning_frequencies(tune_folder)
    assert curves[5][2] == pytest.approx(band_f_hz(5, 0.65), rel=1e-3)
    assert_png(plots.plot_tuning(tune_folder, tmp_path / "doc"))


def test_phase_noise(model_folder, tmp_path):
    worst = plots.worst_curves(plots.read_pn_curve(model_folder))
    assert sorted(worst) == [0, 7]
    assert worst[0][0] == 0.6 and len(worst[0][1]) == len(PN_OFFSETS_HZ)
    assert_png(plots.plot_phase_noise(model_folder, tmp_path / "doc"))


def test_startup(startup_folder, tmp_path):
    assert_png(plots.plot_startup(startup_folder, tmp_path / "doc"))


# ---- bad input ----------------------------------------------------------------

@pytest.mark.parametrize("plot", [plots.plot_tuning, plots.plot_phase_noise,
                                  plots.plot_startup])
def test_missing_folder_fails(plot, tmp_path):
    with pytest.raises(MeasurementError, match="no such run folder"):
        plot(tmp_path / "absent", tmp_path / "doc")


@pytest.mark.parametrize("damage", ["header", "word", "short", "nan", "inf", "band"])
def test_garbled_pn_curve_fails(damage, model_folder, tmp_path):
    path = model_folder / plots.PN_CSV
    lines = path.read_text().splitlines()
    if damage == "header":
        lines[0] = lines[0].replace("tail_dbc", "tail")
    elif damage == "word":
        lines[5] = lines[5].replace("-", "x", 1)
    elif damage == "short":
        lines[5] = lines[5].rsplit(",", 1)[0]
    elif damage == "nan":
        lines[5] = lines[5].rsplit(",", 1)[0] + ",nan"
    elif damage == "inf":
        lines[5] = "-inf" + lines[5][1:]
    else:
        lines = [line for line in lines if not line.startswith("7,")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        plots.plot_phase_noise(model_folder, tmp_path / "doc")


def test_command_line_fails_on_missing_folder(startup_folder, tmp_path, capsys):
    out = tmp_path / "doc"
    status = plots.main(["plots", "--startup", str(startup_folder),
                         "--model", str(tmp_path / "absent"), "--out", str(out)])
    assert status == 1
    assert "no such run folder" in capsys.readouterr().err
    assert_png(out / plots.STARTUP_FILE)


def test_transformer_geometry(tmp_path):
    committed = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                             "spice", "shuvik_xfmr.spice")
    geometry = plots.transformer_geometry(committed)
    assert (geometry.style, geometry.primary_turns, geometry.secondary_turns) == ("stacked", 2, 3)
    path = plots.plot_transformer(committed, str(tmp_path))
    assert os.path.getsize(path) > 1000

    typed = tmp_path / "typed.spice"
    typed.write_text("* typed by hand\n.subckt shuvik_xfmr p1 p2 pct s1 s2 sct\n.ends\n")
    with pytest.raises(MeasurementError):
        plots.transformer_geometry(str(typed))
