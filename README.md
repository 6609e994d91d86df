# Shuvik

Shuvik is a 4 GHz transformer-feedback LC VCO hard macro on IHP SG13G2 at 1.2 V, for the clock
PLL of an accelerator die. A centre-tapped transformer secondary drives the gates of the
cross-coupled sg13_lv NMOS pair with about twice the drain swing, so the gate swing exceeds the
supply while every drain stays on 1.2 V devices. Eight binary-weighted bands and an AC-coupled
inversion-mode varactor cover the tuning range, and a CML buffer drives 15 fF per side.

## Block diagram

```
   vdd ---------+----------------------------------------------+------------- vdd
                |                                              |
   iref --> [shuvik_tail]  mirror 100 uA : 4.0 mA        [shuvik_buf]  CML, 375 ohm
   en   --> |  200 kohm / 10 pF filter, steered enable     |  1.8 mA     --> outp, outn
                |  tap (both centre taps)      vbn ------------>|             15 fF each
                |                                              ^ inp, inn
          +-----+------ shuvik_xfmr -----------+               | (dp, dn)
          |  primary  dp --- Lp --- dn         |
          |  secondary s1 -> gn,  s2 -> gp     |  secondary crossed
          +------------------------------------+
             dp, dn, gp, gn
                |
   [shuvik_pair]      M1 d=dp g=gp, M2 d=dn g=gn, sources on vss
   [shuvik_varactor]  AC-coupled sg13_hv_pmos, channel on vtune, well on vdd
   [shuvik_band]      b0 b1 b2 switch 1:2:4 cap_cmim units
                |
   vss ---------+---------------------------------------------------------------- vss
```

The drawn core (shuvik_core) holds the pair, varactors, band array and tail. The transformer
(shuvik_xfmr, four coupled half-windings with estimated winding capacitances) and the buffer stay
outside it. The levels above the five xschem leaves are hand-written SPICE in spice/.

## Results at typical

The table below gives the frequency range of each band over vtune 0.2 to 1.0 V, the least output
swing and the supply current at tt (1.2 V, 27 C). It comes from the schematic, by the run
`make sim` (signoff sim signoff/shuvik.toml tune --corner tt --samples 0) on the netlists of this
revision, and the table was written by `python3 -m shuvik.summary` from that run.

| Band | Frequency (GHz) | Kvco at 0.6 V (MHz/V) | Tank, least (mV pk diff) | Output, least (mV pk diff) | Supply (mA) |
|---|---|---|---|---|---|
| 0 | 4.438 to 4.650 | 375 | 1204 | 712 | 6.06 |
| 1 | 4.298 to 4.502 | 358 | 1160 | 710 | 6.05 |
| 2 | 4.164 to 4.359 | 334 | 1133 | 709 | 6.05 |
| 3 | 4.040 to 4.222 | 330 | 1113 | 708 | 6.05 |
| 4 | 3.928 to 4.095 | 286 | 1093 | 707 | 6.06 |
| 5 | 3.824 to 3.977 | 265 | 1079 | 707 | 6.04 |
| 6 | 3.730 to 3.869 | 239 | 1069 | 707 | 6.04 |
| 7 | 3.643 to 3.771 | 220 | 1061 | 707 | 6.03 |

The figures of the specification's rows at each corner are below, from the schematic. Each column
is one run of `signoff sim signoff/shuvik.toml tune --corner CORNER --samples 0`, and t_start_ns is
the worst over the 16 band and vtune cases of `signoff sim signoff/shuvik.toml startup --corner
CORNER`. Pushing comes from `signoff sim signoff/shuvik.toml push --corner tt`, and at ff_hot
(its worst) from the whole run below.

A whole `signoff run signoff/shuvik.toml` from a clean clone (`.ci/run`) gave the same figures,
ended SIGNOFF OPEN with only the two model rows open, and caught the planted fault. It took 1071 s
on 8 cores. The mismatch row took the least overlap over 8 fixed-seed samples at tt (`signoff sim
signoff/shuvik.toml tune --corner tt`).

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| bands_ok | at least 8 | 8 | 8 | 8 | 8 | 8 |
| f_low_ghz | at most 3.7 | 3.643 | 3.605 | 3.599 | 3.678 | 3.679 |
| f_high_ghz | at least 4.3 | 4.650 | 4.680 | 4.664 | 4.611 | 4.599 |
| overlap_min_mhz | at least 0 | 40.9 | 19.8 | 25.9 | 60.7 | 61.0 |
| overlap_min_mhz, 8 mismatch samples | at least 0 | 41.0 | | | | |
| kvco_ratio | at most 2 | 1.71 | 1.76 | 1.87 | 1.65 | 1.64 |
| vout_min_mv | at least 400 | 707 | 718 | 691 | 683 | 671 |
| idd_ma | at most 8 (tt) | 6.06 | 5.81 | 5.75 | 6.25 | 6.25 |
| t_start_ns | at most 20 | | 3.55 | 3.84 | | |
| pushing_mhz_per_v | stretch 100 | 76.7 | | | | 85.5 |

The tail draws its 4.0 mA while en is low, because the enable steers it into a dummy load rather
than cutting it (doc/design_notes.rst). The pair's peak gate-to-source and gate-to-drain voltages
reach 1.79 and 1.88 V in band 0 at tt, above the 1.32 V of the thin-oxide devices. That item is open
in signoff/pending.

Every figure at the other corners is printed by `signoff run signoff/shuvik.toml`, and the rows
not met yet are listed in signoff/pending.

## Commands

| Command | Does |
|---|---|
| `make sim` | the VCO at typical: frequency per band and tuning point, swing and current |
| `make test` | netlists, pytest, then `signoff run` on each configuration in signoff/ |
| `make blocks` | the block benches at typical |

CI runs `.ci/run`, which installs pytest and calls `make test`. The kit is read from
`PDK_ROOT` (default /opt/pdk).

## Sign-off

The project needs the `signoff` command, which judges every bench, corner, mismatch run and
planted fault against the locked limits in signoff/shuvik.limits.toml. Only its last line
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed is listed in
signoff/pending.

## Layout of the repository

| Path | Holds |
|---|---|
| xschem/ | the five leaf cells with symbols, an xschemrc, and the script that types out the varactor sheet |
| spice/ | shuvik_vco, shuvik_core and shuvik_xfmr |
| bench/ | whole-VCO decks (tune, startup, push, tail_enable) and block benches in bench/blocks/ |
| shuvik/ | waveform measurements and the bench post scripts |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | design review table and design notes |
