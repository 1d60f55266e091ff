Transconductor headroom over the input common mode

* Channel on one supply, the reference current drawn from it
xdut vdd 0 inp inn iref en outa_p outa_n outb_p outb_n channel
vdd vdd 0 {vdd}
iref vdd iref 1u
ven en 0 {vdd}

* Inputs at a swept common mode, 20 mV apart
vcm cm 0 {vdd/2}
vinp inp cm 10m
vinn inn cm -10m

.control
set num_threads=1
save @m.xdut.xgm.xmta2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xgm.xmta2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xdut.xgm.xmtb2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xgm.xmtb2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xdut.xgm.xmina.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xgm.xmina.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xdut.xgm.xminb.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xgm.xminb.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
dc vcm 0 3.0 0.01
set wr_singlescale
set wr_vecnames
wrdata headroom.txt @m.xdut.xgm.xmta2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xgm.xmta2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xgm.xmtb2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xgm.xmtb2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xgm.xmina.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xgm.xmina.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xgm.xminb.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xgm.xminb.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
quit
.endc
.end
