* coupling capacitors from largest to smallest
.subckt channel RA_S1P RB_S1P RA_S2P RB_S2P VSS
Cw4 RA_S2P RB_S2P 0.4e-18
Cw3 RB_S2P RA_S1P 0.3e-18
Cw2 RA_S1P VSS 9e-15
Cw1 RA_S2P RB_S1P 0.2e-18
Cw0 RA_S1P RB_S1P 0.1e-18
.ends channel
