* ring B nets only on device and resistor lines
.subckt channel RA_S1P VSS VDD
X0 RB_S1P__label2xt3 OUTB_P__label10xt5 xringb_x1_cs__a_1890_1834t2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.8 pd=8.9 as=1.8 ps=8.9 w=4 l=4
Rw0 RB_S1P RB_S1P__label2xt3 40.2
Cw0 RA_S1P VSS 3e-15
Cw1 RA_S1P VDD 1e-15
.ends channel
