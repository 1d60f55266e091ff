* a capacitor with no value
.subckt channel RA_S1P RB_S1P VSS
Cw0 RA_S1P VSS 3e-15
Cw1 RA_S1P RB_S1P
.ends channel
