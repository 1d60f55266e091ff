* devices and no capacitor
.subckt channel RA_S1P RB_S1P VSS
X0 RA_S1P RB_S1P xringa_t1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.9 pd=4.9 as=0.9 ps=4.9 w=2 l=8
Rw0 RA_S1P RA_S1P__label2xn1 12.5
.ends channel
