# ============================================================================
# model.py    phase-noise and frequency model of the VCO
# ============================================================================
import csv
import math
import os
import sys

import numpy as np

from . import model_sim as sim
from .waveform import MeasurementError, average, frequency, read_wrdata, rising_crossings, window

BOLTZMANN = 1.380649e-23
OFFSET_HZ = 1.0e6
CURVE_OFFSETS_HZ = np.logspace(4, 7, 31)
TERMS = ("leeson", "vtune", "varactor_bias", "tail")
ISF_HARMONICS = 4
ISF_SAMPLES = 64
ISF_WHITE_HZ = 100e6


# ---- transformer ----------------------------------------------------------------

def winding_model(elements):
    """Whole-winding values from the four half-windings.

    L1 = Lp1 + Lp2 + 2 kpp sqrt(Lp1 Lp2), L2 likewise,
    M  = sum over the four primary-secondary pairs of k sqrt(Lp Ls),
    R1 = rp1 + rp2, R2 = rs1 + rs2, k = M / sqrt(L1 L2).
    """
    inductance = {name: value for name, (kind, _, value) in elements.items() if kind == "l"}
    primary, secondary = ("lp1", "lp2"), ("ls1", "ls2")
    self_mutual = {"p": 0.0, "s": 0.0}
    mutual = 0.0
    for name, (kind, (first, second), value) in elements.items():
        if kind != "k":
            continue
        if first not in inductance or second not in inductance:
            raise MeasurementError(f"coupling {name} names an unknown inductor")
        term = value * math.sqrt(inductance[first] * inductance[second])
        pair = {first, second}
        if pair == set(primary):
            self_mutual["p"] += term
        elif pair == set(secondary):
            self_mutual["s"] += term
        elif len(pair & set(primary)) == 1 and len(pair & set(secondary)) == 1:
            mutual += term
        else:
            raise MeasurementError(f"coupling {name} joins no known half-windings")
    l1 = inductance["lp1"] + inductance["lp2"] + 2 * self_mutual["p"]
    l2 = inductance["ls1"] + inductance["ls2"] + 2 * self_mutual["s"]
    resistance = {name: value for name, (kind, _, value) in elements.items() if kind == "r"}
    return {"l1": l1, "l2": l2, "m": mutual, "k": mutual / math.sqrt(l1 * l2),
            "r1": resistance["rp1"] + resistance["rp2"],
            "r2": resistance["rs1"] + resistance["rs2"]}


def transformer_admittance(winding, omega):
    """Y_T = Z_T^-1 with Z_T = [[R1 + jwL1, jwM], [jwM, R2 + jwL2]] (differential ports)."""
    impedance = np.array([[winding["r1"] + 1j * omega * winding["l1"], 1j * omega * winding["m"]],
                          [1j * omega * winding["m"], winding["r2"] + 1j * omega * winding["l2"]]])
    return np.linalg.inv(impedance)


# ---- core and tank -------------------------------------------------------------------

def effective_capacitances(driven, omega):
    """C1 = Im(Y1_ls) / w and C2 = Im(Y2_ls) / w at the drains and the gates.

    Y_ls is the fundamental current over the fundamental voltage of the core driven at the
    oscillation's amplitude and gate ratio: the sin^2-weighted cycle average of the incremental
    capacitance of varactors, pair and band array, with the pair's Miller share at that ratio.
    """
    return driven[0].imag / omega, driven[1].imag / omega


def small_signal_capacitances(small, gain, omega):
    """C1_ss = Im(y11 + G y12) / w and C2_ss = Im(y22 + y21 / G) / w at the DC operating point."""
    y11, y12, y21, y22 = small
    return (y11 + gain * y12).imag / omega, (y22 + y21 / gain).imag / omega


def core_admittance(losses, capacitances, omega):
    """Yc = diag(G1 + jw C1, G2 + jw C2).

    G1 = Re y11 and G2 = Re y22 are the losses from the AC point at the operating point,
    without the pair's transconductance, so the tank holds its losses alone.
    """
    return np.array([[losses[0] + 1j * omega * capacitances[0], 0.0],
                     [0.0, losses[1] + 1j * omega * capacitances[1]]])


def input_admittance(matrix):
    """Y_in = Y11 - Y12 Y21 / Y22: the tank at the drains with the gates loaded."""
    return matrix[0, 0] - matrix[0, 1] * matrix[1, 0] / matrix[1, 1]


def tank_admittance(winding, losses, capacitances, omega):
    return input_admittance(transformer_admittance(winding, omega)
                            + core_admittance(losses, capacitances, omega))


def resonance(susceptance, low, high, steps=200):
    """Lowest w in [low, high] at which Im Y_in(w) rises through zero."""
    grid = np.linspace(low, high, steps)
    values = [susceptance(omega) for omega in grid]
    for index in range(steps - 1):
        if values[index] < 0 <= values[index + 1]:
            lower, upper = grid[index], grid[index + 1]
            for _ in range(60):
                middle = 0.5 * (lower + upper)
                if susceptance(middle) < 0:
                    lower = middle
                else:
                    upper = middle
            return 0.5 * (lower + upper)
    raise MeasurementError("the tank has no resonance between "
                           f"{low / 2 / math.pi / 1e9:.2f} and {high / 2 / math.pi / 1e9:.2f} GHz")


def tank_values(winding, losses, capacitances):
    """Resonance, loss and Q of the tank.

    f = 1 / (2 pi sqrt(L_eff C_eff)), with C_eff = C1 at the drains and L_eff holding the
    secondary's reflected load; R_p = 1 / Re Y_in(w0); Q = (w0 / 2 G) dB/dw at w0.
    """
    def admittance(omega):
        return tank_admittance(winding, losses, capacitances, omega)

    low, high = 2 * math.pi * 2.5e9, 2 * math.pi * 6.5e9
    omega0 = resonance(lambda omega: admittance(omega).imag, low, high)
    step = omega0 * 1e-4
    slope = (admittance(omega0 + step).imag - admittance(omega0 - step).imag) / (2 * step)
    conductance = admittance(omega0).real
    if conductance <= 0:
        raise MeasurementError("the tank's loss conductance is not positive")
    return {"f_hz": omega0 / (2 * math.pi), "r_p": 1.0 / conductance,
            "q": omega0 * slope / (2 * conductance), "c_eff": capacitances[0],
            "l_eff": 1.0 / (omega0 ** 2 * capacitances[0])}


# ---- sensitivities from the transients --------------------------------------------------

def fit_sensitivities(windows, vtune):
    """Least-squares fit of f = f0 + Kv (vt - vtune) + Ki I_tap + Kg vg over a point's windows.

    vt and vg are averages over the same cycles as f, so steps that have not settled are read
    as they stand. f0 is the frequency at vg = 0, where the gate node rests: its bias resistor
    returns to vss and carries no DC current.
    """
    design = np.array([[1.0, window["vtune"] - vtune, window["tap_a"], window["vgate"]]
                       for window in windows])
    target = np.array([window["f_hz"] for window in windows])
    if len(windows) < 5 or np.linalg.matrix_rank(design) < 4:
        raise MeasurementError("the steps do not separate vtune, tap current and gate bias")
    solution, *_ = np.linalg.lstsq(design, target, rcond=None)
    residual = float(np.max(np.abs(design @ solution - target)) / solution[0])
    return {"f0_hz": solution[0], "k_vtune": solution[1], "k_tail": solution[2],
            "k_gate": solution[3], "fit_residual": residual}


# ---- noise factor and phase noise ---------------------------------------------------------

def noise_groups(contributions, group_of):
    """Sum of squared densities by group, device totals only (V^2/Hz).

    A contribution whose name extends another's (x1.n_idid under x1.n) is a part of that
    device and is not counted again. The sum must match ngspice's total.
    """
    names = [name for name in contributions if name.startswith("onoise_")
             and name != "onoise_spectrum" and name != "onoise_total"]
    if "onoise_spectrum" not in contributions:
        raise MeasurementError("the noise output has no onoise_spectrum")
    totals = [name for name in names
              if not any(name != other and name.startswith(other + "_") for other in names)]
    groups = {"pair": 0.0, "tail": 0.0, "tank": 0.0}
    for name in totals:
        groups[group_of(name)] += contributions[name] ** 2
    total = contributions["onoise_spectrum"] ** 2
    if total <= 0 or abs(sum(groups.values()) - total) > 0.02 * total:
        raise MeasurementError("the noise contributions do not add up to the total")
    return groups


def noise_factor(groups):
    """F = 1 + (S_pair + S_tail) / S_tank: the active devices' noise against the tank loss alone."""
    if groups["tank"] <= 0:
        raise MeasurementError("no tank-loss noise")
    return 1.0 + (groups["pair"] + groups["tail"]) / groups["tank"]


def leeson_dbc(noise_factor_value, temperature_k, amplitude_v, r_p, f0_hz, q, offset_hz):
    """L = 10 log10[(2 F k T / P_s)(1 + (f0 / (2 Q df))^2)], P_s = A^2 / (2 R_p).

    A is the differential peak amplitude at the drains and R_p the differential tank
    resistance. From D. B. Leeson, "A Simple Model of Feedback Oscillator Noise Spectrum",
    Proc. IEEE, 1966, in the form of T. H. Lee, "The Design of CMOS Radio-Frequency
    Integrated Circuits", chapter on phase noise (linear time-invariant model).
    """
    if min(noise_factor_value, temperature_k, amplitude_v, r_p, f0_hz, q, offset_hz) <= 0:
        raise MeasurementError("Leeson's expression needs positive values")
    power = amplitude_v ** 2 / (2 * r_p)
    ratio = (f0_hz / (2 * q * offset_hz)) ** 2
    return 10 * math.log10(2 * noise_factor_value * BOLTZMANN * temperature_k / power * (1 + ratio))


def fm_dbc(sensitivity, density_squared, offset_hz):
    """L = 10 log10[K^2 S_x / (2 df^2)]: narrowband FM by a noise of one-sided density S_x.

    K in Hz per unit of x, S_x in unit^2/Hz. From the relation L(f) = S_phi(f) / 2 with
    S_phi = S_f / f^2 of IEEE Std 1139, definitions of physical quantities for fundamental
    frequency and time metrology.
    """
    if density_squared < 0 or offset_hz <= 0:
        raise MeasurementError("an FM term needs a non-negative density and a positive offset")
    value = sensitivity ** 2 * density_squared / (2 * offset_hz ** 2)
    if value <= 0:
        return -math.inf
    return 10 * math.log10(value)


def power_sum_dbc(terms):
    """10 log10 of the sum of 10^(L/10) over the terms."""
    total = sum(10 ** (term / 10) for term in terms if term != -math.inf)
    if total <= 0:
        raise MeasurementError("no phase-noise term")
    return 10 * math.log10(total)


def worst(values, key):
    """The entry with the largest value under key (the worst phase noise or error)."""
    if not values:
        raise MeasurementError("nothing to pick the worst from")
    return max(values, key=lambda entry: entry[key])


def density_at(frequency, density, offset_hz):
    """Squared density at the offset, interpolated on log scales."""
    if offset_hz < frequency[0] * 0.999 or offset_hz > frequency[-1] * 1.001:
        raise MeasurementError(f"offset {offset_hz:.3g} Hz outside the noise sweep")
    if np.any(density <= 0):
        raise MeasurementError("a noise density is not positive")
    return float(np.exp(np.interp(np.log(offset_hz), np.log(frequency), np.log(density ** 2))))


def phase_noise_terms(point, offset_hz):
    """Each term of the estimate at one offset, in dBc/Hz."""
    return {
        "leeson": leeson_dbc(point["F"], point["temperature_k"], point["tank_v"], point["r_p"],
                             point["f_model_hz"], point["q"], offset_hz),
        "vtune": fm_dbc(point["k_vtune"], density_at(*point["s_vtune"], offset_hz), offset_hz),
        "varactor_bias": fm_dbc(point["k_gate"], density_at(*point["s_gate"], offset_hz), offset_hz),
        "tail": fm_dbc(point["k_tail"], density_at(*point["s_tail"], offset_hz), offset_hz),
    }


# ---- impulse sensitivity --------------------------------------------------------------------
# After A. Hajimiri and T. H. Lee, "A General Theory of Phase Noise in Electrical Oscillators",
# IEEE J. Solid-State Circuits, 1998. The phase x is that of the fundamental of the
# differential drain voltage, which reads A cos(x), so an ideal LC tank has Gamma = -sin(x).

def crossings(time, value):
    """Rising and falling zero crossings, in time order."""
    both = np.concatenate((rising_crossings(time, value), rising_crossings(time, -value)))
    return np.sort(both)


def excess_phase(reference, perturbed, freq):
    """Excess phase of the perturbed run at each reference crossing: phi = -2 pi f dt.

    A phase advance (phi > 0) makes a crossing come early. The crossings are paired in order,
    so the two runs must keep the same count and stay within a quarter period.
    """
    first = crossings(reference["time"], reference["tank"])
    second = crossings(perturbed["time"], perturbed["tank"])
    stop = min(reference["time"][-1], perturbed["time"][-1])
    first, second = first[first < stop - 0.5 / freq], second[second < stop - 0.5 / freq]
    count = min(len(first), len(second))
    if count < 4 or abs(len(first) - len(second)) > 1:
        raise MeasurementError("the reference and impulse runs do not cross alike")
    shift = second[:count] - first[:count]
    if np.max(np.abs(shift)) > 0.25 / freq:
        raise MeasurementError("the impulses moved a crossing by more than a quarter period")
    return first[:count], -2 * math.pi * freq * shift


def carrier_phase(time, value, at, freq, cycles=3):
    """Phase x of A cos(x) at a time, from the fundamental over the cycles before it."""
    start = at - cycles / freq
    if start < time[0] or at > time[-1]:
        raise MeasurementError(f"no {cycles} cycles of the run before {at * 1e9:.3f} ns")
    sine_cosine = fundamental_parts(time, value, freq, start, at)
    theta = math.atan2(sine_cosine.real, sine_cosine.imag)
    return (2 * math.pi * freq * (at - start) - theta) % (2 * math.pi)


def fundamental_parts(time, value, freq, start, stop):
    """a + jb with value = a sin(2 pi f (t - start)) + b cos(2 pi f (t - start))."""
    grid = np.linspace(start, stop, 512, endpoint=False)
    sampled = np.interp(grid, time, value)
    phase = 2 * math.pi * freq * (grid - start)
    return complex(2 * np.mean(sampled * np.sin(phase)), 2 * np.mean(sampled * np.cos(phase)))


def impulse_responses(reference, perturbed, impulses, freq, skip_s, stop_s):
    """Phase step of each impulse: the mean excess phase after it less the mean before it.

    impulses: (site, slot, time, charge, repeat) of one run, in time order, and stop_s the end of
    that run. Each mean is taken over the crossings from skip_s after an impulse to a quarter
    period before the next one or the end, so the amplitude has settled and no crossing feels the
    next impulse. Returns dicts with site, charge, phase x, dphi and the drift over the window.
    """
    if stop_s > perturbed["time"][-1] + 1e-12:
        raise MeasurementError(f"the impulse run ends before {stop_s * 1e9:.3f} ns")
    times, phase = excess_phase(reference, perturbed, freq)
    edges = [impulse[2] for impulse in impulses] + [stop_s]
    before = phase[(times > edges[0] - 3 / freq) & (times < edges[0] - 0.25 / freq)]
    if len(before) < 2 or np.max(np.abs(before)) > 1e-9 + 1e-3 * np.max(np.abs(phase)):
        raise MeasurementError("the runs differ before the first impulse")
    if np.max(np.abs(phase[times > edges[0]])) <= 1e-9:
        raise MeasurementError("the impulses did not move the phase")
    level = float(np.mean(before))
    results = []
    for index, (site, slot, time, charge, repeat) in enumerate(impulses):
        keep = (times > time + skip_s) & (times < edges[index + 1] - 0.25 / freq)
        if np.count_nonzero(keep) < 4:
            raise MeasurementError(f"too few crossings after the impulse at {time * 1e9:.3f} ns")
        after = float(np.mean(phase[keep]))
        slope = float(np.polyfit(times[keep], phase[keep], 1)[0])
        results.append({"site": site, "slot": slot, "time": time, "charge": charge, "repeat": repeat,
                        "x": carrier_phase(perturbed["time"], perturbed["tank"], time, freq),
                        "dphi": after - level, "drift": slope * (edges[index + 1] - time - skip_s)})
        level = after
    return results


def fourier_fit(x, values, harmonics):
    """Coefficients c0, a1, b1, ... of c0 + sum a_n cos(n x) + b_n sin(n x), least squares."""
    columns = [np.ones_like(x)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * x), np.sin(n * x)]
    design = np.array(columns).T
    if len(x) < design.shape[1] or np.linalg.matrix_rank(design) < design.shape[1]:
        raise MeasurementError("too few distinct phases for the Fourier fit")
    coefficients, *_ = np.linalg.lstsq(design, values, rcond=None)
    return coefficients


def fourier_value(coefficients, x):
    x = np.asarray(x, dtype=float)
    value = np.full_like(x, coefficients[0])
    for n in range(1, (len(coefficients) - 1) // 2 + 1):
        value += coefficients[2 * n - 1] * np.cos(n * x) + coefficients[2 * n] * np.sin(n * x)
    return value


def gamma_dc_rms(coefficients):
    """Gamma_dc = c0 and Gamma_rms^2 = c0^2 + sum (a_n^2 + b_n^2) / 2 of a Fourier series."""
    dc = coefficients[0]
    rms = math.sqrt(dc ** 2 + 0.5 * float(np.sum(np.asarray(coefficients[1:]) ** 2)))
    return dc, rms


def white_weight(gamma, density):
    """Gamma_eff,rms^2 i_n^2 = mean over the cycle of Gamma(x)^2 S(x), per unit charge squared.

    A cyclostationary white source i(t) = i_n0 alpha(x) has Gamma_eff = Gamma alpha (section
    IV-E of the paper), so its power is the cycle average of Gamma^2 S(x).
    """
    gamma, density = np.asarray(gamma), np.asarray(density)
    if np.any(density < 0):
        raise MeasurementError("a noise density is negative")
    return float(np.mean(gamma ** 2 * density))


def flicker_weight(gamma, density):
    """(Gamma_eff,dc)^2 i_n^2 = [mean over the cycle of Gamma(x) sqrt(S(x))]^2.

    Only the DC term of Gamma_eff turns noise near DC into phase noise at the same offset
    (section IV-D of the paper, the 1/f^3 region), with the modulation alpha = sqrt(S(x) / S0).
    """
    gamma, density = np.asarray(gamma), np.asarray(density)
    if np.any(density < 0):
        raise MeasurementError("a noise density is negative")
    return float(np.mean(gamma * np.sqrt(density))) ** 2


def isf_dbc(weight, offset_hz):
    """L(df) = 10 log10[Gamma_eff^2 i_n^2 / (2 q_max^2 (2 pi df)^2)], eq. (21) of the paper.

    weight holds Gamma_eff^2 i_n^2 / q_max^2, that is (dphi / dq)^2 times the one-sided current
    density, in 1/s.
    """
    if weight < 0 or offset_hz <= 0:
        raise MeasurementError("an ISF term needs a non-negative weight and a positive offset")
    if weight == 0:
        return -math.inf
    return 10 * math.log10(weight / (2 * (2 * math.pi * offset_hz) ** 2))


def white_and_flicker(density_low, density_high, low_hz, high_hz):
    """S = W + K / f through two densities: W and the flicker part K / low_hz at low_hz."""
    if not 0 < low_hz < high_hz:
        raise MeasurementError("the two noise offsets are out of order")
    if not (math.isfinite(density_low) and math.isfinite(density_high)
            and density_low > 0 and density_high > 0):
        raise MeasurementError("a pair noise density is not positive")
    white = (high_hz * density_high - low_hz * density_low) / (high_hz - low_hz)
    if white < 0:
        raise MeasurementError("the pair noise falls faster than 1/f between the two offsets")
    # A device held off has no 1/f noise to show, and its density, seven decades down, rises
    # by a hair with frequency. Its flicker part is zero.
    return white, max(density_low - white, 0.0)


# ---- the run -------------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_CORNER")
    values = {}
    for name in names:
        value = os.environ.get(name)
        if not value:
            raise MeasurementError(f"{name} is not set")
        values[name] = value
    if not os.path.isdir(values["SIGNOFF_DIR"]):
        raise MeasurementError("SIGNOFF_DIR is not a folder")
    return values


def measure_transients(folder, header, netlist, flat):
    log = sim.run_deck(folder, "model_tran", sim.transient_deck(header, netlist, flat))
    vtap_dc = sim.need(sim.printed_values(log), "vtap_dc_v")
    points = []
    for band in sim.BANDS:
        waves = sim.read_band_transient(os.path.join(folder, f"model_band{band}.dat"))
        windows = sim.band_windows(waves)
        for index, vtune in enumerate(sim.VTUNE_POINTS):
            own = [window for window in windows if window["point"] == index]
            steady = [window for window in own if window["tap_a"] != 0]
            base = {name: float(np.mean([window[name] for window in steady]))
                    for name in ("tank_v", "gate_v", "tap")}
            if not all(window["gate_in_phase"] for window in own):
                raise MeasurementError(f"band {band}: the gates do not follow the drains")
            fit = fit_sensitivities(own, vtune)
            points.append({"band": band, "vtune": vtune, "f_tr_hz": fit["f0_hz"],
                           "k_vtune": fit["k_vtune"], "k_tail": fit["k_tail"],
                           "k_gate": fit["k_gate"], "fit_residual": fit["fit_residual"],
                           "tank_v": base["tank_v"], "gain": base["gate_v"] / base["tank_v"],
                           "vtap": base["tap"]})
    return vtap_dc, points


def measure_core(folder, header, netlist, caps, points, vtap_dc, vdd):
    log = sim.run_deck(folder, "model_core", sim.core_deck(header, netlist, caps, points, vtap_dc, vdd))
    values = sim.printed_values(log)
    for number, point in enumerate(points):
        omega = 2 * math.pi * point["f_tr_hz"]
        small = tuple(complex(sim.need(values, f"p{number}_{name}"))
                      for name in ("y11", "y12", "y21", "y22"))
        driven = sim.read_drive(os.path.join(folder, f"model_drive{number}.dat"), point)
        point["losses"] = (small[0].real, small[3].real)
        point["c_large"] = effective_capacitances(driven, omega)
        point["c_small"] = small_signal_capacitances(small, point["gain"], omega)


def measure_noise(folder, header, netlist, flat, devices, points, vdd):
    log = sim.run_deck(folder, "model_noise",
                       sim.noise_deck(header, netlist, flat,
                                      [{"band": p["band"], "vtune": p["vtune"],
                                        "f_hz": p["f_model_hz"]} for p in points], vdd))
    sections = sim.noise_sections(log)
    for number, point in enumerate(points):
        if number not in sections:
            raise MeasurementError(f"no noise output for point {number}")
        groups = noise_groups(sections[number],
                              lambda name: sim.contribution_group(name, devices))
        point["groups"] = groups
        point["F"] = noise_factor(groups)
        middle = sim.middle_point(number)
        for label, key in (("vt", "s_vtune"), ("gate", "s_gate")):
            point[key] = sim.spectrum(os.path.join(folder, f"model_noise{middle}_{label}.dat"))
    sim.run_deck(folder, "model_tail", sim.tail_deck(header, netlist, points))
    for number, point in enumerate(points):
        point["s_tail"] = sim.spectrum(os.path.join(folder, f"model_tail{number}.dat"))


def local_frequency(waves, start, stop):
    """Mean frequency of the tank over the whole cycles between two times."""
    return frequency(*window(waves["time"], waves["tank"], start, stop), min_cycles=3)


def settled_gate_sensitivity(reference, step_s, hold_s, window_s):
    """k_gate = df / dvg between the ends of the up and down gate steps, both settled."""
    end = reference["time"][-1]
    if end < step_s + 2 * hold_s - 1e-12:
        raise MeasurementError("the reference run ends before its gate-bias steps")
    values = []
    for stop in (step_s + hold_s, min(step_s + 2 * hold_s, end)):
        keep = (reference["time"] >= stop - window_s) & (reference["time"] <= stop)
        values.append((local_frequency(reference, stop - window_s, stop),
                       average(reference["time"][keep], reference["vgate"][keep])))
    (f_up, v_up), (f_down, v_down) = values
    if abs(v_up - v_down) < 1e-3:
        raise MeasurementError("the gate steps did not move the varactor gate bias")
    return (f_up - f_down) / (v_up - v_down), v_up - v_down


def isf_sites(responses, q_max):
    """Fourier fit of dphi / dq at each site, and the linearity of the charge at dp."""
    sites = {}
    for site in sim.ISF_SITES:
        own = [r for r in responses if r["site"] == site and not r["repeat"]]
        x = np.array([r["x"] for r in own])
        sensitivity = np.array([r["dphi"] / r["charge"] for r in own])
        coefficients = fourier_fit(x, sensitivity, ISF_HARMONICS)
        residual = sensitivity - fourier_value(coefficients, x)
        scale = max(float(np.max(np.abs(sensitivity))), 1e-30)
        sites[site] = {"coefficients": coefficients, "x": x, "gamma": sensitivity * q_max,
                       "fit_residual": float(np.sqrt(np.mean(residual ** 2))) / scale}
    repeats = [r for r in responses if r["repeat"]]
    ratios = [r["dphi"] / r["charge"] / float(fourier_value(sites[r["site"]]["coefficients"], r["x"]))
              for r in repeats]
    strong = [ratio for ratio, r in zip(ratios, repeats)
              if abs(fourier_value(sites[r["site"]]["coefficients"], r["x"])) * q_max > 0.3]
    if not strong:
        raise MeasurementError("no linearity impulse landed where Gamma is large")
    return sites, float(np.mean(strong))


def waveform_biases(reference, freq, before_s, samples):
    """Node voltages over the last whole cycle before a time, at evenly spaced phases."""
    start = before_s - 1.0 / freq
    times = start + np.arange(samples) / (samples * freq)
    x0 = carrier_phase(reference["time"], reference["tank"], start, freq)
    x = (x0 + 2 * math.pi * np.arange(samples) / samples) % (2 * math.pi)
    nodes = {name: np.interp(times, reference["time"], reference[name])
             for name in ("dp", "dn", "gp", "gn", "tap")}
    return x, nodes


def isf_contributions(sites, devices, tail, tank_density):
    """Each source's Gamma_eff^2 i_n^2 / q_max^2 at the offset, in 1/s.

    devices: side to (x, white, flicker) densities along the waveform; tail: its density at the
    offset and at the first two harmonics of the carrier.
    """
    terms = {}
    for side, node in (("p", "dp"), ("n", "dn")):
        x, white, flicker = devices[side]
        gamma = fourier_value(sites[node]["coefficients"], x)
        terms[f"pair_{side}_white"] = white_weight(gamma, white)
        terms[f"pair_{side}_flicker"] = flicker_weight(gamma, flicker)
    difference = sites["dp"]["coefficients"] - sites["dn"]["coefficients"]
    terms["tank"] = gamma_dc_rms(difference)[1] ** 2 * tank_density
    tap = sites["tap"]["coefficients"]
    harmonic = [0.5 * (tap[2 * n - 1] ** 2 + tap[2 * n] ** 2) for n in range(1, ISF_HARMONICS + 1)]
    terms["tail_low"] = tap[0] ** 2 * tail["offset"]
    terms["tail_carrier"] = harmonic[0] * tail["h1"] + sum(harmonic[1:]) * tail["h2"]
    return terms


def measure_isf(folder, header, netlist, netlist_text, flat, point):
    """The second estimate at one point: impulse sensitivity, pair noise along the waveform.

    Adds the ISF terms in dBc/Hz at OFFSET_HZ to the point, with the sites' Gamma, the charge
    linearity and the settled gate-bias sensitivity.
    """
    period = 1.0 / point["f_tr_hz"]
    q_max = point["c_eff"] * point["tank_v"]
    runs = sim.isf_schedule(period, sim.ISF_CHARGE_FRACTION * q_max)
    sim.run_deck(folder, "model_isf", sim.isf_deck(header, netlist, flat, point, runs))
    reference = read_wrdata(os.path.join(folder, "model_isf_reference.dat"))
    for name in ("tank", "dp", "dn", "gp", "gn", "tap", "vgate"):
        if name not in reference:
            raise MeasurementError(f"the ISF reference run has no {name}")

    # carrier and phase steps
    first = min(impulses[0][2] for impulses, _ in runs.values())
    step = sim.isf_gate_step_s(runs)
    freq = local_frequency(reference, first, step)
    responses = []
    for site, (impulses, end) in runs.items():
        perturbed = read_wrdata(os.path.join(folder, f"model_isf_{site}.dat"))
        if "tank" not in perturbed:
            raise MeasurementError(f"the ISF run at {site} has no tank")
        responses += impulse_responses(reference, perturbed, impulses, freq,
                                       sim.ISF_SKIP_CYCLES / freq, end)
    sites, linearity = isf_sites(responses, q_max)
    k_gate, gate_step = settled_gate_sensitivity(reference, step, sim.GATE_CHECK_NS * 1e-9,
                                                 sim.GATE_CHECK_WINDOW_NS * 1e-9)

    # pair noise along the waveform
    x, nodes = waveform_biases(reference, freq, first - period, ISF_SAMPLES)
    biases = {"p": list(zip(nodes["gp"], nodes["dp"])), "n": list(zip(nodes["gn"], nodes["dn"]))}
    log = sim.run_deck(folder, "model_isf_pair",
                       sim.pair_noise_deck(header, sim.pair_sides(netlist_text, flat), biases,
                                           (OFFSET_HZ, ISF_WHITE_HZ)))
    values = sim.printed_values(log)
    devices = {}
    for side in biases:
        white, flicker = [], []
        for index in range(ISF_SAMPLES):
            low = sim.need(values, f"n{side}{index}_0") ** 2
            high = sim.need(values, f"n{side}{index}_1") ** 2
            parts = white_and_flicker(low, high, OFFSET_HZ, ISF_WHITE_HZ)
            white.append(parts[0])
            flicker.append(parts[1])
        devices[side] = (x, np.array(white), np.array(flicker))

    # tail at the carrier's harmonics
    log = sim.run_deck(folder, "model_isf_tail",
                       sim.tail_carrier_deck(header, netlist, float(np.mean(nodes["tap"])),
                                             (freq, 2 * freq)))
    values = sim.printed_values(log)
    tail = {"offset": density_at(*point["s_tail"], OFFSET_HZ),
            "h1": sim.need(values, "tail_h0") ** 2, "h2": sim.need(values, "tail_h1") ** 2}

    tank_density = 4 * BOLTZMANN * point["temperature_k"] / point["r_p"]
    weights = isf_contributions(sites, devices, tail, tank_density)
    terms = {name: isf_dbc(weight, OFFSET_HZ) for name, weight in weights.items()}
    terms["vtune"] = point["terms"]["vtune"]
    terms["varactor_bias"] = fm_dbc(k_gate, density_at(*point["s_gate"], OFFSET_HZ), OFFSET_HZ)
    point["isf"] = {"terms": terms, "pn_dbc": power_sum_dbc(terms.values()), "sites": sites,
                    "linearity": linearity, "freq": freq, "q_max": q_max,
                    "k_gate_settled": k_gate, "gate_step_v": gate_step,
                    "k_tail_isf": sites["tap"]["coefficients"][0] / (2 * math.pi),
                    "drift": max(abs(r["drift"]) for r in responses),
                    "responses": responses, "devices": devices, "tail": tail}


def write_tables(folder, points):
    with open(os.path.join(folder, "model_points.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vtune_v", "f_transistor_ghz", "f_model_ghz", "f_err_pct",
                         "c_eff_ff", "c_swing_ff", "c_gate_ff", "l_eff_nh", "q", "r_p_ohm", "tank_v", "gate_gain", "F",
                         "k_vtune_mhz_per_v", "k_tail_mhz_per_ma", "k_gate_mhz_per_v",
                         "leeson_dbc", "vtune_dbc", "varactor_bias_dbc", "tail_dbc", "pn_dbc"])
        for p in points:
            terms = p["terms"]
            writer.writerow([p["band"], p["vtune"], f"{p['f_tr_hz'] / 1e9:.5f}",
                             f"{p['f_model_hz'] / 1e9:.5f}", f"{p['f_err_pct']:.3f}",
                             f"{p['c_eff'] * 1e15:.1f}",
                             f"{(p['c_large'][0] - p['c_small'][0]) * 1e15:.1f}",
                             f"{p['c_large'][1] * 1e15:.1f}", f"{p['l_eff'] * 1e9:.4f}",
                             f"{p['q']:.2f}", f"{p['r_p']:.1f}", f"{p['tank_v']:.4f}",
                             f"{p['gain']:.4f}", f"{p['F']:.3f}",
                             f"{p['k_vtune'] / 1e6:.2f}", f"{p['k_tail'] / 1e9:.3f}",
                             f"{p['k_gate'] / 1e6:.2f}"]
                            + [f"{terms[name]:.2f}" for name in TERMS] + [f"{p['pn_dbc']:.2f}"])
    with open(os.path.join(folder, "model_pn_curve.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vtune_v", "offset_hz"] + [f"{name}_dbc" for name in TERMS]
                        + ["pn_dbc"])
        for p in points:
            for offset in CURVE_OFFSETS_HZ:
                terms = phase_noise_terms(p, offset)
                writer.writerow([p["band"], p["vtune"], f"{offset:.6g}"]
                                + [f"{terms[name]:.2f}" for name in TERMS]
                                + [f"{power_sum_dbc(terms.values()):.2f}"])


def report(points, corner):
    print(f"Shuvik model at {corner}: extracted or schematic core as configured, "
          "frequency from tank values, phase noise at 1 MHz.")
    print("C_eff is the drains' capacitance averaged over the swing, dC its excess over the "
          "small-signal value at the operating point.")
    print("The phase noise is an estimate: Leeson's linear time-invariant expression with the "
          "noise factor from .noise at the DC operating point, plus FM terms from .noise "
          "densities times sensitivities measured in transistor transients.")
    print(f"{'band':>4} {'vtune':>5} {'f_tr':>7} {'f_mod':>7} {'err%':>6} {'C_eff':>6} {'dC':>5} "
          f"{'L_eff':>6} {'Q':>5} {'R_p':>5} {'A':>5} {'G':>5} {'F':>5} "
          f"{'Kv':>6} {'Ki':>6} {'Kg':>6} {'Lees':>7} {'vt':>7} {'vbias':>7} {'tail':>7} {'pn':>7}")
    print(f"{'':>4} {'V':>5} {'GHz':>7} {'GHz':>7} {'':>6} {'fF':>6} {'fF':>5} {'nH':>6} {'':>5} "
          f"{'ohm':>5} {'V':>5} {'':>5} {'':>5} {'MHz/V':>6} {'MHz/mA':>6} {'MHz/V':>6} "
          f"{'dBc/Hz':>7} {'':>7} {'':>7} {'':>7} {'':>7}")
    for p in points:
        t = p["terms"]
        print(f"{p['band']:>4} {p['vtune']:>5.1f} {p['f_tr_hz'] / 1e9:>7.4f} "
              f"{p['f_model_hz'] / 1e9:>7.4f} {p['f_err_pct']:>6.2f} {p['c_eff'] * 1e15:>6.1f} "
              f"{(p['c_large'][0] - p['c_small'][0]) * 1e15:>5.1f} "
              f"{p['l_eff'] * 1e9:>6.3f} {p['q']:>5.2f} {p['r_p']:>5.0f} {p['tank_v']:>5.3f} "
              f"{p['gain']:>5.3f} {p['F']:>5.2f} {p['k_vtune'] / 1e6:>6.1f} "
              f"{p['k_tail'] / 1e9:>6.2f} {p['k_gate'] / 1e6:>6.1f} {t['leeson']:>7.1f} "
              f"{t['vtune']:>7.1f} {t['varactor_bias']:>7.1f} {t['tail']:>7.1f} {p['pn_dbc']:>7.1f}")
    worst_pn = worst(points, "pn_dbc")
    total = sum(10 ** (value / 10) for value in worst_pn["terms"].values() if value != -math.inf)
    shares = ", ".join(f"{name} {100 * 10 ** (worst_pn['terms'][name] / 10) / total:.0f}%"
                       for name in TERMS)
    print(f"Worst point: band {worst_pn['band']} at vtune {worst_pn['vtune']} V, "
          f"{worst_pn['pn_dbc']:.1f} dBc/Hz; shares of the terms: {shares}.")
    print("Phase noise against offset (dBc/Hz), at the worst tuning point of bands 0 and 7:")
    offsets = (1e4, 1e5, 1e6, 1e7)
    print(f"{'band':>4} {'vtune':>5} " + " ".join(f"{offset / 1e3:>9.0f}k" for offset in offsets))
    for band in (0, 7):
        own = worst([p for p in points if p["band"] == band], "pn_dbc")
        values = [power_sum_dbc(phase_noise_terms(own, offset).values()) for offset in offsets]
        print(f"{band:>4} {own['vtune']:>5.1f} " + " ".join(f"{value:>10.1f}" for value in values))
    worst_err = worst(points, "f_err_pct")
    print(f"Largest frequency error: band {worst_err['band']} at vtune {worst_err['vtune']} V.")
    print(f"pn_1mhz_dbc = {worst_pn['pn_dbc']:.3f}")
    print(f"f_err_pct = {worst_err['f_err_pct']:.4f}")


ISF_TERMS = (("pair_p_white", "pair dp, white"), ("pair_n_white", "pair dn, white"),
             ("pair_p_flicker", "pair dp, 1/f"), ("pair_n_flicker", "pair dn, 1/f"),
             ("tank", "tank and transformer losses"), ("tail_low", "tail near DC"),
             ("tail_carrier", "tail at the carrier's harmonics"), ("vtune", "vtune (FM)"),
             ("varactor_bias", "varactor gate bias (FM)"))


def write_isf_table(folder, point):
    isf = point["isf"]
    with open(os.path.join(folder, "model_isf.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["site", "slot", "charge_fc", "x_rad", "dphi_mrad", "gamma", "gamma_fit"])
        for r in isf["responses"]:
            coefficients = isf["sites"][r["site"]]["coefficients"]
            writer.writerow([r["site"], r["slot"], f"{r['charge'] * 1e15:.4f}", f"{r['x']:.4f}",
                             f"{r['dphi'] * 1e3:.5f}",
                             f"{r['dphi'] / r['charge'] * isf['q_max']:.4f}",
                             f"{float(fourier_value(coefficients, r['x'])) * isf['q_max']:.4f}"])


def report_isf(point, corner):
    isf = point["isf"]
    q_max = isf["q_max"]
    print(f"Second estimate at {corner}, band {point['band']} at vtune {point['vtune']} V "
          "(the worst point of the first): the impulse sensitivity function of Hajimiri and Lee "
          "from charge impulses in a transistor transient, with the pair's white and 1/f noise "
          "from .noise at its bias along the waveform.")
    print(f"Carrier {isf['freq'] / 1e9:.4f} GHz, q_max = C_eff A = {q_max * 1e12:.4f} pC, "
          f"{sim.ISF_PHASES} phases a site, charge {100 * sim.ISF_CHARGE_FRACTION:.1f}% of q_max.")
    print(f"{'site':>5} {'Gamma_rms':>9} {'Gamma_dc':>9} {'residual':>9}")
    difference = isf["sites"]["dp"]["coefficients"] - isf["sites"]["dn"]["coefficients"]
    rows = [(site, isf["sites"][site]["coefficients"], isf["sites"][site]["fit_residual"])
            for site in sim.ISF_SITES] + [("dp-dn", difference, math.nan)]
    for site, coefficients, residual in rows:
        dc, rms = gamma_dc_rms(coefficients * q_max)
        print(f"{site:>5} {rms:>9.4f} {dc:>9.4f} {residual:>9.4f}")
    print(f"Charge linearity (twice the charge against the fit): {isf['linearity']:.3f}; "
          f"largest phase drift after settling {isf['drift'] * 1e3:.2f} mrad.")
    print(f"Tail sensitivity: {point['k_tail'] / 1e9:.2f} MHz/mA fitted, "
          f"{isf['k_tail_isf'] / 1e9:.2f} MHz/mA from Gamma_dc at tap.")
    print(f"Gate-bias sensitivity: {point['k_gate'] / 1e6:.1f} MHz/V fitted, "
          f"{isf['k_gate_settled'] / 1e6:.1f} MHz/V from settled steps of both varactor gates "
          f"({isf['gate_step_v'] * 1e3:.0f} mV apart).")
    total = sum(10 ** (value / 10) for value in isf["terms"].values() if value != -math.inf)
    print(f"{'contribution at 1 MHz':<34} {'dBc/Hz':>7} {'share':>6}")
    for name, label in ISF_TERMS:
        value = isf["terms"][name]
        share = 100 * 10 ** (value / 10) / total if value != -math.inf else 0.0
        print(f"{label:<34} {value:>7.1f} {share:>5.0f}%")
    gap = isf["pn_dbc"] - point["pn_dbc"]
    print(f"The second estimate is {abs(gap):.1f} dB {'above' if gap > 0 else 'below'} the first "
          "at this point.")
    print(f"pn_isf_1mhz_dbc = {isf['pn_dbc']:.3f}")
    print(f"pn_gap_db = {gap:.3f}")


def main():
    env = environment()
    folder = env["SIGNOFF_DIR"]
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    vdd = float(env["SIGNOFF_VDD"])
    temperature_k = float(env["SIGNOFF_TEMP"]) + 273.15
    try:
        with open(netlist) as handle:
            netlist_text = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {netlist}: {error}") from error
    flat = sim.flat_core(netlist_text)
    devices = sim.core_devices(netlist_text) if flat else {}
    elements = sim.read_transformer()
    winding = winding_model(elements)
    caps = sim.capacitor_subcircuit(elements)

    vtap_dc, points = measure_transients(folder, header, netlist, flat)
    measure_core(folder, header, netlist, caps, points, vtap_dc, vdd)

    for point in points:
        tank = tank_values(winding, point["losses"], point["c_large"])
        point.update(f_model_hz=tank["f_hz"], r_p=tank["r_p"], q=tank["q"],
                     c_eff=tank["c_eff"], l_eff=tank["l_eff"], temperature_k=temperature_k)
        point["f_err_pct"] = 100 * abs(point["f_model_hz"] - point["f_tr_hz"]) / point["f_tr_hz"]

    measure_noise(folder, header, netlist, flat, devices, points, vdd)
    for point in points:
        point["terms"] = phase_noise_terms(point, OFFSET_HZ)
        point["pn_dbc"] = power_sum_dbc(point["terms"].values())

    write_tables(folder, points)
    report(points, env["SIGNOFF_CORNER"])

    worst_point = worst(points, "pn_dbc")
    measure_isf(folder, header, netlist, netlist_text, flat, worst_point)
    write_isf_table(folder, worst_point)
    report_isf(worst_point, env["SIGNOFF_CORNER"])


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
