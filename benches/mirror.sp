Bias mirror: comparator tail current from the 1 uA bench sink

* SUPPLIES AND INPUTS
vcc vcc 0 {vdd}
vpd_in pd_in 0 0
xpd_buf pd_in 0 0 vcc vcc pd sky130_fd_sc_hd__buf_1

* BIAS
isink_ref vcc sink_gate 1u
xsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink ibias sink_gate 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror vcc 0 ibias pd bias_p bias_mirror

* TAIL COPY
* Three copies of the unit feed two copies of the comparator inputs with their gates at
* ground, so the tail sits at its own working voltage at every corner.
xtail1 tail bias_p vcc vcc sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2 tail bias_p vcc vcc sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin1 drain 0 tail tail sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin2 drain 0 tail tail sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vmeter drain 0 0

.control
save v(tail) v(bias_p) i(vmeter)
tran 1n 200n
meas tran tail_current avg i(vmeter) from=150n to=200n
meas tran tail_v avg v(tail) from=150n to=200n
let tail_ua = tail_current*1e6
print tail_ua tail_v
.endc
.end
