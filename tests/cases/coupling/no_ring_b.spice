* ring A only
.subckt channel RA_S1P RA_S1N VSS
X0 RA_S1P RA_S1N xringa_t1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.9 pd=4.9 as=0.9 ps=4.9 w=2 l=8
Cw0 RA_S1P VSS 3e-15
Cw1 RA_S1P RA_S1N 1e-18
.ends channel
