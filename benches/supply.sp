Channel supply current on three input plateaus and disabled

* Channel on one supply, the reference current drawn from it
xdut vdd 0 inp inn iref en outa_p outa_n outb_p outb_n channel
vdd vdd 0 {vdd}
iref vdd iref 1u

* Differential input of -20, 0 and +20 mV around the common mode
vcm cm 0 {vdd/2-0.3}
vinp inp cm pwl(0 -10m 2.35u -10m 2.36u 0 4.35u 0 4.36u 10m)
vinn inn cm pwl(0 10m 2.35u 10m 2.36u 0 4.35u 0 4.36u -10m)

* Counter input load
caload_p outa_p 0 10f
caload_n outa_n 0 10f
cbload_p outb_p 0 10f
cbload_n outb_n 0 10f

* EN high at the operating point, low for 10 ns to unbalance every stage,
* and low again after the last plateau for the disabled current
ven en 0 pwl(0 {vdd} 20n {vdd} 21n 0 31n 0 32n {vdd} 6.35u {vdd} 6.351u 0)

.control
set num_threads=1
tran 1n 6.86u 0 1n
rusage time
set wr_singlescale
set wr_vecnames
wrdata supply.txt v(outa_p) v(outa_n) v(inp) v(inn) v(en) i(vdd)
quit
.endc
.end
