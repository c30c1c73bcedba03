v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -1300 0 0 {name=p1 lab=vcc}
C {iopin.sym} -500 -1270 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -1240 0 0 {name=p3 lab=clk}
C {ipin.sym} -500 -1210 0 0 {name=p4 lab=en}
C {ipin.sym} -500 -1180 0 0 {name=p5 lab=pd}
C {ipin.sym} -500 -1150 0 0 {name=p6 lab=pump_req}
C {opin.sym} -500 -1120 0 0 {name=p7 lab=phi_clamp}
C {opin.sym} -500 -1090 0 0 {name=p8 lab=phi_pump}
C {opin.sym} -500 -1060 0 0 {name=p9 lab=phi_pass}
C {opin.sym} -500 -1030 0 0 {name=p10 lab=clk_buf}
T {INPUT BUFFER} -40 -1420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1300 0 0 {name=Mpd_inv_p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -1300 0 0 {name=g1 lab=pd}
C {lab_pin.sym} 20 -1330 0 1 {name=s1 lab=vcc}
C {lab_pin.sym} 20 -1270 0 1 {name=d1 lab=pd_n}
C {lab_pin.sym} 20 -1300 0 1 {name=b1 lab=vcc}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1100 0 0 {name=Mpd_inv_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -1100 0 0 {name=g2 lab=pd}
C {lab_pin.sym} 20 -1130 0 1 {name=d2 lab=pd_n}
C {lab_pin.sym} 20 -1070 0 1 {name=s2 lab=vss}
C {lab_pin.sym} 20 -1100 0 1 {name=b2 lab=vss}
T {static, minimum size} -30 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1300 0 0 {name=Mclk_nand_pa L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -1300 0 0 {name=g3 lab=clk}
C {lab_pin.sym} 220 -1330 0 1 {name=s3 lab=vcc}
C {lab_pin.sym} 220 -1270 0 1 {name=d3 lab=clk_n}
C {lab_pin.sym} 220 -1300 0 1 {name=b3 lab=vcc}
C {sky130_fd_pr/pfet_01v8.sym} 400 -1300 0 0 {name=Mclk_nand_pb L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -1300 0 0 {name=g4 lab=pd_n}
C {lab_pin.sym} 420 -1330 0 1 {name=s4 lab=vcc}
C {lab_pin.sym} 420 -1270 0 1 {name=d4 lab=clk_n}
C {lab_pin.sym} 420 -1300 0 1 {name=b4 lab=vcc}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1100 0 0 {name=Mclk_nand_na L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -1100 0 0 {name=g5 lab=clk}
C {lab_pin.sym} 220 -1130 0 1 {name=d5 lab=clk_n}
C {lab_pin.sym} 220 -1070 0 1 {name=s5 lab=clk_stack}
C {lab_pin.sym} 220 -1100 0 1 {name=b5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -1100 0 0 {name=Mclk_nand_nb L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -1100 0 0 {name=g6 lab=pd_n}
C {lab_pin.sym} 420 -1130 0 1 {name=d6 lab=clk_stack}
C {lab_pin.sym} 420 -1070 0 1 {name=s6 lab=vss}
C {lab_pin.sym} 420 -1100 0 1 {name=b6 lab=vss}
T {small, the clock path runs every cycle} 170 -1060 0 0 0.2 0.2 {}
T {pd holds clk_buf low so the latch opens and clears} 170 -1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1300 0 0 {name=Mclk_buf_p L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -1300 0 0 {name=g7 lab=clk_n}
C {lab_pin.sym} 620 -1330 0 1 {name=s7 lab=vcc}
C {lab_pin.sym} 620 -1270 0 1 {name=d7 lab=clk_buf}
C {lab_pin.sym} 620 -1300 0 1 {name=b7 lab=vcc}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1100 0 0 {name=Mclk_buf_n L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -1100 0 0 {name=g8 lab=clk_n}
C {lab_pin.sym} 620 -1130 0 1 {name=d8 lab=clk_buf}
C {lab_pin.sym} 620 -1070 0 1 {name=s8 lab=vss}
C {lab_pin.sym} 620 -1100 0 1 {name=b8 lab=vss}
T {drives the latch, keeper and clock gate} 570 -1060 0 0 0.2 0.2 {}
T {REQUEST} 860 -1420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -1300 0 0 {name=Mrequest_nand_pa L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -1300 0 0 {name=g9 lab=pump_req}
C {lab_pin.sym} 920 -1330 0 1 {name=s9 lab=vcc}
C {lab_pin.sym} 920 -1270 0 1 {name=d9 lab=request_n}
C {lab_pin.sym} 920 -1300 0 1 {name=b9 lab=vcc}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -1300 0 0 {name=Mrequest_nand_pb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -1300 0 0 {name=g10 lab=en}
C {lab_pin.sym} 1120 -1330 0 1 {name=s10 lab=vcc}
C {lab_pin.sym} 1120 -1270 0 1 {name=d10 lab=request_n}
C {lab_pin.sym} 1120 -1300 0 1 {name=b10 lab=vcc}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -1300 0 0 {name=Mrequest_nand_pc L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -1300 0 0 {name=g11 lab=pd_n}
C {lab_pin.sym} 1320 -1330 0 1 {name=s11 lab=vcc}
C {lab_pin.sym} 1320 -1270 0 1 {name=d11 lab=request_n}
C {lab_pin.sym} 1320 -1300 0 1 {name=b11 lab=vcc}
C {sky130_fd_pr/nfet_01v8.sym} 900 -1100 0 0 {name=Mrequest_nand_na L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -1100 0 0 {name=g12 lab=pump_req}
C {lab_pin.sym} 920 -1130 0 1 {name=d12 lab=request_n}
C {lab_pin.sym} 920 -1070 0 1 {name=s12 lab=request_stack1}
C {lab_pin.sym} 920 -1100 0 1 {name=b12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -1100 0 0 {name=Mrequest_nand_nb L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -1100 0 0 {name=g13 lab=en}
C {lab_pin.sym} 1120 -1130 0 1 {name=d13 lab=request_stack1}
C {lab_pin.sym} 1120 -1070 0 1 {name=s13 lab=request_stack2}
C {lab_pin.sym} 1120 -1100 0 1 {name=b13 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -1100 0 0 {name=Mrequest_nand_nc L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -1100 0 0 {name=g14 lab=pd_n}
C {lab_pin.sym} 1320 -1130 0 1 {name=d14 lab=request_stack2}
C {lab_pin.sym} 1320 -1070 0 1 {name=s14 lab=vss}
C {lab_pin.sym} 1320 -1100 0 1 {name=b14 lab=vss}
T {pump_req comes from about 20 kohm, so it sees a single small gate pair} 870 -1060 0 0 0.2 0.2 {}
T {NMOS stack of three widened to 0.64} 870 -1040 0 0 0.2 0.2 {}
T {REQUEST LATCH} -40 -920 0 0 0.4 0.4 {}
T {open while clk_buf is low} -40 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=Mlatch_in_p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -800 0 0 {name=g15 lab=request_n}
C {lab_pin.sym} 20 -830 0 1 {name=s15 lab=vcc}
C {lab_pin.sym} 20 -770 0 1 {name=d15 lab=latch_stack_p}
C {lab_pin.sym} 20 -800 0 1 {name=b15 lab=vcc}
C {sky130_fd_pr/pfet_01v8.sym} 200 -800 0 0 {name=Mlatch_clock_p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -800 0 0 {name=g16 lab=clk_buf}
C {lab_pin.sym} 220 -830 0 1 {name=s16 lab=latch_stack_p}
C {lab_pin.sym} 220 -770 0 1 {name=d16 lab=latch_q}
C {lab_pin.sym} 220 -800 0 1 {name=b16 lab=vcc}
C {sky130_fd_pr/nfet_01v8.sym} 200 -600 0 0 {name=Mlatch_clock_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -600 0 0 {name=g17 lab=clk_n}
C {lab_pin.sym} 220 -630 0 1 {name=d17 lab=latch_q}
C {lab_pin.sym} 220 -570 0 1 {name=s17 lab=latch_stack_n}
C {lab_pin.sym} 220 -600 0 1 {name=b17 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=Mlatch_in_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -600 0 0 {name=g18 lab=request_n}
C {lab_pin.sym} 20 -630 0 1 {name=d18 lab=latch_stack_n}
C {lab_pin.sym} 20 -570 0 1 {name=s18 lab=vss}
C {lab_pin.sym} 20 -600 0 1 {name=b18 lab=vss}
T {PMOS stack sets the rising latch_q edge, widened to 0.84} -30 -560 0 0 0.2 0.2 {}
T {NMOS stack minimum size} -30 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -800 0 0 {name=Mlatch_inv_p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -800 0 0 {name=g19 lab=latch_q}
C {lab_pin.sym} 420 -830 0 1 {name=s19 lab=vcc}
C {lab_pin.sym} 420 -770 0 1 {name=d19 lab=latch_q_n}
C {lab_pin.sym} 420 -800 0 1 {name=b19 lab=vcc}
C {sky130_fd_pr/nfet_01v8.sym} 400 -600 0 0 {name=Mlatch_inv_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -600 0 0 {name=g20 lab=latch_q}
C {lab_pin.sym} 420 -630 0 1 {name=d20 lab=latch_q_n}
C {lab_pin.sym} 420 -570 0 1 {name=s20 lab=vss}
C {lab_pin.sym} 420 -600 0 1 {name=b20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -800 0 0 {name=Mkeeper_in_p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -800 0 0 {name=g21 lab=latch_q_n}
C {lab_pin.sym} 620 -830 0 1 {name=s21 lab=vcc}
C {lab_pin.sym} 620 -770 0 1 {name=d21 lab=keeper_stack_p}
C {lab_pin.sym} 620 -800 0 1 {name=b21 lab=vcc}
C {sky130_fd_pr/pfet_01v8.sym} 800 -800 0 0 {name=Mkeeper_clock_p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -800 0 0 {name=g22 lab=clk_n}
C {lab_pin.sym} 820 -830 0 1 {name=s22 lab=keeper_stack_p}
C {lab_pin.sym} 820 -770 0 1 {name=d22 lab=latch_q}
C {lab_pin.sym} 820 -800 0 1 {name=b22 lab=vcc}
C {sky130_fd_pr/nfet_01v8.sym} 800 -600 0 0 {name=Mkeeper_clock_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -600 0 0 {name=g23 lab=clk_buf}
C {lab_pin.sym} 820 -630 0 1 {name=d23 lab=latch_q}
C {lab_pin.sym} 820 -570 0 1 {name=s23 lab=keeper_stack_n}
C {lab_pin.sym} 820 -600 0 1 {name=b23 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -600 0 0 {name=Mkeeper_in_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -600 0 0 {name=g24 lab=latch_q_n}
C {lab_pin.sym} 620 -630 0 1 {name=d24 lab=keeper_stack_n}
C {lab_pin.sym} 620 -570 0 1 {name=s24 lab=vss}
C {lab_pin.sym} 620 -600 0 1 {name=b24 lab=vss}
T {minimum size, loads only the keeper} 370 -540 0 0 0.2 0.2 {}
T {keeper, minimum size, on only while the input stage is off} 570 -560 0 0 0.2 0.2 {}
T {CLOCK GATE} 1060 -920 0 0 0.4 0.4 {}
T {latch_q changes only while clk_buf is low, so gated_n cannot glitch} 1060 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -800 0 0 {name=Mgate_nand_pa L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -800 0 0 {name=g25 lab=latch_q}
C {lab_pin.sym} 1120 -830 0 1 {name=s25 lab=vcc}
C {lab_pin.sym} 1120 -770 0 1 {name=d25 lab=gated_n}
C {lab_pin.sym} 1120 -800 0 1 {name=b25 lab=vcc}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -800 0 0 {name=Mgate_nand_pb L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -800 0 0 {name=g26 lab=clk_buf}
C {lab_pin.sym} 1320 -830 0 1 {name=s26 lab=vcc}
C {lab_pin.sym} 1320 -770 0 1 {name=d26 lab=gated_n}
C {lab_pin.sym} 1320 -800 0 1 {name=b26 lab=vcc}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -600 0 0 {name=Mgate_nand_na L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -600 0 0 {name=g27 lab=latch_q}
C {lab_pin.sym} 1120 -630 0 1 {name=d27 lab=gated_n}
C {lab_pin.sym} 1120 -570 0 1 {name=s27 lab=gate_stack}
C {lab_pin.sym} 1120 -600 0 1 {name=b27 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -600 0 0 {name=Mgate_nand_nb L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -600 0 0 {name=g28 lab=clk_buf}
C {lab_pin.sym} 1320 -630 0 1 {name=d28 lab=gate_stack}
C {lab_pin.sym} 1320 -570 0 1 {name=s28 lab=vss}
C {lab_pin.sym} 1320 -600 0 1 {name=b28 lab=vss}
T {0.84 for a fast falling gated_n, which starts every phase} 1070 -560 0 0 0.2 0.2 {}
T {PHASE GENERATOR} -40 -420 0 0 0.4 0.4 {}
T {The clamp is released only when gated_n is high, the pass side is low (pass_pre_n) and its timer has run out (pass_hold_n).} -40 -390 0 0 0.2 0.2 {}
T {pass_pre_n must stay in the NAND3. Without it a high phase that ends just as phi_pass starts lets the clamp fall while phi_pass is still high.} -40 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=Mclamp_nand_pa L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=g29 lab=gated_n}
C {lab_pin.sym} 20 -330 0 1 {name=s29 lab=vcc}
C {lab_pin.sym} 20 -270 0 1 {name=d29 lab=clamp_pre}
C {lab_pin.sym} 20 -300 0 1 {name=b29 lab=vcc}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=Mclamp_nand_pb L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=g30 lab=pass_hold_n}
C {lab_pin.sym} 220 -330 0 1 {name=s30 lab=vcc}
C {lab_pin.sym} 220 -270 0 1 {name=d30 lab=clamp_pre}
C {lab_pin.sym} 220 -300 0 1 {name=b30 lab=vcc}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=Mclamp_nand_pc L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=g31 lab=pass_pre_n}
C {lab_pin.sym} 420 -330 0 1 {name=s31 lab=vcc}
C {lab_pin.sym} 420 -270 0 1 {name=d31 lab=clamp_pre}
C {lab_pin.sym} 420 -300 0 1 {name=b31 lab=vcc}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=Mclamp_nand_na L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=g32 lab=gated_n}
C {lab_pin.sym} 20 -130 0 1 {name=d32 lab=clamp_pre}
C {lab_pin.sym} 20 -70 0 1 {name=s32 lab=clamp_stack1}
C {lab_pin.sym} 20 -100 0 1 {name=b32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=Mclamp_nand_nb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=g33 lab=pass_hold_n}
C {lab_pin.sym} 220 -130 0 1 {name=d33 lab=clamp_stack1}
C {lab_pin.sym} 220 -70 0 1 {name=s33 lab=clamp_stack2}
C {lab_pin.sym} 220 -100 0 1 {name=b33 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=Mclamp_nand_nc L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=g34 lab=pass_pre_n}
C {lab_pin.sym} 420 -130 0 1 {name=d34 lab=clamp_stack2}
C {lab_pin.sym} 420 -70 0 1 {name=s34 lab=vss}
C {lab_pin.sym} 420 -100 0 1 {name=b34 lab=vss}
T {NMOS stack of three widened to 1.0} -30 -60 0 0 0.2 0.2 {}
T {PMOS 0.84, one device raises clamp_pre at the start of a phase} -30 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=Mclamp_taper_p L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=g35 lab=clamp_pre}
C {lab_pin.sym} 620 -330 0 1 {name=s35 lab=vcc}
C {lab_pin.sym} 620 -270 0 1 {name=d35 lab=clamp_pre_n}
C {lab_pin.sym} 620 -300 0 1 {name=b35 lab=vcc}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=Mclamp_taper_n L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=g36 lab=clamp_pre}
C {lab_pin.sym} 620 -130 0 1 {name=d36 lab=clamp_pre_n}
C {lab_pin.sym} 620 -70 0 1 {name=s36 lab=vss}
C {lab_pin.sym} 620 -100 0 1 {name=b36 lab=vss}
T {taper into the output stage and the pull-up timer} 570 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=Mclamp_out_p L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=g37 lab=clamp_pre_n}
C {lab_pin.sym} 820 -330 0 1 {name=s37 lab=vcc}
C {lab_pin.sym} 820 -270 0 1 {name=d37 lab=phi_clamp}
C {lab_pin.sym} 820 -300 0 1 {name=b37 lab=vcc}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=Mclamp_out_n L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=g38 lab=clamp_pre_n}
C {lab_pin.sym} 820 -130 0 1 {name=d38 lab=phi_clamp}
C {lab_pin.sym} 820 -70 0 1 {name=s38 lab=vss}
C {lab_pin.sym} 820 -100 0 1 {name=b38 lab=vss}
T {drives about 35 fF of wire and pump-stage logic} 770 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=Mpass_nor_pa L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -300 0 0 {name=g39 lab=gated_n}
C {lab_pin.sym} 1120 -330 0 1 {name=s39 lab=vcc}
C {lab_pin.sym} 1120 -270 0 1 {name=d39 lab=pass_stack}
C {lab_pin.sym} 1120 -300 0 1 {name=b39 lab=vcc}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=Mpass_nor_pb L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -300 0 0 {name=g40 lab=clamp_settled_n}
C {lab_pin.sym} 1320 -330 0 1 {name=s40 lab=pass_stack}
C {lab_pin.sym} 1320 -270 0 1 {name=d40 lab=pass_pre}
C {lab_pin.sym} 1320 -300 0 1 {name=b40 lab=vcc}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=Mpass_nor_na L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -100 0 0 {name=g41 lab=gated_n}
C {lab_pin.sym} 1120 -130 0 1 {name=d41 lab=pass_pre}
C {lab_pin.sym} 1120 -70 0 1 {name=s41 lab=vss}
C {lab_pin.sym} 1120 -100 0 1 {name=b41 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=Mpass_nor_nb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -100 0 0 {name=g42 lab=clamp_settled_n}
C {lab_pin.sym} 1320 -130 0 1 {name=d42 lab=pass_pre}
C {lab_pin.sym} 1320 -70 0 1 {name=s42 lab=vss}
C {lab_pin.sym} 1320 -100 0 1 {name=b42 lab=vss}
T {PMOS stack of two widened to 1.68} 1070 -60 0 0 0.2 0.2 {}
T {NMOS minimum size} 1070 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=Mpass_taper_p L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -300 0 0 {name=g43 lab=pass_pre}
C {lab_pin.sym} 1520 -330 0 1 {name=s43 lab=vcc}
C {lab_pin.sym} 1520 -270 0 1 {name=d43 lab=pass_pre_n}
C {lab_pin.sym} 1520 -300 0 1 {name=b43 lab=vcc}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -100 0 0 {name=Mpass_taper_n L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -100 0 0 {name=g44 lab=pass_pre}
C {lab_pin.sym} 1520 -130 0 1 {name=d44 lab=pass_pre_n}
C {lab_pin.sym} 1520 -70 0 1 {name=s44 lab=vss}
C {lab_pin.sym} 1520 -100 0 1 {name=b44 lab=vss}
T {taper into the output stage, NAND3 and pass timer} 1470 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=Mpass_out_p L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -300 0 0 {name=g45 lab=pass_pre_n}
C {lab_pin.sym} 1720 -330 0 1 {name=s45 lab=vcc}
C {lab_pin.sym} 1720 -270 0 1 {name=d45 lab=phi_pass}
C {lab_pin.sym} 1720 -300 0 1 {name=b45 lab=vcc}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -100 0 0 {name=Mpass_out_n L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -100 0 0 {name=g46 lab=pass_pre_n}
C {lab_pin.sym} 1720 -130 0 1 {name=d46 lab=phi_pass}
C {lab_pin.sym} 1720 -70 0 1 {name=s46 lab=vss}
C {lab_pin.sym} 1720 -100 0 1 {name=b46 lab=vss}
T {drives about 35 fF of wire and pump-stage logic} 1670 -60 0 0 0.2 0.2 {}
T {DEAD-TIME TIMERS} -40 80 0 0 0.4 0.4 {}
T {Each timer node is restored at once by a strong PMOS and discharged slowly into an NMOS gate capacitor by a long NMOS, whose gate is held at vcc, and a minimum switch.} -40 110 0 0 0.2 0.2 {}
T {Both timers discharge through a long NMOS, which varies less than a long PMOS from ff_hot to ss_cold.} -40 130 0 0 0.2 0.2 {}
T {The switch sits above the long NMOS, so the logic drives no long gate. Note that the linear long NMOS then discharges faster at ff_hot than at ss_cold.} -40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=Mclamp_timer_restore L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=g47 lab=phi_clamp}
C {lab_pin.sym} 20 170 0 1 {name=s47 lab=vcc}
C {lab_pin.sym} 20 230 0 1 {name=d47 lab=clamp_timer}
C {lab_pin.sym} 20 200 0 1 {name=b47 lab=vcc}
T {restores the timer when phi_clamp falls} -30 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Mclamp_timer_discharge L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=g48 lab=vcc}
C {lab_pin.sym} 20 370 0 1 {name=d48 lab=clamp_timer_tail}
C {lab_pin.sym} 20 430 0 1 {name=s48 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=b48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -150 400 0 0 {name=Mclamp_timer_switch L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -170 400 0 0 {name=g48s lab=phi_clamp}
C {lab_pin.sym} -130 370 0 1 {name=d48s lab=clamp_timer}
C {lab_pin.sym} -130 430 0 1 {name=s48s lab=clamp_timer_tail}
C {lab_pin.sym} -130 400 0 1 {name=b48s lab=vss}
T {L=2 sets the rising dead time} -30 450 0 0 0.2 0.2 {}
T {minimum switch} -190 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Mclamp_timer_cap L=1 W=1.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=g49 lab=clamp_timer}
C {lab_pin.sym} 20 570 0 1 {name=d49 lab=vss}
C {lab_pin.sym} 20 630 0 1 {name=s49 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=b49 lab=vss}
T {timer capacitor, about 0.9 ns rising dead time at tt} -30 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=Mclamp_square1_p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=g50 lab=clamp_timer}
C {lab_pin.sym} 220 170 0 1 {name=s50 lab=vcc}
C {lab_pin.sym} 220 230 0 1 {name=d50 lab=clamp_timer_n}
C {lab_pin.sym} 220 200 0 1 {name=b50 lab=vcc}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=Mclamp_square1_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 400 0 0 {name=g51 lab=clamp_timer}
C {lab_pin.sym} 220 370 0 1 {name=d51 lab=clamp_timer_n}
C {lab_pin.sym} 220 430 0 1 {name=s51 lab=vss}
C {lab_pin.sym} 220 400 0 1 {name=b51 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=Mclamp_square2_p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=g52 lab=clamp_timer_n}
C {lab_pin.sym} 420 170 0 1 {name=s52 lab=vcc}
C {lab_pin.sym} 420 230 0 1 {name=d52 lab=clamp_settled_n}
C {lab_pin.sym} 420 200 0 1 {name=b52 lab=vcc}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=Mclamp_square2_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 400 0 0 {name=g53 lab=clamp_timer_n}
C {lab_pin.sym} 420 370 0 1 {name=d53 lab=clamp_settled_n}
C {lab_pin.sym} 420 430 0 1 {name=s53 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=b53 lab=vss}
T {squaring pair, minimum size} 170 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=Mpass_timer_restore L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 200 0 0 {name=g54 lab=pass_pre_n}
C {lab_pin.sym} 720 170 0 1 {name=s54 lab=vcc}
C {lab_pin.sym} 720 230 0 1 {name=d54 lab=pass_timer}
C {lab_pin.sym} 720 200 0 1 {name=b54 lab=vcc}
T {W=3 so that even a partial pass pulse charges the timer fully and the falling dead time holds} 670 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=Mpass_timer_discharge L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 400 0 0 {name=g55 lab=vcc}
C {lab_pin.sym} 720 370 0 1 {name=d55 lab=pass_timer_tail}
C {lab_pin.sym} 720 430 0 1 {name=s55 lab=vss}
C {lab_pin.sym} 720 400 0 1 {name=b55 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 550 400 0 0 {name=Mpass_timer_switch L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 530 400 0 0 {name=g55s lab=pass_pre_n}
C {lab_pin.sym} 570 370 0 1 {name=d55s lab=pass_timer}
C {lab_pin.sym} 570 430 0 1 {name=s55s lab=pass_timer_tail}
C {lab_pin.sym} 570 400 0 1 {name=b55s lab=vss}
T {L=2 sets the falling dead time} 670 450 0 0 0.2 0.2 {}
T {minimum switch} 510 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=Mpass_timer_cap L=1 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 600 0 0 {name=g56 lab=pass_timer}
C {lab_pin.sym} 720 570 0 1 {name=d56 lab=vss}
C {lab_pin.sym} 720 630 0 1 {name=s56 lab=vss}
C {lab_pin.sym} 720 600 0 1 {name=b56 lab=vss}
T {timer capacitor, larger than the clamp one because this path starts a stage earlier and squares with one inverter} 670 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=Mpass_square_p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 200 0 0 {name=g57 lab=pass_timer}
C {lab_pin.sym} 920 170 0 1 {name=s57 lab=vcc}
C {lab_pin.sym} 920 230 0 1 {name=d57 lab=pass_hold_n}
C {lab_pin.sym} 920 200 0 1 {name=b57 lab=vcc}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=Mpass_square_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 400 0 0 {name=g58 lab=pass_timer}
C {lab_pin.sym} 920 370 0 1 {name=d58 lab=pass_hold_n}
C {lab_pin.sym} 920 430 0 1 {name=s58 lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=b58 lab=vss}
T {minimum size} 870 450 0 0 0.2 0.2 {}
T {PUMP DRIVER} -40 780 0 0 0.4 0.4 {}
T {Each side turns on 0.6 to 0.9 ns after its phase and off with it, and phi_pump floats in between.} -40 810 0 0 0.2 0.2 {}
T {Here the switch sits below the long NMOS, which keeps the discharge saturated and the delays as the pump stage expects.} -40 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=Mpullup_timer_restore L=0.6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=g59 lab=clamp_pre_n}
C {lab_pin.sym} 20 870 0 1 {name=s59 lab=vcc}
C {lab_pin.sym} 20 930 0 1 {name=d59 lab=pullup_timer}
C {lab_pin.sym} 20 900 0 1 {name=b59 lab=vcc}
T {turns the pull-up off as phi_clamp rises, weak (L=0.6) because the pull-down starts over 1.3 ns later} -30 950 0 0 0.2 0.2 {}
T {minimum switch} -190 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=Mpullup_timer_discharge L=1.8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=g60 lab=vcc}
C {lab_pin.sym} 20 1070 0 1 {name=d60 lab=pullup_timer}
C {lab_pin.sym} 20 1130 0 1 {name=s60 lab=pullup_timer_tail}
C {lab_pin.sym} 20 1100 0 1 {name=b60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -150 1100 0 0 {name=Mpullup_timer_switch L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -170 1100 0 0 {name=g60s lab=clamp_pre_n}
C {lab_pin.sym} -130 1070 0 1 {name=d60s lab=pullup_timer_tail}
C {lab_pin.sym} -130 1130 0 1 {name=s60s lab=vss}
C {lab_pin.sym} -130 1100 0 1 {name=b60s lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=Mpullup_timer_cap L=0.5 W=1.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1300 0 0 {name=g61 lab=pullup_timer}
C {lab_pin.sym} 20 1270 0 1 {name=d61 lab=vss}
C {lab_pin.sym} 20 1330 0 1 {name=s61 lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=b61 lab=vss}
T {L=1.8 and this capacitor set the pull-up delay after phi_clamp falls, about 0.7 ns at tt} -30 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=Mpullup_square_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 900 0 0 {name=g62 lab=pullup_timer}
C {lab_pin.sym} 220 870 0 1 {name=s62 lab=vcc}
C {lab_pin.sym} 220 930 0 1 {name=d62 lab=pullup_pre}
C {lab_pin.sym} 220 900 0 1 {name=b62 lab=vcc}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=Mpullup_square_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1100 0 0 {name=g63 lab=pullup_timer}
C {lab_pin.sym} 220 1070 0 1 {name=d63 lab=pullup_pre}
C {lab_pin.sym} 220 1130 0 1 {name=s63 lab=vss}
C {lab_pin.sym} 220 1100 0 1 {name=b63 lab=vss}
T {W=1 PMOS for the turn-on edge, NMOS minimum} 170 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=Mpullup_driver_p L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 900 0 0 {name=g64 lab=pullup_pre}
C {lab_pin.sym} 420 870 0 1 {name=s64 lab=vcc}
C {lab_pin.sym} 420 930 0 1 {name=d64 lab=pullup_gate}
C {lab_pin.sym} 420 900 0 1 {name=b64 lab=vcc}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=Mpullup_driver_n L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1100 0 0 {name=g65 lab=pullup_pre}
C {lab_pin.sym} 420 1070 0 1 {name=d65 lab=pullup_gate}
C {lab_pin.sym} 420 1130 0 1 {name=s65 lab=vss}
C {lab_pin.sym} 420 1100 0 1 {name=b65 lab=vss}
T {W=0.8 turns the pull-up on over about 0.4 ns, which keeps n3 low as phi_pump starts to rise} 370 1150 0 0 0.2 0.2 {}
T {W=3 PMOS turns the pull-up off well before the pull-down starts} 370 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 900 0 0 {name=Mpulldown_timer_restore L=0.8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 900 0 0 {name=g66 lab=pass_pre}
C {lab_pin.sym} 720 870 0 1 {name=s66 lab=vcc}
C {lab_pin.sym} 720 930 0 1 {name=d66 lab=pulldown_timer}
C {lab_pin.sym} 720 900 0 1 {name=b66 lab=vcc}
T {turns the pull-down off as phi_pass falls, weak (L=0.8) because the pull-up starts over 1.3 ns later} 670 950 0 0 0.2 0.2 {}
T {minimum switch} 510 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1100 0 0 {name=Mpulldown_timer_discharge L=2.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1100 0 0 {name=g67 lab=vcc}
C {lab_pin.sym} 720 1070 0 1 {name=d67 lab=pulldown_timer}
C {lab_pin.sym} 720 1130 0 1 {name=s67 lab=pulldown_timer_tail}
C {lab_pin.sym} 720 1100 0 1 {name=b67 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 550 1100 0 0 {name=Mpulldown_timer_switch L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 530 1100 0 0 {name=g67s lab=pass_pre}
C {lab_pin.sym} 570 1070 0 1 {name=d67s lab=pulldown_timer_tail}
C {lab_pin.sym} 570 1130 0 1 {name=s67s lab=vss}
C {lab_pin.sym} 570 1100 0 1 {name=b67s lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 1300 0 0 {name=Mpulldown_timer_cap L=0.5 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1300 0 0 {name=g68 lab=pulldown_timer}
C {lab_pin.sym} 720 1270 0 1 {name=d68 lab=vss}
C {lab_pin.sym} 720 1330 0 1 {name=s68 lab=vss}
C {lab_pin.sym} 720 1300 0 1 {name=b68 lab=vss}
T {L=2.5 and this capacitor set the pull-down delay after phi_pass rises, about 0.75 ns at tt} 670 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=Mpulldown_driver_p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 900 0 0 {name=g69 lab=pulldown_timer}
C {lab_pin.sym} 920 870 0 1 {name=s69 lab=vcc}
C {lab_pin.sym} 920 930 0 1 {name=d69 lab=pulldown_gate}
C {lab_pin.sym} 920 900 0 1 {name=b69 lab=vcc}
C {sky130_fd_pr/nfet_01v8.sym} 900 1100 0 0 {name=Mpulldown_driver_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1100 0 0 {name=g70 lab=pulldown_timer}
C {lab_pin.sym} 920 1070 0 1 {name=d70 lab=pulldown_gate}
C {lab_pin.sym} 920 1130 0 1 {name=s70 lab=vss}
C {lab_pin.sym} 920 1100 0 1 {name=b70 lab=vss}
T {drives the 2.75 um2 gate of the pull-down} 870 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 900 0 0 {name=Mpump_pullup L=0.5 W=54 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 900 0 0 {name=g71 lab=pullup_gate}
C {lab_pin.sym} 1220 870 0 1 {name=s71 lab=vcc}
C {lab_pin.sym} 1220 930 0 1 {name=d71 lab=phi_pump}
C {lab_pin.sym} 1220 900 0 1 {name=b71 lab=vcc}
T {slew-limited pull-up into Cp, 5 V because phi_pump is kicked beyond the rails while it floats} 1170 950 0 0 0.2 0.2 {}
T {no narrower, because the rise at ss_cold sets the longer half period} 1170 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1100 0 0 {name=Mpump_pulldown L=0.5 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 1100 0 0 {name=g72 lab=pulldown_gate}
C {lab_pin.sym} 1220 1070 0 1 {name=d72 lab=phi_pump}
C {lab_pin.sym} 1220 1130 0 1 {name=s72 lab=vss}
C {lab_pin.sym} 1220 1100 0 1 {name=b72 lab=vss}
T {current-limited pull-down, 10 to 90% fall of 2.5 to 4.2 ns from ff_hot to ss_cold, 5 V like the pull-up} 1170 1150 0 0 0.2 0.2 {}
T {W=14 keeps the falling half period under 9 ns at the slow corners and crossings} 1170 1170 0 0 0.2 0.2 {}
T {WIRE LOADS} -40 1480 0 0 0.4 0.4 {}
C {capa.sym} 0 1600 0 0 {name=Cclk_buf_wire value=5f m=1}
C {lab_pin.sym} 0 1570 0 1 {name=pc1 lab=clk_buf}
C {lab_pin.sym} 0 1630 0 1 {name=mc1 lab=vss}
T {wire load estimate} 20 1590 0 0 0.2 0.2 {}
C {capa.sym} 300 1600 0 0 {name=Cgated_n_wire value=5f m=1}
C {lab_pin.sym} 300 1570 0 1 {name=pc2 lab=gated_n}
C {lab_pin.sym} 300 1630 0 1 {name=mc2 lab=vss}
T {wire load estimate} 320 1590 0 0 0.2 0.2 {}
C {capa.sym} 600 1600 0 0 {name=Cpullup_gate_wire value=10f m=1}
C {lab_pin.sym} 600 1570 0 1 {name=pc3 lab=pullup_gate}
C {lab_pin.sym} 600 1630 0 1 {name=mc3 lab=vss}
T {wire load estimate} 620 1590 0 0 0.2 0.2 {}
C {capa.sym} 900 1600 0 0 {name=Cpulldown_gate_wire value=5f m=1}
C {lab_pin.sym} 900 1570 0 1 {name=pc4 lab=pulldown_gate}
C {lab_pin.sym} 900 1630 0 1 {name=mc4 lab=vss}
T {wire load estimate} 920 1590 0 0 0.2 0.2 {}
