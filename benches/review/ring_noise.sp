Ring frequency noise from its own devices

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.options reltol=1e-4 rshunt=1e12
.param supply=3.3 iss=2u qinj=2f tinj=1 dvb=0 vcm=3 vtail=2 vbias=1.3

.subckt stage inp inn outp outn vdd vss tail vbias
xn1 outn inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=1
xn2 outp inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=1
xp1 outn vbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1
xp2 outp vbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1
.ends

* Ring with its replica, a load-gate offset and a charge pulse into a1p
x1 a4n a4p a1p a1n vdd 0 t1 vbl stage
x2 a1p a1n a2p a2n vdd 0 t2 vbl stage
x3 a2p a2n a3p a3n vdd 0 t3 vbl stage
x4 a3p a3n a4p a4n vdd 0 t4 vbl stage
i1 t1 0 {iss}
i2 t2 0 {iss}
i3 t3 0 {iss}
i4 t4 0 {iss}
xrep vb vb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 nf=1
irep vb 0 {iss/2}
vshift vbl vb {dvb}
iinj 0 a1p pulse(0 {qinj/0.5n} {tinj} 0.05n 0.05n 0.45n 1)
vdd vdd 0 {supply}
.ic v(a1p)=3.3 v(a1n)=2.8

* One pair device and one load at the balanced point, drains held
xpair hpair cin tq 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=1
xload hload vbq vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1
vin cin 0 {vcm}
vtq tq 0 {vtail}
vbq vbq 0 {vbias}
vpair hpair 0 {vcm}
vload hload 0 {vcm}
hpair ipair 0 vpair 1
hload iload 0 vload 1

* Give .noise an input source, only the output noise is read
vdummy dummy 0 0 ac 1
rdummy dummy 0 1k

* Replica alone, and replica fed through a 1:1 mirror
irq vrq 0 {iss/2}
xrq vrq vrq vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 nf=1
ibr vdd gbr {iss/2}
xbrd gbr gbr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1
xbrm vbr gbr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1
xbrr vbr vbr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 nf=1

.control
set num_threads=1

* Take the balanced point of the ring for the single devices
op
let vcm_now = v(a1p)
let vtail_now = v(t1)
let vb_now = v(vb)
let gm_now = @m.xrq.msky130_fd_pr__pfet_g5v0d10v5[gm]
set gm_value = $&gm_now
alterparam vcm = $&vcm_now
alterparam vtail = $&vtail_now
alterparam vbias = $&vb_now
reset

* Read the device noise currents near f0
noise v(ipair) vdummy lin 3 7.8e6 7.9e6
let si_pair = onoise_total^2/1e5
set si_pair_value = $&si_pair
destroy all
noise v(iload) vdummy lin 3 7.8e6 7.9e6
let si_load = onoise_total^2/1e5
set si_load_value = $&si_load
destroy all

* Read the load current and the replica voltages in band
noise v(iload) vdummy dec 20 0.5 150
let si_band = onoise_total^2
set si_band_value = $&si_band
destroy all
noise v(vrq) vdummy dec 20 0.5 150
let vrep = onoise_total
set vrep_value = $&vrep
destroy all
noise v(vbr) vdummy dec 20 0.5 150
let vfeed = onoise_total
set vfeed_value = $&vfeed
destroy all

* Reference run, the period and the phase origin
tran 0.1n 5.4u 0 0.5n uic
meas tran t_origin when v(a1p)=v(a1n) rise=20
meas tran t_next when v(a1p)=v(a1n) rise=21
meas tran t_late when v(a4p)=v(a4n) rise=40
let period_now = t_next - t_origin
set period_value = $&period_now
set origin_value = $&t_origin
set late_value = $&t_late
destroy all

* Inject a small charge at 16 phases of one period
let phases = 16
let gamma = vector(16)
let k = 0
while k < phases
  let at = $origin_value + k*$period_value/phases
  alterparam tinj = $&at
  reset
  tran 0.1n 5.4u 0 0.5n uic
  meas tran t_shift when v(a4p)=v(a4n) rise=40
  let phase_shift = -2*pi*(t_shift - $late_value)/$period_value
  set shift_value = $&phase_shift
  setplot const
  let gamma[k] = $shift_value/2e-15
  destroy all
  let k = k + 1
end
alterparam qinj = 0

* Frequency against the load gate voltage
compose offsets values -0.01 0.01
let freq = vector(2)
let k = 0
while k < 2
  let value = offsets[k]
  alterparam dvb = $&value
  reset
  tran 0.1n 5.4u 0 0.5n uic
  meas tran t_first when v(a4p)=v(a4n) rise=11
  meas tran t_last when v(a4p)=v(a4n) rise=36
  let f_now = 25/(t_last - t_first)
  set f_value = $&f_now
  setplot const
  let freq[k] = $f_value
  destroy all
  let k = k + 1
end

* Frequency noise of one ring, eight nodes with the same sensitivity
let gamma_rms = sqrt(mean(gamma^2))
let gamma_dc = mean(gamma)
let f0_mhz = 1e-6/$period_value
let dfdvb_khz_per_mv = (freq[1] - freq[0])/20/1e3
let node_noise = sqrt($si_pair_value + $si_load_value)
let white_hz_rthz = sqrt(8*gamma_rms^2*($si_pair_value + $si_load_value))/(2*pi)
let load_flicker_hz_rms = sqrt(8*gamma_dc^2*$si_band_value)/(2*pi)
let replica_hz_rms = abs(freq[1] - freq[0])/0.02*$vrep_value
let replica_gm_us = $gm_value*1e6
let replica_share = abs(freq[1] - freq[0])/0.02/$gm_value*1e-6/freq[0]
let replica_feed_hz_rms = abs(freq[1] - freq[0])/0.02*$vfeed_value
print f0_mhz gamma_rms gamma_dc node_noise dfdvb_khz_per_mv replica_gm_us replica_share
print white_hz_rthz load_flicker_hz_rms replica_hz_rms replica_feed_hz_rms
.endc
.end
