* cells.spice with a capacitor line that has lost its value
* P node: OUTP 2 + 0.5 + 0.25 fF and INP 3 + 0.5 fF, so 6.25 fF
* N node: OUTN 4 fF and INN 0.25 + 1.5 fF, so 5.75 fF
.subckt stage INP INN OUTP OUTN VBIAS TAIL_GATE TAIL_SOURCE VDD VSS
X0 OUTN__label6xn0 INP__label0xt0 cs VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.8 pd=8.9 as=1.8 ps=8.9 w=4 l=4
Cw0 OUTP__label5xn0 VSS 2e-15
Cw1 OUTP__label5xt1 OUTP__label5xn0 1e-15
Cw2 INP__label0xt0 VSS 3e-15
Cw3 OUTP__label5xn0 INP__label0xt0 0.5e-15
Cw4 OUTN__label6xn0 VDD__label7xn1
Cw5 INN__label1xt0 OUTP__label5xt1 0.25e-15
Cw6 INN__label1xt0 VSS 1.5e-15
R0 OUTP__label5xn0 OUTP 10.5
R1 OUTP__label5xt1 OUTP 10.5
.ends

.subckt other A B
C0 OUTP VSS 1e-12
.ends
