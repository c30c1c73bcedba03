Level detector noise: divider and comparator input stage at the trip point

.options sparse
.param rbody=1.2meg vtrip=-1.2

* SUPPLIES AND INPUTS
vcc vcc 0 {vdd}
vref_src vref_src 0 1.2
rref vref_src vref 1k
vpd_in pd_in 0 0
xpd_buf pd_in 0 0 vcc vcc pd sky130_fd_sc_hd__buf_1
vbb_src vbb 0 dc {vtrip} ac 1

* BIAS
isink_ref vcc sink_gate 1u
xsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink ibias sink_gate 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror vcc 0 ibias pd bias_p bias_mirror

* DIVIDER, AS IN THE LEVEL DETECTOR
XMdivider_switch divider_top vbb vref vcc sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRupper_1 upper_1 divider_top vbb sky130_fd_pr__res_xhigh_po W=1.41 L=101.535 mult=1 m=1
XRupper_2 upper_2 upper_1 vbb sky130_fd_pr__res_xhigh_po W=1.41 L=101.535 mult=1 m=1
XRupper_3 upper_3 upper_2 vbb sky130_fd_pr__res_xhigh_po W=1.41 L=101.535 mult=1 m=1
XRupper_4 upper_4 upper_3 vbb sky130_fd_pr__res_xhigh_po W=1.41 L=101.535 mult=1 m=1
XRupper_5 upper_5 upper_4 vbb sky130_fd_pr__res_xhigh_po W=1.41 L=101.535 mult=1 m=1
XRupper_6 upper_6 upper_5 vbb sky130_fd_pr__res_xhigh_po W=1.41 L=101.535 mult=1 m=1
XRupper_7 upper_7 upper_6 vbb sky130_fd_pr__res_xhigh_po W=1.41 L=101.535 mult=1 m=1
XRupper_8 tap upper_7 vbb sky130_fd_pr__res_xhigh_po W=1.41 L=101.535 mult=1 m=1
XRlower_1 lower_1 tap vbb sky130_fd_pr__res_xhigh_po W=1.41 L=101.535 mult=1 m=1
XRlower_2 lower_2 lower_1 vbb sky130_fd_pr__res_xhigh_po W=1.41 L=101.535 mult=1 m=1
XRlower_3 lower_3 lower_2 vbb sky130_fd_pr__res_xhigh_po W=1.41 L=101.535 mult=1 m=1
XRlower_4 lower_4 lower_3 vbb sky130_fd_pr__res_xhigh_po W=1.41 L=101.535 mult=1 m=1
XRlower_5 lower_5 lower_4 vbb sky130_fd_pr__res_xhigh_po W=1.41 L=101.535 mult=1 m=1
XRlower_6 lower_6 lower_5 vbb sky130_fd_pr__res_xhigh_po W=1.41 L=101.535 mult=1 m=1
XRlower_7 lower_7 lower_6 vbb sky130_fd_pr__res_xhigh_po W=1.41 L=101.535 mult=1 m=1
XRlower_8 vbb lower_7 vbb sky130_fd_pr__res_xhigh_po W=1.41 L=101.535 mult=1 m=1
XCupper tap divider_top sky130_fd_pr__cap_mim_m3_1 W=36 L=36 MF=1 m=1
XClower tap vbb sky130_fd_pr__cap_mim_m3_1 W=36.5 L=36.5 MF=1 m=1
ctap_wire tap 0 5f

* The body of res_xhigh_po is a voltage-dependent expression and is silent in .noise, so
* its thermal noise is added here. Each linear resistor is cancelled by a noiseless
* negative conductance, which leaves the operating point and the impedances unchanged.
rnoise_upper divider_top tap {rbody}
gcancel_upper divider_top tap divider_top tap {-1/rbody}
rnoise_lower tap vbb {rbody}
gcancel_lower tap vbb tap vbb {-1/rbody}

* COMPARATOR PREAMPLIFIER, AS IN THE LEVEL DETECTOR
* The latch's input pair and its kick copies stay for their gate load on left and right,
* as while the latch evaluates (clk low): the inputs' source and drain at vcc, the copies'
* at ground. The latch's own noise reaches left and right only through the overlap.
XMtail_1 tail bias_p vcc vcc sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMin_tap left tap tail tail sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMin_ref right 0 tail tail sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMload_left left left 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMload_right right right 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMcross_left left right 0 0 sky130_fd_pr__nfet_01v8 L=1 W=0.63 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XMcross_right right left 0 0 sky130_fd_pr__nfet_01v8 L=1 W=0.63 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XMlatch_in_set vcc left vcc vcc sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlatch_in_clear vcc right vcc vcc sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMkick_left 0 left 0 vcc sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMkick_right 0 right 0 vcc sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cleft_wire left 0 8f
cright_wire right 0 8f

.control
* TRIP POINT AND DIVIDER RESISTANCE
op
let vtrip_new = v(vbb) - v(tap)*2
let rbody_new = (v(divider_top) - v(tap))/(-i(vref_src))
alterparam vtrip = $&vtrip_new
alterparam rbody = $&rbody_new
reset

* NOISE FROM 1 KHZ TO 25 MHZ
* The input is the vbb source, so inoise is the tap-referred noise times 2, because the
* compensated divider passes half of vbb to the tap at every frequency.
noise v(left,right) vbb_src dec 20 1k 25meg 1
setplot noise2
let noise_uv = inoise_total*1e6
let ripple_mv_est = 6*inoise_total*1000
let kit_heads = 0
foreach unit upper_1 upper_2 upper_3 upper_4 upper_5 upper_6 upper_7 upper_8 lower_1 lower_2 lower_3 lower_4 lower_5 lower_6 lower_7 lower_8
  let kit_heads = kit_heads + onoise_total_r.xr{$unit}.rend1^2 + onoise_total_r.xr{$unit}.rend2^2
end
let bodies = onoise_total_rnoise_upper^2 + onoise_total_rnoise_lower^2
let divider_share_pct = 100*(kit_heads + bodies)/onoise_total^2
let kit_heads_share_pct = 100*kit_heads/onoise_total^2
print noise_uv divider_share_pct kit_heads_share_pct ripple_mv_est
echo "ripple_mv_est is an estimate from .noise: 6 times the rms noise referred to vbb, 1 kHz to 25 MHz"
.endc
.end
