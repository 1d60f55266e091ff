* values in several notations
.subckt channel RA_S1P RB_S1P VSS
C0 RA_S1P RB_S1P 0.5a
C1 RA_S1P RB_S1P 0.0005f
C2 RA_S1P RB_S1P 5e-19
C3 RA_S1P RB_S1P 0.0000005P
C4 RA_S1P RB_S1P 0.5aF
c5 RA_S1P RB_S1P 0.00025FF m=2
C6 RA_S1P RB_S1P 5E-1A
C7 RA_S1P RB_S1P .0005e0f
.ends channel
