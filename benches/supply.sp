Channel supply current on three input plateaus

* Channel on one supply, the reference current drawn from it
xdut vdd 0 inp inn iref en outa_p outa_n outb_p outb_n channel
vdd vdd 0 {vdd}
iref vdd iref 1u

* Differential input of -20, 0 and +20 mV around the common mode
vcm cm 0 {vdd/2}
vinp inp cm pwl(0 -10m 1.6u -10m 1.61u 0 3.0u 0 3.01u 10m)
vinn inn cm pwl(0 10m 1.6u 10m 1.61u 0 3.0u 0 3.01u -10m)

* Counter input load
caload_p outa_p 0 10f
caload_n outa_n 0 10f
cbload_p outb_p 0 10f
cbload_n outb_n 0 10f

* EN low at the operating point, rising at 0.02 us
ven en 0 pwl(0 0 0.02u 0 0.021u {vdd})

.control
set num_threads=1
tran 0.5n 4.4u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata supply.txt v(outa_p) v(outa_n) v(inp) v(inn) v(en) i(vdd)
quit
.endc
.end
