v {xschem version=3.4.7 file_version=1.2
* Delay stage
}
G {}
K {}
V {}
S {}
E {}
T {Delay stage} -420 -360 0 0 0.5 0.5 {}
T {load pair in triode, M3 supplied through LOAD_SOURCE} 360 -220 0 0 0.3 0.3 {}
T {source-coupled pair} 360 -20 0 0 0.3 0.3 {}
T {tail device} 360 180 0 0 0.3 0.3 {}
N 20 -170 20 -100 {lab=OUTN}
N 20 -100 20 -30 {lab=OUTN}
N 280 -170 280 -100 {lab=OUTP}
N 280 -100 280 -30 {lab=OUTP}
N 20 30 150 30 {lab=CS}
N 150 30 280 30 {lab=CS}
N 150 30 150 100 {lab=CS}
N 150 100 150 170 {lab=CS}
N -60 -200 -20 -200 {lab=VBIAS}
N 320 -200 360 -200 {lab=VBIAS}
N -60 0 -20 0 {lab=INP}
N 320 0 360 0 {lab=INN}
N 70 200 110 200 {lab=TAIL_GATE}
N 150 230 150 270 {lab=TAIL_SOURCE}
N 20 -200 60 -200 {lab=VDD}
N 240 -200 280 -200 {lab=VDD}
N 20 0 60 0 {lab=VSS}
N 240 0 280 0 {lab=VSS}
N 150 200 190 200 {lab=VSS}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -260 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -340 -220 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -340 -180 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -400 -140 0 0 {name=p5 lab=VBIAS}
C {devices/ipin.sym} -400 -100 0 0 {name=p6 lab=TAIL_GATE}
C {devices/iopin.sym} -340 -60 0 0 {name=p7 lab=TAIL_SOURCE}
C {devices/iopin.sym} -340 -20 0 0 {name=p25 lab=LOAD_SOURCE}
C {devices/iopin.sym} -340 20 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -340 60 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=M3
W=1
L=8
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -200 0 1 {name=M4
W=1
L=8
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1
W=4
L=4
nf=1
mult=2
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 1 {name=M2
W=4
L=4
nf=1
mult=2
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 130 200 0 0 {name=M5
W=2
L=8
nf=1
mult=2
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -100 0 0 {name=p10 lab=OUTN}
C {devices/lab_pin.sym} 280 -100 0 1 {name=p11 lab=OUTP}
C {devices/lab_pin.sym} 20 -230 0 0 {name=p12 lab=LOAD_SOURCE}
C {devices/lab_pin.sym} 280 -230 0 1 {name=p26 lab=VDD}
C {devices/lab_pin.sym} 150 100 0 1 {name=p13 lab=CS}
C {devices/lab_pin.sym} -60 -200 0 0 {name=p14 lab=VBIAS}
C {devices/lab_pin.sym} 360 -200 0 1 {name=p15 lab=VBIAS}
C {devices/lab_pin.sym} -60 0 0 0 {name=p16 lab=INP}
C {devices/lab_pin.sym} 360 0 0 1 {name=p17 lab=INN}
C {devices/lab_pin.sym} 70 200 0 0 {name=p18 lab=TAIL_GATE}
C {devices/lab_pin.sym} 150 270 0 1 {name=p19 lab=TAIL_SOURCE}
C {devices/lab_pin.sym} 60 -200 0 1 {name=p20 lab=VDD}
C {devices/lab_pin.sym} 240 -200 0 0 {name=p21 lab=VDD}
C {devices/lab_pin.sym} 60 0 0 1 {name=p22 lab=VSS}
C {devices/lab_pin.sym} 240 0 0 0 {name=p23 lab=VSS}
C {devices/lab_pin.sym} 190 200 0 1 {name=p24 lab=VSS}
