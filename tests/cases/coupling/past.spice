* two couplings just past the bound
.subckt channel RA_S1P RB_S1P OUTA_P OUTB_P VDD VSS
X0 RA_S1P OUTA_P xringa_t1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.9 pd=4.9 as=0.9 ps=4.9 w=2 l=8
X1 RB_S1P OUTB_P xringb_t1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.9 pd=4.9 as=0.9 ps=4.9 w=2 l=8
Cw0 RA_S1P RB_S1P 1.26e-18
Cw1 OUTA_P OUTB_P 1.25e-18
Cw2 RA_S1P VSS 3.1e-15
.ends channel
