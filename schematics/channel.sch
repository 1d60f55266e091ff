v {xschem version=3.4.7 file_version=1.2
* Channel
}
G {}
K {}
V {}
S {}
E {}
T {Channel} -300 -460 0 0 0.5 0.5 {}
C {devices/iopin.sym} -900 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -900 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -900 -320 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -900 -280 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -900 -240 0 0 {name=p5 lab=IREF}
C {devices/ipin.sym} -900 -200 0 0 {name=p6 lab=EN}
C {devices/opin.sym} -900 -160 0 0 {name=p7 lab=OUTA_P}
C {devices/opin.sym} -900 -120 0 0 {name=p8 lab=OUTA_N}
C {devices/opin.sym} -900 -80 0 0 {name=p9 lab=OUTB_P}
C {devices/opin.sym} -900 -40 0 0 {name=p10 lab=OUTB_N}
C {bias.sym} -400 0 0 0 {name=xbias}
C {devices/lab_pin.sym} -520 0 0 0 {name=p11 lab=IREF}
C {devices/lab_pin.sym} -280 0 0 1 {name=p12 lab=PBIAS}
C {devices/lab_pin.sym} -400 60 0 1 {name=p14 lab=VSS}
C {gm.sym} 0 0 0 0 {name=xgm}
C {devices/lab_pin.sym} -120 -40 0 0 {name=p15 lab=INP}
C {devices/lab_pin.sym} -120 0 0 0 {name=p16 lab=INN}
C {devices/lab_pin.sym} -120 40 0 0 {name=p17 lab=PBIAS}
C {devices/lab_pin.sym} 120 -20 0 1 {name=p18 lab=TG_A}
C {devices/lab_pin.sym} 120 20 0 1 {name=p19 lab=TG_B}
C {devices/lab_pin.sym} 0 -100 0 1 {name=p20 lab=VDD}
C {devices/lab_pin.sym} 0 100 0 1 {name=p21 lab=VSS}
C {ring.sym} 500 0 0 0 {name=xringa}
C {devices/lab_pin.sym} 380 -140 0 0 {name=p22 lab=OUTA_P}
C {devices/lab_pin.sym} 380 -100 0 0 {name=p23 lab=OUTA_N}
C {devices/lab_pin.sym} 380 -60 0 0 {name=p24 lab=RA_S1P}
C {devices/lab_pin.sym} 380 -20 0 0 {name=p25 lab=RA_S1N}
C {devices/lab_pin.sym} 380 20 0 0 {name=p26 lab=RA_S2P}
C {devices/lab_pin.sym} 380 60 0 0 {name=p27 lab=RA_S2N}
C {devices/lab_pin.sym} 380 100 0 0 {name=p28 lab=RA_S3P}
C {devices/lab_pin.sym} 380 140 0 0 {name=p29 lab=RA_S3N}
C {devices/lab_pin.sym} 620 -40 0 1 {name=p30 lab=EN}
C {devices/lab_pin.sym} 620 0 0 1 {name=p31 lab=TG_A}
C {devices/lab_pin.sym} 620 40 0 1 {name=p32 lab=VBIAS_A}
C {devices/lab_pin.sym} 500 -200 0 1 {name=p33 lab=VDD}
C {devices/lab_pin.sym} 500 200 0 1 {name=p34 lab=VSS}
C {ring.sym} 900 0 0 0 {name=xringb}
C {devices/lab_pin.sym} 780 -140 0 0 {name=p35 lab=OUTB_P}
C {devices/lab_pin.sym} 780 -100 0 0 {name=p36 lab=OUTB_N}
C {devices/lab_pin.sym} 780 -60 0 0 {name=p37 lab=RB_S1P}
C {devices/lab_pin.sym} 780 -20 0 0 {name=p38 lab=RB_S1N}
C {devices/lab_pin.sym} 780 20 0 0 {name=p39 lab=RB_S2P}
C {devices/lab_pin.sym} 780 60 0 0 {name=p40 lab=RB_S2N}
C {devices/lab_pin.sym} 780 100 0 0 {name=p41 lab=RB_S3P}
C {devices/lab_pin.sym} 780 140 0 0 {name=p42 lab=RB_S3N}
C {devices/lab_pin.sym} 1020 -40 0 1 {name=p43 lab=EN}
C {devices/lab_pin.sym} 1020 0 0 1 {name=p44 lab=TG_B}
C {devices/lab_pin.sym} 1020 40 0 1 {name=p45 lab=VBIAS_B}
C {devices/lab_pin.sym} 900 -200 0 1 {name=p46 lab=VDD}
C {devices/lab_pin.sym} 900 200 0 1 {name=p47 lab=VSS}
