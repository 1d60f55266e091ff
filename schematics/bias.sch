v {xschem version=3.4.7 file_version=1.2
* Bias mirror
}
G {}
K {}
V {}
S {}
E {}
T {Bias mirror} -300 -460 0 0 0.5 0.5 {}
C {devices/ipin.sym} -700 -400 0 0 {name=p1 lab=IREF}
C {devices/opin.sym} -700 -360 0 0 {name=p2 lab=PBIAS}
C {devices/iopin.sym} -700 -320 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 100 0 0 {name=MNR
W=2
L=8
nf=1
mult=5
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -180 70 0 1 {name=p5 lab=IREF}
C {devices/lab_pin.sym} -220 100 0 0 {name=p6 lab=IREF}
C {devices/lab_pin.sym} -180 130 0 1 {name=p7 lab=VSS}
C {devices/lab_pin.sym} -180 100 0 1 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 100 0 0 {name=MNM
W=2
L=8
nf=1
mult=2
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 120 70 0 1 {name=p9 lab=PBIAS}
C {devices/lab_pin.sym} 80 100 0 0 {name=p10 lab=IREF}
C {devices/lab_pin.sym} 120 130 0 1 {name=p11 lab=VSS}
C {devices/lab_pin.sym} 120 100 0 1 {name=p12 lab=VSS}
