v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 -1300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -900 -1260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -900 -1220 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -900 -1180 0 0 {name=p4 lab=TRIM2}
C {devices/ipin.sym} -900 -1140 0 0 {name=p5 lab=TRIM1}
C {devices/ipin.sym} -900 -1100 0 0 {name=p6 lab=TRIM0}
C {devices/opin.sym} -900 -1060 0 0 {name=p7 lab=VTAP}
T {Divider string} -500 -1480 0 0 0.4 0.4 {}
T {Units are 0.45 um wide: 0.5 um and wider miss the 0.3 us lag budget, 0.42 um and narrower the 0.3 mV matching budget.} -500 -1430 0 0 0.25 0.25 {}
T {RB1 and RT34 move k at code 4: +1 um on RB1 lowers the code-4 trip by 1.0 mV, +1 um on RT34 raises it by 0.33 mV.} -500 -1400 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -500 -1280 0 0 {name=RB1
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -500 -1310 0 0 {name=l1 sig_type=std_logic lab=BOTTOM1}
C {devices/lab_pin.sym} -500 -1250 0 0 {name=l2 sig_type=std_logic lab=FOOT}
C {devices/lab_pin.sym} -520 -1280 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {0.45/105.54: tune unit, bottom leg} -390 -1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -500 -1180 0 0 {name=RB2
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -500 -1210 0 0 {name=l4 sig_type=std_logic lab=BOTTOM2}
C {devices/lab_pin.sym} -500 -1150 0 0 {name=l5 sig_type=std_logic lab=BOTTOM1}
C {devices/lab_pin.sym} -520 -1180 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, bottom leg} -390 -1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -500 -1080 0 0 {name=RB3
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -500 -1110 0 0 {name=l7 sig_type=std_logic lab=BOTTOM3}
C {devices/lab_pin.sym} -500 -1050 0 0 {name=l8 sig_type=std_logic lab=BOTTOM2}
C {devices/lab_pin.sym} -520 -1080 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, bottom leg} -390 -1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -500 -980 0 0 {name=RB4
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -500 -1010 0 0 {name=l10 sig_type=std_logic lab=BOTTOM4}
C {devices/lab_pin.sym} -500 -950 0 0 {name=l11 sig_type=std_logic lab=BOTTOM3}
C {devices/lab_pin.sym} -520 -980 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, bottom leg} -390 -990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -500 -880 0 0 {name=RB5
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -500 -910 0 0 {name=l13 sig_type=std_logic lab=BOTTOM5}
C {devices/lab_pin.sym} -500 -850 0 0 {name=l14 sig_type=std_logic lab=BOTTOM4}
C {devices/lab_pin.sym} -520 -880 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, bottom leg} -390 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -500 -780 0 0 {name=RB6
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -500 -810 0 0 {name=l16 sig_type=std_logic lab=BOTTOM6}
C {devices/lab_pin.sym} -500 -750 0 0 {name=l17 sig_type=std_logic lab=BOTTOM5}
C {devices/lab_pin.sym} -520 -780 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, bottom leg} -390 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -500 -680 0 0 {name=RB7
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -500 -710 0 0 {name=l19 sig_type=std_logic lab=BOTTOM7}
C {devices/lab_pin.sym} -500 -650 0 0 {name=l20 sig_type=std_logic lab=BOTTOM6}
C {devices/lab_pin.sym} -520 -680 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, bottom leg} -390 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -500 -580 0 0 {name=RB8
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -500 -610 0 0 {name=l22 sig_type=std_logic lab=BOTTOM8}
C {devices/lab_pin.sym} -500 -550 0 0 {name=l23 sig_type=std_logic lab=BOTTOM7}
C {devices/lab_pin.sym} -520 -580 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, bottom leg} -390 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -500 -480 0 0 {name=RB9
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -500 -510 0 0 {name=l25 sig_type=std_logic lab=BOTTOM9}
C {devices/lab_pin.sym} -500 -450 0 0 {name=l26 sig_type=std_logic lab=BOTTOM8}
C {devices/lab_pin.sym} -520 -480 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, bottom leg} -390 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -500 -380 0 0 {name=RB10
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -500 -410 0 0 {name=l28 sig_type=std_logic lab=BOTTOM10}
C {devices/lab_pin.sym} -500 -350 0 0 {name=l29 sig_type=std_logic lab=BOTTOM9}
C {devices/lab_pin.sym} -520 -380 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, bottom leg} -390 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -500 -280 0 0 {name=RB11
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -500 -310 0 0 {name=l31 sig_type=std_logic lab=TAP7}
C {devices/lab_pin.sym} -500 -250 0 0 {name=l32 sig_type=std_logic lab=BOTTOM10}
C {devices/lab_pin.sym} -520 -280 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, bottom leg} -390 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -500 -180 0 0 {name=RS1
W=0.45
L=10.31
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -500 -210 0 0 {name=l34 sig_type=std_logic lab=TAP6}
C {devices/lab_pin.sym} -500 -150 0 0 {name=l35 sig_type=std_logic lab=TAP7}
C {devices/lab_pin.sym} -520 -180 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {0.45/10.31: tap step, 0.94 % of k} -390 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -80 -1280 0 0 {name=RS2
W=0.45
L=10.31
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -80 -1310 0 0 {name=l37 sig_type=std_logic lab=TAP5}
C {devices/lab_pin.sym} -80 -1250 0 0 {name=l38 sig_type=std_logic lab=TAP6}
C {devices/lab_pin.sym} -100 -1280 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {0.45/10.31: tap step, 0.94 % of k} 30 -1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -80 -1180 0 0 {name=RS3
W=0.45
L=10.31
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -80 -1210 0 0 {name=l40 sig_type=std_logic lab=TAP4}
C {devices/lab_pin.sym} -80 -1150 0 0 {name=l41 sig_type=std_logic lab=TAP5}
C {devices/lab_pin.sym} -100 -1180 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {0.45/10.31: tap step, 0.94 % of k} 30 -1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -80 -1080 0 0 {name=RS4
W=0.45
L=10.31
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -80 -1110 0 0 {name=l43 sig_type=std_logic lab=TAP3}
C {devices/lab_pin.sym} -80 -1050 0 0 {name=l44 sig_type=std_logic lab=TAP4}
C {devices/lab_pin.sym} -100 -1080 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {0.45/10.31: tap step, 0.94 % of k} 30 -1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -80 -980 0 0 {name=RS5
W=0.45
L=10.31
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -80 -1010 0 0 {name=l46 sig_type=std_logic lab=TAP2}
C {devices/lab_pin.sym} -80 -950 0 0 {name=l47 sig_type=std_logic lab=TAP3}
C {devices/lab_pin.sym} -100 -980 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {0.45/10.31: tap step, 0.94 % of k} 30 -990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -80 -880 0 0 {name=RS6
W=0.45
L=10.31
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -80 -910 0 0 {name=l49 sig_type=std_logic lab=TAP1}
C {devices/lab_pin.sym} -80 -850 0 0 {name=l50 sig_type=std_logic lab=TAP2}
C {devices/lab_pin.sym} -100 -880 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {0.45/10.31: tap step, 0.94 % of k} 30 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -80 -780 0 0 {name=RS7
W=0.45
L=10.31
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -80 -810 0 0 {name=l52 sig_type=std_logic lab=TAP0}
C {devices/lab_pin.sym} -80 -750 0 0 {name=l53 sig_type=std_logic lab=TAP1}
C {devices/lab_pin.sym} -100 -780 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {0.45/10.31: tap step, 0.94 % of k} 30 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -80 -680 0 0 {name=RT1
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -80 -710 0 0 {name=l55 sig_type=std_logic lab=TOP1}
C {devices/lab_pin.sym} -80 -650 0 0 {name=l56 sig_type=std_logic lab=TAP0}
C {devices/lab_pin.sym} -100 -680 0 0 {name=l57 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, top leg} 30 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -80 -580 0 0 {name=RT2
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -80 -610 0 0 {name=l58 sig_type=std_logic lab=TOP2}
C {devices/lab_pin.sym} -80 -550 0 0 {name=l59 sig_type=std_logic lab=TOP1}
C {devices/lab_pin.sym} -100 -580 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, top leg} 30 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -80 -480 0 0 {name=RT3
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -80 -510 0 0 {name=l61 sig_type=std_logic lab=TOP3}
C {devices/lab_pin.sym} -80 -450 0 0 {name=l62 sig_type=std_logic lab=TOP2}
C {devices/lab_pin.sym} -100 -480 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, top leg} 30 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -80 -380 0 0 {name=RT4
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -80 -410 0 0 {name=l64 sig_type=std_logic lab=TOP4}
C {devices/lab_pin.sym} -80 -350 0 0 {name=l65 sig_type=std_logic lab=TOP3}
C {devices/lab_pin.sym} -100 -380 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, top leg} 30 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -80 -280 0 0 {name=RT5
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -80 -310 0 0 {name=l67 sig_type=std_logic lab=TOP5}
C {devices/lab_pin.sym} -80 -250 0 0 {name=l68 sig_type=std_logic lab=TOP4}
C {devices/lab_pin.sym} -100 -280 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, top leg} 30 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -80 -180 0 0 {name=RT6
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -80 -210 0 0 {name=l70 sig_type=std_logic lab=TOP6}
C {devices/lab_pin.sym} -80 -150 0 0 {name=l71 sig_type=std_logic lab=TOP5}
C {devices/lab_pin.sym} -100 -180 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, top leg} 30 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 340 -1280 0 0 {name=RT7
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 340 -1310 0 0 {name=l73 sig_type=std_logic lab=TOP7}
C {devices/lab_pin.sym} 340 -1250 0 0 {name=l74 sig_type=std_logic lab=TOP6}
C {devices/lab_pin.sym} 320 -1280 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, top leg} 450 -1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 340 -1180 0 0 {name=RT8
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 340 -1210 0 0 {name=l76 sig_type=std_logic lab=TOP8}
C {devices/lab_pin.sym} 340 -1150 0 0 {name=l77 sig_type=std_logic lab=TOP7}
C {devices/lab_pin.sym} 320 -1180 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, top leg} 450 -1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 340 -1080 0 0 {name=RT9
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 340 -1110 0 0 {name=l79 sig_type=std_logic lab=TOP9}
C {devices/lab_pin.sym} 340 -1050 0 0 {name=l80 sig_type=std_logic lab=TOP8}
C {devices/lab_pin.sym} 320 -1080 0 0 {name=l81 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, top leg} 450 -1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 340 -980 0 0 {name=RT10
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 340 -1010 0 0 {name=l82 sig_type=std_logic lab=TOP10}
C {devices/lab_pin.sym} 340 -950 0 0 {name=l83 sig_type=std_logic lab=TOP9}
C {devices/lab_pin.sym} 320 -980 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, top leg} 450 -990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 340 -880 0 0 {name=RT11
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 340 -910 0 0 {name=l85 sig_type=std_logic lab=TOP11}
C {devices/lab_pin.sym} 340 -850 0 0 {name=l86 sig_type=std_logic lab=TOP10}
C {devices/lab_pin.sym} 320 -880 0 0 {name=l87 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, top leg} 450 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 340 -780 0 0 {name=RT12
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 340 -810 0 0 {name=l88 sig_type=std_logic lab=TOP12}
C {devices/lab_pin.sym} 340 -750 0 0 {name=l89 sig_type=std_logic lab=TOP11}
C {devices/lab_pin.sym} 320 -780 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, top leg} 450 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 340 -680 0 0 {name=RT13
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 340 -710 0 0 {name=l91 sig_type=std_logic lab=TOP13}
C {devices/lab_pin.sym} 340 -650 0 0 {name=l92 sig_type=std_logic lab=TOP12}
C {devices/lab_pin.sym} 320 -680 0 0 {name=l93 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, top leg} 450 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 340 -580 0 0 {name=RT14
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 340 -610 0 0 {name=l94 sig_type=std_logic lab=TOP14}
C {devices/lab_pin.sym} 340 -550 0 0 {name=l95 sig_type=std_logic lab=TOP13}
C {devices/lab_pin.sym} 320 -580 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, top leg} 450 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 340 -480 0 0 {name=RT15
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 340 -510 0 0 {name=l97 sig_type=std_logic lab=TOP15}
C {devices/lab_pin.sym} 340 -450 0 0 {name=l98 sig_type=std_logic lab=TOP14}
C {devices/lab_pin.sym} 320 -480 0 0 {name=l99 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, top leg} 450 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 340 -380 0 0 {name=RT16
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 340 -410 0 0 {name=l100 sig_type=std_logic lab=TOP16}
C {devices/lab_pin.sym} 340 -350 0 0 {name=l101 sig_type=std_logic lab=TOP15}
C {devices/lab_pin.sym} 320 -380 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, top leg} 450 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 340 -280 0 0 {name=RT17
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 340 -310 0 0 {name=l103 sig_type=std_logic lab=TOP17}
C {devices/lab_pin.sym} 340 -250 0 0 {name=l104 sig_type=std_logic lab=TOP16}
C {devices/lab_pin.sym} 320 -280 0 0 {name=l105 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, top leg} 450 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 340 -180 0 0 {name=RT18
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 340 -210 0 0 {name=l106 sig_type=std_logic lab=TOP18}
C {devices/lab_pin.sym} 340 -150 0 0 {name=l107 sig_type=std_logic lab=TOP17}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, top leg} 450 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 -1280 0 0 {name=RT19
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 760 -1310 0 0 {name=l109 sig_type=std_logic lab=TOP19}
C {devices/lab_pin.sym} 760 -1250 0 0 {name=l110 sig_type=std_logic lab=TOP18}
C {devices/lab_pin.sym} 740 -1280 0 0 {name=l111 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, top leg} 870 -1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 -1180 0 0 {name=RT20
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 760 -1210 0 0 {name=l112 sig_type=std_logic lab=TOP20}
C {devices/lab_pin.sym} 760 -1150 0 0 {name=l113 sig_type=std_logic lab=TOP19}
C {devices/lab_pin.sym} 740 -1180 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, top leg} 870 -1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 -1080 0 0 {name=RT21
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 760 -1110 0 0 {name=l115 sig_type=std_logic lab=TOP21}
C {devices/lab_pin.sym} 760 -1050 0 0 {name=l116 sig_type=std_logic lab=TOP20}
C {devices/lab_pin.sym} 740 -1080 0 0 {name=l117 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, top leg} 870 -1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 -980 0 0 {name=RT22
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 760 -1010 0 0 {name=l118 sig_type=std_logic lab=TOP22}
C {devices/lab_pin.sym} 760 -950 0 0 {name=l119 sig_type=std_logic lab=TOP21}
C {devices/lab_pin.sym} 740 -980 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, top leg} 870 -990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 -880 0 0 {name=RT23
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 760 -910 0 0 {name=l121 sig_type=std_logic lab=TOP23}
C {devices/lab_pin.sym} 760 -850 0 0 {name=l122 sig_type=std_logic lab=TOP22}
C {devices/lab_pin.sym} 740 -880 0 0 {name=l123 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, top leg} 870 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 -780 0 0 {name=RT24
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 760 -810 0 0 {name=l124 sig_type=std_logic lab=TOP24}
C {devices/lab_pin.sym} 760 -750 0 0 {name=l125 sig_type=std_logic lab=TOP23}
C {devices/lab_pin.sym} 740 -780 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, top leg} 870 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 -680 0 0 {name=RT25
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 760 -710 0 0 {name=l127 sig_type=std_logic lab=TOP25}
C {devices/lab_pin.sym} 760 -650 0 0 {name=l128 sig_type=std_logic lab=TOP24}
C {devices/lab_pin.sym} 740 -680 0 0 {name=l129 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, top leg} 870 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 -580 0 0 {name=RT26
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 760 -610 0 0 {name=l130 sig_type=std_logic lab=TOP26}
C {devices/lab_pin.sym} 760 -550 0 0 {name=l131 sig_type=std_logic lab=TOP25}
C {devices/lab_pin.sym} 740 -580 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, top leg} 870 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 -480 0 0 {name=RT27
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 760 -510 0 0 {name=l133 sig_type=std_logic lab=TOP27}
C {devices/lab_pin.sym} 760 -450 0 0 {name=l134 sig_type=std_logic lab=TOP26}
C {devices/lab_pin.sym} 740 -480 0 0 {name=l135 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, top leg} 870 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 -380 0 0 {name=RT28
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 760 -410 0 0 {name=l136 sig_type=std_logic lab=TOP28}
C {devices/lab_pin.sym} 760 -350 0 0 {name=l137 sig_type=std_logic lab=TOP27}
C {devices/lab_pin.sym} 740 -380 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, top leg} 870 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 -280 0 0 {name=RT29
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 760 -310 0 0 {name=l139 sig_type=std_logic lab=TOP29}
C {devices/lab_pin.sym} 760 -250 0 0 {name=l140 sig_type=std_logic lab=TOP28}
C {devices/lab_pin.sym} 740 -280 0 0 {name=l141 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, top leg} 870 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 -180 0 0 {name=RT30
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 760 -210 0 0 {name=l142 sig_type=std_logic lab=TOP30}
C {devices/lab_pin.sym} 760 -150 0 0 {name=l143 sig_type=std_logic lab=TOP29}
C {devices/lab_pin.sym} 740 -180 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, top leg} 870 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1180 -1280 0 0 {name=RT31
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1180 -1310 0 0 {name=l145 sig_type=std_logic lab=TOP31}
C {devices/lab_pin.sym} 1180 -1250 0 0 {name=l146 sig_type=std_logic lab=TOP30}
C {devices/lab_pin.sym} 1160 -1280 0 0 {name=l147 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, top leg} 1290 -1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1180 -1180 0 0 {name=RT32
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1180 -1210 0 0 {name=l148 sig_type=std_logic lab=TOP32}
C {devices/lab_pin.sym} 1180 -1150 0 0 {name=l149 sig_type=std_logic lab=TOP31}
C {devices/lab_pin.sym} 1160 -1180 0 0 {name=l150 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, top leg} 1290 -1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1180 -1080 0 0 {name=RT33
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1180 -1110 0 0 {name=l151 sig_type=std_logic lab=TOP33}
C {devices/lab_pin.sym} 1180 -1050 0 0 {name=l152 sig_type=std_logic lab=TOP32}
C {devices/lab_pin.sym} 1160 -1080 0 0 {name=l153 sig_type=std_logic lab=VSS}
T {0.45/105.54: string unit, top leg} 1290 -1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1180 -980 0 0 {name=RT34
W=0.45
L=105.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1180 -1010 0 0 {name=l154 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 -950 0 0 {name=l155 sig_type=std_logic lab=TOP33}
C {devices/lab_pin.sym} 1160 -980 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {0.45/105.54: tune unit, top leg} 1290 -990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} -500 120 0 0 {name=MFOOT
W=6
L=0.15
body=VSS
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {devices/lab_pin.sym} -480 90 0 1 {name=l157 sig_type=std_logic lab=FOOT}
C {devices/lab_pin.sym} -480 150 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -520 120 0 0 {name=l159 sig_type=std_logic lab=EN}
T {6/0.15: on-resistance under 0.05 % of the bottom leg at ff_hot} -400 125 0 0 0.2 0.2 {}
T {Trim complements} -500 300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet3_01v8.sym} -500 400 0 0 {name=MINV0P
W=0.42
L=1
body=VDD
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8}
C {devices/lab_pin.sym} -480 430 0 1 {name=l160 sig_type=std_logic lab=TRIM0_N}
C {devices/lab_pin.sym} -480 370 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -520 400 0 0 {name=l162 sig_type=std_logic lab=TRIM0}
T {0.42/1: static input, long L for low leakage} -400 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} -500 500 0 0 {name=MINV0N
W=0.42
L=1
body=VSS
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {devices/lab_pin.sym} -480 470 0 1 {name=l163 sig_type=std_logic lab=TRIM0_N}
C {devices/lab_pin.sym} -480 530 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -520 500 0 0 {name=l165 sig_type=std_logic lab=TRIM0}
T {0.42/1: static input, long L for low leakage} -400 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} -80 400 0 0 {name=MINV1P
W=0.42
L=1
body=VDD
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8}
C {devices/lab_pin.sym} -60 430 0 1 {name=l166 sig_type=std_logic lab=TRIM1_N}
C {devices/lab_pin.sym} -60 370 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -100 400 0 0 {name=l168 sig_type=std_logic lab=TRIM1}
T {0.42/1: static input, long L for low leakage} 20 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} -80 500 0 0 {name=MINV1N
W=0.42
L=1
body=VSS
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {devices/lab_pin.sym} -60 470 0 1 {name=l169 sig_type=std_logic lab=TRIM1_N}
C {devices/lab_pin.sym} -60 530 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -100 500 0 0 {name=l171 sig_type=std_logic lab=TRIM1}
T {0.42/1: static input, long L for low leakage} 20 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 340 400 0 0 {name=MINV2P
W=0.42
L=1
body=VDD
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8}
C {devices/lab_pin.sym} 360 430 0 1 {name=l172 sig_type=std_logic lab=TRIM2_N}
C {devices/lab_pin.sym} 360 370 0 1 {name=l173 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 400 0 0 {name=l174 sig_type=std_logic lab=TRIM2}
T {0.42/1: static input, long L for low leakage} 440 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 340 500 0 0 {name=MINV2N
W=0.42
L=1
body=VSS
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {devices/lab_pin.sym} 360 470 0 1 {name=l175 sig_type=std_logic lab=TRIM2_N}
C {devices/lab_pin.sym} 360 530 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 500 0 0 {name=l177 sig_type=std_logic lab=TRIM2}
T {0.42/1: static input, long L for low leakage} 440 505 0 0 0.2 0.2 {}
T {Tap selection, code n picks TAPn} -500 660 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet3_01v8.sym} -500 760 0 0 {name=MTAP0
W=0.42
L=0.15
body=VSS
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {devices/lab_pin.sym} -480 730 0 1 {name=l178 sig_type=std_logic lab=TAP0}
C {devices/lab_pin.sym} -480 790 0 1 {name=l179 sig_type=std_logic lab=PAIR0}
C {devices/lab_pin.sym} -520 760 0 0 {name=l180 sig_type=std_logic lab=TRIM0_N}
T {0.42/0.15: no DC current, so no ratio error} -400 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} -500 860 0 0 {name=MTAP1
W=0.42
L=0.15
body=VSS
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {devices/lab_pin.sym} -480 830 0 1 {name=l181 sig_type=std_logic lab=TAP1}
C {devices/lab_pin.sym} -480 890 0 1 {name=l182 sig_type=std_logic lab=PAIR0}
C {devices/lab_pin.sym} -520 860 0 0 {name=l183 sig_type=std_logic lab=TRIM0}
T {0.42/0.15: no DC current, so no ratio error} -400 865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} -80 760 0 0 {name=MTAP2
W=0.42
L=0.15
body=VSS
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {devices/lab_pin.sym} -60 730 0 1 {name=l184 sig_type=std_logic lab=TAP2}
C {devices/lab_pin.sym} -60 790 0 1 {name=l185 sig_type=std_logic lab=PAIR1}
C {devices/lab_pin.sym} -100 760 0 0 {name=l186 sig_type=std_logic lab=TRIM0_N}
T {0.42/0.15: no DC current, so no ratio error} 20 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} -80 860 0 0 {name=MTAP3
W=0.42
L=0.15
body=VSS
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {devices/lab_pin.sym} -60 830 0 1 {name=l187 sig_type=std_logic lab=TAP3}
C {devices/lab_pin.sym} -60 890 0 1 {name=l188 sig_type=std_logic lab=PAIR1}
C {devices/lab_pin.sym} -100 860 0 0 {name=l189 sig_type=std_logic lab=TRIM0}
T {0.42/0.15: no DC current, so no ratio error} 20 865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 340 760 0 0 {name=MTAP4
W=0.42
L=0.15
body=VSS
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {devices/lab_pin.sym} 360 730 0 1 {name=l190 sig_type=std_logic lab=TAP4}
C {devices/lab_pin.sym} 360 790 0 1 {name=l191 sig_type=std_logic lab=PAIR2}
C {devices/lab_pin.sym} 320 760 0 0 {name=l192 sig_type=std_logic lab=TRIM0_N}
T {0.42/0.15: no DC current, so no ratio error} 440 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 340 860 0 0 {name=MTAP5
W=0.42
L=0.15
body=VSS
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {devices/lab_pin.sym} 360 830 0 1 {name=l193 sig_type=std_logic lab=TAP5}
C {devices/lab_pin.sym} 360 890 0 1 {name=l194 sig_type=std_logic lab=PAIR2}
C {devices/lab_pin.sym} 320 860 0 0 {name=l195 sig_type=std_logic lab=TRIM0}
T {0.42/0.15: no DC current, so no ratio error} 440 865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 760 760 0 0 {name=MTAP6
W=0.42
L=0.15
body=VSS
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {devices/lab_pin.sym} 780 730 0 1 {name=l196 sig_type=std_logic lab=TAP6}
C {devices/lab_pin.sym} 780 790 0 1 {name=l197 sig_type=std_logic lab=PAIR3}
C {devices/lab_pin.sym} 740 760 0 0 {name=l198 sig_type=std_logic lab=TRIM0_N}
T {0.42/0.15: no DC current, so no ratio error} 860 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 760 860 0 0 {name=MTAP7
W=0.42
L=0.15
body=VSS
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {devices/lab_pin.sym} 780 830 0 1 {name=l199 sig_type=std_logic lab=TAP7}
C {devices/lab_pin.sym} 780 890 0 1 {name=l200 sig_type=std_logic lab=PAIR3}
C {devices/lab_pin.sym} 740 860 0 0 {name=l201 sig_type=std_logic lab=TRIM0}
T {0.42/0.15: no DC current, so no ratio error} 860 865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} -500 1000 0 0 {name=MPAIR0
W=0.42
L=0.15
body=VSS
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {devices/lab_pin.sym} -480 970 0 1 {name=l202 sig_type=std_logic lab=PAIR0}
C {devices/lab_pin.sym} -480 1030 0 1 {name=l203 sig_type=std_logic lab=HALF0}
C {devices/lab_pin.sym} -520 1000 0 0 {name=l204 sig_type=std_logic lab=TRIM1_N}
T {0.42/0.15: no DC current, so no ratio error} -400 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} -500 1100 0 0 {name=MPAIR1
W=0.42
L=0.15
body=VSS
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {devices/lab_pin.sym} -480 1070 0 1 {name=l205 sig_type=std_logic lab=PAIR1}
C {devices/lab_pin.sym} -480 1130 0 1 {name=l206 sig_type=std_logic lab=HALF0}
C {devices/lab_pin.sym} -520 1100 0 0 {name=l207 sig_type=std_logic lab=TRIM1}
T {0.42/0.15: no DC current, so no ratio error} -400 1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} -80 1000 0 0 {name=MPAIR2
W=0.42
L=0.15
body=VSS
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {devices/lab_pin.sym} -60 970 0 1 {name=l208 sig_type=std_logic lab=PAIR2}
C {devices/lab_pin.sym} -60 1030 0 1 {name=l209 sig_type=std_logic lab=HALF1}
C {devices/lab_pin.sym} -100 1000 0 0 {name=l210 sig_type=std_logic lab=TRIM1_N}
T {0.42/0.15: no DC current, so no ratio error} 20 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} -80 1100 0 0 {name=MPAIR3
W=0.42
L=0.15
body=VSS
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {devices/lab_pin.sym} -60 1070 0 1 {name=l211 sig_type=std_logic lab=PAIR3}
C {devices/lab_pin.sym} -60 1130 0 1 {name=l212 sig_type=std_logic lab=HALF1}
C {devices/lab_pin.sym} -100 1100 0 0 {name=l213 sig_type=std_logic lab=TRIM1}
T {0.42/0.15: no DC current, so no ratio error} 20 1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 340 1000 0 0 {name=MHALF0
W=0.42
L=0.15
body=VSS
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {devices/lab_pin.sym} 360 970 0 1 {name=l214 sig_type=std_logic lab=HALF0}
C {devices/lab_pin.sym} 360 1030 0 1 {name=l215 sig_type=std_logic lab=VTAP}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l216 sig_type=std_logic lab=TRIM2_N}
T {0.42/0.15: no DC current, so no ratio error} 440 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 340 1100 0 0 {name=MHALF1
W=0.42
L=0.15
body=VSS
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8}
C {devices/lab_pin.sym} 360 1070 0 1 {name=l217 sig_type=std_logic lab=HALF1}
C {devices/lab_pin.sym} 360 1130 0 1 {name=l218 sig_type=std_logic lab=VTAP}
C {devices/lab_pin.sym} 320 1100 0 0 {name=l219 sig_type=std_logic lab=TRIM2}
T {0.42/0.15: no DC current, so no ratio error} 440 1105 0 0 0.2 0.2 {}
C {devices/capa.sym} 760 1050 0 0 {name=C_est_VTAP
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 760 1020 0 1 {name=l220 sig_type=std_logic lab=VTAP}
C {devices/lab_pin.sym} 760 1080 0 1 {name=l221 sig_type=std_logic lab=VSS}
T {estimated wire load: about 150 um of route to the comparator} 860 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 1250 0 0 {name=C_SPEEDUP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 1220 0 1 {name=l222 sig_type=std_logic lab=VTAP}
C {devices/lab_pin.sym} 760 1280 0 1 {name=l223 sig_type=std_logic lab=VDD}
T {7x7 MIM, 0.1 pF, bottom plate on VDD: it carries a fast VDD edge to the tap,
which the string alone lets lag 0.3 us behind VDD at ss, -40 C. Sized under full
compensation, so the tap never moves by more than k times a VDD step.} 860 1200 0 0 0.2 0.2 {}
