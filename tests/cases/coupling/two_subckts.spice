* a hierarchical netlist
.subckt ring OUTP OUTN VSS
Cw0 OUTP VSS 3e-15
.ends ring
.subckt channel RA_S1P RB_S1P VSS
Cw0 RA_S1P RB_S1P 1e-18
xringa RA_S1P RB_S1P VSS ring
.ends channel
