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
and tabulates the mean, sigma, 3-sigma and worst sample of the mean vbb. The
table below is from that run (600 runs, samples 1 to 100). The statistics are
over the samples that gave a value. The 3-sigma band stays within 80 mV of
-1.20 V everywhere, the widest side being -1.1481 V at ff_hot and 25 uA
(51.9 mV). The 40 mV design target of the offset study is missed at every
corner and load. Sigma is 14 to 16 mV, which puts 3 sigma at 43 to 48 mV
around a mean that sits within 7.4 mV of -1.20 V.

.. table:: Mean vbb over 100 mismatch samples (make mismatch, schematic)

   =======  ===========  =======  ======  ========  ==========  ==============  ==============  ============
   Corner   Load         Samples  Failed  Mean (V)  Sigma (mV)  Mean - 3 sigma  Mean + 3 sigma  Worst sample
   =======  ===========  =======  ======  ========  ==========  ==============  ==============  ============
   ff_hot   iload = 0.0  100      0       -1.2011   15.84       -1.2486         -1.1536         -1.2430 (27)
   ff_hot   iload = 25u  100      0       -1.1955   15.79       -1.2428         -1.1481         -1.1548 (63)
   ss_cold  iload = 0.0  99       1       -1.2074   14.19       -1.2499         -1.1648         -1.2454 (27)
   ss_cold  iload = 25u  100      0       -1.2010   14.52       -1.2446         -1.1575         -1.2394 (27)
   tt       iload = 0.0  98       2       -1.2017   15.10       -1.2470         -1.1564         -1.1633 (63)
   tt       iload = 25u  98       2       -1.1986   14.78       -1.2429         -1.1542         -1.1622 (63)
   =======  ===========  =======  ======  ========  ==========  ==============  ==============  ============

Five of the 600 runs gave no value, and they stay in the table as failures:

- Sample 27 at tt, at 0 and at 25 uA, stopped with an overflow in a
  res_xhigh_po expression ("out of range for ^"), the false divider operating
  point of the design failure notes. The same sample ran at ss_cold and
  ff_hot.
- Sample 63 at ss_cold and 0 uA held only two bursts in the 12 us record, so
  no whole limit cycle was left after the first burst. This sample sets the
  upper worst case at tt (-1.1633 V at 0 uA).

These runs are listed in signoff/pending. The 12-sample row in CI (extracted
core) reads -1.1424 V at 3 sigma, at ff_hot and 25 uA, from a smaller draw
whose 3-sigma estimate is itself uncertain by about a fifth.

Spectra
-------

``make spectra`` runs the model bench at the five corners on the extracted
core, so that the model is fitted to each corner's pump, loop and detector
benches, and sweeps the model from 0 to 25 uA in 2.5 uA steps, 64 bursts at
each load. Every figure in the first two tables is from the model. The
largest spur sits at the burst rate and rises with the load until a burst
gains a stroke, where it falls back (at tt, 6.84 MHz at 7.5 uA and 4.42 MHz
at 10 uA). At ff_hot the pump gives one stroke per burst up to 20 uA, so the
spur rises furthest there, to 15.9 MHz at 22.5 uA. The largest spur at any
load and corner is -42.5 dBV (tt, 10 uA).

.. table:: Largest spur of vbb per load (make spectra, model)

   =========  =============  ========  ==================  =============  =================  ============  ==================  =============  ==================  =============
   load (uA)  tt spur (MHz)  tt (dBV)  ss_cold spur (MHz)  ss_cold (dBV)  ff_hot spur (MHz)  ff_hot (dBV)  sf_cold spur (MHz)  sf_cold (dBV)  fs_cold spur (MHz)  fs_cold (dBV)
   =========  =============  ========  ==================  =============  =================  ============  ==================  =============  ==================  =============
   0.0        0.804          -48.0     0.492               -45.9          0.799              -45.5         0.645               -46.1          0.624               -45.8
   2.5        2.800          -48.0     1.895               -45.9          2.490              -45.5         2.245               -46.2          2.174               -45.8
   5.0        4.811          -48.7     3.292               -46.1          4.178              -45.6         3.837               -46.4          3.710               -46.1
   7.5        6.837          -49.5     2.935               -47.4          5.866              -45.7         4.399               -45.9          5.241               -46.4
   10.0       4.424          -42.5     4.075               -43.2          7.536              -45.8         4.766               -46.0          4.565               -43.6
   12.5       5.422          -42.7     5.000               -43.5          9.211              -45.9         5.738               -44.2          5.556               -43.7
   15.0       6.415          -42.9     5.910               -44.2          10.900             -46.2         6.442               -46.6          6.576               -44.5
   17.5       7.412          -43.3     6.590               -46.4          12.500             -45.4         5.916               -45.1          6.818               -44.4
   20.0       8.378          -43.6     6.429               -46.1          14.189             -46.7         6.660               -44.4          7.609               -47.0
   22.5       9.375          -44.0     6.000               -43.3          15.929             -50.0         6.351               -45.0          7.079               -44.9
   25.0       8.678          -44.5     6.632               -48.0          14.789             -49.3         5.727               -44.2          6.287               -46.0
   =========  =============  ========  ==================  =============  =================  ============  ==================  =============  ==================  =============

.. table:: Mean, ripple and strokes per burst per load (make spectra, model)

   =========  ===========  ==============  ==========  ================  ===================  ===============  ===============  ==================  ==============  ================  ===================  ===============  ================  ===================  ===============
   load (uA)  tt mean (V)  tt ripple (mV)  tt strokes  ss_cold mean (V)  ss_cold ripple (mV)  ss_cold strokes  ff_hot mean (V)  ff_hot ripple (mV)  ff_hot strokes  sf_cold mean (V)  sf_cold ripple (mV)  sf_cold strokes  fs_cold mean (V)  fs_cold ripple (mV)  fs_cold strokes
   =========  ===========  ==============  ==========  ================  ===================  ===============  ===============  ==================  ==============  ================  ===================  ===============  ================  ===================  ===============
   0.0        -1.1973      16.5            1.00        -1.2016           19.1                 2.00             -1.1962          21.4                1.00            -1.2025           19.1                 2.00             -1.2004           19.5                 2.00
   2.5        -1.1965      16.9            1.00        -1.2006           19.0                 2.00             -1.1954          21.9                1.00            -1.2014           19.1                 2.00             -1.1995           18.9                 2.00
   5.0        -1.1978      27.4            1.25        -1.1996           19.0                 2.00             -1.1944          22.4                1.00            -1.2004           19.1                 2.00             -1.1983           19.4                 2.00
   7.5        -1.1987      27.8            1.57        -1.2007           24.3                 2.65             -1.1937          22.9                1.00            -1.2007           23.8                 2.48             -1.1973           19.3                 2.00
   10.0       -1.1994      28.3            2.00        -1.2007           24.7                 3.00             -1.1928          23.4                1.00            -1.2005           24.1                 2.95             -1.1988           22.9                 2.98
   12.5       -1.1984      28.1            2.00        -1.1998           22.0                 3.00             -1.1919          23.6                1.00            -1.1994           23.8                 3.00             -1.1973           22.7                 3.00
   15.0       -1.1972      27.8            2.00        -1.1983           23.7                 3.00             -1.1911          24.3                1.00            -1.1985           25.2                 3.16             -1.1967           23.9                 3.00
   17.5       -1.1965      28.2            2.00        -1.1976           25.0                 3.11             -1.1892          22.9                1.00            -1.1982           25.6                 3.90             -1.1960           24.8                 3.33
   20.0       -1.1949      28.1            2.00        -1.1973           25.8                 3.62             -1.1896          25.3                1.00            -1.1978           24.8                 4.00             -1.1953           23.8                 3.38
   22.5       -1.1946      27.6            2.00        -1.1968           26.1                 4.33             -1.1899          32.2                1.14            -1.1970           26.8                 4.68             -1.1945           24.7                 4.06
   25.0       -1.1936      30.7            2.38        -1.1964           27.0                 4.33             -1.1895          31.8                1.19            -1.1958           26.2                 5.73             -1.1936           25.9                 5.05
   =========  ===========  ==============  ==========  ================  ===================  ===============  ===============  ==================  ==============  ================  ===================  ===============  ================  ===================  ===============

The model's spur is compared with the spectrum of the regulation bench's
record at tt, over its whole limit cycles, from the same make target (extracted
core). The two agree within 0.3 MHz and 0.2 dB at 10 and 20 uA, and the
model's line sits 3 to 4% higher in frequency because its bursts are slightly
shorter (119 ns against 123 ns at 20 uA).

.. table:: Largest spur, model against the regulation bench at tt (make spectra)

   =========  ================  ===========  ================  ===========
   load (uA)  model spur (MHz)  model (dBV)  bench spur (MHz)  bench (dBV)
   =========  ================  ===========  ================  ===========
   10         4.424             -42.5        4.255             -42.3
   20         8.378             -43.6        8.108             -43.5
   =========  ================  ===========  ================  ===========
