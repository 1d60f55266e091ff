v {xschem version=3.4.7 file_version=1.2
* Channel symbol
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
L 4 -120 -100 -100 -100 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=VDD dir=inout}
T {VDD} -95 -106 0 0 0.2 0.2 {}
L 4 -120 -60 -100 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VSS dir=inout}
T {VSS} -95 -66 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=INP dir=in}
T {INP} -95 -26 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=INN dir=in}
T {INN} -95 14 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=IREF dir=in}
T {IREF} -95 54 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=EN dir=in}
T {EN} -95 94 0 0 0.2 0.2 {}
L 4 100 -60 120 -60 {}
B 5 117.5 -62.5 122.5 -57.5 {name=OUTA_P dir=out}
T {OUTA_P} 95 -66 0 1 0.2 0.2 {}
L 4 100 -20 120 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=OUTA_N dir=out}
T {OUTA_N} 95 -26 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=OUTB_P dir=out}
T {OUTB_P} 95 14 0 1 0.2 0.2 {}
L 4 100 60 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=OUTB_N dir=out}
T {OUTB_N} 95 54 0 1 0.2 0.2 {}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} 105 -160 0 0 0.2 0.2 {}
