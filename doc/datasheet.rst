==========================================
Shuvik 4 GHz transformer-feedback LC VCO
==========================================

1. Description
==============

Shuvik is a hard macro on IHP SG13G2 at 1.2 V that generates the 3.5 to 4.5 GHz clock of a PLL on
an accelerator die. A centre-tapped transformer feeds each gate of the cross-coupled sg13_lv NMOS
pair from the far drain, stepped up by its secondary, so the gates swing above the supply while
the drains stay within the bounds of the thin-oxide devices. Eight binary-weighted bands of
cap_cmim and an AC-coupled inversion-mode varactor on sg13_hv_pmos cover the range, a cascoded
PMOS mirror with an rppd and cap_cmim filter sets the tail current, and a CML buffer drives 15 fF
per side.

The core (pair, varactors, band array and tail) is drawn, and every figure marked extracted below
comes from its extracted layout with the transformer and buffer as netlists. The transformer is a
lumped subcircuit of four coupled half-windings, written from a drawn geometry by a segment-method
tool, with Q of 10 at 4 GHz on both windings.

Every simulated figure below comes from the whole sign-off run of `.ci/run` on a clean clone of
commit a2378d2 (`signoff run signoff/shuvik.toml`), unless a section or table names another run.
In every bench the core is simulated extracted and the buffer and divider as schematics. The
plots are drawn from that run's folders by `make plots`, except the tuning curves (section 6).
The phase-noise figures are estimates of the model (section 7).

2. Block diagram
================

The diagram shows the blocks, their connections and their nominal currents at tt.

::

   vdd ---------+----------------------------------------------+------------- vdd
                |                                              |
   iref --> [shuvik_tail]  mirror 100 uA : 3.3 mA        [shuvik_buf]  CML, 375 ohm
   en   --> |  410 kohm / 10 pF filter, steered enable     |  1.8 mA     --> outp, outn
                |  tap (both centre taps)      vbn ------------>|             15 fF each
                |                                              ^ inp, inn
          +-----+------ shuvik_xfmr -----------+               | (dp, dn)
          |  primary   dp --- 2.1 nH --- dn    |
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

3. Pins
=======

The pins are listed in the port order of shuvik_vco. The iref and vtune figures come from
`make pins` (bench/pins.sp, one run a corner, extracted core, small-signal at the DC operating
point with en high).

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Pin
     - Function
   * - vdd, vss
     - Supply, 1.08 to 1.32 V.
   * - iref
     - Reference current, 100 uA sunk out of the pin by an external source. Inside is a bare
       diode-connected PMOS. The pin sits at 0.64 V at tt, 0.47 V at ss_cold and 0.84 V at ff_hot,
       so the external sink must keep its current down to 0.45 V. Removing iref powers the macro
       down, over tens of microseconds (section 9).
   * - en
     - Enable, 1.2 V CMOS. Low: the core tail is steered into its dummy load and the buffer tail is
       off. The reference, filter and cascode bias stay biased (section 9). After the supply and
       iref come up, allow the restart time of section 9 before raising en (section 8).
   * - vtune
     - Tuning voltage, 0.2 to 1.0 V. The frequency falls as vtune rises. Input capacitance
       2.4 to 3.0 pF at vtune 0.2 to 0.6 V and 3.5 to 4.0 pF at 1.0 V over the corners, most of it
       the 2 pF decoupling capacitor inside. A loop filter with 1 kohm of source resistance is
       assumed in the phase-noise estimate.
   * - b0, b1, b2
     - Band code, binary, CMOS. Code 0 is the highest band and code 7 the lowest.
   * - outp, outn
     - CML output for 15 fF per side.

4. Operating conditions
=======================

The macro is specified and simulated under the conditions below.

==========================  ===========================================================
Condition                   Range
==========================  ===========================================================
Supply                      1.08 to 1.32 V
Temperature                 0 to 100 C
Process corners             tt; ss with wcs passives; ff with bcs passives
Reference current           100 uA
Tuning voltage              0.2 to 1.0 V, through a 1 kohm source
Load                        15 fF from each output to vss
==========================  ===========================================================

The five corners of the sign-off are tt (1.2 V, 27 C), ss_cold and ss_hot (1.08 V, 0 and 100 C)
and ff_cold and ff_hot (1.32 V, 0 and 100 C).

5. Results against the specification
====================================

The table gives every row of the sign-off at every corner where it is judged, the specification's
rows first and then the project's, with the margin of the worst corner to its limit. A row judged
at tt alone has its other corners empty. A row with samples takes the worst of its 8 fixed-seed
samples at tt, and start-up the worst of its 16 band and vtune cases at each of ss_cold and ss_hot.
The rows of the quadrature version are not built yet and read not run (signoff/pending). The table
is written by `python3 -m shuvik.results` from the values.csv of the whole CI run of commit
d78d73e, whose circuits are those of a2378d2 with the search of section 14.2.

.. include:: results.rst

The gate swing over vdd is held at tt. At ff the least gate swing, in band 7, is 0.98 (ff_cold)
and 0.92 (ff_hot) of the 1.32 V supply, so the gates there swing just below the supply. Supply
pushing at ff_cold, ff_hot and tt misses its stretch row of 100 MHz/V (section 9).

6. Tuning
=========

The frequency of each band at the four tuning points of the tune bench is given below for tt
(extracted), from the whole CI run of commit d78d73e. The curves are plotted from the same run in
tuning_curves.png.

.. image:: tuning_curves.png

=====  ==========  ==========  ==========  ==========  =================
Band   0.2 V       0.55 V      0.65 V      1.0 V       Kvco at 0.6 V
=====  ==========  ==========  ==========  ==========  =================
0      4.497       4.458       4.418       4.253       398 MHz/V
1      4.356       4.321       4.284       4.131       367 MHz/V
2      4.228       4.195       4.160       4.013       347 MHz/V
3      4.108       4.077       4.043       3.897       339 MHz/V
4      3.992       3.955       3.915       3.757       399 MHz/V
5      3.876       3.841       3.804       3.671       371 MHz/V
6      3.772       3.743       3.711       3.596       321 MHz/V
7      3.686       3.662       3.633       3.529       290 MHz/V
=====  ==========  ==========  ==========  ==========  =================

Frequencies are in GHz. Kvco is taken between 0.55 and 0.65 V. It is given per band at every
corner in the next table, in MHz/V, from the same run. Bands 4 to 7 gain slope from the varactor
segment that b2 switches onto vband.

=====  =====  =======  ======  =======  ======
Band   tt     ss_cold  ss_hot  ff_cold  ff_hot
=====  =====  =======  ======  =======  ======
0      398    358      397     428      476
1      367    331      363     397      438
2      347    316      340     375      410
3      339    314      331     364      394
4      399    361      371     426      452
5      371    311      325     426      439
6      321    274      293     389      401
7      290    259      278     339      357
=====  =====  =======  ======  =======  ======

Adjacent bands overlap by at least 65.2 MHz (ss_cold) and by 89.7 MHz at tt, so a band-select
search can hold a window at both ends of a band. The curve of each band is centred near vtune
0.8 V rather than 0.6 V, because the varactor's C-V midpoint sits there (0.63 to 0.79 V in the
varactor block bench over the crossings), so each band reaches less far above its 0.6 V frequency
than below it. Because the varactor's well sits on vdd, the centre also moves with the supply. The
band-select search counts each band at its 0.2 V top (section 14.2), so its choice does not depend
on where the curve is centred.

7. Phase noise
==============

The phase noise is an estimate, because ngspice has no periodic noise analysis and its devices
are silent in transient. The model (`python3 -m shuvik.model`, the model bench) takes every value
from simulations that it runs at the corner on the same netlists as the other benches.

* Tank: the drain-side and gate-side admittances of the core, buffer input and transformer
  capacitances from an AC analysis at the operating point (losses), the capacitances from a
  transient of the core driven at the oscillation's amplitude and gate ratio (the cycle average
  under swing), and the windings from shuvik_xfmr. The frequency is the resonance of that tank.
* Leeson's expression, L = 10 log10[(2 F k T / P_s)(1 + (f0 / (2 Q df))^2)], with P_s = A^2 / (2 R_p),
  the tank's R_p and Q at resonance, the amplitude A from the model's own transient, and the noise
  factor F = 1 + (pair and tail noise) / (tank-loss noise) from .noise at the operating point.
* FM terms, K^2 S_x / (2 df^2), for the 1 kohm source at vtune, the varactor gate-bias resistors
  (through the mean of the two gate nodes) and the tail's output noise current with its 1/f
  noise. Each K is measured in transistor transients with the quantity stepped either side.

The table gives the estimate at 1 MHz per band at tt, at the tuning point where it is worst
(0.6 V in every band).

=====  ======  =====  =====  =====  =====  ========  =======  ==========  ========  ========
Band   f0      Q      R_p    A      F      Leeson    vtune    gate bias   tail      total
=====  ======  =====  =====  =====  =====  ========  =======  ==========  ========  ========
0      4.468   9.87   570    1.180  3.61   -119.0    -118.8   -123.8      -121.3    -114.3
1      4.330   9.64   543    1.153  3.56   -119.1    -119.6   -124.5      -121.5    -114.7
2      4.204   9.41   518    1.129  3.51   -119.3    -120.0   -124.7      -121.5    -114.9
3      4.087   9.21   496    1.106  3.45   -119.4    -120.3   -125.2      -121.1    -115.0
4      3.973   9.01   473    1.083  3.39   -119.6    -121.0   -121.5      -119.0    -114.1
5      3.873   8.84   454    1.067  3.34   -119.7    -121.7   -121.6      -117.5    -113.8
6      3.779   8.67   436    1.056  3.28   -119.9    -123.0   -123.3      -117.5    -114.2
7      3.692   8.50   420    1.047  3.23   -120.1    -123.6   -124.6      -118.3    -114.9
=====  ======  =====  =====  =====  =====  ========  =======  ==========  ========  ========

f0 is the model's frequency in GHz, R_p the differential tank resistance in ohm, A the
differential peak of the drain voltage's fundamental in V, and the terms are in dBc/Hz. At the
worst point of tt (band 5, vtune 0.6 V) the tail holds 42% of the total, the Leeson term 25%, the
gate bias 17% and vtune 16%. The worst point of each corner is given below with its terms, and
with the second estimate described after the table.

=========  ===========  ========  ========  ==========  ========  ========  ==========  ========
Corner     Worst point  Leeson    vtune     gate bias   tail      total     second      second
                                                                            estimate    less first
=========  ===========  ========  ========  ==========  ========  ========  ==========  ========
tt         band 5       -119.7    -121.7    -121.6      -117.5    -113.8    -111.7      2.0 dB
ss_cold    band 4       -120.7    -121.7    -122.1      -119.1    -114.7    -112.4      2.3 dB
ss_hot     band 4       -118.8    -120.8    -118.6      -120.6    -113.6    -112.2      1.3 dB
ff_cold    band 6       -119.9    -120.8    -123.7      -115.6    -113.0    -110.7      2.3 dB
ff_hot     band 0       -117.2    -116.3    -120.5      -120.4    -112.2    -110.2      2.0 dB
=========  ===========  ========  ========  ==========  ========  ========  ==========  ========

Every worst point is at vtune 0.6 V. The curve from 10 kHz to 10 MHz at tt for bands 0 and 7 is
plotted in phase_noise.png. Below about 300 kHz the tail's 1/f noise dominates through its FM term.

.. image:: phase_noise.png

The second estimate (model.pn_isf_1mhz_dbc) is taken at the worst point of the first. The
impulse sensitivity function of the tank (Hajimiri and Lee) is measured with charge impulses of 1%
of the tank's charge swing at 10 phases on each of dp, dn and tap in a transistor transient on the
extracted core. The run of a2378d2 that gives this section's figures took 16 phases and started
from a 10 fC seed. With 10 phases and a kick (the whole CI run of 6cb42b6) the gap between the two
estimates reads 1.4 to 2.5 dB over the corners and the second estimate -110.3 dBc/Hz at worst
(design notes, section 2.11). The pair's white and 1/f noise is taken from .noise at 64 biases along the
steady-state waveform and weighted by the function, and the tank's losses, the tail and the FM
terms are added. The first estimate is the optimistic one, by 1.3 to 2.3 dB over the corners,
because its noise factor comes from the pair's saturated DC point while each drain spends part of
the cycle in deep triode, where the pair's noise is several times higher, and because it leaves out
the tail's noise at the carrier's harmonics. Both estimates meet the -102 dBc/Hz limit with at
least 8.2 dB to spare, and a project row holds them within 3 dB of each other (design notes,
section 2.9).

The model's frequency agrees with the transistor transients within 1.77% in every band and tuning
point at every corner (1.36% at tt, largest at ff_cold). It reads high, by 0.6 to 1.4% at tt,
which follows the harmonic content of the voltage-limited waveform that the linear tank leaves out.

8. Start-up
===========

Each band starts from a 1 mV differential imbalance with en raised at t = 0. The tank reaches 90% of its
final amplitude within 4.1 to 5.4 ns at ss_cold and 4.4 to 5.9 ns at ss_hot, slowest in band 7.
The slowest case, ss_hot band 7 at vtune 1.0 V (5.94 ns), is plotted in startup.png.

The start-up time holds once the bias has settled: the bench raises en on a macro whose supply,
iref and bias filter sit at their operating point. After the supply and iref come up, the filter
capacitor holds the mirror off until it has charged, so allow the restart time of section 9 before
raising en.

.. image:: startup.png

9. Supply current, standby, power-down and pushing
==================================================

With the divider on its outputs the VCO draws 5.5 to 6.3 mA over the corners (5.93 mA at tt: core
tail 3.3 mA, buffer 1.6 to 1.8 mA, divider 0.41 to 0.92 mA, bias branches), averaged over the
bands (tune bench). With en low the core tail is steered into its dummy load rather
than cut, because a cut tail's filtered gate recovers over microseconds. The core then draws 3.44
to 3.51 mA (3.51 mA at tt, tail_enable bench), and the tail is within 0.073% of its final current
20 ns after en rises.

Removing iref powers the macro down. The powerdown bench holds iref at 0 from the start of its run
for 2 us, with en high and every band bit low, then returns it. Its operating point is therefore the
settled standby state, and the table gives the settled standby current, averaged over the last
1.4 us before iref returns, and the time from its return until the tail stays within 2% of its
final current (160 us runs). The mirror's gate follows iref through the 410 kohm filter resistor,
with a time constant near 14 us, which sets the restart in the table. After iref is removed from a
running macro, the current likewise falls to the standby figure only over several of these time
constants.

=====================================  ======  =======  ======  =======  ======
Figure                                 tt      ss_cold  ss_hot  ff_cold  ff_hot
=====================================  ======  =======  ======  =======  ======
Supply current with iref at 0 (uA)     0.073   0.005    0.274   0.237    3.47
Restart to 2% of the tail (us)         69.0    80.3     79.5    59.6     58.1
=====================================  ======  =======  ======  =======  ======

Pushing in band 4 at vtune 0.6 V, with the supply 25 mV either side, is 84 to
128 MHz/V, highest at ff_hot (push bench), because the varactor's well sits at vdd. It misses the
stretch row of 100 MHz/V at tt, ff_cold and ff_hot.

10. Device voltages
===================

The peaks over every band and tuning point at each corner are given below against the bounds of
the kit's model cards (1.6 V on sg13_lv for Vgs, Vgd, Vgb and Vds, designed for 1.5 V; 3.0 V on
the sg13_hv varactor gate).

=====================================  =====  ======  =======  ======  =======  ======
Peak (V)                               Bound  tt      ss_cold  ss_hot  ff_cold  ff_hot
=====================================  =====  ======  =======  ======  =======  ======
Pair Vgs                               1.6    1.412   1.489    1.450   1.342    1.282
Pair Vgd                               1.6    1.416   1.490    1.455   1.345    1.291
Pair Vds                               1.6    1.139   1.212    1.178   1.075    1.026
Gate peak to peak, one side            ...    1.734   1.817    1.768   1.656    1.581
Varactor gate to well                  3.0    1.664   1.588    1.569   1.749    1.729
Varactor gate to channel               3.0    1.399   1.445    1.428   1.359    1.343
Band switch drain to gate              1.6    1.250   1.155    1.140   1.356    1.343
=====================================  =====  ======  =======  ======  =======  ======

The drains reach 0.014 V below vss at most, and tap sits at 0.45 to 0.57 V in oscillation.

11. Mismatch
============

The overlap bench runs every band at vtune 0.2 and 1.0 V, the points that the band overlap needs,
on 8 fixed-seed mismatch samples at tt. The least band overlap over the samples is 88.5 MHz
(sample 1, between bands 6 and 7), against 89.5 MHz without mismatch in the tune bench, and every
sample kept all eight bands. The widest spread of a band end over the samples is 9.9 MHz (band 0
at 1.0 V, 4.2458 to 4.2557 GHz).

12. Drawn core
==============

The core is drawn by layout/shuvik_core_layout.py with the kit's PCells and is DRC clean and LVS
matched (`signoff run signoff/core.toml`). Its layout is shown in shuvik_core_layout.png.

.. image:: shuvik_core_layout.png

The tank is drawn in mirror image about the core's axis, with dp and dn on the top plates of the
band capacitors and the trunks clear of the plates. The wiring capacitances are summed from the
extracted netlist of the same build, each capacitor counted on both its nets, by
`python3 -m layout.symmetry`. The mismatch of two nets is their difference over their mean, and the
sign-off holds it at most 3% for dp against dn and for gp against gn. The figures are listed below.

=================================  ==========================
Figure                             Value
=================================  ==========================
Area                               60,519 um2 (132.6 x 456.4 um)
Wiring capacitance, all nets       3,847 fF
dp, dn                             85.2, 83.8 fF
dp against dn                      1.64%
gp, gn                             21.7, 21.7 fF
gp against gn                      0.33%
tap                                84.2 fF
vtune                              102.3 fF
Varactor gate nodes, vband         74.0, 74.1, 56.4 fF
=================================  ==========================

13. Transformer
===============

The transformer is written by `make transformer` (shuvik/transformer.py, Greenhouse's segment
method with layer thicknesses and heights from the kit's ITF file). Its geometry is plotted in
transformer.png, each winding's first half solid and its second half dashed.

.. image:: transformer.png

=============================  ==============================================
Figure                         Value
=============================  ==============================================
Style                          stacked, primary on TopMetal2 over the secondary on TopMetal1
Turns                          2 (primary), 3 (secondary)
Outer size, width, spacing     277 um, 14 um, 3 um
Lp, Ls, M, k                   2.135 nH, 3.746 nH, 2.388 nH, 0.844
Half-winding couplings         0.593 (primary), 0.605 (secondary), 0.747 same side, 0.603 opposite
Series resistance              2.68 ohm a primary half, 4.71 ohm a secondary half (Q 10 at 4 GHz)
Winding capacitance            79.4 fF across the primary with the secondary at 1.3 times its
                               voltage, lumped by energy into 21 branches
=============================  ==============================================

14. Divider and band-select search
==================================

The divider and the search logic are cells of their own beside the macro. Their pins are listed
below.

==========  =======================  ===================================================================
Cell        Pin                      Function
==========  =======================  ===================================================================
shuvik_div  vdd, vss                 Supply, 1.08 to 1.32 V
shuvik_div  inp, inn                 CML input from outp and outn, 8.1 fF each at 4.5 GHz
shuvik_div  en                       Enable, CMOS. Low: every current stops and divout rests low
shuvik_div  divout                   CMOS output at f/16, 20 fF load
shuvik_afc  clk_ref                  Reference clock, 10 to 100 MHz
shuvik_afc  rst_n                    Asynchronous reset, active low. band rests at code 4
shuvik_afc  start                    One clk_ref cycle high starts a search, also during one
shuvik_afc  ndiv[8:0]                Target ratio f_target / f_ref, 37 to 430
shuvik_afc  window[1:0]              Count window of 32 x 2^window reference cycles. Pick one whose count step is 12.5 MHz or less (section 14.2)
shuvik_afc  clk_div                  divout
shuvik_afc  band[2:0]                Band code to b2, b1, b0
shuvik_afc  busy, done, range_error  Searching (vtune held at 0.2 V), band chosen, target beyond the end bands
==========  =======================  ===================================================================

14.1 Divider
------------

shuvik_div sits on outp and outn beside the 15 fF loads and gives the PLL its feedback clock at
f/16. Two static CML divide-by-2 stages, DC-coupled to the buffer, bring the clock down to 1.2 GHz,
where a CML-to-CMOS converter and an inverter drive two TSPC divide-by-2 stages and an output
inverter. An rppd and diode inside set every tail current, and en low stops them, holds the
converter's output high and resets both TSPC stages, so divout rests low. The table gives the
divider's bench (bench/div.sp: transistor buffer driven at less than the tank's least amplitude,
divider behind it, 15 fF beside it and 20 fF on divout, schematic) from the whole sign-off run.

======================================  ======  =======  ======  =======  ======
Figure                                  tt      ss_cold  ss_hot  ff_cold  ff_hot
======================================  ======  =======  ======  =======  ======
Ratio at 3.3 and 4.8 GHz                16      16       16      16       16
Rising edge into 20 fF (ps)             87.7    126.7    135.6   62.0     69.5
Falling edge into 20 fF (ps)            77.9    115.3    123.6   55.8     64.4
Supply current at 4.8 GHz (mA)          0.637   0.412    0.427   0.906    0.919
Supply current at 3.3 GHz (mA)          0.627   0.404    0.419   0.888    0.898
Supply current with en low (uA)         1.19    1.17     1.58    1.02     2.00
Input capacitance, inp and inn (fF)     8.1     8.1      8.1     8.0      7.9
Largest node voltage from a rail (V)    1.462   1.366    1.323   1.579    1.531
======================================  ======  =======  ======  =======  ======

The ratio is the output period over the input period, read over four output periods at 3.3 and
at 4.8 GHz. Every reading lies between 15.9966 and 16.0003, so no input cycle is lost or gained.
The input capacitance is read at 4.5 GHz, and edges are 10 to 90% of divout into 20 fF. The peak
is the largest swing of any divider node from the opposite rail, which bounds every sg13_lv
terminal voltage. The tune bench carries the divider on the VCO's outputs, so every output and
supply figure of sections 5 and 9 includes it.

14.2 Band-select search
-----------------------

shuvik_afc (afc/rtl/shuvik_afc.sv) picks the band while the PLL holds vtune at vcal = 0.2 V, the
top of every band's tuning range. A pulse on start sets band to code 4, asserts busy, and for each
band waits 11 clk_ref cycles, counts clk_div over 32 x 2^window cycles of clk_ref and compares the
count with the target count E = ndiv x 2^(window+1). A band clears the target when its count
exceeds E by more than E/128. The code moves by 2 and then by 1, towards the slower bands after a
band that clears and towards the faster ones after a band that does not, and the slowest band that
cleared is kept. When band 1 does not clear, a fourth window counts band 0, which is then kept.
busy falls and done rises. range_error rises with band 0 kept when band 0's count lies below E, and
with band 7 kept when band 7's count exceeds E by more than 1.5 times the step from band 7's count
to band 6's. The count runs in a 13-bit counter on clk_div, whose gate crosses from clk_ref's
domain through two flip-flops. The count is read only after the gate's echo has crossed back,
when it has been still for two clk_div cycles. A start during a search restarts it.

A search takes three windows of about 16 + 32 x 2^window reference cycles each, and a fourth when
it ends at band 0. The table gives the time from start to done for three windows.

======  ==========  ==========  ==========  ==========  ==========================
Window  Cycles      100 MHz     50 MHz      10 MHz      Count step at 100 MHz
======  ==========  ==========  ==========  ==========  ==========================
0       about 145   1.45 us     2.9 us      15 us       50 MHz
1       about 241   2.41 us     4.8 us      24 us       25 MHz
2       about 433   4.33 us     8.7 us      43 us       12.5 MHz
3       about 817   8.17 us     16.3 us     82 us       6.25 MHz
======  ==========  ==========  ==========  ==========  ==========================

The search needs a count step of 12.5 MHz or less: window 2 or 3 at 100 MHz, any window at 25 MHz
or below. Every claim below on the reach of the chosen band holds at such a step. With a 25 or
50 MHz step the search can keep a band that does not reach the target at ss, 1.32 V: by the bound
below, with the least overlap of 41.4 MHz on the ss_high_cold table, the kept band's bottom may lie
up to 50 - 41.4 = 8.6 MHz above the target in window 0 and in window 1 near 100 MHz. With a 50 MHz
step it can also raise range_error for targets near 3.7 GHz that band 7 reaches, because the
counts of bands 6 and 7 then differ by only one or two steps.

The count step s is f_ref / 2^(window+1). A kept band's top lies more than floor(E/128) steps above
the target. The next slower band did not clear, so the kept band's bottom lies below the target by
more than the two bands' overlap less floor(E/128) + 1 steps. The reach at both tuning ends
therefore follows from the band tops and overlaps alone, at any supply and temperature. With a
count step of 12.5 MHz or less the chosen band reaches at least 10 MHz beyond the target at both
tuning ends for every target from 3.7 to 4.3 GHz on every sign-off corner's band table, and at
least 0 MHz on the band tables of the supply crossings, whose least overlap is 41.4 MHz (ss,
1.32 V, 0 C).

The self-checking testbench (afc/tb, Icarus) runs the RTL against a behavioural VCO and divider
that take each band's f(0.2 V) from the band tables in afc/tables, which hold each band's
frequencies at vtune 0.2 and 1.0 V from the tune bench on the extracted core. The tables of the
five sign-off corners are written by `make tables`. Those of eight supply crossings, tt at 1.08 and
1.32 V, ss with wcs passives at 1.32 V and ff with bcs passives at 1.08 V, each at 0 and 100 C, are
written by `make search-crossings`. For every table the testbench covers targets every 10 MHz from
3.7 to 4.3 GHz at 10 MHz and near 100 MHz of reference in every window, targets every 5 MHz at a
12.5 MHz count step with clk_div moved by an eighth of its period from one target to the next,
ndiv 370 and 430 at 10 MHz and 37 and 43 at 100 MHz in every window at two phases of clk_div,
targets on both sides of each range_error limit, a start during a search and a reset in one. A
choice is wrong when the band lies outside those that the rule allows within one count step, when
range_error is wrong, or, on a sign-off corner's table, when the band misses the target. The reset
test found no unknown output during or after reset (reset_unknowns 0).

The table gives the least reach of the chosen band beyond the target at both tuning ends, over the
targets from 3.7 to 4.3 GHz searched with a count step of 12.5 MHz or less. The first column comes
from the logic bench of the whole CI run named in section 1 (3,783 cases on the 13 tables, no wrong
choice). The second comes from `make search-crossings`, which searches each target of the 5 MHz
sweep at all eight phases of clk_div (14,794 cases, no wrong choice).

==============  =========  ===========
Table           CI run     Every phase
==============  =========  ===========
tt              26.74      26.03
ss_cold         32.92      25.65
ss_hot          29.69      27.15
ff_cold         26.32      26.32
ff_hot          31.63      25.59
tt_low_cold     28.75      27.52
tt_low_hot      28.20      26.25
tt_high_cold    29.37      29.37
tt_high_hot     27.52      25.91
ss_high_cold    9.78       6.43
ss_high_hot     26.94      23.32
ff_low_cold     29.23      25.77
ff_low_hot      28.91      27.44
==============  =========  ===========

Figures are in MHz. Each pair of tables at 0 and 100 C with the same process and supply also
checks every choice made on one table against the other (rows drift_margin and
crossing_drift_margin). The table gives the least reach of the chosen band beyond the target at
both tuning ends after the move, from the same two runs.

===============  ===============  =========  ===========
Chosen on        Held on          CI run     Every phase
===============  ===============  =========  ===========
ss_cold          ss_hot           33.10      28.18
ss_hot           ss_cold          19.88      19.88
ff_cold          ff_hot           34.62      30.59
ff_hot           ff_cold          16.32      11.32
tt_low_cold      tt_low_hot       31.25      31.25
tt_low_hot       tt_low_cold      17.52      17.52
tt_high_cold     tt_high_hot      37.85      32.85
tt_high_hot      tt_high_cold     14.37      14.37
ss_high_cold     ss_high_hot      18.32      13.32
ss_high_hot      ss_high_cold     15.81      10.81
ff_low_cold      ff_low_hot       33.91      33.22
ff_low_hot       ff_low_cold      14.46      10.77
===============  ===============  =========  ===========

After a search the die may therefore move anywhere between 0 and 100 C without a new search, as
far as the tables show. At the worst, a band chosen on a hot fast die keeps 10.8 MHz at its nearer
tuning end once the die is at 0 C. Temperatures between the two tables were not simulated, and a
move beyond 0 to 100 C needs a new search.

The band tables hold the supply fixed: each pair of tables above shares one supply. After the
supply moves, the PLL must search again. A band chosen at 1.08 V can miss the target at 1.32 V:
on the ss_cold table (1.08 V), band 2's top lies 37.6 MHz above 4.153 GHz, within one count step
of the margin that the rule asks for at a 12.5 MHz step, so the rule allows band 1. On the
ss_high_cold table (1.32 V), band 1's frequency at vtune 1.0 V is 4.1542 GHz, above the target.

The afc bench runs the search on transistors: the whole VCO on the extracted core, the divider,
and the RTL in ngspice through d_cosim, with clk_ref at 100 MHz through 50 ohm, vtune held at
0.2 V through 1 kohm and the band bits driven from the RTL's bridge through 1 kohm. One search for
4.0 GHz runs in window 0, a count step of 50 MHz, which keeps the run short. On the sign-off
corners' tables, whose least overlap is 65.2 MHz, the bound above still gives a band that reaches
4.0 GHz at this step. The chosen band's frequency is read over the last 6 ns before vtune steps
to 1.0 V at 1530 ns, and again 30 ns later.

The table gives the three searches of the whole CI run of commit d78d73e beside the tune bench's
figures for the same band (extracted core, 5 ps step in both). Each search ended with done high
over the whole saved record from 1505 ns and no range error. At ff_hot the third window measured
band 5, so the band returns to 4 as done rises.

=====================================  ========  ========  ========
Figure                                 tt        ss_cold   ff_hot
=====================================  ========  ========  ========
Band chosen                            3         3         4
f at vtune 0.2 V, afc bench (GHz)      4.1100    4.0602    4.0583
f at vtune 0.2 V, tune bench (GHz)     4.1083    4.0578    4.0580
f at vtune 1.0 V, afc bench (GHz)      3.8989    3.8665    3.8117
f at vtune 1.0 V, tune bench (GHz)     3.8968    3.8617    3.8111
afc_margin_mhz                         101.1     60.2      58.3
=====================================  ========  ========  ========

The two benches agree within 4.8 MHz. A run took 24.5 to 29.4 CPU-minutes of analysis in that CI
run, more than the 20 that a single CI run may take, because the whole VCO with the divider needs
1.56 us at a 5 ps step (design notes, section 4.3).

The search in window 3 (`make afc-long`, outside CI) looks for 3944 MHz, the middle of the overlap
of bands 3 and 4 at tt, from a 98.6 MHz reference, a count step of 6.16 MHz, and ends at 8.33 us.
It ran once at each of its three corners on commit d78d73e, three runs at a time beside the whole
CI run of that commit. Each search chose the band that the rule gives on the same corner's band
table, with no range error:

=====================================  ========  ========  ========
Figure                                 tt        ss_cold   ff_hot
=====================================  ========  ========  ========
Band chosen                            4         3         4
f at vtune 0.2 V (GHz)                 3.9925    4.0602    4.0583
f at vtune 1.0 V (GHz)                 3.7601    3.8667    3.8117
afc_margin_mhz                         48.5      77.3      114.4
CPU-minutes of analysis                171.1     180.2     162.2
=====================================  ========  ========  ========

The kit's stock OpenROAD flow places and routes shuvik_afc (1,083 instances, 14,488 um2 of cells
in a 42,816 um2 core) with clk_div at 300 MHz and clk_ref at 100 MHz, and times it at the slow
and fast Liberty corners with a 5% derate. Each path between the two clocks is held within 3.0 ns,
one clk_div period, with clock latency ignored and no hold check, because every crossing passes
a two-stage synchronizer. The routed design has no DRC or antenna violation. The table gives the
slack from the same CI run.

=============================  ========  ========
Figure                         slow      fast
=============================  ========  ========
Setup slack (ns)               0.817     2.291
Hold slack (ns)                0.276     0.114
=============================  ========  ========

15. Design choices
==================

Transformer gain. The secondary drives the gates with about 1.27 times the drain swing in band 0
and 1.21 in band 7 (model, tt), so the gates swing above the supply and the pair switches hard at
a low tap level, which keeps the drains inside the 1.6 V bound. A larger secondary raised the pair
peaks above 1.8 V. The heavy secondary capacitance of the stacked winding raises the gain through
the secondary's own resonance.

Varactor type and bias. Thin-oxide varactors would see more than 1.5 V from gate to well. The
varactor is sg13_hv_pmos in inversion mode with its channel on vtune and its well on vdd, AC
coupled by 30 um cap_cmim with its gates biased at vss through 2.27 kohm rppd. The bias node's time
constant is near 4 ns, and its noise term stays at least 7 dB below the total at tt. The core holds
20 devices a side on vtune, and a segment of four devices a side on vband follows vtune through a
pass gate when b2 is high, so the low bands keep their Kvco.

Band array. Three binary bits switch 1:2:4 cap_cmim units of 9.0 um with 60 um NMOS switches in
25 fingers. An off switch's ends are held at two thirds of vdd through rppd from a divider on the
bit's inverse, so its drain-to-gate peak stays at 1.36 V or less under the coupled swing. The
bands overlap by at least 64.6 MHz over the corners, with 20 varactors a side against a band
step of 9.0 um units.

Tail filter and enable. The mirror copies 100 uA to 3.3 mA with 1.3 um devices, because the first
cut's 0.13 um mirror put its 1/f noise on the tank. A 410 kohm rppd with 10 pF filters the mirror
gate, and the 2380 um mirror's own gate capacitance adds to it. Enable steers the tail between the
tank and a dummy cascode into a pair replica, so the filtered gate never moves and the tail is
within 2% of its final current 20 ns after enable. The reference is a bare diode and the bias
sink has no cascode, so every bias branch restarts from any state when iref returns. The 3 pF
capacitor on tap holds the centre taps at the second harmonic, and the model assumes it (the
planted fault tap_cap_missing removes it and the model's frequency error rises above 2%).

Buffer. A CML pair with 375 ohm rppd loads and a tail biased from the core's vbn (1.8 mA at tt,
1.5 to 1.6 mA at ss, where it runs near triode) drives 15 fF per side and the divider's 8 fF
inputs with at least 630 mV peak differential.
