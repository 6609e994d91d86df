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
