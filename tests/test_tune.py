# ============================================================================
# test_tune.py    tune figures: band counting, worst picking, overlap, Kvco
# ============================================================================
import math
import os

import numpy as np
import pytest

from conftest import uneven_time
from shuvik import tune
from shuvik.model_sim import spice_number
from shuvik.waveform import MeasurementError


def point(f_ghz, tank_v=0.8, vout_v=0.5, idd_ma=6.0, is_steady=True):
    return {"f_hz": None if f_ghz is None else f_ghz * 1e9, "tank_v": tank_v, "vout_v": vout_v,
            "idd_a": idd_ma * 1e-3, "steady": is_steady}


def band(f_top_ghz, slope_mhz=(300, 40, 40, 300), **keywords):
    """Four points falling from f_top by the given MHz steps (the third is 0.55 to 0.65 V)."""
    frequencies = [f_top_ghz]
    for step in slope_mhz[1:]:
        frequencies.append(frequencies[-1] - step / 1e3)
    return [point(f, **keywords) for f in frequencies]


def bands_falling():
    return {code: band(4.5 - 0.12 * code) for code in range(8)}


# ---- band counting ------------------------------------------------------------

def test_good_bands_all_count():
    assert tune.tune_figures(bands_falling())["bands_ok"] == 8


def test_rising_band_is_not_counted():
    bands = bands_falling()
    bands[3] = list(reversed(bands[3]))
    assert tune.band_ok(bands[3]) is False
    assert tune.tune_figures(bands)["bands_ok"] == 7


def test_decaying_band_is_not_counted():
    bands = bands_falling()
    bands[7] = band(3.66, is_steady=False, tank_v=0.6)
    assert tune.tune_figures(bands)["bands_ok"] == 7


def test_low_output_is_not_counted():
    bands = bands_falling()
    bands[0][2]["vout_v"] = 0.399
    assert tune.tune_figures(bands)["bands_ok"] == 7


def test_frequency_outside_window_is_not_counted():
    bands = bands_falling()
    bands[0] = band(5.2)
    assert tune.band_ok(bands[0]) is False


def test_small_ring_is_not_an_oscillation():
    assert tune.band_ok(band(4.0, tank_v=0.05)) is False


# ---- worst picking ------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_extremes_in_both_orders(order):
    codes = list(range(8))[::order]
    bands = {code: band(4.5 - 0.12 * index) for index, code in enumerate(codes)}
    figures = tune.tune_figures(bands)
    assert figures["f_high_ghz"] == pytest.approx(4.5)
    assert figures["f_low_ghz"] == pytest.approx(4.5 - 0.84 - 0.38)


@pytest.mark.parametrize("first,second", [(0.45, 0.55), (0.55, 0.45)])
def test_vout_and_idd_worst_in_both_orders(first, second):
    bands = bands_falling()
    bands[1][0]["vout_v"] = first
    bands[6][3]["vout_v"] = second
    bands[1][1]["idd_a"] = 7.0e-3 if first < second else 6.5e-3
    bands[6][1]["idd_a"] = 6.5e-3 if first < second else 7.0e-3
    figures = tune.tune_figures(bands)
    assert figures["vout_min_mv"] == pytest.approx(450)
    assert figures["idd_ma"] == pytest.approx((6.0 * 3 + 7.0) / 4)


@pytest.mark.parametrize("order", [1, -1])
def test_kvco_ratio_in_both_orders(order):
    slopes = [40, 48, 56, 64, 72, 60, 52, 44][::order]
    bands = {code: band(4.5 - 0.12 * code, slope_mhz=(300, 40, slope, 300))
             for code, slope in enumerate(slopes)}
    assert tune.tune_figures(bands)["kvco_ratio"] == pytest.approx(72 / 40)


# ---- overlap ------------------------------------------------------------------

def test_overlap_known_value():
    higher = [point(4.40), point(4.30), point(4.25), point(4.10)]
    lower = [point(4.20), point(4.10), point(4.05), point(3.90)]
    assert tune.overlap_hz(higher, lower) == pytest.approx(0.10e9)


def test_gap_is_negative():
    higher = [point(4.40), point(4.30), point(4.25), point(4.10)]
    lower = [point(4.05), point(4.00), point(3.95), point(3.80)]
    assert tune.overlap_hz(higher, lower) == pytest.approx(-0.05e9)


def test_overlap_picks_least_pair():
    bands = bands_falling()
    figures = tune.tune_figures(bands)
    # each band spans 380 MHz and the next starts 120 MHz lower
    assert figures["overlap_min_mhz"] == pytest.approx(380 - 120)
    bands[4] = [point(p["f_hz"] / 1e9 - 0.3) for p in bands[4]]
    assert tune.tune_figures(bands)["overlap_min_mhz"] == pytest.approx(380 - 420)


# ---- missing or dead input ----------------------------------------------------

def test_missing_band_fails():
    bands = bands_falling()
    del bands[5]
    with pytest.raises(MeasurementError):
        tune.tune_figures(bands)


def test_missing_point_fails():
    with pytest.raises(MeasurementError):
        tune.band_ok(band(4.0)[:3])


def test_dead_band_leaves_cross_band_figures_out():
    bands = bands_falling()
    bands[7][0] = point(None, tank_v=0.001, vout_v=0.0)
    figures = tune.tune_figures(bands)
    assert "overlap_min_mhz" not in figures and "kvco_ratio" not in figures
    assert figures["bands_ok"] == 7


# ---- one window from waveforms ------------------------------------------------

def synthetic_waves(f_hz, tank_v, vout_v, vtune, stop=40e-9):
    time = uneven_time(stop, 4e-12)
    phase = 2 * math.pi * f_hz * time
    return {"time": time, "tank": tank_v * np.sin(phase), "vout": vout_v * np.sin(phase - 0.4),
            "idd": 6e-3 + 0 * time, "vtune": vtune + 0 * time}


def test_measure_point_from_waveforms():
    waves = synthetic_waves(4.2e9, 0.8, 0.5, 0.55)
    result = tune.measure_point(waves, 25e-9, 35e-9, vtune=0.55)
    assert result["f_hz"] == pytest.approx(4.2e9, rel=1e-4)
    assert result["tank_v"] == pytest.approx(0.8, rel=0.01)
    assert result["vout_v"] == pytest.approx(0.5, rel=0.01)
    assert result["idd_a"] == pytest.approx(6e-3)
    assert result["steady"]


def test_low_band_in_the_bench_window():
    start, stop = tune.WINDOW
    waves = synthetic_waves(3.1e9, 0.8, 0.5, 1.0, stop=16e-9)
    assert tune.measure_point(waves, start, stop, vtune=1.0)["f_hz"] == pytest.approx(3.1e9, rel=1e-4)


def test_too_few_cycles_give_no_frequency():
    start, stop = tune.WINDOW
    waves = synthetic_waves(2.4e9, 0.8, 0.5, 1.0, stop=16e-9)
    assert tune.measure_point(waves, start, stop, vtune=1.0)["f_hz"] is None


def test_measure_point_wrong_vtune_fails():
    waves = synthetic_waves(4.2e9, 0.8, 0.5, 0.65)
    with pytest.raises(MeasurementError):
        tune.measure_point(waves, 25e-9, 35e-9, vtune=0.55)


def test_measure_point_missing_signal_fails():
    waves = synthetic_waves(4.2e9, 0.8, 0.5, 0.55)
    del waves["idd"]
    with pytest.raises(MeasurementError):
        tune.measure_point(waves, 25e-9, 35e-9, vtune=0.55)


# ---- device voltages ----------------------------------------------------------

def pair_point(tap=0.55, drain_v=0.6, gain=1.4, vdd=1.2, cycles=20):
    """Drains and gates about tap, each gate following the far drain with the given gain."""
    phase = np.linspace(0, 2 * math.pi * cycles, 4000)
    wave = np.sin(phase)
    return {"dp": tap + drain_v * wave, "dn": tap - drain_v * wave,
            "gp": tap - gain * drain_v * wave, "gn": tap + gain * drain_v * wave,
            "vdd": vdd + 0 * wave}


def test_pair_peak_is_gate_to_drain():
    # Vgd peaks at (1 + G) A = 2.4 x 0.6; Vgs at T + G A = 1.39
    assert tune.pair_peak_v(pair_point()) == pytest.approx(1.44, rel=1e-3)


def test_pair_peak_is_gate_to_source_at_high_tap():
    # T + G A = 1.1 + 0.42 beats (1 + G) A = 0.72
    assert tune.pair_peak_v(pair_point(tap=1.1, drain_v=0.3)) == pytest.approx(1.52, rel=1e-3)


def test_pair_peak_counts_negative_gate():
    point = pair_point(tap=0.0, drain_v=0.5, gain=0.2)
    point["gp"] = point["gp"] - 1.7
    assert tune.pair_peak_v(point) >= 1.7


def test_gate_swing_ratio_known_value():
    # gate peak to peak 2 G A = 1.68 V over 1.2 V
    assert tune.gate_swing_ratio(pair_point()) == pytest.approx(1.4, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_stress_worst_in_both_orders(order):
    bands = {code: [pair_point(gain=1.3) for _ in range(4)] for code in range(8)}
    high, low = (2, 6)[::order]
    bands[high][1] = pair_point(gain=1.6)
    bands[low][3] = pair_point(gain=1.0)
    figures = tune.stress_figures(bands)
    assert figures["pair_vpeak_v"] == pytest.approx(2.6 * 0.6, rel=1e-3)
    assert figures["gate_swing_ratio"] == pytest.approx(2 * 1.0 * 0.6 / 1.2, rel=1e-3)


def test_switch_peak_known_value():
    point = {name: np.zeros(100) for name in tune.SWITCH_NODES}
    point["sn1"] = 0.8 + 0.4 * np.sin(np.linspace(0, 20, 100))
    assert tune.switch_drain_gate_peak_v(point) == pytest.approx(1.2, abs=0.01)


@pytest.mark.parametrize("name", ["gp", "dn"])
def test_stress_missing_node_fails(name):
    point = pair_point()
    del point[name]
    with pytest.raises(MeasurementError):
        tune.pair_peak_v(point)
    with pytest.raises(MeasurementError):
        tune.stress_figures({0: [point]})


def test_switch_missing_node_fails():
    point = {name: np.zeros(10) for name in tune.SWITCH_NODES if name != "sw0"}
    with pytest.raises(MeasurementError):
        tune.switch_drain_gate_peak_v(point)


# ---- bench decks --------------------------------------------------------------
BENCH = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench")
DECKS = ("tune.sp", "overlap.sp", "osc_ends.sp")


def deck_output(deck):
    """tstart and tstop of the one tran line of a bench deck."""
    with open(os.path.join(BENCH, deck)) as handle:
        lines = [line.split() for line in handle if line.split()[:1] == ["tran"]]
    assert len(lines) == 1
    return spice_number(lines[0][3]), spice_number(lines[0][2])


@pytest.mark.parametrize("deck", DECKS)
def test_deck_writes_just_the_window(deck):
    start, stop = deck_output(deck)
    assert stop == pytest.approx(tune.WINDOW[1], rel=1e-9)
    assert tune.WINDOW[0] - 0.2e-9 <= start <= tune.WINDOW[0] - 20e-12


def test_output_from_the_deck_start_measures():
    start, _ = deck_output("tune.sp")
    waves = synthetic_waves(4.2e9, 0.8, 0.5, 0.55, stop=tune.WINDOW[1] + 10e-12)
    keep = waves["time"] >= start
    waves = {name: value[keep] for name, value in waves.items()}
    result = tune.measure_point(waves, *tune.WINDOW, vtune=0.55)
    assert result["f_hz"] == pytest.approx(4.2e9, rel=1e-4)
    assert result["tank_v"] == pytest.approx(0.8, rel=0.01)


def test_output_starting_inside_the_window_fails():
    waves = synthetic_waves(4.2e9, 0.8, 0.5, 0.55, stop=tune.WINDOW[1] + 1e-9)
    keep = waves["time"] >= tune.WINDOW[0] + 2.5e-12
    waves = {name: value[keep] for name, value in waves.items()}
    with pytest.raises(MeasurementError):
        tune.measure_point(waves, *tune.WINDOW, vtune=0.55)


def test_output_ending_before_the_window_end_fails():
    waves = synthetic_waves(4.2e9, 0.8, 0.5, 0.55, stop=tune.WINDOW[1] - 5e-12)
    with pytest.raises(MeasurementError):
        tune.measure_point(waves, *tune.WINDOW, vtune=0.55)
