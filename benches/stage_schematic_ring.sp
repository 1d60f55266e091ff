Schematic stage ring check

* Run from the project root after make has written the stage netlist,
* because the include path is relative
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/stage.spice
.param supply=3.3 iss=2u
.temp 27
.options reltol=1e-4

* Ring, feedback crossed at stage 1
* TAIL_GATE is tied to VDD so the tail device passes the ideal current.
* The device then sits in triode and loads CS with its whole channel.
x1 a4n a4p a1p a1n vb vdd t1 vdd 0 stage
x2 a1p a1n a2p a2n vb vdd t2 vdd 0 stage
x3 a2p a2n a3p a3n vb vdd t3 vdd 0 stage
x4 a3p a3n a4p a4n vb vdd t4 vdd 0 stage

* Ideal tail sources
i1 t1 0 {iss}
i2 t2 0 {iss}
i3 t3 0 {iss}
i4 t4 0 {iss}

* Replica load at half the load W/L
xrep vb vb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=16 W=1 nf=1
irep vb 0 {iss/2}

vdd vdd 0 {supply}

* Start away from the balanced point
.ic v(a1p)=3.0 v(a1n)=2.5

.control
set num_threads=1
tran 0.5n 8u 0 0.5n uic
let diff = v(a4p)-v(a4n)

* Band crossings, 10 periods settling and 20 measured
let rise_first = 0
let rise_last = 0
let fall_first = 0
let fall_last = 0
meas tran rise_first when diff=0.1 rise=10
meas tran rise_last when diff=0.1 rise=30
meas tran fall_first when diff=-0.1 fall=10
meas tran fall_last when diff=-0.1 fall=30

* Swing and bias over the second half
meas tran swing_top max v(a4p) from=4u to=8u
meas tran swing_bottom min v(a4p) from=4u to=8u
meas tran diff_top max diff from=4u to=8u
meas tran diff_bottom min diff from=4u to=8u
meas tran vbias_avg avg v(vb) from=4u to=8u
let swing_diff = diff_top-diff_bottom

* Accept only two agreeing edges above the swing floor
* Chatter at one band edge adds crossings to one count only, so the two
* frequencies disagree. The 0.6 V floor is half the probe's swing.
let freq_mhz = 0
let f_rise = 0
let f_fall = 0
if rise_last > rise_first
  let f_rise = 20/(rise_last-rise_first)/1e6
end
if fall_last > fall_first
  let f_fall = 20/(fall_last-fall_first)/1e6
end
if f_rise > 0 & f_fall > 0 & abs(f_rise-f_fall) < 0.01*f_rise & swing_diff > 0.6
  let freq_mhz = (f_rise+f_fall)/2
end
echo "result freq_mhz=$&freq_mhz f_rise=$&f_rise f_fall=$&f_fall swing_top=$&swing_top swing_bottom=$&swing_bottom swing_diff=$&swing_diff vbias_avg=$&vbias_avg"
.endc
.end
