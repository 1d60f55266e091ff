v {xschem version=3.4.7 file_version=1.2
* Ring symbol
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -180 100 -180 {}
L 4 100 -180 100 180 {}
L 4 100 180 -100 180 {}
L 4 -100 180 -100 -180 {}
L 4 -120 -140 -100 -140 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=OUTP dir=out}
T {OUTP} -95 -146 0 0 0.2 0.2 {}
L 4 -120 -100 -100 -100 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=OUTN dir=out}
T {OUTN} -95 -106 0 0 0.2 0.2 {}
L 4 -120 -60 -100 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=S1P dir=out}
T {S1P} -95 -66 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=S1N dir=out}
T {S1N} -95 -26 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=S2P dir=out}
T {S2P} -95 14 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=S2N dir=out}
T {S2N} -95 54 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=S3P dir=out}
T {S3P} -95 94 0 0 0.2 0.2 {}
L 4 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=S3N dir=out}
T {S3N} -95 134 0 0 0.2 0.2 {}
L 4 100 -40 120 -40 {}
B 5 117.5 -42.5 122.5 -37.5 {name=EN dir=in}
T {EN} 95 -46 0 1 0.2 0.2 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=TAIL_GATE dir=in}
T {TAIL_GATE} 95 -6 0 1 0.2 0.2 {}
L 4 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=VBIAS dir=out}
T {VBIAS} 95 34 0 1 0.2 0.2 {}
L 4 0 -200 0 -180 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=VDD dir=inout}
T {VDD} 5 -175 0 0 0.2 0.2 {}
L 4 0 180 0 200 {}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
T {VSS} 5 165 0 0 0.2 0.2 {}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} 105 -200 0 0 0.2 0.2 {}
