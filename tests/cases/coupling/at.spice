* two couplings exactly at the bound
.subckt channel RA_S1P RB_S1P OUTA_P OUTB_P VDD VSS
Cw0 RA_S1P RB_S1P 1.2e-18
Cw1 OUTA_P OUTB_P 1.3e-18
.ends channel
