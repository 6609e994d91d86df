# ============================================================================
# test_model.py    phase-noise and frequency model
# ============================================================================
import math
import os

import numpy as np
import pytest

from shuvik import model, model_sim
from shuvik.waveform import MeasurementError

W_MEASURED = 2 * math.pi * 4e9


def transformer(kpp=0.0, cross=None, rp=0.5, rs=0.5, lp=1e-9, ls=1e-9):
    elements = {
        "lp1": ("l", ("p1", "np1"), lp), "rp1": ("r", ("np1", "pct"), rp),
        "lp2": ("l", ("pct", "np2"), lp), "rp2": ("r", ("np2", "p2"), rp),
        "ls1": ("l", ("s1", "ns1"), ls), "rs1": ("r", ("ns1", "sct"), rs),
        "ls2": ("l", ("sct", "ns2"), ls), "rs2": ("r", ("ns2", "s2"), rs),
    }
    if kpp:
        elements["kpp"] = ("k", ("lp1", "lp2"), kpp)
        elements["kss"] = ("k", ("ls1", "ls2"), kpp)
    for name, (first, second, value) in (cross or {}).items():
        elements[name] = ("k", (first, second), value)
    return elements


def tank(winding, c1, c2, g1=0.0, g2=0.0):
    return model.tank_values(winding, (g1, g2), (c1, c2))


# ---- transformer and tank -------------------------------------------------------------

def test_whole_windings_from_halves():
    cross = {"kp1s1": ("lp1", "ls1", 0.8), "kp2s2": ("lp2", "ls2", 0.8),
             "kp1s2": ("lp1", "ls2", 0.56), "kp2s1": ("lp2", "ls1", 0.56)}
    winding = model.winding_model(transformer(0.6, cross, lp=0.625e-9, ls=1.094e-9))
    # 2 x 0.625 nH x 1.6 = 2.0 nH; 2 x 1.094 x 1.6 = 3.5008 nH; M = 2 x 1.36 x sqrt(0.625 x 1.094)
    assert winding["l1"] == pytest.approx(2.0e-9, rel=1e-6)
    assert winding["l2"] == pytest.approx(3.5008e-9, rel=1e-6)
    assert winding["m"] == pytest.approx(2.72 * math.sqrt(0.625 * 1.094) * 1e-9, rel=1e-6)
    assert winding["k"] == pytest.approx(0.85, abs=1e-3)
    assert winding["r1"] == 1.0 and winding["r2"] == 1.0


def test_lc_tank_frequency():
    # 2 nH and 1 pF: f = 1 / (2 pi sqrt(2e-18)) = 3.5588 GHz; the uncoupled secondary adds nothing
    winding = model.winding_model(transformer(rp=0.01, rs=0.01))
    values = tank(winding, 1e-12, 1e-15)
    assert values["f_hz"] == pytest.approx(3.5588e9, rel=2e-4)
    assert values["c_eff"] == pytest.approx(1e-12, rel=1e-6)
    assert values["l_eff"] == pytest.approx(2e-9, rel=1e-3)


def test_coupled_tank_matches_the_two_resonator_root():
    # (1 - k^2) L1 L2 C1 C2 w^4 - (L1 C1 + L2 C2) w^2 + 1 = 0, lower root
    cross = {"kp1s1": ("lp1", "ls1", 0.4), "kp2s2": ("lp2", "ls2", 0.4),
             "kp1s2": ("lp1", "ls2", 0.4), "kp2s1": ("lp2", "ls1", 0.4)}
    winding = model.winding_model(transformer(0.0, cross, rp=1e-3, rs=1e-3))
    c1, c2 = 0.6e-12, 0.1e-12
    l1, l2, k = winding["l1"], winding["l2"], winding["k"]
    a = (1 - k * k) * l1 * l2 * c1 * c2
    b = l1 * c1 + l2 * c2
    omega_squared = (b - math.sqrt(b * b - 4 * a)) / (2 * a)
    values = tank(winding, c1, c2)
    assert values["f_hz"] == pytest.approx(math.sqrt(omega_squared) / (2 * math.pi), rel=1e-4)
    # the loaded secondary lowers the frequency against the primary alone
    assert values["f_hz"] < 1 / (2 * math.pi * math.sqrt(l1 * c1))


def test_tank_q_of_a_parallel_loss():
    # lossless coil, 1 pF and 1 kohm across the drains: Q = w0 R C
    winding = model.winding_model(transformer(rp=1e-6, rs=1e-6))
    values = tank(winding, 1e-12, 1e-15, g1=1e-3)
    omega = 2 * math.pi * values["f_hz"]
    assert values["r_p"] == pytest.approx(1000, rel=1e-3)
    assert values["q"] == pytest.approx(omega * 1000 * 1e-12, rel=1e-3)


def test_driven_capacitance_equals_small_signal_for_linear_capacitors():
    # 400 fF at the drains, 100 fF at the gates, 10 fF between a drain and the far gate
    omega = W_MEASURED
    small = (1j * omega * 410e-15, -1j * omega * 10e-15, -1j * omega * 10e-15, 1j * omega * 110e-15)
    gain = 1.3
    driven = (small[0] + gain * small[1], small[3] + small[2] / gain)
    large = model.effective_capacitances(driven, omega)
    assert large == pytest.approx(model.small_signal_capacitances(small, gain, omega), rel=1e-12)
    # the Miller share at the ratio: 410 - 13 fF at the drains, 110 - 7.7 fF at the gates
    assert large[0] == pytest.approx(397e-15, rel=1e-9)
    assert large[1] == pytest.approx((110 - 10 / 1.3) * 1e-15, rel=1e-9)


def test_no_resonance_fails():
    winding = model.winding_model(transformer())
    with pytest.raises(MeasurementError):
        tank(winding, 1e-9, 1e-15)


# ---- phase noise -------------------------------------------------------------------------

def test_leeson_hand_value():
    # F 3, 300 K, A 0.75 V, R_p 350 ohm, 4 GHz, Q 7, 1 MHz:
    # P_s = 0.5625 / 700 = 803.6 uW, 2FkT/P_s = 3.0926e-17, (4e9 / 14e6)^2 + 1 = 81633.7,
    # product 2.5247e-12, so -115.98 dBc/Hz
    value = model.leeson_dbc(3, 300, 0.75, 350, 4e9, 7, 1e6)
    assert value == pytest.approx(-115.98, abs=0.02)
    assert model.leeson_dbc(6, 300, 0.75, 350, 4e9, 7, 1e6) == pytest.approx(value + 3.01, abs=0.02)
    assert model.leeson_dbc(3, 300, 1.5, 350, 4e9, 7, 1e6) == pytest.approx(value - 6.02, abs=0.02)
    assert model.leeson_dbc(3, 300, 0.75, 350, 4e9, 14, 1e6) == pytest.approx(value - 6.02, abs=0.02)


def test_leeson_needs_positive_values():
    with pytest.raises(MeasurementError):
        model.leeson_dbc(3, 300, 0.0, 350, 4e9, 7, 1e6)


def test_fm_hand_value():
    # 10 nV/rtHz at 400 MHz/V: S_f = (4 Hz)^2 per Hz, L = 16 / (2 x 1e12) = 8e-12, -110.97 dBc/Hz
    value = model.fm_dbc(400e6, (10e-9) ** 2, 1e6)
    assert value == pytest.approx(-110.97, abs=0.01)
    assert model.fm_dbc(-400e6, (10e-9) ** 2, 1e6) == pytest.approx(value, abs=1e-9)
    assert model.fm_dbc(400e6, (10e-9) ** 2, 2e6) == pytest.approx(value - 6.02, abs=0.01)
    assert model.fm_dbc(0.0, 1e-16, 1e6) == -math.inf


def test_power_sum():
    assert model.power_sum_dbc([-110.0, -110.0]) == pytest.approx(-106.99, abs=0.01)
    assert model.power_sum_dbc([-110.0, -math.inf]) == pytest.approx(-110.0)
    with pytest.raises(MeasurementError):
        model.power_sum_dbc([-math.inf])


def test_worst_in_both_orders():
    low = {"band": 0, "pn_dbc": -115.0}
    high = {"band": 7, "pn_dbc": -109.5}
    assert model.worst([low, high], "pn_dbc")["band"] == 7
    assert model.worst([high, low], "pn_dbc")["band"] == 7
    with pytest.raises(MeasurementError):
        model.worst([], "pn_dbc")


def test_density_interpolation():
    frequency = np.array([1e4, 1e5, 1e6, 1e7])
    density = np.array([1e-9, 1e-9, 1e-9, 1e-9]) * np.sqrt(1e6 / frequency)
    assert model.density_at(frequency, density, 1e6) == pytest.approx(1e-18, rel=1e-9)
    assert model.density_at(frequency, density, 3.16227766e5) == pytest.approx(1e-18 * 3.16227766, rel=1e-6)
    with pytest.raises(MeasurementError):
        model.density_at(frequency, density, 1e8)


# ---- noise bookkeeping --------------------------------------------------------------------

def group_by_name(name):
    return "pair" if "xpair" in name else "tail" if "xtail" in name else "tank"


def test_noise_groups_and_factor():
    contributions = {
        "onoise_n.xvco.xcore.xpair.xm1.nmos": 2e-9,
        "onoise_n.xvco.xcore.xpair.xm1.nmos_idid": 1.9e-9,
        "onoise_n.xvco.xcore.xtail.xm3.pmos": 1e-10,
        "onoise_r.xvco.xxfmr.rp1": 1e-9,
        "onoise_r.xvco.xxfmr.rp1_thermal": 1e-9,
        "onoise_r.xvco.xxfmr.rp2": 1e-9,
        "onoise_spectrum": math.sqrt(4e-18 + 1e-20 + 2e-18),
    }
    groups = model.noise_groups(contributions, group_by_name)
    assert groups["pair"] == pytest.approx(4e-18)
    assert groups["tank"] == pytest.approx(2e-18)
    # F = 1 + (4 + 0.01) / 2
    assert model.noise_factor(groups) == pytest.approx(3.005)


def test_noise_groups_that_do_not_add_up_fail():
    contributions = {"onoise_r.xvco.xxfmr.rp1": 1e-9, "onoise_spectrum": 2e-9}
    with pytest.raises(MeasurementError):
        model.noise_groups(contributions, group_by_name)
    with pytest.raises(MeasurementError):
        model.noise_groups({"onoise_r.xvco.xxfmr.rp1": 1e-9}, group_by_name)


def test_flat_device_groups():
    netlist = """
.subckt shuvik_core vdd vss iref en vtune b0 b1 b2 dp dn gp gn tap vbn
X36 dp gp vss vss sg13_lv_nmos w=2u l=0.13u m=46
X5 tap xtail_cascode_gate xtail_mirror_drain vdd sg13_lv_pmos w=10u l=1.3u
X1 vtune xvar_gp vtune vdd sg13_hv_pmos w=4u l=0.4u
.ends shuvik_core
"""
    devices = model_sim.core_devices(netlist)
    assert model_sim.flat_core(netlist)
    group = lambda name: model_sim.contribution_group(name, devices)
    assert group("onoise_n.xvco.xcore.x36.nsg13_lv_nmos") == "pair"
    assert group("onoise_n.xvco.xcore.x5.nsg13_lv_pmos") == "tail"
    assert group("onoise_n.xvco.xcore.x1.nsg13_hv_pmos") == "tank"
    assert group("onoise_r.xvco.xxfmr.rp1") == "tank"


# ---- waveform measurements ----------------------------------------------------------------

def test_fundamental_sin_and_cos():
    time = np.linspace(0, 2e-9, 4001)
    omega = 2 * math.pi * 4e9
    value = 0.3 * np.sin(omega * time) - 0.1 * np.cos(omega * time) + 0.5
    result = model_sim.fundamental(time, value, 4e9, 0.0, 2e-9)
    assert result.real == pytest.approx(0.3, abs=1e-4)
    assert result.imag == pytest.approx(-0.1, abs=1e-4)


def synthetic_band(f0, k_vtune, k_tail, k_gate):
    """Waves of one band whose frequency follows the scheduled steps exactly."""
    stop = model_sim.transient_stop_ns() * 1e-9
    time = np.arange(0, stop, 2e-12)
    schedule = model_sim.step_schedule()
    vtune = np.full_like(time, model_sim.VTUNE_POINTS[0])
    tap = np.zeros_like(time)
    vgate = np.zeros_like(time)
    base = np.zeros_like(time)
    for index, window, start, skip, end, level, tap_a, gate_a in schedule:
        keep = (time >= start * 1e-9) & (time < end * 1e-9)
        vtune[keep] = level
        tap[keep] = tap_a
        vgate[keep] = gate_a * 2000
        base[keep] = model_sim.VTUNE_POINTS[index]
    freq = f0 + k_vtune * (vtune - base) + k_tail * tap + k_gate * vgate
    phase = 2 * math.pi * np.cumsum(freq) * 2e-12
    return {"time": time, "tank": 1.2 * np.sin(phase), "gate": 1.5 * np.sin(phase),
            "tap": 0.55 + 0 * time, "vtune": vtune, "vgate": vgate}


def test_sensitivities_from_synthetic_steps():
    waves = synthetic_band(4.0e9, 200e6, -4e10, -90e6)
    windows = model_sim.band_windows(waves)
    fit = model.fit_sensitivities([w for w in windows if w["point"] == 1], 0.6)
    assert fit["f0_hz"] == pytest.approx(4.0e9, rel=2e-5)
    assert fit["k_vtune"] == pytest.approx(200e6, rel=0.03)
    assert fit["k_tail"] == pytest.approx(-4e10, rel=0.03)
    assert fit["k_gate"] == pytest.approx(-90e6, rel=0.03)
    first = windows[0]
    assert first["tank_v"] == pytest.approx(1.2, rel=1e-3)
    assert first["gate_v"] / first["tank_v"] == pytest.approx(1.25, rel=1e-3)
    assert first["gate_in_phase"]


def test_sensitivity_fit_needs_separate_steps():
    windows = [{"window": index, "vtune": 0.6, "tap_a": 0.0, "vgate": 0.0, "f_hz": 4e9}
               for index in range(5)]
    with pytest.raises(MeasurementError):
        model.fit_sensitivities(windows, 0.6)


def test_window_without_oscillation_fails():
    waves = synthetic_band(4.0e9, 0, 0, 0)
    waves["tank"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasurementError):
        model_sim.band_windows(waves)


# ---- simulation output ----------------------------------------------------------------------

def test_transformer_netlist(tmp_path):
    elements = model_sim.read_transformer(os.path.join(model_sim.ROOT, "spice", "shuvik_xfmr.spice"))
    winding = model.winding_model(elements)
    assert winding["l1"] == pytest.approx(2.0e-9, rel=0.05)
    caps = model_sim.capacitor_subcircuit(elements)
    assert caps.startswith(".subckt shuvik_xfmr_caps") and " l" not in caps

    garbled = tmp_path / "xfmr.spice"
    garbled.write_text(".subckt shuvik_xfmr p1 p2 pct s1 s2 sct\nlp1 p1 np1 0.6n extra\n.ends\n")
    with pytest.raises(MeasurementError):
        model_sim.read_transformer(str(garbled))
    missing = tmp_path / "short.spice"
    missing.write_text(".subckt shuvik_xfmr p1 p2 pct s1 s2 sct\nlp1 p1 np1 0.6n\n.ends\n")
    with pytest.raises(MeasurementError):
        model_sim.read_transformer(str(missing))
    with pytest.raises(MeasurementError):
        model_sim.read_transformer(str(tmp_path / "none.spice"))


def test_printed_values_and_need():
    log = "p0_y11 = 1.5e-03,2.0e-02\nvtap_dc_v = 5.93e-01\nnoise junk line\n"
    values = model_sim.printed_values(log)
    assert values["p0_y11"] == complex(1.5e-3, 2e-2)
    assert values["vtap_dc_v"] == pytest.approx(0.593)
    with pytest.raises(MeasurementError):
        model_sim.need(values, "p0_y22")


def test_noise_sections():
    log = ("model point 0\nonoise_r.a = 1e-9\nonoise_spectrum = 1e-9\nmodel point 0 end\n"
           "model point 1\nonoise_spectrum = 2e-9\nmodel point 1 end\n")
    sections = model_sim.noise_sections(log)
    assert sections[0]["onoise_r.a"] == 1e-9 and sections[1]["onoise_spectrum"] == 2e-9


def test_garbled_band_transient_fails(cases):
    with pytest.raises(MeasurementError):
        model_sim.read_band_transient(os.path.join(cases, "wrdata_garbled.dat"))
    with pytest.raises(MeasurementError):
        model_sim.read_band_transient(os.path.join(cases, "wrdata_good.dat"))


def test_ngspice_error_fails(tmp_path):
    deck = "bad deck\nr1 a 0 1k\nvx a 0 dc 1\n.control\nop\nprint v(nowhere)\n.endc\n.end\n"
    with pytest.raises(MeasurementError):
        model_sim.run_deck(str(tmp_path), "bad", deck)
