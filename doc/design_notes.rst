=======================
Shuvik VCO design notes
=======================

Each design failure met while building the VCO is kept here with its cause and its fix. A failure
still open says so.

1. Circuit
==========

1.1 Tuning-node ripple
----------------------

The first integration showed 80 mV peak to peak of ripple at the varactor's vtune node. The
varactor channels return the tank's second-harmonic current to vtune, and the bench drives vtune
through 1 kohm as a loop filter would. A 2.0 pF cap_cmim from vtune to vss inside the varactor leaf
returns that current locally.

1.2 Varactor midpoint above 0.6 V
---------------------------------

With thin-oxide PMOS the gate must sit near 0.34 V to keep gate-to-well within 1.32 V, which puts the
C-V midpoint near 0.9 V. The leaf uses sg13_hv_pmos with its gates biased at vss, and its midpoint is
0.69 to 0.79 V over the corners (0.76 V at tt, varactor block bench). Because the well sits at vdd
the midpoint moves about 0.2 V per volt of supply, which adds to supply pushing. The Kvco at 0.6 V is
taken on the lower knee of the curve. Still open: a varactor segment switched with b2 or a lower
well bias are the levers for the corners.

1.3 Varactor Q at the low-C end
-------------------------------

The varactor branch Q at 4 GHz is about 6 at vtune 0.2 V and 20 at 1.0 V in its block bench. The
2.27 kohm bias resistors limit it to about omega tau (1 - a)/a with coupling ratio a, and the hv well
resistance adds to it. The kit sets that well resistance per device from ng/w, so the leaf uses 24
devices of 4 fingers rather than fewer wide ones. The tank-side loss is 3.4 kohm differential.

1.4 Band array switch nodes
---------------------------

An off switch biased at vdd would see about 1.65 V gate to drain at ff with the coupled swing. The
off bias is 2/3 of vdd from a divider on the bit's inverse, which peaks at 1.22 V. An even finger
count gives the switch's two ends unequal junction capacitance in the kit's subcircuit, so the
switches use 25 fingers. The rppd bias resistors put part of their own capacitance on the switch
nodes, so they are kept at the minimum width.

A unit that turns off recharges through its bit's divider, with a time constant of about 27 ns for
bit 2 at ss_hot. Every bench therefore solves an operating point for each band, and a band search
must wait about 100 ns after a code change.

1.5 Enable by cutting the tail
------------------------------

Cutting the tail at the cascode gate missed the 2% step at 20 ns at ff (2.1 to 2.2% with a 38 pF
reservoir), because the mirror device leaving triode kicks the filtered gate by 3 to 4 mV and the
filter holds the error for microseconds. The tail is now steered between tap and a dummy cascode
into an NMOS replica of the pair, so the mirror never leaves saturation. The worst tail_step_pct is
0.18% (tail block benches at the five corners). The cost is that the tail draws its 4.0 mA while en
is low. A dummy cascode tied straight to vss moved the mirror drain by 40 mV between states and
kicked the filter through the mirror's gate-drain capacitance, hence the replica load.

The cascode gate charge taken from the bias at enable is given back by a 0.22 pF capacitor from the
bias to a late enable phase, and the cascode bias has its own 25 uA sink rather than sharing vbn, so
the buffer's enable does not disturb it.

1.6 Buffer tail at ss
---------------------

The buffer tail runs near triode (Vds about 0.15 V) at ss and gives 1.50 to 1.58 mA rather than
1.8 mA. Its input bias tracks an NMOS threshold, because a vdd divider pushed the tail into triode at
ss. The output swing stays above 0.6 V peak differential at every corner in the buffer block bench.

1.7 Pair voltages above the device bounds
-----------------------------------------

The loaded gate-to-drain gain was 2.03 in band 0 and 1.88 in band 7 at tt with a 6.0 nH secondary,
rather than the 1.47 of k times the turns ratio, because the secondary's own resonance with the
gate load lies not far above the band. With the drains voltage-limited near the tap level (drain
minimum about 0 V), the pair's peak Vgs reached 1.79 V and its peak Vgd 1.88 V in band 0 at tt,
above the 1.6 V bounds of the sg13_lv model cards (VGS_MAX, VGD_MAX).

The secondary is now 3.5 nH (four half-windings of 1.094 nH, k 0.85). The loaded gain falls to
1.35 in band 0 and 1.25 in band 7, and the worst peak of Vgs, Vgd, Vgb and Vds over every band and
tuning point is 1.39 V at tt and 1.46 V at ss_cold, inside the 1.5 V design target (tune bench,
schematic, one run at each corner). The amplitude stays voltage-limited, so it follows tap and
falls only 11% from band 0 to band 7 (1204 to 1074 mV peak differential at tt). The gate swing
over vdd stays at 1.11 or more at tt in every band, and no tail segment switched with the band
code was needed. At ff (1.32 V) band 7 the gate swing is 0.94 of vdd, which the datasheet states.

Less gate capacitance is reflected with the smaller secondary, and band 0 moved from 4.65 to
5.32 GHz. A fixed antiparallel pair of cap_cmim across dp and dn in the band leaf brings the range
back.

1.8 Kvco ratio after centring
-----------------------------

With the fixed capacitor in, the Kvco ratio at 0.6 V rose to 1.85 at tt (373 MHz/V in band 0,
201 MHz/V in band 7, tune bench, schematic), because the low bands gain less slope than the f^3
law gives. A varactor segment switched with b2 lifts the low bands: three more hv devices a side
whose channel node follows vtune through a pass gate when b2 is high and is held at vss, where
their capacitance is least, when b2 is low. The band 3 to band 4 overlap is kept because band 4 at
vtune 0.2 V sees the segment near its minimum. The ratio fell to 1.52 at tt and 1.58 worst
(ss_cold) on the schematic leaves with their wire loads, and it is 1.23 to 1.60 on the drawn core
with the final sizes (section 1.10).

1.9 Tail flicker noise
----------------------

The tail's noise current frequency-modulates the VCO through the frequency's sensitivity to tail
current K. The tail block bench measures both. The noise is the short-circuit output current from
.noise, with the tail driving a diode-connected pair replica held at AC by 1 uF. K comes from
whole-VCO transients in bands 0 and 7 at vtune 0.6 V, with iref at 95 and 105 uA. The FM term is
(K I_n)^2 / (2 f_m^2) at 1 MHz with the larger K, and its budget is -115 dBc/Hz.

The first-cut tail missed the budget by 15 to 18 dB, and its FM term alone was above the
phase-noise limit. The frequency falls by about 0.5% for 10% more tail current.

=========================  ========  ========  ========
First-cut tail             tt        ss_cold   ff_hot
=========================  ========  ========  ========
Noise at 1 MHz (pA/rtHz)   385       368       399
K, band 0 (Hz/A)           -4.61e10  -3.77e10  -4.80e10
K, band 7 (Hz/A)           -2.38e10  -1.46e10  -3.13e10
FM term (dBc/Hz)           -98.0     -100.2    -97.4
=========================  ========  ========  ========

The noise was not the mirror's alone. The 2 us filter is only about 22 dB down at 1 MHz, so the
rppd's thermal noise reached the output (124 pA/rtHz at tt). The largest term was the flicker
noise of the cascode bias diode M14 (0.3 um by 0.13 um), which the short mirror, near the edge of
saturation, turned into output current. The mirror's own flicker noise came third (131 pA/rtHz).

The mirror, its side branches and the cascode bias chain are now 1.0 to 1.3 um long, and the
filter resistor is twice as long. The widths follow the finger count at about 7 um a finger,
because the sg13_lv models give a different current per width for fingers wider than about 10 um.

===========  ====================  ======================
Device       First cut             Now
===========  ====================  ======================
M1           7u / 0.13u, ng 1      70u / 1.3u, ng 10
M3           280u / 0.13u, ng 40   2800u / 1.3u, ng 400
M7           3.5u / 0.13u, ng 1    35u / 1.3u, ng 5
M10          1.75u / 0.13u, ng 1   17.5u / 1.3u, ng 3
M12, M13     1u / 0.5u             2u / 1u
M14          0.3u / 0.13u          1.2u / 1u
R1 (rppd)    0.5u x 400u           0.5u x 800u
===========  ====================  ======================

At tt the output noise is now 45.6 pA/rtHz and the FM term -116.5 dBc/Hz (tail block bench,
schematic, make blocks). The cost is gate leakage. The mirror's gate area is about 3600 um2, and its
leakage leaves 1 to 7 mV across R1, so the tail runs at 3.83 to 3.92 mA, and the benches' settled
check of the en-low operating point is 20 mV rather than 1 mV. The filter pole falls to about
10 kHz. The cascodes keep their sizes, because at 0.3 um their gate charge at enable raised
tail_step_pct to 1.3%, and their own noise is below 25 pA/rtHz.

1.10 Drawn core against its schematic
-------------------------------------

The first extraction of the drawn core put band 0 at vtune 0.2 V at 4.215 GHz against 4.485 GHz on
the schematic leaves with their estimated wire loads (tune bench at tt, one run each). The tank
nets carry 89 fF (dp) and 109 fF (dn) of wiring, tap 92 fF, and each varactor gate node 54 fF,
which also lowers the varactor's coupling ratio. The bands' tuning range fell from about 1.5 to
1.25 band steps, the least overlap to 19.6 MHz, and band 0's Kvco to 220 MHz/V.

The varactor now has 16 devices a side and 4 in the b2 segment, with 30 um coupling capacitors,
the band units are 9.4 um, and the fixed tank capacitors are 4 um, chosen on copies of the
extracted netlist with the changes applied before the layout was redrawn. The dn trunk still
carries about 20 fF more than dp, because its strap crosses the pair row.

On the redrawn core every locked tune row holds at every corner (tune bench, one run a corner,
README section 3). The range is 3.473 to 4.494 GHz over the corners, the lowest f_low at ff is
3.617 GHz and the lowest f_high 4.446 GHz (ss_cold), inside the 3.64 and 4.40 GHz design targets.
The Kvco ratio is at most 1.60 and the pair peak at most 1.476 V (ss_cold). The least overlap is
14.4 MHz at ss_cold, below its 25 MHz target (section 3).

Sections 1.11 and 1.12 changed the core after these runs. The present figures are in the
datasheet.

1.11 Winding capacitance of the drawn transformer
-------------------------------------------------

The transformer is now written by the segment-method tool (shuvik/transformer.py, make
transformer). The geometry that meets the inductance budget is stacked: a two-turn primary on
TopMetal2 over a three-turn secondary on TopMetal1, 266 um outside with 14 um traces and 3 um
spacing, for Lp 2.006 nH, Ls 3.493 nH and k 0.842. No single-layer interleaved geometry met Ls and
k together (the best, 242 um with 5 um traces, gave k 0.847 with Ls 8% high).

Its capacitances load the tank more than the typed estimate. The secondary's 14 um TopMetal1
trace puts 127 fF on each secondary end to the substrate, and the tool's differential equivalent
is 110 fF against 63 fF. The model's tank values (model bench at tt on the previous core, tank
solved again with the new transformer) put band 0 at vtune 0.2 V 4.5% lower and band 7 2.9% lower,
which would have taken f_high below 4.3 GHz. The fixed antiparallel cap_cmim pair across dp and dn
(about 50 fF differential) was removed from the band leaf and the layout. With the tail of section
1.12 as well, band 0 at vtune 0.2 V runs at 4.467 GHz and band 7 at vtune 1.0 V at 3.531 GHz at tt
(whole sign-off run, extracted core).

1.12 Pair voltage with the drawn transformer
--------------------------------------------

The heavier secondary raised the loaded gate gain (model at tt: 1.237 to 1.280 in band 0) and the
tank's Q (9.5 to 10.2), so the pair's worst peak rose to 1.637 V at ss_cold in band 0 at vtune
0.2 V, over the 1.6 V row (tune bench, one run a corner, with the tail still at 3.9 mA). The drains
are voltage-limited there, so the peak follows tap, and a 5% step of tail current moved the tank
amplitude by only 1.5% (model transient at tt).

The mirror now has 340 fingers instead of 400, a 1:34 ratio that gives 3.4 mA. The worst pair peak
is 1.521 V at ss_cold, the gate swing ratio at tt 1.060, and the least output 639 mV (tune bench,
one run a corner). The gate swing at ff falls to 0.95 (ff_cold) and 0.89 (ff_hot) of the supply in
band 7. It is held at tt only and printed at every corner.

1.13 Winding capacitance lumped by energy
-----------------------------------------

The tool first split each distributed piece between a half's two ends in proportion to its
position and moved pieces that end on a centre tap to ground at the terminal. That overstates the
load, because a piece between the stacked windings, which swing nearly together, became a
capacitor to ground with the full winding voltage across it. Each piece now adds
c (w_a - w_b)(w_a - w_b)^T to a node capacitance matrix over the six ports, with the weights w
linear along each half and integrated along the piece by Simpson's rule. The matrix is written as
21 branch capacitors, some of them negative, and the two centre taps are kept apart.

Across the primary, with the secondary at 1.3 times its voltage, the subcircuit now loads the tank
with 75.5 fF against 145 fF before. In the tail block bench at tt (schematic leaves) the VCO moved
from 4.791 to 5.120 GHz in band 0 and from 3.739 to 3.855 GHz in band 7, so the range must be
centred again.

1.14 Power-down by iref
-----------------------

With iref at 0 the band dividers, the buffer's input divider and the three bias branches still drew
current from vdd. The dividers now return to vss through NMOS feet gated by vbn (divider_foot in the
band array, bias_foot in the buffer), so every branch stops with the mirror.

The first power-down bench showed that the tail did not come back when iref returned. The
reference diode had a cascode whose gate was cascode_bias, and M14 pulls cascode_bias to vdd once
its sink current stops. The cascode then stayed off and the tail latched at 21 mA through the pin.
With that cascode removed, the tail still stayed at 0.9 uA 26 us after iref's return: the sink
branch had the same cascode, so M13 never turned on and cascode_bias stayed at vdd. The reference
is now a bare diode and the sink branch has no cascode, so cascode_bias follows filtered from any
state. The reference diode sits at Vds = Vgs (0.64 V against 0.38 V for M3), which sets the tail
1.9% below the cascoded ratio at tt (3.28 against 3.34 mA, tail block bench, schematic).

The restart is slow because the mirror's 3100 um2 of gate charges through the 410 kohm filter
resistor: the time constant is near 14 us, not the 4 us of the filter capacitors alone. The tail
is within 2% of its final current 58 to 80 us after iref returns, and the macro draws 0.005 to
3.5 uA with iref at 0 (powerdown bench on the extracted core at the five corners, 160 us runs).

1.15 Range after the energy-lumped transformer
----------------------------------------------

With the transformer's capacitances lumped by energy, the extracted core ran from 3.634 to
4.707 GHz at tt, and the low end at ff_hot was 3.699 GHz, 2% above its target of 3.626 GHz. The
least overlap of adjacent bands was 20.1 MHz at ss_cold (bands 0 to 3), and the pair's peak there
was 1.498 V. The high end had 7% to spare at every corner, so the range was wide enough and too
high, and the band step too large for the varactor's range at ss.

Three single changes were run at ss_cold and ff_hot (tune bench, extracted core, one run each):

=================================  ===============  ===============  ==============  ===========
Change from the core above         Range, ss_cold   Range, ff_hot    Least overlap   Pair peak
=================================  ===============  ===============  ==============  ===========
Band capacitors 8.2 um, not 9.4    3.791-4.760      3.905-4.774      67.7 MHz        1.522 V
20 varactors a side, not 16        3.536-4.643      3.656-4.657      47.8 MHz        1.479 V
Transformer outer 285 um, not 266  (*)              3.485-4.422      73.3 MHz (ff)   1.506 V
=================================  ===============  ===============  ==============  ===========

(*) Bands 6 and 7 at vtune 1.0 V held 19 cycles in the 6 ns window, one short of the post's
minimum, so the row gave no overlap. The window holds 18 cycles at the 3 GHz floor, and the post
now asks for 16.

Smaller band capacitors buy overlap but shorten the range seven times as fast, and move the
trunks inward, which raises band 0. More varactor buys overlap at a small cost in range and
lowers the pair's peak, because the added capacitance lowers the tank's impedance. A larger
transformer moves the whole range without changing its ratio, but raises the peak. The core now has
20 varactors a side in three rows, 9.0 um band capacitors and a 277 um transformer
(Lp 2.135 nH, Ls 3.746 nH). Over the five corners the low end is at most 3.589 GHz (ff_hot) and the high
end at least 4.490 GHz (ss), the least overlap is 64.6 MHz (ss_cold), the Kvco ratio at most 1.43 and the pair's peak at most
1.491 V (ss_cold, band 0 at vtune 0.2 V). Each figure is from the tune bench on the extracted
core, one run a corner:

========  =========  =========  ==========  ==========  ==========
Corner    f_low      f_high     Overlap     Kvco ratio  Pair peak
========  =========  =========  ==========  ==========  ==========
tt        3.529 GHz  4.497 GHz  89.5 MHz    1.378       1.417 V
ss_cold   3.482 GHz  4.490 GHz  64.6 MHz    1.389       1.491 V
ss_hot    3.478 GHz  4.490 GHz  72.5 MHz    1.427       1.456 V
ff_cold   3.578 GHz  4.501 GHz  116.0 MHz   1.260       1.346 V
ff_hot    3.589 GHz  4.504 GHz  117.4 MHz   1.332       1.292 V
========  =========  =========  ==========  ==========  ==========

The varactor's bias was not moved, so the curve is still centred near 0.8 V.

1.16 Supply pushing with more varactor
--------------------------------------

The varactor's well sits at vdd, so its C-V curve moves with the supply. With 20 devices a side
rather than 16 the pushing in band 4 at vtune 0.6 V rose to 84 to 128 MHz/V over the corners
(113.7 at tt, 128.4 at ff_hot, push bench on the extracted core), over the 100 MHz/V of the
stretch row, which gates nothing. A well tied to a regulated node or to vtune's own reference is the
lever, and it moves the varactor's bias (the curve's centre near 0.8 V) as well.

2. Benches
==========

2.1 Seed edge
-------------

With a 50 ps edge on the seed sources the charge arrived over a fifth of a period, and the first
differential peak after release was 0.85 mV while the largest was 1.0 mV, so the seed check read
0.95 mV at the edge of its 5% window. A 5 ps edge starts the ring at its first peak, and the check
reads 1.00 mV at ss_cold.

2.2 Tuning voltage in the window
--------------------------------

The tune post first compared every sample of vtune in a window with its set value and failed on
the second-harmonic ripple of section 1.1. It now compares the window's mean within 5 mV and prints
the ripple.

2.3 Simulator and tool traps
----------------------------

The following cost time once while the blocks were built:

* Vectors made in a .control block after an analysis belong to its plot and vanish at the next
  analysis, so each figure is printed before the next one starts.
* A .meas line in .control prints name = value at ..., which the sign-off reads as a figure.
  Vector functions (vecmax, integ) are used instead.
* alterparam followed by reset drops an earlier alter, so an alter goes after the reset.
* A .param named ln clashes with the built-in function.
* xschem exits with code 10 when a symbol's pin direction differs from the schematic's pin, so
  every pin is inout.
* The cap_cmim PCell stops at 8 pF, so the 10 pF filter is two 5 pF units.
* Two signoff sim runs of one configuration share a run folder, so a second one takes its own
  --out.

2.4 Tune bench run time
-----------------------

The tune bench took 7.5 CPU-minutes a run on the first cut. Its windows are now 8 ns long (at least
28 cycles) and follow each vtune step by 15 ns, so a band runs 87 ns rather than 110 ns. On the same
schematic at tt the figures moved by less than their last digit of interest: f_low 3.56949 to
3.56959 GHz, f_high 4.48547 to 4.48502 GHz, least overlap 37.63 to 37.21 MHz, Kvco ratio 1.5223 to
1.5249, output 707.32 to 707.35 mV, supply 6.0585 to 6.0579 mA, pair peak 1.39468 to 1.39473 V and
gate swing ratio 1.11113 to 1.11111 (two tune runs at tt, one per schedule). A band took about 62 s
rather than 80 s under the same load.

2.5 Extracted core in ngspice
-----------------------------

Magic writes one device a finger, so the extracted core holds about 1200 MOS instances. With
ngspice's default sparse solver the extracted core ran band 0 for 36 ns in 500 s. KLU took 197 s,
and KLU with identical fingers folded into one instance with m took 30 s, at a frequency 0.04% from
the unfolded netlist (layout/merge_fingers.py, core tune deck at tt). Folding with m is exact for
identical fingers, and the kit's mismatch sigma scales with the square root of m w l.

Folding with ng instead of m is not exact. PSP spreads the given junction areas over the fingers,
and a 10 um device in five fingers showed 5.15 fF of drain capacitance with ng against 6.76 fF as
five devices (ac at 4 GHz, tt). That version read 8% high in frequency and was dropped.

The extracted core names its inner nets flat (xvar_gp rather than xvar.gp), and the sign-off
command passes probe names through as written. The decks use the flat names, and make writes
copies with hierarchical names for the schematic configurations (build/bench/).

2.6 Phase-noise model
---------------------

KLU breaks .noise, and the sign-off header asks for KLU. The model's noise decks add
.option sparse, which takes effect after the header. They also add rshunt of 1e12 ohm, because
with gmin stepping alone the tail deck's operating point fell back to a transient one at ss_cold
on some tuning points, and the noise it then printed was 400 times low. The fallback fails the
run, as in the other benches.

The first sensitivity schedule drove vtune through the 1 kohm of the other benches. The node
settled with a time constant near 2.5 ns, so the window meant for 0.6 V read 0.494 V. The tap-current
steps shared windows with the vtune and gate steps in a half fraction of the 2^3 design, and the
amplitude, which settles in about a nanosecond after a tap step, aliased into the gate
sensitivity: -226 MHz/V in band 0 at vtune 0.2 V, against about -340 MHz/V from the
frequency and gate voltage of single cycles (model transient at tt). The model's transients now drive vtune through 100 ohm, run the full 2^2 design in vtune and
gate, and give the tap steps their own windows that skip 1.2 ns.

The first frequency estimate subtracted the pair's small-signal coupling from the driven core and
added it back through the two-port. It read 1.5% high in band 0 and 0.25% low in band 7. Taking
the driven core's capacitance at each port at the oscillation's own gate ratio, which holds the
Miller share and the swing together, gave 1.0% to -0.55%, and driving each point at its own
frequency brought the largest error to 0.75% at tt (model bench). What remains follows the
harmonic content, which the linear tank leaves out: the third harmonic of the drain voltage is 3.7%
of the fundamental in band 0 and 2.4% in band 7, and of the gate voltage 10.7% and 4.6% (model
transients at tt, previous core).

2.7 Model fault
---------------

The two slips first considered do not move the estimate far enough in this design. Varactor
bias resistors a hundred times larger raise their term by about 10 dB only, because above
about 100 kohm the node's 2.7 pF limits their noise at 1 MHz (hand calculation from the model's
gate-node capacitance). The tail filter capacitor matters little, because the 2380 um mirror's own
gate capacitance filters with R1. Three slips were run through the model at tt on hand-patched
copies of the extracted netlist. With the tail mirror and reference at 0.13 um the estimate was
-105.3 dBc/Hz (tail term 95% of it), with the reference at half its fingers the frequency error was
2.48%, and with the 3 pF tap capacitor left out it was 3.15% (transistors 2% lower than the tank
values) with the estimate at -111.5 dBc/Hz. The last is the planted fault tap_cap_missing: the
model holds tap at its DC level, which the capacitor guarantees.

2.8 Run time of the benches
---------------------------

A whole CI run took 217 CPU-minutes, about two hours on a 2-core machine. Every bench was run once
at tt with ngspice's rusage after each analysis (accepted and rejected time points) and with
/usr/bin/time around the sign-off command (user plus system CPU), before and after the changes
below. Before is commit d105f6d (gear at reltol 1e-4, each band one 102 ns run with its vtune
steps, start-up runs of 50 ns, pushing runs of 40 ns). The CPU seconds depend on how many runs
share the machine, so the load is given.

=============  ====================  =====================  ====================  ====================
Bench at tt    CPU before (s)        Points before          CPU after (s)         Points after
                                     (accepted/rejected)                          (accepted/rejected)
=============  ====================  =====================  ====================  ====================
tune           1,328 (load 3)        band 7: 24,703/7,153   359 (load 3)          90,278/11
startup, 16    1,772 (load 8 to 12)  211,892/65,178         555 (load 3 to 8)     112,480/0
push           128 (load 8 to 12)    10,672/3,796           36 (load 3 to 8)      6,442/0
tail_enable    56 (load 8 to 12)     9,016/2                53 (load 3 to 8)      9,014/0
osc_ends       none                  none                   52 (load 3 to 8)      11,284/1
powerdown      none                  none                   14 (load 3 to 8)      3,232/3
model          about 433 (scaled)    69,452 in the band     about 375 (scaled)    64,652 in the band
                                     transients                                   transients
=============  ====================  =====================  ====================  ====================

The changes:

* Trapezoidal integration at reltol 1e-3 with KLU for every bench (the [spice] options of
  signoff/shuvik.toml). On one band of the old tune deck it took 32 CPU-seconds against 82 for gear
  at reltol 1e-4, for a frequency error of -0.10% against -0.08% from a 1 ps reference, and it
  rejects almost no points. A 10 ps maximum step was tried on bands 0 and 7 at both vtune ends: it
  read the frequency 0.11 to 0.52% low and saved only 10% of the time, because the step control
  then rejects points, so the 5 ps step stays.
* Every tuning point is its own 14 ns run from the operating point, with a 0.64 pC kick between
  dn and dp that starts the tank near its final amplitude. The window of 8 to 14 ns follows two
  time constants of the varactor gate node, and the frequency there is within 0.05% of its value
  30 ns on. The operating point takes 0.14 s.
* Start-up runs stop at 30 ns and pushing runs at 16 ns with the same kick; only the measured
  nodes are saved.
* The model's band transients start their window 4.5 ns after the seed rather than 7.5 ns, its
  driven-core runs hold 5 cycles rather than 8, and its impulse runs start at 4.5 ns. Its runs
  shared the machine at loads of 5 to 16, so its CPU seconds above are scaled by time points to one
  load. Its band transients alone take about 230 s at the 5 ps step.
* The three circuit faults fail the short row osc_ends at tt (bands 0 and 7 at both vtune ends,
  4 runs of 14 ns) rather than osc_tt, and the model's fault fails model_freq_tt, which runs the
  model at tt alone.

The seed check with en low runs 0.25 ns, as the sizing run does, rather than 1 ns. The post reads
only its first peak, which is the same to every written digit in the four cases run both ways, and
the check's analysis takes 0.4 to 0.8 s rather than 1.3 to 1.4 s. A start-up run that ends at 22 ns
once the peaks of the two halves of its last 5 ns agree within 1% would save about a quarter of its
time, but the amplitude still grows by up to 0.5% per 2.5 ns at 20 ns, and final is the mean of
whatever 5 ns end the run. Five of the 32 row cases then read one cycle early (0.26 to 0.27 ns:
bands 4 at vtune 1.0 V and 6 at 0.2 V at both ss corners, band 7 at 0.2 V at ss_cold), so the
start-up runs keep 30 ns.

2.9 Second phase-noise estimate
-------------------------------

The first impulse run stopped five periods after its last impulse, which left three zero crossings
after it where the phase fit needs four, and the model failed. Each site (dp, dn and tap) now has
its own impulse run against one shared reference, and each run ends ten cycles after its last
impulse. The tail's noise at the carrier's harmonics came from a .noise sweep of a single
frequency, which writes no spectrum, so both noise decks now sweep two points.

On the extracted core before the re-centring of section 1.15 (model bench, one run each), the
second estimate read -112.04 dBc/Hz at tt (band 5, vtune 0.6 V) against -114.09 for the first, and
-112.49 against -114.87 at ss_cold (band 4). The first estimate is the optimistic one, by about
2 dB, for three reasons. The pair's white drain noise averaged over the cycle is 5.9 times its
value at the DC point, and about twice that value once weighted by the impulse sensitivity,
because the noisiest part of the cycle falls where the sensitivity is small. The tank's own term is
2.3 dB above Leeson's: charge injected at the drains moves the phase as a tank of 0.602 pF would,
while Leeson's Q and tank resistance imply 0.805 pF, and the difference is not explained yet. The
tail's noise at the carrier's harmonics, which the first estimate leaves out, adds 7% of the total.

The model's gate-bias sensitivity is not half the true one at the worst point: 229.6 MHz/V fitted
against 210.5 MHz/V from settled steps of both varactor gates at tt, and 227.1 against 198.3 at
ss_cold. With the tap capacitor left out, the fit reads about half (96.8 against 205.9 MHz/V).
On the re-centred core (whole CI run of commit 6893703, worst point of each corner) the fitted
figure against the settled one is 273.1 against 239.0 MHz/V at tt, 257.8 against 217.6 at ss_cold,
325.6 against 226.8 at ss_hot, 235.1 against 262.2 at ff_cold and 290.3 against 320.4 at ff_hot.
The fit is between 10% low and 44% high, so the gate-bias term is not understated.

2.10 Repeated time stamp
------------------------

The first whole run on the re-centred core failed the model at tt: the impulse run of dn ended
with a step far below the printed digits, so its last two time stamps in the wrdata file were
equal and the reader refused the file. The reader now keeps the later of two equal time stamps and
still fails a file whose time goes back.

2.11 Model run time
-------------------

The model took about 235 CPU-seconds a corner, most of it in its own band transients and its
impulse runs. Two changes cut the simulated time without dropping a band, a tuning point or a
site (model bench, before at commit a2378d2):

* A 0.64 pC kick between the drains at 0.1 ns, the kick of the other benches, replaces the 10 fC
  seed in the band transients and the impulse runs. By 1.5 ns every band at tt has its amplitude
  within 0.15% of where it rests, against about 3 ns from the seed, so the first tuning point and
  the first impulse now come at 2.5 ns rather than 4.5 ns. The gate node starts some 15 mV lower
  and relaxes with its 4 ns time constant; the fit reads it as it stands. Every transistor
  frequency moved up by 1 to 2 MHz (0.03%), at the late tuning points as much as at the first, so
  the shift comes from where the 5 ps steps fall on the cycle rather than from settling.
* Ten impulse phases a site rather than sixteen, with the Fourier fit taken to the fourth harmonic
  rather than the fifth. With sixteen phases at tt (band 5, vtune 0.6 V) the fourth harmonic of
  Gamma was 0.085 at dp against 0.510 for the fundamental, and 0.076 at tap against 0.146 for
  the second; the fifth was 0.027 or less. Eight phases, fitted to the third harmonic, read the
  estimate within 0.05 dB of sixteen, but only because the terms moved against each other: the
  tail's term at the carrier's harmonics fell 2 dB and the fit residual at dp rose from 1.3% to
  8.5%. Ten phases read every term above 1% of the total within 0.2 dB of sixteen, and the sum
  within 0.01 dB.

Shorter windows were tried as well and left out. Tap windows that skip 1.0 ns rather than 1.2 ns
read the tail sensitivity up to 5% low and single points up to 0.23 dB lower, and windows that
measure 1.2 ns rather than 1.3 ns moved the worst point 0.13 dB lower for 5% of the transients'
time points.

The table gives the CPU seconds of each part from two runs of each at tt, one bench to a core:
the first pair apart, the second pair side by side at a load near 6.5, with the time points
written, which do not depend on the load.

==================  ==============  ==============  ============================
Part at tt          CPU before (s)  CPU after (s)   Time points before / after
==================  ==============  ==============  ============================
band transients     143.3, 165.8    135.5, 145.7    64,649 / 61,449
impulse runs        61.9, 68.4      49.1, 45.0      28,764 / 20,664
driven core         18.0, 17.4      18.7, 17.1      unchanged
noise decks         8.9, 9.4        10.1, 8.8       unchanged
whole model         232.1, 261.0    213.4, 216.6
==================  ==============  ==============  ============================

At tt the figures moved as follows: model.pn_1mhz_dbc -113.757 to -113.695 dBc/Hz,
model.f_err_pct 1.3583 to 1.3296%, model.pn_isf_1mhz_dbc -111.724 to -111.672 dBc/Hz and
model.pn_gap_db 2.033 to 2.022 dB. At the other four corners, against the whole CI run of a2378d2,
they moved by at most 0.13 dB, 0.04%, 0.10 dB and 0.16 dB in the same order. With the tap capacitor left out the error at tt
reads 4.11% (4.14% before), so the fault still fails model_freq_tt.

2.12 Tuning point length
------------------------

The tune, overlap and osc_ends runs stop at 13 ns rather than 14 ns, write from 6.9 ns rather
than 0, and the window is 7 to 13 ns. The frequency still drifts by about 0.3 MHz a nanosecond at
8 ns, so every start is a choice: moving it 1 ns earlier read each point within 0.016% at every
corner, under the 0.02% that trapezoidal integration adds (section 2.8), while 2 ns earlier moved
the least overlap at ss_cold by 1.05 MHz and the least output by 0.9 mV. The two halves of the
window agree within 0.13% in amplitude at every corner (ss_cold the worst), against the 2% of the
check. ngspice writes from the first time point at or after tstart (6.9025 ns here), so the output starts
0.1 ns ahead of the window.

A tune run at tt took 104861 time points rather than 112861, 345.4 rather than 364.9 s of
analysis and 358.7 rather than 381.0 CPU-seconds in all; an overlap sample 98 rather than 105 s of
analysis. At tt f_low went from 3.52895 to 3.52874 GHz, f_high 4.49739 to 4.49742 GHz, least
overlap 89.529 to 89.697 MHz, Kvco ratio 1.37626 to 1.37481, output 681.959 mV unchanged, supply
5.93102 to 5.93667 mA, pair peak 1.41628 to 1.41629 V and gate swing ratio 1.09662 to 1.09671.

3. Crossings
============

The block benches were run once at four corners that cross the ranges the locked corners keep
together (make crossings, schematic leaves, one run each): ss_cold_x (ss, 1.08 V, 0 C, wcs passives,
equal to ss_cold), ff_hot_low (ff, 1.08 V, 100 C, bcs), ss_bcs (ss, 1.08 V, 0 C, bcs passives) and
ff_wcs (ff, 1.32 V, 100 C, wcs passives). The transformer and pair benches use neither the supply
nor the kit's passives, so at a crossing they repeat a locked corner and were not run again.

Every block kept working at every crossing. The table gives the figures that move most, from the
run on the re-centred core (block benches on the schematic leaves, one run each).

===============================  ==========  ==========  ==========  ==========
Block bench figure               ss_cold_x   ff_hot_low  ss_bcs      ff_wcs
===============================  ==========  ==========  ==========  ==========
Band step, least (fF)            53.0        41.9        41.5        53.7
Band Q at 4.5 GHz, code 7        39.2        45.1        47.8        45.6
Varactor C-V midpoint (V)        0.79        0.63        0.79        0.69
Varactor range (fF)              111         107         100         120
Varactor gate to well peak (V)   1.39        1.36        1.37        1.62
Tail current (mA)                3.23        3.22        3.24        3.23
Tail filter pole (kHz)           9.6         11.8        12.4        9.5
Tail FM term (dBc/Hz)            -118.1      -119.1      -115.0      -119.8
Buffer output (mV pk diff)       661         547         571         680
tail_step_pct (%)                0.062       0.058       0.121       0.008
Core standby current (mA)        3.44        3.44        3.45        3.45
===============================  ==========  ==========  ==========  ==========

The tail's FM term is -115.0 dBc/Hz at ss_bcs, at its budget of -115 dBc/Hz. The model weighs the
tail at every locked corner (datasheet section 7).

The whole-VCO tune ran on the extracted core at the two passive crossings (make crossings, one run
each, gear at reltol 1e-4). Every band oscillated and every locked tune row held:

========  =========  =========  ==========  ==========  ==========
Crossing  f_low      f_high     Overlap     Kvco ratio  Pair peak
========  =========  =========  ==========  ==========  ==========
ss_bcs    3.637 GHz  4.536 GHz  83.1 MHz    1.19        1.508 V
ff_wcs    3.429 GHz  4.461 GHz  92.8 MHz    1.45        1.295 V
========  =========  =========  ==========  ==========  ==========

At ss_bcs the low end keeps 63 MHz (1.7%) to the 3.7 GHz limit, less than the 2% that the
locked corners keep, and the pair's peak is 8 mV over the 1.5 V design margin, though 92 mV under
the device bound. Both follow from the best-case capacitors at the slow corner, which lower the
tank capacitance and raise its impedance. The gate swing over vdd is 0.85 at ff_wcs.

The divider's bench (bench/div.sp, transistor buffer and divider behind it, schematic) ran at the
four crossings (its part of make crossings, one run each). It divided by exactly 16 at 3.3 and 4.8 GHz at
every one, and every divider figure held its row:

==============  ===========  ===========  ==========  ========  ========  ==========
Crossing        Rise (ps)    Fall (ps)    Supply      Off       Input     Peak node
                                          (mA)        (uA)      (fF)      (V)
==============  ===========  ===========  ==========  ========  ========  ==========
ss_cold_x       126.7        115.4        0.412       1.17      8.16      1.366
ff_hot_low      91.7         84.8         0.627       1.98      7.83      1.275
ss_bcs          124.2        113.1        0.470       1.19      7.65      1.370
ff_wcs          70.8         65.8         0.796       1.98      8.48      1.525
==============  ===========  ===========  ==========  ========  ========  ==========

The supply at ff_wcs, 0.796 mA, sits at the 0.8 mA budget, which is held at tt alone.

The whole-VCO tune also ran on the extracted core at the supply crossings of the band search: tt
at 1.08 and 1.32 V, ss with wcs passives at 1.32 V and ff with bcs passives at 1.08 V, each at 0 and
100 C (make search-crossings, bench/crossings/search_tune.toml, trapezoidal integration at reltol
1e-3 as in the sign-off). Each crossing ran once with the five-point tune deck of commit ac94276
and once with the present four-point deck, on the same circuit. Every band oscillated at every
tuning point, and the figures below are from the second runs:

==============  =========  =========  ==========  ==========  ==========  ==========
Crossing        f_low      f_high     Overlap     Kvco ratio  Output      Pair peak
                (GHz)      (GHz)      (MHz)                   (mV)        (V)
==============  =========  =========  ==========  ==========  ==========  ==========
tt_low_cold     3.524      4.492      94.1        1.39        658         1.422
tt_low_hot      3.530      4.492      96.6        1.44        639         1.375
tt_high_cold    3.537      4.502      78.5        1.39        707         1.433
tt_high_hot     3.535      4.503      90.2        1.39        696         1.387
ss_high_cold    3.497      4.501      41.4        1.52        762         1.506
ss_high_hot     3.489      4.501      56.2        1.43        751         1.471
ff_low_cold     3.572      4.491      121.9       1.36        604         1.338
ff_low_hot      3.588      4.494      119.8       1.37        586         1.282
==============  =========  =========  ==========  ==========  ==========  ==========

Every specification row of the tune bench holds at these crossings. At ss_high_cold the least
overlap (bands 3 and 4) is 41.4 MHz, under the 45 MHz that the sign-off corners hold (row
search_overlap), and the pair's peak is 6 mV over the 1.5 V design margin and 94 mV under the
device bound. The gate swing over vdd is 0.96 at tt_high_hot and 1.00 at ss_high_hot. The band
tables of these runs are in afc/tables, and section 4.1 gives the search on them.

4. Divider and band-select search
=================================

4.1 Band choice
---------------

The search counts each band with vtune held at vcal = 0.2 V, the top of its tuning range, and keeps
the slowest band whose count exceeds the target count E by more than E/128. With a count step s and
m = floor(E/128), a kept band's top lies more than m s above the target. The next slower band was
not kept, so its top lies less than (m + 1) s above the target, and the kept band's bottom lies
below the target by more than their overlap less (m + 1) s. The reach at both tuning ends so
depends on the band tops and overlaps alone, wherever the varactor's C-V curve sits. At a 12.5 MHz
step (E of 296 to 344, m = 2) the kept band reaches more than 25 MHz above the target and more than
its overlap less 37.5 MHz below it. A smaller margin leaves less room above the target for a
temperature move (section 4.5), and a larger one takes more of the 41.4 MHz overlap at ss, 1.32 V,
0 C.

The first rule counted each band at vcal = 0.72 V, between the tuning ends, and kept the band whose
count lay nearer the target, which needs every band to reach about as far above f(vcal) as below
it. vcal was set from the tune bench at the five sign-off corners, where the larger reach was at
most 1.39 times the smaller. The varactor's well sits on vdd, so its C-V curve moves with the
supply as well as with process and temperature, and the sign-off corners pair slow process with
1.08 V and fast with 1.32 V, where the moves cancel. The tune bench on the extracted core at the
supply crossings (make search-crossings, section 3, tables of commit ac94276) gave a ratio of 1.86
at ss, 1.32 V, 0 C, where band 3 reached 60.8 MHz above f(vcal) and 113.2 MHz below, and 2.27 the
other way at ff, 1.08 V, 100 C (band 6, 143.8 MHz above and 63.4 below). The logic bench on those
tables, with every target from 3.7 to 4.3 GHz in 5 MHz steps at a 12.5 MHz count step and clk_div
at eight phases, chose a band that missed the target in 27 searches, by up to 8.241 MHz
(ss_high_cold, 4.205 GHz, band 2), and kept only 6.938 MHz at ss_high_hot and 6.547 MHz at
ff_low_hot. A vcal that follows vdd was not taken, because process and temperature move the curve
as far, and the PLL would have to generate it.

With the present rule the same bench (make search-crossings, every phase, on the tables of the
present tune deck) found no wrong choice in 14,794 searches. The least reach at both tuning ends is
25.594 MHz on the sign-off corners' tables (ff_hot) and 6.426 MHz on the crossings' (ss_high_cold,
whose 41.4 MHz overlap is the least of all 13 tables). The tune bench no longer runs a 0.72 V point,
and the band tables hold each band's frequencies at 0.2 and 1.0 V.

4.2 Divider
-----------

The first cut converted the CML divide-by-2 to CMOS at 2.4 GHz and then divided by 8 in TSPC
stages. It divided at four corners and failed at ss_hot, where the converter's output swung only
0.28 to 0.77 V at a 35% duty cycle and the first TSPC stage stalled. A second CML divide-by-2 now
brings the conversion down to 1.2 GHz, with the converter's current halved, and two TSPC stages
follow. Supply at tt fell from 0.674 to 0.637 mA. Other failures on the way:

* The 2u PMOS mirror of the converter was too weak at ss_cold (its diode node fell to 0.32 V and
  the pair entered triode), so the mirror went to 8u (4u after the second CML stage).
* The symmetric CML divider held its balanced state for about 8 ns at ff_hot before dividing. The
  hold pairs grew to 3u and one load of the first stage is 7% longer, which breaks the symmetry.
* The second CML stage first sat in its symmetric state at ss, because its outputs lay below its
  clock's common mode. Its data and hold pairs are 3u and its clock devices 0.6u.
* With en low, a converter output pulled low let the pair drag the mirror gate low and drew 80 to
  370 uA. The output is now held high, ck1 rests low, and the second TSPC stage resets high, so
  the off current is 1.0 to 2.0 uA.
* Without the pre-inverter the output rose in 161 ps at ss_hot. The driver is 2.8u/1.2u, which
  sets the fastest fall at 55.8 ps (ff_cold) against the 50 ps floor.
* The first TSPC stage's internal node dips 0.26 V below vss, so the largest terminal voltage of
  the divider is 1.578 V (drain to bulk, ff_cold) against the 1.6 V bound. The bench prints the
  largest swing of any node from the opposite rail (div_vpeak_v), held by the row div_vpeak.

4.3 Run time of the afc bench
-----------------------------

Under the first rule (section 4.1) a search in window 0 from a 100 MHz reference, the shortest that
the RTL allows, visited four bands for 48 reference cycles each (11 to settle, 32 to count, the
rest for the gate's two crossings), so done rose 1.97 us after start, and the afc run simulated
2.05 us of the whole VCO with the divider. That cost more than its budget of 12 CPU-minutes:

* The first run at tt (first-cut divider, 2.11 us, 8 runs on the machine's 8 cores) took 23.7
  CPU-minutes, with 442,901 accepted and 44,737 rejected time points at the 5 ps maximum step.
* With the repaired divider, three runs at 5 ps (tt, ss_cold and ff_hot, 6 to 8 runs on 8 cores)
  passed signoff's 30-minute limit of wall time after 23.6 to 23.9 CPU-minutes, unfinished.
* On bands 0 and 7 at both tuning ends of the tune deck with the divider attached (two to four
  runs on the machine), a point took 7.4 to 8.2 CPU-seconds at a 5 ps maximum step, 5.2 to 6.2 at
  8 ps, 4.3 to 5.0 at 10 ps and 3.7 to 5.9 at 12 ps, where the step control starts rejecting
  points. Against 5 ps the frequency read 10.2 and 9.0 MHz low in band 0, 0.4 MHz high and 8.8 MHz
  low in band 7 at 8 ps, and up to 17 MHz off at 10 ps. The same points without the divider take
  4.9 to 6.4 CPU-seconds at 5 ps, so the divider's 63 transistors nearly double the cost of a step.

A longer step did not carry over to the afc deck. Its first 200 ns at ff_hot (reset, start and
band 4 settling, run with ngspice from a copy of the bench's own deck, one run a core and four to
six runs on the machine's 8 cores) took the analysis times below, as ngspice reports them:

=========================================  ==========  ===========  ==========  ================
Setting                                    Seconds     Time points  Rejected    f at 200 ns
=========================================  ==========  ===========  ==========  ================
trap, 2 ps                                 348.9       100,271      0           3.91509 GHz
trap, 5 ps                                 161.1       40,614       88          3.92152 GHz
trap, 5 ps, reltol 3e-3                    149.7       40,303       1           3.92139 GHz
trap, 6 ps                                 155.5       39,159       3,679
trap, 8 ps                                 195.9       49,308       14,694      3.92588 GHz
trap, 10 ps, trtol 30                      202.9       51,169       16,096
gear, 5 ps                                 205.2       54,812       9,205       3.92393 GHz
=========================================  ==========  ===========  ==========  ================

Above 5 ps the step control rejects a quarter of its points, and neither a larger trtol nor itl4
(25 and 40) changed the count, so the cause is not the truncation error alone. The same points with
divout's bridge input tied low, so that no divider edge reaches the RTL, gave the same counts; with
the divider left out as well, 144.2 CPU-seconds and 15,031 rejected points at 8 ps. A copy with the
bridges and the RTL removed and the band bits on ideal sources stopped at 65 ns on a singular
matrix, so the rejections were not traced further. At 5 ps the frequency reads 0.16% above the
2 ps run, as in every bench at that step. The afc decks therefore take the 5 ps step of the other
benches and the signoff header's reltol, and the bench is given 45 minutes of wall time. In the
whole CI run of commit a2378d2 on 2 cores the three runs took 25.8 (tt), 26.6 (ss_cold) and 23.1
(ff_hot) CPU-minutes of analysis, with 43,235, 56,139 and 13,713 rejected time points over the
whole search. The 12-minute budget and the 20-minute limit of a single run stay missed: the
search's four windows need 1.97 us of the VCO at the fastest reference, and a time point of the
whole VCO with the divider costs about 4 CPU-milliseconds at 5 ps.

Counting at the band tops (section 4.1) takes three windows, so done rises 1.45 us after start and
the afc run simulates 1.56 us, 24% less. vtune sits at 0.2 V through the search, so the step from
vcal to 0.2 V and its 30 ns window went as well. In the whole CI run of commit d78d73e, held to 2
cores while three afc_long runs took three of the machine's other cores, the three runs still took
29.2 (tt), 29.4 (ss_cold) and 24.5 (ff_hot) CPU-minutes, with 36,713, 40,965 and 9,322 rejected
time points. Every bench of that run took 20 to 40% more CPU a point than the run of 6cb42b6 (tune
11.8 against 8.4 CPU-seconds a point, start-up 9.6 against 7.3 CPU-minutes), so that run does not
measure the saving. The whole CI run of commit 45dc059 (same circuits and RTL), held to 2 cores
with nothing else running, took 23.5 (tt), 24.9 (ss_cold) and 21.0 (ff_hot) CPU-minutes with the
same counts of rejected time points, 6 to 9% less than the 25.8, 26.6 and 23.1 of commit a2378d2
(tune took 10.0 CPU-seconds a point in it). The 24% shorter simulated time did not carry over in
proportion, and each run still takes more than 20 CPU-minutes.

The afc post also printed afc_t_done_ns from ngspice's eprint of done and the band bits. With
the record starting at t_save, eprint gave one row for every event before it, stamped with the
time of the last one. In the afc bench the band returns to its kept code as done rises, so the
stamp (1967.05 ns) was the time of done. In the search in window 3 at tt the kept band is the one
that the fourth window measured, so the stamp was the start of that window (8323.5 ns) while done
rose one window later (about 272 reference cycles, 2.76 us), before the record began at 11.13 us. The post no longer prints a done
time and the decks no longer call eprint; done high over the whole record is what the margin
needs.

4.4 Timing of the search logic's crossings
------------------------------------------

The first SDC declared clk_ref and clk_div asynchronous groups, which leaves the gate, echo and
count crossings without any bound. Each crossing now carries a maximum delay of 3.0 ns (one
clk_div period, clock latency ignored) with no hold check, and so does the asynchronous reset
port.

4.5 Temperature after a search
------------------------------

Between 0 and 100 C at one process and supply the band ends move by up to 17 MHz, more than the
search's 10 MHz margin, so the logic bench checks every choice made on one temperature's band table
against the other temperature's table at the same process and supply, both ways: ss_cold and
ss_hot, ff_cold and ff_hot (row drift_margin), and each pair of supply crossings (row
crossing_drift_margin). The first rule kept 22.157 MHz at the worst (a band chosen on ss_cold and
held on ss_hot, whole CI run of 6cb42b6). The present rule keeps 11.322 MHz on the sign-off tables
(chosen on ff_hot and held on ff_cold) and 10.772 MHz on the crossings' (ff_low_hot held on
ff_low_cold), at every phase of clk_div (make search-crossings). Both worst cases are bands chosen
hot with their top close above the target, because a band's top falls by up to 17 MHz as the die
cools at fast process. The check's own test raises the bottoms of a partner table by 90 MHz and
keeps its tops, at which the search counts, so that both corners of the pair choose alike: the
drift from each corner is then the other corner's own margin, which differs between the two
(tests/test_logic.py).

4.6 Conditions of use
---------------------

The datasheet first stated the search's reach at a count step of 12.5 MHz or less without saying
that a coarser step can fail, was silent on the supply after a search, and gave the powerdown
bench's settled standby current without saying that its run starts with iref at 0. By the bound
of section 4.1, (m + 1) s is 50 MHz at both a 50 and a 25 MHz step near 100 MHz of reference, more
than the least overlap at ss, 1.32 V; the band tables hold the supply fixed; and the mirror's gate
moves through the 14 us filter whenever iref or the supply moves, as in the restart. The datasheet
(sections 3, 8, 9 and 14.2) now states each condition, the first two with an example from the
project's band tables. These are statements of the datasheet alone; no bench was added or run for
them.
