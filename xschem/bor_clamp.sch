v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=VBP}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=VBN}
C {devices/ipin.sym} -400 -500 0 0 {name=p6 lab=VREF}
C {devices/ipin.sym} -400 -480 0 0 {name=p7 lab=CMP}
C {devices/ipin.sym} -400 -460 0 0 {name=p8 lab=RDY}
C {devices/ipin.sym} -400 -380 0 0 {name=p12 lab=LOWB}
C {devices/opin.sym} -400 -440 0 0 {name=p9 lab=OK}
C {devices/opin.sym} -400 -420 0 0 {name=p10 lab=PG}
C {devices/opin.sym} -400 -400 0 0 {name=p11 lab=RST_N}
C {sky130_fd_pr/pfet3_01v8.sym} 0 0 0 0 {name=M_TAIL W=5 L=2 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=TAIL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
T {5/2: one tail unit, Iref from VBP} -20 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 340 0 0 0 {name=M_REP1 W=0.8 L=20 body=TAIL nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 30 0 1 {name=l4 lab=R1}
C {devices/lab_pin.sym} 320 0 0 0 {name=l5 lab=VREF}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l6 lab=TAIL}
T {0.8/20: replica input, well on its tail} 320 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 680 0 0 0 {name=M_REP2 W=0.8 L=20 body=TAIL nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 30 0 1 {name=l7 lab=R2}
C {devices/lab_pin.sym} 660 0 0 0 {name=l8 lab=VREF}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l9 lab=R1}
T {0.8/20: replica input, well on its tail} 660 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1020 0 0 0 {name=M_REP3 W=0.8 L=20 body=TAIL nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l10 lab=R3}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l11 lab=VREF}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l12 lab=R2}
T {0.8/20: replica input, well on its tail} 1000 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1360 0 0 0 {name=M_REP4 W=0.8 L=10 body=TAIL nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 30 0 1 {name=l13 lab=X}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l14 lab=VREF}
C {devices/lab_pin.sym} 1380 -30 0 1 {name=l15 lab=R3}
T {0.8/10: hysteresis segment, shorted while OK is high} 1340 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1700 0 0 0 {name=M_BYP W=0.42 L=0.35 body=TAIL nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l16 lab=X}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l17 lab=OKB}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l18 lab=R3}
T {0.42/0.35: bypass switch} 1680 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 260 0 0 {name=M_SINK1 W=5 L=2 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=X}
C {devices/lab_pin.sym} -20 260 0 0 {name=l20 lab=VBN}
C {devices/lab_pin.sym} 20 290 0 1 {name=l21 lab=SINK}
T {5/2 pair in series: Iref/2 sink} -20 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 340 260 0 0 {name=M_SINK2 W=5 L=2 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 230 0 1 {name=l22 lab=SINK}
C {devices/lab_pin.sym} 320 260 0 0 {name=l23 lab=VBN}
C {devices/lab_pin.sym} 360 290 0 1 {name=l24 lab=VSS}
T {5/2: second sink unit} 320 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 680 260 0 0 {name=M_LEAK W=0.42 L=0.35 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 230 0 1 {name=l25 lab=X}
C {devices/lab_pin.sym} 660 260 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 700 290 0 1 {name=l27 lab=VSS}
T {off-state leaker: holds X low with no bias} 660 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1020 260 0 0 {name=M_OKN1 W=0.42 L=0.35 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 230 0 1 {name=l28 lab=OKB}
C {devices/lab_pin.sym} 1000 260 0 0 {name=l29 lab=X}
C {devices/lab_pin.sym} 1040 290 0 1 {name=l30 lab=OKN}
T {L=0.35: low leakage at 125 C} 1000 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1360 260 0 0 {name=M_OKN2 W=0.42 L=0.35 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 230 0 1 {name=l31 lab=OKN}
C {devices/lab_pin.sym} 1340 260 0 0 {name=l32 lab=EN}
C {devices/lab_pin.sym} 1380 290 0 1 {name=l33 lab=VSS}
T {L=0.35: low leakage at 125 C} 1340 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1700 260 0 0 {name=M_OKP1 W=0.42 L=0.35 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 290 0 1 {name=l34 lab=OKB}
C {devices/lab_pin.sym} 1680 260 0 0 {name=l35 lab=X}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l36 lab=VDD}
T {L=0.35: low leakage at 125 C} 1680 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 520 0 0 {name=M_OKP2 W=0.42 L=0.35 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 1 {name=l37 lab=OKB}
C {devices/lab_pin.sym} -20 520 0 0 {name=l38 lab=EN}
C {devices/lab_pin.sym} 20 490 0 1 {name=l39 lab=VDD}
T {L=0.35: low leakage at 125 C} -20 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 340 520 0 0 {name=M_OKIN W=0.42 L=0.35 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 490 0 1 {name=l40 lab=OK}
C {devices/lab_pin.sym} 320 520 0 0 {name=l41 lab=OKB}
C {devices/lab_pin.sym} 360 550 0 1 {name=l42 lab=VSS}
T {L=0.35: low leakage at 125 C} 320 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 680 520 0 0 {name=M_OKIP W=0.84 L=0.35 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 550 0 1 {name=l43 lab=OK}
C {devices/lab_pin.sym} 660 520 0 0 {name=l44 lab=OKB}
C {devices/lab_pin.sym} 700 490 0 1 {name=l45 lab=VDD}
T {2x pull-up} 660 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1020 520 0 0 {name=M_PGN1 W=0.65 L=0.35 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 490 0 1 {name=l46 lab=PGB}
C {devices/lab_pin.sym} 1000 520 0 0 {name=l47 lab=CMP}
C {devices/lab_pin.sym} 1040 550 0 1 {name=l48 lab=PG1}
T {NAND4 stack, L=0.35} 1000 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1360 520 0 0 {name=M_PGN2 W=0.65 L=0.35 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 490 0 1 {name=l49 lab=PG1}
C {devices/lab_pin.sym} 1340 520 0 0 {name=l50 lab=OK}
C {devices/lab_pin.sym} 1380 550 0 1 {name=l51 lab=PG2}
T {NAND4 stack, L=0.35} 1340 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1700 520 0 0 {name=M_PGN3 W=0.65 L=0.35 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 490 0 1 {name=l52 lab=PG2}
C {devices/lab_pin.sym} 1680 520 0 0 {name=l53 lab=EN}
C {devices/lab_pin.sym} 1720 550 0 1 {name=l54 lab=PG3}
T {NAND4 stack, L=0.35} 1680 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 780 0 0 {name=M_PGP1 W=0.42 L=0.35 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 1 {name=l55 lab=PGB}
C {devices/lab_pin.sym} -20 780 0 0 {name=l56 lab=CMP}
C {devices/lab_pin.sym} 20 750 0 1 {name=l57 lab=VDD}
T {L=0.35: low leakage at 125 C} -20 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 340 780 0 0 {name=M_PGP2 W=0.42 L=0.35 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 810 0 1 {name=l58 lab=PGB}
C {devices/lab_pin.sym} 320 780 0 0 {name=l59 lab=OK}
C {devices/lab_pin.sym} 360 750 0 1 {name=l60 lab=VDD}
T {L=0.35: low leakage at 125 C} 320 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 680 780 0 0 {name=M_PGP3 W=0.42 L=0.35 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 810 0 1 {name=l61 lab=PGB}
C {devices/lab_pin.sym} 660 780 0 0 {name=l62 lab=EN}
C {devices/lab_pin.sym} 700 750 0 1 {name=l63 lab=VDD}
T {L=0.35: low leakage at 125 C} 660 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1020 780 0 0 {name=M_PGIN W=0.65 L=0.35 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 750 0 1 {name=l64 lab=PG}
C {devices/lab_pin.sym} 1000 780 0 0 {name=l65 lab=PGB}
C {devices/lab_pin.sym} 1040 810 0 1 {name=l66 lab=VSS}
T {drives four RESET_B pins} 1000 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1360 780 0 0 {name=M_PGIP W=1.3 L=0.35 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 810 0 1 {name=l67 lab=PG}
C {devices/lab_pin.sym} 1340 780 0 0 {name=l68 lab=PGB}
C {devices/lab_pin.sym} 1380 750 0 1 {name=l69 lab=VDD}
T {2x pull-up} 1340 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1700 780 0 0 {name=M_RSTN1 W=0.65 L=0.35 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 750 0 1 {name=l70 lab=RSTB}
C {devices/lab_pin.sym} 1680 780 0 0 {name=l71 lab=RDY}
C {devices/lab_pin.sym} 1720 810 0 1 {name=l72 lab=RST1}
T {NAND4 stack, L=0.35} 1680 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 1040 0 0 {name=M_RSTN2 W=0.65 L=0.35 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l73 lab=RST1}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l74 lab=OK}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l75 lab=RST2}
T {NAND4 stack, L=0.35} -20 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 340 1040 0 0 {name=M_RSTN3 W=0.65 L=0.35 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1010 0 1 {name=l76 lab=RST2}
C {devices/lab_pin.sym} 320 1040 0 0 {name=l77 lab=EN}
C {devices/lab_pin.sym} 360 1070 0 1 {name=l78 lab=RST3}
T {NAND4 stack, L=0.35} 320 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 680 1040 0 0 {name=M_RSTP1 W=0.42 L=0.35 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1070 0 1 {name=l79 lab=RSTB}
C {devices/lab_pin.sym} 660 1040 0 0 {name=l80 lab=RDY}
C {devices/lab_pin.sym} 700 1010 0 1 {name=l81 lab=VDD}
T {L=0.35: low leakage at 125 C} 660 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1020 1040 0 0 {name=M_RSTP2 W=0.42 L=0.35 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1070 0 1 {name=l82 lab=RSTB}
C {devices/lab_pin.sym} 1000 1040 0 0 {name=l83 lab=OK}
C {devices/lab_pin.sym} 1040 1010 0 1 {name=l84 lab=VDD}
T {L=0.35: low leakage at 125 C} 1000 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1360 1040 0 0 {name=M_RSTP3 W=0.42 L=0.35 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1070 0 1 {name=l85 lab=RSTB}
C {devices/lab_pin.sym} 1340 1040 0 0 {name=l86 lab=EN}
C {devices/lab_pin.sym} 1380 1010 0 1 {name=l87 lab=VDD}
T {L=0.35: low leakage at 125 C} 1340 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1700 1040 0 0 {name=M_RSTIN W=1 L=0.35 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1010 0 1 {name=l88 lab=RST_N}
C {devices/lab_pin.sym} 1680 1040 0 0 {name=l89 lab=RSTB}
C {devices/lab_pin.sym} 1720 1070 0 1 {name=l90 lab=VSS}
T {drives buf_4 and 50 fF wire} 1680 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 1300 0 0 {name=M_RSTIP W=2 L=0.35 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l91 lab=RST_N}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l92 lab=RSTB}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l93 lab=VDD}
T {2x pull-up} -20 1345 0 0 0.15 0.15 {}
T {wake filter: PG waits until CMP and OK have held high for about 4 us} -20 1440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 1560 0 0 {name=M_PGN4 W=0.65 L=0.35 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l301 lab=PG3}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l302 lab=READY}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l303 lab=PG4}
T {NAND5 stack, L=0.35} -20 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 340 1560 0 0 {name=M_PGP4 W=0.42 L=0.35 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1530 0 1 {name=l304 lab=VDD}
C {devices/lab_pin.sym} 320 1560 0 0 {name=l305 lab=READY}
C {devices/lab_pin.sym} 360 1590 0 1 {name=l306 lab=PGB}
T {L=0.35: low leakage at 125 C} 320 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 680 1560 0 0 {name=M_BOTHN1 W=0.42 L=0.35 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1530 0 1 {name=l307 lab=BOTHB}
C {devices/lab_pin.sym} 660 1560 0 0 {name=l308 lab=CMP}
C {devices/lab_pin.sym} 700 1590 0 1 {name=l309 lab=BOTHN}
T {NAND2 of CMP and OK} 660 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1020 1560 0 0 {name=M_BOTHN2 W=0.42 L=0.35 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1530 0 1 {name=l310 lab=BOTHN}
C {devices/lab_pin.sym} 1000 1560 0 0 {name=l311 lab=OK}
C {devices/lab_pin.sym} 1040 1590 0 1 {name=l312 lab=VSS}
T {NAND2 of CMP and OK} 1000 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1360 1560 0 0 {name=M_BOTHP1 W=0.42 L=0.35 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1530 0 1 {name=l313 lab=VDD}
C {devices/lab_pin.sym} 1340 1560 0 0 {name=l314 lab=CMP}
C {devices/lab_pin.sym} 1380 1590 0 1 {name=l315 lab=BOTHB}
T {NAND2 of CMP and OK} 1340 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1700 1560 0 0 {name=M_BOTHP2 W=0.42 L=0.35 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1530 0 1 {name=l316 lab=VDD}
C {devices/lab_pin.sym} 1680 1560 0 0 {name=l317 lab=OK}
C {devices/lab_pin.sym} 1720 1590 0 1 {name=l318 lab=BOTHB}
T {NAND2 of CMP and OK} 1680 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 1820 0 0 {name=M_BOTHIP W=0.42 L=0.35 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l319 lab=VDD}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l320 lab=BOTHB}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l321 lab=BOTH}
T {drives the filter resistor} -20 1865 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 340 1820 0 0 {name=M_BOTHIN W=0.42 L=0.35 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1790 0 1 {name=l322 lab=BOTH}
C {devices/lab_pin.sym} 320 1820 0 0 {name=l323 lab=BOTHB}
C {devices/lab_pin.sym} 360 1850 0 1 {name=l324 lab=VSS}
T {drives the filter resistor} 320 1865 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 680 1820 0 0 {name=M_FILTDIS W=0.42 L=0.35 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1790 0 1 {name=l325 lab=FILT}
C {devices/lab_pin.sym} 660 1820 0 0 {name=l326 lab=BOTHB}
C {devices/lab_pin.sym} 700 1850 0 1 {name=l327 lab=VSS}
T {empties the filter at once, so PG falls undelayed} 660 1865 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1020 1820 0 0 {name=M_FILTIP W=1 L=0.35 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1790 0 1 {name=l328 lab=VDD}
C {devices/lab_pin.sym} 1000 1820 0 0 {name=l329 lab=FILT}
C {devices/lab_pin.sym} 1040 1850 0 1 {name=l330 lab=FILTB}
T {W 1 keeps the threshold near mid-supply} 1000 1865 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1360 1820 0 0 {name=M_FILTIN W=0.42 L=0.35 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1790 0 1 {name=l331 lab=FILTB}
C {devices/lab_pin.sym} 1340 1820 0 0 {name=l332 lab=FILT}
C {devices/lab_pin.sym} 1380 1850 0 1 {name=l333 lab=VSS}
T {filter detector} 1340 1865 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 2080 0 0 {name=M_RDP W=0.42 L=0.35 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l334 lab=VDD}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l335 lab=FILTB}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l336 lab=READY}
T {READY buffer} -20 2125 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 340 2080 0 0 {name=M_RDN W=0.42 L=0.35 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 2050 0 1 {name=l337 lab=READY}
C {devices/lab_pin.sym} 320 2080 0 0 {name=l338 lab=FILTB}
C {devices/lab_pin.sym} 360 2110 0 1 {name=l339 lab=VSS}
T {READY buffer} 320 2125 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 2080 0 0 {name=R_FILT1 L=180 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 2050 0 1 {name=l340 lab=BOTH}
C {devices/lab_pin.sym} 680 2080 0 0 {name=l341 lab=VSS}
C {devices/lab_pin.sym} 700 2110 0 1 {name=l342 lab=FILT1}
T {0.35/180, 1 of 16: 2.9 MOhm in all} 660 2125 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 2080 0 0 {name=R_FILT2 L=180 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 2050 0 1 {name=l343 lab=FILT1}
C {devices/lab_pin.sym} 1020 2080 0 0 {name=l344 lab=VSS}
C {devices/lab_pin.sym} 1040 2110 0 1 {name=l345 lab=FILT2}
T {0.35/180, 1 of 16: 2.9 MOhm in all} 1000 2125 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1380 2080 0 0 {name=R_FILT3 L=180 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 2050 0 1 {name=l346 lab=FILT2}
C {devices/lab_pin.sym} 1360 2080 0 0 {name=l347 lab=VSS}
C {devices/lab_pin.sym} 1380 2110 0 1 {name=l348 lab=FILT3}
T {0.35/180, 1 of 16: 2.9 MOhm in all} 1340 2125 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1720 2080 0 0 {name=R_FILT4 L=180 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1720 2050 0 1 {name=l349 lab=FILT3}
C {devices/lab_pin.sym} 1700 2080 0 0 {name=l350 lab=VSS}
C {devices/lab_pin.sym} 1720 2110 0 1 {name=l351 lab=FILT4}
T {0.35/180, 1 of 16: 2.9 MOhm in all} 1680 2125 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2060 2080 0 0 {name=C_FILT model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2060 2050 0 1 {name=l352 lab=FILT}
C {devices/lab_pin.sym} 2060 2110 0 1 {name=l353 lab=VSS}
T {32x32 MIM, 2 pF: tau 5.8 us, so a pulse under 2 us never reaches the detector} 2040 2125 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 2340 0 0 {name=R_FILT5 L=180 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 2310 0 1 {name=l401 lab=FILT4}
C {devices/lab_pin.sym} 680 2340 0 0 {name=l402 lab=VSS}
C {devices/lab_pin.sym} 700 2370 0 1 {name=l403 lab=FILT5}
T {0.35/180, 1 of 16: 2.9 MOhm in all} 660 2385 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 2340 0 0 {name=R_FILT6 L=180 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 2310 0 1 {name=l404 lab=FILT5}
C {devices/lab_pin.sym} 1020 2340 0 0 {name=l405 lab=VSS}
C {devices/lab_pin.sym} 1040 2370 0 1 {name=l406 lab=FILT6}
T {0.35/180, 1 of 16: 2.9 MOhm in all} 1000 2385 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1380 2340 0 0 {name=R_FILT7 L=180 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 2310 0 1 {name=l407 lab=FILT6}
C {devices/lab_pin.sym} 1360 2340 0 0 {name=l408 lab=VSS}
C {devices/lab_pin.sym} 1380 2370 0 1 {name=l409 lab=FILT7}
T {0.35/180, 1 of 16: 2.9 MOhm in all} 1340 2385 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1720 2340 0 0 {name=R_FILT8 L=180 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1720 2310 0 1 {name=l410 lab=FILT7}
C {devices/lab_pin.sym} 1700 2340 0 0 {name=l411 lab=VSS}
C {devices/lab_pin.sym} 1720 2370 0 1 {name=l412 lab=FILT8}
T {0.35/180, 1 of 16: 2.9 MOhm in all} 1680 2385 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 2600 0 0 {name=R_FILT9 L=180 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 2570 0 1 {name=l501 lab=FILT8}
C {devices/lab_pin.sym} 680 2600 0 0 {name=l502 lab=VSS}
C {devices/lab_pin.sym} 700 2630 0 1 {name=l503 lab=FILT9}
T {0.35/180, 1 of 16: 2.9 MOhm in all} 660 2645 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 2600 0 0 {name=R_FILT10 L=180 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 2570 0 1 {name=l504 lab=FILT9}
C {devices/lab_pin.sym} 1020 2600 0 0 {name=l505 lab=VSS}
C {devices/lab_pin.sym} 1040 2630 0 1 {name=l506 lab=FILT10}
T {0.35/180, 1 of 16: 2.9 MOhm in all} 1000 2645 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1380 2600 0 0 {name=R_FILT11 L=180 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 2570 0 1 {name=l507 lab=FILT10}
C {devices/lab_pin.sym} 1360 2600 0 0 {name=l508 lab=VSS}
C {devices/lab_pin.sym} 1380 2630 0 1 {name=l509 lab=FILT11}
T {0.35/180, 1 of 16: 2.9 MOhm in all} 1340 2645 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1720 2600 0 0 {name=R_FILT12 L=180 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1720 2570 0 1 {name=l510 lab=FILT11}
C {devices/lab_pin.sym} 1700 2600 0 0 {name=l511 lab=VSS}
C {devices/lab_pin.sym} 1720 2630 0 1 {name=l512 lab=FILT12}
T {0.35/180, 1 of 16: 2.9 MOhm in all} 1680 2645 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 2860 0 0 {name=R_FILT13 L=180 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 2830 0 1 {name=l513 lab=FILT12}
C {devices/lab_pin.sym} 680 2860 0 0 {name=l514 lab=VSS}
C {devices/lab_pin.sym} 700 2890 0 1 {name=l515 lab=FILT13}
T {0.35/180, 1 of 16: 2.9 MOhm in all} 660 2905 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 2860 0 0 {name=R_FILT14 L=180 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 2830 0 1 {name=l516 lab=FILT13}
C {devices/lab_pin.sym} 1020 2860 0 0 {name=l517 lab=VSS}
C {devices/lab_pin.sym} 1040 2890 0 1 {name=l518 lab=FILT14}
T {0.35/180, 1 of 16: 2.9 MOhm in all} 1000 2905 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1380 2860 0 0 {name=R_FILT15 L=180 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 2830 0 1 {name=l519 lab=FILT14}
C {devices/lab_pin.sym} 1360 2860 0 0 {name=l520 lab=VSS}
C {devices/lab_pin.sym} 1380 2890 0 1 {name=l521 lab=FILT15}
T {0.35/180, 1 of 16: 2.9 MOhm in all} 1340 2905 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1720 2860 0 0 {name=R_FILT16 L=180 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1720 2830 0 1 {name=l522 lab=FILT15}
C {devices/lab_pin.sym} 1700 2860 0 0 {name=l523 lab=VSS}
C {devices/lab_pin.sym} 1720 2890 0 1 {name=l524 lab=FILT}
T {0.35/180, 1 of 16: 2.9 MOhm in all} 1680 2905 0 0 0.15 0.15 {}
T {supply monitor: LOWB low holds RST_N and PG low and empties FILT and X} -20 3080 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 0 3200 0 0 {name=M_LOWP W=0.42 L=1 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3170 0 1 {name=l900 lab=VDD}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l901 lab=LOWB}
C {devices/lab_pin.sym} 20 3230 0 1 {name=l902 lab=LOW}
T {LVT: LOW reaches VDD at 0.6 V} -20 3245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 340 3200 0 0 {name=M_LOWN W=0.42 L=0.35 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 3170 0 1 {name=l903 lab=LOW}
C {devices/lab_pin.sym} 320 3200 0 0 {name=l904 lab=LOWB}
C {devices/lab_pin.sym} 360 3230 0 1 {name=l905 lab=VSS}
T {L=0.35: low leakage at 125 C} 320 3245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 680 3200 0 0 {name=M_FILTCLR W=1 L=0.35 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 3170 0 1 {name=l906 lab=FILT}
C {devices/lab_pin.sym} 660 3200 0 0 {name=l907 lab=LOW}
C {devices/lab_pin.sym} 700 3230 0 1 {name=l908 lab=VSS}
T {empties the 2 pF in 0.2 us at 0.8 V} 660 3245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1020 3200 0 0 {name=M_XCLR W=0.42 L=0.35 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 3170 0 1 {name=l909 lab=X}
C {devices/lab_pin.sym} 1000 3200 0 0 {name=l910 lab=LOW}
C {devices/lab_pin.sym} 1040 3230 0 1 {name=l911 lab=VSS}
T {X holds only wiring} 1000 3245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1360 3200 0 0 {name=M_RSTCLR W=1 L=0.35 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 3170 0 1 {name=l912 lab=RST_N}
C {devices/lab_pin.sym} 1340 3200 0 0 {name=l913 lab=LOW}
C {devices/lab_pin.sym} 1380 3230 0 1 {name=l914 lab=VSS}
T {beats M_RSTIP below its threshold} 1340 3245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1700 3200 0 0 {name=M_RSTN4 W=0.65 L=0.35 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 3170 0 1 {name=l915 lab=RST3}
C {devices/lab_pin.sym} 1680 3200 0 0 {name=l916 lab=LOWB}
C {devices/lab_pin.sym} 1720 3230 0 1 {name=l917 lab=VSS}
T {NAND4 stack, L=0.35} 1680 3245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 3460 0 0 {name=M_RSTP4 W=0.42 L=0.35 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3430 0 1 {name=l918 lab=VDD}
C {devices/lab_pin.sym} -20 3460 0 0 {name=l919 lab=LOWB}
C {devices/lab_pin.sym} 20 3490 0 1 {name=l920 lab=RSTB}
T {L=0.35: low leakage at 125 C} -20 3505 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 340 3460 0 0 {name=M_PGCLR W=0.65 L=0.35 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 3430 0 1 {name=l921 lab=PG}
C {devices/lab_pin.sym} 320 3460 0 0 {name=l922 lab=LOW}
C {devices/lab_pin.sym} 360 3490 0 1 {name=l923 lab=VSS}
T {clears the flops with no bias} 320 3505 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 680 3460 0 0 {name=M_PGN5 W=0.65 L=0.35 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 3430 0 1 {name=l924 lab=PG4}
C {devices/lab_pin.sym} 660 3460 0 0 {name=l925 lab=LOWB}
C {devices/lab_pin.sym} 700 3490 0 1 {name=l926 lab=VSS}
T {NAND5 stack, L=0.35} 660 3505 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1020 3460 0 0 {name=M_PGP5 W=0.42 L=0.35 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 3430 0 1 {name=l927 lab=VDD}
C {devices/lab_pin.sym} 1000 3460 0 0 {name=l928 lab=LOWB}
C {devices/lab_pin.sym} 1040 3490 0 1 {name=l929 lab=PGB}
T {L=0.35: low leakage at 125 C} 1000 3505 0 0 0.15 0.15 {}
