* couplings to supplies and within a ring
.subckt channel RA_S1P RA_S1N RB_S1P RB_S1N VBIAS_A TG_A VBIAS_B TG_B VDD VSS
Cw0 RA_S1P VSS 5e-15
Cw1 VDD RB_S1N 5e-15
Cw2 RA_S1P RA_S1N 5e-15
Cw3 VBIAS_A TG_A 5e-15
Cw4 xringa_t1 OUTA_N 5e-15
Cw5 RB_S1P RB_S1N 5e-15
Cw6 VBIAS_B xringb_x1_cs 5e-15
Cw7 VSS VDD 5e-15
Cw8 RA_S1N RB_S1P 1e-18
.ends channel
