* capacitors with no subcircuit around them
Cw0 RA_S1P RB_S1P 1e-18
Cw1 RA_S1P VSS 3e-15
