v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -90 130 -90 {}
L 4 130 -90 130 90 {}
L 4 130 90 -130 90 {}
L 4 -130 90 -130 -90 {}
L 4 -150 -60 -130 -60 {}
L 4 -150 -40 -130 -40 {}
L 4 -150 -20 -130 -20 {}
L 4 -150 0 -130 0 {}
L 4 -150 20 -130 20 {}
L 4 -150 40 -130 40 {}
L 4 130 0 150 0 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=VDD dir=inout}
B 5 -152.5 -42.5 -147.5 -37.5 {name=VSS dir=inout}
B 5 -152.5 -22.5 -147.5 -17.5 {name=EN dir=in}
B 5 -152.5 -2.5 -147.5 2.5 {name=INP dir=in}
B 5 -152.5 17.5 -147.5 22.5 {name=INN dir=in}
B 5 -152.5 37.5 -147.5 42.5 {name=VBP dir=in}
B 5 147.5 -2.5 152.5 2.5 {name=OUT dir=out}
T {@symname} -60 -110 0 0 0.3 0.3 {}
T {@name} 135 -110 0 0 0.2 0.2 {}
T {VDD} -125 -67 0 0 0.2 0.2 {}
T {VSS} -125 -47 0 0 0.2 0.2 {}
T {EN} -125 -27 0 0 0.2 0.2 {}
T {INP} -125 -7 0 0 0.2 0.2 {}
T {INN} -125 13 0 0 0.2 0.2 {}
T {VBP} -125 33 0 0 0.2 0.2 {}
T {OUT} 95 -7 0 0 0.2 0.2 {}
