Ring frequency against supply

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.options reltol=1e-4 rshunt=1e12
.param supply=3.3 iss=2u

.subckt stage inp inn outp outn vdd vss tail vbias
xn1 outn inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=1
xn2 outp inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=1
xp1 outn vbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1
xp2 outp vbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1
.ends

* Ring with crossed feedback and its replica at half the tail current
x1 a4n a4p a1p a1n vdd 0 t1 vb stage
x2 a1p a1n a2p a2n vdd 0 t2 vb stage
x3 a2p a2n a3p a3n vdd 0 t3 vb stage
x4 a3p a3n a4p a4n vdd 0 t4 vb stage
i1 t1 0 {iss}
i2 t2 0 {iss}
i3 t3 0 {iss}
i4 t4 0 {iss}
xrep vb vb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 nf=1
irep vb 0 {iss/2}
vdd vdd 0 {supply}
.ic v(a1p)=3.3 v(a1n)=2.8

.control
set num_threads=1
compose supplies values 3.2 3.3 3.4
let freq = vector(3)
let repeat = vector(3)

* Measure 40 periods after 10 at each supply, and a later window for repeatability
let k = 0
while k < 3
  let value = supplies[k]
  alterparam supply = $&value
  reset
  tran 0.1n 10.6u 0 0.5n uic
  meas tran t_start when v(a4p)=v(a4n) rise=11
  meas tran t_stop when v(a4p)=v(a4n) rise=51
  meas tran t_again when v(a4p)=v(a4n) rise=41
  meas tran t_end when v(a4p)=v(a4n) rise=81
  let f_now = 40/(t_stop - t_start)
  let ppm_now = 1e6*abs((t_end - t_again)/(t_stop - t_start) - 1)
  set f_value = $&f_now
  set ppm_value = $&ppm_now
  setplot const
  let freq[k] = $f_value
  let repeat[k] = $ppm_value
  destroy all
  let k = k + 1
end

* Sensitivity as a share of f0 per volt
let f0_mhz = freq[1]/1e6
let sens_pct_per_v = 100*(freq[2] - freq[0])/0.2/freq[1]
let curve_pct = 100*(freq[2] + freq[0] - 2*freq[1])/(freq[2] - freq[0])
let repeat_ppm = vecmax(repeat)
print f0_mhz sens_pct_per_v curve_pct repeat_ppm
.endc
.end
