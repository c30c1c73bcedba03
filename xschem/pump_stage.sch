v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -400 -140 0 0 0.3 0.3 {}
C {iopin.sym} -400 -80 0 0 {name=p1 lab=vcc}
C {iopin.sym} -400 -50 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -20 0 0 {name=p3 lab=vbb}
C {ipin.sym} -400 10 0 0 {name=p4 lab=phi_clamp}
C {ipin.sym} -400 40 0 0 {name=p5 lab=phi_pump}
C {ipin.sym} -400 70 0 0 {name=p6 lab=phi_pass}
T {PUMP CAPACITOR} 0 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cpump model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=n3}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=phi_pump}
T {3.2 pF: 1.8 pC a stroke from vbb = -1.2 V at tt, a larger charge
for the same gate and driver charge on every stroke.
Top plate on n3, the less loaded side.} 20 40 0 0 0.15 0.15 {}
C {capa.sym} 100 0 0 0 {name=Cpump_bottom lvs_ignore=open m=1 value=37f}
C {lab_pin.sym} 100 -30 0 0 {name=l3 lab=phi_pump}
C {lab_pin.sym} 100 30 0 0 {name=l4 lab=vss}
T {bottom plate estimate} 110 -10 0 0 0.15 0.15 {}
C {capa.sym} 200 0 0 0 {name=Cn3_wire lvs_ignore=open m=1 value=52f}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=n3}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=vss}
T {wire load estimate} 210 -10 0 0 0.15 0.15 {}
T {CLAMP AND PASS DEVICE} 400 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=Mclamp W=72 L=0.5 nf=6 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=clamp_gate}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=n3}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=vss}
T {n-well at ground: n3 is held below
0.5 V by the clamp while phi_pump rises.
W=72 keeps that rise under 0.4 V at ff_hot.} 440 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 0 0 0 {name=Mpass W=24 L=0.5 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l11 lab=n3}
C {lab_pin.sym} 680 0 0 0 {name=l12 lab=pass_gate}
C {lab_pin.sym} 720 30 0 0 {name=l13 lab=vbb}
C {lab_pin.sym} 720 0 0 0 {name=l14 lab=vbb}
T {p-well at vbb in deep n-well.
W=24 holds vbb - n3 under 0.35 V at the
limited fall, 3 ns of transfer at ss_cold.} 740 40 0 0 0.15 0.15 {}
T {DEEP N-WELL} 1000 -140 0 0 0.3 0.3 {}
C {capa.sym} 1000 0 0 0 {name=Cpwell_junction lvs_ignore=open m=1 value=150f}
C {lab_pin.sym} 1000 -30 0 0 {name=l15 lab=vcc}
C {lab_pin.sym} 1000 30 0 0 {name=l16 lab=vbb}
T {p-well to deep n-well junction estimate, 400 um2.
The kit's junction diode models leak here, see the design notes.} 1020 -10 0 0 0.15 0.15 {}
C {capa.sym} 1200 0 0 0 {name=Cdnwell_junction lvs_ignore=open m=1 value=120f}
C {lab_pin.sym} 1200 -30 0 0 {name=l17 lab=vcc}
C {lab_pin.sym} 1200 30 0 0 {name=l18 lab=vss}
T {deep n-well to substrate junction estimate, 600 um2} 1220 -10 0 0 0.15 0.15 {}
T {CLAMP GATE BOOST} 0 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=Cclamp_gate model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l19 lab=clamp_gate}
C {lab_pin.sym} 0 430 0 0 {name=l20 lab=clamp_drive}
T {1 pF against about 120 fF of gate:
the low level is 0.9 vcc below ground.} 20 440 0 0 0.15 0.15 {}
C {capa.sym} 100 400 0 0 {name=Cclamp_drive_bottom lvs_ignore=open m=1 value=29f}
C {lab_pin.sym} 100 370 0 0 {name=l21 lab=clamp_drive}
C {lab_pin.sym} 100 430 0 0 {name=l22 lab=vss}
T {bottom plate estimate} 110 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=Cclamp_gate_b model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l23 lab=clamp_gate_b}
C {lab_pin.sym} 200 430 0 0 {name=l24 lab=clamp_drive_b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 400 0 0 {name=Mclamp_restore W=8 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l26 lab=clamp_gate_b}
C {lab_pin.sym} 420 430 0 0 {name=l27 lab=clamp_gate}
C {lab_pin.sym} 420 400 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 400 0 0 {name=Mclamp_restore_b W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l30 lab=clamp_gate}
C {lab_pin.sym} 620 430 0 0 {name=l31 lab=clamp_gate_b}
C {lab_pin.sym} 620 400 0 0 {name=l32 lab=vss}
T {Cross-coupled restores hold each node at ground
while its partner is boosted, from any vbb.
The partner node boosts first on every edge,
so neither restore drains the boost.
Mclamp_restore is W=8: at W=4 the clamp gate stayed up to
0.27 V above ground for the first strokes from vbb = 0 V,
which cost the clamp that much overdrive.} 400 460 0 0 0.15 0.15 {}
C {capa.sym} 800 400 0 0 {name=Cclamp_gate_wire lvs_ignore=open m=1 value=17f}
C {lab_pin.sym} 800 370 0 0 {name=l33 lab=clamp_gate}
C {lab_pin.sym} 800 430 0 0 {name=l34 lab=vss}
T {wire load estimate} 810 390 0 0 0.15 0.15 {}
T {PASS GATE BOOST} 0 660 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=Cpass_gate model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l35 lab=pass_gate}
C {lab_pin.sym} 0 830 0 0 {name=l36 lab=pass_drive}
T {0.34 pF: the high level is 0.82 vcc above vbb.} 20 840 0 0 0.15 0.15 {}
C {capa.sym} 100 800 0 0 {name=Cpass_drive_bottom lvs_ignore=open m=1 value=18f}
C {lab_pin.sym} 100 770 0 0 {name=l37 lab=pass_drive}
C {lab_pin.sym} 100 830 0 0 {name=l38 lab=vss}
T {bottom plate estimate} 110 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 800 0 0 {name=Cpass_gate_b model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l39 lab=pass_gate_b}
C {lab_pin.sym} 200 830 0 0 {name=l40 lab=pass_drive_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 800 0 0 {name=Mpass_restore W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l41 lab=pass_gate}
C {lab_pin.sym} 380 800 0 0 {name=l42 lab=pass_gate_b}
C {lab_pin.sym} 420 830 0 0 {name=l43 lab=vbb}
C {lab_pin.sym} 420 800 0 0 {name=l44 lab=vbb}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 800 0 0 {name=Mpass_restore_b W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l45 lab=pass_gate_b}
C {lab_pin.sym} 580 800 0 0 {name=l46 lab=pass_gate}
C {lab_pin.sym} 620 830 0 0 {name=l47 lab=vbb}
C {lab_pin.sym} 620 800 0 0 {name=l48 lab=vbb}
C {capa.sym} 800 800 0 0 {name=Cpass_gate_wire lvs_ignore=open m=1 value=18f}
C {lab_pin.sym} 800 770 0 0 {name=l49 lab=pass_gate}
C {lab_pin.sym} 800 830 0 0 {name=l50 lab=vss}
T {wire load estimate} 810 790 0 0 0.15 0.15 {}
T {CLAMP DRIVE ORDER} 0 1060 0 0 0.3 0.3 {}
T {clamp_drive = phi_clamp OR its delayed copy, clamp_drive_b = NAND of the two:
clamp_gate rises first on phi_clamp rising, clamp_gate_b first on falling.} 0 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=Mclamp_delay1_p W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l51 lab=vcc}
C {lab_pin.sym} -20 1200 0 0 {name=l52 lab=phi_clamp}
C {lab_pin.sym} 20 1230 0 0 {name=l53 lab=clamp_delay_b}
C {lab_pin.sym} 20 1200 0 0 {name=l54 lab=vcc}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=Mclamp_delay1_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l55 lab=clamp_delay_b}
C {lab_pin.sym} -20 1300 0 0 {name=l56 lab=phi_clamp}
C {lab_pin.sym} 20 1330 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 20 1300 0 0 {name=l58 lab=vss}
T {The delayed copy falls fast and rises slowly, so the clamp
gate is boosted about 0.6 ns after phi_clamp falls at ss_cold,
ahead of the pump pull-up, and clamp_gate_b still moves first.} -40 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=Mclamp_delay2_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l59 lab=vcc}
C {lab_pin.sym} 180 1200 0 0 {name=l60 lab=clamp_delay_b}
C {lab_pin.sym} 220 1230 0 0 {name=l61 lab=clamp_delay}
C {lab_pin.sym} 220 1200 0 0 {name=l62 lab=vcc}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=Mclamp_delay2_n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1270 0 0 {name=l63 lab=clamp_delay}
C {lab_pin.sym} 180 1300 0 0 {name=l64 lab=clamp_delay_b}
C {lab_pin.sym} 220 1330 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 220 1300 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=Mclamp_nor_pa W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l67 lab=vcc}
C {lab_pin.sym} 380 1200 0 0 {name=l68 lab=phi_clamp}
C {lab_pin.sym} 420 1230 0 0 {name=l69 lab=clamp_nor_mid}
C {lab_pin.sym} 420 1200 0 0 {name=l70 lab=vcc}
C {sky130_fd_pr/pfet_01v8.sym} 400 1300 0 0 {name=Mclamp_nor_pb W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1270 0 0 {name=l71 lab=clamp_nor_mid}
C {lab_pin.sym} 380 1300 0 0 {name=l72 lab=clamp_delay}
C {lab_pin.sym} 420 1330 0 0 {name=l73 lab=clamp_drive_n}
C {lab_pin.sym} 420 1300 0 0 {name=l74 lab=vcc}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=Mclamp_nor_na W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l75 lab=clamp_drive_n}
C {lab_pin.sym} 380 1400 0 0 {name=l76 lab=phi_clamp}
C {lab_pin.sym} 420 1430 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 420 1400 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 1400 0 0 {name=Mclamp_nor_nb W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1370 0 0 {name=l79 lab=clamp_drive_n}
C {lab_pin.sym} 480 1400 0 0 {name=l80 lab=clamp_delay}
C {lab_pin.sym} 520 1430 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 520 1400 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 1200 0 0 {name=Mclamp_drive_p W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1170 0 0 {name=l83 lab=vcc}
C {lab_pin.sym} 680 1200 0 0 {name=l84 lab=clamp_drive_n}
C {lab_pin.sym} 720 1230 0 0 {name=l85 lab=clamp_drive}
C {lab_pin.sym} 720 1200 0 0 {name=l86 lab=vcc}
C {sky130_fd_pr/nfet_01v8.sym} 700 1300 0 0 {name=Mclamp_drive_n W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1270 0 0 {name=l87 lab=clamp_drive}
C {lab_pin.sym} 680 1300 0 0 {name=l88 lab=clamp_drive_n}
C {lab_pin.sym} 720 1330 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 720 1300 0 0 {name=l90 lab=vss}
T {W=8 each: a 0.15 ns edge into 1.15 pF and its wire at ss_cold} 740 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=Mclamp_nand_pa W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l91 lab=vcc}
C {lab_pin.sym} 880 1200 0 0 {name=l92 lab=phi_clamp}
C {lab_pin.sym} 920 1230 0 0 {name=l93 lab=clamp_drive_b}
C {lab_pin.sym} 920 1200 0 0 {name=l94 lab=vcc}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=Mclamp_nand_pb W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l95 lab=vcc}
C {lab_pin.sym} 980 1200 0 0 {name=l96 lab=clamp_delay}
C {lab_pin.sym} 1020 1230 0 0 {name=l97 lab=clamp_drive_b}
C {lab_pin.sym} 1020 1200 0 0 {name=l98 lab=vcc}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=Mclamp_nand_na W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1270 0 0 {name=l99 lab=clamp_drive_b}
C {lab_pin.sym} 880 1300 0 0 {name=l100 lab=phi_clamp}
C {lab_pin.sym} 920 1330 0 0 {name=l101 lab=clamp_nand_mid}
C {lab_pin.sym} 920 1300 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1400 0 0 {name=Mclamp_nand_nb W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1370 0 0 {name=l103 lab=clamp_nand_mid}
C {lab_pin.sym} 880 1400 0 0 {name=l104 lab=clamp_delay}
C {lab_pin.sym} 920 1430 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 920 1400 0 0 {name=l106 lab=vss}
C {capa.sym} 1100 1300 0 0 {name=Cclamp_drive_b_bottom lvs_ignore=open m=1 value=24f}
C {lab_pin.sym} 1100 1270 0 0 {name=l107 lab=clamp_drive_b}
C {lab_pin.sym} 1100 1330 0 0 {name=l108 lab=vss}
T {bottom plate estimate} 1110 1290 0 0 0.15 0.15 {}
T {PASS DRIVE ORDER} 0 1560 0 0 0.3 0.3 {}
T {pass_drive = phi_pass AND its delayed copy, pass_drive_b = NOR of the two:
pass_gate_b falls first on phi_pass rising, pass_gate first on falling.
The delayed copy rises fast and falls slowly, so the pass gate is boosted
about 0.5 ns after phi_pass rises at ss_cold, ahead of the pump pull-down.} 0 1590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1700 0 0 {name=Mpass_delay1_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1670 0 0 {name=l109 lab=vcc}
C {lab_pin.sym} -20 1700 0 0 {name=l110 lab=phi_pass}
C {lab_pin.sym} 20 1730 0 0 {name=l111 lab=pass_delay_b}
C {lab_pin.sym} 20 1700 0 0 {name=l112 lab=vcc}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=Mpass_delay1_n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l113 lab=pass_delay_b}
C {lab_pin.sym} -20 1800 0 0 {name=l114 lab=phi_pass}
C {lab_pin.sym} 20 1830 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 20 1800 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1700 0 0 {name=Mpass_delay2_p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1670 0 0 {name=l117 lab=vcc}
C {lab_pin.sym} 180 1700 0 0 {name=l118 lab=pass_delay_b}
C {lab_pin.sym} 220 1730 0 0 {name=l119 lab=pass_delay}
C {lab_pin.sym} 220 1700 0 0 {name=l120 lab=vcc}
C {sky130_fd_pr/nfet_01v8.sym} 200 1800 0 0 {name=Mpass_delay2_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=l121 lab=pass_delay}
C {lab_pin.sym} 180 1800 0 0 {name=l122 lab=pass_delay_b}
C {lab_pin.sym} 220 1830 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 220 1800 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1700 0 0 {name=Mpass_nand_pa W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1670 0 0 {name=l125 lab=vcc}
C {lab_pin.sym} 380 1700 0 0 {name=l126 lab=phi_pass}
C {lab_pin.sym} 420 1730 0 0 {name=l127 lab=pass_drive_n}
C {lab_pin.sym} 420 1700 0 0 {name=l128 lab=vcc}
C {sky130_fd_pr/pfet_01v8.sym} 500 1700 0 0 {name=Mpass_nand_pb W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1670 0 0 {name=l129 lab=vcc}
C {lab_pin.sym} 480 1700 0 0 {name=l130 lab=pass_delay}
C {lab_pin.sym} 520 1730 0 0 {name=l131 lab=pass_drive_n}
C {lab_pin.sym} 520 1700 0 0 {name=l132 lab=vcc}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=Mpass_nand_na W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l133 lab=pass_drive_n}
C {lab_pin.sym} 380 1800 0 0 {name=l134 lab=phi_pass}
C {lab_pin.sym} 420 1830 0 0 {name=l135 lab=pass_nand_mid}
C {lab_pin.sym} 420 1800 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1900 0 0 {name=Mpass_nand_nb W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1870 0 0 {name=l137 lab=pass_nand_mid}
C {lab_pin.sym} 380 1900 0 0 {name=l138 lab=pass_delay}
C {lab_pin.sym} 420 1930 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 420 1900 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 1700 0 0 {name=Mpass_drive_p W=7 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1670 0 0 {name=l141 lab=vcc}
C {lab_pin.sym} 680 1700 0 0 {name=l142 lab=pass_drive_n}
C {lab_pin.sym} 720 1730 0 0 {name=l143 lab=pass_drive}
C {lab_pin.sym} 720 1700 0 0 {name=l144 lab=vcc}
C {sky130_fd_pr/nfet_01v8.sym} 700 1800 0 0 {name=Mpass_drive_n W=2 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1770 0 0 {name=l145 lab=pass_drive}
C {lab_pin.sym} 680 1800 0 0 {name=l146 lab=pass_drive_n}
C {lab_pin.sym} 720 1830 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 720 1800 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1700 0 0 {name=Mpass_nor_pa W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1670 0 0 {name=l149 lab=vcc}
C {lab_pin.sym} 880 1700 0 0 {name=l150 lab=phi_pass}
C {lab_pin.sym} 920 1730 0 0 {name=l151 lab=pass_nor_mid}
C {lab_pin.sym} 920 1700 0 0 {name=l152 lab=vcc}
C {sky130_fd_pr/pfet_01v8.sym} 900 1800 0 0 {name=Mpass_nor_pb W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1770 0 0 {name=l153 lab=pass_nor_mid}
C {lab_pin.sym} 880 1800 0 0 {name=l154 lab=pass_delay}
C {lab_pin.sym} 920 1830 0 0 {name=l155 lab=pass_drive_b}
C {lab_pin.sym} 920 1800 0 0 {name=l156 lab=vcc}
C {sky130_fd_pr/nfet_01v8.sym} 900 1900 0 0 {name=Mpass_nor_na W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1870 0 0 {name=l157 lab=pass_drive_b}
C {lab_pin.sym} 880 1900 0 0 {name=l158 lab=phi_pass}
C {lab_pin.sym} 920 1930 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 920 1900 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1900 0 0 {name=Mpass_nor_nb W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1870 0 0 {name=l161 lab=pass_drive_b}
C {lab_pin.sym} 980 1900 0 0 {name=l162 lab=pass_delay}
C {lab_pin.sym} 1020 1930 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1020 1900 0 0 {name=l164 lab=vss}
C {capa.sym} 1100 1800 0 0 {name=Cpass_drive_b_bottom lvs_ignore=open m=1 value=34f}
C {lab_pin.sym} 1100 1770 0 0 {name=l165 lab=pass_drive_b}
C {lab_pin.sym} 1100 1830 0 0 {name=l166 lab=vss}
T {bottom plate estimate} 1110 1790 0 0 0.15 0.15 {}
T {WIRE LOADS} 1400 -140 0 0 0.3 0.3 {}
C {capa.sym} 1400 0 0 0 {name=Cpump_fringe lvs_ignore=open m=1 value=123f}
C {lab_pin.sym} 1400 -30 0 0 {name=l900 lab=n3}
C {lab_pin.sym} 1400 30 0 0 {name=l901 lab=phi_pump}
T {plate fringe estimate} 1410 -10 0 0 0.15 0.15 {}
C {capa.sym} 1600 0 0 0 {name=Cclamp_gate_fringe lvs_ignore=open m=1 value=51f}
C {lab_pin.sym} 1600 -30 0 0 {name=l902 lab=clamp_gate}
C {lab_pin.sym} 1600 30 0 0 {name=l903 lab=clamp_drive}
T {plate fringe estimate} 1610 -10 0 0 0.15 0.15 {}
C {capa.sym} 1800 0 0 0 {name=Cpass_gate_fringe lvs_ignore=open m=1 value=21f}
C {lab_pin.sym} 1800 -30 0 0 {name=l904 lab=pass_gate}
C {lab_pin.sym} 1800 30 0 0 {name=l905 lab=pass_drive}
T {plate fringe estimate} 1810 -10 0 0 0.15 0.15 {}
C {capa.sym} 2000 0 0 0 {name=Cclamp_gate_b_fringe lvs_ignore=open m=1 value=5f}
C {lab_pin.sym} 2000 -30 0 0 {name=l906 lab=clamp_gate_b}
C {lab_pin.sym} 2000 30 0 0 {name=l907 lab=clamp_drive_b}
T {plate fringe estimate} 2010 -10 0 0 0.15 0.15 {}
C {capa.sym} 2200 0 0 0 {name=Cpass_gate_b_fringe lvs_ignore=open m=1 value=5f}
C {lab_pin.sym} 2200 -30 0 0 {name=l908 lab=pass_gate_b}
C {lab_pin.sym} 2200 30 0 0 {name=l909 lab=pass_drive_b}
T {plate fringe estimate} 2210 -10 0 0 0.15 0.15 {}
C {capa.sym} 2400 0 0 0 {name=Cpump_pass_coupling lvs_ignore=open m=1 value=6f}
C {lab_pin.sym} 2400 -30 0 0 {name=l910 lab=phi_pump}
C {lab_pin.sym} 2400 30 0 0 {name=l911 lab=pass_drive}
T {bus coupling estimate} 2410 -10 0 0 0.15 0.15 {}
C {capa.sym} 1400 200 0 0 {name=Cpump_clamp_coupling lvs_ignore=open m=1 value=5f}
C {lab_pin.sym} 1400 170 0 0 {name=l912 lab=phi_pump}
C {lab_pin.sym} 1400 230 0 0 {name=l913 lab=clamp_drive}
T {bus coupling estimate} 1410 190 0 0 0.15 0.15 {}
C {capa.sym} 1600 200 0 0 {name=Cpass_drive_coupling lvs_ignore=open m=1 value=12f}
C {lab_pin.sym} 1600 170 0 0 {name=l914 lab=pass_drive}
C {lab_pin.sym} 1600 230 0 0 {name=l915 lab=pass_drive_b}
T {bus coupling estimate} 1610 190 0 0 0.15 0.15 {}
C {capa.sym} 1800 200 0 0 {name=Cclamp_drive_coupling lvs_ignore=open m=1 value=5f}
C {lab_pin.sym} 1800 170 0 0 {name=l916 lab=clamp_drive}
C {lab_pin.sym} 1800 230 0 0 {name=l917 lab=clamp_drive_b}
T {bus coupling estimate} 1810 190 0 0 0.15 0.15 {}
C {capa.sym} 2000 200 0 0 {name=Cpass_gate_coupling lvs_ignore=open m=1 value=9f}
C {lab_pin.sym} 2000 170 0 0 {name=l918 lab=pass_gate}
C {lab_pin.sym} 2000 230 0 0 {name=l919 lab=pass_gate_b}
T {track coupling estimate} 2010 190 0 0 0.15 0.15 {}
C {capa.sym} 2200 200 0 0 {name=Cclamp_gate_coupling lvs_ignore=open m=1 value=3f}
C {lab_pin.sym} 2200 170 0 0 {name=l920 lab=clamp_gate}
C {lab_pin.sym} 2200 230 0 0 {name=l921 lab=clamp_gate_b}
T {track coupling estimate} 2210 190 0 0 0.15 0.15 {}
C {capa.sym} 2400 200 0 0 {name=Cn3_clamp_coupling lvs_ignore=open m=1 value=3.5f}
C {lab_pin.sym} 2400 170 0 0 {name=l922 lab=n3}
C {lab_pin.sym} 2400 230 0 0 {name=l923 lab=clamp_gate}
T {track coupling estimate} 2410 190 0 0 0.15 0.15 {}
C {capa.sym} 1400 400 0 0 {name=Cn3_pass_coupling lvs_ignore=open m=1 value=3f}
C {lab_pin.sym} 1400 370 0 0 {name=l924 lab=n3}
C {lab_pin.sym} 1400 430 0 0 {name=l925 lab=pass_gate}
T {track coupling estimate} 1410 390 0 0 0.15 0.15 {}
C {capa.sym} 1600 400 0 0 {name=Cclamp_gate_b_wire lvs_ignore=open m=1 value=12f}
C {lab_pin.sym} 1600 370 0 0 {name=l926 lab=clamp_gate_b}
C {lab_pin.sym} 1600 430 0 0 {name=l927 lab=vss}
T {wire load estimate} 1610 390 0 0 0.15 0.15 {}
C {capa.sym} 1800 400 0 0 {name=Cpass_gate_b_wire lvs_ignore=open m=1 value=14f}
C {lab_pin.sym} 1800 370 0 0 {name=l928 lab=pass_gate_b}
C {lab_pin.sym} 1800 430 0 0 {name=l929 lab=vss}
T {wire load estimate} 1810 390 0 0 0.15 0.15 {}
C {capa.sym} 2000 400 0 0 {name=Cclamp_delay_wire lvs_ignore=open m=1 value=15f}
C {lab_pin.sym} 2000 370 0 0 {name=l930 lab=clamp_delay}
C {lab_pin.sym} 2000 430 0 0 {name=l931 lab=vss}
T {wire load estimate} 2010 390 0 0 0.15 0.15 {}
C {capa.sym} 2200 400 0 0 {name=Cclamp_delay_b_wire lvs_ignore=open m=1 value=10f}
C {lab_pin.sym} 2200 370 0 0 {name=l932 lab=clamp_delay_b}
C {lab_pin.sym} 2200 430 0 0 {name=l933 lab=vss}
T {wire load estimate} 2210 390 0 0 0.15 0.15 {}
C {capa.sym} 2400 400 0 0 {name=Cclamp_drive_n_wire lvs_ignore=open m=1 value=14f}
C {lab_pin.sym} 2400 370 0 0 {name=l934 lab=clamp_drive_n}
C {lab_pin.sym} 2400 430 0 0 {name=l935 lab=vss}
T {wire load estimate} 2410 390 0 0 0.15 0.15 {}
C {capa.sym} 1400 600 0 0 {name=Cpass_delay_wire lvs_ignore=open m=1 value=14f}
C {lab_pin.sym} 1400 570 0 0 {name=l936 lab=pass_delay}
C {lab_pin.sym} 1400 630 0 0 {name=l937 lab=vss}
T {wire load estimate} 1410 590 0 0 0.15 0.15 {}
C {capa.sym} 1600 600 0 0 {name=Cpass_delay_b_wire lvs_ignore=open m=1 value=10f}
C {lab_pin.sym} 1600 570 0 0 {name=l938 lab=pass_delay_b}
C {lab_pin.sym} 1600 630 0 0 {name=l939 lab=vss}
T {wire load estimate} 1610 590 0 0 0.15 0.15 {}
C {capa.sym} 1800 600 0 0 {name=Cpass_drive_n_wire lvs_ignore=open m=1 value=12f}
C {lab_pin.sym} 1800 570 0 0 {name=l940 lab=pass_drive_n}
C {lab_pin.sym} 1800 630 0 0 {name=l941 lab=vss}
T {wire load estimate} 1810 590 0 0 0.15 0.15 {}
C {capa.sym} 2000 600 0 0 {name=Cphi_clamp_wire lvs_ignore=open m=1 value=7f}
C {lab_pin.sym} 2000 570 0 0 {name=l942 lab=phi_clamp}
C {lab_pin.sym} 2000 630 0 0 {name=l943 lab=vss}
T {wire load estimate} 2010 590 0 0 0.15 0.15 {}
C {capa.sym} 2200 600 0 0 {name=Cphi_pass_wire lvs_ignore=open m=1 value=7f}
C {lab_pin.sym} 2200 570 0 0 {name=l944 lab=phi_pass}
C {lab_pin.sym} 2200 630 0 0 {name=l945 lab=vss}
T {wire load estimate} 2210 590 0 0 0.15 0.15 {}
