v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -1200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -1160 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 60 -1120 0 0 {name=p3 lab=EN}
C {devices/opin.sym} 40 -1080 0 0 {name=p4 lab=VBP}
C {devices/opin.sym} 40 -1040 0 0 {name=p5 lab=VBN}
T {bor_bias: beta-multiplier bias reference} 0 -1320 0 0 0.4 0.4 {}
T {Loop} 200 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 250 -900 0 0 {name=MPREF
L=2
W=5
body=VDD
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
C {devices/lab_pin.sym} 270 -930 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 270 -870 0 1 {name=l2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 230 -900 0 0 {name=l3 sig_type=std_logic lab=VBP}
T {5/2 unit: VBP reference diode,
~100 nA in weak inversion} 190 -855 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 500 -900 0 0 {name=MPMIRROR
L=2
W=5
body=VDD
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
C {devices/lab_pin.sym} 520 -930 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -870 0 1 {name=l5 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 480 -900 0 0 {name=l6 sig_type=std_logic lab=VBP}
T {5/2 unit: copies Iref into
MNREF} 440 -855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 500 -650 0 0 {name=MNREF
L=2
W=5
body=VSS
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
C {devices/lab_pin.sym} 520 -680 0 1 {name=l7 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 520 -620 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 -650 0 0 {name=l9 sig_type=std_logic lab=VBN}
T {5/2 unit: VBN reference diode} 440 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 750 -650 0 0 {name=MNWIDE1
L=2
W=5
body=VSS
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
C {devices/lab_pin.sym} 770 -680 0 1 {name=l10 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 770 -620 0 1 {name=l11 sig_type=std_logic lab=RTOP}
C {devices/lab_pin.sym} 730 -650 0 0 {name=l12 sig_type=std_logic lab=VBN}
T {5/2 unit, 1 of 8: K = 8 puts
n*UT*ln(8) across RPTAT} 690 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 -650 0 0 {name=MNWIDE2
L=2
W=5
body=VSS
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
C {devices/lab_pin.sym} 1020 -680 0 1 {name=l13 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1020 -620 0 1 {name=l14 sig_type=std_logic lab=RTOP}
C {devices/lab_pin.sym} 980 -650 0 0 {name=l15 sig_type=std_logic lab=VBN}
T {5/2 unit, 1 of 8: K = 8 puts
n*UT*ln(8) across RPTAT} 940 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1250 -650 0 0 {name=MNWIDE3
L=2
W=5
body=VSS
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
C {devices/lab_pin.sym} 1270 -680 0 1 {name=l16 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1270 -620 0 1 {name=l17 sig_type=std_logic lab=RTOP}
C {devices/lab_pin.sym} 1230 -650 0 0 {name=l18 sig_type=std_logic lab=VBN}
T {5/2 unit, 1 of 8: K = 8 puts
n*UT*ln(8) across RPTAT} 1190 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 -650 0 0 {name=MNWIDE4
L=2
W=5
body=VSS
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
C {devices/lab_pin.sym} 1520 -680 0 1 {name=l19 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1520 -620 0 1 {name=l20 sig_type=std_logic lab=RTOP}
C {devices/lab_pin.sym} 1480 -650 0 0 {name=l21 sig_type=std_logic lab=VBN}
T {5/2 unit, 1 of 8: K = 8 puts
n*UT*ln(8) across RPTAT} 1440 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1750 -650 0 0 {name=MNWIDE5
L=2
W=5
body=VSS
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
C {devices/lab_pin.sym} 1770 -680 0 1 {name=l22 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1770 -620 0 1 {name=l23 sig_type=std_logic lab=RTOP}
C {devices/lab_pin.sym} 1730 -650 0 0 {name=l24 sig_type=std_logic lab=VBN}
T {5/2 unit, 1 of 8: K = 8 puts
n*UT*ln(8) across RPTAT} 1690 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2000 -650 0 0 {name=MNWIDE6
L=2
W=5
body=VSS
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
C {devices/lab_pin.sym} 2020 -680 0 1 {name=l25 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2020 -620 0 1 {name=l26 sig_type=std_logic lab=RTOP}
C {devices/lab_pin.sym} 1980 -650 0 0 {name=l27 sig_type=std_logic lab=VBN}
T {5/2 unit, 1 of 8: K = 8 puts
n*UT*ln(8) across RPTAT} 1940 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2250 -650 0 0 {name=MNWIDE7
L=2
W=5
body=VSS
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
C {devices/lab_pin.sym} 2270 -680 0 1 {name=l28 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2270 -620 0 1 {name=l29 sig_type=std_logic lab=RTOP}
C {devices/lab_pin.sym} 2230 -650 0 0 {name=l30 sig_type=std_logic lab=VBN}
T {5/2 unit, 1 of 8: K = 8 puts
n*UT*ln(8) across RPTAT} 2190 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2500 -650 0 0 {name=MNWIDE8
L=2
W=5
body=VSS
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
C {devices/lab_pin.sym} 2520 -680 0 1 {name=l31 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2520 -620 0 1 {name=l32 sig_type=std_logic lab=RTOP}
C {devices/lab_pin.sym} 2480 -650 0 0 {name=l33 sig_type=std_logic lab=VBN}
T {5/2 unit, 1 of 8: K = 8 puts
n*UT*ln(8) across RPTAT} 2440 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -400 0 0 {name=RPTAT1
L=180
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -430 0 1 {name=l34 sig_type=std_logic lab=RTOP}
C {devices/lab_pin.sym} 800 -370 0 1 {name=l35 sig_type=std_logic lab=RMID1}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {0.35/180, 1 of 4: 724 kOhm in
all sets Iref ~95 nA at tt} 740 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1050 -400 0 0 {name=RPTAT2
L=180
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1050 -430 0 1 {name=l37 sig_type=std_logic lab=RMID1}
C {devices/lab_pin.sym} 1050 -370 0 1 {name=l38 sig_type=std_logic lab=RMID2}
C {devices/lab_pin.sym} 1030 -400 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {0.35/180, 1 of 4: 724 kOhm in
all sets Iref ~95 nA at tt} 990 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 -400 0 0 {name=RPTAT3
L=180
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 -430 0 1 {name=l40 sig_type=std_logic lab=RMID2}
C {devices/lab_pin.sym} 1300 -370 0 1 {name=l41 sig_type=std_logic lab=RMID3}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {0.35/180, 1 of 4: 724 kOhm in
all sets Iref ~95 nA at tt} 1240 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1550 -400 0 0 {name=RPTAT4
L=180
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1550 -430 0 1 {name=l43 sig_type=std_logic lab=RMID3}
C {devices/lab_pin.sym} 1550 -370 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1530 -400 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {0.35/180, 1 of 4: 724 kOhm in
all sets Iref ~95 nA at tt} 1490 -355 0 0 0.2 0.2 {}
T {Power-down parking} 200 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 250 -150 0 0 {name=MPINV
L=0.5
W=0.42
body=VDD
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
C {devices/lab_pin.sym} 270 -180 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 270 -120 0 1 {name=l47 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} 230 -150 0 0 {name=l48 sig_type=std_logic lab=EN}
T {0.42/0.5: EN_B for MNPARK,
speed not needed} 190 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 250 50 0 0 {name=MNINV
L=0.5
W=0.42
body=VSS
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
C {devices/lab_pin.sym} 270 20 0 1 {name=l49 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} 270 80 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 230 50 0 0 {name=l51 sig_type=std_logic lab=EN}
T {0.42/0.5: long L cuts leakage} 190 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 500 -150 0 0 {name=MPPARK
L=0.5
W=0.42
body=VDD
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
C {devices/lab_pin.sym} 520 -180 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l53 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l54 sig_type=std_logic lab=EN}
T {0.42/0.5: parks VBP at VDD
while EN is low} 440 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 750 -150 0 0 {name=MNPARK
L=0.5
W=0.42
body=VSS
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
C {devices/lab_pin.sym} 770 -180 0 1 {name=l55 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 770 -120 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 730 -150 0 0 {name=l57 sig_type=std_logic lab=EN_B}
T {0.42/0.5: parks VBN at VSS
while EN is low} 690 -105 0 0 0.2 0.2 {}
T {Start-up} 1000 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1050 -150 0 0 {name=MPARM
L=0.5
W=0.42
body=VDD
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
C {devices/lab_pin.sym} 1070 -180 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1070 -120 0 1 {name=l59 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 1030 -150 0 0 {name=l60 sig_type=std_logic lab=EN}
T {0.42/0.5: arms ARM high while
EN is low} 990 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1050 100 0 0 {name=MNSENSE
L=2
W=5
body=VSS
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
C {devices/lab_pin.sym} 1070 70 0 1 {name=l61 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 1070 130 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1030 100 0 0 {name=l63 sig_type=std_logic lab=VBN}
T {5/2 unit: pulls ARM low once
Iref flows} 990 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1650 100 0 0 {name=MPULL1
L=10
W=0.42
body=VDD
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
C {devices/lab_pin.sym} 1670 70 0 1 {name=lp1a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1670 130 0 1 {name=lp1b sig_type=std_logic lab=PULL1}
C {devices/lab_pin.sym} 1630 100 0 0 {name=lp1c sig_type=std_logic lab=VBN}
C {sky130_fd_pr/pfet3_01v8.sym} 1770 100 0 0 {name=MPULL2
L=10
W=0.42
body=VDD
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
C {devices/lab_pin.sym} 1790 70 0 1 {name=lp2a sig_type=std_logic lab=PULL1}
C {devices/lab_pin.sym} 1790 130 0 1 {name=lp2b sig_type=std_logic lab=PULL2}
C {devices/lab_pin.sym} 1750 100 0 0 {name=lp2c sig_type=std_logic lab=VBN}
C {sky130_fd_pr/pfet3_01v8.sym} 1890 100 0 0 {name=MPULL3
L=10
W=0.42
body=VDD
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
C {devices/lab_pin.sym} 1910 70 0 1 {name=lp3a sig_type=std_logic lab=PULL2}
C {devices/lab_pin.sym} 1910 130 0 1 {name=lp3b sig_type=std_logic lab=PULL3}
C {devices/lab_pin.sym} 1870 100 0 0 {name=lp3c sig_type=std_logic lab=VBN}
C {sky130_fd_pr/pfet3_01v8.sym} 2010 100 0 0 {name=MPULL4
L=10
W=0.42
body=VDD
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
C {devices/lab_pin.sym} 2030 70 0 1 {name=lp4a sig_type=std_logic lab=PULL3}
C {devices/lab_pin.sym} 2030 130 0 1 {name=lp4b sig_type=std_logic lab=PULL4}
C {devices/lab_pin.sym} 1990 100 0 0 {name=lp4c sig_type=std_logic lab=VBN}
C {sky130_fd_pr/pfet3_01v8.sym} 2130 100 0 0 {name=MPULL5
L=10
W=0.42
body=VDD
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
C {devices/lab_pin.sym} 2150 70 0 1 {name=lp5a sig_type=std_logic lab=PULL4}
C {devices/lab_pin.sym} 2150 130 0 1 {name=lp5b sig_type=std_logic lab=PULL5}
C {devices/lab_pin.sym} 2110 100 0 0 {name=lp5c sig_type=std_logic lab=VBN}
C {sky130_fd_pr/pfet3_01v8.sym} 2250 100 0 0 {name=MPULL6
L=10
W=0.42
body=VDD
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
C {devices/lab_pin.sym} 2270 70 0 1 {name=lp6a sig_type=std_logic lab=PULL5}
C {devices/lab_pin.sym} 2270 130 0 1 {name=lp6b sig_type=std_logic lab=PULL6}
C {devices/lab_pin.sym} 2230 100 0 0 {name=lp6c sig_type=std_logic lab=VBN}
C {sky130_fd_pr/pfet3_01v8.sym} 2370 100 0 0 {name=MPULL7
L=10
W=0.42
body=VDD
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
C {devices/lab_pin.sym} 2390 70 0 1 {name=lp7a sig_type=std_logic lab=PULL6}
C {devices/lab_pin.sym} 2390 130 0 1 {name=lp7b sig_type=std_logic lab=PULL7}
C {devices/lab_pin.sym} 2350 100 0 0 {name=lp7c sig_type=std_logic lab=VBN}
C {sky130_fd_pr/pfet3_01v8.sym} 2490 100 0 0 {name=MPULL8
L=10
W=0.42
body=VDD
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
C {devices/lab_pin.sym} 2510 70 0 1 {name=lp8a sig_type=std_logic lab=PULL7}
C {devices/lab_pin.sym} 2510 130 0 1 {name=lp8b sig_type=std_logic lab=PULL8}
C {devices/lab_pin.sym} 2470 100 0 0 {name=lp8c sig_type=std_logic lab=VBN}
C {sky130_fd_pr/pfet3_01v8.sym} 1650 230 0 0 {name=MPULL9
L=10
W=0.42
body=VDD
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
C {devices/lab_pin.sym} 1670 200 0 1 {name=lp9a sig_type=std_logic lab=PULL8}
C {devices/lab_pin.sym} 1670 260 0 1 {name=lp9b sig_type=std_logic lab=PULL9}
C {devices/lab_pin.sym} 1630 230 0 0 {name=lp9c sig_type=std_logic lab=VBN}
C {sky130_fd_pr/pfet3_01v8.sym} 1770 230 0 0 {name=MPULL10
L=10
W=0.42
body=VDD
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
C {devices/lab_pin.sym} 1790 200 0 1 {name=lp10a sig_type=std_logic lab=PULL9}
C {devices/lab_pin.sym} 1790 260 0 1 {name=lp10b sig_type=std_logic lab=PULL10}
C {devices/lab_pin.sym} 1750 230 0 0 {name=lp10c sig_type=std_logic lab=VBN}
C {sky130_fd_pr/pfet3_01v8.sym} 1890 230 0 0 {name=MPULL11
L=10
W=0.42
body=VDD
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
C {devices/lab_pin.sym} 1910 200 0 1 {name=lp11a sig_type=std_logic lab=PULL10}
C {devices/lab_pin.sym} 1910 260 0 1 {name=lp11b sig_type=std_logic lab=PULL11}
C {devices/lab_pin.sym} 1870 230 0 0 {name=lp11c sig_type=std_logic lab=VBN}
C {sky130_fd_pr/pfet3_01v8.sym} 2010 230 0 0 {name=MPULL12
L=10
W=0.42
body=VDD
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
C {devices/lab_pin.sym} 2030 200 0 1 {name=lp12a sig_type=std_logic lab=PULL11}
C {devices/lab_pin.sym} 2030 260 0 1 {name=lp12b sig_type=std_logic lab=PULL12}
C {devices/lab_pin.sym} 1990 230 0 0 {name=lp12c sig_type=std_logic lab=VBN}
C {sky130_fd_pr/pfet3_01v8.sym} 2130 230 0 0 {name=MPULL13
L=10
W=0.42
body=VDD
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
C {devices/lab_pin.sym} 2150 200 0 1 {name=lp13a sig_type=std_logic lab=PULL12}
C {devices/lab_pin.sym} 2150 260 0 1 {name=lp13b sig_type=std_logic lab=PULL13}
C {devices/lab_pin.sym} 2110 230 0 0 {name=lp13c sig_type=std_logic lab=VBN}
C {sky130_fd_pr/pfet3_01v8.sym} 2250 230 0 0 {name=MPULL14
L=10
W=0.42
body=VDD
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
C {devices/lab_pin.sym} 2270 200 0 1 {name=lp14a sig_type=std_logic lab=PULL13}
C {devices/lab_pin.sym} 2270 260 0 1 {name=lp14b sig_type=std_logic lab=PULL14}
C {devices/lab_pin.sym} 2230 230 0 0 {name=lp14c sig_type=std_logic lab=VBN}
C {sky130_fd_pr/pfet3_01v8.sym} 2370 230 0 0 {name=MPULL15
L=10
W=0.42
body=VDD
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
C {devices/lab_pin.sym} 2390 200 0 1 {name=lp15a sig_type=std_logic lab=PULL14}
C {devices/lab_pin.sym} 2390 260 0 1 {name=lp15b sig_type=std_logic lab=PULL15}
C {devices/lab_pin.sym} 2350 230 0 0 {name=lp15c sig_type=std_logic lab=VBN}
C {sky130_fd_pr/pfet3_01v8.sym} 2490 230 0 0 {name=MPULL16
L=10
W=0.42
body=VDD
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
C {devices/lab_pin.sym} 2510 200 0 1 {name=lp16a sig_type=std_logic lab=PULL15}
C {devices/lab_pin.sym} 2510 260 0 1 {name=lp16b sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 2470 230 0 0 {name=lp16c sig_type=std_logic lab=VBN}
T {16 x 0.42/10 in series: a weak pull-up on ARM that needs no bias,
so the loop starts on a slow VDD ramp with EN high. L is split
because the ss model rejects pfet_01v8 at L 20. Gate on VBN
cuts it to about 12 nA once the loop runs} 1590 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1350 -150 0 0 {name=MINJECTOR
L=10
W=0.42
body=VSS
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
C {devices/lab_pin.sym} 1370 -180 0 1 {name=l67 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1370 -120 0 1 {name=l68 sig_type=std_logic lab=INJECT_SOURCE}
C {devices/lab_pin.sym} 1330 -150 0 0 {name=l69 sig_type=std_logic lab=ARM}
T {INJECTOR (start-up). 0.42/10
limits the kick to 3-6 uA for
~0.4 us} 1290 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1350 100 0 0 {name=MNSWITCH
L=0.5
W=0.42
body=VSS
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
C {devices/lab_pin.sym} 1370 70 0 1 {name=l70 sig_type=std_logic lab=INJECT_SOURCE}
C {devices/lab_pin.sym} 1370 130 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1330 100 0 0 {name=l72 sig_type=std_logic lab=EN}
T {0.42/0.5: opens the injector
while EN is low, so it cannot
fight the park switches} 1290 145 0 0 0.2 0.2 {}
T {Supply decoupling} 2350 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -150 0 0 {name=CDECP model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -180 0 1 {name=l201 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2400 -120 0 1 {name=l202 sig_type=std_logic lab=VDD}
T {32x32 MIM, 2 pF: VBP rides on VDD.
Without it the ground load on VBP lags a
1 V/us drop, every PMOS mirror starves and
the comparator needs 2.2 us instead of 1.4} 2430 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 50 0 0 {name=CDECN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 20 0 1 {name=l203 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2400 80 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {22x22 MIM, 1 pF: holds VBN when the
drop couples charge in through the mirrors} 2430 0 0 0 0.2 0.2 {}
