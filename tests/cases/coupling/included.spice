* a netlist that includes another
.subckt channel RA_S1P RB_S1P VSS
.include parasitics.spice
Cw0 RA_S1P RB_S1P 1e-18
.ends channel
