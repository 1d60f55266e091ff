v {xschem version=3.4.7 file_version=1.2
* Delay stage symbol
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 60 -80 60 {}
L 4 -40 80 -40 100 {}
L 4 0 -100 0 -80 {}
L 4 40 80 40 100 {}
L 4 -40 -100 -40 -80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INP dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=INN dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTP dir=out}
B 5 97.5 17.5 102.5 22.5 {name=OUTN dir=out}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VBIAS dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=TAIL_GATE dir=in}
B 5 -42.5 97.5 -37.5 102.5 {name=TAIL_SOURCE dir=inout}
B 5 -42.5 -102.5 -37.5 -97.5 {name=LOAD_SOURCE dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 37.5 97.5 42.5 102.5 {name=VSS dir=inout}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
T {INP} -75 -26 0 0 0.2 0.2 {}
T {INN} -75 14 0 0 0.2 0.2 {}
T {OUTP} 75 -26 0 1 0.2 0.2 {}
T {OUTN} 75 14 0 1 0.2 0.2 {}
T {VBIAS} -75 -66 0 0 0.2 0.2 {}
T {TAIL_GATE} -75 54 0 0 0.2 0.2 {}
T {TAIL_SOURCE} -40 75 3 0 0.2 0.2 {}
T {LOAD_SOURCE} -35 -75 1 0 0.2 0.2 {}
T {VDD} 5 -75 0 0 0.2 0.2 {}
T {VSS} 40 75 3 0 0.2 0.2 {}
