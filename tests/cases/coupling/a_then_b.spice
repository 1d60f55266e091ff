* ring A terminal first
.subckt channel RA_S2N RB_S3P VSS
Cw0 RA_S2N RB_S3P 1.7e-18
Cw1 RB_S3P VSS 2e-15
.ends channel
