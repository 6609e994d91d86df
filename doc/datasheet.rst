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
commit 7337ae3 (`signoff run signoff/shuvik.toml`, extracted core with the schematic buffer), unless
a table names another run. The plots are drawn from that run's folders by `make plots`. The phase-noise figures are estimates of the model (section 7).

2. Block diagram
================

The diagram shows the blocks, their connections and their nominal currents at tt.

::

   vdd ---------+----------------------------------------------+------------- vdd
                |                                              |
   iref --> [shuvik_tail]  mirror 100 uA : 3.4 mA        [shuvik_buf]  CML, 375 ohm
   en   --> |  410 kohm / 10 pF filter, steered enable     |  1.8 mA     --> outp, outn
                |  tap (both centre taps)      vbn ------------>|             15 fF each
                |                                              ^ inp, inn
          +-----+------ shuvik_xfmr -----------+               | (dp, dn)
          |  primary   dp --- 2.0 nH --- dn    |
          |  secondary 3.5 nH, s1 -> gn, s2 -> gp (crossed)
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
       so the external sink must keep its current down to 0.45 V. With iref at 0 the macro is
       powered down (section 9).
   * - en
     - Enable, 1.2 V CMOS. Low: the core tail is steered into its dummy load and the buffer tail is
       off. The reference, filter and cascode bias stay biased (section 9).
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

The table gives every row of the specification at every corner, with the margin of the worst
corner to its limit. Rows marked tt are judged at tt only. The mismatch row takes the worst of 8
fixed-seed samples at tt and start-up the worst of the 16 band and vtune cases at ss_cold and
ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 10 10 10 10 10

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Margin
   * - Bands oscillating
     - at least 8
     - 8
     - 8
     - 8
     - 8
     - 8
     - 0
   * - Lowest frequency (GHz)
     - at most 3.7
     - 3.531
     - 3.475
     - 3.468
     - 3.593
     - 3.595
     - 105 MHz
   * - Highest frequency (GHz)
     - at least 4.3
     - 4.467
     - 4.461
     - 4.462
     - 4.470
     - 4.474
     - 161 MHz
   * - Least band overlap (MHz)
     - at least 0
     - 39.7
     - 14.5
     - 23.2
     - 62.0
     - 64.9
     - 14.5 MHz
   * - Kvco ratio over bands
     - at most 2
     - 1.25
     - 1.27
     - 1.35
     - 1.23
     - 1.26
     - 0.65
   * - Output, least (mV pk diff)
     - at least 400
     - 696
     - 723
     - 690
     - 657
     - 639
     - 239 mV
   * - Supply current (mA)
     - at most 8 (tt)
     - 5.38
     - 5.30
     - 5.21
     - 5.42
     - 5.36
     - 2.62 mA
   * - Phase noise at 1 MHz (dBc/Hz, model)
     - at most -102
     - -115.5
     - -116.9
     - -115.4
     - -115.0
     - -113.6
     - 11.6 dB
   * - Model frequency error (%)
     - at most 2
     - 0.75
     - 0.70
     - 0.59
     - 0.94
     - 0.88
     - 1.06
   * - Start-up time (ns)
     - at most 20
     -
     - 6.30
     - 6.52
     -
     -
     - 13.5 ns
   * - Overlap with mismatch (MHz)
     - at least 0
     - 38.7
     -
     -
     -
     -
     - 38.7 MHz
   * - Pushing (MHz/V), stretch
     - at most 100
     - 85.1
     - 63.6
     - 76.5
     - 85.3
     - 93.9
     - 6.1 MHz/V
   * - Phase noise, stretch (dBc/Hz)
     - at most -107
     - -115.5
     - -116.9
     - -115.4
     - -115.0
     - -113.6
     - 6.6 dB

The project's own rows hold the pair's voltages, the gate swing and the tail's enable step.

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 10 10 10 10 10

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Margin
   * - Pair peak Vgs, Vgd, Vgb or Vds (V)
     - at most 1.6
     - 1.427
     - 1.521
     - 1.478
     - 1.354
     - 1.294
     - 79 mV
   * - Gate swing over vdd
     - at least 1.0 (tt)
     - 1.060
     - 1.221
     - 1.144
     - 0.952
     - 0.893
     - 0.060
   * - Tail 20 ns after enable (%)
     - at most 2
     - 0.055
     - 0.082
     - 0.062
     - 0.052
     - 0.041
     - 1.92%

The gate swing is held at tt. At ff the least gate swing, in band 7, is 0.95 (ff_cold) and 0.89
(ff_hot) of the 1.32 V supply, so the gates there swing just below the supply.

6. Tuning
=========

The frequency of each band at the four tuning points of the tune bench is given below for tt
(extracted). The curves are plotted in tuning_curves.png.

.. image:: tuning_curves.png

=====  ==========  ==========  ==========  ==========  =================
Band   0.2 V       0.55 V      0.65 V      1.0 V       Kvco at 0.6 V
=====  ==========  ==========  ==========  ==========  =================
0      4.467       4.435       4.402       4.273       322 MHz/V
1      4.321       4.292       4.262       4.145       299 MHz/V
2      4.189       4.162       4.134       4.028       277 MHz/V
3      4.070       4.046       4.020       3.921       257 MHz/V
4      3.960       3.934       3.905       3.791       294 MHz/V
5      3.859       3.835       3.807       3.700       279 MHz/V
6      3.764       3.742       3.715       3.613       268 MHz/V
7      3.675       3.655       3.628       3.531       262 MHz/V
=====  ==========  ==========  ==========  ==========  =================

Frequencies are in GHz. Kvco is taken between 0.55 and 0.65 V. It is given per band at every
corner in the next table, in MHz/V. Bands 4 to 7 gain slope from the varactor segment that b2
switches onto vband.

=====  =====  =======  ======  =======  ======
Band   tt     ss_cold  ss_hot  ff_cold  ff_hot
=====  =====  =======  ======  =======  ======
0      322    279      320     349      386
1      299    261      286     327      355
2      277    240      262     304      327
3      257    221      238     284      306
4      294    259      280     327      350
5      279    242      265     308      331
6      268    239      252     297      317
7      262    226      238     290      305
=====  =====  =======  ======  =======  ======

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
0      4.450   10.29  550    1.195  3.63   -119.7    -121.0   -125.9      -121.8    -115.5
1      4.306   10.02  523    1.167  3.57   -119.8    -121.6   -126.5      -122.0    -115.9
2      4.174   9.76   498    1.143  3.51   -119.9    -122.3   -127.2      -122.5    -116.3
3      4.053   9.53   474    1.120  3.45   -120.1    -123.0   -127.7      -123.1    -116.7
4      3.935   9.29   452    1.097  3.38   -120.3    -123.0   -123.7      -123.6    -116.4
5      3.832   9.08   432    1.076  3.32   -120.4    -123.3   -124.2      -123.6    -116.6
6      3.737   8.88   414    1.056  3.27   -120.5    -123.7   -123.9      -123.2    -116.6
7      3.648   8.69   397    1.036  3.21   -120.6    -123.9   -125.0      -123.4    -116.9
=====  ======  =====  =====  =====  =====  ========  =======  ==========  ========  ========

f0 is the model's frequency in GHz, R_p the differential tank resistance in ohm, A the
differential peak of the drain voltage's fundamental in V, and the terms are in dBc/Hz. At the
worst point of tt (band 0, vtune 0.6 V) the Leeson term holds 39% of the total, vtune 28%, the
tail 24% and the gate bias 9%. The worst point of every corner is band 0 at vtune 0.6 V.

=========  ========  ========  ==========  ========  ========
Corner     Leeson    vtune     gate bias   tail      total
=========  ========  ========  ==========  ========  ========
tt         -119.7    -121.0    -125.9      -121.8    -115.5
ss_cold    -120.9    -122.6    -128.8      -122.8    -116.9
ss_hot     -119.0    -120.1    -124.9      -124.7    -115.4
ff_cold    -119.6    -120.8    -125.9      -119.9    -115.0
ff_hot     -117.8    -118.5    -122.7      -121.6    -113.6
=========  ========  ========  ==========  ========  ========

The curve from 10 kHz to 10 MHz at tt for bands 0 and 7 is plotted in phase_noise.png. Below about
300 kHz the tail's 1/f noise dominates through its FM term.

.. image:: phase_noise.png

The model's frequency agrees with the transistor transients within 0.94% in every band and tuning
point at every corner (0.75% at tt). It reads high, by 0.7 to 0.94% in band 0 and 0.1 to 0.5% in
band 7, which follows the harmonic content of the voltage-limited waveform that the linear tank
leaves out.

8. Start-up
===========

Each band starts from a 1 mV differential imbalance with en raised at t = 0. The tank reaches 90% of its
final amplitude within 4.4 to 6.3 ns at ss_cold and 4.6 to 6.5 ns at ss_hot, slowest in band 7.
The slowest case, ss_hot band 7 at vtune 1.0 V (6.52 ns), is plotted in startup.png.

.. image:: startup.png

9. Supply current, standby and pushing
======================================

The VCO draws 5.2 to 5.4 mA over the corners (core tail 3.4 mA, buffer 1.8 mA, bias branches),
averaged over the bands. With en low the core tail is steered into its dummy load rather than cut,
because a cut tail's filtered gate recovers over microseconds. The core then draws 3.53 to 3.58 mA
(3.57 mA at tt, tail_enable bench), and the tail is within 0.08% of its final current 20 ns after
en rises. Pushing in band 4 at vtune 0.6 V, with the supply 25 mV either side, is 64 to 94 MHz/V,
highest at ff_hot (push bench).

10. Device voltages
===================

The peaks over every band and tuning point at each corner are given below against the bounds of
the kit's model cards (1.6 V on sg13_lv for Vgs, Vgd, Vgb and Vds, designed for 1.5 V; 3.0 V on
the sg13_hv varactor gate).

=====================================  =====  ======  =======  ======  =======  ======
Peak (V)                               Bound  tt      ss_cold  ss_hot  ff_cold  ff_hot
=====================================  =====  ======  =======  ======  =======  ======
Pair Vgs                               1.6    1.424   1.516    1.473   1.352    1.290
Pair Vgd                               1.6    1.427   1.521    1.478   1.354    1.294
Pair Vds                               1.6    1.140   1.224    1.184   1.077    1.023
Gate peak to peak, one side            ...    1.752   1.860    1.803   1.672    1.591
Varactor gate to well                  3.0    1.675   1.599    1.580   1.761    1.742
Varactor gate to channel               3.0    1.419   1.461    1.448   1.382    1.366
Band switch drain to gate              1.6    1.251   1.156    1.143   1.357    1.345
=====================================  =====  ======  =======  ======  =======  ======

The drains reach 0.01 V below vss at most, and tap sits at 0.44 to 0.58 V in oscillation.

11. Mismatch
============

The tune bench ran on 8 fixed-seed mismatch samples at tt. The least band overlap over the samples
is 38.7 MHz (sample 3), against 39.7 MHz without mismatch, and every sample kept all eight bands.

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

14. Design choices
==================

Transformer gain. The secondary drives the gates with about 1.28 times the drain swing in band 0
and 1.21 in band 7 (model, tt), so the gates swing above the supply and the pair switches hard at
a low tap level, which keeps the drains inside the 1.6 V bound. A larger secondary raised the pair
peaks above 1.8 V. The heavy secondary capacitance of the stacked winding raises the gain through
the secondary's own resonance.

Varactor type and bias. Thin-oxide varactors would see more than 1.5 V from gate to well. The
varactor is sg13_hv_pmos in inversion mode with its channel on vtune and its well on vdd, AC
coupled by 30 um cap_cmim with its gates biased at vss through 2.27 kohm rppd. The bias node's time
constant is near 4 ns, and its noise term stays at least 7 dB below the total at tt. The core holds
20 devices a side on vtune, and a segment of four devices a side on vband follows vtune through a pass gate when b2 is high, so the low bands
keep their Kvco.

Band array. Three binary bits switch 1:2:4 cap_cmim units of 9.0 um with 60 um NMOS switches in
25 fingers. An off switch's ends are held at two thirds of vdd through rppd from a divider on the
bit's inverse, so its drain-to-gate peak stays at 1.36 V or less under the coupled swing. The
bands overlap by at least 14.5 MHz over the corners.

Tail filter and enable. The mirror copies 100 uA to 3.4 mA with 1.3 um devices, because the first
cut's 0.13 um mirror put its 1/f noise on the tank. A 410 kohm rppd with 10 pF filters the mirror
gate, and the 2380 um mirror's own gate capacitance adds to it. Enable steers the tail between the
tank and a dummy cascode into a pair replica, so the filtered gate never moves and the tail is
within 2% of its final current 20 ns after enable. The 3 pF capacitor on tap holds the centre taps
at the second harmonic, and the model assumes it (the planted fault tap_cap_missing removes it and
the model's frequency error rises above 2%).

Buffer. A CML pair with 375 ohm rppd loads and a tail biased from the core's vbn (1.8 mA at tt,
1.5 to 1.6 mA at ss, where it runs near triode) drives 15 fF per side with at least 639 mV peak
differential.
