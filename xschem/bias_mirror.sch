v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -400 -260 0 0 0.4 0.4 {}
T {REFERENCE DIODE} -20 -260 0 0 0.4 0.4 {}
T {Unit PMOS, 4/4, long for matching.
The detector tail repeats it three times
and its output pull-up twice.} 40 60 0 0 0.2 0.2 {}
T {GATE SWITCH AND POWER-DOWN} 230 -260 0 0 0.4 0.4 {}
T {The diode closes through this switch, so pd
opens it and pulls bias_p to vcc. No current
then flows from vcc into ibias.} 240 60 0 0 0.2 0.2 {}
T {wire load estimate} 1030 40 0 0 0.2 0.2 {}
C {devices/iopin.sym} -380 -200 0 0 {name=p1 lab=vcc}
C {devices/iopin.sym} -380 -170 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -380 -140 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -380 -110 0 0 {name=p4 lab=pd}
C {devices/opin.sym} -380 -80 0 0 {name=p5 lab=bias_p}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=M2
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
C {devices/lab_pin.sym} 270 -30 0 0 {name=l5 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 230 0 0 0 {name=l6 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 270 30 0 0 {name=l7 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 270 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 450 0 0 0 {name=M3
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
C {devices/lab_pin.sym} 470 -30 0 0 {name=l9 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 430 0 0 0 {name=l10 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 470 30 0 0 {name=l11 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 470 0 0 0 {name=l12 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/pfet_01v8.sym} 650 0 0 0 {name=M4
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
C {devices/lab_pin.sym} 670 -30 0 0 {name=l13 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 630 0 0 0 {name=l14 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 670 30 0 0 {name=l15 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 670 0 0 0 {name=l16 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/pfet_01v8.sym} 850 -60 0 0 {name=M5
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
C {devices/lab_pin.sym} 870 -90 0 0 {name=l17 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 830 -60 0 0 {name=l18 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 870 -30 0 0 {name=l19 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 870 -60 0 0 {name=l20 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/nfet_01v8.sym} 850 60 0 0 {name=M6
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
C {devices/lab_pin.sym} 870 30 0 0 {name=l21 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 830 60 0 0 {name=l22 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 870 90 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 870 60 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1000 0 0 0 {name=C1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l25 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l26 sig_type=std_logic lab=vss}
