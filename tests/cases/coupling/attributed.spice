* net pieces, inner nets and mixed case
.subckt channel RA_S1P RB_S2N VBIAS_A TG_B OUTA_P OUTB_N VSS
Cw0 RA_S1P__label3xn2 rb_s2n 0.4e-18
Cw1 XRINGA_T1 xringb_x1_cs__a_1890_1834n0 0.3e-18
Cw2 vbias_a TG_B__label1xn4 0.2e-18
Cw3 OUTA_P__label10xn1 outB_n 0.1e-18
Cw4 xRingA_enb__a_n2644_710n0 VBIAS_B 0.05e-18
Cw5 RA_S1P RBX_S1P 7e-15
Cw6 xringab_t1 RB_S2N 7e-15
Cw7 VBIAS_A_EXTRA RB_S2N 7e-15
Cw8 RA__S1P RB_S2N 7e-15
Cw9 TG_A2 OUTB_N 7e-15
.ends channel
