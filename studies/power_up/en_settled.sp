Channel start-up from settled bias

* Channel on one supply, the reference current drawn from it
xdut vdd 0 inp inn iref en outa_p outa_n outb_p outb_n channel
vdd vdd 0 {vdd}
iref vdd iref 1u

* Input at -20 mV, where ring A runs on its least tail current
vcm cm 0 {vdd/2-0.3}
vinp inp cm -10m
vinn inn cm 10m

* Counter input load
caload_p outa_p 0 10f
caload_n outa_n 0 10f
cbload_p outb_p 0 10f
cbload_n outb_n 0 10f

* EN low from the operating point and rising at 0.2 us, 4.1 us before the end
ven en 0 pwl(0 0 0.2u 0 0.201u {vdd})

.control
set num_threads=1
tran 0.5n 4.3u 0 0.5n
rusage time
set wr_singlescale
set wr_vecnames
wrdata en_settled.txt v(xdut.ra_s1p) v(xdut.ra_s1n) v(xdut.ra_s2p) v(xdut.ra_s2n) v(xdut.ra_s3p) v(xdut.ra_s3n) v(outa_p) v(outa_n) v(xdut.rb_s1p) v(xdut.rb_s1n) v(xdut.rb_s2p) v(xdut.rb_s2n) v(xdut.rb_s3p) v(xdut.rb_s3n) v(outb_p) v(outb_n) v(en)
quit
.endc
.end
