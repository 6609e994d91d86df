# ============================================================================
# model_sim.py    simulations behind the phase-noise and frequency model
# ============================================================================
import os
import re
import resource
import subprocess

import numpy as np

from .startup import transient_fallback
from .waveform import MeasurementError, average, read_wrdata, rising_crossings

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VCO_SPICE = os.path.join(ROOT, "spice", "shuvik_vco.spice")
XFMR_SPICE = os.path.join(ROOT, "spice", "shuvik_xfmr.spice")

BANDS = tuple(range(8))
VTUNE_POINTS = (0.2, 0.6, 1.0)

# ---- transient schedule ---------------------------------------------------------
# Times in ns. Each tuning point has six windows: vtune either side, the varactor
# gates either side at the point's own vtune, then the tap current either side.
# The gate steps must not sit on a vtune step: the tuning curve bends within
# 50 mV, and gate steps taken at vtune +/- 50 mV gave about half the gate-bias
# sensitivity of settled steps at the point. The gate node has a time constant
# near 4 ns, so its windows are read as they stand, with vtune and the gate
# voltage averaged over the same cycles as the frequency. The tap steps move the
# amplitude, which settles in about a nanosecond, so they skip longer.
# vtune is driven through 100 ohm here so that its steps settle within a window;
# the 1 kohm source of the loop filter belongs to the noise deck. A 0.64 pC kick
# between the drains at 0.1 ns, as in the other benches, starts the tank near its
# final amplitude, and the first point starts at 2.5 ns: at tt every band then has
# its amplitude within 0.15% of where it rests. The gate node is still some 15 mV
# below its rest there, which the fit reads as it stands.
FIRST_POINT_NS = 2.5
MOVE_NS = 0.5
#               vtune  tap  gate  skip  length
STEPS = ((1,     0,    0,   0.3,  1.6),
         (-1,    0,    0,   0.3,  1.6),
         (0,     0,    1,   0.3,  1.6),
         (0,     0,   -1,   0.3,  1.6),
         (0,     1,    0,   1.2,  2.5),
         (0,    -1,    0,   1.2,  2.5))
# Leaner than the sign-off's gear at reltol 1e-4, for the transients of the whole VCO. Trap
# needs the shorter maximum step: at 10 ps it read the transistor frequency 0.3% low. A
# netlist line, because reset drops options set in the control section.
MODEL_OPTIONS = "method=trap reltol=1e-3"
MODEL_MAX_STEP = "5p"
VTUNE_STEP_V = 0.05
TAP_STEP_A = 0.2e-3
GATE_STEP_A = 40e-6
VTUNE_SOURCE_OHM = 100
KICK = "ikick  xvco.dn xvco.dp pulse(0 8m 0.1n 20p 20p 60p)\n"

# ---- driven core ------------------------------------------------------------------
# Each point is driven at its own transistor frequency. The fundamental of three
# cycles after the skip is within 2e-4 of that of six.
DRIVE_CYCLES = 5
DRIVE_SKIP_CYCLES = 2

# ---- noise ------------------------------------------------------------------------
FM_SWEEP = "dec 5 10k 10meg"
TIMEOUT_S = 1800


# ---- netlist names -----------------------------------------------------------------

def core_subcircuit(netlist_text, name="shuvik_core"):
    """Lines of the shuvik_core subcircuit, or another, continuation lines joined."""
    lines, inside = [], False
    for raw in netlist_text.splitlines():
        line = raw.strip()
        if re.match(rf"\.subckt\s+{name}\b", line, re.I):
            inside = True
            continue
        if inside and re.match(r"\.ends\b", line, re.I):
            return lines
        if not inside or not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    raise MeasurementError(f"no complete {name} subcircuit in the netlist")


def flat_core(netlist_text):
    """True for an extracted core, whose inner nets carry flat names such as xvar_gp."""
    return any(re.search(r"\bxvar_gp\b", line) for line in core_subcircuit(netlist_text))


def gate_nodes(prefix, flat):
    """Names of the two varactor gate nodes under an instance path."""
    if flat:
        return f"{prefix}.xvar_gp", f"{prefix}.xvar_gn"
    return f"{prefix}.xvar.gp", f"{prefix}.xvar.gn"


def core_devices(netlist_text):
    """Terminal nets of each device instance of the flat core, by lower-case name."""
    devices = {}
    for line in core_subcircuit(netlist_text):
        words = [word for word in line.split() if "=" not in word]
        if words[0][0].lower() in "xmrcdq" and len(words) >= 3:
            devices[words[0].lower()] = {
                "nets": [word.lower() for word in words[1:-1]],
                "model": words[-1].lower(),
            }
    if not devices:
        raise MeasurementError("the core subcircuit holds no devices")
    return devices


TAIL_NETS = ("tap", "iref", "vbn")


def device_group(device):
    """pair, tail or tank for one device of the flat core."""
    nets, model = device["nets"], device["model"]
    if "nmos" in model and len(nets) >= 2 and nets[0] in ("dp", "dn") and nets[1] in ("gp", "gn"):
        return "pair"
    if any(net.startswith("xtail_") or net in TAIL_NETS for net in nets):
        return "tail"
    return "tank"


def contribution_group(name, devices):
    """pair, tail or tank for one .noise contribution of the whole VCO."""
    path = name.split(".", 1)[1] if "." in name else name
    match = re.match(r"xvco\.xcore\.([^.]+)\.", path)
    if not match:
        return "tank"
    first = match.group(1).lower()
    if first == "xpair":
        return "pair"
    if first == "xtail":
        return "tail"
    if first in devices:
        return device_group(devices[first])
    return "tank"


# ---- transformer netlist ------------------------------------------------------------

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """Value of a SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise MeasurementError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read_transformer(path=XFMR_SPICE):
    """Elements of the shuvik_xfmr subcircuit: name to (kind, nodes, value)."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    elements, inside = {}, False
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if re.match(r"\.subckt\s+shuvik_xfmr\b", line, re.I):
            inside = True
            continue
        if re.match(r"\.ends\b", line, re.I):
            if not inside:
                raise MeasurementError(f"{path}: .ends before .subckt")
            inside = False
            continue
        if not inside:
            continue
        words = line.split()
        kind = words[0][0].lower()
        if kind in "rlc" and len(words) == 4:
            elements[words[0].lower()] = (kind, (words[1].lower(), words[2].lower()),
                                          spice_number(words[3]))
        elif kind == "k" and len(words) == 4:
            elements[words[0].lower()] = ("k", (words[1].lower(), words[2].lower()),
                                          spice_number(words[3]))
        else:
            raise MeasurementError(f"{path}: unparsed line {line!r}")
    needed = ("lp1", "lp2", "ls1", "ls2", "rp1", "rp2", "rs1", "rs2")
    missing = [name for name in needed if name not in elements]
    if missing:
        raise MeasurementError(f"{path}: missing {', '.join(missing)}")
    return elements


def capacitor_subcircuit(elements):
    """The transformer's capacitors alone, as subcircuit shuvik_xfmr_caps."""
    lines = [".subckt shuvik_xfmr_caps p1 p2 pct s1 s2 sct"]
    for name, (kind, nodes, value) in elements.items():
        if kind == "c":
            lines.append(f"{name:6s} {nodes[0]:5s} {nodes[1]:5s} {value:.6e}")
    lines.append(".ends shuvik_xfmr_caps")
    return "\n".join(lines) + "\n"


# ---- running ngspice -------------------------------------------------------------------

def run_deck(folder, name, text):
    """Write a deck, run ngspice in batch and return its log; any error fails."""
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except FileNotFoundError as error:
        raise MeasurementError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise MeasurementError(f"{name}: ngspice ran out of time") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"{name}: {seconds:.1f} CPU s", flush=True)
    output = result.stdout + result.stderr
    with open(log, "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise MeasurementError(f"{name}: ngspice exited {result.returncode}, see {log}")
    lowered = output.lower()
    for marker in ("error", "aborted", "simulation interrupted", "timestep too small",
                   "not available"):
        for line in lowered.splitlines():
            if marker in line and "no error" not in line:
                raise MeasurementError(f"{name}: {line.strip()} (see {log})")
    if transient_fallback(output):
        raise MeasurementError(f"{name}: the DC operating point fell back to a transient one")
    return output


def printed_values(log):
    """name = value lines of an ngspice log; complex values as complex numbers."""
    values = {}
    pattern = re.compile(r"^([A-Za-z_][\w.#()\[\],]*)\s*=\s*([-+\d.eE]+)(?:\s*,\s*([-+\d.eE]+))?\s*$")
    for line in log.splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        try:
            real = float(match.group(2))
            imag = float(match.group(3)) if match.group(3) else None
        except ValueError:
            continue
        values[match.group(1)] = complex(real, imag) if imag is not None else real
    return values


def need(values, name):
    if name not in values:
        raise MeasurementError(f"ngspice printed no {name}")
    return values[name]


# ---- common deck parts -------------------------------------------------------------------

def band_levels(band):
    """Band-bit voltages as fractions of vdd, b0 first."""
    return band & 1, (band >> 1) & 1, (band >> 2) & 1


def deck_head(title, header, netlist, extra=""):
    return (f"{title}\n"
            f".include {header}\n"
            f".include {netlist}\n"
            f"{extra}"
            f".include {VCO_SPICE}\n"
            f".include {XFMR_SPICE}\n")


def vco_sources(vtune_source, vtune_ohm=1000):
    return ("vsup   vsup   0      {vdd}\n"
            "rsup   vsup   vdd    0.5\n"
            "iref   iref   0      100u\n"
            "ven    en_s   0      {vdd}\n"
            "ren    en_s   en     100\n"
            f"vvt    vt_s   0      {vtune_source}\n"
            f"rvt    vt_s   vt     {vtune_ohm}\n"
            "vb0    b0_s   0      {vdd*(band - 2*floor(band/2))}\n"
            "vb1    b1_s   0      {vdd*(floor(band/2) - 2*floor(band/4))}\n"
            "vb2    b2_s   0      {vdd*floor(band/4)}\n"
            "rb0    b0_s   b0     1k\n"
            "rb1    b1_s   b1     1k\n"
            "rb2    b2_s   b2     1k\n"
            "xvco   vdd 0 iref en vt b0 b1 b2 outp outn   shuvik_vco\n"
            "cloadp outp   0      15f\n"
            "cloadn outn   0      15f\n")


def pwl(points):
    """PWL source text from (time in ns, value) pairs."""
    return "pwl(" + " ".join(f"{time:.4f}n {value:.6g}" for time, value in points) + ")"


# ---- transistor transients -----------------------------------------------------------------

def point_length_ns():
    return sum(step[4] for step in STEPS)


def point_start_ns(index):
    return FIRST_POINT_NS + index * (point_length_ns() + MOVE_NS)


def transient_stop_ns():
    return point_start_ns(len(VTUNE_POINTS) - 1) + point_length_ns()


def step_schedule():
    """Windows as (point, window, start ns, skip ns, stop ns, vtune V, tap A, gate A)."""
    schedule = []
    for index, vtune in enumerate(VTUNE_POINTS):
        start = point_start_ns(index)
        for window, (s_vtune, s_tap, s_gate, skip, length) in enumerate(STEPS):
            schedule.append((index, window, start, skip, start + length,
                             vtune + s_vtune * VTUNE_STEP_V, s_tap * TAP_STEP_A,
                             s_gate * GATE_STEP_A))
            start += length
    return schedule


def staircase(levels, edge_ns=0.05):
    """PWL points of a staircase from (start ns, level) pairs; the first level holds from 0."""
    points = [(0.0, levels[0][1])]
    for (start, level), (_, previous) in zip(levels[1:], levels[:-1]):
        if level != previous:
            points += [(start, previous), (start + edge_ns, level)]
    return points


def transient_sources():
    """PWL texts of vtune, the tap current and the gate current over one band."""
    vtune_levels = [(0.0, VTUNE_POINTS[0])]
    tap_levels = [(0.0, 0.0)]
    gate_levels = [(0.0, 0.0)]
    last = len(STEPS) - 1
    for index, window, start, skip, stop, vtune, tap, gate in step_schedule():
        vtune_levels.append((start, vtune))
        tap_levels.append((start, tap))
        gate_levels.append((start, gate))
        if window == last:
            following = VTUNE_POINTS[min(index + 1, len(VTUNE_POINTS) - 1)]
            vtune_levels.append((stop, following))
            tap_levels.append((stop, 0.0))
            gate_levels.append((stop, 0.0))
    return pwl(staircase(vtune_levels)), pwl(staircase(tap_levels)), pwl(staircase(gate_levels))


def transient_deck(header, netlist, flat):
    vtune, tap, gate = transient_sources()
    gate_p, gate_n = gate_nodes("xvco.xcore", flat)
    return (deck_head("Shuvik model: transistor transients with small steps", header, netlist,
                      f".option {MODEL_OPTIONS}\n")
            + ".param band = 0\n"
            + vco_sources(vtune, VTUNE_SOURCE_OHM)
            + f"itap   0      xvco.tap  {tap}\n"
            + f"igp    0      {gate_p}  {gate}\n"
            + f"ign    0      {gate_n}  {gate}\n"
            + KICK
            + f".save v(xvco.dp) v(xvco.dn) v(xvco.gp) v(xvco.gn) v(xvco.tap) v(vt) v({gate_p}) v({gate_n})\n"
            + ".control\n"
            + "set wr_singlescale\n"
            + "set wr_vecnames\n"
            + "op\n"
            + "let vtap_dc_v = v(xvco.tap)\n"
            + "print vtap_dc_v\n"
            + "destroy all\n"
            + "foreach code " + " ".join(str(band) for band in BANDS) + "\n"
            + "  alterparam band = $code\n"
            + "  reset\n"
            + f"  tran 2p {transient_stop_ns():.3f}n 0 {MODEL_MAX_STEP}\n"
            + "  let tank = v(xvco.dp) - v(xvco.dn)\n"
            + "  let gate = v(xvco.gn) - v(xvco.gp)\n"
            + "  let tap = v(xvco.tap)\n"
            + "  let vtune = v(vt)\n"
            + f"  let vgate = (v({gate_p}) + v({gate_n}))/2\n"
            + "  wrdata model_band{$code}.dat tank gate tap vtune vgate\n"
            + "  destroy all\n"
            + "end\n"
            + ".endc\n.end\n")


def fundamental(time, value, freq, start, stop):
    """Complex amplitude of the sin (real) and cos (imaginary) parts at freq over [start, stop]."""
    cycles = int(np.floor((stop - start) * freq + 1e-9))
    if cycles < 1:
        raise MeasurementError("less than one cycle to analyse")
    stop = start + cycles / freq
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasurementError("analysis interval outside the run")
    grid = np.linspace(start, stop, 256 * cycles, endpoint=False)
    sampled = np.interp(grid, time, value)
    phase = 2 * np.pi * freq * grid
    return complex(2 * np.mean(sampled * np.sin(phase)), 2 * np.mean(sampled * np.cos(phase)))


def measure_window(waves, start, stop, min_cycles=3):
    """Frequency, amplitudes and average node voltages over the whole cycles in a window."""
    time = waves["time"]
    crossings = rising_crossings(time, waves["tank"])
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    cycles = len(crossings) - 1
    if cycles < min_cycles:
        raise MeasurementError(f"{cycles} cycles in the window from {start * 1e9:.2f} ns, "
                               f"{min_cycles} needed")
    first, last = crossings[0], crossings[-1]
    freq = cycles / (last - first)
    keep = (time >= first) & (time <= last)
    result = {"f_hz": freq}
    for name in ("tap", "vtune", "vgate"):
        result[name] = average(time[keep], waves[name][keep])
    result["tank_v"] = abs(fundamental(time, waves["tank"], freq, first, last))
    result["gate_v"] = abs(fundamental(time, waves["gate"], freq, first, last))
    tank_phase = fundamental(time, waves["tank"], freq, first, last)
    gate_phase = fundamental(time, waves["gate"], freq, first, last)
    result["gate_in_phase"] = (tank_phase.conjugate() * gate_phase).real > 0
    return result


def read_band_transient(path):
    waves = read_wrdata(path)
    for name in ("tank", "gate", "tap", "vtune", "vgate"):
        if name not in waves:
            raise MeasurementError(f"{path}: missing signal {name}")
    return waves


def band_windows(waves):
    """Measured windows of one band, in schedule order."""
    windows = []
    for index, window, start, skip, stop, vtune, tap, gate in step_schedule():
        result = measure_window(waves, (start + skip) * 1e-9, stop * 1e-9)
        result.update(point=index, window=window, vtune_set=vtune, tap_a=tap, gate_a=gate)
        windows.append(result)
    return windows


# ---- driven core: admittances and large-signal capacitance ----------------------------------

def core_sources(iref_ac=""):
    """Supply, reference, enable, vtune and band sources of a core with its tank held."""
    return ("vsup   vdd    0      {vdd}\n"
            f"iref   iref   0      dc 100u{iref_ac}\n"
            "ven    en     0      {vdd}\n"
            "vvt    vt     0      0.6\n"
            "vb0    b0     0      0\n"
            "vb1    b1     0      0\n"
            "vb2    b2     0      0\n")


CORE = "xcore  vdd 0 iref en vt b0 b1 b2 dp dn gp gn tap vbn   shuvik_core\n"
BUFFER = ("xbuf   vdd 0 dp dn outp outn vbn en                shuvik_buf\n"
          "cloadp outp   0      15f\n"
          "cloadn outn   0      15f\n")


def core_fixture(transformer_caps):
    return (transformer_caps
            + core_sources()
            + "vtap   tap    0      0.6\n"
            + CORE
            + "xcaps  dp dn tap gn gp tap                         shuvik_xfmr_caps\n"
            + BUFFER)


def noise_sweep(output, source, path):
    """A noise sweep of the FM band with its spectrum written to a file."""
    return [f"noise v({output}) {source} {FM_SWEEP}\n",
            "setplot previous\n",
            f"wrdata {path} onoise_spectrum\n",
            "destroy all\n"]


def core_deck(header, netlist, transformer_caps, points, vtap_dc, vdd):
    """AC two-port at the operating point, then a driven transient at each point.

    points: list of dicts with band, vtune, tank_v (differential peak), gain and vtap.
    """
    lines = [deck_head("Shuvik model: core admittances and driven capacitance", header, netlist),
             core_fixture(transformer_caps),
             f"vdp    dp     0      dc {vtap_dc:.6f} ac 0.5     sin({vtap_dc:.6f} 0 4e9)\n",
             f"vdn    dn     0      dc {vtap_dc:.6f} ac 0.5 180 sin({vtap_dc:.6f} 0 4e9)\n",
             f"vgn    gn     0      dc {vtap_dc:.6f} ac 0       sin({vtap_dc:.6f} 0 4e9)\n",
             f"vgp    gp     0      dc {vtap_dc:.6f} ac 0       sin({vtap_dc:.6f} 0 4e9)\n",
             ".control\nset wr_singlescale\nset wr_vecnames\n"]
    for number, point in enumerate(points):
        drive = point["f_tr_hz"]
        period = 1.0 / drive
        bits = band_levels(point["band"])
        amplitude = point["tank_v"] / 2
        gate = point["gain"] * amplitude
        lines.append(f"* point {number}: band {point['band']} vtune {point['vtune']}\n")
        for bit, level in zip(("vb0", "vb1", "vb2"), bits):
            lines.append(f"alter {bit} dc = {level * vdd:.4f}\n")
        lines.append(f"alter vvt dc = {point['vtune']}\n")
        lines.append(f"alter @vtap[dc] = {vtap_dc:.6f}\n")
        for source in ("vdp", "vdn", "vgn", "vgp"):
            lines.append(f"alter @{source}[dc] = {vtap_dc:.6f}\n")
            lines.append(f"alter @{source}[sin] = [ {vtap_dc:.6f} 0 {drive:.6e} ]\n")
        # port 1: drains, differential 1 V
        lines += ["alter @vdp[acmag] = 0.5\n", "alter @vdn[acmag] = 0.5\n",
                  "alter @vgn[acmag] = 0\n", "alter @vgp[acmag] = 0\n",
                  f"ac lin 1 {drive:.6e} {drive:.6e}\n",
                  f"let p{number}_y11 = (i(vdn) - i(vdp))/2\n",
                  f"let p{number}_y21 = (i(vgp) - i(vgn))/2\n",
                  f"print p{number}_y11 p{number}_y21\n",
                  "destroy all\n"]
        # port 2: gates, gn positive with dp
        lines += ["alter @vdp[acmag] = 0\n", "alter @vdn[acmag] = 0\n",
                  "alter @vgn[acmag] = 0.5\n", "alter @vgn[acphase] = 0\n",
                  "alter @vgp[acmag] = 0.5\n", "alter @vgp[acphase] = 180\n",
                  f"ac lin 1 {drive:.6e} {drive:.6e}\n",
                  f"let p{number}_y22 = (i(vgp) - i(vgn))/2\n",
                  f"let p{number}_y12 = (i(vdn) - i(vdp))/2\n",
                  f"print p{number}_y22 p{number}_y12\n",
                  "destroy all\n",
                  "alter @vgp[acmag] = 0\n", "alter @vgn[acmag] = 0\n",
                  "alter @vgp[acphase] = 0\n"]
        # large signal: drains and gates at the transient's amplitudes
        vcm = point["vtap"]
        drives = {"vdp": amplitude, "vdn": -amplitude, "vgn": gate, "vgp": -gate}
        for source, peak in drives.items():
            lines.append(f"alter @{source}[dc] = {vcm:.6f}\n")
            lines.append(f"alter @{source}[sin] = [ {vcm:.6f} {peak:.6f} {drive:.6e} ]\n")
        lines.append(f"alter @vtap[dc] = {vcm:.6f}\n")
        lines += [f"tran 1p {(DRIVE_CYCLES + 0.5) * period * 1e9:.4f}n 0 5p\n",
                  "let i1 = (i(vdn) - i(vdp))/2\n",
                  "let i2 = (i(vgp) - i(vgn))/2\n",
                  f"wrdata model_drive{number}.dat i1 i2\n",
                  "destroy all\n"]
    lines.append(".endc\n.end\n")
    return "".join(lines)


def read_drive(path, point):
    """Large-signal admittances of the driven core at the drive frequency."""
    waves = read_wrdata(path)
    for name in ("i1", "i2"):
        if name not in waves:
            raise MeasurementError(f"{path}: missing signal {name}")
    drive = point["f_tr_hz"]
    period = 1.0 / drive
    start = DRIVE_SKIP_CYCLES * period
    stop = DRIVE_CYCLES * period
    drain = point["tank_v"]
    gate = point["gain"] * point["tank_v"]
    current1 = fundamental(waves["time"], waves["i1"], drive, start, stop)
    current2 = fundamental(waves["time"], waves["i2"], drive, start, stop)
    return current1 / drain, current2 / gate


# ---- noise -------------------------------------------------------------------------------------

def middle_point(number):
    """Index of the middle tuning point of the band that holds point number."""
    per_band = len(VTUNE_POINTS)
    return (number // per_band) * per_band + per_band // 2


def noise_deck(header, netlist, flat, points, vdd):
    """Noise of the whole VCO at its DC operating point.

    points: dicts with band, vtune and f_hz (the model's frequency), band by band in
    VTUNE_POINTS order. The densities at vtune and at the mean of the two varactor gates come
    from resistors and do not follow the varactor's state, so they are swept at each band's
    middle point. The mean keeps any noise that the two gates share.
    """
    gate_p, gate_n = gate_nodes("xvco.xcore", flat)
    lines = [deck_head("Shuvik model: noise at the operating point", header, netlist,
                       ".option sparse rshunt=1e12\n"),
             ".param band = 0\n",
             vco_sources("dc 0.6"),
             "iin    0      xvco.dp  dc 0 ac 1\n",
             f"bgate  gate_mean 0  v=(v({gate_p}) + v({gate_n}))/2\n",
             ".control\nset wr_singlescale\nset wr_vecnames\n"]
    for number, point in enumerate(points):
        bits = band_levels(point["band"])
        for bit, level in zip(("vb0", "vb1", "vb2"), bits):
            lines.append(f"alter {bit} dc = {level * vdd:.4f}\n")
        lines += [f"alter vvt dc = {point['vtune']}\n",
                  f"noise v(xvco.dp,xvco.dn) iin lin 1 {point['f_hz']:.6e} {point['f_hz']:.6e} 1\n",
                  f"echo \"model point {number}\"\n",
                  "print all\n",
                  f"echo \"model point {number} end\"\n",
                  "destroy all\n"]
        if middle_point(number) != number:
            continue
        for label, node in (("vt", "vt"), ("gate", "gate_mean")):
            lines += noise_sweep(node, "iin", f"model_noise{number}_{label}.dat")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def tail_deck(header, netlist, points):
    """Output noise current of the tail into the tap, held at its oscillating level."""
    lines = tail_fixture(header, netlist, "Shuvik model: tail output noise current")
    for number, point in enumerate(points):
        for source in ("vtap", "vdp", "vdn", "vgn", "vgp"):
            lines.append(f"alter {source} dc = {point['vtap']:.6f}\n")
        lines += noise_sweep("isense", "iref", f"model_tail{number}.dat")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def noise_sections(log):
    """Per point, the contributions printed after each noise run at the oscillation frequency."""
    sections = {}
    pattern = re.compile(r"model point (\d+)\s*$")
    current = None
    for line in log.splitlines():
        text = line.strip()
        match = pattern.search(text)
        if match and not text.endswith("end"):
            current = int(match.group(1))
            sections[current] = {}
            continue
        if text.endswith("end") and "model point" in text:
            current = None
            continue
        if current is None:
            continue
        parts = re.match(r"^(onoise_[\w.#:\[\]]+|inoise_[\w.#:\[\]]+)\s*=\s*([-+\d.eE]+)$", text)
        if parts:
            sections[current][parts.group(1)] = float(parts.group(2))
    return sections


def spectrum(path):
    """Frequency and noise density columns of a wrdata file of onoise_spectrum."""
    waves = read_wrdata(path)
    names = [name for name in waves if name != list(waves)[0]]
    if not names:
        raise MeasurementError(f"{path}: no noise column")
    return waves[list(waves)[0]], waves[names[0]]


# ---- impulse sensitivity ------------------------------------------------------------------
# Each site has its own run, and all runs carry the same pulse sources, scaled to zero but in the
# site's own run, so that they share every breakpoint with the reference and differ from it by
# their own impulses alone. A charge at dp or dn moves tap, which relaxes over a few cycles, and
# what an impulse leaves unsettled is then counted at the next phase of the same site. The first
# impulse comes once the amplitude has settled; the gate node's slower drift is in the reference
# as well, and drops out of the difference. Ten phases carry the fit to the fourth harmonic,
# which is 17% of the fundamental at dp and half the second harmonic at tap; eight phases lose
# it, and their fit residual at dp was 8.5% against 1.3% for sixteen.
ISF_SITES = ("dp", "dn", "tap")
ISF_PHASES = 10
ISF_SETTLE_NS = 2.5
ISF_SPACING_CYCLES = 5
ISF_SITE_GAP_CYCLES = 10
ISF_SKIP_CYCLES = 2
ISF_CHARGE_FRACTION = 0.01
ISF_LINEARITY_SITE = "dp"
ISF_LINEARITY_SCALE = 2.0
ISF_LINEARITY_SLOTS = (1, 4, 6, 9)
ISF_PULSE_S = 5e-12
GATE_CHECK_A = 20e-6
GATE_CHECK_NS = 10.0
GATE_CHECK_WINDOW_NS = 3.0


def isf_schedule(period_s, charge_c):
    """Each site's run: its impulses as (site, slot, time s, charge C, repeat) and its end in s.

    The impulses start ISF_SETTLE_NS into the run and fall ISF_SPACING_CYCLES and a fraction
    apart: slot j of ISF_PHASES is aimed at phase 2 pi j / ISF_PHASES from the run's first
    impulse. The run at ISF_LINEARITY_SITE then repeats some slots with a larger charge. A run
    ends ISF_SITE_GAP_CYCLES after the cycle of its last impulse began, so that the last impulse
    keeps as many crossings to measure as the others.
    """
    runs = {}
    for site in ISF_SITES:
        groups = [[(slot, 1.0, False) for slot in range(ISF_PHASES)]]
        if site == ISF_LINEARITY_SITE:
            groups.append([(slot, ISF_LINEARITY_SCALE, True) for slot in ISF_LINEARITY_SLOTS])
        cycles = 0
        impulses = []
        for group in groups:
            for slot, scale, repeat in group:
                time = ISF_SETTLE_NS * 1e-9 + (cycles + slot / ISF_PHASES) * period_s
                impulses.append((site, slot, time, scale * charge_c, repeat))
                cycles += ISF_SPACING_CYCLES
            cycles += ISF_SITE_GAP_CYCLES - ISF_SPACING_CYCLES
        runs[site] = (impulses, ISF_SETTLE_NS * 1e-9 + cycles * period_s)
    return runs


def isf_gate_step_s(runs):
    """Start of the reference's gate-bias steps: the end of the longest run."""
    return max(end for _, end in runs.values())


def isf_pulses(impulses, site):
    """PWL text of the triangular current pulses at one site, in amperes."""
    points = [(0.0, 0.0)]
    for name, _, time, charge, _ in impulses:
        if name != site:
            continue
        peak = charge / ISF_PULSE_S
        points += [((time - ISF_PULSE_S) * 1e9, 0.0), (time * 1e9, peak),
                   ((time + ISF_PULSE_S) * 1e9, 0.0)]
    if len(points) == 1:
        raise MeasurementError(f"no impulse at {site}")
    return pwl(points)


def isf_deck(header, netlist, flat, point, runs):
    """The reference run with gate-bias steps after it, then each site's run with impulses.

    point: dict with band and vtune; runs: from isf_schedule. The reference continues past the
    longest run with a current into both varactor gate nodes, GATE_CHECK_A up and then down,
    for the gate-bias sensitivity with the gate nodes settled.
    """
    gate_p, gate_n = gate_nodes("xvco.xcore", flat)
    step_ns = isf_gate_step_s(runs) * 1e9
    gate = pwl([(0.0, 0.0), (step_ns, 0.0), (step_ns + 0.05, GATE_CHECK_A),
                (step_ns + GATE_CHECK_NS, GATE_CHECK_A),
                (step_ns + GATE_CHECK_NS + 0.05, -GATE_CHECK_A)])
    lines = [deck_head("Shuvik model: impulse sensitivity of the tank", header, netlist,
                       f".option {MODEL_OPTIONS}\n"),
             f".param band = {point['band']}\n",
             "".join(f".param isf_{site} = 0\n" for site in runs),
             vco_sources(f"dc {point['vtune']}"),
             f"igp    0      {gate_p}  {gate}\n",
             f"ign    0      {gate_n}  {gate}\n",
             KICK]
    for site, (impulses, _) in runs.items():
        lines += [f"vpulse_{site} pulse_{site} 0 {isf_pulses(impulses, site)}\n",
                  f"gimp_{site} 0 xvco.{site} pulse_{site} 0 {{isf_{site}}}\n"]
    lines += [f".save v(xvco.dp) v(xvco.dn) v(xvco.gp) v(xvco.gn) v(xvco.tap) "
              f"v({gate_p}) v({gate_n})\n",
              ".control\n",
              "set wr_singlescale\n",
              "set wr_vecnames\n",
              f"tran 2p {step_ns + 2 * GATE_CHECK_NS:.4f}n 0 {MODEL_MAX_STEP}\n",
              "let tank = v(xvco.dp) - v(xvco.dn)\n",
              "let dp = v(xvco.dp)\n",
              "let dn = v(xvco.dn)\n",
              "let gp = v(xvco.gp)\n",
              "let gn = v(xvco.gn)\n",
              "let tap = v(xvco.tap)\n",
              f"let vgate = (v({gate_p}) + v({gate_n}))/2\n",
              "wrdata model_isf_reference.dat tank dp dn gp gn tap vgate\n",
              "destroy all\n"]
    for site, (_, end) in runs.items():
        lines += [f"alterparam isf_{other} = {int(other == site)}\n" for other in runs]
        lines += ["reset\n",
                  f"tran 2p {end * 1e9:.4f}n 0 {MODEL_MAX_STEP}\n",
                  "let tank = v(xvco.dp) - v(xvco.dn)\n",
                  f"wrdata model_isf_{site}.dat tank\n",
                  "destroy all\n"]
    lines.append(".endc\n.end\n")
    return "".join(lines)


def pair_sides(netlist_text, flat):
    """Instance lines of each pair device, side p (d=dp g=gp) and side n, nets renamed d g s b."""
    lines = core_subcircuit(netlist_text, "shuvik_core" if flat else "shuvik_pair")
    sides = {"p": [], "n": []}
    for line in lines:
        words = line.split()
        if len(words) < 6 or "nmos" not in line.lower():
            continue
        nets = [word.lower() for word in words[1:5]]
        for side in sides:
            if nets[0] == f"d{side}" and nets[1] == f"g{side}":
                sides[side].append(" ".join([words[0], "d", "g", "s", "b"] + words[5:]))
    if not sides["p"] or not sides["n"]:
        raise MeasurementError("no pair devices on dp and dn in the netlist")
    return sides


def pair_noise_deck(header, sides, biases, frequencies):
    """Short-circuit drain noise current of each pair side at each bias along the waveform.

    biases: side to a list of (vgs, vds); frequencies: the two offsets. Prints n{side}{k}_{j}
    for the density at frequency j of bias k, in A/sqrt(Hz).
    """
    lines = ["Shuvik model: pair drain noise along the waveform\n", f".include {header}\n",
             ".option sparse\n"]
    for side, instances in sides.items():
        lines += [f".subckt isf_pair_{side} d g s b\n"] + [f"{line}\n" for line in instances]
        lines += [".ends\n",
                  f"vds_{side}  nd_{side}_s 0 0.6\n",
                  f"vsns_{side} nd_{side} nd_{side}_s 0\n",
                  f"hsns_{side} isense_{side} 0 vsns_{side} 1\n",
                  f"vgs_{side}  ng_{side} 0 dc 0.6 ac 1\n",
                  f"xpair_{side} nd_{side} ng_{side} 0 0 isf_pair_{side}\n"]
    lines.append(".control\n")
    for side, points in biases.items():
        for index, (vgs, vds) in enumerate(points):
            lines += [f"alter vgs_{side} dc = {vgs:.6f}\n",
                      f"alter vds_{side} dc = {vds:.6f}\n"]
            lines += noise_pair(f"isense_{side}", f"vgs_{side}", frequencies,
                                (f"n{side}{index}_0", f"n{side}{index}_1"))
    lines.append(".endc\n.end\n")
    return "".join(lines)


def noise_pair(output, source, frequencies, names):
    """Control lines of a two-point noise sweep that print its densities under two names.

    A sweep of a single point leaves no spectrum behind, so even one frequency takes two.
    """
    low, high = frequencies
    return [f"noise v({output}) {source} lin 2 {low:.6e} {high:.6e}\n",
            "setplot previous\n",
            f"let {names[0]} = onoise_spectrum[0]\n",
            f"let {names[1]} = onoise_spectrum[1]\n",
            f"print {names[0]} {names[1]}\n",
            "destroy all\n"]


def tail_fixture(header, netlist, title):
    # rshunt gives the extraction's floating nets a DC path: with gmin stepping alone the
    # operating point fell back to a transient one at ss_cold.
    return [deck_head(title, header, netlist, ".option sparse rshunt=1e12\n"),
            core_sources(" ac 1u"),
            "vtap   tap_s  0      0.6\n",
            "vsense tap    tap_s  0\n",
            "hsense isense 0      vsense 1\n",
            "vdp    dp     0      0.6\n",
            "vdn    dn     0      0.6\n",
            "vgn    gn     0      0.6\n",
            "vgp    gp     0      0.6\n",
            CORE + BUFFER,
            ".control\nset wr_singlescale\nset wr_vecnames\n"]


def tail_carrier_deck(header, netlist, vtap, frequencies):
    """Tail output noise current at the carrier and its second harmonic, tap held at its level.

    Prints tail_h0 and tail_h1 in A/sqrt(Hz).
    """
    lines = tail_fixture(header, netlist, "Shuvik model: tail noise at the carrier's harmonics")
    for source in ("vtap", "vdp", "vdn", "vgn", "vgp"):
        lines.append(f"alter {source} dc = {vtap:.6f}\n")
    lines += noise_pair("isense", "iref", frequencies, ("tail_h0", "tail_h1"))
    lines.append(".endc\n.end\n")
    return "".join(lines)
