Corner crossings and mismatch
=============================

These sweeps run outside CI. Their tables are written by ``sweeps/summary.py``
from the run folders of ``make crossings`` and ``make mismatch`` and are
copied here unchanged. Every figure of the crossings comes from the extracted
core (sweeps/crossings.toml, which includes signoff/bias_pump.toml), with the
clock driver and the mirror as schematics.

Crossings
---------

The crossings are the corners that the specification's ranges allow beyond
the five locked ones: ss, sf and fs at 1.98 V at -40 and 85 C, ff at 1.62 V
and -40 C, ss at 1.62 V and 85 C, and the passives against the transistors
(ss_cold with resistors and capacitors low, ff_hot with them high). Each
block's shortest bench (pump, clock, detector, mirror, loop) ran once at each
crossing.

Every row is met at every crossing. The falling trip point is worst at
ss_cold with passives low (-3.73 mV), and loop_delay there too (38.59 ns).

An earlier sizing of the comparator missed two rows here, the trip point at
fs_high_hot (12.07 mV) and loop_delay at ss_cold_passives_low (40.99 ns). The
cause and the fix are in the design failure notes ("Loop delay at the cold
corners and offset at fs, 1.98 V, 85 C"), and the tables below are from the
run after the fix.

.. table:: Block benches at the crossings (make crossings)

   ====================================  =====================  ======  ========================  ======
   Crossing                              Row or figure          Value   Limit                     Status
   ====================================  =====================  ======  ========================  ======
   ff_hot_passives_high                  clock_dead_time        0.819   at least 0.5              met
   ff_hot_passives_high                  clock_runt_swallowed   1       at least 1                met
   ff_hot_passives_high                  clock_half_period      5.499   at most 10                met
   ff_low_cold                           clock_dead_time        0.8641  at least 0.5              met
   ff_low_cold                           clock_runt_swallowed   1       at least 1                met
   ff_low_cold                           clock_half_period      5.943   at most 10                met
   fs_high_cold                          clock_dead_time        0.6944  at least 0.5              met
   fs_high_cold                          clock_runt_swallowed   1       at least 1                met
   fs_high_cold                          clock_half_period      4.836   at most 10                met
   fs_high_hot                           clock_dead_time        0.9262  at least 0.5              met
   fs_high_hot                           clock_runt_swallowed   1       at least 1                met
   fs_high_hot                           clock_half_period      6.176   at most 10                met
   sf_high_cold                          clock_dead_time        0.7332  at least 0.5              met
   sf_high_cold                          clock_runt_swallowed   1       at least 1                met
   sf_high_cold                          clock_half_period      4.837   at most 10                met
   sf_high_hot                           clock_dead_time        0.9792  at least 0.5              met
   sf_high_hot                           clock_runt_swallowed   1       at least 1                met
   sf_high_hot                           clock_half_period      5.499   at most 10                met
   ss_cold_passives_low                  clock_dead_time        1.254   at least 0.5              met
   ss_cold_passives_low                  clock_runt_swallowed   1       at least 1                met
   ss_cold_passives_low                  clock_half_period      7.979   at most 10                met
   ss_high_cold                          clock_dead_time        0.8523  at least 0.5              met
   ss_high_cold                          clock_runt_swallowed   1       at least 1                met
   ss_high_cold                          clock_half_period      5.052   at most 10                met
   ss_high_hot                           clock_dead_time        1.14    at least 0.5              met
   ss_high_hot                           clock_runt_swallowed   1       at least 1                met
   ss_high_hot                           clock_half_period      6.452   at most 10                met
   ss_low_hot                            clock_dead_time        1.543   at least 0.5              met
   ss_low_hot                            clock_runt_swallowed   1       at least 1                met
   ss_low_hot                            clock_half_period      8.818   at most 10                met
   ff_hot_passives_high                  detector_trip_error    -0.063  at least -10, at most 10  met
   ff_hot_passives_high                  detector_vref_current  0.8739  at most 1.5               met
   ff_low_cold                           detector_trip_error    -3.29   at least -10, at most 10  met
   ff_low_cold                           detector_vref_current  1.003   at most 1.5               met
   fs_high_cold                          detector_trip_error    -0.823  at least -10, at most 10  met
   fs_high_cold                          detector_vref_current  1.004   at most 1.5               met
   fs_high_hot                           detector_trip_error    2.782   at least -10, at most 10  met
   fs_high_hot                           detector_vref_current  1.004   at most 1.5               met
   sf_high_cold                          detector_trip_error    -1.801  at least -10, at most 10  met
   sf_high_cold                          detector_vref_current  1.004   at most 1.5               met
   sf_high_hot                           detector_trip_error    -1.005  at least -10, at most 10  met
   sf_high_hot                           detector_vref_current  1.004   at most 1.5               met
   ss_cold_passives_low                  detector_trip_error    -3.729  at least -10, at most 10  met
   ss_cold_passives_low                  detector_vref_current  1.18    at most 1.5               met
   ss_high_cold                          detector_trip_error    -1.098  at least -10, at most 10  met
   ss_high_cold                          detector_vref_current  1.004   at most 1.5               met
   ss_high_hot                           detector_trip_error    0.389   at least -10, at most 10  met
   ss_high_hot                           detector_vref_current  1.004   at most 1.5               met
   ss_low_hot                            detector_trip_error    -2.437  at least -10, at most 10  met
   ss_low_hot                            detector_vref_current  1.004   at most 1.5               met
   ff_hot_passives_high                  loop_delay             34.96   at most 40                met
   ff_hot_passives_high                  loop.t_off_ns          18.08   printed
   ff_hot_passives_high                  loop.t_on_ns           15.22   printed
   ff_low_cold                           loop_delay             35.58   at most 40                met
   ff_low_cold                           loop.t_off_ns          18.06   printed
   ff_low_cold                           loop.t_on_ns           15.35   printed
   fs_high_cold                          loop_delay             32.26   at most 40                met
   fs_high_cold                          loop.t_off_ns          17.62   printed
   fs_high_cold                          loop.t_on_ns           11.97   printed
   fs_high_hot                           loop_delay             33.11   at most 40                met
   fs_high_hot                           loop.t_off_ns          17.64   printed
   fs_high_hot                           loop.t_on_ns           14.21   printed
   sf_high_cold                          loop_delay             34.43   at most 40                met
   sf_high_cold                          loop.t_off_ns          19.05   printed
   sf_high_cold                          loop.t_on_ns           14.06   printed
   sf_high_hot                           loop_delay             34.96   at most 40                met
   sf_high_hot                           loop.t_off_ns          18.26   printed
   sf_high_hot                           loop.t_on_ns           15.29   printed
   ss_cold_passives_low                  loop_delay             38.59   at most 40                met
   ss_cold_passives_low                  loop.t_off_ns          19.03   printed
   ss_cold_passives_low                  loop.t_on_ns           17.28   printed
   ss_high_cold                          loop_delay             32.74   at most 40                met
   ss_high_cold                          loop.t_off_ns          18.08   printed
   ss_high_cold                          loop.t_on_ns           12.53   printed
   ss_high_hot                           loop_delay             35.28   at most 40                met
   ss_high_hot                           loop.t_off_ns          18.38   printed
   ss_high_hot                           loop.t_on_ns           14.04   printed
   ss_low_hot                            loop_delay             37.86   at most 40                met
   ss_low_hot                            loop.t_off_ns          18.31   printed
   ss_low_hot                            loop.t_on_ns           15.86   printed
   ff_hot_passives_high                  mirror_tail_current    2.021   at least 1.5, at most 3   met
   ff_low_cold                           mirror_tail_current    1.946   at least 1.5, at most 3   met
   fs_high_cold                          mirror_tail_current    1.999   at least 1.5, at most 3   met
   fs_high_hot                           mirror_tail_current    2.016   at least 1.5, at most 3   met
   sf_high_cold                          mirror_tail_current    1.994   at least 1.5, at most 3   met
   sf_high_hot                           mirror_tail_current    2.02    at least 1.5, at most 3   met
   ss_cold_passives_low                  mirror_tail_current    1.938   at least 1.5, at most 3   met
   ss_high_cold                          mirror_tail_current    1.993   at least 1.5, at most 3   met
   ss_high_hot                           mirror_tail_current    2.018   at least 1.5, at most 3   met
   ss_low_hot                            mirror_tail_current    1.98    at least 1.5, at most 3   met
   ff_hot_passives_high (vstart = -1.2)  pump_n3_below_vbb      0.1511  at most 0.5               met
   ff_hot_passives_high (vstart = -1.2)  pump_n3_above_well     0.2711  at most 0.5               met
   ff_hot_passives_high (vstart = -1.2)  pump_driver_stress     2.239   at most 5.5               met
   ff_hot_passives_high (vstart = 0)     pump_n3_below_vbb      0.1943  at most 0.5               met
   ff_hot_passives_high (vstart = 0)     pump_n3_above_well     0.3719  at most 0.5               met
   ff_hot_passives_high (vstart = 0)     pump_driver_stress     2.259   at most 5.5               met
   ff_low_cold (vstart = -1.2)           pump_n3_below_vbb      0.1514  at most 0.5               met
   ff_low_cold (vstart = -1.2)           pump_n3_above_well     0.2287  at most 0.5               met
   ff_low_cold (vstart = -1.2)           pump_driver_stress     1.838   at most 5.5               met
   ff_low_cold (vstart = 0)              pump_n3_below_vbb      0.1569  at most 0.5               met
   ff_low_cold (vstart = 0)              pump_n3_above_well     0.2364  at most 0.5               met
   ff_low_cold (vstart = 0)              pump_driver_stress     1.838   at most 5.5               met
   fs_high_cold (vstart = -1.2)          pump_n3_below_vbb      0.141   at most 0.5               met
   fs_high_cold (vstart = -1.2)          pump_n3_above_well     0.2986  at most 0.5               met
   fs_high_cold (vstart = -1.2)          pump_driver_stress     2.268   at most 5.5               met
   fs_high_cold (vstart = 0)             pump_n3_below_vbb      0.1731  at most 0.5               met
   fs_high_cold (vstart = 0)             pump_n3_above_well     0.3241  at most 0.5               met
   fs_high_cold (vstart = 0)             pump_driver_stress     2.259   at most 5.5               met
   fs_high_hot (vstart = -1.2)           pump_n3_below_vbb      0.1677  at most 0.5               met
   fs_high_hot (vstart = -1.2)           pump_n3_above_well     0.2861  at most 0.5               met
   fs_high_hot (vstart = -1.2)           pump_driver_stress     2.253   at most 5.5               met
   fs_high_hot (vstart = 0)              pump_n3_below_vbb      0.197   at most 0.5               met
   fs_high_hot (vstart = 0)              pump_n3_above_well     0.3716  at most 0.5               met
   fs_high_hot (vstart = 0)              pump_driver_stress     2.26    at most 5.5               met
   sf_high_cold (vstart = -1.2)          pump_n3_below_vbb      0.2119  at most 0.5               met
   sf_high_cold (vstart = -1.2)          pump_n3_above_well     0.2601  at most 0.5               met
   sf_high_cold (vstart = -1.2)          pump_driver_stress     2.229   at most 5.5               met
   sf_high_cold (vstart = 0)             pump_n3_below_vbb      0.2137  at most 0.5               met
   sf_high_cold (vstart = 0)             pump_n3_above_well     0.2952  at most 0.5               met
   sf_high_cold (vstart = 0)             pump_driver_stress     2.227   at most 5.5               met
   sf_high_hot (vstart = -1.2)           pump_n3_below_vbb      0.1727  at most 0.5               met
   sf_high_hot (vstart = -1.2)           pump_n3_above_well     0.2582  at most 0.5               met
   sf_high_hot (vstart = -1.2)           pump_driver_stress     2.224   at most 5.5               met
   sf_high_hot (vstart = 0)              pump_n3_below_vbb      0.1943  at most 0.5               met
   sf_high_hot (vstart = 0)              pump_n3_above_well     0.3484  at most 0.5               met
   sf_high_hot (vstart = 0)              pump_driver_stress     2.224   at most 5.5               met
   ss_cold_passives_low (vstart = -1.2)  pump_n3_below_vbb      0.1796  at most 0.5               met
   ss_cold_passives_low (vstart = -1.2)  pump_n3_above_well     0.2267  at most 0.5               met
   ss_cold_passives_low (vstart = -1.2)  pump_driver_stress     1.83    at most 5.5               met
   ss_cold_passives_low (vstart = 0)     pump_n3_below_vbb      0.1935  at most 0.5               met
   ss_cold_passives_low (vstart = 0)     pump_n3_above_well     0.2756  at most 0.5               met
   ss_cold_passives_low (vstart = 0)     pump_driver_stress     1.83    at most 5.5               met
   ss_high_cold (vstart = -1.2)          pump_n3_below_vbb      0.1603  at most 0.5               met
   ss_high_cold (vstart = -1.2)          pump_n3_above_well     0.2633  at most 0.5               met
   ss_high_cold (vstart = -1.2)          pump_driver_stress     2.232   at most 5.5               met
   ss_high_cold (vstart = 0)             pump_n3_below_vbb      0.1737  at most 0.5               met
   ss_high_cold (vstart = 0)             pump_n3_above_well     0.2983  at most 0.5               met
   ss_high_cold (vstart = 0)             pump_driver_stress     2.231   at most 5.5               met
   ss_high_hot (vstart = -1.2)           pump_n3_below_vbb      0.1407  at most 0.5               met
   ss_high_hot (vstart = -1.2)           pump_n3_above_well     0.2875  at most 0.5               met
   ss_high_hot (vstart = -1.2)           pump_driver_stress     2.254   at most 5.5               met
   ss_high_hot (vstart = 0)              pump_n3_below_vbb      0.1866  at most 0.5               met
   ss_high_hot (vstart = 0)              pump_n3_above_well     0.3501  at most 0.5               met
   ss_high_hot (vstart = 0)              pump_driver_stress     2.257   at most 5.5               met
   ss_low_hot (vstart = -1.2)            pump_n3_below_vbb      0.1582  at most 0.5               met
   ss_low_hot (vstart = -1.2)            pump_n3_above_well     0.2053  at most 0.5               met
   ss_low_hot (vstart = -1.2)            pump_driver_stress     1.808   at most 5.5               met
   ss_low_hot (vstart = 0)               pump_n3_below_vbb      0.2108  at most 0.5               met
   ss_low_hot (vstart = 0)               pump_n3_above_well     0.3041  at most 0.5               met
   ss_low_hot (vstart = 0)               pump_driver_stress     1.836   at most 5.5               met
   ====================================  =====================  ======  ========================  ======

   0 row values missed or not measured

The 20 uA ripple of the regulation bench ran at ss, sf and fs at 1.98 V at -40
and 85 C, where the strokes are largest (design review R2-2). Every row is met there, at most 34.7 mV of ripple
(sf_high_hot), with 1 to 1.8 strokes per burst.

.. table:: Regulation at 20 uA and 1.98 V (make crossings)

   ==========================  ============================  ======  =============================  ======
   Crossing                    Row or figure                 Value   Limit                          Status
   ==========================  ============================  ======  =============================  ======
   fs_high_cold (iload = 20u)  vbb_mean                      -1.197  at least -1.28, at most -1.12  met
   fs_high_cold (iload = 20u)  ripple                        23.38   at most 60                     met
   fs_high_cold (iload = 20u)  limit_cycle                   23.38   at most 60                     met
   fs_high_cold (iload = 20u)  regulation.strokes_per_burst  1       printed
   fs_high_hot (iload = 20u)   vbb_mean                      -1.195  at least -1.28, at most -1.12  met
   fs_high_hot (iload = 20u)   ripple                        33.87   at most 60                     met
   fs_high_hot (iload = 20u)   limit_cycle                   33.87   at most 60                     met
   fs_high_hot (iload = 20u)   regulation.strokes_per_burst  1.333   printed
   sf_high_cold (iload = 20u)  vbb_mean                      -1.198  at least -1.28, at most -1.12  met
   sf_high_cold (iload = 20u)  ripple                        23.2    at most 60                     met
   sf_high_cold (iload = 20u)  limit_cycle                   23.2    at most 60                     met
   sf_high_cold (iload = 20u)  regulation.strokes_per_burst  1       printed
   sf_high_hot (iload = 20u)   vbb_mean                      -1.2    at least -1.28, at most -1.12  met
   sf_high_hot (iload = 20u)   ripple                        34.71   at most 60                     met
   sf_high_hot (iload = 20u)   limit_cycle                   34.71   at most 60                     met
   sf_high_hot (iload = 20u)   regulation.strokes_per_burst  1.6     printed
   ss_high_cold (iload = 20u)  vbb_mean                      -1.197  at least -1.28, at most -1.12  met
   ss_high_cold (iload = 20u)  ripple                        23.2    at most 60                     met
   ss_high_cold (iload = 20u)  limit_cycle                   23.2    at most 60                     met
   ss_high_cold (iload = 20u)  regulation.strokes_per_burst  1       printed
   ss_high_hot (iload = 20u)   vbb_mean                      -1.199  at least -1.28, at most -1.12  met
   ss_high_hot (iload = 20u)   ripple                        34.69   at most 60                     met
   ss_high_hot (iload = 20u)   limit_cycle                   34.69   at most 60                     met
   ss_high_hot (iload = 20u)   regulation.strokes_per_burst  1.8     printed
   ==========================  ============================  ======  =============================  ======

   0 row values missed or not measured

Mismatch
--------

``make mismatch`` runs 100 mismatch samples of the regulation bench at tt,
ss_cold and ff_hot, at 0 and 25 uA, on the schematic with wire-load estimates,
and tabulates the mean, sigma, 3-sigma and worst sample of the mean vbb. The
table below is from that run (600 runs, samples 1 to 100), made after the
comparator's gain loads were narrowed. The statistics are over the samples
that gave a value. The 3-sigma band stays within 80 mV of -1.20 V everywhere,
the widest side being -1.2544 V at ss_cold and 0 uA (54.4 mV). The 40 mV
design target of the offset study is missed at every corner and load. Sigma
is 15.5 to 16.3 mV, which puts 3 sigma at 47 to 49 mV around a mean that sits
within 5.8 mV of -1.20 V. The same run before the loads were narrowed gave
sigma 14 to 16 mV and a widest side of 51.9 mV (ff_hot, 25 uA).

.. table:: Mean vbb over 100 mismatch samples (make mismatch, schematic)

   =======  ===========  =======  ======  ========  ==========  ==============  ==============  ============
   Corner   Load         Samples  Failed  Mean (V)  Sigma (mV)  Mean - 3 sigma  Mean + 3 sigma  Worst sample
   =======  ===========  =======  ======  ========  ==========  ==============  ==============  ============
   ff_hot   iload = 0.0  100      0       -1.2044   16.21       -1.2531         -1.1558         -1.2471 (27)
   ff_hot   iload = 25u  100      0       -1.2004   16.02       -1.2484         -1.1523         -1.2431 (27)
   ss_cold  iload = 0.0  100      0       -1.2058   16.19       -1.2544         -1.1573         -1.2477 (27)
   ss_cold  iload = 25u  100      0       -1.2019   15.50       -1.2484         -1.1555         -1.2420 (27)
   tt       iload = 0.0  96       4       -1.2040   16.29       -1.2529         -1.1552         -1.2464 (27)
   tt       iload = 25u  96       4       -1.2012   15.93       -1.2490         -1.1534         -1.2432 (27)
   =======  ===========  =======  ======  ========  ==========  ==============  ==============  ============

Eight of the 600 runs gave no value, and they stay in the table as failures.
Samples 43, 83, 87 and 94 at tt, at 0 and at 25 uA, ran to the end of the
record, but the first attempt at the operating point (dynamic gmin stepping)
printed an overflow in a res_xhigh_po expression ("out of range for ^"), and
a log with an error fails the run. The same samples ran at ss_cold and
ff_hot. A .nodeset on every divider unit did not remove the error in sample
43 at tt. With ``.option gminsteps=0`` the operating point is found by source
stepping and the same deck ran without it (ngspice on that sample's deck,
outside signoff). Put in every bench that meets the divider's operating point,
the option left four benches' operating points to ngspice's transient
fallback in the sign-off run, so it was taken out again. The failsafe bench
prints the same overflow at sf_cold and fs_cold with or without it. The table above is from the
continuous-time detector; ``make mismatch`` has not been run again with the
clocked detector, and signoff/pending says so.

The 12-sample row in CI (extracted core, latch drawn as one block, 3.2 pF pump
capacitor) reads a 3-sigma band from -1.2574 V (ff_hot, 0 uA) to -1.1369 V
(ss_cold, 25 uA), from a smaller draw whose 3-sigma estimate is itself
uncertain by about a fifth. With the 2.5 pF capacitor it read -1.2690 V at
ff_hot and 0 uA. ``make mismatch`` was started
again with the clocked detector and stopped: each no-load run took 130 to
280 s on the schematic, about 2 h for the 600 runs on 8 cores.

Spectra
-------

Every figure in this section was made with the earlier continuous-time
detector, before the clocked decision, and does not describe the present
circuit. ``make spectra`` has not been run with the clocked detector.

``make spectra`` runs the model bench at the five corners on the extracted
core, so that the model is fitted to each corner's pump, loop and detector
benches, and sweeps the model from 0 to 25 uA in 2.5 uA steps, 64 bursts at
each load. Every figure in the first two tables is from the model. The
largest spur sits at the burst rate and rises with the load until a burst
gains a stroke, where it falls back (at tt, 8.83 MHz at 10 uA and 4.35 MHz
at 12.5 uA). At ff_hot the pump gives one stroke per burst up to 20 uA, so the
spur rises furthest there, to 16.0 MHz at 22.5 uA. The largest spur at any
load and corner is -43.8 dBV (tt, 20 uA).

.. table:: Largest spur of vbb per load (make spectra, model)

   =========  =============  ========  ==================  =============  =================  ============  ==================  =============  ==================  =============
   load (uA)  tt spur (MHz)  tt (dBV)  ss_cold spur (MHz)  ss_cold (dBV)  ff_hot spur (MHz)  ff_hot (dBV)  sf_cold spur (MHz)  sf_cold (dBV)  fs_cold spur (MHz)  fs_cold (dBV)
   =========  =============  ========  ==================  =============  =================  ============  ==================  =============  ==================  =============
   0.0        0.806          -48.0     0.494               -45.9          0.803              -45.6         0.647               -46.1          0.628               -45.8
   2.5        2.813          -48.0     1.903               -46.0          2.504              -45.6         2.253               -46.2          2.184               -45.9
   5.0        4.817          -48.1     3.302               -46.1          4.200              -45.6         3.846               -46.3          3.732               -46.1
   7.5        6.803          -48.3     4.701               -46.4          5.888              -45.8         5.431               -46.7          5.268               -46.4
   10.0       8.830          -50.1     5.575               -51.3          7.590              -45.9         7.031               -47.2          6.095               -47.5
   12.5       4.348          -46.4     5.032               -47.0          9.265              -46.0         7.797               -47.7          5.529               -48.2
   15.0       5.693          -46.4     5.943               -44.2          10.938             -46.2         9.238               -48.8          6.604               -44.6
   17.5       7.797          -49.5     6.848               -44.9          12.600             -46.5         8.815               -48.7          7.159               -45.5
   20.0       8.400          -43.8     6.674               -44.3          14.318             -46.5         8.311               -47.4          7.447               -46.3
   22.5       9.431          -44.2     7.292               -46.2          16.000             -49.6         9.692               -49.9          7.031               -44.9
   25.0       10.396         -44.6     7.079               -45.1          14.530             -49.7         8.511               -48.0          6.908               -45.7
   =========  =============  ========  ==================  =============  =================  ============  ==================  =============  ==================  =============

.. table:: Mean, ripple and strokes per burst per load (make spectra, model)

   =========  ===========  ==============  ==========  ================  ===================  ===============  ===============  ==================  ==============  ================  ===================  ===============  ================  ===================  ===============
   load (uA)  tt mean (V)  tt ripple (mV)  tt strokes  ss_cold mean (V)  ss_cold ripple (mV)  ss_cold strokes  ff_hot mean (V)  ff_hot ripple (mV)  ff_hot strokes  sf_cold mean (V)  sf_cold ripple (mV)  sf_cold strokes  fs_cold mean (V)  fs_cold ripple (mV)  fs_cold strokes
   =========  ===========  ==============  ==========  ================  ===================  ===============  ===============  ==================  ==============  ================  ===================  ===============  ================  ===================  ===============
   0.0        -1.1990      16.3            1.00        -1.2029           19.0                 2.00             -1.1995          21.3                1.00            -1.2035           19.1                 2.00             -1.2020           19.4                 2.00
   2.5        -1.1983      16.9            1.00        -1.2019           19.0                 2.00             -1.1987          21.8                1.00            -1.2025           19.1                 2.00             -1.2010           19.3                 2.00
   5.0        -1.1976      17.3            1.00        -1.2010           18.9                 2.00             -1.1979          22.3                1.00            -1.2015           18.6                 2.00             -1.1999           19.1                 2.00
   7.5        -1.1970      17.7            1.00        -1.2000           18.8                 2.00             -1.1970          22.8                1.00            -1.2004           18.8                 2.00             -1.1988           19.3                 2.00
   10.0       -1.1978      26.3            1.22        -1.1999           23.1                 2.19             -1.1963          23.3                1.00            -1.1997           18.7                 2.00             -1.1989           23.0                 2.27
   12.5       -1.1994      26.2            1.67        -1.2002           23.5                 2.98             -1.1954          23.4                1.00            -1.1989           21.4                 2.21             -1.1983           23.7                 2.25
   15.0       -1.1985      27.2            1.65        -1.1998           23.7                 3.00             -1.1947          24.3                1.00            -1.1989           20.4                 2.21             -1.1984           23.6                 3.00
   17.5       -1.1982      27.8            1.90        -1.1986           23.1                 3.00             -1.1938          24.7                1.00            -1.1984           22.2                 2.71             -1.1977           24.2                 3.19
   20.0       -1.1975      27.9            2.00        -1.1984           23.4                 3.49             -1.1928          23.0                1.00            -1.1980           22.5                 3.21             -1.1969           24.4                 3.48
   22.5       -1.1968      28.0            2.00        -1.1976           24.3                 3.57             -1.1938          31.9                1.14            -1.1978           21.8                 3.08             -1.1958           24.6                 4.11
   25.0       -1.1958      27.9            2.00        -1.1970           24.0                 4.06             -1.1942          33.5                1.32            -1.1973           20.8                 3.88             -1.1954           24.5                 4.62
   =========  ===========  ==============  ==========  ================  ===================  ===============  ===============  ==================  ==============  ================  ===================  ===============  ================  ===================  ===============

The model's spur is compared with the spectrum of the regulation bench's
record at tt, over its whole limit cycles, from the same make target (extracted
core). At 20 uA the two agree within 0.3 MHz and 0.3 dB, and the model's line
sits 3% higher in frequency because its bursts are slightly shorter (119 ns
against 123 ns). At 10 uA they disagree. The transistors take two strokes in
every burst, so their spur is at 4.26 MHz and -42.3 dBV, while the model gives
1.22 strokes per burst and puts its largest spur at 8.83 MHz and -50.1 dBV.
At that load a stroke leaves vbb 3 to 5 mV below V_L, where the model's fall
delay (13 to 18 ns, fitted to the detector's 20 and 10 mV steps) ends close to
the next clock edge, and before it in most bursts.

.. table:: Largest spur, model against the regulation bench at tt (make spectra)

   =========  ================  ===========  ================  ===========
   load (uA)  model spur (MHz)  model (dBV)  bench spur (MHz)  bench (dBV)
   =========  ================  ===========  ================  ===========
   10         8.830             -50.1        4.255             -42.3
   20         8.400             -43.8        8.140             -43.5
   =========  ================  ===========  ================  ===========

Supply by block
---------------

``make power`` runs the power bench at tt and 1.8 V at 0, 10 and 20 uA. The
bench is the regulation bench with the generator taken apart into its four
leaf schematics (pump_stage, level_detector, clock_driver, bias_mirror), with
the wire-load estimates of vbb_generator. Each leaf has its own vcc source,
and the clock, enable and power-down buffers and the bias sink reference are
on a fifth source (vcc_bench). Supply power is vdd times the mean current of
each source over the whole limit cycles of the record, the window that the
regulation bench uses. The first table below is from that run on schematic leaves with the
continuous-time level detector, before the clocked decision. ``sweeps/power.py`` writes it from
the run folders.

.. table:: Supply power by block at tt (make power, schematic leaves, one source per block)

   =========  ==========  ==============  ============  ===========  =========  ===========  ======
   Load (uA)  Pump stage  Level detector  Clock driver  Bias mirror  Generator  Bench parts  Output
   =========  ==========  ==============  ============  ===========  =========  ===========  ======
   0          1.6         78.7            5.5           1.8          87.7       3.1          0.0
   10         17.6        76.5            36.2          1.8          132.0      3.1          12.0
   20         33.9        77.2            67.2          1.8          180.1      3.1          24.0
   =========  ==========  ==============  ============  ===========  =========  ===========  ======

Every figure is in uW. The generator column is the sum of the four blocks and
leaves out the bench parts.

The level detector draws 76 to 79 uW at every load, which is 90% of the
generator's supply at no load and 43% at 20 uA. The pump stage and the clock
driver grow with the stroke rate. Between 0 and 20 uA they add 1.6 and 3.1 uW
for every uA of load, so the clock driver, which charges the pump's coupling
capacitors, takes about twice what the pump stage takes from its own pin. The
bias mirror holds 1.8 uW, its 1 uA from vcc.


With the clocked level detector the same bench reads the second table
(``make power``, schematic leaves, tt). The detector's clock pin is driven
by the clock driver's clk_buf, so the charge into it counts in the clock
driver's column here; the detector bench counts it as the detector's own
(row detector_supply).

.. table:: Supply power by block at tt with the clocked detector (make power, schematic leaves, one source per block)

   =========  ==========  ==============  ============  ===========  =========  ===========  ======
   Load (uA)  Pump stage  Level detector  Clock driver  Bias mirror  Generator  Bench parts  Output
   =========  ==========  ==============  ============  ===========  =========  ===========  ======
   0          1.6         5.9             9.0           1.8          18.3       3.2          0.0
   10         17.9        6.1             39.8          1.8          65.6       3.2          12.0
   20         33.8        6.4             70.6          1.8          112.6      3.2          24.0
   =========  ==========  ==============  ============  ===========  =========  ===========  ======

The detector falls from 76 to 79 uW to 5.9 to 6.4 uW, and the generator at no
load from 87.7 to 18.3 uW. The clock driver rises from 5.5 to 9.0 uW at no
load; it now also drives the detector's clock pin (the latch's tail and resets,
the kick copies and 10 fF of route estimate), which this bench does not split
out. The pump stage and the clock
driver are unchanged and still grow by about 1.6 and 3.1 uW for every uA.

With the latch's tail and cross pairs and the set-reset latch's two pull-downs
widened from 0.42 to 0.84 um, for the decision time at the cold corners (design
failures, "Request missing the clock edge at the cold corners"), the same bench
reads the third table (``make power``, schematic leaves, tt).

.. table:: Supply power by block at tt with the widened latch (make power, schematic leaves, one source per block)

   =========  ==========  ==============  ============  ===========  =========  ===========  ======
   Load (uA)  Pump stage  Level detector  Clock driver  Bias mirror  Generator  Bench parts  Output
   =========  ==========  ==============  ============  ===========  =========  ===========  ======
   0          1.6         6.5             9.1           1.8          19.0       3.2          0.0
   10         17.8        6.8             40.0          1.8          66.4       3.2          12.0
   20         34.0        7.0             71.0          1.8          113.8      3.2          24.0
   =========  ==========  ==============  ============  ===========  =========  ===========  ======

The detector's vcc rises by 0.6 uW, and the generator at no load reads 19.0 uW
on the schematic leaves; on the extracted core the standby bench reads 28.1 uW
(sign-off run, row supply_power_no_load, missed).

With the latch and its set-reset latch drawn as one mirrored block, the
detector's wire-load estimates were raised to the block's extracted wiring
(clk 14 fF, set and clear 6 fF, inner nodes 4 fF, hold 8 fF, hold_b 17 fF,
left and right 17 fF, against 2 to 8 fF before), and the same bench reads the
fourth table (``make power``, schematic leaves, tt). It was run with the
hysteresis source still at 0.42/18 and has not been run again with 0.42/12.

.. table:: Supply power by block at tt with the drawn latch's wire loads (make power, schematic leaves, one source per block)

   =========  ==========  ==============  ============  ===========  =========  ===========  ======
   Load (uA)  Pump stage  Level detector  Clock driver  Bias mirror  Generator  Bench parts  Output
   =========  ==========  ==============  ============  ===========  =========  ===========  ======
   0          1.6         7.7             10.7          1.8          21.9       3.2          0.0
   10         17.5        8.3             40.9          1.8          68.5       3.2          12.0
   20         33.1        8.5             70.8          1.8          114.2      3.2          24.0
   =========  ==========  ==============  ============  ===========  =========  ===========  ======

Against the third table the detector gains 1.2 to 1.5 uW and the clock driver,
which charges the detector's clk pin, 1.6 uW at no load, both from the larger
estimates. The schematic leaves now read 21.9 uW at no load, close to what the
standby bench reads on the extracted core (22.8 uW, sign-off run).

Charge account of one stroke
----------------------------

``make charge`` runs the charge bench at tt and 1.8 V. The bench holds vbb
at -1.20 V with a source and drives one counted stroke, after two strokes
that settle the gate nodes, through copies of the clock driver and pump stage
schematics in which ``sweeps/meter.py`` has put a 0 V meter on every device
terminal at vcc. ``sweeps/charge.py`` groups the meters by the net that each
device drives and ranks them. Pumped charge is the charge into the vbb source
during the stroke's period. The own charge of a net is its charge in the
stroke's period less its charge in an idle period, and the overhead is the
own charge of every net less the pumped charge, in uW per uA of load at
1.8 V. The detector is not in this bench, so the idle period leaves out the
detector's clk pin.

The table gives the own charge per stroke in fC for the largest nets, before
the changes and after the first two attempts below. Every figure is from the
schematic leaves.

.. table:: Charge per stroke at tt, vbb = -1.20 V (make charge, schematic leaves)

   ==========================  =======  =========  =========
   Net                         Before   Attempt 1  Attempt 2
   ==========================  =======  =========  =========
   clock_driver/phi_pump       1667.6   2109.3     2102.6
   pump_stage/clamp_drive      320.1    320.0      320.7
   pump_stage/pass_drive       300.5    225.6      225.5
   pump_stage/pass_drive_b     163.3    161.9      162.1
   clock_driver/pullup_gate    160.5    160.6      155.9
   pump_stage/clamp_drive_b    110.5    110.2      110.3
   pump_stage/clamp_drive_n    88.4     88.7       89.3
   clock_driver/phi_clamp      75.8     75.0       66.1
   pump_stage/pass_drive_n     64.2     51.3       51.5
   clock_driver/pulldown_gate  61.3     62.5       63.4
   clock_driver/phi_pass       58.6     58.6       60.6
   pump_stage/clamp_delay      47.9     47.9       48.2
   pump_stage/pass_delay       43.4     43.5       43.5
   35 more nets                321.2    330.3      320.7
   All nets                    3473.2   3825.5     3780.4
   Pumped                      1337.1   1798.0     1798.8
   Overhead (uW/uA)            2.88     2.03       1.98
   ==========================  =======  =========  =========

The phi_pump pull-up delivers the pumped charge and, on top of it, 304 to
331 fC. The account does not split that excess, but n3's own capacitance
(wire, the clamp's and the pass device's drains) and Cp's bottom plate are
the loads that the pull-up charges besides Cp. The rest of the overhead is switched
capacitance spread over many nets. The gate nodes of the clamp and the pass
device, reached through their coupling capacitors, are the largest items
(clamp_drive and pass_drive, 546 fC together after attempt 2), then the two
complement nodes that drive the restores (272 fC), the pump pair's gates
(219 fC), and the delay and drive logic. Current through both halves of a
stage at once is about 14 fC per stroke in the clock driver (a copy of the
clock bench with a meter on each leg), so slow timer ramps are not where the charge goes. The
idle period draws 45.3 fC, 4.08 uW at 50 MHz, most of it clk_buf.

Attempts on the stretch
-----------------------

The specification's stretch asks for 40% of the supply at the output at 20 uA
and tt. Each attempt below was judged by the charge account, by the standby
bench at 0 uA and by the regulation bench at 10 and 20 uA, all at tt. Supply
and efficiency come from the IP's vcc pin, on the extracted core with the
clock driver and mirror as schematics, unless the line says otherwise.

.. table:: Supply and efficiency at tt for each attempt (standby and regulation benches, signoff sim)

   ================================  =========  =========  =========  ===========
   Design                            0 uA (uW)  10 uA (uW)  20 uA (uW)  20 uA (%)
   ================================  =========  =========  =========  ===========
   Before (sign-off run)             22.79      72.38      122.22     19.68
   Attempt 1, pump stage             21.85      62.43      103.20     23.35
   Attempt 2, with the clock timers  21.83      62.20      102.04     23.63
   Attempt 3, divider at 0.5 uA      19.61      60.47      98.1       24.53
   ================================  =========  =========  =========  ===========

- Attempt 1 spreads each stroke's fixed cost over a larger charge. Cp goes
  from 35 x 35 to 40 x 40 um (2.45 to 3.2 pF), so a stroke at vbb = -1.20 V
  pumps 1.80 pC in place of 1.34 pC, and the pass device, which moved the
  old stroke in a fifth of its window, goes from W = 40 to 24 with its
  coupling capacitor from 17 x 17 to 13 x 13 um and its driver from 12/3 to
  7/2. The clamp keeps W = 72, since N3 above the clamp's well is set by the
  start from 0 V at ss_cold (0.41 V on the extracted core). Overhead falls from
  2.88 to 2.03 uW/uA and the supply at 20 uA from 122.2 to 103.2 uW. Kept.
- Attempt 2 adds the clock driver's changes: the clamp and pass timers' long
  pull-downs gated from above and the pull-up and pull-down timers' from
  below, smaller timer capacitors, and a 3 um pull-up driver in the pump pair's
  gate path. The clock driver's own overhead falls by 6% and the overhead to
  1.98 uW/uA, with the dead time at 0.71 ns (ff_hot) and the half period at
  9.09 ns (ss_cold). Kept.
- Attempt 3 halves the divider's current, the one fixed load that the pump
  has to carry back at every load, with res_xhigh_po units 0.69 um wide in
  place of 1.41 um at the same length, so the array keeps its size. On the
  schematic leaves a doubled unit length had read 1.97 uW less at no load. In
  the sign-off run on the redrawn core the no-load supply read 19.61 uW, under
  the 20 uW row, and the efficiency at 20 uA 24.5% (the 20 uA figure follows
  from it). Three rows moved the wrong way: loop_delay read 40.78 ns at ff_hot
  against 40 ns, the falling trip point -8.06 mV at ss_cold against -6.97 mV,
  and every 0 uA regulation run took about twice as long (245 s against 109 s
  at tt), since the no-load limit cycle is twice as long, which put the sign-off
  run's spec step at 2,107 s against 1,676 s. Not kept (design failures,
  "Divider at half the current").

Three more variants were run on the pump bench alone and dropped (design
failures, "Pump pair and capacitor sizes against N3 at the cold start"): a
narrower phi_pump pull-up (W = 44 or 48), Cp at 45 x 45 um, and the
complement capacitors at 5 x 5 um.

The stretch stays missed at 23.6%. At 20 uA the output is 24.1 uW and the
pumped charge alone costs 37.8 uW (20 uA and the 1 uA divider at 1.8 V), so
even with no overhead the fixed load caps the efficiency. That fixed load is
the detector (13.3 uW on the extracted core, with its clk pin), the idle clock
(4.1 uW) and the mirror (1.8 uW), about 19 uW, against the 14 uW that the
stretch needs. On top of that, each uA of load still costs 1.98 uW of
overhead against the 0.55 uW/uA target. Both would have to fall by a factor
of about 1.4 and 3.6. The account shows no single net that holds the
overhead: the largest, the clamp's gate node, is 18% of the pumped charge,
and Cp cannot grow further, since the ripple and the limit cycle at ff_hot
grow with it (a 45 x 45 um Cp pumps 2.25 pC a stroke at ff_hot, 57% more
than the 35 x 35 um one, which read 35.6 mV of ripple and 40.8 mV of limit
cycle against 60 mV).
