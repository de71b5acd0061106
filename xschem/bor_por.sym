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
L 4 -120 60 120 60 {}
L 4 -120 -20 -120 60 {}
L 4 120 -20 120 60 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=VDD dir=inout pinnumber=1}
L 4 -140 0 -120 0 {}
T {VDD} -115 -4 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=VSS dir=inout pinnumber=2}
L 4 -140 20 -120 20 {}
T {VSS} -115 16 0 0 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=LOWB dir=out pinnumber=3}
L 4 120 0 140 0 {}
T {LOWB} 115 -4 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=POR_N dir=out pinnumber=4}
L 4 120 20 140 20 {}
T {POR_N} 115 16 0 1 0.2 0.2 {}
T {@symname} -40 65 0 0 0.2 0.2 {}
T {@name} -40 -35 0 0 0.2 0.2 {}
