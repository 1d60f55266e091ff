Ring held by the enable switches

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @PROCESS@
.temp @TEMP@
.options reltol=1e-4 rshunt=1e12
.param supply=@VDD@ iss=2u every=0 keep=0

.subckt stage inp inn outp outn vdd vss tail vbias
xn1 outn inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=1
xn2 outp inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=1
xp1 outn vbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1
xp2 outp vbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1
.ends

* Ring with crossed feedback
x1 a4n a4p a1p a1n vdd 0 t1 vb stage
x2 a1p a1n a2p a2n vdd 0 t2 vb stage
x3 a2p a2n a3p a3n vdd 0 t3 vb stage
x4 a3p a3n a4p a4n vdd 0 t4 vb stage

* Tail and replica mirrors from a diode that keeps running
idiode vdd gd {iss}
xdiode gd gd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1
xm1 m1 gd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1
xm2 m2 gd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1
xm3 m3 gd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1
xm4 m4 gd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1
xmrep mrep gd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1
xrep vb vb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 nf=1

* Enable switches in the tail and replica sources, the replica kept on when keep=1
xs1 t1 en m1 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
xs2 t2 en m2 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
xs3 t3 en m3 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
xs4 t4 en m4 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
xsrep vb ren mrep 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1

* Pull-down on stage 1 as planned, on stages 2 to 4 when every=1
xpd1 a1n hold1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
xpd2 a2n hold 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
xpd3 a3n hold 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
xpd4 a4n hold 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1

* EN rises at 0.2 us
vdd vdd 0 {supply}
ven en 0 pulse(0 {supply} 0.2u 10n 10n 1 2)
vren ren 0 pulse({keep*supply} {supply} 0.2u 10n 10n 1 2)
vhold1 hold1 0 pulse({supply} 0 0.2u 10n 10n 1 2)
vhold hold 0 pulse({every*supply} 0 0.2u 10n 10n 1 2)

.control
set num_threads=1
compose schemes values 0 1 1
compose keeps values 0 0 1

let k = 0
while k < 3
  let every_now = schemes[k]
  alterparam every = $&every_now
  let keep_now = keeps[k]
  alterparam keep = $&keep_now
  reset

  * Print each stage's differential voltage with EN low
  op
  let vbias = v(vb)
  let d1_mv = 1000*(v(a1p) - v(a1n))
  let d2_mv = 1000*(v(a2p) - v(a2n))
  let d3_mv = 1000*(v(a3p) - v(a3n))
  let d4_mv = 1000*(v(a4p) - v(a4n))
  echo "scheme every=$&every_now keep=$&keep_now"
  print vbias d1_mv d2_mv d3_mv d4_mv

  * Start from that state and time the swing of stage 4
  tran 0.1n 4.2u 0 0.5n
  let vdiff = v(a4p) - v(a4n)
  meas tran t_up when vdiff=0.3 rise=2 td=0.2u
  meas tran t_down when vdiff=-0.3 fall=2 td=0.2u
  meas tran swing_late pp vdiff from=3.2u to=4.2u
  let start_us = (max(t_up, t_down) - 0.2e-6)*1e6
  print start_us swing_late
  destroy all
  let k = k + 1
end
.endc
.end
