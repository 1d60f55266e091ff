* ring B terminal first
.subckt channel RA_S2N RB_S3P VSS
Cw0 RB_S3P RA_S2N 1.7e-18
Cw1 RB_S3P VSS 2e-15
.ends channel
