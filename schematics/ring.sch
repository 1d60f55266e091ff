v {xschem version=3.4.7 file_version=1.2
* Ring of four delay stages
}
G {}
K {}
V {}
S {}
E {}
T {Ring of four delay stages} -300 -360 0 0 0.5 0.5 {}
T {feedback crossed at stage 1} -300 -300 0 0 0.3 0.3 {}
T {tail switches} -300 250 0 0 0.3 0.3 {}
T {replica and its mirror device, on while EN is low} 1500 -300 0 0 0.3 0.3 {}
T {enable inverter} 1500 250 0 0 0.3 0.3 {}
T {N pull-downs and P balance devices} -300 550 0 0 0.3 0.3 {}
T {N load switches, eight fingers, on while EN is high} -300 850 0 0 0.3 0.3 {}
C {devices/opin.sym} -600 -780 0 0 {name=pp1 lab=OUTP}
C {devices/opin.sym} -600 -740 0 0 {name=pp2 lab=OUTN}
C {devices/opin.sym} -600 -700 0 0 {name=pp3 lab=S1P}
C {devices/opin.sym} -600 -660 0 0 {name=pp4 lab=S1N}
C {devices/opin.sym} -600 -620 0 0 {name=pp5 lab=S2P}
C {devices/opin.sym} -600 -580 0 0 {name=pp6 lab=S2N}
C {devices/opin.sym} -600 -540 0 0 {name=pp7 lab=S3P}
C {devices/opin.sym} -600 -500 0 0 {name=pp8 lab=S3N}
C {devices/ipin.sym} -660 -460 0 0 {name=pp9 lab=EN}
C {devices/ipin.sym} -660 -420 0 0 {name=pp10 lab=TAIL_GATE}
C {devices/opin.sym} -600 -380 0 0 {name=pp11 lab=VBIAS}
C {devices/iopin.sym} -600 -340 0 0 {name=pp12 lab=VDD}
C {devices/iopin.sym} -600 -300 0 0 {name=pp13 lab=VSS}
C {stage.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -100 -20 0 0 {name=p10 lab=OUTN}
C {devices/lab_pin.sym} -100 20 0 0 {name=p11 lab=OUTP}
C {devices/lab_pin.sym} 100 -20 0 1 {name=p12 lab=S1P}
C {devices/lab_pin.sym} 100 20 0 1 {name=p13 lab=S1N}
C {devices/lab_pin.sym} -100 -60 0 0 {name=p14 lab=VBIAS}
C {devices/lab_pin.sym} -100 60 0 0 {name=p15 lab=TAIL_GATE}
C {devices/lab_pin.sym} -40 100 0 0 {name=p16 lab=T1}
C {devices/lab_pin.sym} 0 -100 0 1 {name=p17 lab=VDD}
C {devices/lab_pin.sym} -40 -100 0 0 {name=p114 lab=LOAD_SOURCE}
C {devices/lab_pin.sym} 40 100 0 1 {name=p18 lab=VSS}
C {stage.sym} 400 0 0 0 {name=x2}
C {devices/lab_pin.sym} 300 -20 0 0 {name=p19 lab=S1P}
C {devices/lab_pin.sym} 300 20 0 0 {name=p20 lab=S1N}
C {devices/lab_pin.sym} 500 -20 0 1 {name=p21 lab=S2P}
C {devices/lab_pin.sym} 500 20 0 1 {name=p22 lab=S2N}
C {devices/lab_pin.sym} 300 -60 0 0 {name=p23 lab=VBIAS}
C {devices/lab_pin.sym} 300 60 0 0 {name=p24 lab=TAIL_GATE}
C {devices/lab_pin.sym} 360 100 0 0 {name=p25 lab=T2}
C {devices/lab_pin.sym} 400 -100 0 1 {name=p26 lab=VDD}
C {devices/lab_pin.sym} 360 -100 0 0 {name=p115 lab=LOAD_SOURCE}
C {devices/lab_pin.sym} 440 100 0 1 {name=p27 lab=VSS}
C {stage.sym} 800 0 0 0 {name=x3}
C {devices/lab_pin.sym} 700 -20 0 0 {name=p28 lab=S2P}
C {devices/lab_pin.sym} 700 20 0 0 {name=p29 lab=S2N}
C {devices/lab_pin.sym} 900 -20 0 1 {name=p30 lab=S3P}
C {devices/lab_pin.sym} 900 20 0 1 {name=p31 lab=S3N}
C {devices/lab_pin.sym} 700 -60 0 0 {name=p32 lab=VBIAS}
C {devices/lab_pin.sym} 700 60 0 0 {name=p33 lab=TAIL_GATE}
C {devices/lab_pin.sym} 760 100 0 0 {name=p34 lab=T3}
C {devices/lab_pin.sym} 800 -100 0 1 {name=p35 lab=VDD}
C {devices/lab_pin.sym} 760 -100 0 0 {name=p116 lab=LOAD_SOURCE}
C {devices/lab_pin.sym} 840 100 0 1 {name=p36 lab=VSS}
C {stage.sym} 1200 0 0 0 {name=x4}
C {devices/lab_pin.sym} 1100 -20 0 0 {name=p37 lab=S3P}
C {devices/lab_pin.sym} 1100 20 0 0 {name=p38 lab=S3N}
C {devices/lab_pin.sym} 1300 -20 0 1 {name=p39 lab=OUTP}
C {devices/lab_pin.sym} 1300 20 0 1 {name=p40 lab=OUTN}
C {devices/lab_pin.sym} 1100 -60 0 0 {name=p41 lab=VBIAS}
C {devices/lab_pin.sym} 1100 60 0 0 {name=p42 lab=TAIL_GATE}
C {devices/lab_pin.sym} 1160 100 0 0 {name=p43 lab=T4}
C {devices/lab_pin.sym} 1200 -100 0 1 {name=p44 lab=VDD}
C {devices/lab_pin.sym} 1160 -100 0 0 {name=p117 lab=LOAD_SOURCE}
C {devices/lab_pin.sym} 1240 100 0 1 {name=p45 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 350 0 0 {name=MS1
W=2
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 320 0 1 {name=p46 lab=T1}
C {devices/lab_pin.sym} -20 350 0 0 {name=p47 lab=EN}
C {devices/lab_pin.sym} 20 380 0 1 {name=p48 lab=VSS}
C {devices/lab_pin.sym} 20 350 0 1 {name=p49 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 350 0 0 {name=MS2
W=2
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 420 320 0 1 {name=p50 lab=T2}
C {devices/lab_pin.sym} 380 350 0 0 {name=p51 lab=EN}
C {devices/lab_pin.sym} 420 380 0 1 {name=p52 lab=VSS}
C {devices/lab_pin.sym} 420 350 0 1 {name=p53 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 350 0 0 {name=MS3
W=2
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 320 0 1 {name=p54 lab=T3}
C {devices/lab_pin.sym} 780 350 0 0 {name=p55 lab=EN}
C {devices/lab_pin.sym} 820 380 0 1 {name=p56 lab=VSS}
C {devices/lab_pin.sym} 820 350 0 1 {name=p57 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 350 0 0 {name=MS4
W=2
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 320 0 1 {name=p58 lab=T4}
C {devices/lab_pin.sym} 1180 350 0 0 {name=p59 lab=EN}
C {devices/lab_pin.sym} 1220 380 0 1 {name=p60 lab=VSS}
C {devices/lab_pin.sym} 1220 350 0 1 {name=p61 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 650 0 0 {name=MPD1
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 620 0 1 {name=p62 lab=S1N}
C {devices/lab_pin.sym} -20 650 0 0 {name=p63 lab=ENB}
C {devices/lab_pin.sym} 20 680 0 1 {name=p64 lab=VSS}
C {devices/lab_pin.sym} 20 650 0 1 {name=p65 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 650 0 0 {name=MBL1
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 620 0 1 {name=p66 lab=S1P}
C {devices/lab_pin.sym} 180 650 0 0 {name=p67 lab=VSS}
C {devices/lab_pin.sym} 220 680 0 1 {name=p68 lab=VSS}
C {devices/lab_pin.sym} 220 650 0 1 {name=p69 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 650 0 0 {name=MPD2
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 420 620 0 1 {name=p70 lab=S2N}
C {devices/lab_pin.sym} 380 650 0 0 {name=p71 lab=ENB}
C {devices/lab_pin.sym} 420 680 0 1 {name=p72 lab=VSS}
C {devices/lab_pin.sym} 420 650 0 1 {name=p73 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 650 0 0 {name=MBL2
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 620 0 1 {name=p74 lab=S2P}
C {devices/lab_pin.sym} 580 650 0 0 {name=p75 lab=VSS}
C {devices/lab_pin.sym} 620 680 0 1 {name=p76 lab=VSS}
C {devices/lab_pin.sym} 620 650 0 1 {name=p77 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 650 0 0 {name=MPD3
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 620 0 1 {name=p78 lab=S3N}
C {devices/lab_pin.sym} 780 650 0 0 {name=p79 lab=ENB}
C {devices/lab_pin.sym} 820 680 0 1 {name=p80 lab=VSS}
C {devices/lab_pin.sym} 820 650 0 1 {name=p81 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 650 0 0 {name=MBL3
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 620 0 1 {name=p82 lab=S3P}
C {devices/lab_pin.sym} 980 650 0 0 {name=p83 lab=VSS}
C {devices/lab_pin.sym} 1020 680 0 1 {name=p84 lab=VSS}
C {devices/lab_pin.sym} 1020 650 0 1 {name=p85 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 650 0 0 {name=MPD4
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 620 0 1 {name=p86 lab=OUTN}
C {devices/lab_pin.sym} 1180 650 0 0 {name=p87 lab=ENB}
C {devices/lab_pin.sym} 1220 680 0 1 {name=p88 lab=VSS}
C {devices/lab_pin.sym} 1220 650 0 1 {name=p89 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 650 0 0 {name=MBL4
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 620 0 1 {name=p90 lab=OUTP}
C {devices/lab_pin.sym} 1380 650 0 0 {name=p91 lab=VSS}
C {devices/lab_pin.sym} 1420 680 0 1 {name=p92 lab=VSS}
C {devices/lab_pin.sym} 1420 650 0 1 {name=p93 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 350 0 0 {name=MINP
W=1
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 320 0 1 {name=p106 lab=VDD}
C {devices/lab_pin.sym} 1580 350 0 0 {name=p107 lab=EN}
C {devices/lab_pin.sym} 1620 380 0 1 {name=p108 lab=ENB}
C {devices/lab_pin.sym} 1620 350 0 1 {name=p109 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 500 0 0 {name=MINN
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 470 0 1 {name=p110 lab=ENB}
C {devices/lab_pin.sym} 1580 500 0 0 {name=p111 lab=EN}
C {devices/lab_pin.sym} 1620 530 0 1 {name=p112 lab=VSS}
C {devices/lab_pin.sym} 1620 500 0 1 {name=p113 lab=VSS}
T {replica, four levels of one finger} 1500 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -600 0 0 {name=MREP1
W=4
L=16
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -630 0 1 {name=p500 lab=Q1}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=p501 lab=VBIAS}
C {devices/lab_pin.sym} 1620 -570 0 1 {name=p502 lab=VBIAS}
C {devices/lab_pin.sym} 1620 -600 0 1 {name=p503 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -500 0 0 {name=MREP2
W=4
L=16
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -530 0 1 {name=p504 lab=Q2}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=p505 lab=VBIAS}
C {devices/lab_pin.sym} 1620 -470 0 1 {name=p506 lab=Q1}
C {devices/lab_pin.sym} 1620 -500 0 1 {name=p507 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -400 0 0 {name=MREP3
W=4
L=16
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=p508 lab=Q3}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=p509 lab=VBIAS}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=p510 lab=Q2}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=p511 lab=VDD}
T {replica mirror device, four levels of one finger of four tail units} 1900 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 -600 0 0 {name=MMR1
W=8
L=8
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -630 0 1 {name=p512 lab=VBIAS}
C {devices/lab_pin.sym} 1980 -600 0 0 {name=p513 lab=TAIL_GATE}
C {devices/lab_pin.sym} 2020 -570 0 1 {name=p514 lab=R1}
C {devices/lab_pin.sym} 2020 -600 0 1 {name=p515 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 -500 0 0 {name=MMR2
W=8
L=8
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -530 0 1 {name=p516 lab=R1}
C {devices/lab_pin.sym} 1980 -500 0 0 {name=p517 lab=TAIL_GATE}
C {devices/lab_pin.sym} 2020 -470 0 1 {name=p518 lab=R2}
C {devices/lab_pin.sym} 2020 -500 0 1 {name=p519 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 -400 0 0 {name=MMR3
W=8
L=8
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -430 0 1 {name=p520 lab=R2}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=p521 lab=TAIL_GATE}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=p522 lab=R3}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=p523 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 -300 0 0 {name=MMR4
W=8
L=8
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -330 0 1 {name=p524 lab=R3}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=p525 lab=TAIL_GATE}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=p526 lab=VSS}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=p527 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -300 0 0 {name=MREP4
W=4
L=16
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=p700 lab=VDD}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=p701 lab=VBIAS}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=p702 lab=Q3}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=p703 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 950 0 0 {name=MSL1
W=1
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 920 0 1 {name=p120 lab=VDD}
C {devices/lab_pin.sym} -20 950 0 0 {name=p121 lab=ENB}
C {devices/lab_pin.sym} 20 980 0 1 {name=p122 lab=LOAD_SOURCE}
C {devices/lab_pin.sym} 20 950 0 1 {name=p123 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 950 0 0 {name=MSL2
W=1
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 920 0 1 {name=p124 lab=VDD}
C {devices/lab_pin.sym} 180 950 0 0 {name=p125 lab=ENB}
C {devices/lab_pin.sym} 220 980 0 1 {name=p126 lab=LOAD_SOURCE}
C {devices/lab_pin.sym} 220 950 0 1 {name=p127 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 950 0 0 {name=MSL3
W=1
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 420 920 0 1 {name=p128 lab=VDD}
C {devices/lab_pin.sym} 380 950 0 0 {name=p129 lab=ENB}
C {devices/lab_pin.sym} 420 980 0 1 {name=p130 lab=LOAD_SOURCE}
C {devices/lab_pin.sym} 420 950 0 1 {name=p131 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 950 0 0 {name=MSL4
W=1
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 920 0 1 {name=p132 lab=VDD}
C {devices/lab_pin.sym} 580 950 0 0 {name=p133 lab=ENB}
C {devices/lab_pin.sym} 620 980 0 1 {name=p134 lab=LOAD_SOURCE}
C {devices/lab_pin.sym} 620 950 0 1 {name=p135 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 950 0 0 {name=MSL5
W=1
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 920 0 1 {name=p136 lab=VDD}
C {devices/lab_pin.sym} 780 950 0 0 {name=p137 lab=ENB}
C {devices/lab_pin.sym} 820 980 0 1 {name=p138 lab=LOAD_SOURCE}
C {devices/lab_pin.sym} 820 950 0 1 {name=p139 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 950 0 0 {name=MSL6
W=1
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 920 0 1 {name=p140 lab=VDD}
C {devices/lab_pin.sym} 980 950 0 0 {name=p141 lab=ENB}
C {devices/lab_pin.sym} 1020 980 0 1 {name=p142 lab=LOAD_SOURCE}
C {devices/lab_pin.sym} 1020 950 0 1 {name=p143 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 950 0 0 {name=MSL7
W=1
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 920 0 1 {name=p144 lab=VDD}
C {devices/lab_pin.sym} 1180 950 0 0 {name=p145 lab=ENB}
C {devices/lab_pin.sym} 1220 980 0 1 {name=p146 lab=LOAD_SOURCE}
C {devices/lab_pin.sym} 1220 950 0 1 {name=p147 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 950 0 0 {name=MSL8
W=1
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 920 0 1 {name=p148 lab=VDD}
C {devices/lab_pin.sym} 1380 950 0 0 {name=p149 lab=ENB}
C {devices/lab_pin.sym} 1420 980 0 1 {name=p150 lab=LOAD_SOURCE}
C {devices/lab_pin.sym} 1420 950 0 1 {name=p151 lab=VDD}
