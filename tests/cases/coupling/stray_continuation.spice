+ RA_S1P RB_S1P 1e-18
.subckt channel RA_S1P RB_S1P VSS
Cw0 RA_S1P RB_S1P 1e-18
.ends channel
