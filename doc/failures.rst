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
