v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bor_cmp: self-biased load-stage hysteresis comparator} -400 -620 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -540 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -520 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -500 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -400 -460 0 0 {name=p5 lab=INN}
C {devices/ipin.sym} -400 -440 0 0 {name=p6 lab=VBP}
C {devices/opin.sym} -400 -420 0 0 {name=p7 lab=OUT}
T {input stage} -20 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -300 0 0 {name=MTAIL1A W=5 L=2 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l1 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l3 sig_type=std_logic lab=VDD}
T {5/2 bias unit, Iref} 45 -312 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet3_01v8.sym} 200 -300 0 0 {name=MTAIL1B W=5 L=2 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l4 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l5 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l6 sig_type=std_logic lab=VDD}
T {second unit} 245 -312 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet3_01v8.sym} 100 -450 0 0 {name=MTAIL1C W=5 L=2 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -420 0 1 {name=l101 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 80 -450 0 0 {name=l102 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 120 -480 0 1 {name=l103 sig_type=std_logic lab=VDD}
T {third unit} 145 -462 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 0 -150 0 0 {name=M11 W=28 L=3.57 body=CS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l7 sig_type=std_logic lab=N11}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l8 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l9 sig_type=std_logic lab=CS}
T {100 um2 for offset; W/L 7.8 lifts CS for headroom at fs, 125 C; well on CS} 45 -162 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 200 -150 0 0 {name=M12 W=28 L=3.57 body=CS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l10 sig_type=std_logic lab=N12}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l11 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l12 sig_type=std_logic lab=CS}
T {matches M11} 245 -162 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 100 0 0 {name=M13 W=6 L=5 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l13 sig_type=std_logic lab=N11}
C {devices/lab_pin.sym} -20 100 0 0 {name=l14 sig_type=std_logic lab=N11}
C {devices/lab_pin.sym} 20 130 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {regular VT, 30 um2: L 5 keeps the gate load on N11 light, units 3 um wide for matching} 45 88 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet3_01v8.sym} 200 100 0 0 {name=M14 W=6 L=5 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l16 sig_type=std_logic lab=N12}
C {devices/lab_pin.sym} 180 100 0 0 {name=l17 sig_type=std_logic lab=N12}
C {devices/lab_pin.sym} 220 130 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {matches M13} 245 88 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet3_01v8.sym} 400 100 0 0 {name=M5 W=12 L=5 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l19 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 380 100 0 0 {name=l20 sig_type=std_logic lab=N11}
C {devices/lab_pin.sym} 420 130 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {2x M13: the load stage runs at twice the pair current} 445 88 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet3_01v8.sym} 600 100 0 0 {name=M6 W=12 L=5 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l22 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 580 100 0 0 {name=l23 sig_type=std_logic lab=N12}
C {devices/lab_pin.sym} 620 130 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {matches M5} 645 88 0 0 0.18 0.18 {}
T {load stage, tail biased from node B} 380 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 500 -300 0 0 {name=MTAIL2 W=2 L=2 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l25 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l26 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l27 sig_type=std_logic lab=VDD}
T {LVT: headroom down to 1.2 V} 545 -312 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 400 -150 0 0 {name=M7 W=1.77 L=10.6 body=C nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l28 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l29 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l30 sig_type=std_logic lab=C}
T {LVT in strong inversion, long and narrow: low gm/Id cuts the referred mismatch, LVT keeps the headroom at ss, -40 C, and 19 um2 keeps A and B quick} 445 -162 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 600 -150 0 0 {name=M8 W=2.0 L=10.6 body=C nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l31 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l32 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l33 sig_type=std_logic lab=C}
T {alpha 1.13 sets the static hysteresis} 645 -162 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 800 -150 0 0 {name=M9 W=2.0 L=10.6 body=C nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l34 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l35 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l36 sig_type=std_logic lab=C}
T {matches M8} 845 -162 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1000 -150 0 0 {name=M10 W=1.77 L=10.6 body=C nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l37 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l38 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l39 sig_type=std_logic lab=C}
T {matches M7} 1045 -162 0 0 0.18 0.18 {}
T {second stage and output} 1180 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1200 -150 0 0 {name=M1 W=0.5 L=15 body=C nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l40 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l41 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l42 sig_type=std_logic lab=C}
T {LVT like the loads and a fifth of their W/L: tracks them at a fifth of their current} 1245 -162 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1400 -150 0 0 {name=M2 W=0.5 L=15 body=C nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=l43 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l44 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=l45 sig_type=std_logic lab=C}
T {matches M1} 1445 -162 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 100 0 0 {name=M3 W=1 L=4 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l46 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l47 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {long: current mirror} 1245 88 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 100 0 0 {name=M4 W=1 L=4 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l49 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l50 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {matches M3} 1445 88 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1650 -150 0 0 {name=MINVP W=0.42 L=0.5 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 -120 0 1 {name=l52 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1630 -150 0 0 {name=l53 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1670 -180 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {L 0.5 limits crowbar on slow D} 1695 -162 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1650 100 0 0 {name=MINVN W=0.42 L=0.5 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 70 0 1 {name=l55 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1630 100 0 0 {name=l56 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1670 130 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {L 0.5 limits crowbar on slow D} 1695 88 0 0 0.18 0.18 {}
T {power-down park: A, B and D to VDD} 780 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 800 -300 0 0 {name=MPARKA W=0.42 L=1 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l58 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l59 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {L 1 cuts off-leakage at 125 C} 845 -312 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 -300 0 0 {name=MPARKB W=0.42 L=1 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l61 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l62 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l63 sig_type=std_logic lab=VDD}
T {matches MPARKA} 1045 -312 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1400 -300 0 0 {name=MPARKD W=0.42 L=1 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l64 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l65 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {L 1 cuts off-leakage at 125 C} 1445 -312 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet3_01v8.sym} -200 -700 0 0 {name=MTAIL1D W=5 L=2 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -670 0 1 {name=ltD1 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} -220 -700 0 0 {name=ltD2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -180 -730 0 1 {name=ltD3 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -700 0 0 {name=MTAIL1E W=5 L=2 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -670 0 1 {name=ltE1 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} -20 -700 0 0 {name=ltE2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 -730 0 1 {name=ltE3 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 200 -700 0 0 {name=MTAIL1F W=5 L=2 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -670 0 1 {name=ltF1 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 180 -700 0 0 {name=ltF2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 220 -730 0 1 {name=ltF3 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 400 -700 0 0 {name=MTAIL1G W=5 L=2 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -670 0 1 {name=ltG1 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 380 -700 0 0 {name=ltG2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 420 -730 0 1 {name=ltG3 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 600 -700 0 0 {name=MTAIL1H W=5 L=2 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -670 0 1 {name=ltH1 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 580 -700 0 0 {name=ltH2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 620 -730 0 1 {name=ltH3 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 800 -700 0 0 {name=MTAIL1I W=5 L=2 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -670 0 1 {name=ltI1 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 780 -700 0 0 {name=ltI2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 820 -730 0 1 {name=ltI3 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 -700 0 0 {name=MTAIL1J W=5 L=2 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -670 0 1 {name=ltJ1 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 980 -700 0 0 {name=ltJ2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1020 -730 0 1 {name=ltJ3 sig_type=std_logic lab=VDD}
T {units four to twelve: 12 Iref buys back the speed that the larger pair, mirrors and loads cost} -200 -800 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 -700 0 0 {name=MTAIL1K W=5 L=2 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -670 0 1 {name=ltK1 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 1180 -700 0 0 {name=ltK2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1220 -730 0 1 {name=ltK3 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 1400 -700 0 0 {name=MTAIL1L W=5 L=2 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -670 0 1 {name=ltL1 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 1380 -700 0 0 {name=ltL2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1420 -730 0 1 {name=ltL3 sig_type=std_logic lab=VDD}
