* a capacitor with a parameter that changes its value
.subckt channel RA_S1P RB_S1P VSS
Cw0 RA_S1P RB_S1P 1e-18 area=4
.ends channel
