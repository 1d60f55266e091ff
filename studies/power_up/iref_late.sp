Channel start-up with the reference current arriving late

* Channel on a settled supply with EN high from the start
xdut vdd 0 inp inn iref en outa_p outa_n outb_p outb_n channel
vdd vdd 0 {vdd}
ven en 0 {vdd}

* Reference off until 1 us, then 1 uA over 10 ns, measured in viref
viref vdd iref_source 0
iref iref_source iref pwl(0 0 1u 0 1.01u 1u)

* Input at -20 mV, where ring A runs on its least tail current
vcm cm 0 {vdd/2-0.3}
vinp inp cm -10m
vinn inn cm 10m

* Counter input load
caload_p outa_p 0 10f
caload_n outa_n 0 10f
cbload_p outb_p 0 10f
cbload_n outb_n 0 10f

.control
set num_threads=1
tran 0.5n 10u 0 0.5n
rusage time
set wr_singlescale
set wr_vecnames
wrdata iref_late.txt v(xdut.ra_s1p) v(xdut.ra_s1n) v(xdut.ra_s2p) v(xdut.ra_s2n) v(xdut.ra_s3p) v(xdut.ra_s3n) v(outa_p) v(outa_n) v(xdut.rb_s1p) v(xdut.rb_s1n) v(xdut.rb_s2p) v(xdut.rb_s2n) v(xdut.rb_s3p) v(xdut.rb_s3n) v(outb_p) v(outb_n) i(viref)
quit
.endc
.end
