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
T {Two 1.2 Mohm halves, 1.41 um wide for matching.
The lower resistor sits over the p-well at vbb so
both halves see the same bias against their body.} -20 -840 0 0 0.2 0.2 {}
T {C2 is C1 plus the tap's own load (about 70 fF),
so the tap follows vbb without lag. Both are more
than 10 times the resistors' own capacitance.} 420 -840 0 0 0.2 0.2 {}
T {bottom plate estimate} 830 -840 0 0 0.2 0.2 {}
T {bottom plate estimate} 1050 -840 0 0 0.2 0.2 {}
T {wire load estimate} 1290 -840 0 0 0.2 0.2 {}
T {COMPARATOR} -20 -740 0 0 0.4 0.4 {}
T {Tail, three copies of the mirror unit (3 uA).} -20 -540 0 0 0.2 0.2 {}
T {Regular-Vt inputs, so the common source sits near 1 V
and the lvt loads leave about 0.3 V across each input.
The n-well is tied to the common source.} 640 -540 0 0 0.2 0.2 {}
T {Allstot load. Equal diode and cross-coupled
devices, so the positive feedback sits at the
edge of latching and the hysteresis stays small.} -20 -240 0 0 0.2 0.2 {}
T {wire load estimate} 860 -240 0 0 0.2 0.2 {}
T {wire load estimate} 1080 -240 0 0 0.2 0.2 {}
T {OUTPUT STAGE} -20 -140 0 0 0.4 0.4 {}
T {M10 sinks about four times the right diode current against
the 2 uA pull-up, so the stage only draws current while
pump_req is high. With no bias, park or pd holds pump_req low.} -20 60 0 0 0.2 0.2 {}
T {wire load estimate} 640 60 0 0 0.2 0.2 {}
T {WELLS} -20 160 0 0 0.4 0.4 {}
T {p-well at vbb to deep n-well junction
estimate, about 25 x 20 um. The kit's
junction diode models leak here.} -20 360 0 0 0.2 0.2 {}
T {deep n-well to substrate junction
estimate, about 35 x 30 um} 200 360 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 -1580 0 0 {name=p1 lab=vcc}
C {devices/iopin.sym} -600 -1550 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -1520 0 0 {name=p3 lab=vref}
C {devices/iopin.sym} -600 -1490 0 0 {name=p4 lab=vbb}
C {devices/ipin.sym} -600 -1460 0 0 {name=p5 lab=bias_p}
C {devices/ipin.sym} -600 -1430 0 0 {name=p6 lab=en}
C {devices/ipin.sym} -600 -1400 0 0 {name=p7 lab=pd}
C {devices/opin.sym} -600 -1370 0 0 {name=p8 lab=pump_req}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1500 0 0 {name=M20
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
C {sky130_fd_pr/pfet_01v8.sym} 220 -1500 0 0 {name=M21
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
C {sky130_fd_pr/nfet_01v8.sym} 440 -1500 0 0 {name=M22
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
C {sky130_fd_pr/nfet_01v8.sym} 660 -1500 0 0 {name=M23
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
C {devices/lab_pin.sym} 680 -1470 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 -1500 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 -1500 0 0 {name=M24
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
C {sky130_fd_pr/pfet_01v8.sym} 1100 -1500 0 0 {name=M25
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
C {sky130_fd_pr/nfet_01v8.sym} 1320 -1500 0 0 {name=M26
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
C {sky130_fd_pr/pfet_01v8.sym} 1540 -1500 0 0 {name=M27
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -1200 0 0 {name=M30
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 -1200 0 0 {name=M31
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 -1200 0 0 {name=M32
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 -1200 0 0 {name=M33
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -1200 0 0 {name=M34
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1220 -1200 0 0 {name=M35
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
C {sky130_fd_pr/res_xhigh_po.sym} 0 -900 0 0 {name=R1
W=1.41
L=812.5
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -930 0 0 {name=l57 sig_type=std_logic lab=divider_top}
C {devices/lab_pin.sym} 0 -870 0 0 {name=l58 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 220 -900 0 0 {name=R2
W=1.41
L=812.5
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 220 -930 0 0 {name=l60 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 220 -870 0 0 {name=l61 sig_type=std_logic lab=vbb}
C {devices/lab_pin.sym} 200 -900 0 0 {name=l62 sig_type=std_logic lab=vbb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -900 0 0 {name=C1 model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 -930 0 0 {name=l63 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 440 -870 0 0 {name=l64 sig_type=std_logic lab=divider_top}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -900 0 0 {name=C2 model=cap_mim_m3_1 W=36.5 L=36.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -930 0 0 {name=l65 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 660 -870 0 0 {name=l66 sig_type=std_logic lab=vbb}
C {devices/capa.sym} 880 -900 0 0 {name=C3
m=1
value=25f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 880 -930 0 0 {name=l67 sig_type=std_logic lab=divider_top}
C {devices/lab_pin.sym} 880 -870 0 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1100 -900 0 0 {name=C4
m=1
value=25f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1100 -930 0 0 {name=l69 sig_type=std_logic lab=vbb}
C {devices/lab_pin.sym} 1100 -870 0 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1320 -900 0 0 {name=C5
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1320 -930 0 0 {name=l71 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 1320 -870 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M7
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
C {devices/lab_pin.sym} 20 -630 0 0 {name=l73 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l74 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l75 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l76 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/pfet_01v8.sym} 220 -600 0 0 {name=M8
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
C {devices/lab_pin.sym} 240 -630 0 0 {name=l77 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 200 -600 0 0 {name=l78 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 240 -570 0 0 {name=l79 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 240 -600 0 0 {name=l80 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/pfet_01v8.sym} 440 -600 0 0 {name=M9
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
C {devices/lab_pin.sym} 460 -630 0 0 {name=l81 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 420 -600 0 0 {name=l82 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 460 -570 0 0 {name=l83 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 460 -600 0 0 {name=l84 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/pfet_01v8.sym} 660 -600 0 0 {name=M1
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
C {devices/lab_pin.sym} 680 -630 0 0 {name=l85 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 640 -600 0 0 {name=l86 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 680 -570 0 0 {name=l87 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l88 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 880 -600 0 0 {name=M2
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
C {devices/lab_pin.sym} 900 -630 0 0 {name=l89 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 860 -600 0 0 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 -570 0 0 {name=l91 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 900 -600 0 0 {name=l92 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=M3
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l93 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l94 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 -300 0 0 {name=M4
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -330 0 0 {name=l97 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 200 -300 0 0 {name=l98 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 240 -270 0 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 -300 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -300 0 0 {name=M5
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -330 0 0 {name=l101 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l102 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 460 -270 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 -300 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 -300 0 0 {name=M6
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -330 0 0 {name=l105 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 640 -300 0 0 {name=l106 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 680 -270 0 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l108 sig_type=std_logic lab=vss}
C {devices/capa.sym} 880 -300 0 0 {name=C6
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 880 -330 0 0 {name=l109 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 880 -270 0 0 {name=l110 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1100 -300 0 0 {name=C7
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1100 -330 0 0 {name=l111 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1100 -270 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M10
L=0.5
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l113 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} -20 0 0 0 {name=l114 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 20 30 0 0 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 220 0 0 0 {name=M11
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
C {devices/lab_pin.sym} 240 -30 0 0 {name=l117 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 200 0 0 0 {name=l118 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 240 30 0 0 {name=l119 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 240 0 0 0 {name=l120 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/pfet_01v8.sym} 440 0 0 0 {name=M12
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
C {devices/lab_pin.sym} 460 -30 0 0 {name=l121 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 420 0 0 0 {name=l122 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 460 30 0 0 {name=l123 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 460 0 0 0 {name=l124 sig_type=std_logic lab=vcc}
C {devices/capa.sym} 660 0 0 0 {name=C8
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l125 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 660 30 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=M13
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
C {devices/lab_pin.sym} 900 -30 0 0 {name=l127 sig_type=std_logic lab=pump_req}
C {devices/lab_pin.sym} 860 0 0 0 {name=l128 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 900 30 0 0 {name=l129 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 0 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M14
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
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l131 sig_type=std_logic lab=pump_req}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l132 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l133 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1320 0 0 0 {name=M15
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
C {devices/lab_pin.sym} 1340 -30 0 0 {name=l135 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l136 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 1340 30 0 0 {name=l137 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l138 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/pfet_01v8.sym} 1540 0 0 0 {name=M16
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
C {devices/lab_pin.sym} 1560 -30 0 0 {name=l139 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l140 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1560 30 0 0 {name=l141 sig_type=std_logic lab=pump_req}
C {devices/lab_pin.sym} 1560 0 0 0 {name=l142 sig_type=std_logic lab=vcc}
C {capa.sym} 0 300 0 0 {name=Cpwell_junction m=1 value=190f}
C {devices/lab_pin.sym} 0 270 0 0 {name=l143 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 330 0 0 {name=l144 sig_type=std_logic lab=vbb}
C {capa.sym} 220 300 0 0 {name=Cdnwell_junction m=1 value=200f}
C {devices/lab_pin.sym} 220 270 0 0 {name=l145 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 220 330 0 0 {name=l146 sig_type=std_logic lab=vss}
