v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -20 120 -20 {}
L 4 -120 180 120 180 {}
L 4 -120 -20 -120 180 {}
L 4 120 -20 120 180 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=VDD dir=inout pinnumber=1}
L 4 -140 0 -120 0 {}
T {VDD} -115 -4 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=VSS dir=inout pinnumber=2}
L 4 -140 20 -120 20 {}
T {VSS} -115 16 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=EN dir=in pinnumber=3}
L 4 -140 40 -120 40 {}
T {EN} -115 36 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=VBP dir=in pinnumber=4}
L 4 -140 60 -120 60 {}
T {VBP} -115 56 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=VBN dir=in pinnumber=5}
L 4 -140 80 -120 80 {}
T {VBN} -115 76 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=VREF dir=in pinnumber=6}
L 4 -140 100 -120 100 {}
T {VREF} -115 96 0 0 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=CMP dir=in pinnumber=7}
L 4 -140 120 -120 120 {}
T {CMP} -115 116 0 0 0.2 0.2 {}
B 5 -142.5 137.5 -137.5 142.5 {name=RDY dir=in pinnumber=8}
L 4 -140 140 -120 140 {}
T {RDY} -115 136 0 0 0.2 0.2 {}
B 5 -142.5 157.5 -137.5 162.5 {name=LOWB dir=in pinnumber=12}
L 4 -140 160 -120 160 {}
T {LOWB} -115 156 0 0 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=OK dir=out pinnumber=9}
L 4 120 0 140 0 {}
T {OK} 115 -4 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=PG dir=out pinnumber=10}
L 4 120 20 140 20 {}
T {PG} 115 16 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=RST_N dir=out pinnumber=11}
L 4 120 40 140 40 {}
T {RST_N} 115 36 0 1 0.2 0.2 {}
T {@symname} -40 185 0 0 0.2 0.2 {}
T {@name} -40 -35 0 0 0.2 0.2 {}
