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
       The fault pair_shrunk (4 um pair in schematic and layout) stops the low bands at tt and
       must fail osc_ends (bands 0 and 7 at both vtune ends, tt).
   * - DR-2
     - Varactor gate-bias resistors of 100 kohm add FM noise of about -103 dBc/Hz at 1 MHz that the
       Leeson estimate leaves out, and their 130 ns node time constant drifts the frequency.
     - serious
     - Gate-bias rppd of a few kohm (node time constant near 3 ns). The model adds the FM terms.
     - The resistor size is printed by the varactor block bench. The model's gate-bias FM term
       (tests/test_model.py) is at most -122.7 dBc/Hz at the worst point of any corner. A fault
       with the resistors a hundred times larger was not planted, because above about 100 kohm
       the node's 2.7 pF limits their noise at 1 MHz and the term moves by about 10 dB only
       (design notes 2.7). The model's planted fault is tap_cap_missing.
   * - DR-3
     - Gates swing 1.5 times the drains about a shared tap level, so tap falls in oscillation and
       the amplitude is voltage-limited. The current-limited (2/pi)IR overstates it up to 1.8 times.
     - serious
     - Amplitude budgeted as voltage-limited. The tune bench prints tap during oscillation, the
       drain minimum and the gate swing per band.
     - tune bench at every corner (per-band figures). The model takes the amplitude from the
       fundamental of the drain voltage in its own transistor transients.
   * - DR-4
     - The varactor leaf had no vss pin, so its gate bias had no DC return.
     - serious
     - Varactor ports dp dn vtune vdd vss, with the coupling capacitors and bias resistors inside.
     - The varactor block bench solves the leaf's operating point with every port driven, and
       the drawn core passes LVS.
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
     - lock check of every signoff run, and signoff/core.toml with tune_high_core.
   * - DR-9
     - The Kvco ratio at 0.6 V is 1.80 at tt and about 1.89 at ss, not 1.7.
     - minor
     - Budget corrected. Margin is won in the design, never at the limit.
     - kvco row at every corner, and the whole-VCO tune at the passive crossings (make
       crossings, design notes).
   * - DR-10
     - A band whose frequency rises with vtune passes every row.
     - minor
     - bands_ok counts a band only if its frequency falls at each vtune step.
     - tests/test_tune.py (a rising band is not counted), and the fault varactor_swapped (gate
       and channel swapped in schematic and layout), which must fail osc_ends.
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
     - tune bench (tune_high row) with the capacitances in. The transformer tool now writes them
       from the drawn geometry (110 fF differential equivalent), and the fixed tank pair was
       removed to take them in (design notes 1.11).
   * - R2-2
     - Whole-winding Lp, Ls, M and k leave the common-mode inductance at the centre taps undefined
       (0.5 nH for uncoupled halves, 0.125 nH for halves coupled by 0.6), which moves the
       common-mode resonance between 7.1 and 14.2 GHz, across the second harmonic.
     - serious
     - shuvik_xfmr is four coupled half-windings with a stated half-to-half coupling of 0.6 and
       signed primary-to-secondary half couplings, giving Lp 2.0 nH, Ls 6.0 nH and k 0.85.
     - tune, startup and push benches run on it. The transformer tool computes the four
       half-windings and their signed couplings from the same segments (tests/test_transformer.py).

3. Review of the first circuit
==============================

The first whole circuit was read as netlists and waveforms, with one run of the tune bench at tt
and an independent deck on shuvik_vco that agreed with it within 0.1% in frequency and found the
same pair peaks.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - tt band 0: gates -0.72 to 1.79 V, drains -0.02 to 1.22 V, so Vgs 1.79 V and Vgd 1.88 V,
       above the 1.6 V bounds of the sg13_lv model cards.
     - serious
     - Secondary of 3.5 nH, loaded gate gain 1.35 in band 0 and 1.25 in band 7, amplitude still
       voltage-limited near tap.
     - Project row pair_vpeak (tune.pair_vpeak_v, at most 1.6 V) at every corner.
   * - F2
     - f_low 3.679 GHz at ff_hot and Kvco ratio 1.87 at ss_hot, with every band to move up once F1
       is fixed.
     - serious
     - Range centred again with a fixed cap_cmim pair across the tank, and a varactor segment
       switched with b2 for the low bands.
     - Locked tune and kvco rows at every corner on the extracted core.
   * - F3
     - The mirror and cascode are 280 um at 0.13 um and their flicker noise reaches tap unfiltered.
     - serious
     - FM term printed by the tail block bench. It was -98 dBc/Hz at tt, so the mirror, its side
       branches and the cascode bias chain were lengthened to 1.0 to 1.3 um and the filter resistor
       doubled (-116.5 dBc/Hz at tt).
     - tail block bench (fm_tail_dbc, make blocks), and the model's tail term at every corner
       (-119.9 dBc/Hz at the worst point, ff_cold).
   * - F4
     - The steered enable keeps the tail's 4.0 mA with en low, unstated.
     - minor
     - Standby current printed from a transient.
     - tail_enable bench (idd_standby_ma) at every corner.
   * - F5
     - A fresh machine without numpy fails every post.
     - minor
     - .ci/run installs numpy.
     - CI on a clean clone.

4. Review of the revised plan
=============================

The plan revised after F1 to F5 was read again with the specification, by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1
     - Pair stress projected from tap: the first cut's Vgd of 1.88 V is (1 + G) A, not (1 + G) T.
     - serious
     - The figure is measured on the waveforms of every band and tuning point, never projected.
     - pair_vpeak row at every corner.
   * - RV-2
     - Gate swing above vdd at ff band 7 needs A of 0.53 V, while band 0 at ss_cold allows about
       0.63 to 0.70 V.
     - serious
     - With G near 1.3 and the drains voltage-limited, the amplitude follows tap and moves only 11%
       across the bands, so no band-switched tail segment was needed. With the drawn transformer
       the tail was lowered to 3.4 mA to hold the pair at ss_cold (design notes 1.12). Gate swing
       over vdd is a row at tt and printed at every corner.
     - Project row gate_swing (tune.gate_swing_ratio, at least 1.0) at tt, and the figure at
       every corner in the datasheet tables.
   * - RV-3
     - A fault patched into a drawn leaf's schematic leaves the GDS as it was.
     - serious
     - The faults inside the core patch the layout script too, and their build step redraws the
       core.
     - pair_shrunk and varactor_swapped faults (signoff/shuvik.toml), caught on the extracted core.
   * - RV-4
     - About 305 CPU-minutes of counted runs before extraction.
     - serious
     - Lean tune windows (87 ns a band), identical extracted fingers folded with m, KLU. The core
       configuration runs band 0 at vtune 0.2 V only.
     - Run times printed by make test and kept in the README.
   * - RV-5
     - The pin table said the core tail is off with en low.
     - minor
     - The pin table says steered, with its standby current.
     - README pin table.
   * - RV-6
     - Range and Kvco targets contradicted the measured 1% corner spread.
     - minor
     - Targets restated: f_low at most 3.64 GHz, f_high at least 4.40 GHz, overlap 25 MHz, Kvco
       ratio 1.85.
     - tune rows at every corner.
   * - RV-7
     - The phase-noise budget left out its FM terms.
     - minor
     - Budget of about -111 dBc/Hz with the tail and varactor-bias terms.
     - phase_noise row at every corner: -113.6 dBc/Hz at the worst point (ff_hot), with the terms
       in the datasheet.
   * - RV-8
     - Start-up loop gain scales with G and band 7 loses about 30%.
     - minor
     - Start-up rechecked at ss after the secondary change.
     - startup row at ss_cold and ss_hot in every band.
   * - RV-9
     - tail_enable drove a leaf that the flat extracted core no longer has.
     - minor
     - tail_enable drives the tail through shuvik_core's ports, with dp, dn, gp and gn tied to tap
       through an ammeter.
     - tail_step row at every corner on the extracted core.

5. Review of the signed-off VCO
===============================

The signed-off VCO was read with its netlists, extraction, waveforms, model and transformer tool, and
the plan for the band-select search and the quadrature version was read against the specification.
The findings and what the design took from them are below. PR-3 and PR-4 concern the quadrature
version, which is not built yet, so their tests stand in signoff/pending with it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - Transformer capacitances lumped by position load the tank with 145 fF across the primary
       (secondary at 1.3 times its voltage), where energy lumping of the same pieces gives 75 fF.
       The range moves up by 3 to 7% and the ff_hot low end leaves the 3.7 GHz limit.
     - serious
     - Each piece adds c (w_a - w_b)(w_a - w_b)^T to a node matrix, written as branch capacitors.
       The range was re-centred with 20 varactors a side, 9.0 um band capacitors and a 277 um
       transformer (design notes 1.15).
     - tests/test_transformer.py (uniform line C/3, equal stacked pieces, terminal-to-tap piece,
       unequal pieces in both orders). Rows tune_low_margin and tune_high_margin at every corner.
   * - SR-2
     - The phase-noise estimate rests on a DC noise factor, while each drain spends about 75
       degrees of the cycle in deep triode, and the pair's flicker noise has no term.
     - serious
     - A second estimate from the impulse sensitivity function, measured with charge impulses at
       16 phases on the extracted core, with each device's noise from .noise along the waveform.
     - Rows phase_noise_isf (at most -102 dBc/Hz) and phase_noise_agreement (the two estimates
       within 3 dB) at every corner. An ideal LC tank in tests/test_model.py, whose sensitivity is
       sinusoidal and whose phase noise is known on paper, checks the method within 0.05 dB.
   * - SR-3
     - Extracted wiring of 81.9 fF on dp against 102.2 fF on dn, and 19.6 fF on gp against 16.6 fF
       on gn.
     - serious
     - The core was redrawn with routing mirrored about its axis.
     - Rows tank_drain_balance and tank_gate_balance (within 3%) in signoff/core.toml, from the
       extracted netlist (layout/symmetry.py and its tests).
   * - SR-4
     - A whole CI run took 217 CPU-minutes, about two hours on a 2-core machine.
     - serious
     - Trapezoidal integration at reltol 1e-3 with KLU, every tuning point a 14 ns run kicked near
       its final amplitude, the circuit faults on a short row at tt and the model's fault on a row
       at tt.
     - Profiles in the design notes (section 2.8) and the CPU-minutes of each run in the README.
   * - SR-5
     - 3.6 mA flows with en low, and the power-down by iref was never measured.
     - minor
     - A power-down bench. It found the self-biased cascodes latched off after iref returned, so
       the reference and sink branches lost their cascodes (design notes 1.14).
     - Rows standby (at most 10 uA) and restart (at most 100 us) at every corner.
   * - SR-6
     - The gate swing falls below vdd at ff_hot in band 7.
     - minor
     - None. The pair's stress at ss_cold bounds the gate gain (RV-2).
     - Gate swing over vdd printed at every corner in the datasheet.
   * - SR-7
     - The core was about 35% whitespace.
     - minor
     - Compacted when it was redrawn for SR-3.
     - shuvik_core.area_um2, printed by the core's sign-off.
   * - SR-8
     - The tuning curve is centred near 0.8 V, so a band reaches 30 MHz above f(0.6 V) and
       140 MHz below.
     - serious
     - The search counts each band with vtune at 0.2 V, the top of its range, so where the curve
       is centred does not enter the choice.
     - The band tables in afc/tables and the logic bench's margins (rows search_margin and
       crossing_margin).
   * - PR-1
     - A 14.5 MHz overlap cannot give the search a 10 MHz margin at both band ends.
     - serious
     - An overlap of at least 45 MHz designed in (20 varactors a side and smaller band steps).
     - Rows search_overlap at every corner and search_overlap_mismatch over 8 samples (overlap
       bench). The logic bench searches targets every 5 MHz, several in every overlap of every
       band table, and holds the least margin over its targets at 10 MHz (row search_margin).
   * - PR-2
     - An 8-bit divide ratio holds no target below a 16.9 MHz reference.
     - serious
     - A 9-bit ratio and a 13-bit counter in the search.
     - Logic bench cases at 10 MHz with ndiv 370 and 430 and at 100 MHz with 37 and 43, in every
       window and both count phases (row logic).
   * - PR-3
     - Coupling loads each quadrature tank by 50 to 80 fF and loses the 4.3 GHz end.
     - serious
     - An own transformer for the quadrature version.
     - Open with the quadrature version.
   * - PR-4
     - A divider on the I outputs alone skews I against Q by 4 to 6 degrees.
     - serious
     - A dummy divider input on the Q outputs.
     - Open with the quadrature version.
   * - PR-5
     - The search and quadrature runs were budgeted several times short.
     - serious
     - The afc bench runs one search in window 0 from a 100 MHz reference, the shortest that the
       RTL allows, at the three corners of the locked rows. The margin over every target, window
       and corner is the logic bench's claim on the band tables. Window 3 is a make target
       (make afc-long).
     - The README records the CPU-minutes of every run. Each afc run costs more than its
       12-minute budget (design notes, section 4.3).

6. Review of the repaired VCO
=============================

The repaired VCO was read with its netlists, extraction, plots and waveforms, its band ends were
compared between 0 and 100 C at each process and supply, and the plan for the quadrature version
was read against the specification. The findings are below. QR-1 to QR-3 concern the quadrature
version, which is not built yet, so their tests stand in signoff/pending with it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RR-1
     - The search and the quadrature version add about 80 CPU-minutes to a CI of 138.
     - serious
     - The mismatch samples run at the band ends only (overlap bench), the model's transients
       start from a kick and its impulse runs take 10 phases, the tuning points are 1 ns shorter
       and written from their window, and the start-up seed check is 0.25 ns. Together they gave
       back about 5 CPU-minutes. The afc runs cost 21 to 25 CPU-minutes each, twice their plan,
       because a search in window 0 needs 1.45 us of the whole VCO.
     - Whole CI run on a clean clone held to 2 cores (README, section 6): 166.7 CPU-minutes and
       89.3 minutes, within 180 and 100 but not the 135 and 75 that leave room for the quadrature
       version. Open.
   * - RR-2
     - Band ends move by up to 17.2 MHz between 0 and 100 C at one process and supply, more
       than the search's 10 MHz margin, so a band chosen on a cold die could lose its target hot.
     - serious
     - The logic bench checks every choice made on one temperature's band table against the
       other temperature's table at the same process and supply, both ways.
     - Rows drift_margin and crossing_drift_margin (at least 0 MHz), tests/test_logic.py (partner
       tables with their bottoms raised by 90 MHz, both orders, a missing and a garbled table).
   * - RR-3
     - The schematic copy of the tune deck runs without the core's wiring and reads up to 10%
       high (4.947 against 4.498 GHz, band 0 at 0.2 V, tt).
     - minor
     - None. The README says so where the command is listed, and the sign-off table marks each
       bench that holds a schematic block as met on the schematic.
     - README, sections 3 and 5.
   * - RR-4
     - Phase noise at 1 MHz is about 6 dB above the Leeson term, from the tail, varactor-bias and
       vtune FM terms.
     - minor
     - None now. The tail and varactor-bias terms are the lever for a low-noise mode.
     - Terms per tuning point and corner in the datasheet, section 7.
   * - RR-5
     - Restart from power-down takes 58 to 80 us, the mirror's gate charged through 410 kohm.
     - minor
     - None. The datasheet states it.
     - Row restart (at most 100 us) at every corner.
   * - QR-1
     - With real coupling both directions of rotation persist, so a start can settle with Q
       leading.
     - serious
     - A phase shift of 30 to 90 degrees in the coupling path, crossed so that I leading is
       favoured, shown first on a seed in the wrong rotation.
     - qstartup from the wrong rotation at ss_cold and ss_hot (quadrature version, not built).
   * - QR-2
     - Coupling gates on the other core's secondary load the tank G^2 times, so the tank ratio
       falls to 1.50 to 1.54 against 1.52 needed.
     - serious
     - The coupling counted at G^2 C, driven through a series capacitance or from the drains, and
       an own transformer re-centred for the quadrature tanks.
     - qtune ends and overlap at every corner, and the pair's peak (quadrature version, not
       built).
   * - QR-3
     - The kit draws length and width mismatch once an instance, so a folded 50-finger device
       varies as one finger, about 2.6 degrees of phase sigma.
     - serious
     - Repeated instances in the coupling leaf, and the extraction folded in groups of at most 8
       fingers.
     - qphase_mismatch over 8 samples (quadrature version, not built).
   * - QR-4
     - CI would take 184 CPU-minutes with the search alone, before the quadrature runs.
     - serious
     - As RR-1, and the quadrature benches to be run at their fewest points.
     - As RR-1. Open: the quadrature version's 45 CPU-minutes do not fit yet.
   * - RR-6
     - At ss, 1.32 V, 0 C the nearest-count rule at vcal 0.72 V chose bands missing the target
       by 8.2 MHz.
     - serious
     - Count at the 0.2 V top, keep the slowest band clearing the target by E/128.
     - Row crossing_margin on supply-crossing tables.
   * - RR-7
     - The datasheet left out a count step above 12.5 MHz, a supply move after a search, and
       the bias filter's delay at power-down and power-up.
     - minor
     - The datasheet states each where a reader looks (sections 3, 8, 9, 14.2).
     - Datasheet only; no bench.
