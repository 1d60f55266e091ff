* lines continued with a plus sign
.subckt channel RA_S1P RB_S1P
+ VDD VSS
Cw0 RA_S1P
+ RB_S1P
* a comment between a line and its continuation
+ 1.2e-18
Cw1 RA_S1P VSS
+ 3e-15
.ends channel
