.. Written by python3 -m shuvik.results from the values.csv of a sign-off run;
   do not edit by hand.

.. list-table::
   :header-rows: 1
   :widths: 34 12 8 8 8 8 8 10

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Margin
   * - Bands oscillating, typical corner (transistors)
     - at least 8 bands
     - 8
     -
     -
     -
     -
     - 0 bands
   * - Bands oscillating, every corner (transistors)
     - at least 8 bands
     - 8
     - 8
     - 8
     - 8
     - 8
     - 0 bands
   * - Lowest frequency reached, any band and tuning voltage (transistors)
     - at most 3.7 GHz
     - 3.529
     - 3.482
     - 3.478
     - 3.578
     - 3.589
     - 0.1107 GHz
   * - Highest frequency reached, any band and tuning voltage (transistors)
     - at least 4.3 GHz
     - 4.497
     - 4.49
     - 4.49
     - 4.501
     - 4.504
     - 0.1899 GHz
   * - Least overlap of adjacent bands' tuning ranges (transistors)
     - at least 0 MHz
     - 89.48
     - 64.61
     - 72.54
     - 116
     - 117.4
     - 64.61 MHz
   * - Least overlap of adjacent bands, 8 mismatch samples at typical (transistors)
     - at least 0 MHz
     - 88.48
     -
     -
     -
     -
     - 88.48 MHz
   * - Start-up to 90% of final amplitude from enable (transistors)
     - at most 20 ns
     -
     - 5.424
     - 5.936
     -
     -
     - 14.06 ns
   * - Least peak differential output into 15 fF per side (transistors)
     - at least 400 mV
     - 687.1
     - 708.8
     - 682.8
     - 650.1
     - 635.4
     - 235.4 mV
   * - Supply current, largest over bands (transistors)
     - at most 8 mA
     - 5.296
     -
     -
     -
     -
     - 2.704 mA
   * - Largest over least |Kvco| at 0.6 V across bands (transistors)
     - at most 2
     - 1.378
     - 1.389
     - 1.427
     - 1.26
     - 1.332
     - 0.5728
   * - Phase noise at 1 MHz offset, worst band (model estimate)
     - at most -102 dBc/Hz
     - -113.8
     - -114.7
     - -113.6
     - -113
     - -112.2
     - 10.18 dBc/Hz
   * - Model frequency against transistors, largest error over bands (model and transistors)
     - at most 2 %
     - 1.358
     - 1.123
     - 0.8727
     - 1.766
     - 1.366
     - 0.2342 %
   * - Phase noise at 1 MHz offset, stretch (model estimate) (stretch, gates nothing)
     - at most -107 dBc/Hz
     - -113.8
     - -114.7
     - -113.6
     - -113
     - -112.2
     - 5.181 dBc/Hz
   * - Supply pushing, stretch (transistors) (stretch, gates nothing)
     - at most 100 MHz/V
     - 113.7
     - 84.18
     - 93.27
     - 119.3
     - 128.4
     - -28.42 MHz/V
   * - Band-select search, least reach of the chosen band beyond the target, typical (transistors and RTL)
     - at least 0 MHz
     -
     -
     -
     -
     -
     - not run
   * - Band-select search, least reach of the chosen band beyond the target (transistors and RTL)
     - at least 0 MHz
     -
     -
     -
     -
     -
     - not run
   * - Self-checking bench of the band-select logic around the model, cases failed
     - at most 0
     -
     -
     -
     -
     -
     - not run
   * - Output bits unknown during or after reset, Icarus
     - at most 0
     -
     -
     -
     -
     -
     - not run
   * - Routing, antenna and unrouted-net violations after the stock OpenROAD flow
     - at most 0
     -
     -
     -
     -
     -
     - not run
   * - Least setup and hold slack at the slow corner, 5% derate
     - at least 0 ns
     -
     -
     -
     -
     -
     - not run
   * - Least setup and hold slack at the fast corner, 5% derate
     - at least 0 ns
     -
     -
     -
     -
     -
     - not run
   * - Tail current 20 ns after enable against a run held enabled (transistors)
     - at most 2 %
     - 0.05266
     - 0.07305
     - 0.05526
     - 0.0513
     - 0.0404
     - 1.927 %
   * - Largest peak Vgs, Vgd, Vgb or Vds of the pair over bands and tuning points (transistors)
     - at most 1.6 V
     - 1.417
     - 1.491
     - 1.456
     - 1.346
     - 1.292
     - 0.1086 V
   * - Least gate peak-to-peak swing over vdd, any band and tuning point (transistors)
     - at least 1
     - 1.097
     -
     -
     -
     -
     - 0.09676
   * - Bands 0 and 7 oscillating at vtune 0.2 and 1.0 V, typical (transistors)
     - at least 2 bands
     - 2
     -
     -
     -
     -
     - 0 bands
   * - Lowest frequency reached, 2% below the 3.7 GHz end of the range (transistors)
     - at most 3.626 GHz
     - 3.529
     - 3.482
     - 3.478
     - 3.578
     - 3.589
     - 0.0367 GHz
   * - Highest frequency reached, 2% above the 4.3 GHz end of the range (transistors)
     - at least 4.386 GHz
     - 4.497
     - 4.49
     - 4.49
     - 4.501
     - 4.504
     - 0.1039 GHz
   * - Least overlap of adjacent bands, the search's window at both band ends (transistors)
     - at least 45 MHz
     - 89.48
     - 64.61
     - 72.54
     - 116
     - 117.4
     - 19.61 MHz
   * - Least overlap of adjacent bands, 8 mismatch samples at typical (transistors)
     - at least 45 MHz
     - 88.48
     -
     -
     -
     -
     - 43.48 MHz
   * - Largest over least |Kvco| at 0.6 V across bands, with room under the 2:1 limit (transistors)
     - at most 1.6
     - 1.378
     - 1.389
     - 1.427
     - 1.26
     - 1.332
     - 0.1728
   * - Largest pair peak voltage over bands and tuning points, 0.1 V under the device bound (transistors)
     - at most 1.5 V
     - 1.417
     - 1.491
     - 1.456
     - 1.346
     - 1.292
     - 0.00862 V
   * - Macro supply current with iref at 0 and en high, averaged over a transient (transistors)
     - at most 10 uA
     - 0.07256
     - 0.004924
     - 0.274
     - 0.2369
     - 3.466
     - 6.534 uA
   * - Time from iref's return until the tail stays within 2% of its final current (transistors)
     - at most 100 us
     - 69.04
     - 80.3
     - 79.49
     - 59.64
     - 58.1
     - 19.7 us
   * - Model frequency against transistors, largest error over bands, typical (model and transistors)
     - at most 2 %
     - 1.358
     -
     -
     -
     -
     - 0.6417 %
   * - Phase noise at 1 MHz offset from the impulse sensitivity function, worst point of the first estimate (model estimate)
     - at most -102 dBc/Hz
     - -111.7
     - -112.4
     - -112.2
     - -110.7
     - -110.2
     - 8.221 dBc/Hz
   * - Second phase-noise estimate less the first, at the first one's worst point (model estimates)
     - at least -3 and at most 3 dB
     - 2.033
     - 2.317
     - 1.337
     - 2.265
     - 1.959
     - 0.683 dB
