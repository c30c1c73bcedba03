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

Two values miss their rows, and both are listed in signoff/pending:

- detector_trip_error reads 12.07 mV at fs_high_hot, 2.07 mV beyond the row.
- loop_delay reads 40.99 ns at ss_cold_passives_low, beside the open
  loop_delay row (42.4 ns at sf_cold).

The first run of the sweep stopped in the detector bench at fs_high_cold
(overflow in a res_xhigh_po expression) and in the loop bench at ss_high_hot
and ss_low_hot, where the divider settled at a false operating point (vref at
2.06 V). The detector, loop, regulation and startup benches now guide the tap
and the top of the divider with .nodeset, and the tables below are from the
second run.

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
   ff_hot_passives_high                  detector_trip_error    4.566   at least -10, at most 10  met
   ff_hot_passives_high                  detector_vref_current  0.8739  at most 1.5               met
   ff_low_cold                           detector_trip_error    -3.134  at least -10, at most 10  met
   ff_low_cold                           detector_vref_current  1.003   at most 1.5               met
   fs_high_cold                          detector_trip_error    0.63    at least -10, at most 10  met
   fs_high_cold                          detector_vref_current  1.004   at most 1.5               met
   fs_high_hot                           detector_trip_error    12.07   at least -10, at most 10  missed
   fs_high_hot                           detector_vref_current  1.004   at most 1.5               met
   sf_high_cold                          detector_trip_error    -2.513  at least -10, at most 10  met
   sf_high_cold                          detector_vref_current  1.004   at most 1.5               met
   sf_high_hot                           detector_trip_error    -0.242  at least -10, at most 10  met
   sf_high_hot                           detector_vref_current  1.004   at most 1.5               met
   ss_cold_passives_low                  detector_trip_error    -3.733  at least -10, at most 10  met
   ss_cold_passives_low                  detector_vref_current  1.18    at most 1.5               met
   ss_high_cold                          detector_trip_error    -0.934  at least -10, at most 10  met
   ss_high_cold                          detector_vref_current  1.004   at most 1.5               met
   ss_high_hot                           detector_trip_error    2.422   at least -10, at most 10  met
   ss_high_hot                           detector_vref_current  1.004   at most 1.5               met
   ss_low_hot                            detector_trip_error    -0.533  at least -10, at most 10  met
   ss_low_hot                            detector_vref_current  1.004   at most 1.5               met
   ff_hot_passives_high                  loop_delay             37.06   at most 40                met
   ff_hot_passives_high                  loop.t_off_ns          19.41   printed
   ff_hot_passives_high                  loop.t_on_ns           16.96   printed
   ff_low_cold                           loop_delay             37.3    at most 40                met
   ff_low_cold                           loop.t_off_ns          19.79   printed
   ff_low_cold                           loop.t_on_ns           17.84   printed
   fs_high_cold                          loop_delay             32.7    at most 40                met
   fs_high_cold                          loop.t_off_ns          17.58   printed
   fs_high_cold                          loop.t_on_ns           13.66   printed
   fs_high_hot                           loop_delay             34.9    at most 40                met
   fs_high_hot                           loop.t_off_ns          19.02   printed
   fs_high_hot                           loop.t_on_ns           16.04   printed
   sf_high_cold                          loop_delay             36.85   at most 40                met
   sf_high_cold                          loop.t_off_ns          20.67   printed
   sf_high_cold                          loop.t_on_ns           18.21   printed
   sf_high_hot                           loop_delay             38.53   at most 40                met
   sf_high_hot                           loop.t_off_ns          19.5    printed
   sf_high_hot                           loop.t_on_ns           18.51   printed
   ss_cold_passives_low                  loop_delay             40.99   at most 40                missed
   ss_cold_passives_low                  loop.t_off_ns          22.66   printed
   ss_cold_passives_low                  loop.t_on_ns           20.88   printed
   ss_high_cold                          loop_delay             35.97   at most 40                met
   ss_high_cold                          loop.t_off_ns          19.21   printed
   ss_high_cold                          loop.t_on_ns           15.57   printed
   ss_high_hot                           loop_delay             36.99   at most 40                met
   ss_high_hot                           loop.t_off_ns          20.61   printed
   ss_high_hot                           loop.t_on_ns           16.85   printed
   ss_low_hot                            loop_delay             39.31   at most 40                met
   ss_low_hot                            loop.t_off_ns          21.07   printed
   ss_low_hot                            loop.t_on_ns           18.95   printed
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
   sf_high_hot (vstart = -1.2)           pump_n3_below_vbb      0.1725  at most 0.5               met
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

   2 row values missed or not measured

The 20 uA ripple of the regulation bench ran at ss, sf and fs at 1.98 V at -40
and 85 C, where the strokes are largest (design review R2-2). Every row is met there, at most 35.4 mV of ripple
(ss_high_hot), with 1.1 to 2 strokes per burst.

.. table:: Regulation at 20 uA and 1.98 V (make crossings)

   ==========================  ============================  ======  =============================  ======
   Crossing                    Row or figure                 Value   Limit                          Status
   ==========================  ============================  ======  =============================  ======
   fs_high_cold (iload = 20u)  vbb_mean                      -1.197  at least -1.28, at most -1.12  met
   fs_high_cold (iload = 20u)  ripple                        32.87   at most 60                     met
   fs_high_cold (iload = 20u)  limit_cycle                   32.87   at most 60                     met
   fs_high_cold (iload = 20u)  regulation.strokes_per_burst  1.25    printed
   fs_high_hot (iload = 20u)   vbb_mean                      -1.186  at least -1.28, at most -1.12  met
   fs_high_hot (iload = 20u)   ripple                        32.98   at most 60                     met
   fs_high_hot (iload = 20u)   limit_cycle                   32.98   at most 60                     met
   fs_high_hot (iload = 20u)   regulation.strokes_per_burst  1.125   printed
   sf_high_cold (iload = 20u)  vbb_mean                      -1.203  at least -1.28, at most -1.12  met
   sf_high_cold (iload = 20u)  ripple                        35.38   at most 60                     met
   sf_high_cold (iload = 20u)  limit_cycle                   35.38   at most 60                     met
   sf_high_cold (iload = 20u)  regulation.strokes_per_burst  2       printed
   sf_high_hot (iload = 20u)   vbb_mean                      -1.199  at least -1.28, at most -1.12  met
   sf_high_hot (iload = 20u)   ripple                        35.38   at most 60                     met
   sf_high_hot (iload = 20u)   limit_cycle                   35.38   at most 60                     met
   sf_high_hot (iload = 20u)   regulation.strokes_per_burst  2       printed
   ss_high_cold (iload = 20u)  vbb_mean                      -1.199  at least -1.28, at most -1.12  met
   ss_high_cold (iload = 20u)  ripple                        33.88   at most 60                     met
   ss_high_cold (iload = 20u)  limit_cycle                   33.88   at most 60                     met
   ss_high_cold (iload = 20u)  regulation.strokes_per_burst  1.429   printed
   ss_high_hot (iload = 20u)   vbb_mean                      -1.196  at least -1.28, at most -1.12  met
   ss_high_hot (iload = 20u)   ripple                        35.43   at most 60                     met
   ss_high_hot (iload = 20u)   limit_cycle                   35.43   at most 60                     met
   ss_high_hot (iload = 20u)   regulation.strokes_per_burst  2       printed
   ==========================  ============================  ======  =============================  ======

   0 row values missed or not measured

Mismatch
--------

``make mismatch`` runs 100 mismatch samples of the regulation bench at tt,
ss_cold and ff_hot, at 0 and 25 uA, on the schematic with wire-load estimates,
and tabulates the mean, sigma, 3-sigma and worst sample of each figure. Its
first run was stopped unfinished, so no 100-sample result is recorded yet.
The 12-sample row in CI (extracted core) reads -1.1424 V at 3 sigma, at ff_hot
and 25 uA.
