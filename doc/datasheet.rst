lodwell-bias-pump datasheet
===========================

The generator holds the isolated p-well under an SRAM at -1.20 V from a
1.62 to 1.98 V supply on SKY130. It pumps charge out of the well once per
enabled period of a 50 MHz clock, and a level detector passes or skips whole
periods, so the well ripples around the detector's thresholds in whole strokes.
The measured figures, with the runs that made them, are in the results table
of the README. Every figure there is from the schematic with estimated wire
loads. No layout is drawn yet.

Pump stage
----------

The pump capacitor (2.48 pF, cap_mim_m3_1, 35 x 35 um) runs from phi_pump to
the pump node N3. A g5v0d10v5 PMOS clamp (72/0.5) ties N3 to ground, and a
g5v0d10v5 NMOS (40/0.5) in a p-well at vbb passes N3 to the well. Each gate is
boosted by its own MIM capacitor. The clamp gate swings from ground to
-1.66 V, and the pass gate from vbb to 1.60 V above it (pump bench,
clamp_gate_low_v and pass_gate_high_v, tt from vbb = -1.20 V, schematic).
This is the hybrid pumping circuit of "An Efficient Back-Bias Generator with
Hybrid Pumping Circuit for 1.5-V DRAM's" (Section III), and it takes N3 to
-vcc with no threshold loss.

A stroke runs in four steps, all from the clock driver:

1. phi_clamp rises, and the clamp turns off. A short timer later the phi_pump
   pull-up is released.
2. phi_pass rises, and the pump stage boosts the pass gate. N3 and the
   floating top plate drop together to vbb, which lifts the well by
   2.9 mV (pump bench, vbb_lift_mv, tt from vbb = -1.20 V, schematic). The
   current-limited pull-down starts 0.70 ns after phi_pass and takes
   phi_pump to ground in 3.76 ns from 10 to 90% (clock bench, tt,
   schematic), and the charge leaves the well through the pass device.
3. phi_pass falls, and the pass device turns off. A short timer later the
   pull-down is released.
4. phi_clamp falls, and the clamp turns on. N3 returns to ground with the top
   plate floating, and the slew-limited pull-up then lifts phi_pump to vcc
   (3.47 ns, clock bench, tt, schematic) while the clamp holds N3.

Each boosted gate has a cross-coupled restore with a small complement
capacitor. The pump stage delays one edge of each gate drive by two small
inverters, so the complement node always moves first and no restore conducts while its
node is boosted. This holds from vbb = 0 V to vbb = -vcc, since every restore
is referred to the rail that it restores to.

The clamp's n-well is tied to ground. N3 rises above ground only while the
pull-up lifts phi_pump with the clamp on, and the clamp is sized to hold that
excursion under 0.5 V. Every n+ diffusion on a node that goes below ground is
in the p-well at vbb, inside deep n-well at vcc.

Clock driver
------------

The clock passes a buffer, and the detector's request passes a latch that is
open while the clock is low. The latch output gates the clock, so only whole
high phases reach the phase generator. Timers made of a long NMOS discharging
an NMOS gate capacitor set the dead times (0.97 ns at tt and 0.82 ns at
ff_hot, clock bench, schematic), and a high pulse shorter than the dead time makes no pass pulse. en low or pd
high forces the request low, and the phases park after the cycle under way.

Level detector and bias mirror
------------------------------

A res_xhigh_po divider of two 1.2 Mohm halves runs from vref to vbb, so the tap
crosses 0 V at vbb = -1.20 V. A MIM capacitor is placed across each half, and
the lower one is larger by the tap's own load, so the tap follows vbb with no
lag. A PMOS-input comparator compares the tap with ground. A preamplifier
with a partly cross-coupled load (3/4 of the diode size, so that it never
latches) drives a gain stage and a mirror output stage, and two small
switched current sources on the gain stage set the hysteresis. The slow-ramp
thresholds are -1.1999 V and -1.1930 V (loop bench, tt, schematic). The tail
current (two mirror units, 2 uA) comes from the bias mirror, which takes the
1 uA that the bench draws from ibias.

While en is low or pd is high, a level shifter between vcc and vbb opens the
divider at vref through a 5 V PMOS and turns on a deep n-well NMOS that ties
vbb to ground. While regulating the shifter holds the switch gate at vbb, so
its Vsg is about 2.4 V.

Pins
----

See the port table in the README.

Measurements
------------

The testbenches are plain ngspice decks in benches/, run by ``signoff`` at five
corners (tt, ss_cold, ff_hot, sf_cold and fs_cold). The ripple, mean,
spectrum and settling time come from the raw files through the biaspump
package. The well is 100 pF of cap_mim_m3_1 with a current source for the
leakage, and every digital input is driven through a kit buffer.

The comparator's noise contribution to ripple is an estimate from .noise on
a copy of the divider and the comparator input stage at the trip point, since
ngspice has no periodic noise analysis and its devices are silent in
transient.

The plots are made by ``make plots`` (doc/plots.py) from the tt runs of the
startup and regulation benches, schematic.

.. image:: startup_tt.png

.. image:: regulation_tt_20u.png

Porting note
------------

The original generator was built for 1.5 V DRAM with a PMOS clamp and an NMOS
pass device in a triple well ("An Efficient Back-Bias Generator with Hybrid
Pumping Circuit for 1.5-V DRAM's", Sections III and IV). We changed the
following for SKY130.

- Every device on the pump, gate and restore nodes is a g5v0d10v5 device,
  because the gates see up to about 2 vcc (3.96 V at 1.98 V), above the
  1.8 V oxide rating.
- The pass device and its restores sit in a p-well at vbb inside deep n-well
  tied to vcc, as in the paper's Fig. 8, because the SKY130 substrate must stay
  at ground. The paper's Fig. 7 ties the bottom n-well to vbb instead, which a
  grounded substrate does not allow. The parasitic npn from N3 through the
  p-well to the deep n-well (Section IV) is not in the models, so the
  testbenches hold N3 within 0.5 V of vbb.
- The pump and coupling capacitors are MIM (cap_mim_m3_1) in place of MOS
  capacitors, with the bottom plate on the driven side.
- The clamp gate's high level is restored to ground, not to |Vthp| as in the
  paper, because the 5 V PMOS has |Vth| near 1.15 V at ss and -40 C and a low
  level of |Vthp| - vcc would leave it no overdrive at 1.62 V.
- The pump edges are not the paper's slow clock transition. The top plate
  floats while the pass device and the clamp switch, and the clock driver
  limits the pull-down and pull-up currents, so that N3 stays near vbb or
  ground and the well is not lifted at the start of a stroke.
- The paper's generator runs free. Here a level detector gates the clock, so
  the well is regulated at -1.20 V and not left at -vcc.
