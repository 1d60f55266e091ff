Rings of 3, 4, 5, 6 and 8 stages for the frequency equations

* Sweep settings, with the form passed to the control section
.param iss=2u rforce=1e12 vbias=1.3
.param form=1
.csparam form={form}

* Each ring's VBIAS comes from its own replica at ISS/2. Setting rforce to
* 1 Ohm ties every VBIAS to vforce instead. Every stage's LOAD_SOURCE is
* tied to the supply.

* Ring of 3
x3_1 r3_3n r3_3p r3_1p r3_1n r3_vb tail_gate r3_t1 vdd vdd 0 stage
x3_2 r3_1p r3_1n r3_2p r3_2n r3_vb tail_gate r3_t2 vdd vdd 0 stage
x3_3 r3_2p r3_2n r3_3p r3_3n r3_vb tail_gate r3_t3 vdd vdd 0 stage
i3_1 r3_t1 0 {iss}
i3_2 r3_t2 0 {iss}
i3_3 r3_t3 0 {iss}
xreplica3 r3_vb r3_vb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 nf=1
ireplica3 r3_vb 0 {iss/2}
rforce3 r3_vb vforce {rforce}

* Ring of 4
x4_1 r4_4n r4_4p r4_1p r4_1n r4_vb tail_gate r4_t1 vdd vdd 0 stage
x4_2 r4_1p r4_1n r4_2p r4_2n r4_vb tail_gate r4_t2 vdd vdd 0 stage
x4_3 r4_2p r4_2n r4_3p r4_3n r4_vb tail_gate r4_t3 vdd vdd 0 stage
x4_4 r4_3p r4_3n r4_4p r4_4n r4_vb tail_gate r4_t4 vdd vdd 0 stage
i4_1 r4_t1 0 {iss}
i4_2 r4_t2 0 {iss}
i4_3 r4_t3 0 {iss}
i4_4 r4_t4 0 {iss}
xreplica4 r4_vb r4_vb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 nf=1
ireplica4 r4_vb 0 {iss/2}
rforce4 r4_vb vforce {rforce}

* Ring of 5
x5_1 r5_5n r5_5p r5_1p r5_1n r5_vb tail_gate r5_t1 vdd vdd 0 stage
x5_2 r5_1p r5_1n r5_2p r5_2n r5_vb tail_gate r5_t2 vdd vdd 0 stage
x5_3 r5_2p r5_2n r5_3p r5_3n r5_vb tail_gate r5_t3 vdd vdd 0 stage
x5_4 r5_3p r5_3n r5_4p r5_4n r5_vb tail_gate r5_t4 vdd vdd 0 stage
x5_5 r5_4p r5_4n r5_5p r5_5n r5_vb tail_gate r5_t5 vdd vdd 0 stage
i5_1 r5_t1 0 {iss}
i5_2 r5_t2 0 {iss}
i5_3 r5_t3 0 {iss}
i5_4 r5_t4 0 {iss}
i5_5 r5_t5 0 {iss}
xreplica5 r5_vb r5_vb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 nf=1
ireplica5 r5_vb 0 {iss/2}
rforce5 r5_vb vforce {rforce}

* Ring of 6
x6_1 r6_6n r6_6p r6_1p r6_1n r6_vb tail_gate r6_t1 vdd vdd 0 stage
x6_2 r6_1p r6_1n r6_2p r6_2n r6_vb tail_gate r6_t2 vdd vdd 0 stage
x6_3 r6_2p r6_2n r6_3p r6_3n r6_vb tail_gate r6_t3 vdd vdd 0 stage
x6_4 r6_3p r6_3n r6_4p r6_4n r6_vb tail_gate r6_t4 vdd vdd 0 stage
x6_5 r6_4p r6_4n r6_5p r6_5n r6_vb tail_gate r6_t5 vdd vdd 0 stage
x6_6 r6_5p r6_5n r6_6p r6_6n r6_vb tail_gate r6_t6 vdd vdd 0 stage
i6_1 r6_t1 0 {iss}
i6_2 r6_t2 0 {iss}
i6_3 r6_t3 0 {iss}
i6_4 r6_t4 0 {iss}
i6_5 r6_t5 0 {iss}
i6_6 r6_t6 0 {iss}
xreplica6 r6_vb r6_vb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 nf=1
ireplica6 r6_vb 0 {iss/2}
rforce6 r6_vb vforce {rforce}

* Ring of 8
x8_1 r8_8n r8_8p r8_1p r8_1n r8_vb tail_gate r8_t1 vdd vdd 0 stage
x8_2 r8_1p r8_1n r8_2p r8_2n r8_vb tail_gate r8_t2 vdd vdd 0 stage
x8_3 r8_2p r8_2n r8_3p r8_3n r8_vb tail_gate r8_t3 vdd vdd 0 stage
x8_4 r8_3p r8_3n r8_4p r8_4n r8_vb tail_gate r8_t4 vdd vdd 0 stage
x8_5 r8_4p r8_4n r8_5p r8_5n r8_vb tail_gate r8_t5 vdd vdd 0 stage
x8_6 r8_5p r8_5n r8_6p r8_6n r8_vb tail_gate r8_t6 vdd vdd 0 stage
x8_7 r8_6p r8_6n r8_7p r8_7n r8_vb tail_gate r8_t7 vdd vdd 0 stage
x8_8 r8_7p r8_7n r8_8p r8_8n r8_vb tail_gate r8_t8 vdd vdd 0 stage
i8_1 r8_t1 0 {iss}
i8_2 r8_t2 0 {iss}
i8_3 r8_t3 0 {iss}
i8_4 r8_t4 0 {iss}
i8_5 r8_t5 0 {iss}
i8_6 r8_t6 0 {iss}
i8_7 r8_t7 0 {iss}
i8_8 r8_t8 0 {iss}
xreplica8 r8_vb r8_vb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 nf=1
ireplica8 r8_vb 0 {iss/2}
rforce8 r8_vb vforce {rforce}

* Tail gate held so the tail devices stay saturated
vtail tail_gate 0 1.5
vforce vforce 0 {vbias}
vsupply vdd 0 {vdd}

* Kick stage 1 of every ring off its balanced point
.ic v(r3_1p)={vdd} v(r3_1n)={vdd-0.5} v(r4_1p)={vdd} v(r4_1n)={vdd-0.5}
.ic v(r5_1p)={vdd} v(r5_1n)={vdd-0.5} v(r6_1p)={vdd} v(r6_1n)={vdd-0.5}
.ic v(r8_1p)={vdd} v(r8_1n)={vdd-0.5}

.control
set num_threads=1
option interp
set wr_singlescale
set wr_vecnames

* Sweep points of the short form, and of the long form (--at form=2)
if form = 1
  compose iss_points values 1.5u 2u 2.5u
  compose offsets values 0 0 0
  compose forced values 0 0 0
  compose stops values 3.8u 3.2u 2.8u
else
  compose iss_points values 1.25u 1.5u 2u 2.5u 3u 4u 2u 2u 2u
  compose offsets values 0 0 0 0 0 0 (-0.15) (-0.1) (-0.05)
  compose forced values 0 0 0 0 0 0 1 1 1
  compose stops values 5u 9u 9u 9u 3u 2.5u 4u 4u 4u
end
let count = length(iss_points)
echo points $&count > equations_points.txt

let k = 0
while k < count
  let current = iss_points[k]
  let stop = stops[k]
  let force = forced[k]

  * Force VBIAS to the replica's value at 2 uA plus an offset
  if force = 1
    let level = $replica + offsets[k]
    alterparam rforce = 1
    alterparam vbias = $&level
  else
    alterparam rforce = 1e12
  end
  alterparam iss = $&current
  reset

  save r3_3p r3_3n r3_vb r4_4p r4_4n r4_vb r5_5p r5_5n r5_vb r6_6p r6_6n r6_vb r8_8p r8_8n r8_vb
  tran 0.5n $&stop 0 0.5n
  set index = "$&k"
  wrdata equations_{$index}.txt v(r3_3p) v(r3_3n) v(r4_4p) v(r4_4n) v(r5_5p) v(r5_5n) v(r6_6p) v(r6_6n) v(r8_8p) v(r8_8n) v(r3_vb) v(r4_vb) v(r5_vb) v(r6_vb) v(r8_vb)
  meas tran vbias_mean avg v(r4_vb) from=1u to=$&stop
  if current = 2u
    if force = 0
      set replica = "$&vbias_mean"
    end
  end
  echo point $&k iss $&current forced $&force vbias $&vbias_mean >> equations_points.txt

  setplot const
  destroy all
  let k = k + 1
end
quit
.endc
.end
