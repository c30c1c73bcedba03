Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, and a second set of cases came from a later reading
of the plan and the specification. Each row below is a case that broke the
plan, worked through with the plan's own numbers. The status column says what
the design shows now and which run shows it. Unless a row says otherwise, figures
are from the sign-off run of signoff/bias_pump.toml at the five corners, with
vbb_core extracted from its layout and the clock driver and mirror as schematics.
The rows up to R3-11 were closed with the continuous-time comparator; where they
name its figures, those are from that design. The R4 rows give the clocked
detector's status.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and status
   * - DR1
     - With a dead time before the pass device turns on, N3 falls to -k vcc within the phi_pump edge and its n+ injects into the p-well.
     - serious
     - phi_pump floats while the pass device turns on, and its current-limited pull-down starts after phi_pass, once the pass gate is boosted (0.70 ns at tt, clock bench).
     - pump bench, row pump_n3_below_vbb (at most 0.5 V) from vbb = 0 V and -1.20 V. Met at every corner, worst 0.192 V at ff_hot from 0 V (extracted).
   * - DR2
     - The rise of phi_pump lifts N3 above ground before the clamp turns on, and a clamp n-well at ground forward-biases.
     - serious
     - Replaced by R2-1: the well stays at ground, the pull-up starts only after the clamp gate is down, and the clamp is 60 um wide.
     - pump bench, row pump_n3_above_well (at most 0.5 V). Met at every corner, worst 0.372 V at ff_hot from vbb = 0 V (extracted).
   * - DR3
     - Restores gated by N3 alone drain the boost at the start of steps 2 and 4.
     - serious
     - Each boosted gate has a cross-coupled restore with its own complement node. The pump stage delays one edge of each pair, so the partner node always moves first.
     - pump bench prints clamp_gate_low_v and pass_gate_high_v. At ss_cold they are -1.52 V and 1.48 V above vbb, and at fs_cold -1.50 V and 1.45 V.
   * - DR4
     - A divider compensated only for its resistors lags vbb by (R/2) C_tap.
     - serious
     - The lower MIM is the upper one plus about 70 fF for the tap's own load.
     - detector bench prints tap_error_mv on a 0.053 mV/ns ramp (at most 1.53 mV over the corners) and step_delay_ns for a 20 mV step (at most 0.92 ns), sign-off run, extracted core.
   * - DR5
     - The divider draws 2 uA instead of 1 uA.
     - minor
     - Halves of 1.2 Mohm.
     - row detector_vref_current (at most 1.5 uA). Met at every corner, worst 1.18 uA at ff_hot.
   * - DR6
     - A 3 pF pump capacitor and three strokes of ripple exceed 60 mV at ff_hot.
     - serious
     - Cp was 2.48 pF (35 x 35 um), and is 3.2 pF (40 x 40 um) since the charge account of one stroke (R4-8): a larger stroke carries the same gate and driver charge. The clocked decision keeps the burst at ff_hot to two strokes at 20 uA.
     - pump bench prints stroke_pc (1.84 pC at ff_hot from -1.20 V, an 18.4 mV stroke). Sign-off run, extracted core: ripple at 20 uA worst 45.9 mV and limit cycle at 25 uA worst 47.5 mV, both at ff_hot, against 60 mV.
   * - DR7
     - Ripple comes in whole strokes, so a model with period-level timing fails the 25% agreement row by chance.
     - serious
     - The model follows each stroke inside the period. As the clocked detector does, it samples vbb t_sample after each rising edge against V_L or V_H as the held decision selects, and a pumping decision strokes t_stroke after the next edge.
     - model bench: the model and the regulation runs at 10 and 20 uA print strokes per burst. With the continuous comparator and its fitted fall delay, model_ripple_error read 3.4% at tt (2 and 2 strokes at 20 uA). tests/test_model.py holds cases in which a sample ahead of its edge's stroke adds a stroke and in which 40 uA takes two strokes a burst.
   * - DR8
     - A parked pump leaves vbb to the divider, which pulls it toward vref.
     - serious
     - en low or pd high opens the divider at vref and ties vbb to ground through a deep n-well NMOS.
     - park bench on the whole generator, clock running and stopped, rows park_vbb and park_vref_current. Met at every corner.
   * - DR9
     - A divider switch with its gate at ground has too little overdrive at ss_cold and moves the trip point.
     - serious
     - A vcc-to-vbb level shifter drives the switch gate to vbb while regulating.
     - row detector_trip_error (within 10 mV). Met at every corner, worst -4.2 mV at ss_cold (extracted), and at every crossing of make crossings, worst -3.7 mV at ss_cold with passives low and 2.8 mV at fs_high_hot.
   * - DR10
     - The skewed corners sf and fs weaken the clamp and the pass device most, yet the regulated rows ran only at three corners.
     - serious
     - sf_cold and fs_cold are locked corners, and every transistor row runs at all five.
     - The locked rows, all run at the five corners. Every locked transistor row and every project row is met there on the extracted core. The crossings are run by make crossings, every row met (sweep notes, "Crossings").
   * - DR11
     - The plan's power budget gives 17% stretch efficiency at 20 uA.
     - serious (stretch)
     - The pump top plate floats at both switch-overs, so the supply delivers about one pumped charge per stroke.
     - The stretch row reads 12.8% at tt and 20 uA (extracted), missed and printed. The 5 V pump driver and the faster comparator raised the supply from 58.9 to 139.6 uW at 10 uA.
   * - DR12
     - CI takes about 46 minutes on two cores.
     - minor
     - The regulation stop time follows the load.
     - make check prints each configuration's run time in the CI log (1389 s for signoff/bias_pump.toml on 8 cores in the clean-clone CI run, extracted, model bench and the planted faults included).
   * - DR13
     - At ss_cold the loop delay exceeds 1.5 periods.
     - serious (budget)
     - The divider compensation removes the tap lag, and the budget is two periods at ss_cold.
     - loop bench, row loop_delay (at most 40 ns). Met, worst 38.1 ns at ss_cold (extracted), see R3-2.
   * - R2-1
     - Phases cannot tell when N3 crosses ground, so a phase-switched clamp well is pulled toward -1.2 V in regulation and its junction to the substrate conducts unseen.
     - serious
     - Fixed as suggested: the clamp n-well is tied to ground, and the pump pull-up is slowed (3.47 ns at tt, clock bench) and starts after the clamp is on.
     - pump bench, row pump_n3_above_well, worst 0.372 V at ff_hot (extracted). The well is ground by construction, so its least voltage is 0 V. The kit's junction diode models leak in ngspice (see the design failures), so no well diode is instanced.
   * - R2-2
     - ss at 1.98 V and 20 uA gives 19.5 mV strokes with the slow loop delay, three strokes of ripple, over 60 mV. No locked corner covers it.
     - serious
     - The 15 ns turn-off deadline applies to ss, sf and fs at 1.98 V, at -40 and 85 C.
     - make crossings, the 20 uA regulation at the six 1.98 V crossings (sweep notes, "Crossings"): ripple at most 34.7 mV at sf_high_hot, 1 to 1.8 strokes per burst.
   * - R2-3
     - Each stroke first lifts vbb, because N3 sits at 0 V when the pass device turns on, 16 mV at ff_hot.
     - serious
     - Fixed as suggested: the pump pull-up is off before the pass device turns on, so N3 drops to vbb with the top plate floating, and the pull-down is current-limited.
     - pump bench prints vbb_lift_mv, now 3.2 to 4.6 mV at vbb = -1.20 V (4.5 mV at ff_hot, extracted), above the 3.6 mV in the ripple budget; the ripple rows hold (34.2 mV at 20 uA, ff_hot).
   * - R3-1
     - spice/vbb_core.spice held a plain route capacitor on vbb that lvs_ignore cannot remove, so the first LVS of vbb_core would fail whatever the layout.
     - serious
     - The route estimate left vbb_core.spice once the core was drawn, and ``make lvs-netlist`` fails when the assembled netlist holds anything but kit devices and the two leaves.
     - LVS of signoff/vbb_core.toml, matched: 107 devices and 11 ports.
   * - R3-2
     - The loop delay at one crossing phase hides a whole clock period, and the worst phase came within 0.2 ns of the 40 ns row at ff_hot before extraction.
     - serious
     - The loop bench sweeps eight crossing phases over one period and prints t_on and t_off beside the worst. The comparator was resized for speed within the same 2 uA preamp tail: cross devices at a third of the load, a gain stage eight times the diode, and narrow lvt gain loads (1.18/0.35) with an output stage five times the load.
     - loop bench, row loop_delay (at most 40 ns) at the five corners on the extracted core: 33.7, 38.1, 35.0, 36.2 and 36.8 ns at tt, ss_cold, ff_hot, sf_cold and fs_cold (schematic 32.0 to 34.5 ns). The 35 ns schematic target is met at every corner. Three earlier sizings missed the row at the cold corners (see the design failures).
   * - R3-3
     - Inner nets were neither labelled in the layout nor probed by names that survive extraction.
     - moderate
     - n3, clamp_gate, pass_gate, tap and divider_top are labelled on metal in vbb_core's top cell, and the benches probe them by their schematic names.
     - pump, detector and startup benches on the extracted core; the layout fault is caught by LVS.
   * - R3-4
     - The CI budget counted 5 us for a 0 uA regulation run and left out park and loop.
     - minor
     - Budget from the measured rate. One extracted 0 uA regulation run at tt took 122 s on one core for 12 us simulated (first drawing of the core), about twice the schematic rate.
     - The CI log's run time: in the clean-clone CI run on 8 cores make check took 1432 s, 1389 s of it the sign-off of signoff/bias_pump.toml (the model bench at five corners and the planted faults included) and 28 s that of vbb_core. The whole .ci/run took 23 min 54 s.
   * - R3-5
     - A signed model error against a lone maximum fails when the model reads low.
     - minor
     - The row's figure is the absolute error in percent, and the signed error is printed as model.ripple_error_signed_pct. The stroke charge is a line through the pump bench's strokes from vbb = 0 V and -1.20 V, which gives 1.23 to 1.25 pC near the thresholds at tt against 1.24 to 1.29 pC implied by the 0 and 20 uA regulation records, where the single point at -1.27 V gives 1.04 pC, about a fifth less (extracted core).
     - model bench, row model_ripple_error: 3.4% at tt (signed +3.4%), extracted core.
   * - R3-6
     - N3 above the clamp well was 0.49 V at ss_cold from vbb = 0 V, and extraction lowers the clamp-gate boost.
     - serious
     - The gate-order logic was redrawn compactly and resized, every pump net carries an estimate taken from extraction, and the clamp-gate restore is 8 um.
     - pump bench, row pump_n3_above_well: worst 0.384 V on the schematic and 0.372 V on the extracted core, both at ff_hot from vbb = 0 V.
   * - R3-7
     - The mean with 3-sigma mismatch reached -1.2565 V, 56.5 mV from -1.20 V, most of it the detector's offset.
     - serious
     - An offset study (each device's threshold shift alone, weighted by its sigma) showed the preamp's lvt loads and cross devices set most of the offset. They are now regular-Vt 1.26/1 loads with cross devices at a third, and the gain stage is larger.
     - row vbb_mean_mismatch (12 samples, extracted) and make mismatch (100 samples, schematic): the 12-sample row reads -1.2575 V at ss_cold and 0 uA on the extracted core (57.5 mV from -1.20 V, met against 80 mV, the 40 mV target missed there). The offset study's own 12-sample run read -1.2367 V at tt and 0 uA on the schematic (36.7 mV), before the gain loads were narrowed. make mismatch (100 samples, schematic) gives sigma 15.5 to 16.3 mV and a 3-sigma band out to -1.2544 V at ss_cold and 0 uA (54.4 mV, met against 80 mV, the 40 mV target missed); 8 of its 600 runs gave no value and are listed (sweep notes, "Mismatch").
   * - R3-8
     - The regulation bench placed the four blocks itself to split the supply current, so its rows would still simulate the schematic core.
     - serious
     - Every whole-generator bench (regulation, startup, unregulated) instances vbb_generator. The supply split was dropped.
     - Regulation, startup and unregulated rows on the extracted core.
   * - R3-9
     - With ibias open, at ss_cold the comparator kept a subthreshold tail and the request followed vbb.
     - moderate
     - A copy of the mirror unit drives a long diode-connected NMOS, and its output is a third input of the park gate, so with no bias current the detector parks.
     - failsafe bench, row failsafe_ibias_open at the five corners: met at every corner, the request stays within 1.2 uV of ground (extracted).
   * - R3-10
     - The noise bench's hand copy of the divider and comparator input stage could drift from the schematic unseen.
     - minor
     - tests/test_noise_copy.py compares every device size of the copy with the schematic.
     - make test.
   * - R3-11
     - While the top plate floats, phi_pump is kicked to 2.36 V at ff_hot and to -0.18 V, above what the driver's 1.8 V output devices stand.
     - serious (reliability)
     - The pump driver's output pair is g5v0d10v5 (54/0.5 PMOS, 14/0.5 NMOS), turned on softly so that N3 is not kicked.
     - pump bench, row pump_driver_stress at the five corners: at most 2.27 V across either device (ff_hot, extracted) against the kit's 5.5 V.
   * - R4-1
     - The detector drew 42.5 uA, 78.4 uW of the 88.4 uW at no load and 76.5 of 136 uW at 10 uA (schematic leaves, tt), bought for the loop delay on a slow ramp.
     - serious
     - A clocked decision: a 1 uA PMOS-input preamplifier with switched hysteresis, a PMOS latch that samples at each falling edge of the clock driver's buffered clock, and a set-reset latch that holds the decision. The detector gains a clk port, as do vbb_core and vbb_generator.
     - make power (schematic leaves, tt): the generator draws 18.3, 65.6 and 112.6 uW at 0, 10 and 20 uA with the first clocked detector (87.7, 132.0 and 180.1 before), and 21.9, 68.5 and 114.2 uW with the wire-load estimates of the drawn latch block. Detector bench, with the charge into the clk pin counted (sign-off run, extracted core): 13.3 uW at tt, 5.4 uW of it at the clk pin, with the latch drawn as one mirrored block, against 18.5 uW with the latch drawn in rows (row detector_supply, at most 8 uW, missed, in signoff/pending). Standby bench, 0 uA, tt: 21.8 uW at the IP's pin, 22.8 uW before the per-stroke changes of R4-8 and 28.1 uW before the latch block (row supply_power_no_load, at most 20 uW, missed, in signoff/pending). Regulation bench at 10 uA, tt: 62.2 uW, 72.4 uW before the per-stroke changes (row supply_power, at most 150 uW, met).
   * - R4-2
     - The model's fitted fall delay ended near a clock edge, so at 10 uA and tt it gave 1.26 strokes per burst against 2.
     - serious
     - The model samples vbb t_sample after each rising edge, as the preamplifier shows it t_react earlier, against V_L or V_H as the held decision selects, and strokes at the next edge (detector bench sample_ns and react_ns, loop bench stroke_ns).
     - Model bench at the five corners, sign-off run, extracted core: ripple error at 20 uA 16.1, 3.5, 3.4, 11.0 and 18.1% and at 10 uA 3.3, 8.6, 4.4, 14.7 and 2.3% at tt, ss_cold, ff_hot, sf_cold and fs_cold, all rows met, with the preamplifier's response t_react (6.6 to 8.4 ns, detector bench) in the model. Without that term the 20 uA error at tt read 38.4% once Cp was 3.2 pF (design failures, "Model agreement with the larger pump capacitor").
   * - R4-3
     - The regulation bench's supply figure held the bench's clock, en and pd buffers and the sink's reference, 3.1 uW.
     - minor
     - The generator's vcc pin has its own source; the bench parts sit on vcc_bench.
     - supply_power and efficiency from the IP's pin; the regulation bench prints bench_supply_uw apart (3.2 uW at tt, 20 uA, schematic).
   * - R4-4
     - 8 of 600 runs of the 100-sample mismatch sweep gave no value: dynamic gmin stepping overflowed in a res_xhigh_po expression.
     - moderate
     - ``.option gminsteps=0`` was put in every bench that meets the divider's operating point, so that source stepping finds it. In the sign-off run it left the operating points of the regulation, unregulated, park and loop benches to ngspice's transient fallback, and in the power bench put vbb at +0.6 V at the start of the 10 uA record. It was taken out again, and the benches keep dynamic gmin stepping. The failsafe bench printed the same overflow at sf_cold and fs_cold with or without the option; in the last sign-off run, with the latch widened, its runs at every corner gave values (row failsafe_ibias_open met, 13.5 mV at most), and why the overflow went away was not looked into.
     - Not mended: make mismatch has not been run again with the clocked detector (a start took 130 to 280 s for each no-load run on the schematic, about 2 h for the 600 runs, and was stopped), and signoff/pending keeps the failed runs. The loop and regulation benches now go to gmin stepping at once (.option noopiter), after the first Newton attempt overflowed in the loop bench at tt and in one mismatch sample of the regulation bench (design failures, "Operating-point overflow in the loop and regulation benches").
   * - R4-7
     - At 4 C vcc^2 f the clocked detector's nodes of 10 to 15 fF cost 6.5 to 9.7 uW, over the 8 uW target.
     - serious
     - Minimum devices on every clocked node but the latch's tail and cross pairs (0.84 um, for the decision time at the cold corners), the latch and set-reset latch drawn as one mirrored block with short clocked wires, and the detector bench counts the clock pin's charge with the detector's own vcc.
     - Detector bench, supply_uw and clk_pin_uw at every corner (sign-off run, extracted core): 10.1 to 22.4 uW over the corners, 13.3 uW at tt, 5.4 uW of it at the clk pin. In the block the clk net carries 13.6 fF of wiring and set and clear 6.1 and 6.3 fF, against 26 and 17 to 20 fF in rows (signoff extract). Row detector_supply is missed at tt and stands in signoff/pending; the cuts tried on the block are in the design failures ("Power cuts on the latch block").
   * - R4-8
     - The power targets did not add up to the stretch (15.1 uW fixed and 2.6 uW/uA give 35.8%), and the coupling-capacitor formula (2.1 times the pumped energy) disagreed with the measured 1.6 uW/uA of the pump stage.
     - serious (stretch)
     - Targets that add up (14.1 uW fixed, 0.55 uW/uA of overhead, 39.5%), and the losses ranked from a measured charge account of one stroke per supply net (make charge), not from a formula.
     - make charge (schematic leaves, tt, vbb = -1.20 V): overhead 2.88 uW/uA before, 2.03 after the larger Cp and the narrower pass device, 1.98 with the clock driver's timers changed; pumped charge 1.34 to 1.80 pC a stroke. Regulation bench at 20 uA, tt (sign-off run, extracted core): efficiency 19.7% before, 23.6% after, supply 72.4 to 62.2 uW at 10 uA, three attempts in the sweep notes ("Attempts on the stretch"). The stretch is missed and signoff/pending keeps it with the analysis.
   * - R4-9
     - The documents read the start-up figure as a settled time, the tap as lag-free after a step, and old spur figures as present.
     - minor
     - Documents restated.
     - None: the time to the settled level is not measured.
