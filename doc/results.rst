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
     - 3.481
     - 3.478
     - 3.578
     - 3.589
     - 0.1105 GHz
   * - Highest frequency reached, any band and tuning voltage (transistors)
     - at least 4.3 GHz
     - 4.497
     - 4.491
     - 4.49
     - 4.501
     - 4.504
     - 0.1903 GHz
   * - Least overlap of adjacent bands' tuning ranges (transistors)
     - at least 0 MHz
     - 89.7
     - 65.16
     - 72.79
     - 116.2
     - 117.4
     - 65.16 MHz
   * - Least overlap of adjacent bands, every band at vtune 0.2 and 1.0 V, 8 mismatch samples at typical (transistors)
     - at least 0 MHz
     - 88.64
     -
     -
     -
     -
     - 88.64 MHz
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
     - 682.1
     - 702.5
     - 677.7
     - 645.9
     - 630.6
     - 230.6 mV
   * - Supply current, largest over bands (transistors)
     - at most 8 mA
     - 5.937
     -
     -
     -
     -
     - 2.063 mA
   * - Largest over least \|Kvco\| at 0.6 V across bands (transistors)
     - at most 2
     - 1.375
     - 1.394
     - 1.429
     - 1.262
     - 1.332
     - 0.5712
   * - Phase noise at 1 MHz offset, worst band (model estimate)
     - at most -102 dBc/Hz
     - -113.7
     - -114.8
     - -113.6
     - -112.9
     - -112.1
     - 10.13 dBc/Hz
   * - Model frequency against transistors, largest error over bands (model and transistors)
     - at most 2 %
     - 1.33
     - 1.087
     - 0.8452
     - 1.736
     - 1.336
     - 0.2643 %
   * - Phase noise at 1 MHz offset, stretch (model estimate) (stretch, gates nothing)
     - at most -107 dBc/Hz
     - -113.7
     - -114.8
     - -113.6
     - -112.9
     - -112.1
     - 5.13 dBc/Hz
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
     - 101.1
     -
     -
     -
     -
     - 101.1 MHz
   * - Band-select search, least reach of the chosen band beyond the target (transistors and RTL)
     - at least 0 MHz
     - 101.1
     - 60.15
     -
     -
     - 58.28
     - 58.28 MHz
   * - Self-checking bench of the band-select logic around the model, cases failed
     - at most 0
     - 0
     -
     -
     -
     -
     - 0
   * - Output bits unknown during or after reset, Icarus
     - at most 0
     - 0
     -
     -
     -
     -
     - 0
   * - Routing, antenna and unrouted-net violations after the stock OpenROAD flow
     - at most 0
     - 0
     -
     -
     -
     -
     - 0
   * - Least setup and hold slack at the slow corner, 5% derate
     - at least 0 ns
     - 0.2761
     -
     -
     -
     -
     - 0.2761 ns
   * - Least setup and hold slack at the fast corner, 5% derate
     - at least 0 ns
     - 0.1136
     -
     -
     -
     -
     - 0.1136 ns
   * - Quadrature version: bands in which both tanks run at one frequency with I leading Q by 90 +/- 10 degrees and at least 400 mV peak differential at each output pair, at vtune 0.2 and 1.0 V, typical (transistors)
     - at least 8 bands
     -
     -
     -
     -
     -
     - not run
   * - Quadrature version: bands in which both tanks run at one frequency with I leading Q by 90 +/- 10 degrees and at least 400 mV peak differential at each output pair, at vtune 0.2 and 1.0 V (transistors)
     - at least 8 bands
     -
     -
     -
     -
     -
     - not run
   * - Quadrature version: lowest frequency reached, band 7 at vtune 1.0 V (transistors)
     - at most 3.7 GHz
     -
     -
     -
     -
     -
     - not run
   * - Quadrature version: highest frequency reached, band 0 at vtune 0.2 V (transistors)
     - at least 4.3 GHz
     -
     -
     -
     -
     -
     - not run
   * - Quadrature version: least overlap of adjacent bands (transistors)
     - at least 0 MHz
     -
     -
     -
     -
     -
     - not run
   * - Quadrature version: largest departure from 90 degrees of the phase by which I leads Q at the output pins, over bands and both vtune ends (transistors)
     - at most 2 deg
     -
     -
     -
     -
     -
     - not run
   * - Quadrature version: largest departure from 90 degrees at the output pins, 8 mismatch samples (transistors)
     - at most 3 deg
     -
     -
     -
     -
     -
     - not run
   * - Quadrature version: from enable until both output pairs reach 90% of final amplitude with I leading Q, from a seed on one core alone and from the wrong rotation (transistors)
     - at most 20 ns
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
     - 1.416
     - 1.491
     - 1.455
     - 1.345
     - 1.291
     - 0.1094 V
   * - Least gate peak-to-peak swing over vdd, any band and tuning point (transistors)
     - at least 1
     - 1.097
     -
     -
     -
     -
     - 0.09671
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
     - 3.481
     - 3.478
     - 3.578
     - 3.589
     - 0.03654 GHz
   * - Highest frequency reached, 2% above the 4.3 GHz end of the range (transistors)
     - at least 4.386 GHz
     - 4.497
     - 4.491
     - 4.49
     - 4.501
     - 4.504
     - 0.1043 GHz
   * - Least overlap of adjacent bands, the search's window at both band ends (transistors)
     - at least 45 MHz
     - 89.7
     - 65.16
     - 72.79
     - 116.2
     - 117.4
     - 20.16 MHz
   * - Least overlap of adjacent bands, every band at vtune 0.2 and 1.0 V, 8 mismatch samples at typical (transistors)
     - at least 45 MHz
     - 88.64
     -
     -
     -
     -
     - 43.64 MHz
   * - Largest over least \|Kvco\| at 0.6 V across bands, with room under the 2:1 limit (transistors)
     - at most 1.6
     - 1.375
     - 1.394
     - 1.429
     - 1.262
     - 1.332
     - 0.1712
   * - Largest pair peak voltage over bands and tuning points, 0.1 V under the device bound (transistors)
     - at most 1.5 V
     - 1.416
     - 1.491
     - 1.455
     - 1.345
     - 1.291
     - 0.00941 V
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
     - 1.33
     -
     -
     -
     -
     - 0.6704 %
   * - Phase noise at 1 MHz offset from the impulse sensitivity function, worst point of the first estimate (model estimate)
     - at most -102 dBc/Hz
     - -111.7
     - -112.4
     - -112.2
     - -110.8
     - -110.3
     - 8.311 dBc/Hz
   * - Second phase-noise estimate less the first, at the first one's worst point (model estimates)
     - at least -3 and at most 3 dB
     - 2.022
     - 2.458
     - 1.372
     - 2.11
     - 1.819
     - 0.542 dB
   * - Divide ratio at 4.8 GHz, least over the output periods (schematic)
     - at least 15.9
     - 16
     - 16
     - 16
     - 16
     - 16
     - 0.09655
   * - Divide ratio at 4.8 GHz, largest over the output periods (schematic)
     - at most 16.1
     - 16
     - 16
     - 16
     - 16
     - 16
     - 0.09975
   * - Divide ratio at 3.3 GHz, least over the output periods (schematic)
     - at least 15.9
     - 16
     - 16
     - 16
     - 16
     - 16
     - 0.09691
   * - Divide ratio at 3.3 GHz, largest over the output periods (schematic)
     - at most 16.1
     - 16
     - 16
     - 16
     - 16
     - 16
     - 0.09972
   * - Fastest 10-90% rise of divout into 20 fF (schematic)
     - at least 50 ps
     - 87.65
     - 126.3
     - 135.2
     - 61.98
     - 69.44
     - 11.98 ps
   * - Slowest 10-90% rise of divout into 20 fF (schematic)
     - at most 150 ps
     - 87.69
     - 126.7
     - 135.6
     - 62.03
     - 69.48
     - 14.36 ps
   * - Fastest 90-10% fall of divout into 20 fF (schematic)
     - at least 50 ps
     - 77.83
     - 115.2
     - 123.4
     - 55.77
     - 64.4
     - 5.77 ps
   * - Slowest 90-10% fall of divout into 20 fF (schematic)
     - at most 150 ps
     - 77.86
     - 115.3
     - 123.6
     - 55.8
     - 64.42
     - 26.44 ps
   * - Divider supply current at 4.8 GHz, enabled (schematic)
     - at most 0.8 mA
     - 0.6371
     -
     -
     -
     -
     - 0.1629 mA
   * - Divider supply current with en low, leakage only (schematic)
     - at most 5 uA
     - 1.188
     - 1.174
     - 1.583
     - 1.02
     - 2.003
     - 2.997 uA
   * - Largest swing of a divider node from the opposite rail, the bound of its sg13_lv terminals (schematic)
     - at most 1.6 V
     - 1.462
     - 1.366
     - 1.323
     - 1.579
     - 1.531
     - 0.02081 V
   * - Divider input capacitance on outp at 4.5 GHz (schematic)
     - at most 10 fF
     - 8.12
     - 8.143
     - 8.036
     - 8.03
     - 7.871
     - 1.857 fF
   * - Divider input capacitance on outn at 4.5 GHz (schematic)
     - at most 10 fF
     - 8.142
     - 8.161
     - 8.051
     - 8.044
     - 7.879
     - 1.839 fF
   * - Least reach of the chosen band beyond the target at both tuning ends, targets 3.7 to 4.3 GHz at a count step of 12.5 MHz or less, every corner's band table (RTL on the tables of the extracted core)
     - at least 10 MHz
     - 26.32
     -
     -
     -
     -
     - 16.32 MHz
   * - Least reach beyond the target at both tuning ends of the band chosen on one temperature's table, on the table of the other temperature at the same process and supply (ss_cold and ss_hot, ff_cold and ff_hot, both ways; RTL on the tables of the extracted core)
     - at least 0 MHz
     - 16.32
     -
     -
     -
     -
     - 16.32 MHz
   * - Least reach of the chosen band beyond the target at both tuning ends, targets 3.7 to 4.3 GHz at a count step of 12.5 MHz or less, on the band tables of the supply crossings (tt at 1.08 and 1.32 V, ss at 1.32 V and ff at 1.08 V, each at 0 and 100 C; RTL on the tables of the extracted core)
     - at least 0 MHz
     - 9.775
     -
     -
     -
     -
     - 9.775 MHz
   * - Least reach beyond the target at both tuning ends of the band chosen on one supply crossing's table, on the table of the other temperature at the same process and supply (both ways; RTL on the tables of the extracted core)
     - at least 0 MHz
     - 14.37
     -
     -
     -
     -
     - 14.37 MHz
