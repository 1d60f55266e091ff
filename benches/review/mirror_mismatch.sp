Mirror mismatch against corner

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @PROCESS@_mm
.temp @TEMP@
.param supply=@VDD@ samples=40

* NMOS 1:1 mirror, output drain held at the diode voltage
iref_n vdd gn 1u
xnd gn gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1
xno dno gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1
eno dno 0 gn 0 1

* PMOS 1:1 mirror, output drain held at the diode voltage
iref_p gp 0 1u
xpd gp gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 nf=1
xpo dpo gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 nf=1
epo dpo 0 gp 0 1

vdd vdd 0 {supply}

.control
set num_threads=1
let count = 40
let error_n = vector(40)
let error_p = vector(40)
let gmid_n = vector(40)
let gmid_p = vector(40)

* Draw each sample from its own fixed seed
* Start at seed 1, because setseed 0 does not repeat between runs.
let k = 0
while k < count
  let seed = k + 1
  setseed $&seed
  mc_source
  op
  let error_n[k] = -i(eno)/1e-6 - 1
  let error_p[k] = i(epo)/1e-6 - 1
  let gmid_n[k] = @m.xnd.msky130_fd_pr__nfet_g5v0d10v5[gm]/@m.xnd.msky130_fd_pr__nfet_g5v0d10v5[id]
  let gmid_p[k] = @m.xpd.msky130_fd_pr__pfet_g5v0d10v5[gm]/abs(@m.xpd.msky130_fd_pr__pfet_g5v0d10v5[id])
  let k = k + 1
end

* Summarise the samples
let gmid_nmos = mean(gmid_n)
let gmid_pmos = mean(gmid_p)
let sigma_nmos_pct = 100*sqrt(mean((error_n - mean(error_n))^2))
let sigma_pmos_pct = 100*sqrt(mean((error_p - mean(error_p))^2))
print gmid_nmos gmid_pmos sigma_nmos_pct sigma_pmos_pct
.endc
.end
