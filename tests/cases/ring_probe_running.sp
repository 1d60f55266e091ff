Four-stage differential ring probe, running

* Ideal tail sources, schematic devices, replica W = 1 L = 16 fed ISS/2
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply=3.3 iss=2u wn=8 lnn=4 wp=1 lp=8 lrep=16
.options reltol=1e-4 rshunt=1e12

.subckt stage inp inn outp outn vdd vss tail vbias
xn1 outn inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={lnn} nf=1
xn2 outp inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={lnn} nf=1
xp1 outn vbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={lp} nf=1
xp2 outp vbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={lp} nf=1
.ends

* Feedback lines crossed at the last stage
x1 a4n a4p a1p a1n vdd 0 t1 vb stage
x2 a1p a1n a2p a2n vdd 0 t2 vb stage
x3 a2p a2n a3p a3n vdd 0 t3 vb stage
x4 a3p a3n a4p a4n vdd 0 t4 vb stage
i1 t1 0 {iss}
i2 t2 0 {iss}
i3 t3 0 {iss}
i4 t4 0 {iss}

* Replica load sets vbias from half the tail current
xrep vb vb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={lrep} nf=1
irep vb 0 {iss/2}
vdd vdd 0 {supply}

* Unbalanced start from the initial conditions
.ic v(a1p)=3.3 v(a1n)=2.8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 6u 0 0.5n uic
wrdata ring.txt v(a4p) v(a4n)
.endc
.end
