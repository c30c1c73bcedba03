v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -620 -1640 0 0 0.4 0.4 {}
T {PARK LOGIC} -20 -1640 0 0 0.4 0.4 {}
T {park is high while en is low or pd is high.} 0 -1440 0 0 0.2 0.2 {}
T {LEVEL SHIFTER, VCC TO VBB} -20 -1340 0 0 0.4 0.4 {}
T {5 V devices, since the outputs swing from vbb to vcc (up to 3.96 V).
Weak NMOS latch (0.42/4) so the PMOS wins at 1.62 V and sf_cold,
and the latch still flips with vbb at 0 V during start-up.} 0 -1140 0 0 0.2 0.2 {}
T {DIVIDER SWITCH AND PARK DEVICE} 980 -1340 0 0 0.4 0.4 {}
T {Gate at vbb while regulating gives Vsg of about 2.4 V,
so 8/0.5 stays well under 6 kohm at every corner.} 1000 -1140 0 0 0.2 0.2 {}
T {Deep n-well NMOS, body at vbb. 10/0.5 ties
100 pF back to ground within about 1 us.} 1240 -1100 0 0 0.2 0.2 {}
T {DIVIDER} -20 -1040 0 0 0.4 0.4 {}
T {Each half is eight series units of 1.41 x 101.535 um, about 1.2 Mohm
in all. Units are placed in the order drawn: upper and lower
interleaved, with a dummy at each end, all over one p-well at vbb.} -20 -840 0 0 0.2 0.2 {}
T {Clower is Cupper plus the tap's own load, so the tap follows
vbb without lag. Both are more than 10 times the
resistors' own capacitance.} 2580 -840 0 0 0.2 0.2 {}
T {bottom plate estimate} 2990 -840 0 0 0.2 0.2 {}
T {bottom plate estimate} 3210 -840 0 0 0.2 0.2 {}
T {wire load estimate} 3430 -840 0 0 0.2 0.2 {}
T {COMPARATOR} -20 -740 0 0 0.4 0.4 {}
T {Tail, two copies of the mirror unit (2 uA).} -20 -540 0 0 0.2 0.2 {}
T {Regular-Vt inputs, so the common source sits near 1 V
and the loads leave about 0.25 V across each input at ss_cold.
The n-well is tied to the common source.} 640 -540 0 0 0.2 0.2 {}
T {Preamplifier load, regular-Vt and 1 um long for matching.
The cross-coupled devices are a third of the diodes, which
raises the gain by half and keeps the pole fast enough for
the loop delay. The stage never latches.} -20 -240 0 0 0.2 0.2 {}
T {wire load estimate} 860 -240 0 0 0.2 0.2 {}
T {wire load estimate} 1080 -240 0 0 0.2 0.2 {}
T {GAIN STAGE} -20 -140 0 0 0.4 0.4 {}
T {Mgain_left and Mgain_right copy the preamplifier diodes at eight
times their W/L (about 4 uA at tt), so the wire loads charge quickly.
The low-Vt loads are narrow, so they run 0.15 to 0.3 V above a threshold
that nears zero at fs and 85 C. Wider loads would sit within 0.1 V of it
there and lose most of the stage's gain. Half-size cross-coupled devices keep
the stage fast and linear, so it leaves no latched state to recover from.} -20 60 0 0 0.2 0.2 {}
T {wire load estimate} 1300 60 0 0 0.2 0.2 {}
T {wire load estimate} 1520 60 0 0 0.2 0.2 {}
T {OUTPUT STAGE} -20 160 0 0 0.4 0.4 {}
T {Copies at five times the load size drive out both ways
with the same current, so both edges are equally fast.} -20 360 0 0 0.2 0.2 {}
T {wire load estimate} 860 360 0 0 0.2 0.2 {}
T {wire load estimate} 1520 360 0 0 0.2 0.2 {}
T {park forces pump_req low whatever the comparator holds.} -20 660 0 0 0.2 0.2 {}
T {HYSTERESIS} -20 760 0 0 0.4 0.4 {}
T {Each source is 1.68/9 against the 4/4 mirror unit (about 0.5 uA).
Mhyst_switch_left feeds pleft
while pump_req is high and Mhyst_switch_right feeds pright while
it is low, which moves each threshold by about 2 to 3 mV at vbb.
The sources are kept separate because a shared source would
let the two switches short pleft to pright while sense is at
mid-rail, and the output would then stall there.} -20 960 0 0 0.2 0.2 {}
T {WELLS} -20 1060 0 0 0.4 0.4 {}
T {p-well at vbb to deep n-well junction
estimate, about 25 x 20 um. The kit's
junction diode models leak here.} -20 1260 0 0 0.2 0.2 {}
T {deep n-well to substrate junction
estimate, about 35 x 30 um} 200 1260 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 -1580 0 0 {name=p1 lab=vcc}
C {devices/iopin.sym} -600 -1550 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -1520 0 0 {name=p3 lab=vref}
C {devices/iopin.sym} -600 -1490 0 0 {name=p4 lab=vbb}
C {devices/ipin.sym} -600 -1460 0 0 {name=p5 lab=bias_p}
C {devices/ipin.sym} -600 -1430 0 0 {name=p6 lab=en}
C {devices/ipin.sym} -600 -1400 0 0 {name=p7 lab=pd}
C {devices/opin.sym} -600 -1370 0 0 {name=p8 lab=pump_req}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1500 0 0 {name=Mpd_inv_n
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -1530 0 0 {name=l1 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} -20 -1500 0 0 {name=l2 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 -1470 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -1500 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 220 -1500 0 0 {name=Mpd_inv_p
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -1530 0 0 {name=l5 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 200 -1500 0 0 {name=l6 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 240 -1470 0 0 {name=l7 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 240 -1500 0 0 {name=l8 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/nfet_01v8.sym} 440 -1500 0 0 {name=Mpark_nand_na
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -1530 0 0 {name=l9 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 420 -1500 0 0 {name=l10 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 460 -1470 0 0 {name=l11 sig_type=std_logic lab=nand_mid}
C {devices/lab_pin.sym} 460 -1500 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 -1500 0 0 {name=Mpark_nand_nb
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -1530 0 0 {name=l13 sig_type=std_logic lab=nand_mid}
C {devices/lab_pin.sym} 640 -1500 0 0 {name=l14 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 680 -1470 0 0 {name=l15 sig_type=std_logic lab=nand_low}
C {devices/lab_pin.sym} 680 -1500 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 -1500 0 0 {name=Mpark_nand_pa
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -1530 0 0 {name=l17 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 860 -1500 0 0 {name=l18 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 900 -1470 0 0 {name=l19 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 900 -1500 0 0 {name=l20 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -1500 0 0 {name=Mpark_nand_pb
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -1530 0 0 {name=l21 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1080 -1500 0 0 {name=l22 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 1120 -1470 0 0 {name=l23 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 1120 -1500 0 0 {name=l24 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -1500 0 0 {name=Mrun_inv_n
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 -1530 0 0 {name=l25 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 1300 -1500 0 0 {name=l26 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 1340 -1470 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1340 -1500 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -1500 0 0 {name=Mrun_inv_p
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 -1530 0 0 {name=l29 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1520 -1500 0 0 {name=l30 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 1560 -1470 0 0 {name=l31 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 1560 -1500 0 0 {name=l32 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -1200 0 0 {name=Mshift_park_p
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -1230 0 0 {name=l33 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -20 -1200 0 0 {name=l34 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 20 -1170 0 0 {name=l35 sig_type=std_logic lab=park_hv}
C {devices/lab_pin.sym} 20 -1200 0 0 {name=l36 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 -1200 0 0 {name=Mshift_run_p
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -1230 0 0 {name=l37 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 200 -1200 0 0 {name=l38 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 240 -1170 0 0 {name=l39 sig_type=std_logic lab=run_hv}
C {devices/lab_pin.sym} 240 -1200 0 0 {name=l40 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 -1200 0 0 {name=Mshift_park_n
L=4
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -1230 0 0 {name=l41 sig_type=std_logic lab=park_hv}
C {devices/lab_pin.sym} 420 -1200 0 0 {name=l42 sig_type=std_logic lab=run_hv}
C {devices/lab_pin.sym} 460 -1170 0 0 {name=l43 sig_type=std_logic lab=vbb}
C {devices/lab_pin.sym} 460 -1200 0 0 {name=l44 sig_type=std_logic lab=vbb}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 -1200 0 0 {name=Mshift_run_n
L=4
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -1230 0 0 {name=l45 sig_type=std_logic lab=run_hv}
C {devices/lab_pin.sym} 640 -1200 0 0 {name=l46 sig_type=std_logic lab=park_hv}
C {devices/lab_pin.sym} 680 -1170 0 0 {name=l47 sig_type=std_logic lab=vbb}
C {devices/lab_pin.sym} 680 -1200 0 0 {name=l48 sig_type=std_logic lab=vbb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -1200 0 0 {name=Mdivider_switch
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -1230 0 0 {name=l49 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 980 -1200 0 0 {name=l50 sig_type=std_logic lab=park_hv}
C {devices/lab_pin.sym} 1020 -1170 0 0 {name=l51 sig_type=std_logic lab=divider_top}
C {devices/lab_pin.sym} 1020 -1200 0 0 {name=l52 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1220 -1200 0 0 {name=Mpark
L=0.5
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 -1230 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 -1200 0 0 {name=l54 sig_type=std_logic lab=park_hv}
C {devices/lab_pin.sym} 1240 -1170 0 0 {name=l55 sig_type=std_logic lab=vbb}
C {devices/lab_pin.sym} 1240 -1200 0 0 {name=l56 sig_type=std_logic lab=vbb}
C {sky130_fd_pr/res_xhigh_po.sym} 0 -900 0 0 {name=Rdummy_1
W=1.41
L=101.535
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -930 0 0 {name=l301 sig_type=std_logic lab=vbb}
C {devices/lab_pin.sym} 0 -870 0 0 {name=l302 sig_type=std_logic lab=vbb}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l303 sig_type=std_logic lab=vbb}
C {sky130_fd_pr/res_xhigh_po.sym} 140 -900 0 0 {name=Rupper_1
W=1.41
L=101.535
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 140 -930 0 0 {name=l304 sig_type=std_logic lab=divider_top}
C {devices/lab_pin.sym} 140 -870 0 0 {name=l305 sig_type=std_logic lab=upper_1}
C {devices/lab_pin.sym} 120 -900 0 0 {name=l306 sig_type=std_logic lab=vbb}
C {sky130_fd_pr/res_xhigh_po.sym} 280 -900 0 0 {name=Rlower_1
W=1.41
L=101.535
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 280 -930 0 0 {name=l307 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 280 -870 0 0 {name=l308 sig_type=std_logic lab=lower_1}
C {devices/lab_pin.sym} 260 -900 0 0 {name=l309 sig_type=std_logic lab=vbb}
C {sky130_fd_pr/res_xhigh_po.sym} 420 -900 0 0 {name=Rupper_2
W=1.41
L=101.535
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -930 0 0 {name=l310 sig_type=std_logic lab=upper_1}
C {devices/lab_pin.sym} 420 -870 0 0 {name=l311 sig_type=std_logic lab=upper_2}
C {devices/lab_pin.sym} 400 -900 0 0 {name=l312 sig_type=std_logic lab=vbb}
C {sky130_fd_pr/res_xhigh_po.sym} 560 -900 0 0 {name=Rlower_2
W=1.41
L=101.535
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 -930 0 0 {name=l313 sig_type=std_logic lab=lower_1}
C {devices/lab_pin.sym} 560 -870 0 0 {name=l314 sig_type=std_logic lab=lower_2}
C {devices/lab_pin.sym} 540 -900 0 0 {name=l315 sig_type=std_logic lab=vbb}
C {sky130_fd_pr/res_xhigh_po.sym} 700 -900 0 0 {name=Rupper_3
W=1.41
L=101.535
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -930 0 0 {name=l316 sig_type=std_logic lab=upper_2}
C {devices/lab_pin.sym} 700 -870 0 0 {name=l317 sig_type=std_logic lab=upper_3}
C {devices/lab_pin.sym} 680 -900 0 0 {name=l318 sig_type=std_logic lab=vbb}
C {sky130_fd_pr/res_xhigh_po.sym} 840 -900 0 0 {name=Rlower_3
W=1.41
L=101.535
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 -930 0 0 {name=l319 sig_type=std_logic lab=lower_2}
C {devices/lab_pin.sym} 840 -870 0 0 {name=l320 sig_type=std_logic lab=lower_3}
C {devices/lab_pin.sym} 820 -900 0 0 {name=l321 sig_type=std_logic lab=vbb}
C {sky130_fd_pr/res_xhigh_po.sym} 980 -900 0 0 {name=Rupper_4
W=1.41
L=101.535
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 980 -930 0 0 {name=l322 sig_type=std_logic lab=upper_3}
C {devices/lab_pin.sym} 980 -870 0 0 {name=l323 sig_type=std_logic lab=upper_4}
C {devices/lab_pin.sym} 960 -900 0 0 {name=l324 sig_type=std_logic lab=vbb}
C {sky130_fd_pr/res_xhigh_po.sym} 1120 -900 0 0 {name=Rlower_4
W=1.41
L=101.535
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 -930 0 0 {name=l325 sig_type=std_logic lab=lower_3}
C {devices/lab_pin.sym} 1120 -870 0 0 {name=l326 sig_type=std_logic lab=lower_4}
C {devices/lab_pin.sym} 1100 -900 0 0 {name=l327 sig_type=std_logic lab=vbb}
C {sky130_fd_pr/res_xhigh_po.sym} 1260 -900 0 0 {name=Rupper_5
W=1.41
L=101.535
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1260 -930 0 0 {name=l328 sig_type=std_logic lab=upper_4}
C {devices/lab_pin.sym} 1260 -870 0 0 {name=l329 sig_type=std_logic lab=upper_5}
C {devices/lab_pin.sym} 1240 -900 0 0 {name=l330 sig_type=std_logic lab=vbb}
C {sky130_fd_pr/res_xhigh_po.sym} 1400 -900 0 0 {name=Rlower_5
W=1.41
L=101.535
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -930 0 0 {name=l331 sig_type=std_logic lab=lower_4}
C {devices/lab_pin.sym} 1400 -870 0 0 {name=l332 sig_type=std_logic lab=lower_5}
C {devices/lab_pin.sym} 1380 -900 0 0 {name=l333 sig_type=std_logic lab=vbb}
C {sky130_fd_pr/res_xhigh_po.sym} 1540 -900 0 0 {name=Rupper_6
W=1.41
L=101.535
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1540 -930 0 0 {name=l334 sig_type=std_logic lab=upper_5}
C {devices/lab_pin.sym} 1540 -870 0 0 {name=l335 sig_type=std_logic lab=upper_6}
C {devices/lab_pin.sym} 1520 -900 0 0 {name=l336 sig_type=std_logic lab=vbb}
C {sky130_fd_pr/res_xhigh_po.sym} 1680 -900 0 0 {name=Rlower_6
W=1.41
L=101.535
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 -930 0 0 {name=l337 sig_type=std_logic lab=lower_5}
C {devices/lab_pin.sym} 1680 -870 0 0 {name=l338 sig_type=std_logic lab=lower_6}
C {devices/lab_pin.sym} 1660 -900 0 0 {name=l339 sig_type=std_logic lab=vbb}
C {sky130_fd_pr/res_xhigh_po.sym} 1820 -900 0 0 {name=Rupper_7
W=1.41
L=101.535
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1820 -930 0 0 {name=l340 sig_type=std_logic lab=upper_6}
C {devices/lab_pin.sym} 1820 -870 0 0 {name=l341 sig_type=std_logic lab=upper_7}
C {devices/lab_pin.sym} 1800 -900 0 0 {name=l342 sig_type=std_logic lab=vbb}
C {sky130_fd_pr/res_xhigh_po.sym} 1960 -900 0 0 {name=Rlower_7
W=1.41
L=101.535
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1960 -930 0 0 {name=l343 sig_type=std_logic lab=lower_6}
C {devices/lab_pin.sym} 1960 -870 0 0 {name=l344 sig_type=std_logic lab=lower_7}
C {devices/lab_pin.sym} 1940 -900 0 0 {name=l345 sig_type=std_logic lab=vbb}
C {sky130_fd_pr/res_xhigh_po.sym} 2100 -900 0 0 {name=Rupper_8
W=1.41
L=101.535
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2100 -930 0 0 {name=l346 sig_type=std_logic lab=upper_7}
C {devices/lab_pin.sym} 2100 -870 0 0 {name=l347 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 2080 -900 0 0 {name=l348 sig_type=std_logic lab=vbb}
C {sky130_fd_pr/res_xhigh_po.sym} 2240 -900 0 0 {name=Rlower_8
W=1.41
L=101.535
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2240 -930 0 0 {name=l349 sig_type=std_logic lab=lower_7}
C {devices/lab_pin.sym} 2240 -870 0 0 {name=l350 sig_type=std_logic lab=vbb}
C {devices/lab_pin.sym} 2220 -900 0 0 {name=l351 sig_type=std_logic lab=vbb}
C {sky130_fd_pr/res_xhigh_po.sym} 2380 -900 0 0 {name=Rdummy_2
W=1.41
L=101.535
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2380 -930 0 0 {name=l352 sig_type=std_logic lab=vbb}
C {devices/lab_pin.sym} 2380 -870 0 0 {name=l353 sig_type=std_logic lab=vbb}
C {devices/lab_pin.sym} 2360 -900 0 0 {name=l354 sig_type=std_logic lab=vbb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -900 0 0 {name=Cupper model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 -930 0 0 {name=l355 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 2600 -870 0 0 {name=l356 sig_type=std_logic lab=divider_top}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 -900 0 0 {name=Clower model=cap_mim_m3_1 W=36.5 L=36.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -930 0 0 {name=l357 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 2820 -870 0 0 {name=l358 sig_type=std_logic lab=vbb}
C {devices/capa.sym} 3040 -900 0 0 {name=Cupper_bottom lvs_ignore=open m=1 value=25f}
C {devices/lab_pin.sym} 3040 -930 0 0 {name=l359 sig_type=std_logic lab=divider_top}
C {devices/lab_pin.sym} 3040 -870 0 0 {name=l360 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3260 -900 0 0 {name=Clower_bottom lvs_ignore=open m=1 value=25f}
C {devices/lab_pin.sym} 3260 -930 0 0 {name=l361 sig_type=std_logic lab=vbb}
C {devices/lab_pin.sym} 3260 -870 0 0 {name=l362 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3480 -900 0 0 {name=Ctap_wire lvs_ignore=open m=1 value=5f}
C {devices/lab_pin.sym} 3480 -930 0 0 {name=l363 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 3480 -870 0 0 {name=l364 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=Mtail_1
L=4
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l147 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l148 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l149 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l150 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/pfet_01v8.sym} 220 -600 0 0 {name=Mtail_2
L=4
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -630 0 0 {name=l151 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 200 -600 0 0 {name=l152 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 240 -570 0 0 {name=l153 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 240 -600 0 0 {name=l154 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/pfet_01v8.sym} 660 -600 0 0 {name=Min_tap
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -630 0 0 {name=l155 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 640 -600 0 0 {name=l156 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 680 -570 0 0 {name=l157 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l158 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 880 -600 0 0 {name=Min_ref
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -630 0 0 {name=l159 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 860 -600 0 0 {name=l160 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 -570 0 0 {name=l161 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 900 -600 0 0 {name=l162 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=Mload_left
L=1
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l163 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l164 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l165 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l166 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 -300 0 0 {name=Mload_right
L=1
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -330 0 0 {name=l167 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 200 -300 0 0 {name=l168 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 240 -270 0 0 {name=l169 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 -300 0 0 {name=l170 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 -300 0 0 {name=Mcross_left
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -330 0 0 {name=l171 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l172 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 460 -270 0 0 {name=l173 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 -300 0 0 {name=l174 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 -300 0 0 {name=Mcross_right
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -330 0 0 {name=l175 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 640 -300 0 0 {name=l176 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 680 -270 0 0 {name=l177 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l178 sig_type=std_logic lab=vss}
C {devices/capa.sym} 880 -300 0 0 {name=Cleft_wire lvs_ignore=open
m=1
value=18f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 880 -330 0 0 {name=l179 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 880 -270 0 0 {name=l180 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1100 -300 0 0 {name=Cright_wire lvs_ignore=open
m=1
value=18f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1100 -330 0 0 {name=l181 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1100 -270 0 0 {name=l182 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mgain_left
L=0.5
W=5.04
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l183 sig_type=std_logic lab=pleft}
C {devices/lab_pin.sym} -20 0 0 0 {name=l184 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 20 30 0 0 {name=l185 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l186 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 0 0 0 {name=Mgain_right
L=0.5
W=5.04
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l187 sig_type=std_logic lab=pright}
C {devices/lab_pin.sym} 200 0 0 0 {name=l188 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 240 30 0 0 {name=l189 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 0 0 0 {name=l190 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 0 0 0 {name=Mgain_load_left
L=0.35
W=1.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -30 0 0 {name=l191 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 420 0 0 0 {name=l192 sig_type=std_logic lab=pleft}
C {devices/lab_pin.sym} 460 30 0 0 {name=l193 sig_type=std_logic lab=pleft}
C {devices/lab_pin.sym} 460 0 0 0 {name=l194 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 0 0 0 {name=Mgain_load_right
L=0.35
W=1.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l195 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 640 0 0 0 {name=l196 sig_type=std_logic lab=pright}
C {devices/lab_pin.sym} 680 30 0 0 {name=l197 sig_type=std_logic lab=pright}
C {devices/lab_pin.sym} 680 0 0 0 {name=l198 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 0 0 0 {name=Mgain_cross_left
L=0.35
W=0.59
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l199 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 860 0 0 0 {name=l200 sig_type=std_logic lab=pright}
C {devices/lab_pin.sym} 900 30 0 0 {name=l201 sig_type=std_logic lab=pleft}
C {devices/lab_pin.sym} 900 0 0 0 {name=l202 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 0 0 0 {name=Mgain_cross_right
L=0.35
W=0.59
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l203 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l204 sig_type=std_logic lab=pleft}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l205 sig_type=std_logic lab=pright}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l206 sig_type=std_logic lab=vcc}
C {devices/capa.sym} 1320 0 0 0 {name=Cpleft_wire lvs_ignore=open
m=1
value=22f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l207 sig_type=std_logic lab=pleft}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l208 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1540 0 0 0 {name=Cpright_wire lvs_ignore=open
m=1
value=21f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1540 -30 0 0 {name=l209 sig_type=std_logic lab=pright}
C {devices/lab_pin.sym} 1540 30 0 0 {name=l210 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=Mout_p
L=0.35
W=5.9
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 270 0 0 {name=l211 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -20 300 0 0 {name=l212 sig_type=std_logic lab=pright}
C {devices/lab_pin.sym} 20 330 0 0 {name=l213 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 300 0 0 {name=l214 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 300 0 0 {name=Mout_mirror_p
L=0.35
W=5.9
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 240 270 0 0 {name=l215 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 200 300 0 0 {name=l216 sig_type=std_logic lab=pleft}
C {devices/lab_pin.sym} 240 330 0 0 {name=l217 sig_type=std_logic lab=out_mirror}
C {devices/lab_pin.sym} 240 300 0 0 {name=l218 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/nfet_01v8.sym} 440 300 0 0 {name=Mout_mirror_n
L=0.5
W=3.36
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 270 0 0 {name=l219 sig_type=std_logic lab=out_mirror}
C {devices/lab_pin.sym} 420 300 0 0 {name=l220 sig_type=std_logic lab=out_mirror}
C {devices/lab_pin.sym} 460 330 0 0 {name=l221 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 300 0 0 {name=l222 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 300 0 0 {name=Mout_n
L=0.5
W=3.36
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 270 0 0 {name=l223 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 640 300 0 0 {name=l224 sig_type=std_logic lab=out_mirror}
C {devices/lab_pin.sym} 680 330 0 0 {name=l225 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 300 0 0 {name=l226 sig_type=std_logic lab=vss}
C {devices/capa.sym} 880 300 0 0 {name=Cout_wire lvs_ignore=open
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 880 270 0 0 {name=l227 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 880 330 0 0 {name=l228 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=Msense_n
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l229 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l230 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l231 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l232 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1320 300 0 0 {name=Msense_p
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 270 0 0 {name=l233 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1300 300 0 0 {name=l234 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1340 330 0 0 {name=l235 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1340 300 0 0 {name=l236 sig_type=std_logic lab=vcc}
C {devices/capa.sym} 1540 300 0 0 {name=Csense_wire lvs_ignore=open
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1540 270 0 0 {name=l237 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1540 330 0 0 {name=l238 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Mreq_nor_na
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 0 {name=l239 sig_type=std_logic lab=pump_req}
C {devices/lab_pin.sym} -20 600 0 0 {name=l240 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 20 630 0 0 {name=l241 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l242 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 600 0 0 {name=Mreq_nor_nb
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 240 570 0 0 {name=l243 sig_type=std_logic lab=pump_req}
C {devices/lab_pin.sym} 200 600 0 0 {name=l244 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 240 630 0 0 {name=l245 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 600 0 0 {name=l246 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 440 600 0 0 {name=Mreq_nor_pb
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 570 0 0 {name=l247 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 420 600 0 0 {name=l248 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 460 630 0 0 {name=l249 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} 460 600 0 0 {name=l250 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/pfet_01v8.sym} 660 600 0 0 {name=Mreq_nor_pa
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 570 0 0 {name=l251 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} 640 600 0 0 {name=l252 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 680 630 0 0 {name=l253 sig_type=std_logic lab=pump_req}
C {devices/lab_pin.sym} 680 600 0 0 {name=l254 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=Mhyst_source_left
L=9
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 870 0 0 {name=l255 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -20 900 0 0 {name=l256 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 20 930 0 0 {name=l257 sig_type=std_logic lab=hyst_left}
C {devices/lab_pin.sym} 20 900 0 0 {name=l258 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/pfet_01v8.sym} 220 900 0 0 {name=Mhyst_source_right
L=9
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 240 870 0 0 {name=l259 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 200 900 0 0 {name=l260 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 240 930 0 0 {name=l261 sig_type=std_logic lab=hyst_right}
C {devices/lab_pin.sym} 240 900 0 0 {name=l262 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/pfet_01v8.sym} 440 900 0 0 {name=Mhyst_switch_left
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 870 0 0 {name=l263 sig_type=std_logic lab=hyst_left}
C {devices/lab_pin.sym} 420 900 0 0 {name=l264 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 460 930 0 0 {name=l265 sig_type=std_logic lab=pleft}
C {devices/lab_pin.sym} 460 900 0 0 {name=l266 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/pfet_01v8.sym} 660 900 0 0 {name=Mhyst_switch_right
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 870 0 0 {name=l267 sig_type=std_logic lab=hyst_right}
C {devices/lab_pin.sym} 640 900 0 0 {name=l268 sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} 680 930 0 0 {name=l269 sig_type=std_logic lab=pright}
C {devices/lab_pin.sym} 680 900 0 0 {name=l270 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/nfet_01v8.sym} 880 900 0 0 {name=Msense_b_n
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 900 870 0 0 {name=l271 sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} 860 900 0 0 {name=l272 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 900 930 0 0 {name=l273 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 900 0 0 {name=l274 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 900 0 0 {name=Msense_b_p
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 870 0 0 {name=l275 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1080 900 0 0 {name=l276 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1120 930 0 0 {name=l277 sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} 1120 900 0 0 {name=l278 sig_type=std_logic lab=vcc}
C {capa.sym} 0 1200 0 0 {name=Cpwell_junction lvs_ignore=open m=1 value=190f}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l143 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l144 sig_type=std_logic lab=vbb}
C {capa.sym} 220 1200 0 0 {name=Cdnwell_junction lvs_ignore=open m=1 value=200f}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l145 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l146 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1320 -600 0 0 {name=Ctail_wire lvs_ignore=open
m=1
value=34f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1320 -630 0 0 {name=l9001 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1320 -570 0 0 {name=l9002 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1100 600 0 0 {name=Cout_mirror_wire lvs_ignore=open
m=1
value=18f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1100 570 0 0 {name=l9003 sig_type=std_logic lab=out_mirror}
C {devices/lab_pin.sym} 1100 630 0 0 {name=l9004 sig_type=std_logic lab=vss}
T {BIAS CHECK} -20 1460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=Mbias_sense
L=4
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l9001 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l9002 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l9003 sig_type=std_logic lab=bias_ok}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l9004 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/nfet_01v8.sym} 220 1600 0 0 {name=Mbias_load
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 240 1570 0 0 {name=l9005 sig_type=std_logic lab=bias_ok}
C {devices/lab_pin.sym} 200 1600 0 0 {name=l9006 sig_type=std_logic lab=bias_ok}
C {devices/lab_pin.sym} 240 1630 0 0 {name=l9007 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 1600 0 0 {name=l9008 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 1600 0 0 {name=Mpark_nand_nc
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 1570 0 0 {name=l9009 sig_type=std_logic lab=nand_low}
C {devices/lab_pin.sym} 640 1600 0 0 {name=l9010 sig_type=std_logic lab=bias_ok}
C {devices/lab_pin.sym} 680 1630 0 0 {name=l9011 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l9012 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 1600 0 0 {name=Mpark_nand_pc
L=4
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 900 1570 0 0 {name=l9013 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 860 1600 0 0 {name=l9014 sig_type=std_logic lab=bias_ok}
C {devices/lab_pin.sym} 900 1630 0 0 {name=l9015 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 900 1600 0 0 {name=l9016 sig_type=std_logic lab=vcc}
C {devices/capa.sym} 1320 900 0 0 {name=Csense_b_wire lvs_ignore=open
m=1
value=9f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1320 870 0 0 {name=l9017 sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} 1320 930 0 0 {name=l9018 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1100 1600 0 0 {name=Cbias_ok_wire lvs_ignore=open
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1100 1570 0 0 {name=l9019 sig_type=std_logic lab=bias_ok}
C {devices/lab_pin.sym} 1100 1630 0 0 {name=l9020 sig_type=std_logic lab=vss}
T {wire load estimate} 1080 1660 0 0 0.2 0.2 {}
T {A copy of the mirror unit drives about 1 uA into a long diode-connected NMOS,
so bias_ok sits near 1.1 V with the bench current and near 0.2 V without it.
bias_ok low parks the detector, so pump_req stays low when ibias is open.
Mpark_nand_pc is long and weak because bias_ok is never a full logic high.} -20 1760 0 0 0.2 0.2 {}
