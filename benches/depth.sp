Modulation depth of the transconductor's output currents

* Channel on one supply, the reference current drawn from it
xdut vdd 0 inp inn iref en outa_p outa_n outb_p outb_n channel
vdd vdd 0 {vdd}
iref vdd iref 1u
ven en 0 {vdd}

* Differential input swept over the range around the common mode VDD/2 - 0.3 V
vcm cm 0 {vdd/2-0.3}
vinp inp cm 0
einn inn cm inp cm -1

.control
set num_threads=1
save @m.xdut.xgm.xmda1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xgm.xmdb1.msky130_fd_pr__nfet_g5v0d10v5[id]
dc vinp -10m 10m 1m
set wr_singlescale
set wr_vecnames
wrdata depth.txt @m.xdut.xgm.xmda1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xgm.xmdb1.msky130_fd_pr__nfet_g5v0d10v5[id]
quit
.endc
.end
