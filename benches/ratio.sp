Tail-to-replica current ratio of the rings

* Channel on one supply, the reference current drawn from it
xdut vdd 0 inp inn iref en outa_p outa_n outb_p outb_n channel
vdd vdd 0 {vdd}
iref vdd iref 1u
ven en 0 {vdd}

* Both inputs at the common mode VDD/2 - 0.3 V
vinp inp 0 {vdd/2-0.3}
vinn inn 0 {vdd/2-0.3}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @m.xdut.xringa.x1.xm5.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xringa.xms1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xringa.xmmr1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xringa.xmmr2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xringa.xmmr3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xringa.xmmr4.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xringb.x1.xm5.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xringb.xms1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xringb.xmmr1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xringb.xmmr2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xringb.xmmr3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xringb.xmmr4.msky130_fd_pr__nfet_g5v0d10v5[id]

* Take the operating point as a sweep of one point, so the file has a named scale
dc iref 1u 1u 1u
wrdata ratio.txt @m.xdut.xringa.x1.xm5.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xringa.xms1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xringa.xmmr1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xringa.xmmr2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xringa.xmmr3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xringa.xmmr4.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xringb.x1.xm5.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xringb.xms1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xringb.xmmr1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xringb.xmmr2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xringb.xmmr3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xringb.xmmr4.msky130_fd_pr__nfet_g5v0d10v5[id]
quit
.endc
.end
