Design failures
===============

Each note gives what failed, the cause and the fix. Figures name the run that
showed them.

Kit junction diodes leak in the well
------------------------------------

The first pump stage carried the p-well to deep n-well junction as the kit's
``sky130_fd_pr__model__parasitic__diode_pw2dn`` (400 um2). In the pump bench at
tt (``signoff sim signoff/bias_pump.toml pump --corner tt --at vstart=-1.2``,
schematic) vbb drifted 1 mV/ns with every phase at rest, about 100 uA out of
the 100 pF well. The cause is the diode model's area scaling under the
combined models' ``scale=1e-6``. With the area in um2 the capacitance is right
(39 fF for 100 um2 at 1 V) but the reverse current is about 80 uA at 3 V. With
the area in m2 the current vanishes and so does the capacitance
(``sky130_fd_pr__diode_pw2nd_05v5`` behaves the same way).

Fix: every well junction is a marked capacitor estimate beside the devices
(p-well to deep n-well 150 fF, deep n-well to substrate 120 fF). The junction
leakage of the well is covered by the bench's load current, which is far
larger.

The same fault in the level detector cost 90 uW. Its two
``sky130_fd_pr__diode_pw2nd_05v5`` junctions pushed about 80 uA into the well,
and the regulation bench at tt and 10 uA (schematic) read 143.6 uW of supply
with the pump running nearly every period. With the junctions as capacitor
estimates the same run reads 52.9 uW.

Pump top plate kicked while floating
------------------------------------

The first clock driver released the phi_pump pull-up on the same edge that
turned the clamp off. With both the top plate and N3 floating, the clamp gate's
1.7 V swing coupled N3 up by 0.4 V through the clamp's overlap capacitance, and
the pull-up's own gate did the same a moment later (pump bench at tt, from
vbb = 0 V). The pull-down was released with phi_pass in the same way, and N3
dipped 0.25 V below vbb as the pass gate fell.

Fix: each side of the pump driver is now released through a short timer
after its phase edge, while the other device still holds N3, and is enabled only after the
pump stage has boosted the matching gate.

Pump pull-down ahead of the pass device
---------------------------------------

With a 0.35 ns pull-down delay, phi_pump started to fall before the pass gate
was boosted. The floating pair of N3 and the top plate has only about 100 fF
to ground, so it fell at several volts per nanosecond and reached 0.63 V below
vbb from vbb = 0 V (pump bench at tt). Starting the pull-up before the clamp
was on lifted N3 0.7 V above its grounded well in the same way.

Fix: the pull-down delay is 0.70 ns and the pull-up delay 0.64 ns (clock
bench at tt, schematic), the pump stage's edge-order inverters were shortened
from L=0.5 to L=0.3, and the clamp was
widened from 40 to 60 um with a 1 pF gate capacitor. The peaks were then 0.21 V
below vbb and 0.38 V above ground (pump bench at tt, schematic).

Kit tri-state buffers as pump drivers
-------------------------------------

The first pump bench drove phi_pump with ``sky130_fd_sc_hd__ebufn_2``. Into
2.5 pF it reached only 1.5 V within a half period, and the stroke fell to a
third of its design value. The bench now uses the clock driver itself.

Level detector
--------------

- lvt input devices over lvt diode loads left the pair without headroom at
  ff_hot (source at 0.36 V against a 0.40 V load gate). Regular-Vt inputs
  put the source near 1 V.
- The first comparator took about 100 ns, because large load devices put
  55 fF on each internal node and only 0.4 uA was left to slew it. The loads
  are now 0.42/1 with a short lvt output device.
- DC sweeps jump between the two states near the trip point, so the trip
  points are taken on transient ramps.
- The body of res_xhigh_po is a voltage-dependent expression and makes no
  noise in .noise. The noise bench adds a linear 1.2 Mohm resistor in
  parallel with a noiseless conductance of -1/R, taken from the operating
  point at each corner.
- The first comparator's trip points moved with the ramp rate. On a
  0.025 mV/ns ramp its hysteresis was only 2.3 mV, and a rising 0.25 mV/ns
  ramp took 48.9 ns to start a stroke (loop bench at tt, schematic, with
  the crossing then taken on vbb). A
  preamplifier with a partly cross-coupled load that never latches now
  drives a gain stage and a mirror output stage, and the hysteresis comes
  from two small switched current sources on the gain stage. The same bench,
  with the crossings taken on the ramp, reads 6.8 mV and 18.7 ns.
- Hysteresis injected at the preamplifier was 17 to 34 mV at vbb, so it
  moved to the gain stage, where the preamplifier's gain divides it.
- Hysteresis switches gated from the analog output node, and a single source
  shared by both sides, stalled the output near mid-rail at ff_hot. Each side
  now has its own source, switched from the full-swing sense and sense_b
  nodes.
- An ideal 1 uA sink drove ibias below ground in power-down and turned on the
  mirror's transmission gate. Every bench now sinks ibias through a kit NMOS
  mirror.

Clock driver
------------

- A high phase just longer than the dead time let the clamp fall while
  phi_pass was still high (1.28 V of overlap at ff_hot). The clamp NAND now
  also takes pass_pre_n.
- A partial pass pulse only partly charged the hold timer, and the falling
  dead time shrank to 0.34 ns. The timer's restore PMOS was widened from 1 to
  3 um.
- Dead times spread 2.2 times from ff_hot to ss_cold with a single long NMOS.
  An L=2 NMOS into an NMOS gate capacitor cut the spread to 1.5 times.
- Sizes first tuned with ``sky130.lib.spice`` came out 5 to 10% fast against
  the continuous models that sign-off uses, so final sizing uses
  ``signoff sim``.

Operating point overflow in the parked divider
----------------------------------------------

The startup bench at ff_hot stopped with "out of range for ^" in the body of
the lower res_xhigh_po half. The generator starts parked, so the divider
floats at its vref end, and the resistor's voltage-dependent expression
overflowed in the first Newton step. gmin stepping then found the right point,
but the error voids the run. The bench now sets the tap and the top of the
divider to 0 V with .nodeset.

Weak clamp-gate restore at ss_cold
----------------------------------

At ss_cold the clamp gate sat 0.35 V above ground while the clamp was off, so
its boosted low level was only -1.17 V and N3 rose 0.69 V above its grounded
well at the first strokes from vbb = 0 V (pump bench, ss_cold, schematic). The
1 um restore devices could not return the gate node's charge, which the
clamp's channel and overlap capacitance move on every stroke, against the
1 pF coupling capacitor within a period at that corner.

Fix: the clamp-gate restores are 4 um and the pass-gate restores 2 um wide,
and the clamp grew to 72 um with a 1.15 pF gate capacitor. The worst peak
above the well is 0.49 V, at ss_cold from vbb = 0 V.

Testbench measurement faults
----------------------------

- The loop bench first took the threshold crossings on v(vbb). The well is
  forced through 10 ohm, and each stroke spikes it by 7 to 8 mV, so the
  turn-off crossing fired 25 to 30 ns early and read 47 ns instead of 15 ns.
  The crossings and thresholds are now taken on the ramp source.
- The regulation bench first named the blocks' supply currents through
  .probe. ngspice names such currents only for top-level instances and wrote
  no raw file, so each block now has its own 0 V sense source in the bench.
- The detector bench's 10 mV step was first timed with trig and targ, and
  targ found the request's first fall at 159 ns, so the delay read -391 ns at
  tt. The step's fall is now found with a when measure from 550.5 ns.
- make plots stopped after its regulation run, since signoff sim exits
  non-zero when a row judged at another load (supply_power at 10 uA) misses at
  the 20 uA that the plot needs. The plot runs no longer stop the target, and
  doc/plots.py fails on its own when a record is missing.

Late gate boosts on the drawn core
----------------------------------

The first drawing of vbb_core missed both N3 rows badly. From vbb = 0 V at tt
N3 went 0.75 V below vbb and 1.02 V above the clamp well (pump bench,
signoff/bias_pump.toml, extracted), against 0.21 and 0.35 V on the schematic.
After phi_clamp fell the clamp gate was boosted about 2 ns later than on the
schematic, and the pass gate about 3 ns late after phi_pass, so N3 moved with
its clamp or pass device still off. The row router took every net used on
both sides of a transistor row to a riser past the row's end, which put 30 to
37 fF on each delay net of the gate-order logic. Those nets had no estimate in
the schematic, and their 0.42/0.3 um stages added 0.6 to 0.8 ns, where the
schematic's margin over the pump driver was only 0.22 ns. N3 itself carried
167 fF against a 10 fF estimate.

Fix: the gate-order logic is drawn as a compact row with each riser over its
own net and the device list ordered by net. Each delay pair is now L = 0.15
and strong only on the edge that delays the boost, and the gates and drivers
are wider. Every pump net carries a wire-load estimate taken from the
extraction, coupling included, and agrees with it within 5%. The boosts now
lead the pump driver by about 0.3 ns at ss_cold.

Bus coupling into the floating top plate
----------------------------------------

With the capacitor bottom-plate buses at 1.2 um pitch, phi_pump coupled 10 to
13 fF into the drive buses while it floated, and N3 was kicked higher on the
drawn core than on the schematic. The buses are now 2.5 um apart (5 to 6 fF)
and the output columns 3 um apart.

Oxide stress on the pump driver
-------------------------------

While the top plate floats, phi_pump is kicked beyond both rails at the
switch-overs (2.36 V at ff_hot and -0.18 V on the first schematic), and the
driver's 1.8 V output pair saw up to 2.25 V. The pair is now g5v0d10v5
(54/0.5 PMOS, 14/0.5 NMOS), and the pump bench's row pump_driver_stress holds
the largest voltage across either device at every corner.

Half period at ss_cold
----------------------

The clock driver's longer half period was 10.13 ns at ss_cold, because the
1.8 V pull-up took 6.35 ns to lift phi_pump. The 54 um 5 V pull-up, turned on
softly over about 0.4 ns so that N3 is not kicked, rises in 5.26 ns and gives
a 9.15 ns half period (clock bench, ss_cold).

Clamp-gate restore after the first strokes
------------------------------------------

Once coupling was estimated, N3 peaked 0.42 V above its well at sf_cold on
the schematic. The 4 um clamp-gate restore left the gate up to 0.27 V above
ground over the first strokes from vbb = 0 V, and the kicks stacked on it.
The restore is now 8 um wide, and the worst peak is 0.384 V on the schematic
and 0.372 V on the drawn core (ff_hot, from 0 V).

False operating point of the divider in the pump bench
------------------------------------------------------

At vstart = -1.2 V the res_xhigh_po divider settled at thousands of volts in
the pump bench's operating point (fs_cold extracted, ss_cold schematic), so
vref sagged to 0.72 V and vbb went to +1 V. The bench now sets the tap and the
top of the divider with .ic.

Slow comparator on the drawn core
---------------------------------

On the first drawing the core's falling trip point read -27.5 mV against
-2.0 mV on the schematic (core bench, tt, signoff/vbb_core.toml), and in the
detector bench on the extracted core the comparator never rose on the ramp
back up. The tap followed vbb within 0.5 mV and a slow ramp read -4.9 mV, so
the divider was not the cause. Every net that joined two transistor rows ran
to a metal4 column at the far left of the detector, which gave each comparator
net 40 to 65 fF against 2 fF estimates, much of it coupling between long
parallel tracks (pleft to pright 26 fF, left to right 19 fF). The comparator
took about 135 ns longer to decide.

Fix: each comparator stage has its own row, and the nets between rows (left,
right, pleft, pright, out, out_mirror, sense, sense_b) each run on one short
metal4 line at a computed x, with doubled track spacing. The nets now carry 16
to 21 fF, the pairs couple 0.9 to 1.6 fF, and the schematic's estimates were
raised to just above the extraction. The core's trip point is -2.9, +0.2 and
+6.0 mV at tt, ss_cold and ff_hot (extracted).

Comparator sizing for offset and speed
--------------------------------------

- The offset study (each device's threshold shift applied alone at tt,
  weighted by its sigma) showed the preamp's lvt loads and cross devices set
  most of the offset, 7 mV of sigma each referred to vbb, against 4 mV for the
  input pair. Regular-Vt loads (lower mismatch coefficient) at 1.26/1, cross
  devices at a third of the load instead of three quarters, and a larger gain
  stage brought the 12-sample run at tt and 0 uA to -1.2367 V at 3 sigma
  (schematic), 36.7 mV from -1.20 V.
- Gain-stage copies at L = 0.15 against 1 um diodes gave a corner-dependent
  mirror ratio, 22 mV of hysteresis at ss_cold and a 10 mV shift at ff_hot.
  The output NMOS at L = 0.15 shifted the trip point 13 mV at ff_hot through
  channel-length modulation. Both are now L = 0.5, and the output PMOS keeps
  the gain loads' L so that the ratio holds.
- Hysteresis sources at 2.52/9 put the upper threshold at the top of the loop
  bench's ramp, and the measure failed at ff_hot. They are now 1.68/9.
- nfet_01v8_lvt has no model below W = 0.42 ("could not find a valid
  modelname"); the comparator keeps every lvt device at 0.42 um or wider.

Loop delay at the cold corners and offset at fs, 1.98 V, 85 C
-------------------------------------------------------------

The worst of eight crossing phases stayed above the 40 ns row at the cold
corners on the extracted core through three attempts (loop bench, extracted,
tt / ss_cold / ff_hot / sf_cold / fs_cold, in ns):

- cross devices at half the load, output stage doubled, hysteresis 2.52/9:
  40.0 / 45.4 / measure failed / 43.7 / 40.2
- cross devices at a third, output stage tripled, hysteresis 1.26/9:
  37.0 / 44.1 / 38.7 / 42.3 / 38.6
- gain stage eight times the diode, output stage doubled, hysteresis 1.68/9:
  37.0 / 40.6 / 37.0 / 42.4 / 37.9

t_on was 20 to 21 ns at the cold corners. With the last of these sizings the
falling trip point read 12.07 mV at fs, 1.98 V and 85 C (make crossings,
extracted), and both slow-ramp thresholds sat 16 mV high there while the tap
stayed within 1.33 mV of its ideal.

Both misses had one cause, the gain stage's lvt loads. At 4.7/0.35 they ran
within 0.1 V of their threshold, which falls to 0.04 V at fs and 85 C. Their
diode voltage there was 0.13 V, about four thermal voltages, so the
cross-coupled devices were barely saturated and their own conductance
cancelled most of the positive feedback. A DC sweep of the detector deck at
that crossing (extracted) put the gain from the tap to pleft minus pright at 5, against
20 at tt. The output copies, 9.4/0.35 lvt with drains 0.4 V apart at the
trip, then needed 31 mV between pleft and pright to balance, 6.5 mV at
the tap. The wide copies also loaded pleft and pright and slowed the loop at
every corner.

A trial on a copy of the extracted netlist with regular-Vt loads and output
copies put the lower slow-ramp threshold at -1.1991 V at that crossing, but
raised t_on to 26 to 32 ns at the five corners, so it was not taken.

Fix: the loads are 1.18/0.35 lvt with 0.59 cross devices, so they run 0.15 to
0.3 V above threshold, and the output stage is 5.9/0.35 lvt over 3.36/0.5
NMOS, five times the load. The trip point reads 2.78 mV at the crossing
(make crossings, extracted), and loop_delay is met at every corner, worst
38.1 ns at ss_cold (make check, extracted), and at every crossing, worst
38.6 ns at ss_cold with passives low. The output stage now draws about 13 uA
a side at tt, which raised the supply power at 10 uA from 116.6 to 139.6 uW
(make check, extracted) against the 150 uW row.

Request with ibias open
-----------------------

With ibias left open, the mirror diode settled at 1.08 V at ss_cold, the tail
kept a subthreshold current, and pump_req followed vbb. A 4/4 copy of the
mirror unit now drives a long diode-connected NMOS (0.42/20), and its output
(bias_ok) is a third input of the park gate. With no bias current bias_ok sits
near 0.2 V, the detector parks and the request stays low at every corner
(failsafe bench). A res_xhigh_po pull-down on bias_ok was tried first, and the
park bench stopped with an overflow ("1.2e+189") at ss_cold and ff_hot, since
the voltage-dependent resistor fed by a current source overflows in the first
Newton step.

False operating point of the divider in the other benches
---------------------------------------------------------

The same res_xhigh_po fault as in the pump bench stopped the detector bench at
fs_high_cold (overflow in the resistor's expression) and left the loop bench
at ss_high_hot and ss_low_hot with vref at 2.06 V and no request (make
crossings, extracted). In the sign-off run the unregulated bench overflowed at
ff_hot, 85 C and 1.62 V. The detector, loop, regulation, startup and
unregulated benches now guide the tap and the top of the divider with
.nodeset. Inside vbb_generator the extracted core's nets are flat
(x_detector_tap), so the whole-generator benches give the dotted and the flat
names, and ngspice ignores the pair that does not exist. The startup bench's
first nodeset had only the dotted names and was ignored on the extracted core.

Resistor heads missing from the noise bench's sums
--------------------------------------------------

After the noise bench's copy of the divider was split into sixteen units, the
sum of the kit resistor heads read ``$unit.rend1`` as one variable name, and
the stretch row noise_ripple_estimate had no value at any corner. The names
are now built with ``{$unit}``.

Model fall delay taken from a ramp
----------------------------------

The first fit of the model took t_off from the loop bench, 19.4 ns on the
0.25 mV/ns ramp at tt. After a stroke the well sits about 4 to 7 mV below V_L
within a few nanoseconds, so the comparator falls faster than on the ramp,
and the model gave two strokes per burst at 0 uA (29.3 mV ripple) where the
transistors give one (17.0 mV), and 34.4 mV at 20 uA against 26.9 mV (28%,
over the 25% row). A single step delay (9.0 ns, 17 mV overdrive) gave one
stroke at 10 uA where the transistors give two. The detector bench then added
a 10 mV step, and the model took the fall delay as t_off_floor +
off_product/overdrive through the two steps, with the overdrive that each
stroke left below V_L. The 20 uA ripple then read 28.1 mV (4.4%) at tt.

At 10 uA and tt the fitted fall delay still ended near a clock edge, and the
model gave 1.26 strokes per burst where the transistors give two. With the
clocked detector no delay is fitted. The model samples vbb at the latch's own
instant after each rising edge (detector bench, sample_ns), and the stroke
follows at the next edge (loop bench, stroke_ns).

Stroke charge at one well voltage
---------------------------------

The pump bench from vbb = -1.20 V measures its strokes at about -1.27 V,
where q is 1.04 pC, but a stroke in regulation moves 1.24 to 1.29 pC (charge
balance of the 0 uA and 20 uA regulation records at tt, extracted core). The charge falls
steeply as the well nears the unregulated limit, so the model takes q(vbb) as
a line through the strokes from vbb = 0 V and -1.20 V, each at the mean well
voltage of its strokes (the pump bench now prints stroke_v).

Model bench on the flat core
----------------------------

The model bench's first run stopped on the pump deck's .ic, since the dotted
inner names (xcore.x_detector.tap) do not exist in the extracted core, whose
nets are flat. signoff renames them in the decks that it runs itself, and the
model bench now does the same when the netlist holds flat names.

Model bench without a limit cycle
---------------------------------

With the clamp-gate capacitors swapped (the third planted fault), the
transistors at sf_cold pumped on every edge at 20 uA, the regulation record
held no whole limit cycle, and the model bench stopped before printing the
model's own figures. The model's figures now print first, and a regulation
record that cannot be measured leaves only the agreement figures out, so
model_ripple_error fails at that corner for want of a figure.

Hysteresis source of one 20 um device
-------------------------------------

The clocked detector's hysteresis source was first one 0.42/20 PMOS from
bias_p. At the ss corners ngspice stopped at the operating point with the
BSIM4 fatal "Pclm not positive" for that device, so no run gave a value.
Fix: three 0.42/18 devices in series, each within the model's range, for the
same small current.

Regular-Vt latch inputs at ss_cold
----------------------------------

With regular-Vt input devices (1/0.35) the clocked latch gave no decision at
ss_cold in the detector bench (schematic): set and clear stayed near ground
through the whole evaluation half period and pump_req never rose. The input
pair sits in series with the clock switch and the cross pair from 1.62 V, with
its gates at the preamplifier's output level, and at -40 C the regular
threshold leaves it too little overdrive. Fix: low-Vt input devices of the
same size.

Latch decision lost to the time step
------------------------------------

The detector bench first ran with ngspice's default truncation-error control
and a 0.5 ns print step, and the latch's decision was lost: the latch decides
on a few mV, and the time step grew past its start of regeneration (detector
bench, schematic). Fix: ``.option trtol=1`` in every bench where the detector
decides, which holds the step to the latch's own time constant.

Held decision cleared at time zero
----------------------------------

The detector bench forces the held decision high with ``.ic`` for its
near-balance hold. With the bench clock starting low, the latch evaluated from
time zero with the tap still settling from the operating point, cleared the
held decision within 0.35 ns at ff_hot and sf_cold, and the fine search for the
falling trip point found no fall (detector bench, schematic). Fix: the bench
clock starts high, so that the latch starts in reset, as after any rising
edge.

Near-balance hold after a step
------------------------------

A first near-balance run stepped vbb by 20 mV to the trip point. The divider's
resistors settle that step with a slow tail, which moved the tap by more than
the 20 uV that the hold allows over its 50 periods (detector bench, schematic,
tt). Fix: the hold runs with vbb held at its level from the operating point
on, so that the divider has nothing to settle, and the bench prints the tap's
drift at the sampling edges (at most 0.6 uV over the corners).

Clocked latch kicking the preamplifier
--------------------------------------

With the cross pair at the loads' 0.84 um and 18 fF of wire estimate on left and
right, the loop bench read a loop delay of 41.7 ns at sf_cold (schematic). With
the cross pair at 0.42 um the loop bench at ff_hot, run with 0.1 ns steps, read
43.9 ns (schematic). The records show why: each clock edge kicks left and right
through the latch inputs' gates, up by about 70 mV as the latch tail rises and
down by about 140 mV as it falls at ff_hot, and the 1 uA preamplifier spends most
of the half period recovering, so the sample lags the tap by about 15 ns. Fix: a
low-Vt copy of each latch input with source and drain on clk (Mkick_left,
Mkick_right), which takes the channel charge back as clk moves the other way,
the cross pair at 0.63 um and 8 fF of wire estimate. The loop bench then read
36.8 ns at ff_hot and 38.5 ns at sf_cold (schematic, 0.1 ns steps). A 2 uA tail
read 32.8 ns at ff_hot and was not taken, for the detector's power.

Latch decisions with 0.5 ns steps
---------------------------------

The loop bench at ff_hot with 0.5 ns steps gave request delays of 6 to 51 ns over
the eight phases, where a sampled decision can only give a sawtooth one period
wide. The same deck with steps of at most 0.1 ns gave 16 to 34 ns, in order of
phase. The slow triangle's thresholds moved by up to 2 mV between the two step
sizes. Fix: the loop bench's two runs and the detector bench's ramps take steps
of at most 0.1 ns. The regulation bench keeps its 1 ns step: at tt and 20 uA it
read 112.6 uW and two strokes a burst with 1 ns steps and 112.5 uW and two
strokes with 0.1 ns (schematic).

Drawn latch deciding one way
----------------------------

The first drawing of the clocked detector put 25.3 fF of wiring on set and
22.2 fF on clear, from the set-reset latch's gates at the far end of the logic
row. The latch decided set at every sample, whatever the tap, and the core bench
found no trip point (signoff extract and signoff run signoff/vbb_core.toml). The
latch's outputs are minimum devices loaded by wiring, so it decides on a few
percent of difference in their capacitance. Fix: the latch and the set-reset
latch stand mirrored at the left ends of their rows, and the links of set and
clear run on below the rows by 24 and 12 um of metal4. The lengths were chosen
by the core bench's trip error at tt, ss_cold and ff_hot, not by the extracted
totals (17.3 fF on set and 19.5 fF on clear), since the clock's couplings into
the two sides also differ (1.16 fF to set, 0.51 fF to clear). The core bench then read trip
errors of +0.6 mV at tt, -3.9 mV at ss_cold and +1.5 mV at ff_hot (extracted).
Without the stubs the mirrored rows read -7.1 mV at tt and -13.0 mV at ss_cold,
and ff_hot found no trip point.

Layout script that did not end
------------------------------

After the latch rows were added, Magic ran for more than ten minutes without
writing the core. A riser or link placed exactly 1.2 um from another compared as
closer than 1.2 um in floating point, was moved by 1.2 um onto the same spot, and
the spacing loop never ended. Fix: the comparison allows 1e-6 um.

Clocked detector on the extracted core
--------------------------------------

The drawn detector misses what its schematic meets. On the extracted core
(signoff sim signoff/bias_pump.toml detector and loop, five corners) left and
right carry 22 fF of wiring against the 8 fF estimate, the clk net 26 fF against
4 fF, and set and clear 17 to 19 fF. The hysteresis grew from 8 to 11 mV to 13
to 19 mV, the loop delay to 45 to 58 ns, and the detector's supply with the
charge into its clk pin to 12.8 uW at ss_cold, 5.3 uW of it at the clk pin. A
further drawing, not kept, gave the latch minimum inverters on set and clear
(with a NAND set-reset latch behind them) and moved the clk port onto the
latch's own link, which cut the clk wiring to 12 to 14 fF; there the clock
edge kicked left by 117 mV and right by 94 mV through their couplings to clear
and clk (2.1 and 1.1 fF on left against 0.6 and 0.4 fF on right), which took
away a 26 mV lead of the preamplifier at the sampling edge, and the latch
decided set at every sample at tt, ss_cold and ff_hot, with or without up to
40 um of balancing metal on set. What holds the detector is the layout of the
latch and the preamplifier's outputs: it needs a hand-drawn, mirrored latch
cell whose clocked and output wires do not run beside left and right.

Source stepping at the divider's operating point
------------------------------------------------

To mend the mismatch runs whose operating point overflowed under dynamic gmin
stepping, ``.option gminsteps=0`` went into every bench that meets the
divider's operating point. In the sign-off run the regulation, unregulated,
park and loop benches then found their operating points only through ngspice's
transient fallback, and the power bench started its
10 uA record with vbb at +0.6 V (make power, tt). The option was taken out
again; the failed mismatch runs stay listed. The failsafe bench printed the
same overflow at sf_cold and fs_cold with dynamic gmin stepping as with source
stepping, which failed its runs there. In the sign-off run after the latch was
widened its runs gave values at every corner; why the overflow went away was
not looked into.

Latch output beside the preamplifier's output
---------------------------------------------

On the extracted core the metal4 link of clear ran 1.2 um from that of right
for 19 um and put 2.01 fF on right, against 0.52 fF on left. Each decision to
clear kicked right at the sampling edge and back at the reset edge, and the
1 uA preamplifier had not lost the kick by the next sample, so each decision
leaned on the last one: the hysteresis read 24 to 29 mV at tt and ff_hot
against 9 to 12 mV on the schematic (detector bench, extracted). Fix: the links
of left and right keep three pitches (3.6 um) from every other link. Clear then
couples 0.95 fF into right and 0.80 fF into left, and the detector bench read a
hysteresis of 8.5, 19.8, 9.3, 13.4 and 11.0 mV at tt, ss_cold, ff_hot, sf_cold
and fs_cold, the loop bench a loop delay of 36.8, 46.7 and 45.3 ns at tt,
ss_cold and sf_cold (42.7, 55.7 and 53.5 ns before), and the regulation bench a
ripple of 34.0 mV at ff_hot and 20 uA (60.3 mV before; signoff sim on the
extracted core). The move changed the latch's balance, and the set stub was
chosen again by the core bench's trip error at tt, ss_cold and ff_hot: 20 um
read -0.2, -5.9 and +1.5 mV, 21 um +1.4, -5.5 and +3.9 mV, 22 um +2.6, -5.1 and
+5.5 mV, 24 um +4.2, -4.7 and +7.9 mV, and 36 um, or no stub on clear, found no
trip point at any of the three (signoff run signoff/vbb_core.toml). 21 um was
kept until the latch was widened (below). Two further changes were drawn and not
kept: one more pitch on each side
of the metal3 tracks of left and right in every row cut the coupling of
int_clear into left from 0.87 to 0.50 fF, but the core bench then found no trip
point at ff_hot and read +5.8 mV at tt; the clk column placed next to the rows
cut the clk net from 25.7 to 24.1 fF of wiring but coupled it 2.4 fF into set,
and was not simulated.

Trip point from rest
--------------------

With the latch drawn, the detector bench's fine search, a slow ramp from 1.2 mV
above the triangle's falling trip point, found no fall at four corners, and the
error that followed voided the whole run. The held request had fallen before the
ramp began: from the operating point, with no decisions behind it, the latch's
balance lies 5.4 to 9.0 mV above the triangle's falling trip point (extracted,
five corners). Two searches were tried first. Three ramps moved up or down by
3 mV found no fall at any corner; ten periods 15 mV above the ramp's start, so
that the latch had decided to pump as it does when vbb comes down from above,
let the divider's slow tail move the tap by 110 to 140 uV over the hold, and the
held decision fell at every corner. Fix: the level is found as the hold runs,
with vbb held from the operating point, by a bisection of thirteen short runs
over 16 mV to within 2 uV. The held decision then stayed high at all five
corners, with the tap drifting 11 to 28 uV over the 50 periods (detector bench,
extracted).

Latch unresolved in its period
------------------------------

In the hold near balance at ss_cold, the latch did not reach 90% of the supply
between set and clear within one period of a sampling edge, and the measure of
that period found the next period's decision, 50 ns later (detector bench,
extracted). Fix: each period's measure ends a period after its sampling edge,
and a latch not resolved by then counts as a whole period: settle_ns reads
30.0 ns at ss_cold, against 19 ns (row detector_settle, missed).

No-load record too short
------------------------

At no load the regulation bench's 12 us record held two bursts at tt on the
extracted core, at 3.13 and 8.63 us, fewer than the three that one whole cycle
after the skipped first burst needs, and gave no value. Fix: at no load vbb
starts above the rising trip point, so that the first burst comes at once, and
the record ends 100 ns after the fourth rising edge of pump_req after the first
200 ns, which leaves three whole cycles after the skipped first burst, or at
30 us. The edges are counted by XSPICE digital parts (a bridge and three toggle
flip-flops, held in reset for the first 200 ns). Two counters before it failed.
The first integrated the rising part of the time derivative of a smooth step of
the request; it counted 2.06 for a request high at the start and 0.375 for a
1 ns edge (a test deck), and ended a record after two bursts. The second
counted from 1 ns, with a request already high then taken as an edge, and
counted two edges where the first burst had one: its records at tt (standby
bench) and at sf_cold (regulation bench, sign-off run) ended after two bursts
(extracted). For a while the record ended after one whole cycle, to save CI
time; that shortened what limit_cycle sees at no load against the 12 us record
it replaced, and it was taken back to three cycles. In the run at no load after
that (signoff sim, regulation and standby benches, 42 runs, extracted) 41 records
held three whole cycles, and one mismatch sample at ss_cold held two: its
request rose once more than its bursts began, which was not traced.

Main command judging the no-load row
------------------------------------

make sim runs the regulation bench at 10 uA, and signoff sim's --at sets the load
for every row of the bench, so the no-load supply row was judged on the 10 uA
run (75.0 uW against 20 uW) and make sim exited 1. Fix: the no-load supply row
takes its figure from the standby bench, the regulation deck run for that row
alone at no load.

Request missing the clock edge at the cold corners
--------------------------------------------------

With the links spaced, the loop bench still read 46.7 ns at ss_cold and 45.3 ns
at sf_cold. The clock driver's gate latch closes at the rising edge, 10 ns after
the detector's sampling edge, and at ss_cold pump_req rose 9.9 to 11.3 ns after
the sampling edge over the eight phases, so most ramps waited a further period
(loop bench, extracted). On a slow ramp at ss_cold the decision took 7.3 ns from
the sampling edge to set, 2.3 ns from set to hold_b and 1.1 ns from hold_b to
pump_req (detector deck, extracted). Fix: the latch's tail and both cross pairs,
and the two pull-downs of the set-reset latch that set and clear drive, go from
0.42 to 0.84 um. With those widths edited into the extracted netlist the request
came 7.5 to 9.4 ns after the sampling edge at ss_cold, and the redrawn core read
a loop delay of 33.5 to 38.7 ns over the five corners (loop bench, extracted).
The set stub was chosen again: 21 um read -9.4, -6.3 and -8.5 mV at tt, ss_cold
and ff_hot, 26 um -5.4, -5.1 and -2.9 mV, 29 um -3.0, -4.3 and +0.7 mV, and
31 um, kept, -1.4, -3.1 and +2.7 mV (core bench). The detector's supply at tt
rose from 17.5 to 18.5 uW (detector bench, extracted).

Latch drawn in the detector's rows
----------------------------------

Drawn in the detector's transistor rows, each device of the latch and its
set-reset latch stood in its own guard ring, and every net rose to metal3
tracks and ran along metal4 links. That put 26 fF of wiring on clk, 18 to
22 fF on set and clear, 9 to 12 fF on the inner nodes and 18 to 25 fF on hold
and hold_b (signoff extract). The detector drew 18.5 uW at tt against its 8 uW
row, and near balance at sf_cold its decision settled 19.7 ns after the rising
edge against 19 ns (detector bench, sign-off run, extracted). Fix: the latch and
the set-reset latch form one compact block, mirrored about its centre line.
Each row is a few shared-diffusion chains, sources and drains rise on local
interconnect to metal1 tracks, gates drop to metal1 tracks, metal2 risers join
a net's tracks, and mirrored nets share a track level. The clk port rises on
its own metal4 line from its pin to the block. The wiring fell to 13.6 fF on
clk, 6.1 and 6.3 fF on set and clear, 4.4 fF on each inner node, 8.3 fF on
hold and 18.0 fF on hold_b, which runs on to the request gate (signoff
extract). In the sign-off run the detector then drew 13.3 uW at tt, 5.4 uW of
it at the clk pin, and settled within 11.1 to 15.5 ns (detector bench,
extracted).

Drawing the block took four mends. With the tail in the row of the cross
pair's gates, whose tracks cross, clk coupled 1.07 fF into set and 0.82 fF
into clear; the tail has a row of its own (0.99 and 0.97 fF). The clk line
first rose at the x of the hold_b link and shorted the two (LVS); the links
now keep clear of it. The exits of hold and hold_b shared a metal3 level, so
the hold_b line crossed the landing of hold (LVS); hold leaves on a level of
its own. With the latch rows gone the detector's top row came down onto the
level shifter's metal3 tracks (DRC); it stands above them.

Power cuts on the latch block
-----------------------------

Four changes to the drawn block cut the detector's supply and were not kept
(signoff sim, extracted core). Cross pairs and set-reset pull-downs at
0.42 um gave 12.71 uW at tt, against 13.26 uW, but held near balance at
ss_cold a decision was still unresolved a period later (settle 30.0 ns against
19 ns). The same without the kick copies gave 12.00 uW at tt and 19.88 uW at
no load (standby bench), but the core's falling trip point at ff_hot moved to
+11.5 mV (core bench, against 10 mV) and the loop delay at ff_hot read
40.43 ns (against 40 ns). With the kick copies kept, the inner-node resets
left out and the set-reset pull-downs at 0.42 um, the detector drew 11.84 uW
at tt and the generator 20.99 uW at no load, but the held inner nodes carried
each decision into the next: the hysteresis rose from 5.0 to 11.3 mV at tt and
the loop delay read 40.18 ns at sf_cold. The same with the pull-downs at
0.84 um drew 12.19 uW and 21.15 uW and read 40.23 ns at sf_cold.

Model's burst at ff_hot and 20 uA
---------------------------------

To save the model bench a 3.2 us detector run, the divider current was first
read with vbb held at -1.20 V. It read 0.065 to 0.075% lower than over the
triangle at tt, ss_cold and ff_hot (1.17559 against 1.17635 uA at ff_hot), and
the model fitted to the ff_hot blocks then gave 1.09 strokes a burst and
32.2 mV of ripple at 20 uA, against one stroke and 24.8 mV (extracted core). The
model turns to the second stroke between 1.1759 and 1.1756 uA, 0.04 to 0.06%
below the current that it takes, so model_ripple_error_corners at ff_hot rests
on that margin. Fix: vbb is held at the triangle's mean, -1.20129 V, where the
current reads 0.011 to 0.022% lower and the model keeps one stroke.

Shorter loop bench records
--------------------------

The loop bench spends about 330 s a corner. Its records were shortened in four
ways to save CI time, and each moved one sampled decision into another clock
period at one of tt, ss_cold and ff_hot, against the current deck (loop bench,
extracted):

- The slow triangle from -1.179 to -1.221 V at the same slope, and the fast
  pairs turned at -1.225 V with holds of 20 and 2.5 ns: lower_v read -1.20474
  against -1.20403 V at ss_cold, and the hysteresis 10.94 against 10.24 mV.
  At tt and ff_hot the thresholds and the four delays agreed to 3 uV and 3 ps.
- The triangle whole, stopped at 3100 ns, with the same pairs: upper_v read
  -1.19859 against -1.19785 V at ff_hot, and the loop delay 40.90 against
  37.94 ns.
- The pairs alone turned at -1.225 V with a 20 ns hold: the fall at the seventh
  phase came 17.0 against 33.3 ns after its crossing at ss_cold.
- The pairs alone 2.5 ns apart at the top, 522.5 ns in all: tt and ss_cold
  agreed to 0.23 ns, but at ff_hot the fall at the third phase came 12.4 against
  31.9 ns after its crossing, and t_off_ns read 29.43 against 31.90 ns.

Steps of at most 0.2 ns instead of 0.1 ns moved upper_v by 0.75 mV and the loop
delay by 2.96 ns at ff_hot. The figures are taken where a crossing falls just
after a sampling edge, the threshold on the triangle and the worst of the eight
phases on the pairs, so a change in the run's time points can move that
crossing across the edge. The corners of the pairs' source set time points in
the first run too, where the source is held at zero: the triangle stopped at
3100 ns with the pairs as they were printed every figure to the last digit at
all three corners. Fix: the first run stops at 3100 ns, and the ramps and steps
are kept.

Cheaper settings for the regulation bench
-----------------------------------------

Three settings were tried on the regulation deck to save CI time (extracted
core, against the current deck). ngspice's KLU solver kept every figure within
0.01% at no load at tt and ff_hot and at 25 uA at ss_cold and ff_hot, but at
20 uA and tt it gave 1.57 strokes a burst against 1.77, a cycle of 95.7 against
107.7 ns and a spur of -50.3 against -47.0 dBV, and at no load and ss_cold one
burst came a period later. At 25 uA and tt it changed the first and last bursts
and moved vbb_mean by 0.29 mV. KLU with device bypass gave a burst of two
strokes where the deck gives three at no load and ss_cold, and a cycle of 2.83
against 3.18 us. A trtol of 3 or 7 took the same 32,922 time points as 1 at no
load and tt, so it saves nothing, while 0.1 took twice as many on a 1 us record.
The deck keeps the default solver. Under load the limit cycle takes bursts of
one or two strokes, and a change of rounding alone can move which it takes.

Operating-point overflow in the loop and regulation benches
-----------------------------------------------------------

With the latch drawn as one block, the loop bench at tt failed in the sign-off
run: ngspice's first Newton attempt at the operating point overflowed in a
res_xhigh_po expression ("out of range for ^"), and a log with an error fails
the run, which took the model bench's fit at tt with it. Dynamic gmin stepping
then found the operating point and the record ran to its end. The regulation
bench met the same overflow in one mismatch sample at tt and no load. Fix: both
benches set ``.option noopiter``, which goes to gmin stepping at once. The loop
bench at tt then printed the same thresholds, delays and hysteresis as the
failed run, to the last digit, and the regulation bench gave that sample a
value, with the mean vbb of the other eleven samples and the nominal run within
0.4 mV of the runs without the option (signoff sim, extracted).

Mean vbb with mismatch after the latch block
--------------------------------------------

In the first sign-off run with the latch block, the 12-sample mismatch row
read -1.2858 V at ff_hot and -1.2806 V at tt at 3 sigma, both at no load,
against -1.28 V. The twelve samples' sigma at ff_hot was 25 mV, against 24 mV
with the latch drawn in rows, and the mean had moved down. The block's trip
point at ff_hot sat 3.2 mV below that of the latch drawn in rows, whose set
stub had put it at +2.7 mV, and its hysteresis at tt and ff_hot read 5 to 6 mV
against 8 to 9 mV (detector bench), so at no load the nominal mean read
-1.2097 V at ff_hot and -1.2065 V at tt. A 3 um metal2 stub below the riser of
set moved the core's trip point by +3.6, +2.0 and +7.6 mV at tt, ss_cold and
ff_hot (core bench; 2.5 um on set read +1.5, -2.6 and +5.9 mV, 4 um +4.2, -1.8
and +9.5 mV, and 4 um on clear -7.4, -6.2 and -8.5 mV), and the row read
-1.2779 V at ff_hot and -1.2759 V at tt (signoff sim, 12 samples). The next
sign-off run, though, read a loop delay of 40.12 ns at sf_cold, as the heavier
set decided later. Fix: no stub, and the hysteresis source is three 0.42/12
devices in place of 0.42/18, for 1.5 times the current. The detector bench
then read 10.3 and 9.1 mV of hysteresis at tt and ff_hot, the regulation bench
3-sigma bands of -1.2683 to -1.1585 V at ff_hot and -1.2666 to -1.1626 V at tt
at no load, with a sigma of 17 to 18 mV, and the loop bench 37.1 ns at sf_cold
(signoff sim, extracted). Why the samples' spread fell with the larger
hysteresis was not looked into.

Model agreement with the latch block
------------------------------------

With the latch drawn as one block, the model bench read ripple errors of 33.9%
at 20 uA and 34.7% at 10 uA at tt (extracted core), against 0.85% and 2.0%
with the latch drawn in rows. The transistors took 1.77 strokes a burst at
20 uA and 1.38 at 10 uA where the model took one. The model samples vbb against
the slow triangle's thresholds, whose hysteresis read 3.6 mV at tt (loop
bench), and after a stroke the transistors' latch keeps the request one sample
longer than those thresholds allow. With the 3 um stub on set the errors read
32.7% and 40.6% at tt. With the hysteresis source at 0.42/12 they read 15.9%
and 38.9% at tt (transistors 2.3 and 2 strokes, model 1.91 and 1) and 30.4% and
38.4% at ff_hot (signoff sim, extracted), and in the sign-off run 17.8% and
35.1% at tt and 30.4% and 38.4% at ff_hot. The model has no term for the
preamplifier's response to a stroke's step and has not been refitted, so
model_ripple_error_10u and model_ripple_error_corners stay pending.

Pump pair and capacitor sizes against N3 at the cold start
----------------------------------------------------------

Three ways to cut the per-stroke charge further moved N3 past its design
target of 0.40 V above the clamp's well, or gained too little. Each ran on the
pump bench at the five corners, on the schematic leaves with attempt 1's
sizes (see the sweep notes, "Attempts on the stretch").

- A narrower phi_pump pull-up (W = 44 or 48 in place of 54) saved 1.2% of the
  vcc charge per stroke at tt, but N3 rose to 0.53 and 0.48 V above the well
  at ss_cold from vbb = 0 V (0.43 V with W = 54). The slower rise is still
  under way when the clamp's gate is released.
- Cp at 45 x 45 um (4.05 pF) cut the vcc charge per pumped charge at tt from
  2.65 to 2.39, but N3 read 0.59 V above the well at sf_cold from 0 V, and the
  stroke at ff_hot grew to 2.25 pC, which would take the ripple and the limit
  cycle at ff_hot close to 60 mV.
- The complement capacitors at 5 x 5 um in place of 7 x 7 saved 16 fC of the
  vcc charge per stroke at tt (0.4%), and the clamp's gate reached only
  -1.39 V at sf_cold against -1.48 V, as the restores' gates swing less.

Fix: none of the three was kept. The pull-up stays at W = 54, Cp at 40 x 40 um
and the complement capacitors at 7 x 7 um.

Timer pull-downs gated from above on every timer
------------------------------------------------

In the clock driver the four timers discharge through a long-L NMOS. Moving
the minimum-length switch above the long device, with the long device's gate
tied to vcc, saved 50 fC per stroke period on the clock bench at tt, but the
pump pair's gate delays fell to 0.56 to 0.67 ns and the kick on phi_pump grew,
so N3 went 0.197 V below vbb against 0.129 V at tt (pump bench, extracted core,
vbb = -1.2 V).
Half-size timer capacitors with longer devices left 0.09 ns of margin on the
dead time or lost the delay's dependence on L. Fix: the switch sits above the
long device on the clamp and pass timers only, and below it on the pull-up
and pull-down timers, with those two timers' capacitors narrowed (1.6 to 1.35
and 1.5 to 1.3 um). The dead time reads 0.71 ns at ff_hot and the half period
9.09 ns at ss_cold (clock bench, signoff sim).

Model agreement with the larger pump capacitor
----------------------------------------------

With Cp at 40 x 40 um the sign-off run read a ripple error of 38.4% at tt and
20 uA (model bench, extracted core), over the 25% of the locked row, and 41.6%
at 10 uA. Each stroke now takes vbb well below V_L, so the model, whose sample
saw the whole stroke, stopped after one stroke, while the transistors took
two. Cause: the latch reads the 1 uA preamplifier, whose outputs need several
nanoseconds to cross after a stroke's step, and the model had no term for
that. Fix: the model samples vbb as it was t_react before the sample, and the
detector bench measures t_react as the time from a 20 mV step down across the
lower threshold to the preamplifier's outputs crossing. With the step at 5.4 ns
after a sampling edge, so that the next rising edge kicked the outputs during
the response, t_react read 7.2 to 10.0 ns and the model took a third stroke at
tt (25.6%, model bench, signoff sim). With the step centred 3.5 ns after a
rising edge, where a stroke's transfer falls, it read 6.6 to 8.4 ns, and the
ripple error was 3.4 to 18.1% at 20 uA and 2.3 to 14.7% at 10 uA over the five
corners (model bench, signoff sim, extracted core, 1.41 um divider units).

Divider at half the current
---------------------------

The divider's 1 uA flows from vref into the well and must be pumped back at
every load, about 3.8 uW at the overhead of the second attempt on the stretch.
Its units were narrowed from 1.41 to 0.69 um at the same length (2.4 Mohm a
half), which halved the current. The sign-off run on the redrawn core read
19.61 uW at no load (row supply_power_no_load met), but loop_delay read
40.78 ns at ff_hot against its 40 ns (37.5 ns in the sign-off run before
the stroke changes), the falling trip point
moved by -1.1 to -2.4 mV over the corners (core bench -4.1, -7.8 and -4.9 mV at
tt, ss_cold and ff_hot), and the model bench stopped at sf_cold, where the
preamplifier's response (10.15 ns) exceeded the sample time that the model
then allowed. Every 0 uA regulation run took about twice as long, because the
no-load limit cycle doubles, and the spec step took 2,107 s against 1,676 s.
Why the higher tap resistance slows the loop at ff_hot was not looked into.
Fix: the units stay at 1.41 um. The model now takes a preamplifier response up
to a whole period.
