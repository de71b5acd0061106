v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
L 4 0 -100 0 -80 {}
T {VDD} -10 -76 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 4 0 80 0 100 {}
T {VSS} -10 62 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=EN dir=in}
L 4 -120 -60 -100 -60 {}
T {EN} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=TRIM2 dir=in}
L 4 -120 -20 -100 -20 {}
T {TRIM2} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=TRIM1 dir=in}
L 4 -120 20 -100 20 {}
T {TRIM1} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=TRIM0 dir=in}
L 4 -120 60 -100 60 {}
T {TRIM0} -95 54 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=VTAP dir=out}
L 4 100 0 120 0 {}
T {VTAP} 95 -6 0 1 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.25 0.25 {}
T {@name} 105 -95 0 0 0.2 0.2 {}
