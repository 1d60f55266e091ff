v {xschem version=3.4.7 file_version=1.2
* Degenerated transconductor
}
G {}
K {}
V {}
S {}
E {}
T {Degenerated transconductor} -300 -460 0 0 0.5 0.5 {}
C {devices/ipin.sym} -700 -400 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -700 -360 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -700 -320 0 0 {name=p3 lab=PBIAS}
C {devices/opin.sym} -700 -280 0 0 {name=p4 lab=TG_A}
C {devices/opin.sym} -700 -240 0 0 {name=p5 lab=TG_B}
C {devices/iopin.sym} -700 -200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -700 -160 0 0 {name=p7 lab=VSS}
T {tail sources, two levels of two fingers each} -300 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -250 0 0 {name=MTA1
W=16
L=8
nf=1
mult=2
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -280 0 1 {name=p8 lab=VDD}
C {devices/lab_pin.sym} -220 -250 0 0 {name=p9 lab=PBIAS}
C {devices/lab_pin.sym} -180 -220 0 1 {name=p10 lab=TA1}
C {devices/lab_pin.sym} -180 -250 0 1 {name=p11 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -150 0 0 {name=MTA2
W=16
L=8
nf=1
mult=2
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -180 0 1 {name=p12 lab=TA1}
C {devices/lab_pin.sym} -220 -150 0 0 {name=p13 lab=PBIAS}
C {devices/lab_pin.sym} -180 -120 0 1 {name=p14 lab=SA}
C {devices/lab_pin.sym} -180 -150 0 1 {name=p15 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -250 0 0 {name=MTB1
W=16
L=8
nf=1
mult=2
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -280 0 1 {name=p16 lab=VDD}
C {devices/lab_pin.sym} 280 -250 0 0 {name=p17 lab=PBIAS}
C {devices/lab_pin.sym} 320 -220 0 1 {name=p18 lab=TB1}
C {devices/lab_pin.sym} 320 -250 0 1 {name=p19 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -150 0 0 {name=MTB2
W=16
L=8
nf=1
mult=2
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -180 0 1 {name=p20 lab=TB1}
C {devices/lab_pin.sym} 280 -150 0 0 {name=p21 lab=PBIAS}
C {devices/lab_pin.sym} 320 -120 0 1 {name=p22 lab=SB}
C {devices/lab_pin.sym} 320 -150 0 1 {name=p23 lab=VDD}
T {bias diode, one tail unit: two levels of one finger} 700 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -500 0 0 {name=MPD1
W=16
L=8
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -530 0 1 {name=p85 lab=VDD}
C {devices/lab_pin.sym} 780 -500 0 0 {name=p86 lab=PBIAS}
C {devices/lab_pin.sym} 820 -470 0 1 {name=p87 lab=TP1}
C {devices/lab_pin.sym} 820 -500 0 1 {name=p88 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -400 0 0 {name=MPD2
W=16
L=8
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -430 0 1 {name=p89 lab=TP1}
C {devices/lab_pin.sym} 780 -400 0 0 {name=p90 lab=PBIAS}
C {devices/lab_pin.sym} 820 -370 0 1 {name=p91 lab=PBIAS}
C {devices/lab_pin.sym} 820 -400 0 1 {name=p92 lab=VDD}
T {input pair, INN side feeds ring A} -300 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 0 0 0 {name=MINA
W=16
L=4
nf=1
mult=4
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -30 0 1 {name=p24 lab=SA}
C {devices/lab_pin.sym} -220 0 0 0 {name=p25 lab=INN}
C {devices/lab_pin.sym} -180 30 0 1 {name=p26 lab=TG_A}
C {devices/lab_pin.sym} -180 0 0 1 {name=p27 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=MINB
W=16
L=4
nf=1
mult=4
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=p28 lab=SB}
C {devices/lab_pin.sym} 280 0 0 0 {name=p29 lab=INP}
C {devices/lab_pin.sym} 320 30 0 1 {name=p30 lab=TG_B}
C {devices/lab_pin.sym} 320 0 0 1 {name=p31 lab=VDD}
T {degeneration resistor} 700 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 -250 0 0 {name=R1
L=51.965
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -280 0 1 {name=p32 lab=SA}
C {devices/lab_pin.sym} 800 -220 0 1 {name=p33 lab=N1}
C {devices/lab_pin.sym} 780 -250 0 0 {name=p34 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 -160 0 0 {name=R2
L=51.965
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -190 0 1 {name=p35 lab=N1}
C {devices/lab_pin.sym} 800 -130 0 1 {name=p36 lab=N2}
C {devices/lab_pin.sym} 780 -160 0 0 {name=p37 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 -70 0 0 {name=R3
L=51.965
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -100 0 1 {name=p38 lab=N2}
C {devices/lab_pin.sym} 800 -40 0 1 {name=p39 lab=N3}
C {devices/lab_pin.sym} 780 -70 0 0 {name=p40 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 20 0 0 {name=R4
L=51.965
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -10 0 1 {name=p41 lab=N3}
C {devices/lab_pin.sym} 800 50 0 1 {name=p42 lab=N4}
C {devices/lab_pin.sym} 780 20 0 0 {name=p43 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 110 0 0 {name=R5
L=51.965
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 80 0 1 {name=p44 lab=N4}
C {devices/lab_pin.sym} 800 140 0 1 {name=p45 lab=N5}
C {devices/lab_pin.sym} 780 110 0 0 {name=p46 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 200 0 0 {name=R6
L=51.965
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 170 0 1 {name=p47 lab=N5}
C {devices/lab_pin.sym} 800 230 0 1 {name=p48 lab=N6}
C {devices/lab_pin.sym} 780 200 0 0 {name=p49 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 290 0 0 {name=R7
L=51.965
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 260 0 1 {name=p50 lab=N6}
C {devices/lab_pin.sym} 800 320 0 1 {name=p51 lab=SB}
C {devices/lab_pin.sym} 780 290 0 0 {name=p52 lab=VSS}
T {output diodes, four levels of one finger of four tail units each} -300 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 250 0 0 {name=MDA1
W=8
L=8
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -180 220 0 1 {name=p53 lab=TG_A}
C {devices/lab_pin.sym} -220 250 0 0 {name=p54 lab=TG_A}
C {devices/lab_pin.sym} -180 280 0 1 {name=p55 lab=DA1}
C {devices/lab_pin.sym} -180 250 0 1 {name=p56 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 350 0 0 {name=MDA2
W=8
L=8
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -180 320 0 1 {name=p57 lab=DA1}
C {devices/lab_pin.sym} -220 350 0 0 {name=p58 lab=TG_A}
C {devices/lab_pin.sym} -180 380 0 1 {name=p59 lab=DA2}
C {devices/lab_pin.sym} -180 350 0 1 {name=p60 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 450 0 0 {name=MDA3
W=8
L=8
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -180 420 0 1 {name=p61 lab=DA2}
C {devices/lab_pin.sym} -220 450 0 0 {name=p62 lab=TG_A}
C {devices/lab_pin.sym} -180 480 0 1 {name=p63 lab=DA3}
C {devices/lab_pin.sym} -180 450 0 1 {name=p64 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 550 0 0 {name=MDA4
W=8
L=8
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -180 520 0 1 {name=p65 lab=DA3}
C {devices/lab_pin.sym} -220 550 0 0 {name=p66 lab=TG_A}
C {devices/lab_pin.sym} -180 580 0 1 {name=p67 lab=VSS}
C {devices/lab_pin.sym} -180 550 0 1 {name=p68 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 250 0 0 {name=MDB1
W=8
L=8
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 220 0 1 {name=p69 lab=TG_B}
C {devices/lab_pin.sym} 280 250 0 0 {name=p70 lab=TG_B}
C {devices/lab_pin.sym} 320 280 0 1 {name=p71 lab=DB1}
C {devices/lab_pin.sym} 320 250 0 1 {name=p72 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 350 0 0 {name=MDB2
W=8
L=8
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 320 0 1 {name=p73 lab=DB1}
C {devices/lab_pin.sym} 280 350 0 0 {name=p74 lab=TG_B}
C {devices/lab_pin.sym} 320 380 0 1 {name=p75 lab=DB2}
C {devices/lab_pin.sym} 320 350 0 1 {name=p76 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 450 0 0 {name=MDB3
W=8
L=8
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 420 0 1 {name=p77 lab=DB2}
C {devices/lab_pin.sym} 280 450 0 0 {name=p78 lab=TG_B}
C {devices/lab_pin.sym} 320 480 0 1 {name=p79 lab=DB3}
C {devices/lab_pin.sym} 320 450 0 1 {name=p80 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 550 0 0 {name=MDB4
W=8
L=8
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 520 0 1 {name=p81 lab=DB3}
C {devices/lab_pin.sym} 280 550 0 0 {name=p82 lab=TG_B}
C {devices/lab_pin.sym} 320 580 0 1 {name=p83 lab=VSS}
C {devices/lab_pin.sym} 320 550 0 1 {name=p84 lab=VSS}
