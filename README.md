# Shuvik

Shuvik is a 4 GHz transformer-feedback LC VCO hard macro on IHP SG13G2 at 1.2 V, for the clock
PLL of an accelerator die. A centre-tapped 3.5 nH transformer secondary drives the gates of the
cross-coupled sg13_lv NMOS pair with about 1.3 times the drain swing, so the gate swing exceeds the
supply while every pair voltage stays within the 1.6 V bounds of the thin-oxide devices. Eight
binary-weighted bands and an AC-coupled inversion-mode varactor cover the tuning range, and a CML
buffer drives 15 fF per side. The core (pair, varactors, band array and tail) is drawn, and every
sign-off bench simulates its extracted layout.

## 1. Block diagram

```
   vdd ---------+----------------------------------------------+------------- vdd
                |                                              |
   iref --> [shuvik_tail]  mirror 100 uA : 3.9 mA        [shuvik_buf]  CML, 375 ohm
   en   --> |  410 kohm / 10 pF filter, steered enable     |  1.8 mA     --> outp, outn
                |  tap (both centre taps)      vbn ------------>|             15 fF each
                |                                              ^ inp, inn
          +-----+------ shuvik_xfmr -----------+               | (dp, dn)
          |  primary  dp --- 2.0 nH --- dn     |
          |  secondary 3.5 nH, s1 -> gn, s2 -> gp (crossed)
          +------------------------------------+
             dp, dn, gp, gn
                |
   [shuvik_pair]      M1 d=dp g=gp, M2 d=dn g=gn, sources on vss
   [shuvik_varactor]  AC-coupled sg13_hv_pmos, channel on vtune, well on vdd,
                      a segment on vband that follows vtune when b2 is high
   [shuvik_band]      b0 b1 b2 switch 1:2:4 cap_cmim units, fixed 50 fF across the tank
                |
   vss ---------+---------------------------------------------------------------- vss
```

The transformer (shuvik_xfmr, four coupled half-windings with estimated winding capacitances) and
the buffer stay outside the drawn core. The levels above the five xschem leaves are hand-written
SPICE in spice/.

## 2. Pins

The macro's pins are listed below in the port order of shuvik_vco.

| Pin | Function |
|---|---|
| vdd, vss | Supply, 1.08 to 1.32 V |
| iref | Reference current, 100 uA sunk out of the pin (diode-connected PMOS inside) |
| en | Enable, CMOS level. Low: the core tail is steered into its dummy load (about 4.1 mA standby in the core) and the buffer tail is off. The reference, filter and cascode bias stay biased |
| vtune | Tuning voltage, 0.2 to 1.0 V. The frequency falls as vtune rises |
| b0, b1, b2 | Band code, binary. Code 0 is the highest band and code 7 the lowest |
| outp, outn | CML output, 15 fF per side |

## 3. Results

RESULTS_PLACEHOLDER

## 4. Commands

| Command | Does |
|---|---|
| `make` | the leaf netlists and the drawn core (GDS, LVS schematic, extracted netlist) |
| `make sim` | the VCO at typical on the extracted core: frequency per band, swing and current |
| `make test` | netlists, layout, pytest, the own rule checks, then `signoff run` on each configuration in signoff/ |
| `make blocks` | the block benches and the whole-VCO tune at typical on the schematic leaves (bench/blocks/blocks.toml) |
| `make crossings` | the block benches at the corner crossings and the tune at the passive crossings (bench/crossings/crossings.toml) |
| `make rules` | the own LU.b and wide-metal spacing checks on the drawn core |
| `make layout-png` | the layout picture in doc/ |

CI runs `.ci/run`, which installs pytest, numpy and klayout from PyPI and calls `make test`. The
kit is read from `PDK_ROOT` (default /opt/pdk).

## 5. Sign-off

The project needs the `signoff` command, which judges every bench, corner, mismatch run, layout and
planted fault against the locked limits in signoff/shuvik.limits.toml and signoff/core.limits.toml.
Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed is
listed in signoff/pending.

## 6. Layout of the repository

| Path | Holds |
|---|---|
| xschem/ | the five leaf cells with symbols, an xschemrc, and the script that types out the varactor sheet |
| spice/ | shuvik_vco, shuvik_core and shuvik_xfmr |
| layout/ | the core layout script, the finger-folding step for the extraction, and the own rule checks |
| bench/ | whole-VCO decks, the core tune deck, block benches in bench/blocks/ and the crossings configuration |
| shuvik/ | waveform measurements and the bench post scripts |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | pytest, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | design review table, design notes and the layout picture |
