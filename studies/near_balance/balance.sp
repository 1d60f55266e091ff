Two rings of the channel near their balance point

* Channel on one supply, the reference current drawn from it
xdut vdd 0 inp inn iref en outa_p outa_n outb_p outb_n channel
vdd vdd 0 {vdd}
iref vdd iref 1u

* Input at the balance point vin0 plus the offset dv
.param vin0=0 dv=0 kick=0 kicktime=2u
vinp inp 0 {vdd/2 + (vin0 + dv)/2}
vinn inn 0 {vdd/2 - (vin0 + dv)/2}

* Counter input load
caload_p outa_p 0 10f
caload_n outa_n 0 10f
cbload_p outb_p 0 10f
cbload_n outb_n 0 10f

* EN low at the operating point, rising at 0.1 us
ven en 0 pwl(0 0 0.1u 0 0.101u {vdd})

* Shift ring B's phase with a 5 ns current pulse into outb_p
ikick 0 outb_p pulse(0 {kick} {kicktime} 0.2n 0.2n 5n)

.control
set num_threads=1
tran 0.5n 80u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata balance.txt v(outa_p) v(outa_n) v(outb_p) v(outb_n)
quit
.endc
.end
