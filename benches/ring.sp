Ring cell from the disabled state

* Ring on its own supply
xring outp outn s1p s1n s2p s2n s3p s3n en tail_gate vbias vdd_ring 0 ring
vring vdd_ring 0 {vdd}

* Counter input load
cloadp outp 0 10f
cloadn outn 0 10f

* Tail gate from 1 uA into one tail unit, supplied apart from the ring
vreference vdd_reference 0 {vdd}
ireference vdd_reference tail_gate 1u
xdiode tail_gate tail_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1

* Tail device copy for its saturation voltage
* Its gate has a diode of its own, so that its capacitance does not load TAIL_GATE.
* Its source is at VSS, not on a switch, so its V_GS is higher than the tail's by the switch drop.
isat_reference vdd_reference sat_gate 1u
xsat_diode sat_gate sat_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1
xsat sat_drain sat_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 m=2
vsat sat_drain 0 1.2

* EN low at the operating point, rising at 0.5 us
ven en 0 pwl(0 0 0.5u 0 0.501u {vdd})

.control
set num_threads=1
option interp
save all @m.xsat.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
tran 0.5n 5u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata ring.txt v(s1p) v(s1n) v(s2p) v(s2n) v(s3p) v(s3n) v(outp) v(outn) v(en) v(vbias) v(xring.t1) v(xring.x1.cs) i(vring) @m.xsat.msky130_fd_pr__nfet_g5v0d10v5[vdsat] v(vdd_ring) v(xring.load_source)
quit
.endc
.end
