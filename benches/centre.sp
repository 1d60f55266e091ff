Channel at zero input from the running bias

* Channel on one supply, the reference current drawn from it
xdut vdd 0 inp inn iref en outa_p outa_n outb_p outb_n channel
vdd vdd 0 {vdd}
iref vdd iref 1u

* Both inputs at the common mode
vinp inp 0 {vdd/2-0.3}
vinn inn 0 {vdd/2-0.3}

* Counter input load
caload_p outa_p 0 10f
caload_n outa_n 0 10f
cbload_p outb_p 0 10f
cbload_n outb_n 0 10f

* EN high at the operating point, low for 10 ns to unbalance every stage
ven en 0 pwl(0 {vdd} 20n {vdd} 21n 0 31n 0 32n {vdd})

.control
set num_threads=1
tran 1n 2.6u 0 1n
rusage time
set wr_singlescale
set wr_vecnames
wrdata centre.txt v(outa_p) v(outa_n) v(outb_p) v(outb_n)
quit
.endc
.end
