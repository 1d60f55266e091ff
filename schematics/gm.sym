v {xschem version=3.4.7 file_version=1.2
* Transconductor symbol
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=INP dir=in}
T {INP} -95 -46 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=INN dir=in}
T {INN} -95 -6 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=PBIAS dir=in}
T {PBIAS} -95 34 0 0 0.2 0.2 {}
L 4 100 -20 120 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=TG_A dir=out}
T {TG_A} 95 -26 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=TG_B dir=out}
T {TG_B} 95 14 0 1 0.2 0.2 {}
L 4 0 -100 0 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
T {VDD} 5 -75 0 0 0.2 0.2 {}
L 4 0 80 0 100 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {VSS} 5 65 0 0 0.2 0.2 {}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} 105 -100 0 0 0.2 0.2 {}
