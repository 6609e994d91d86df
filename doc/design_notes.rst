======================
Shuvik VCO design notes
======================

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

1.7 Pair voltages above the thin-oxide rating
---------------------------------------------

The loaded gate-to-drain gain is 2.03 in band 0 and 1.88 in band 7 at tt, rather than the 1.47 of k
times the turns ratio, because the secondary's own resonance with the gate load lies not far above
the band. With the drains voltage-limited near the tap level (drain minimum about 0 V), the pair's
peak Vgs reaches 1.79 V and its peak Vgd 1.88 V in band 0 at tt (tune bench, schematic, make sim),
above 1.32 V. Both peaks are close to tap times one plus the gain, so the gain must fall near 1.4
(a secondary of about 3.5 nH) to bring them within 1.32 V. That raises the band frequencies,
because less gate capacitance is reflected, and the range must then be centred again. Still open.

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
