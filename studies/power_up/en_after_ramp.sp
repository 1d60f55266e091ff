Channel start-up with EN rising 10 us after the supply ramp

* Channel on a supply ramping from 0 to VDD in 1 us
xdut vdd 0 inp inn iref en outa_p outa_n outb_p outb_n channel
vdd vdd 0 pwl(0 0 1u {vdd})

* Ramp the reference with the supply, because it cannot source current before its supply is up
iref vdd iref pwl(0 0 1u 1u)

* Input at -20 mV, where ring A runs on its least tail current
vcm cm 0 {vdd/2-0.3}
vinp inp cm -10m
vinn inn cm 10m

* Counter input load
caload_p outa_p 0 10f
caload_n outa_n 0 10f
cbload_p outb_p 0 10f
cbload_n outb_n 0 10f

* EN rising 10 us after the ramp starts, the wait that the notes give
ven en 0 pwl(0 0 10u 0 10.001u {vdd})

.control
set num_threads=1
tran 0.5n 14.3u 0 0.5n
rusage time
set wr_singlescale
set wr_vecnames
wrdata en_after_ramp.txt v(xdut.ra_s1p) v(xdut.ra_s1n) v(xdut.ra_s2p) v(xdut.ra_s2n) v(xdut.ra_s3p) v(xdut.ra_s3n) v(outa_p) v(outa_n) v(xdut.rb_s1p) v(xdut.rb_s1n) v(xdut.rb_s2p) v(xdut.rb_s2n) v(xdut.rb_s3p) v(xdut.rb_s3n) v(outb_p) v(outb_n) v(en)
quit
.endc
.end
