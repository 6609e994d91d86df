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

The table below gives each band's range over vtune 0.2 to 1.0 V at tt (1.2 V, 27 C) on the
extracted core, from one run of `signoff sim signoff/shuvik.toml tune --corner tt --samples 0` (the
command that `make sim` runs), written by `python3 -m shuvik.summary` from that run.

| Band | Frequency (GHz) | Kvco at 0.6 V (MHz/V) | Tank, least (mV pk diff) | Output, least (mV pk diff) | Supply (mA) |
|---|---|---|---|---|---|
| 0 | 4.272 to 4.468 | 326 | 1187 | 701 | 5.94 |
| 1 | 4.144 to 4.320 | 299 | 1179 | 701 | 5.93 |
| 2 | 4.028 to 4.188 | 270 | 1166 | 700 | 5.93 |
| 3 | 3.923 to 4.070 | 248 | 1151 | 700 | 5.92 |
| 4 | 3.798 to 3.962 | 278 | 1132 | 700 | 5.93 |
| 5 | 3.709 to 3.863 | 255 | 1112 | 700 | 5.92 |
| 6 | 3.626 to 3.771 | 241 | 1092 | 699 | 5.92 |
| 7 | 3.549 to 3.684 | 230 | 1071 | 698 | 5.90 |

The tune figures at every corner follow, each cell giving the extracted core first and the
schematic leaves second. The extracted figures come from one run of `signoff sim
signoff/shuvik.toml tune --corner CORNER --samples 0` a corner, on the netlist and deck that the
sign-off simulates. The schematic figures come from one run of `signoff sim bench/blocks/blocks.toml
tune --corner CORNER` a corner, on the leaves without estimated wire loads, which is why they sit
about 0.4 GHz higher at the top of the range.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| bands_ok | at least 8 | 8 / 8 | 8 / 8 | 8 / 8 | 8 / 8 | 8 / 8 |
| f_low_ghz | at most 3.7 | 3.549 / 3.621 | 3.486 / 3.555 | 3.473 / 3.544 | 3.617 / 3.691 | 3.612 / 3.689 |
| f_high_ghz | at least 4.3 | 4.468 / 4.915 | 4.446 / 4.904 | 4.455 / 4.916 | 4.480 / 4.908 | 4.494 / 4.927 |
| overlap_min_mhz | at least 0 | 38.7 / 70.7 | 14.4 / 40.7 | 22.9 / 51.0 | 60.9 / 98.7 | 66.3 / 102.6 |
| kvco_ratio | at most 2 | 1.42 / 1.72 | 1.60 / 1.98 | 1.38 / 1.67 | 1.39 / 1.67 | 1.23 / 1.50 |
| vout_min_mv | at least 400 | 698 / 695 | 726 / 723 | 693 / 690 | 661 / 658 | 640 / 637 |
| idd_ma | at most 8 (tt) | 5.94 / 5.94 | 5.87 / 5.88 | 5.78 / 5.78 | 5.96 / 5.95 | 5.89 / 5.87 |
| pair_vpeak_v | at most 1.6 (project) | 1.391 / 1.420 | 1.476 / 1.509 | 1.439 / 1.465 | 1.321 / 1.348 | 1.268 / 1.290 |
| gate_swing_ratio | at least 1.0 at tt (project) | 1.08 / 1.09 | 1.26 / 1.26 | 1.17 / 1.18 | 0.98 / 0.97 | 0.91 / 0.90 |

The gate swing is a row at tt only. At ff (1.32 V) the least gate swing is 0.91 to 0.98 of the
supply, in band 7. The drawn core lowers the top of the range by about 9%, mostly through the
tank and varactor-gate wiring (section 4).

The sign-off rows on the extracted core, from the whole `.ci/run` on a clean clone described in
section 6, are below with the worst value over their corners (the mismatch row over 8 fixed-seed
samples at tt, start-up over the 16 band and vtune cases at ss_cold and ss_hot).

| Row | Figure | Limit | Worst | Where |
|---|---|---|---|---|
| osc_tt, osc | tune.bands_ok | at least 8 | 8 | every corner |
| tune_low | tune.f_low_ghz | at most 3.7 GHz | 3.617 | ff_cold |
| tune_high | tune.f_high_ghz | at least 4.3 GHz | 4.446 | ss_cold |
| tune_overlap | tune.overlap_min_mhz | at least 0 MHz | 14.4 | ss_cold |
| tune_overlap_mismatch | tune.overlap_min_mhz | at least 0 MHz | 37.6 | tt, sample 3 of 8 |
| startup | startup.t_start_ns | at most 20 ns | 6.23 | ss_hot, band 7, vtune 1.0 V |
| output | tune.vout_min_mv | at least 400 mV | 640 | ff_hot |
| idd | tune.idd_ma | at most 8 mA | 5.94 | tt |
| kvco | tune.kvco_ratio | at most 2 | 1.60 | ss_cold |
| pushing (stretch) | push.pushing_mhz_per_v | at most 100 MHz/V | 98.7 | ff_hot |
| tail_step (project) | tail_enable.tail_step_pct | at most 2% | 0.100 | ss_cold |
| pair_vpeak (project) | tune.pair_vpeak_v | at most 1.6 V | 1.476 | ss_cold |
| gate_swing (project) | tune.gate_swing_ratio | at least 1.0 | 1.08 | tt |
| tune_high_core | tune.f_high_ghz (core deck) | at least 4.3 GHz | 4.446 | ss_cold |
| phase_noise, model_freq | model | | not built | signoff/pending |

The core draws about 4.1 mA with en low (tail_enable bench, 4.14 mA at tt), because the enable
steers the tail into a dummy load rather than cutting it (doc/design_notes.rst, section 1.5).

## 4. Drawn core

The core is drawn by layout/shuvik_core_layout.py with the kit's PCells (`make layout`), and its
layout is shown in doc/shuvik_core_layout.png (`make layout-png`). The figures below come from
`signoff run signoff/core.toml` in the run named in section 3.

The core configuration ended SIGNOFF PASS: DRC clean in the kit's KLayout deck, LVS matched
(131 devices and 14 ports), the own LU.b and wide-metal checks at zero (`make rules`), the planted
layout fault caught by LVS, and the row tune_high_core met at every corner (4.446 GHz worst, at
ss_cold, band 0 at vtune 0.2 V on the extracted core).

| Figure | Value |
|---|---|
| Area | 72,406 um2 (132.6 by 546 um) |
| Extracted wiring capacitance, all nets | 4,100 fF |
| dp, dn | 94.4, 114.9 fF |
| gp, gn | 19.6, 16.6 fF |
| tap | 91.3 fF |
| vtune | 85.1 fF |
| Varactor gate nodes, vband | 66.4, 66.5, 56.4 fF |

The per-net figures are summed from the extracted netlist (build/extracted/shuvik_core.spice) of
the same run, each capacitor counted on both its nets. Magic writes one device a finger (1,242 MOS
fingers), and the benches simulate the netlist with identical fingers folded into 97 instances with
m (layout/merge_fingers.py, design notes section 2.5).

## 5. Commands

| Command | Does |
|---|---|
| `make` | the leaf netlists and the drawn core (GDS, LVS schematic, extracted netlist) |
| `make sim` | the VCO at typical on the extracted core: frequency per band, swing and current |
| `make test` | netlists, layout, pytest, the own rule checks, then `signoff run` on each configuration in signoff/ |
| `make blocks` | the block benches at typical on the schematic leaves (bench/blocks/blocks.toml), and the schematic copies of the tune and tail_enable decks that `signoff sim bench/blocks/blocks.toml tune --corner CORNER` runs |
| `make crossings` | the block benches at the corner crossings and the tune at the passive crossings (bench/crossings/crossings.toml) |
| `make rules` | the own LU.b and wide-metal spacing checks on the drawn core |
| `make layout-png` | the layout picture in doc/ |

CI runs `.ci/run`, which installs pytest, numpy and klayout from PyPI and calls `make test`. The
kit is read from `PDK_ROOT` (default /opt/pdk).

## 6. Sign-off

The project needs the `signoff` command, which judges every bench, corner, mismatch run, layout and
planted fault against the locked limits in signoff/shuvik.limits.toml and signoff/core.limits.toml.
Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed is
listed in signoff/pending.

The planted faults are patches applied to a copy of the project. Three sit in circuits and must
fail osc_tt on the extracted core: the secondary reversed, the pair entered at 4 um (schematic and
layout script) and the varactor's gate and channel swapped (schematic generator and layout script).
One sits in the layout script alone, a pair gate strap sent to the wrong net, and must fail the
core's LVS.

A whole `.ci/run` on a clean clone with an empty HOME, on 8 cores, took 2009 s. The table gives
the time of each configuration as `make test` prints it. Every fault was caught: the three circuit
faults left 0 bands at tt, and the layout fault failed LVS.

| Step | Verdict | Time |
|---|---|---|
| installs, netlists, layout, extraction, pytest (109 passed), own rule checks | pass | about 9 s |
| `signoff run signoff/core.toml` | SIGNOFF PASS | 46 s |
| `signoff run signoff/shuvik.toml` | SIGNOFF OPEN, only phase_noise and model_freq open | 1954 s |

A tune run on the extracted core takes 12 to 19 minutes of one core, depending on how many runs
share the machine, so the 16 tune runs (five corners, eight mismatch samples, three faults)
dominate the run. That is over the 4.5 CPU-minute budget of the plan, and the whole run is over its
30-minute aim.

## 7. Layout of the repository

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
