Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, and a second set of cases came from a later reading
of the plan and the specification. Each row below is a case that broke the
plan, worked through with the plan's own numbers. The status column says what
the schematic shows now and which run shows it. Figures are from the schematic, in
the sign-off run of signoff/bias_pump.toml at the five corners.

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
     - pump bench, row pump_n3_below_vbb (at most 0.5 V) from vbb = 0 V and -1.20 V. Met at every corner, worst 0.21 V at tt from 0 V.
   * - DR2
     - The rise of phi_pump lifts N3 above ground before the clamp turns on, and a clamp n-well at ground forward-biases.
     - serious
     - Replaced by R2-1: the well stays at ground, the pull-up starts only after the clamp gate is down, and the clamp is 60 um wide.
     - pump bench, row pump_n3_above_well (at most 0.5 V). Met at every corner, worst 0.49 V at ss_cold from vbb = 0 V.
   * - DR3
     - Restores gated by N3 alone drain the boost at the start of steps 2 and 4.
     - serious
     - Each boosted gate has a cross-coupled restore with its own complement node. The pump stage delays one edge of each pair, so the partner node always moves first.
     - pump bench prints clamp_gate_low_v and pass_gate_high_v. At ss_cold they are -1.52 V and 1.48 V above vbb, and at fs_cold -1.50 V and 1.45 V.
   * - DR4
     - A divider compensated only for its resistors lags vbb by (R/2) C_tap.
     - serious
     - The lower MIM is the upper one plus about 70 fF for the tap's own load.
     - detector bench prints tap_error_mv on a 0.2 mV/ns ramp (at most 1.28 mV over the corners) and step_delay_ns for a 20 mV step (at most 0.92 ns).
   * - DR5
     - The divider draws 2 uA instead of 1 uA.
     - minor
     - Halves of 1.2 Mohm.
     - row detector_vref_current (at most 1.5 uA). Met at every corner, worst 1.18 uA at ff_hot.
   * - DR6
     - A 3 pF pump capacitor and three strokes of ripple exceed 60 mV at ff_hot.
     - serious
     - Cp is 2.48 pF (35 x 35 um). The request must fall within 15 ns of the crossing stroke at ff_hot.
     - pump bench prints stroke_pc (1.48 pC at ff_hot from -1.20 V, so a 14.8 mV stroke). The ripple row is met at every corner, worst 34.2 mV at ff_hot.
   * - DR7
     - Ripple comes in whole strokes, so a model with period-level timing fails the 25% agreement row by chance.
     - serious
     - The model will follow each stroke inside the period.
     - Not built yet: the model and its bench are listed in signoff/pending.
   * - DR8
     - A parked pump leaves vbb to the divider, which pulls it toward vref.
     - serious
     - en low or pd high opens the divider at vref and ties vbb to ground through a deep n-well NMOS.
     - park bench on the whole generator, clock running and stopped, rows park_vbb and park_vref_current. Met at every corner.
   * - DR9
     - A divider switch with its gate at ground has too little overdrive at ss_cold and moves the trip point.
     - serious
     - A vcc-to-vbb level shifter drives the switch gate to vbb while regulating.
     - row detector_trip_error (within 10 mV). Met at every corner, worst -5.1 mV at fs_cold.
   * - DR10
     - The skewed corners sf and fs weaken the clamp and the pass device most, yet the regulated rows ran only at three corners.
     - serious
     - sf_cold and fs_cold are locked corners, and every transistor row runs at all five.
     - The locked rows, all run at the five corners. Every transistor row is met there on the schematic. The crossings between corners are not run yet (listed).
   * - DR11
     - The plan's power budget gives 17% stretch efficiency at 20 uA.
     - serious (stretch)
     - The pump top plate floats at both switch-overs, so the supply delivers about one pumped charge per stroke.
     - regulation prints the supply split (coupling_uw, clock_uw, detector_uw). The stretch row reads 25.6% at tt and 20 uA, missed and printed.
   * - DR12
     - CI takes about 46 minutes on two cores.
     - minor
     - The regulation stop time follows the load.
     - make check prints each configuration's run time in the CI log (594 s for the whole sign-off on 8 cores).
   * - DR13
     - At ss_cold the loop delay exceeds 1.5 periods.
     - serious (budget)
     - The divider compensation removes the tap lag, and the budget is two periods at ss_cold.
     - loop bench, row loop_delay (at most 40 ns). Met at every corner, worst 38.7 ns at ff_hot.
   * - R2-1
     - Phases cannot tell when N3 crosses ground, so a phase-switched clamp well is pulled toward -1.2 V in regulation and its junction to the substrate conducts unseen.
     - serious
     - Fixed as suggested: the clamp n-well is tied to ground, and the pump pull-up is slowed (3.47 ns at tt, clock bench) and starts after the clamp is on.
     - pump bench, row pump_n3_above_well, worst 0.49 V at ss_cold. The well is ground by construction, so its least voltage is 0 V. The kit's junction diode models leak in ngspice (see the design failures), so no well diode is instanced.
   * - R2-2
     - ss at 1.98 V and 20 uA gives 19.5 mV strokes with the slow loop delay, three strokes of ripple, over 60 mV. No locked corner covers it.
     - serious
     - The 15 ns turn-off deadline applies to ss, sf and fs at 1.98 V, at -40 and 85 C.
     - Not built yet: the crossing runs belong with the corner work and are listed in signoff/pending.
   * - R2-3
     - Each stroke first lifts vbb, because N3 sits at 0 V when the pass device turns on, 16 mV at ff_hot.
     - serious
     - Fixed as suggested: the pump pull-up is off before the pass device turns on, so N3 drops to vbb with the top plate floating, and the pull-down is current-limited.
     - pump bench prints vbb_lift_mv, at most 3.6 mV over the corners (ff_hot from -1.20 V).
