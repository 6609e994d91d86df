=============================
Shuvik VCO design review
=============================

1. Findings
===========

The plan was reviewed before design work began. Each finding below gives the failing case worked
through the plan, its severity, the fix taken into the design, and the test or run that covers it.
A finding whose test is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A band with loop gain 0.95 at ss_cold, started near full amplitude, still rings at 0.6 V
       across a 15 ns window and is counted; its 1 mV seed decays and reads a start-up time near 0.
     - serious
     - Every band grows from a small seed. A tuning point counts only if its tank amplitude in the
       two halves of the window agrees within 2%. t_start_ns is printed only above 0.3 V
       differential and inside 3 to 5 GHz, else the run length is printed.
     - tests/test_tune.py and tests/test_startup.py (decaying 0.9 V ring not counted, decaying
       1 mV ring prints the run length, logistic envelope gives its 90% point within a cycle).
       The fault that shrinks the pair until ss_cold band 7 cannot start is not built yet.
   * - DR-2
     - Varactor gate-bias resistors of 100 kohm add FM noise of about -103 dBc/Hz at 1 MHz that the
       Leeson estimate leaves out, and their 130 ns node time constant drifts the frequency.
     - serious
     - Gate-bias rppd of a few kohm (node time constant near 3 ns). The model adds the FM terms.
     - The resistor size is printed by the varactor block bench. The model and its pytest are not
       built yet, nor the fault that enlarges the bias resistors.
   * - DR-3
     - Gates swing 1.5 times the drains about a shared tap level, so tap falls in oscillation and
       the amplitude is voltage-limited. The current-limited (2/pi)IR overstates it up to 1.8 times.
     - serious
     - Amplitude budgeted as voltage-limited. The tune bench prints tap during oscillation, the
       drain minimum and the gate swing per band.
     - tune bench at every corner (per-band figures). The model's amplitude check is not built yet.
   * - DR-4
     - The varactor leaf had no vss pin, so its gate bias had no DC return.
     - serious
     - Varactor ports dp dn vtune vdd vss, with the coupling capacitors and bias resistors inside.
     - The varactor block bench solves the leaf's operating point with every port driven. LVS of
       the drawn core is not built yet.
   * - DR-5
     - A 1 mV seed forced by .ic drives 0.2 mA through the 5 ohm primary and starts the tank near
       10 mV.
     - serious
     - The seed is charge, through 1 fF from each side's step source. The startup deck sizes it
       and then shows, with en held low, a first differential peak of 1.0 mV within 5%. The tune
       bench forces no .ic.
     - startup bench (seed_peak_mv; the post fails a run outside 5%). The comparison of both seeds
       at ss_cold band 7 is not run yet.
   * - DR-6
     - Thin-oxide varactor gate near 0 V with vtune 1.0 V and 0.45 V of tank swing sees 1.36 to
       1.56 V.
     - serious
     - Peak gate-to-channel and gate-to-well voltages held within 1.32 V (see the varactor leaf).
     - varactor block bench (peaks at ff_cold), tune bench (per-band peak voltages).
   * - DR-7
     - At enable the mirror leaves triode, its channel charge kicks the filtered gate by 6 to
       39 mV, and the cascode gate slews 0.75 V from a weak bias branch.
     - serious
     - Reservoir capacitor on the cascode bias and the tail sized for a step within 2% at 20 ns
       (see the tail leaf).
     - tail_enable bench, project row tail_step at every corner. The 10 us start-up at ss_cold
       band 0 is not run yet.
   * - DR-8
     - The core's analog configuration had no locked limits.
     - minor
     - signoff/core.limits.toml locked with the row tune_high_core.
     - lock check of every signoff run. signoff/core.toml is not written yet.
   * - DR-9
     - The Kvco ratio at 0.6 V is 1.80 at tt and about 1.89 at ss, not 1.7.
     - minor
     - Budget corrected. Margin is won in the design, never at the limit.
     - kvco row at every corner. The crossings are not run yet.
   * - DR-10
     - A band whose frequency rises with vtune passes every row.
     - minor
     - bands_ok counts a band only if its frequency falls at each vtune step.
     - tests/test_tune.py (a rising band is not counted). The fault that swaps the varactor
       terminals is not built yet.
   * - DR-11
     - Of the plan's filter ranges only 200 kohm with 10 pF meets the 100 kHz pole.
     - minor
     - Filter RC of at least 2.0 us at typical.
     - tail block bench (filter pole printed at each corner).
   * - DR-12
     - The CI budget left out the faults and the core configuration.
     - minor
     - Runs budgeted by count, faults aimed at rows of the typical corner.
     - Time of each whole signoff run, printed by make test.
   * - DR-13
     - At bcs a 375 ohm rppd load is 337.5 ohm, so 1.6 mA gives at most 0.54 V.
     - minor
     - Buffer tail near 1.8 mA.
     - output row (vout_min_mv) at every corner, buffer block bench.
   * - DR-14
     - With the tail off, a failed en-low operating point falls back to a transient one and the
       filter is not settled at t = 0.
     - minor
     - The bench posts fail a run whose log shows the transient fallback.
     - tests/test_startup.py (log excerpts with and without the fallback).

2. Second review
================

A second reading of the plan and the specification found the two cases below, both held.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - The transformer model had no winding capacitance. At code 0 and vtune 0.2 V only 20 fF of
       differential margin is left at 4.3 GHz after the corner spread, and 9 fF across the
       secondary, reflected by the gain squared, would use it up in silicon while the rows pass.
     - serious
     - shuvik_xfmr carries estimated substrate, turn-to-turn and primary-to-secondary capacitances
       (about 80 fF differential at the tank), counted in the 0.45 pF fixed parasitics. The
       transformer tool is to write them from the geometry and the kit's layer data.
     - tune bench (tune_high row) with the capacitances in. The transformer tool is not built yet.
   * - R2-2
     - Whole-winding Lp, Ls, M and k leave the common-mode inductance at the centre taps undefined
       (0.5 nH for uncoupled halves, 0.125 nH for halves coupled by 0.6), which moves the
       common-mode resonance between 7.1 and 14.2 GHz, across the second harmonic.
     - serious
     - shuvik_xfmr is four coupled half-windings with a stated half-to-half coupling of 0.6 and
       signed primary-to-secondary half couplings, giving Lp 2.0 nH, Ls 6.0 nH and k 0.85.
     - tune, startup and push benches run on it. The transformer tool is not built yet.
