# ============================================================================
# test_model.py    phase-noise and frequency model
# ============================================================================
import math
import os
import re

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
    path = os.path.join(model_sim.ROOT, "spice", "shuvik_xfmr.spice")
    elements = model_sim.read_transformer(path)
    winding = model.winding_model(elements)
    with open(path) as handle:
        written = re.search(r"Whole windings: Lp ([\d.]+) nH", handle.read())
    assert winding["l1"] == pytest.approx(float(written.group(1)) * 1e-9, rel=0.002)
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


# ---- impulse sensitivity ---------------------------------------------------------------------

BOLTZMANN_300K = 1.380649e-23 * 300


def ideal_tank_runs(freq, impulses, q_max, stop, amplitude=1.0, step=0.5e-12):
    """A cos(w t) to stop and the same tank kicked by each impulse, dphi = -sin(x) dq / q_max.

    x is the kicked tank's own phase, which the earlier kicks have moved.
    """
    time = np.arange(0.0, stop, step)
    phase = np.zeros_like(time)
    excess = 0.0
    for _, _, at, charge, _ in impulses:
        x = (2 * math.pi * freq * at + excess) % (2 * math.pi)
        kick = -math.sin(x) * charge / q_max
        phase[time >= at] += kick
        excess += kick
    omega = 2 * math.pi * freq
    reference = {"time": time, "tank": amplitude * np.cos(omega * time)}
    perturbed = {"time": time, "tank": amplitude * np.cos(omega * time + phase)}
    return reference, perturbed


def test_isf_of_an_ideal_tank_hand_value():
    # Gamma = -sin(x): Gamma_dc 0, Gamma_rms 1/sqrt(2). 1 pF at 1 V, 1 kohm at 300 K:
    # L = 0.5 x 4kT/R / (2 x 1e-24 x (2 pi 1e6)^2) = 1.0492e-13, so -129.79 dBc/Hz
    x = 2 * math.pi * np.arange(16) / 16
    coefficients = model.fourier_fit(x, -np.sin(x), 5)
    dc, rms = model.gamma_dc_rms(coefficients)
    assert dc == pytest.approx(0.0, abs=1e-12)
    assert rms == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    q_max = 1e-12 * 1.0
    density = 4 * BOLTZMANN_300K / 1000
    value = model.isf_dbc(rms ** 2 * density / q_max ** 2, 1e6)
    assert value == pytest.approx(-129.79, abs=0.01)
    # Leeson's expression with F = 1 gives the same far inside the tank's bandwidth
    f0 = 1 / (2 * math.pi * math.sqrt(2e-9 * 1e-12))
    q = 2 * math.pi * f0 * 1000 * 1e-12
    assert model.leeson_dbc(1, 300, 1.0, 1000, f0, q, 1e6) == pytest.approx(value, abs=0.01)
    # half the charge swing gives four times the phase noise
    assert model.isf_dbc(rms ** 2 * density / (q_max / 2) ** 2, 1e6) == pytest.approx(value + 6.02, abs=0.01)
    assert model.isf_dbc(0.0, 1e6) == -math.inf
    with pytest.raises(MeasurementError):
        model.isf_dbc(-1.0, 1e6)


def test_isf_between_phases_from_the_fourier_fit():
    # Gamma = 0.2 - sin(x) + 0.3 cos(2x) - 0.1 sin(3x) + 0.08 cos(4x) at the ten phases of a site,
    # a little off their aim as the measured phases are: the fit holds it between them as well
    slots = np.arange(model_sim.ISF_PHASES)
    x = 2 * math.pi * slots / model_sim.ISF_PHASES + 0.05 * np.sin(slots)

    def gamma(phase):
        return (0.2 - np.sin(phase) + 0.3 * np.cos(2 * phase) - 0.1 * np.sin(3 * phase)
                + 0.08 * np.cos(4 * phase))

    coefficients = model.fourier_fit(x, gamma(x), model.ISF_HARMONICS)
    between = 2 * math.pi * (np.arange(64) + 0.5) / 64
    assert model.fourier_value(coefficients, between) == pytest.approx(gamma(between), abs=1e-9)
    dc, rms = model.gamma_dc_rms(coefficients)
    assert dc == pytest.approx(0.2, abs=1e-9)
    assert rms == pytest.approx(math.sqrt(0.04 + 0.5 * (1 + 0.09 + 0.01 + 0.0064)), rel=1e-9)
    # more harmonics than the phases can hold fail
    with pytest.raises(MeasurementError):
        model.fourier_fit(x, gamma(x), 5)


def test_isf_weights_of_cyclostationary_noise():
    x = 2 * math.pi * (np.arange(64) + 0.5) / 64
    gamma = -np.sin(x)
    constant = np.full_like(x, 2e-22)
    assert model.white_weight(gamma, constant) == pytest.approx(1e-22, rel=1e-9)
    assert model.flicker_weight(gamma, constant) == pytest.approx(0.0, abs=1e-30)
    # noise only while sin(x) > 0: white S0 / 4, flicker (sqrt(S0) / pi)^2
    half = np.where(np.sin(x) > 0, 2e-22, 0.0)
    assert model.white_weight(gamma, half) == pytest.approx(0.5e-22, rel=1e-9)
    assert model.flicker_weight(gamma, half) == pytest.approx(2e-22 / math.pi ** 2, rel=2e-3)
    with pytest.raises(MeasurementError):
        model.white_weight(gamma, -constant)


def test_isf_contributions_hand_values():
    # dp: Gamma = -sin(x) / q, dn: +sin(x) / q + 0.2 / q; tap: 0.3 / q + 0.4 cos(x) / q + 0.1 sin(2x) / q
    q = 1e-12
    dp = np.zeros(11)
    dp[2] = -1 / q
    dn = np.zeros(11)
    dn[0], dn[2] = 0.2 / q, 1 / q
    tap = np.zeros(11)
    tap[0], tap[1], tap[4] = 0.3 / q, 0.4 / q, 0.1 / q
    sites = {"dp": {"coefficients": dp}, "dn": {"coefficients": dn}, "tap": {"coefficients": tap}}
    x = 2 * math.pi * (np.arange(64) + 0.5) / 64
    devices = {"p": (x, np.full(64, 1e-22), np.full(64, 4e-22)),
               "n": (x, np.full(64, 2e-22), np.full(64, 9e-22))}
    tail = {"offset": 5e-23, "h1": 7e-23, "h2": 11e-23}
    terms = model.isf_contributions(sites, devices, tail, 3e-23)
    assert terms["pair_p_white"] == pytest.approx(0.5 * 1e-22 / q ** 2, rel=1e-9)
    assert terms["pair_p_flicker"] == pytest.approx(0.0, abs=1e-9 / q ** 2 * 1e-22)
    assert terms["pair_n_white"] == pytest.approx((0.04 + 0.5) * 2e-22 / q ** 2, rel=1e-9)
    assert terms["pair_n_flicker"] == pytest.approx(0.04 * 9e-22 / q ** 2, rel=1e-9)
    # dp - dn = -0.2 / q - 2 sin(x) / q: rms^2 = 0.04 + 2
    assert terms["tank"] == pytest.approx(2.04 * 3e-23 / q ** 2, rel=1e-9)
    assert terms["tail_low"] == pytest.approx(0.09 * 5e-23 / q ** 2, rel=1e-9)
    assert terms["tail_carrier"] == pytest.approx((0.08 * 7e-23 + 0.005 * 11e-23) / q ** 2, rel=1e-9)


def test_white_and_flicker_from_two_offsets():
    white, flicker = model.white_and_flicker(1e-22 + 4e-21, 1e-22 + 4e-23, 1e6, 1e8)
    assert white == pytest.approx(1e-22, rel=1e-9)
    assert flicker == pytest.approx(4e-21, rel=1e-9)
    # an off device: slightly more noise at the higher offset, no flicker
    white, flicker = model.white_and_flicker(1.0e-28, 1.1e-28, 1e6, 1e8)
    assert white == pytest.approx(1.101e-28, rel=1e-9)
    assert flicker == 0.0
    with pytest.raises(MeasurementError):
        model.white_and_flicker(1e-21, 1e-22, 1e8, 1e6)
    for low, high in ((0.0, 1e-22), (1e-21, -1e-22), (math.nan, 1e-22), (1e-20, 1e-24)):
        with pytest.raises(MeasurementError):
            model.white_and_flicker(low, high, 1e6, 1e8)


def test_carrier_phase_of_a_cosine():
    freq = 4e9
    time = np.arange(0, 4e-9, 0.5e-12)
    waves = np.cos(2 * math.pi * freq * time + 1.0)
    for at in (1.0e-9, 1.1e-9, 2.3456e-9):
        expected = (2 * math.pi * freq * at + 1.0) % (2 * math.pi)
        got = model.carrier_phase(time, waves, at, freq)
        assert math.remainder(got - expected, 2 * math.pi) == pytest.approx(0.0, abs=1e-3)
    # a sine lags the cosine by a quarter period
    got = model.carrier_phase(time, np.sin(2 * math.pi * freq * time), 2e-9, freq)
    expected = 2 * math.pi * freq * 2e-9 - math.pi / 2
    assert math.remainder(got - expected, 2 * math.pi) == pytest.approx(0.0, abs=1e-3)
    with pytest.raises(MeasurementError):
        model.carrier_phase(time, waves, 0.5e-9, freq)
    with pytest.raises(MeasurementError):
        model.carrier_phase(time, waves, 5e-9, freq)


def test_waveform_biases_follow_the_tank_phase():
    freq = 4e9
    time = np.arange(0, 5e-9, 0.5e-12)
    omega = 2 * math.pi * freq
    waves = {"time": time, "tank": 1.1 * np.cos(omega * time + 0.4),
             "dp": 0.5 + 0.55 * np.cos(omega * time + 0.4), "dn": 0.5 - 0.55 * np.cos(omega * time + 0.4),
             "gp": 0.5 - 0.7 * np.cos(omega * time + 0.4), "gn": 0.5 + 0.7 * np.cos(omega * time + 0.4),
             "tap": 0.5 + 0.05 * np.cos(2 * (omega * time + 0.4))}
    x, nodes = model.waveform_biases(waves, freq, 4e-9, 64)
    assert len(x) == 64
    assert np.max(np.abs(nodes["dp"] - (0.5 + 0.55 * np.cos(x)))) < 2e-3
    assert np.max(np.abs(nodes["gn"] - (0.5 + 0.7 * np.cos(x)))) < 2e-3
    assert np.max(np.abs(nodes["tap"] - (0.5 + 0.05 * np.cos(2 * x)))) < 2e-3


def test_local_frequency_and_settled_gate_sensitivity():
    # vgate 0 until 10 ns, +40 mV to 20 ns, -40 mV to 30 ns; f = 4 GHz + 165 MHz/V vgate
    step = 0.5e-12
    time = np.arange(0, 30e-9 + step / 2, step)
    vgate = np.where(time < 10e-9, 0.0, np.where(time < 20e-9, 0.04, -0.04))
    for k_gate in (165e6, -165e6):
        freq = 4e9 + k_gate * vgate
        waves = {"time": time, "tank": np.sin(2 * math.pi * np.cumsum(freq) * step), "vgate": vgate}
        assert model.local_frequency(waves, 1e-9, 9e-9) == pytest.approx(4e9, rel=1e-6)
        k, moved = model.settled_gate_sensitivity(waves, 10e-9, 10e-9, 3e-9)
        assert k == pytest.approx(k_gate, rel=1e-3)
        assert moved == pytest.approx(0.08, rel=1e-3)
    with pytest.raises(MeasurementError):
        model.settled_gate_sensitivity(waves, 12e-9, 10e-9, 3e-9)
    still = dict(waves, vgate=np.zeros_like(time))
    with pytest.raises(MeasurementError):
        model.settled_gate_sensitivity(still, 10e-9, 10e-9, 3e-9)
    with pytest.raises(MeasurementError):
        model.local_frequency(waves, 1e-9, 1.5e-9)


def test_isf_schedule_by_hand():
    # 0.25 ns period: dp at 2.5 + 1.25 j + 0.25 j / 10 ns, repeats after a 10-cycle gap, each run
    # ending 10 cycles after its last impulse's cycle began
    runs = model_sim.isf_schedule(0.25e-9, 1e-15)
    assert list(runs) == list(model_sim.ISF_SITES)
    dp, dp_end = runs["dp"]
    assert [impulse[2] for impulse in dp[:3]] == pytest.approx([2.5e-9, 3.775e-9, 5.05e-9])
    assert all(impulse[0] == "dp" and not impulse[4] and impulse[3] == 1e-15 for impulse in dp[:10])
    repeats = dp[10:]
    assert [impulse[1] for impulse in repeats] == list(model_sim.ISF_LINEARITY_SLOTS)
    assert all(impulse[4] and impulse[3] == 2e-15 for impulse in repeats)
    assert repeats[0][2] == pytest.approx((2.5 + 55 * 0.25 + 1 / 10 * 0.25) * 1e-9)
    assert dp_end == pytest.approx((2.5 + 80 * 0.25) * 1e-9)
    for site in ("dn", "tap"):
        impulses, end = runs[site]
        assert len(impulses) == 10 and all(impulse[0] == site for impulse in impulses)
        assert impulses[-1][2] == pytest.approx((2.5 + 45.9 * 0.25) * 1e-9)
        assert end == pytest.approx((2.5 + 55 * 0.25) * 1e-9)
    assert model_sim.isf_gate_step_s(runs) == dp_end


def test_isf_pulses_carry_the_charge():
    runs = model_sim.isf_schedule(0.25e-9, 3e-15)
    text = model_sim.isf_pulses(runs["dn"][0], "dn")
    values = [float(word.rstrip("n")) for word in text[4:-1].split()]
    time, current = np.array(values[0::2]) * 1e-9, np.array(values[1::2])
    assert np.trapezoid(current, time) == pytest.approx(10 * 3e-15, rel=1e-3)
    assert time[np.argmax(current)] == pytest.approx(2.5e-9, abs=1e-13)
    with pytest.raises(MeasurementError):
        model_sim.isf_pulses(runs["dn"][0], "dp")


def test_isf_deck_runs_each_site_alone():
    runs = model_sim.isf_schedule(0.25e-9, 1e-15)
    deck = model_sim.isf_deck("header.spice", "cells.spice", True, {"band": 5, "vtune": 0.6}, runs)
    control = deck[deck.index(".control"):]
    for site in model_sim.ISF_SITES:
        block = control[control.index(f"alterparam isf_{site} = 1"):]
        block = block[:block.index("wrdata")]
        assert all(f"alterparam isf_{other} = 1" not in block for other in model_sim.ISF_SITES
                   if other != site)
        assert f"tran 2p {runs[site][1] * 1e9:.4f}n" in block
    step_ns = model_sim.isf_gate_step_s(runs) * 1e9
    assert f"tran 2p {step_ns + 2 * model_sim.GATE_CHECK_NS:.4f}n" in control
    assert f"{step_ns + 0.05:.4f}n 2e-05" in deck


def test_kick_charge_in_both_transient_decks():
    # 8 mA over 60 ps flat and two 20 ps edges: 0.64 pC from dn into dp at 0.1 ns
    words = model_sim.KICK.split()
    assert words[1:3] == ["xvco.dn", "xvco.dp"]
    pulse = model_sim.KICK[model_sim.KICK.index("(") + 1:model_sim.KICK.index(")")]
    low, high, delay, rise, fall, width = [model_sim.spice_number(word) for word in pulse.split()]
    assert (high - low) * (width + (rise + fall) / 2) == pytest.approx(0.64e-12, rel=1e-9)
    assert delay == pytest.approx(0.1e-9)
    runs = model_sim.isf_schedule(0.25e-9, 1e-15)
    assert model_sim.KICK in model_sim.isf_deck("header.spice", "cells.spice", True,
                                                 {"band": 5, "vtune": 0.6}, runs)
    transient = model_sim.transient_deck("header.spice", "cells.spice", True)
    assert model_sim.KICK in transient and "seed" not in transient


def site_responses(freq, q_max, site, noise=None):
    impulses, end = model_sim.isf_schedule(1 / freq, 0.01 * q_max)[site]
    reference, perturbed = ideal_tank_runs(freq, impulses, q_max, end)
    return model.impulse_responses(reference, perturbed, impulses, freq,
                                   model_sim.ISF_SKIP_CYCLES / freq, end)


def test_isf_from_synthetic_crossings():
    # each run ends where its schedule does, so the last impulse has no spare cycles
    freq, q_max = 4.2e9, 0.8e-12
    responses = []
    for site in model_sim.ISF_SITES:
        responses += site_responses(freq, q_max, site)
    assert len(responses) == 3 * model_sim.ISF_PHASES + len(model_sim.ISF_LINEARITY_SLOTS)
    for response in responses:
        expected = -math.sin(response["x"])
        assert response["dphi"] / response["charge"] * q_max == pytest.approx(expected, abs=2e-3)
    # the slots spread over the whole cycle
    x = sorted(r["x"] for r in responses if r["site"] == "dp" and not r["repeat"])
    assert max(np.diff(x)) < 2 * (2 * math.pi / model_sim.ISF_PHASES)
    sites, linearity = model.isf_sites(responses, q_max)
    dc, rms = model.gamma_dc_rms(sites["dp"]["coefficients"] * q_max)
    assert rms == pytest.approx(1 / math.sqrt(2), rel=5e-3)
    assert abs(dc) < 5e-3
    assert sites["dp"]["coefficients"][2] * q_max == pytest.approx(-1.0, abs=5e-3)
    assert linearity == pytest.approx(1.0, abs=5e-3)


def test_isf_linearity_of_a_compressed_response():
    # the repeats at twice the charge move the phase 1.8 times as far: linearity 0.9
    x = 2 * math.pi * np.arange(16) / 16
    q_max = 1e-12
    responses = [{"site": site, "x": value, "charge": 1e-14, "repeat": False,
                  "dphi": -math.sin(value) * 1e-14 / q_max}
                 for site in model_sim.ISF_SITES for value in x]
    repeats = [{"site": "dp", "x": x[slot], "charge": 2e-14, "repeat": True,
                "dphi": -0.9 * math.sin(x[slot]) * 2e-14 / q_max} for slot in (2, 6, 10, 14)]
    sites, linearity = model.isf_sites(responses + repeats, q_max)
    assert linearity == pytest.approx(0.9, rel=1e-6)
    weak = [dict(r, x=0.0) for r in repeats]
    with pytest.raises(MeasurementError):
        model.isf_sites(responses + weak, q_max)


def test_isf_runs_that_differ_early_end_early_or_lose_a_crossing_fail():
    freq, q_max = 4.2e9, 0.8e-12
    impulses, end = model_sim.isf_schedule(1 / freq, 0.01 * q_max)["dn"]
    reference, perturbed = ideal_tank_runs(freq, impulses, q_max, end)
    skip = model_sim.ISF_SKIP_CYCLES / freq
    early = dict(perturbed, tank=np.cos(2 * math.pi * freq * perturbed["time"] + 0.05))
    with pytest.raises(MeasurementError):
        model.impulse_responses(reference, early, impulses, freq, skip, end)
    flat = dict(perturbed, tank=np.where(perturbed["time"] > 15e-9, 0.0, perturbed["tank"]) - 1e-3)
    with pytest.raises(MeasurementError):
        model.impulse_responses(reference, flat, impulses, freq, skip, end)
    with pytest.raises(MeasurementError):
        model.impulse_responses(reference, reference, impulses, freq, skip, end)
    short = {name: values[perturbed["time"] < end - 2 / freq] for name, values in perturbed.items()}
    with pytest.raises(MeasurementError):
        model.impulse_responses(reference, short, impulses, freq, skip, end)


def test_isf_of_an_ideal_differential_tank_in_ngspice(tmp_path):
    # 2 nH across the drains, 2 pF from each to ground (1 pF across), 1 V peak across, no loss.
    # A charge dq at one drain moves the voltage across by dq / 2 pF, so Gamma_dp = -sin(x) / 2
    # and Gamma_dn = +sin(x) / 2 in units of q_max = 1 pC. A 1 kohm loss across the tank at
    # 300 K then gives L = kT / (R q_max^2 dw^2) = -129.79 dBc/Hz at 1 MHz, as does Leeson's
    # expression with F = 1. The charge is small because nothing restores the amplitude.
    inductance, capacitance = 2e-9, 2e-12
    freq = 1 / (2 * math.pi * math.sqrt(inductance * capacitance / 2))
    q_max = capacitance / 2 * 1.0
    runs = {site: model_sim.isf_schedule(1 / freq, 0.001 * q_max)[site] for site in ("dp", "dn")}
    sources = "".join(f"vpulse_{site} pulse_{site} 0 {model_sim.isf_pulses(impulses, site)}\n"
                      f"gimp_{site} 0 {site} pulse_{site} 0 {{isf_{site}}}\n"
                      for site, (impulses, _) in runs.items())
    stop = max(end for _, end in runs.values()) * 1e9
    lines = ["ideal differential LC tank with charge impulses\n",
             ".param isf_dp = 0\n.param isf_dn = 0\n",
             f"l1 dp dn {inductance}\n", f"c1 dp 0 {capacitance}\n", f"c2 dn 0 {capacitance}\n",
             "rdp dp 0 1e15\nrdn dn 0 1e15\n", sources, ".ic v(dp)=0.5 v(dn)=-0.5\n",
             ".control\nset wr_singlescale\nset wr_vecnames\noption method=trap reltol=1e-6\n",
             f"tran 0.5p {stop:.4f}n 0 0.5p uic\nlet tank = v(dp) - v(dn)\n",
             "wrdata reference.dat tank\ndestroy all\n"]
    for site, (_, end) in runs.items():
        lines += [f"alterparam isf_{other} = {int(other == site)}\n" for other in runs]
        lines += [f"reset\ntran 0.5p {end * 1e9:.4f}n 0 0.5p uic\nlet tank = v(dp) - v(dn)\n",
                  f"wrdata {site}.dat tank\ndestroy all\n"]
    model_sim.run_deck(str(tmp_path), "tank", "".join(lines) + ".endc\n.end\n")
    reference = model_sim.read_wrdata(str(tmp_path / "reference.dat"))
    measured = model.local_frequency(reference, 1e-9, stop * 1e-9 - 1e-9)
    assert measured == pytest.approx(freq, rel=2e-3)

    sites = {}
    for site, (impulses, end) in runs.items():
        perturbed = model_sim.read_wrdata(str(tmp_path / f"{site}.dat"))
        responses = [r for r in model.impulse_responses(reference, perturbed, impulses, measured,
                                                        model_sim.ISF_SKIP_CYCLES / measured, end)
                     if not r["repeat"]]
        gamma = np.array([r["dphi"] / r["charge"] * q_max for r in responses])
        x = np.array([r["x"] for r in responses])
        sign = -1 if site == "dp" else 1
        assert np.max(np.abs(gamma - sign * 0.5 * np.sin(x))) < 0.01
        sites[site] = {"coefficients": model.fourier_fit(x, gamma / q_max, model.ISF_HARMONICS)}
    sites["tap"] = {"coefficients": np.zeros_like(sites["dp"]["coefficients"])}

    quiet = (np.zeros(4), np.zeros(4), np.zeros(4))
    density = 4 * BOLTZMANN_300K / 1000
    terms = model.isf_contributions(sites, {"p": quiet, "n": quiet},
                                    {"offset": 0.0, "h1": 0.0, "h2": 0.0}, density)
    value = model.isf_dbc(terms["tank"], 1e6)
    assert value == pytest.approx(-129.79, abs=0.05)
    q = 2 * math.pi * freq * 1000 * capacitance / 2
    assert model.leeson_dbc(1, 300, 1.0, 1000, freq, q, 1e6) == pytest.approx(value, abs=0.2)


def test_two_point_noise_sweep_in_ngspice(tmp_path):
    # 1 kohm || 1 kohm with 318.31 pF at 27 C: sqrt(4kT 500 ohm) = 2.8787 nV/rtHz, one pole at
    # 1 MHz, so 1/sqrt(2) of it at 1 MHz and 1/sqrt(1 + 1e4) at 100 MHz
    deck = ("resistor noise through two points\n"
            "vin in 0 dc 0 ac 1\nr1 in out 1k\nr2 out 0 1k\nc1 out 0 318.31p\n.control\n"
            + "".join(model_sim.noise_pair("out", "vin", (1e6, 1e8), ("low", "high")))
            + ".endc\n.end\n")
    values = model_sim.printed_values(model_sim.run_deck(str(tmp_path), "noise", deck))
    density = math.sqrt(4 * 1.380649e-23 * 300.15 * 500)
    assert model_sim.need(values, "low") == pytest.approx(density / math.sqrt(2), rel=1e-3)
    assert model_sim.need(values, "high") == pytest.approx(density / math.sqrt(1 + 1e4), rel=1e-3)


def isf_point(pn_first, pn_second):
    coefficients = np.zeros(2 * model.ISF_HARMONICS + 1)
    coefficients[2] = -1e12
    sites = {site: {"coefficients": coefficients, "fit_residual": 0.01}
             for site in model_sim.ISF_SITES}
    terms = {name: -130.0 for name, _ in model.ISF_TERMS}
    isf = {"terms": terms, "pn_dbc": pn_second, "sites": sites, "linearity": 1.0, "freq": 4e9,
           "q_max": 1e-12, "k_gate_settled": 2e8, "gate_step_v": 0.08, "k_tail_isf": -4e10,
           "drift": 1e-3}
    return {"band": 5, "vtune": 0.6, "pn_dbc": pn_first, "k_tail": -4.5e10, "k_gate": 2.3e8,
            "isf": isf}


def test_isf_report_figures(capsys):
    for first, second, gap, word in ((-114.0, -112.0, 2.0, "above"), (-112.0, -114.5, -2.5, "below")):
        model.report_isf(isf_point(first, second), "tt")
        values = model_sim.printed_values(capsys.readouterr().out)
        assert values["pn_isf_1mhz_dbc"] == pytest.approx(second, abs=1e-3)
        assert values["pn_gap_db"] == pytest.approx(gap, abs=1e-3)
        model.report_isf(isf_point(first, second), "tt")
        assert f"{abs(gap):.1f} dB {word} the first" in capsys.readouterr().out
