v {xschem version=3.4.7 file_version=1.2
* Bias mirror symbol
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -40 100 -40 {}
L 4 100 -40 100 40 {}
L 4 100 40 -100 40 {}
L 4 -100 40 -100 -40 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=IREF dir=in}
T {IREF} -95 -6 0 0 0.2 0.2 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=PBIAS dir=out}
T {PBIAS} 95 -6 0 1 0.2 0.2 {}
L 4 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {VSS} 5 25 0 0 0.2 0.2 {}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} 105 -60 0 0 0.2 0.2 {}
