# Shuvik

Shuvik is a 4 GHz transformer-feedback LC VCO hard macro on IHP SG13G2 at 1.2 V, for the clock
PLL of an accelerator die. A centre-tapped 3.7 nH transformer secondary drives the gates of the
cross-coupled sg13_lv NMOS pair with about 1.3 times the drain swing, so the gate swing exceeds the
supply while every pair voltage stays within the 1.6 V bounds of the thin-oxide devices. Eight
binary-weighted bands and an AC-coupled inversion-mode varactor cover the tuning range, and a CML
buffer drives 15 fF per side. The core (pair, varactors, band array and tail) is drawn, and every
sign-off bench simulates its extracted layout. The transformer subcircuit is written from a drawn
geometry by a segment-method tool, and a model estimates the phase noise and predicts the
frequency at every corner. A divide-by-16 leaf (shuvik_div) on the outputs feeds the PLL's divider
and a band-select search in SystemVerilog (shuvik_afc), which picks the band that holds the target
while the PLL holds vtune at 0.2 V. The datasheet is doc/datasheet.rst.

## 1. Block diagram

```
   vdd ---------+----------------------------------------------+------------- vdd
                |                                              |
   iref --> [shuvik_tail]  mirror 100 uA : 3.3 mA        [shuvik_buf]  CML, 375 ohm
   en   --> |  410 kohm / 10 pF filter, steered enable     |  1.8 mA     --> outp, outn
                |  tap (both centre taps)      vbn ------------>|             15 fF each
                |                                              ^ inp, inn
          +-----+------ shuvik_xfmr -----------+               | (dp, dn)
          |  primary  dp --- 2.1 nH --- dn     |
          |  secondary 3.7 nH, s1 -> gn, s2 -> gp (crossed)
          +------------------------------------+
             dp, dn, gp, gn
                |
   [shuvik_pair]      M1 d=dp g=gp, M2 d=dn g=gn, sources on vss
   [shuvik_varactor]  AC-coupled sg13_hv_pmos, channel on vtune, well on vdd,
                      a segment on vband that follows vtune when b2 is high
   [shuvik_band]      b0 b1 b2 switch 1:2:4 cap_cmim units
                |
   vss ---------+---------------------------------------------------------------- vss

   outp, outn --> [shuvik_div]  CML /4, TSPC /4, en --> divout (f/16, CMOS)
   clk_ref, start, ndiv, window --> [shuvik_afc] <-- divout;  band[2:0] --> b2 b1 b0
```

The transformer (shuvik_xfmr, four coupled half-windings, written by `make transformer` from a
stacked 2:3 geometry), the buffer and the divider stay outside the drawn core. The levels above the
six xschem leaves are hand-written SPICE in spice/. The search logic is afc/rtl/shuvik_afc.sv.

## 2. Pins

The macro's pins are listed below in the port order of shuvik_vco.

| Pin | Function |
|---|---|
| vdd, vss | Supply, 1.08 to 1.32 V |
| iref | Reference current, 100 uA sunk out of the pin (diode-connected PMOS inside). The pin sits at 0.47 to 0.84 V over the corners. 0 A powers the macro down, over tens of microseconds (datasheet, section 9) |
| en | Enable, CMOS level. Low: the core tail is steered into its dummy load (the core's standby current is in the datasheet, section 9) and the buffer tail is off. The reference, filter and cascode bias stay biased. After the supply and iref come up, allow the restart time (datasheet, section 9) before raising en |
| vtune | Tuning voltage, 0.2 to 1.0 V. The frequency falls as vtune rises. Input capacitance 2.4 to 4.0 pF |
| b0, b1, b2 | Band code, binary. Code 0 is the highest band and code 7 the lowest |
| outp, outn | CML output, 15 fF per side |

The divider and the search logic are cells of their own beside the macro. Their ports are listed
below.

| Cell | Port | Function |
|---|---|---|
| shuvik_div | vdd, vss, inp, inn | Supply, and the CML input from outp and outn |
| shuvik_div | en | Enable, CMOS. Low: every current stops and divout rests low |
| shuvik_div | divout | CMOS output at f/16, 20 fF load |
| shuvik_afc | clk_ref, rst_n | Reference clock, 10 to 100 MHz, and asynchronous reset (active low) |
| shuvik_afc | start | One clk_ref cycle high starts a search, also during one |
| shuvik_afc | ndiv[8:0], window[1:0] | Target ratio f_target / f_ref (37 to 430) and count window of 32 x 2^window reference cycles. The search needs a count step f_ref / 2^(window+1) of 12.5 MHz or less (datasheet, section 14.2) |
| shuvik_afc | clk_div | divout |
| shuvik_afc | band[2:0] | Band code to b2, b1, b0. Code 4 after reset |
| shuvik_afc | busy, done, range_error | Searching (vtune held at 0.2 V), band chosen, target beyond the end bands. After the supply moves, search again |

## 3. Results

The table below gives each band's range over vtune 0.2 to 1.0 V at tt (1.2 V, 27 C) on the
extracted core with the divider on the outputs, from the tune run of the whole `.ci/run` of commit
d78d73e (section 6), written by `python3 -m shuvik.summary` from that run's folder (`make sim`
runs the same bench alone).

| Band | Frequency (GHz) | Kvco at 0.6 V (MHz/V) | Tank, least (mV pk diff) | Output, least (mV pk diff) | Supply (mA) |
|---|---|---|---|---|---|
| 0 | 4.253 to 4.497 | 398 | 1119 | 682 | 5.94 |
| 1 | 4.131 to 4.356 | 367 | 1105 | 682 | 5.92 |
| 2 | 4.013 to 4.228 | 347 | 1091 | 682 | 5.92 |
| 3 | 3.897 to 4.108 | 339 | 1073 | 682 | 5.91 |
| 4 | 3.757 to 3.992 | 399 | 1059 | 682 | 5.91 |
| 5 | 3.671 to 3.876 | 371 | 1048 | 683 | 5.90 |
| 6 | 3.596 to 3.772 | 321 | 1042 | 683 | 5.90 |
| 7 | 3.529 to 3.686 | 290 | 1032 | 684 | 5.88 |

The sign-off rows follow, from the same run, each with its worst value over its corners (the
mismatch rows over 8 fixed-seed samples at tt, start-up over the 16 band and vtune cases at ss_cold
and ss_hot). In every bench the core is extracted while the buffer and divider are schematics, so
signoff reports those rows as met on the schematic. The datasheet gives every row at every corner.
The rows of the quadrature version are not built yet and stand in signoff/pending.

| Row | Figure | Limit | Worst | Where | Verdict |
|---|---|---|---|---|---|
| osc_tt, osc | tune.bands_ok | at least 8 | 8 | every corner | met on the schematic |
| tune_low | tune.f_low_ghz | at most 3.7 GHz | 3.590 | ff_hot | met on the schematic |
| tune_high | tune.f_high_ghz | at least 4.3 GHz | 4.490 | ss_hot | met on the schematic |
| tune_overlap | tune.overlap_min_mhz | at least 0 MHz | 65.2 | ss_cold | met on the schematic |
| tune_overlap_mismatch | overlap.overlap_min_mhz | at least 0 MHz | 88.6 | tt, sample 1 of 8 | met on the schematic |
| startup | startup.t_start_ns | at most 20 ns | 5.94 | ss_hot, band 7, vtune 1.0 V | met on the schematic |
| output | tune.vout_min_mv | at least 400 mV | 631 | ff_hot | met on the schematic |
| idd | tune.idd_ma | at most 8 mA | 5.94 | tt, with the divider | met on the schematic |
| kvco | tune.kvco_ratio | at most 2 | 1.43 | ss_hot | met on the schematic |
| phase_noise | model.pn_1mhz_dbc | at most -102 dBc/Hz | -112.1 | ff_hot | met on the schematic |
| model_freq | model.f_err_pct | at most 2% | 1.74 | ff_cold | met on the schematic |
| afc_tt | afc.afc_margin_mhz | at least 0 MHz | 101.1 | tt | met on the schematic |
| afc | afc.afc_margin_mhz | at least 0 MHz | 58.3 | ff_hot | met on the schematic |
| logic | logic.logic_failures | at most 0 | 0 | 3,783 cases on 13 band tables | met |
| reset | logic.reset_unknowns | at most 0 | 0 | reset test | met |
| flow | flow.flow_violations | at most 0 | 0 | routed shuvik_afc | met |
| slack_slow | flow.slack_slow_ns | at least 0 ns | 0.276 | slow, hold | met |
| slack_fast | flow.slack_fast_ns | at least 0 ns | 0.114 | fast, hold | met |
| phase_noise_stretch (stretch) | model.pn_1mhz_dbc | at most -107 dBc/Hz | -112.1 | ff_hot | met on the schematic |
| pushing (stretch, missed) | push.pushing_mhz_per_v | at most 100 MHz/V | 128.4 | ff_hot | missed on the schematic |
| tail_step (project) | tail_enable.tail_step_pct | at most 2% | 0.073 | ss_cold | met |
| pair_vpeak (project) | tune.pair_vpeak_v | at most 1.6 V | 1.491 | ss_cold | met on the schematic |
| gate_swing (project) | tune.gate_swing_ratio | at least 1.0 | 1.097 | tt | met on the schematic |
| osc_ends (project) | osc_ends.bands_ok | at least 2 | 2 | tt | met on the schematic |
| tune_low_margin (project) | tune.f_low_ghz | at most 3.626 GHz | 3.590 | ff_hot | met on the schematic |
| tune_high_margin (project) | tune.f_high_ghz | at least 4.386 GHz | 4.490 | ss_hot | met on the schematic |
| search_overlap (project) | tune.overlap_min_mhz | at least 45 MHz | 65.2 | ss_cold | met on the schematic |
| search_overlap_mismatch (project) | overlap.overlap_min_mhz | at least 45 MHz | 88.6 | tt, sample 1 of 8 | met on the schematic |
| kvco_margin (project) | tune.kvco_ratio | at most 1.6 | 1.43 | ss_hot | met on the schematic |
| pair_vpeak_margin (project) | tune.pair_vpeak_v | at most 1.5 V | 1.491 | ss_cold | met on the schematic |
| standby (project) | powerdown.idd_off_ua | at most 10 uA | 3.47 | ff_hot | met on the schematic |
| restart (project) | powerdown.t_restart_us | at most 100 us | 80.3 | ss_cold | met on the schematic |
| model_freq_tt (project) | model.f_err_pct | at most 2% | 1.33 | tt | met on the schematic |
| phase_noise_isf (project) | model.pn_isf_1mhz_dbc | at most -102 dBc/Hz | -110.3 | ff_hot | met on the schematic |
| phase_noise_agreement (project) | model.pn_gap_db | -3 to 3 dB | 2.46 | ss_cold | met on the schematic |
| div_ratio_high, div_ratio_low (project) | div.div_ratio_high, div_ratio_low | 15.9 to 16.1 | 15.997 to 16.0003 | ss_cold, ff_hot | met on the schematic |
| div_edge_fast, div_edge_slow (project) | div.div_rise_ps_min, _max | 50 to 150 ps | 62.0 to 135.6 | ff_cold, ss_hot | met on the schematic |
| div_fall_fast, div_fall_slow (project) | div.div_fall_ps_min, _max | 50 to 150 ps | 55.8 to 123.6 | ff_cold, ss_hot | met on the schematic |
| div_idd (project) | div.div_idd_ma | at most 0.8 mA | 0.637 | tt, 4.8 GHz | met on the schematic |
| div_standby (project) | div.div_idd_off_ua | at most 5 uA | 2.00 | ff_hot | met on the schematic |
| div_vpeak (project) | div.div_vpeak_v | at most 1.6 V | 1.579 | ff_cold | met on the schematic |
| div_load_p, div_load_n (project) | div.div_cin_ff, div_cin_n_ff | at most 10 fF | 8.16 | ss_cold | met on the schematic |
| search_margin (project) | logic.search_margin_mhz | at least 10 MHz | 26.3 | ff_cold's band table | met |
| drift_margin (project) | logic.drift_margin_mhz | at least 0 MHz | 16.3 | chosen on ff_hot, held on ff_cold | met |
| crossing_margin (project) | logic.crossing_margin_mhz | at least 0 MHz | 9.78 | ss_high_cold's band table | met |
| crossing_drift_margin (project) | logic.crossing_drift_margin_mhz | at least 0 MHz | 14.4 | chosen on tt_high_hot, held on tt_high_cold | met |
| tune_high_core (core) | tune.f_high_ghz (core deck) | at least 4.3 GHz | 4.488 | ss_hot, band 0, vtune 0.2 V | met |

The logic bench's rows search every target of its 5 MHz sweep at one phase of clk_div each.
Searched at all eight phases (`make search-crossings`), the same tables give 25.6 MHz
(search_margin), 11.3 MHz (drift_margin), 6.43 MHz (crossing_margin) and 10.8 MHz
(crossing_drift_margin), with no wrong choice in 14,794 searches (datasheet, section 14.2).

The phase noise is an estimate of the model: Leeson's expression with the noise factor from .noise
at the operating point, plus FM terms for vtune's 1 kohm source, the varactor bias resistors and
the tail, each with a sensitivity measured in transistor transients (doc/datasheet.rst, section 7).
A second estimate from the impulse sensitivity function of the tank, measured with charge impulses
on the extracted core and weighted with the pair's noise along the waveform, reads 1.4 to 2.5 dB
higher at every corner: the first estimate is the optimistic one.

## 4. Drawn core

The core is drawn by layout/shuvik_core_layout.py with the kit's PCells (`make layout`), and its
layout is shown in doc/shuvik_core_layout.png (`make layout-png`). The figures below come from
`signoff run signoff/core.toml` on the present layout, in the whole `.ci/run` of section 6.

The core configuration ended SIGNOFF PASS: DRC clean in the kit's KLayout deck, LVS matched
(146 devices and 14 ports), the own LU.b and wide-metal checks at zero (`make rules`), the planted
layout fault caught by LVS, the row tune_high_core met at every corner (4.488 GHz worst, at
ss_hot, band 0 at vtune 0.2 V on the extracted core, and 4.495 GHz at tt), and the two
balance rows met.

The tank is drawn in mirror image about the core's axis. Both band capacitors of a unit carry the
tank node on the top plate and the switch node on the bottom plate, the dp and dn trunks lie clear
of the capacitor plates, and every bias or power line that crosses one trunk also crosses the other.
The pair's gate straps change places at the axis, so gp and gn each run half their length next to
the devices. The b2 segment's switches and capacitor and the tail's filter resistor sit outside the
dp trunk, and the bit drivers sit beside the tail's tap capacitor.

| Figure | Value |
|---|---|
| Area | 60,519 um2 (132.6 by 456.4 um) |
| Extracted wiring capacitance, all nets | 3,847 fF |
| dp, dn | 85.2, 83.8 fF (mismatch 1.64%) |
| gp, gn | 21.7, 21.7 fF (mismatch 0.33%) |
| tap | 84.2 fF |
| vtune | 102.3 fF |
| Varactor gate nodes, vband | 74.0, 74.1, 56.4 fF |

The mismatch of a pair of nets is |a - b| over their mean. The rows tank_drain_balance and
tank_gate_balance of signoff/core.toml hold each at most 3%, from `python3 -m layout.symmetry`
run on the extracted netlist.

The per-net figures are summed from the extracted netlist (build/extracted/shuvik_core.spice) of
the same build, each capacitor counted on both its nets. Magic writes one device a finger (1,213 MOS
fingers), and the benches simulate the netlist with identical fingers folded into 96 instances with
m (layout/merge_fingers.py, design notes section 2.5).

## 5. Commands

| Command | Does |
|---|---|
| `make` | the leaf netlists and the drawn core (GDS, LVS schematic, extracted netlist) |
| `make sim` | the VCO at typical on the extracted core: frequency per band, swing and current |
| `make test` | netlists, layout, pytest, the own rule checks, then `signoff run` on each configuration in signoff/ |
| `make blocks` | the block benches at typical on the schematic leaves (bench/blocks/blocks.toml), and the schematic copies of the tune and tail_enable decks that `signoff sim bench/blocks/blocks.toml tune --corner CORNER` runs. The schematic copy of the tune deck runs without the core's wiring and reads up to 10% high (4.947 GHz against 4.498 GHz on the extracted core, band 0 at vtune 0.2 V, tt, from the design review, section 6, RR-3) |
| `make crossings` | the block benches at the corner crossings and the tune at the passive crossings (bench/crossings/crossings.toml) |
| `make rules` | the own LU.b and wide-metal spacing checks on the drawn core |
| `make layout-png` | the layout picture in doc/ |
| `make transformer` | spice/shuvik_xfmr.spice from the transformer geometry, by the segment-method tool |
| `make pins` | the iref pin voltage and vtune input capacitance at every corner (bench/pins.sp) |
| `make cosim` | the search RTL compiled for ngspice's d_cosim (build/afc/shuvik_afc_cosim.vvp) |
| `make afc-long` | the search in window 3 on the whole VCO at tt, ss_cold and ff_hot (bench/afc_long.sp), outside CI |
| `make search-crossings` | the tune bench on the extracted core at eight supply crossings (bench/crossings/search_tune.toml), their band tables in afc/tables, and the logic bench on every table with each target of its fine sweep at every phase of clk_div, outside CI |
| `make plots` | the datasheet plots in doc/, from the run folders of a whole sign-off run (RUNS=build/signoff/shuvik/spec) |
| `make tables` | the band tables of the search's testbench (afc/tables), from the tune folders of the same run |
| `make results` | the datasheet's table of every row at every corner (doc/results.rst), from the same run's values.csv |

CI runs `.ci/run`, which installs pytest, numpy, klayout and matplotlib from PyPI and calls
`make test`. The kit is read from `PDK_ROOT` (default /opt/pdk).

## 6. Sign-off

The project needs the `signoff` command, which judges every bench, corner, mismatch run, layout and
planted fault against the locked limits in signoff/shuvik.limits.toml and signoff/core.limits.toml.
Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed is
listed in signoff/pending.

The planted faults are patches applied to a copy of the project. Four sit in circuits. Three must
fail the short row osc_ends on the extracted core (bands 0 and 7 at both vtune ends, tt): the
secondary reversed, the pair entered at 4 um (schematic and layout script) and the varactor's gate
and channel swapped (schematic generator and layout script). The fourth moves a figure of the
model: the 3 pF tap capacitor left out (schematic and layout script) must fail model_freq_tt, the
model's frequency row at tt, because the model holds tap at its DC level. One sits in the search
RTL, the expected count shifted by a two-bit sum that wraps to zero in window 3
(afc_expected_count), and must fail the logic row. One sits in the layout script alone, a pair
gate strap sent to the wrong net, and must fail the core's LVS.

A whole `.ci/run` on a clean clone of commit 45dc059 with an empty HOME, held to 2 of the machine's
8 cores with `taskset -c 0,1` and with nothing else running on the machine, exited 0 in 89.3
minutes of wall time and 166.7 CPU-minutes (user plus system time of the whole `.ci/run`,
/usr/bin/time), within the budgets of 100 minutes and 180 CPU-minutes. The commits after it change
the documents alone. The core configuration ended SIGNOFF PASS and the VCO configuration SIGNOFF
OPEN, whose only failures are the eight rows of the quadrature version listed in signoff/pending.
Every fault was caught: the three osc_ends faults stopped bands 0 and 7 at tt, tap_cap_missing
raised the model's frequency error at tt above 2%, afc_expected_count failed the logic row, and
the layout fault failed LVS.

The table gives each configuration's share as `make test` prints it (bash's time of the sign-off
command and the simulations that it waits for).

| Step | Verdict | Wall | CPU |
|---|---|---|---|
| installs, netlists, layout, extraction, cosim, pytest (264 passed, 3 listed misses), own rule checks | pass | about 2.2 min | 2.2 CPU-min |
| `signoff run signoff/core.toml` | SIGNOFF PASS | 82 s | 2.2 CPU-min |
| `signoff run signoff/shuvik.toml` | SIGNOFF OPEN (the quadrature version's rows) | 5141 s | 162.3 CPU-min |

Within the VCO configuration, ngspice's analysis time sums to the figures below for each bench
(from each run's log; the model's from its own CPU lines, the logic bench and flow not included).

| Bench | Runs | CPU-minutes | Longest run |
|---|---|---|---|
| afc | 3 | 69.4 | 24.9 (ss_cold) |
| tune | 5 | 26.7 | 5.7 |
| model | 5 | 19.8 | 4.2 |
| overlap | 8 | 13.8 | 1.8 |
| startup | 32 | 7.9 | 0.3 |
| div | 5 | 5.1 | 1.0 |
| tail_enable, push, powerdown, osc_ends | 16 | 4.5 | 0.5 |
| faults (with their rebuilds' runs) | 5 | 5.8 | 4.5 (tap_cap_missing) |

The three afc runs are the longest in CI at 21.0 (ff_hot) to 24.9 CPU-minutes each, more than the
20 that a single run may take and about twice the search's budget of 12. A search in window 0
needs 1.45 us of the whole VCO with its divider at the fastest reference, and a 5 ps time point
costs about 4 CPU-milliseconds (design notes, section 4.3). The whole run misses the 135
CPU-minutes and 75 minutes that leave room for the quadrature version.

The search in window 3 is a make target outside CI (`make afc-long`). It searches for 3944 MHz
(ndiv 40 at 98.6 MHz, a count step of 6.16 MHz) and ran once at each of its three corners on
commit d78d73e, which holds the same circuits and RTL as 45dc059, three runs at a time beside an
earlier whole CI run of that commit. Each search chose the band that the rule gives on the same
corner's band table, with no range error, in 162.2 to 180.2 CPU-minutes a run (datasheet,
section 14.2).

That earlier whole `.ci/run` of d78d73e, on a clean clone held to cores 0 and 1 while the three
afc_long runs took three of the machine's other cores, exited 0 with the same verdicts and
figures but took 103.4 minutes and 193.7 CPU-minutes, over both budgets; its afc runs took 29.2,
29.4 and 24.5 CPU-minutes with the same counts of time points as the run above.

The 3 listed misses are the transformer tool's comparisons with the interwound transformers of
"Monolithic RF Transformers on CMOS Technologies" (section 4.1, Table 4-1), whose primary
inductance reads 15 to 16% high and whose two-turn mutual inductance 13% high
(tests/test_transformer.py).

## 7. Layout of the repository

| Path | Holds |
|---|---|
| xschem/ | the six leaf cells with symbols, an xschemrc, and the script that types out the varactor sheet |
| afc/ | the search RTL, its testbench and reset test (run_logic.sh), the stock-flow script and settings, and the band tables with their generator's output |
| spice/ | shuvik_vco, shuvik_core and shuvik_xfmr |
| layout/ | the core layout script, the finger-folding step for the extraction, and the own rule checks |
| bench/ | whole-VCO decks, the afc decks with the d_cosim wrapper, the core tune deck, block benches in bench/blocks/ and the crossings configuration |
| shuvik/ | waveform measurements, the bench post scripts, the phase-noise and frequency model, the band-table generator, the transformer tool, the datasheet plots and results table |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | pytest, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | the datasheet with its plots and its results table (written by make results), the design review table and the design notes |
