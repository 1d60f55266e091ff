Transconductor headroom over the input common mode

* Channel on one supply, the reference current drawn from it
xdut vdd 0 inp inn iref en outa_p outa_n outb_p outb_n channel
vdd vdd 0 {vdd}
iref vdd iref 1u
ven en 0 {vdd}

* Inputs about a common mode swept from 0 V to the supply
vcm cm 0 0
vinp inp cm 0
vinn inn cm 0
.csparam top={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @m.xdut.xgm.xmda1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xgm.xmdb1.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xgm.xmta2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xgm.xmta2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xgm.xmtb2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xgm.xmtb2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xdut.xgm.xmina.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xgm.xmina.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xgm.xminb.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xgm.xminb.msky130_fd_pr__pfet_g5v0d10v5[vdsat]

* Sweep at -20 mV
alter vinp dc = -10m
alter vinn dc = 10m
dc vcm 0 $&top 0.01
wrdata headroom_n20.txt @m.xdut.xgm.xmda1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xgm.xmdb1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xgm.xmta2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xgm.xmta2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xgm.xmtb2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xgm.xmtb2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xgm.xmina.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xgm.xmina.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xgm.xminb.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xgm.xminb.msky130_fd_pr__pfet_g5v0d10v5[vdsat]

* Sweep at 0 mV
alter vinp dc = 0
alter vinn dc = 0
dc vcm 0 $&top 0.01
wrdata headroom_0.txt @m.xdut.xgm.xmda1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xgm.xmdb1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xgm.xmta2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xgm.xmta2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xgm.xmtb2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xgm.xmtb2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xgm.xmina.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xgm.xmina.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xgm.xminb.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xgm.xminb.msky130_fd_pr__pfet_g5v0d10v5[vdsat]

* Sweep at +20 mV
alter vinp dc = 10m
alter vinn dc = -10m
dc vcm 0 $&top 0.01
wrdata headroom_p20.txt @m.xdut.xgm.xmda1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xgm.xmdb1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xgm.xmta2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xgm.xmta2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xgm.xmtb2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xgm.xmtb2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xgm.xmina.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xgm.xmina.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xgm.xminb.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xgm.xminb.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
quit
.endc
.end
