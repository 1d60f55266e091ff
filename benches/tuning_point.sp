Channel at one tuning point, +20 mV, from the disabled state

* Channel on one supply, the reference current drawn from it
xdut vdd 0 inp inn iref en outa_p outa_n outb_p outb_n channel
vdd vdd 0 {vdd}
iref vdd iref 1u

* Input at +20 mV, where ring A runs fastest and ring B slowest
vcm cm 0 {vdd/2}
vinp inp cm 10m
vinn inn cm -10m

* Counter input load
caload_p outa_p 0 10f
caload_n outa_n 0 10f
cbload_p outb_p 0 10f
cbload_n outb_n 0 10f

* EN low at the operating point, rising at 0.02 us
ven en 0 pwl(0 0 0.02u 0 0.021u {vdd})

.control
set num_threads=1
tran 0.5n 2.5u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata tuning_point.txt v(outa_p) v(outa_n) v(outb_p) v(outb_n)
quit
.endc
.end
