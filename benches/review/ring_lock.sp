Two rings pulled through a coupling capacitor

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.options reltol=1e-4 rshunt=1e12
.param supply=3.3 iss=2u offset=0.1 cc=0

.subckt stage inp inn outp outn vdd vss tail vbias
xn1 outn inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=1
xn2 outp inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=1
xp1 outn vbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1
xp2 outp vbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1
.ends

.subckt ring s1p s1n s4p s4n vdd vss current=2u
x1 s4n s4p s1p s1n vdd vss t1 vb stage
x2 s1p s1n s2p s2n vdd vss t2 vb stage
x3 s2p s2n s3p s3n vdd vss t3 vb stage
x4 s3p s3n s4p s4n vdd vss t4 vb stage
i1 t1 vss {current}
i2 t2 vss {current}
i3 t3 vss {current}
i4 t4 vss {current}
xrep vb vb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 nf=1
irep vb vss {current/2}
.ends

* Ring B runs a little faster, one node of each is coupled
xa a1p a1n a4p a4n vdd 0 ring current={iss}
xb b1p b1n b4p b4n vdd 0 ring current={iss*(1+offset)}
ccouple a1p b1p {cc}
vdd vdd 0 {supply}

* Start the two rings at different phases
.ic v(a1p)=3.3 v(a1n)=2.8 v(b4p)=3.3 v(b4n)=2.8

.control
set num_threads=1

* Pairs of coupling and tail offset, each also run uncoupled
compose couplings values 0 10e-15 0 3e-15
compose offsets values 0.1 0.1 0.03 0.03
let diff = vector(4)

* Average each ring over 200 periods after 8 us
let k = 0
while k < 4
  let value = couplings[k]
  alterparam cc = $&value
  let value = offsets[k]
  alterparam offset = $&value
  reset
  tran 0.1n 34u 0 0.5n uic
  meas tran a_first when v(a4p)=v(a4n) rise=1 td=8u
  meas tran a_last when v(a4p)=v(a4n) rise=201 td=8u
  meas tran b_first when v(b4p)=v(b4n) rise=1 td=8u
  meas tran b_last when v(b4p)=v(b4n) rise=201 td=8u
  let share = (a_last - a_first)/(b_last - b_first) - 1
  set result = $&share
  setplot const
  let diff[k] = $result
  destroy all
  let k = k + 1
end

* Adler lock range from the free and the pulled difference
let free_10f_pct = 100*diff[0]
let pulled_10f_pct = 100*diff[1]
let free_3f_pct = 100*diff[2]
let pulled_3f_pct = 100*diff[3]
let lock_10f_pct = 100*sqrt(diff[0]^2 - diff[1]^2)
let lock_3f_pct = 100*sqrt(diff[2]^2 - diff[3]^2)
let lock_pct_per_ff = (lock_10f_pct + lock_3f_pct)/13
print free_10f_pct pulled_10f_pct lock_10f_pct
print free_3f_pct pulled_3f_pct lock_3f_pct lock_pct_per_ff
.endc
.end
