# ============================================================================
# test_bench_post.py    bench posts on run folders
# ============================================================================
import math

import numpy as np
import pytest

from conftest import uneven_time
from shuvik import bench_post


def write_wave(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" " + " ".join(f"{value:.9e}" for value in row) + "\n")


def push_folder(folder, f_low, f_high, log="Initial Transient Solution\n"):
    for side, f_hz in (("low", f_low), ("high", f_high)):
        time = uneven_time(41e-9, 4e-12, seed=3)
        write_wave(folder / f"push_{side}.dat", ["time", "vout"],
                   [time, 0.6 * np.sin(2 * math.pi * f_hz * time)])
    (folder / "run.log").write_text(log)


def test_push_known_answer(tmp_path, monkeypatch, capsys):
    push_folder(tmp_path, 4.000e9, 4.004e9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench_post.main(["post", "push"]) == 0
    assert "pushing_mhz_per_v = 80" in capsys.readouterr().out


def test_push_sign_does_not_matter(tmp_path, monkeypatch, capsys):
    push_folder(tmp_path, 4.004e9, 4.000e9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench_post.main(["post", "push"]) == 0
    assert "pushing_mhz_per_v = 80" in capsys.readouterr().out


def test_fallback_log_fails(tmp_path, monkeypatch, cases):
    with open(f"{cases}/op_fallback.log") as handle:
        push_folder(tmp_path, 4.0e9, 4.004e9, log=handle.read())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench_post.main(["post", "push"]) == 1


@pytest.mark.parametrize("bench", ["tune", "startup", "push"])
def test_empty_folder_fails(tmp_path, monkeypatch, bench):
    (tmp_path / "run.log").write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench_post.main(["post", bench]) == 1


def test_missing_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench_post.main(["post", "tune"]) == 1


def test_unknown_bench_is_refused():
    assert bench_post.main(["post", "model"]) == 2


# ---- end bands ----------------------------------------------------------------

def ends_folder(folder, decay_s=None, rising=False, skip=None):
    """Bands 0 and 7 at vtune 0.2 and 1.0 V, each a file of its own."""
    time = uneven_time(bench_post.tune.WINDOW[1] + 1e-9, 4e-12, seed=5)
    for code in bench_post.tune.END_BANDS:
        for index in bench_post.tune.END_POINTS:
            if (code, index) == skip:
                continue
            vtune = bench_post.tune.VTUNE_POINTS[index]
            f_hz = 4.4e9 - 0.1e9 * code + (1 if rising else -1) * 0.2e9 * vtune
            envelope = np.ones_like(time) if decay_s is None or code != 7 else np.exp(-time / decay_s)
            phase = 2 * math.pi * f_hz * time
            write_wave(folder / bench_post.tune.point_file(code, index),
                       ["time", "tank", "vout", "idd", "vtune"],
                       [time, 1.0 * envelope * np.sin(phase), 0.6 * envelope * np.sin(phase - 0.4),
                        6e-3 + 0 * time, vtune + 0 * time])
    (folder / "run.log").write_text("Initial Transient Solution\n")


def test_osc_ends_both_bands(tmp_path, monkeypatch, capsys):
    ends_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench_post.main(["post", "osc_ends"]) == 0
    assert "bands_ok = 2" in capsys.readouterr().out


def test_osc_ends_decaying_band_is_not_counted(tmp_path, monkeypatch, capsys):
    # 14 ns decay: the halves of the 6 ns window differ by about 20%
    ends_folder(tmp_path, decay_s=14e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench_post.main(["post", "osc_ends"]) == 0
    output = capsys.readouterr().out
    assert "band7_ok = 0" in output and "bands_ok = 1" in output


def test_osc_ends_rising_band_is_not_counted(tmp_path, monkeypatch, capsys):
    ends_folder(tmp_path, rising=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench_post.main(["post", "osc_ends"]) == 0
    assert "bands_ok = 0" in capsys.readouterr().out


def test_osc_ends_missing_file_fails(tmp_path, monkeypatch):
    ends_folder(tmp_path, skip=(7, 3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench_post.main(["post", "osc_ends"]) == 1


# ---- overlap ------------------------------------------------------------------

def overlap_folder(folder, shift_hz=None, skip=None, flat_band=None):
    """Every band at vtune 0.2 and 1.0 V; adjacent bands overlap by 60 MHz unless shifted."""
    shift_hz = shift_hz or {}
    time = uneven_time(bench_post.tune.WINDOW[1] + 1e-9, 4e-12, seed=7)
    for code in range(8):
        for index in bench_post.tune.END_POINTS:
            if (code, index) == skip:
                continue
            vtune = bench_post.tune.VTUNE_POINTS[index]
            f_hz = 4.4e9 - 0.1e9 * code - 0.2e9 * vtune + shift_hz.get(code, 0.0)
            amplitude = 0.0 if code == flat_band else 1.0
            phase = 2 * math.pi * f_hz * time
            write_wave(folder / bench_post.tune.point_file(code, index),
                       ["time", "tank", "vout", "idd", "vtune"],
                       [time, amplitude * np.sin(phase), 0.6 * amplitude * np.sin(phase - 0.4),
                        6e-3 + 0 * time, vtune + 0 * time])
    (folder / "run.log").write_text("Initial Transient Solution\n")


def overlap_figure(output):
    line = [text for text in output.splitlines() if text.startswith("overlap_min_mhz = ")]
    assert len(line) == 1
    return float(line[0].split("=")[1])


def test_overlap_known_answer(tmp_path, monkeypatch, capsys):
    overlap_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench_post.main(["post", "overlap"]) == 0
    output = capsys.readouterr().out
    assert "bands_ok = 8" in output
    assert overlap_figure(output) == pytest.approx(60.0, abs=0.5)


@pytest.mark.parametrize("shift, expected", [({5: -30e6}, 30.0), ({2: 25e6}, 35.0)])
def test_overlap_takes_the_least_pair_either_side(tmp_path, monkeypatch, capsys, shift, expected):
    overlap_folder(tmp_path, shift_hz=shift)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench_post.main(["post", "overlap"]) == 0
    assert overlap_figure(capsys.readouterr().out) == pytest.approx(expected, abs=0.5)


def test_overlap_gap_is_negative(tmp_path, monkeypatch, capsys):
    overlap_folder(tmp_path, shift_hz={3: -100e6})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench_post.main(["post", "overlap"]) == 0
    assert overlap_figure(capsys.readouterr().out) == pytest.approx(-40.0, abs=0.5)


def test_overlap_dead_band_leaves_the_figure_out(tmp_path, monkeypatch, capsys):
    overlap_folder(tmp_path, flat_band=6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench_post.main(["post", "overlap"]) == 0
    output = capsys.readouterr().out
    assert "overlap_min_mhz" not in output and "bands_ok = 7" in output


def test_overlap_missing_file_fails(tmp_path, monkeypatch):
    overlap_folder(tmp_path, skip=(4, 0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench_post.main(["post", "overlap"]) == 1
