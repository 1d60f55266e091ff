* Four stages in a ring, ideal tail sources

* Stages with the feedback lines crossed at stage 1, LOAD_SOURCE on the supply
x1 a4n a4p a1p a1n vbias tail_gate t1 vdd vdd 0 stage
x2 a1p a1n a2p a2n vbias tail_gate t2 vdd vdd 0 stage
x3 a2p a2n a3p a3n vbias tail_gate t3 vdd vdd 0 stage
x4 a3p a3n a4p a4n vbias tail_gate t4 vdd vdd 0 stage

* Ideal tail sources
.param iss=2u
i1 t1 0 {iss}
i2 t2 0 {iss}
i3 t3 0 {iss}
i4 t4 0 {iss}

* Tail gate held so the tail device stays saturated
vtail tail_gate 0 1.5

* Replica load at ISS/2
xreplica vbias vbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 nf=1
ireplica vbias 0 {iss/2}
vsupply vdd 0 {vdd}

* Kick stage 1 off its balanced point
.ic v(a1p)={vdd} v(a1n)={vdd-0.5}
