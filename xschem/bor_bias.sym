v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=EN dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=VBP dir=out}
B 5 77.5 17.5 82.5 22.5 {name=VBN dir=out}
T {VDD} 5 -48 0 0 0.2 0.2 {}
T {VSS} 5 32 0 0 0.2 0.2 {}
T {EN} -55 -6 0 0 0.2 0.2 {}
T {VBP} 55 -26 0 1 0.2 0.2 {}
T {VBN} 55 14 0 1 0.2 0.2 {}
T {@name} 65 -50 0 0 0.2 0.2 {}
T {@symname} -55 -45 0 0 0.2 0.2 {}
