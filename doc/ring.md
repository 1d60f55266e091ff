# Ring cell

The ring cell `ring` is one of the channel's two ring oscillators. It contains four delay stages in a loop, with the feedback lines crossed between stage 4 and stage 1, so the ring oscillates with a differential swing of about 1 V. Each stage is the delay stage cell, a source-coupled pair with PMOS loads (Delay stage, section Devices). The ring cell also holds the replica that sets the load bias, its mirror device, the enable switches, the load switches, a pull-down on every stage's N output and an inverter that makes ENB.

## Circuit

TAIL_GATE drives the tail device of every stage (two units of W = 2 um, L = 8 um) and the replica's mirror device MMR. When you drive TAIL_GATE from a diode-connected unit carrying ISS/2, each stage's tail carries ISS and MMR feeds the replica MREP. MREP is diode-connected and has half the load's W/L, so at ISS/2 it has the load's current density and VBIAS follows the tail current.

MREP and MMR are each four devices in series. MREP is four pfet_w4_l16 fingers (W = 4 um, L = 16 um), so its W/L stays 1/16. MMR is four nfet_w8_l8 fingers (W = 8 um, L = 8 um), each as wide as four tail units, so its W/L is that of one tail unit. The internal nets between the levels are Q1 to Q3 in MREP and R1 to R3 in MMR. Both devices set the replica feed, which moves the frequency more than any other current in the ring (Design review of the channel plan, finding DR-18), and their mismatch falls as their gate area grows. Each has 256 um2 of gate, 16 times the gate area of one pfet_w1_l16 unit or one tail unit.

Note that the levels above the lowest do not act exactly like one device of the same W/L, because their sources sit above the bulk. A one-off operating-point run (a standalone deck with the kit's models, not committed) put MMR with its drain at 1.3 V under a gate fed 1 uA by one tail unit. It carried 0.952 uA at tt, 0.979 uA at ss_cold and 0.928 uA at ff_hot, against 1.00 uA for one unit. In the same run MREP needed a VBIAS 61 mV (tt), 58 mV (ss_cold) and 70 mV (ff_hot) lower than one pfet_w1_l16 unit to carry 1 uA. The replica therefore carries slightly less than ISS/2, and at a given current it sets VBIAS lower than a single unit would, which makes the loads stronger and the swing smaller.

Series NMOS switches connect each stage's tail source (T1 to T4) to VSS, and they close when EN is high. MMR has no switch, so the replica current flows whatever the level of EN. The N-side load of every stage (M3, the load on the N output) takes its supply from the stage's LOAD_SOURCE port, while the P-side load (M4) stays on VDD. The ring joins the four LOAD_SOURCE ports on one net, LOAD_SOURCE, which eight PMOS switches MSL1 to MSL8 connect to VDD while EN is high. The inverter MINP and MINN makes ENB from EN. ENB drives the gates of the load switches and a pull-down on the N output of every stage. A matching NMOS on every P output has its gate at VSS and never turns on, so both outputs of a stage carry the same junction and overlap capacitance.

The subcircuit is

    .subckt ring OUTP OUTN S1P S1N S2P S2N S3P S3N EN TAIL_GATE VBIAS VDD VSS

S1P to S3N are the outputs of stages 1 to 3. They are ports so that the channel can probe them from its top cell. Stage 4's outputs are the pins OUTP and OUTN. The layout labels them S4P and S4N as well, but the extracted netlist names those nets OUTP and OUTN, so a testbench probes stage 4 through the pins. LOAD_SOURCE is not a port. A testbench probes the tail sources as v(xring.t1), a stage's common source as v(xring.x1.cs) and LOAD_SOURCE as v(xring.load_source).

## Pins

| pin | direction | use |
|---|---|---|
| OUTP, OUTN | output | stage 4's outputs, which drive the counter's input (10 fF each in the testbench) |
| S1P, S1N, S2P, S2N, S3P, S3N | output | outputs of stages 1 to 3, for probing. Leave them unloaded in normal use |
| EN | input | high runs the ring. Low opens the tail switches and the load switches and pulls every stage's N output low, and the ring then draws only its replica current |
| TAIL_GATE | input | gate of the four tail devices and of the replica's mirror device, driven from a diode-connected tail unit carrying ISS/2 |
| VBIAS | output | gate and drain of the replica, which bias the loads of every stage. It is brought out for probing |
| VDD | supply | 3.3 V (3.0 V at ss_cold, 3.6 V at ff_hot) |
| VSS | ground | ground and substrate |

## Devices

Every transistor is a 5 V device. The sizes come from the ring's schematic.

| device | type | W/L (um) | units in parallel | nets (d g s b) | use |
|---|---|---|---|---|---|
| x1 to x4 | stage | | | see the delay stage notes | delay stages 1 to 4 |
| MS1 to MS4 | nfet_g5v0d10v5 | 2/0.5 | 1 | Tk EN VSS VSS | enable switch in stage k's tail source |
| MSL1 to MSL8 | pfet_g5v0d10v5 | 1/0.5 | 1 each | LOAD_SOURCE ENB VDD VDD | load switches in parallel, supplying the N-side loads of all four stages |
| MMR1 | nfet_g5v0d10v5 | 8/8 | 1 | VBIAS TAIL_GATE R1 VSS | replica's mirror device, top level |
| MMR2, MMR3 | nfet_g5v0d10v5 | 8/8 | 1 each | R1 TAIL_GATE R2 VSS, R2 TAIL_GATE R3 VSS | replica's mirror device, middle levels |
| MMR4 | nfet_g5v0d10v5 | 8/8 | 1 | R3 TAIL_GATE VSS VSS | replica's mirror device, bottom level |
| MREP1 | pfet_g5v0d10v5 | 4/16 | 1 | VBIAS VBIAS Q1 VDD | replica, level at VBIAS |
| MREP2, MREP3 | pfet_g5v0d10v5 | 4/16 | 1 each | Q1 VBIAS Q2 VDD, Q2 VBIAS Q3 VDD | replica, middle levels |
| MREP4 | pfet_g5v0d10v5 | 4/16 | 1 | Q3 VBIAS VDD VDD | replica, level at VDD |
| MPD1 to MPD4 | nfet_g5v0d10v5 | 1/0.5 | 1 | SkN ENB VSS VSS | pull-down on stage k's N output (OUTN for stage 4) |
| MBL1 to MBL4 | nfet_g5v0d10v5 | 1/0.5 | 1 | SkP VSS VSS VSS | balance device on stage k's P output (OUTP for stage 4), always off |
| MINP | pfet_g5v0d10v5 | 1/0.5 | 1 | ENB EN VDD VDD | enable inverter |
| MINN | nfet_g5v0d10v5 | 1/0.5 | 1 | ENB EN VSS VSS | enable inverter |

## Enable

While EN is low, no tail current flows and the load switches are open, but the replica keeps its current and VBIAS stays at its operating point. The P-side loads carry no current and hold every P output at VDD, and the pull-downs hold every N output at VSS, so each stage holds the whole supply as its differential voltage. Stages 2 to 4 sit in the state that their inputs ask for. Stage 1 receives the crossed feedback, so when EN rises it is the one stage whose inputs disagree with its outputs. It flips first and the transition travels around the ring. The start does not wait for noise or for a numerical imbalance, because no stage sits at its balanced point.

Every stage is pulled low, not only stage 1, because of the second-review study of the disabled state (Review cases from the second reading of the plan, Case 2). With only stage 1's N output pulled low, stage 1 held only 0.2 to 3 uV of differential voltage while EN was low. The replica stays on because the same study found that VBIAS otherwise rises towards VDD while EN is low, and that its fall after EN took most of the start time. Keeping the replica on brought the study's start from 0.59 to 0.65 us down to 0.39 to 0.42 us. The extracted ring starts 0.33 to 0.37 us after EN (see the results below).

The load switches keep the N-side loads from drawing current while EN is low. With their sources on VDD, each N-side load would drive its load current into its pull-down, and the disabled ring would draw more than the running one. With the switches open, the disabled ring draws 0.93 to 0.97 uA, which is the replica's current alone, against 8.8 uA while it runs (idd_pre_ua and idd_ua in the results below). LOAD_SOURCE floats meanwhile and settles where the leakage currents into it balance, at 0.86 to 1.45 V in the extracted ring (load_source_pre_v).

When EN rises, the load switches take LOAD_SOURCE to within 10 mV of VDD in about 1 ns. The step couples through the gates of the four N-side loads and lifts VBIAS by 0.12 to 0.15 V within 2 ns. The replica then pulls VBIAS back, and its mean over one period is within 1 mV of its final value 0.8 to 1.1 us after EN. These figures were read from the ring.txt of the extracted runs in the results below by a one-off script that is not committed. The frequency follows VBIAS, so a count that starts soon after EN reads slightly low (see the testbench section).

In the channel, the bias chain that drives TAIL_GATE keeps running while EN is low, so TAIL_GATE does not have to recharge when the ring starts. The testbench's reference keeps running in the same way.

## Switch sizing

Each tail switch is in series with a tail device and takes part of its drain-source voltage. The tail's headroom is its V_DS minus its saturation voltage. The switches are W = 2 um, L = 0.5 um with EN at VDD, which keeps their drop far below 1% of the headroom. The share is largest at ss_cold, where the extracted ring gives:

| figure | value |
|---|---|
| switch drop, mean of v(T1) | 2.19 mV |
| least tail V_DS, v(x1.cs) - v(T1) | 1.316 V |
| tail saturation voltage | 0.194 V |
| tail headroom | 1.122 V |
| drop as a share of the headroom | 0.20% |

These figures come from `signoff sim signoff/channel.toml ring --corner ss_cold` (figures switch_drop_v, tail_vds_min_v, tail_vdsat_v, tail_headroom_v and switch_share_pct). The saturation voltage is the model's vdsat of a copy of the tail device inside the testbench (two fingers of W = 2 um, L = 8 um). The copy's gate is fed 1 uA by its own diode-connected unit, its source is at VSS and its drain at 1.2 V. Its V_GS is therefore higher than the real tail's by the switch drop, which makes its vdsat read slightly high and the headroom slightly low. A one-off schematic run at ss_cold on an earlier version of the ring with a single-unit replica, from an edited deck that is not kept, also saved stage 1's own tail device. It read 0.1923 V, against 0.1942 V for the copy at the same gate voltage. The tail devices and their gate drive are the same in this ring.

The load switches carry the current of the four N-side loads, about 2 ISS in all, with ENB at VSS. Eight fingers of W = 1 um, L = 0.5 um in parallel keep LOAD_SOURCE 3.86 to 3.96 mV below VDD in the extracted ring (load_source_drop_v, the mean over the measured periods, in the results below). The drop comes off the source-gate voltage of the N-side loads, which makes them slightly weaker than the P-side loads. It costs 0.8 to 0.9% of frequency at every corner against the same ring with the N-side loads on VDD (0.83 to 0.94% in the schematic and 0.78 to 0.87% in the extracted ring).

## Layout

The ring is built by `blocks/ring.tcl` from the signed-off stage and the leaf cells, with the `strand_tile` package. `make layouts` writes `build/mag/ring.mag` and `build/gds/ring.gds`. The cell is 215.0 um wide and 38.5 um tall, and the sign-off run gives its area as 8341 um2.

| region | contents |
|---|---|
| stage row | stages 1 to 4 from left to right, their bounding boxes abutting, so the n-wells of the loads merge |
| side column, left of stage 1 | a p+ ring with MMR's two rows, level with the strip's bottom, and above it an n+ ring with MREP's two rows, MINP and the load switches |
| lane between the side column and stage 1 | the EN and ENB risers, 2 um wide |
| strip below the stages | one p+ ring with MINN at its left end and MSk, MBLk and MPDk placed under stage k |

The rows of the side column are the following, from the top. D is a dummy, nfet_w8_l8_dummy in the mirror rows and pfet_w4_l4_dummy in the replica rows. Every row has its gate pads at the top and its source and drain pads at the bottom.

| row | units, left to right | pads, left to right | gates |
|---|---|---|---|
| replica, upper | D, MREP2, MREP1, D | Q2, Q1, Q1, VBIAS | on the VBIAS track, at the height of the stages' VBIAS track |
| replica, lower | D, MREP3, MREP4, D | Q2, Q3, Q3, VDD | strapped over the upper row to the VBIAS track |
| MINP, below the lower row's right dummy | MINP | VDD, ENB | EN |
| load switches, left of MINP at its height | MSL1 to MSL8, without dummies | VDD, LOAD_SOURCE for each switch | ENB |
| mirror, upper | D, MMR2, MMR1, D | R2, R1, R1, VBIAS | strapped to the lower row's gates, crossed by the TAIL_GATE track |
| mirror, lower | D, MMR3, MMR4, D | R2, R3, R3, VSS | strapped over the upper row to the TAIL_GATE track |

The rows of one device are stacked without a channel of tracks between them. The gate pads of each column of fingers are joined by a metal1 strap over the upper finger, which carries no other metal1 between its pads, and the strap takes a via onto the TAIL_GATE or VBIAS track. The upper mirror row sits 9.01 um above the lower one, the least pitch that keeps the 0.21 um poly spacing between the two rows, so its source and drain pads lie beside the lower row's gate pads. The replica's rows keep the lower row's gate pads below the upper row's poly.

Neighbouring pads of one net (Q1, Q3, R1 and R3) are joined by a short metal1 jumper. Q2 and R2 join the left pads of the two rows with a metal1 strap over the lower finger. MREP1's drain runs up its own column to the VBIAS track, and MMR1's drain reaches the same track on a metal3 riser. VSS and VDD reach the lower rows' right-hand fingers through the right dummy's bar, and each dummy is tied to its guard ring by a metal1 strap at the row end. MINP's source is strapped to the n+ ring, and its gate and drain run on metal2 jogs to the EN and ENB risers in the lane.

Between the load switches and MINP lie the LOAD_SOURCE riser and the ENB stub to the switches' gates. Each switch's source is strapped down to the n+ ring. A metal1 strap joins the gate pads and takes a via onto that stub, a short metal2 line from MINP's ENB jog. The drains take vias onto a metal2 track in line with the ENB jog, and a metal3 riser carries LOAD_SOURCE from that track up to the height of the stages' LOAD_SOURCE track. A metal2 track then crosses the lane to stage 1. Inside each stage the LOAD_SOURCE track runs to both edges of the cell, so the four abutting stages join it into one line (Delay stage, section Layout). The net is labelled LOAD_SOURCE on its track in the side column.

VBIAS and TAIL_GATE are therefore straight metal2 lines from the side column through all four stages. Each has its pin at the left end of its track, over the first finger's gate strap, and no other metal2 lies between that pin and the cell's left edge. The channel's TAIL_GATE wire runs along the track's height from the left edge to the pin.

The replica's dummies are shorter than its fingers. Dummies of the replica's own length (pfet_w4_l16_dummy) would make each replica row 69.6 um wide instead of 45.6 um, and the cell 24 um wider. The end finger faces a dummy's poly at the same 1.4 um spacing as it faces its neighbour's poly. The replica rows set the column's inner width of 46 um, and the mirror rows leave 8.2 um free at their right.

The lane is as wide as the gap between the p+ ring and the n+ ring inside the stage, because the side column's n-well faces stage 1's p+ ring across it. Two HV n-wells must be 2 um apart unless they merge (nwell.8), so the lane is filled with n-well beside the stages' n-well. Metal1 bridges across the lane join the side column's rings to the stages' rings.

MINN sits at the strip's left end, below stage 1, with its gate on the strip's EN track and its drain on a metal2 jog to the ENB riser. Each other device in the strip has its drain 1 um left of a metal3 drop from its stage: the tail source (from the TAIL_SOURCE track), the P output and the N output (continuing the stage's output risers downwards). MBLk and MPDk have the same size and the same drop length, so both outputs of a stage see the same added capacitance. The ports S1P to S3N lie on the P and N drops of stages 1 to 3.

The links between neighbouring stages are metal4 wires in the 2 um gap between each stage's p+ and n+ rings. The N and P wires of one link lie side by side. The crossed feedback from stage 4 to stage 1 runs 130 to 140 um on metal4 above the load rows, away from the links, and stage 4's risers are extended up to it. Metal1 bridges join neighbouring guard rings. Between neighbouring p+ rings, and between the strip and the stages, the gap is also filled with p+ diffusion, because Magic grows the thick-oxide marker (HVI) 0.185 um from each cell's diffusion and the two markers would otherwise leave a gap under the 0.7 um that rule hvi.2a allows.

The wiring capacitance of each stage output, summed over every piece of each node in the extracted netlist (`signoff extract signoff/channel.toml ring`, which writes `build/extracted/ring.spice`), is given below against the stage alone, where an output and the next stage's input carry 9.8 fF (P side) and 11.8 fF (N side).

| node | capacitance (fF) | largest parts |
|---|---|---|
| S1P to S3P | 16.2 to 16.3 | 8.0 to VSS, 2.4 to the same stage's N output |
| S1N to S3N | 17.4 to 17.5 | 9.8 to VSS, 2.4 to the P output, 1.9 to the stage's common source |
| OUTP | 25.4 | 9.9 to VSS, 6.2 to OUTN, 3.2 to VDD |
| OUTN | 29.6 | 10.8 to VSS, 6.2 to OUTP, 4.1 to VDD |

No node couples more than 1.4 fF to an output of another stage. The added wiring is why the extracted ring runs 20% slower than its schematic.

The extracted netlist holds 94 transistors, dummies included, and 2681 resistors of wiring, mostly along the guard rings, whose pieces carry contacts on every sixteenth piece and the last. With the KLU solver, which the configuration sets in [spice], the ngspice run of the extracted ring bench at tt took 19 s of one core here, with other jobs running on the machine.

## Sign-off

The ring was taken through sign-off alone, with a configuration that includes the specification and lists only the stage and the ring with the project's [library] and [spice] settings. `signoff run` on it with `--only drc,lvs,pex` passes DRC (the kit's KLayout deck and Magic's full rules), LVS (43 devices, with the eight load switches merged into one, and 13 ports) and RC extraction for both cells, and gives the ring's area as 8341 um2.

## Testbench

The testbench `benches/ring.sp` runs the cell as the channel will. Its figures are printed by `benches/ring_bench.py`, and you run it at one corner with

    signoff sim signoff/channel.toml ring --corner tt

which simulates the extracted ring, or with `--schematic` added for the schematic.

An ideal 1 uA source feeds a diode-connected tail unit (W = 2 um, L = 8 um, one finger) that drives TAIL_GATE, so each stage's tail carries about 2 uA. The ring has its own supply source, and the reference current and the saturation copy have another. The figure idd_ua is therefore the ring's current alone and leaves out the bias reference. This differs from the specification's supply row, which includes it. OUTP and OUTN are loaded with 10 fF each, and S1P to S3N connect to the testbench's nets s1p to s3n without a load. The transient starts from the operating point with EN low. EN rises at 0.5 us with a 1 ns edge, and the run continues for 4.5 us after that. The step is capped at 0.5 ns.

The post script reads one wrdata file, `ring.txt`, and prints these figures.

| figure | meaning |
|---|---|
| f_mhz, swing_v | frequency and mean differential peak-to-peak swing of OUTP - OUTN, from the shared detector with a floor of 0.5 V (half the designed 1 V), over 7 measured periods after 3 settling periods |
| vbias_v | mean of VBIAS over the 7 measured periods |
| idd_ua | mean current of the ring's supply over the 7 measured periods |
| iss_ua | idd_ua divided by 4.5, the tail current of one stage if each tail carried ISS and the replica ISS/2 |
| vsw_v | mean single-ended peak-to-peak swing of S1P to S3N over the 7 measured periods, for the sizing script (Ring sizing and the frequency equations, section The ring bench) |
| switch_drop_v, tail_vds_min_v, tail_vdsat_v, tail_headroom_v, switch_share_pct | stage 1's switch drop and tail headroom over the 7 measured periods, as in the switch sizing above. The share reads at most 100%, which is also what a tail without headroom reads |
| load_source_drop_v | mean of the ring's supply minus v(xring.load_source) over the 7 measured periods, the drop across the load switches |
| vbias_pre_v, idd_pre_ua, load_source_pre_v | VBIAS, the ring's supply current and LOAD_SOURCE at the last sample before EN leaves its low level |
| d1_pre_v to d4_pre_v | v(SkP) - v(SkN) of each stage at the same sample |
| disabled_ok | 1 when every d_pre is at least the 0.5 V floor, otherwise 0 |
| t_start_s1_us to t_start_s4_us | time from EN crossing half its step to the stage's first qualified crossing |
| t_start_us | the largest of the four start times |
| after_en_us | simulated time after EN |

Because the replica carries less than ISS/2 (see the circuit section), iss_ua reads slightly below the tail current.

A qualified crossing is a rise of the stage's differential voltage above +0.25 V after it has been below -0.25 V, timed at the zero crossing just before the rise. It comes from the shared detector's qualified_crossings. A stage that never crosses reads the simulated time after EN, and never less than 4 us. A ring without enough qualified crossings reads f_mhz = 0 and swing_v = 0, and its means are then taken over the last 1 us of the run. A missing or garbled `ring.txt`, or one in which EN never rises, stops the script with an error and a non-zero exit.

The counts of 3 settling and 7 measured periods are those that the plan gives the centre and tuning benches (Design review of the channel plan, finding DR-16). The slowest corner is ff_hot, where the extracted ring makes 23 qualified crossings on OUTP - OUTN in the run and the count needs 11, which end 2.2 us after EN. A ring at 4 MHz, the bottom of the centre-frequency row, would end its count about 2.9 us after EN and would still fit. On the same ff_hot run, 3 and 7 periods read 5.59810 MHz, 5 and 10 periods 5.60051 MHz and 10 and 10 periods 5.60096 MHz. The short count reads 0.05% below the late one, because the frequency is still following VBIAS down after its rise at EN (see the enable section). These come from `python3 benches/frequency.py build/signoff/channel.sim.ring/spec/ring/ff_hot/ring.txt --floor 0.5 --pcol 7 --ncol 8` with `--settle 3 --periods 7`, `--settle 5 --periods 10`, `--settle 10 --periods 10` and `--settle 3 --periods 30` (which reports the 23 crossings found), after `signoff sim signoff/channel.toml ring --corner ff_hot`.

`tests/test_ring_bench.py` runs the post script on waveforms that the test makes itself, and then runs the extracted ring at the three corners. It requires that the ring oscillates, that every d_pre is at least 0.5 V, that t_start_us is at most 2 us (the specification's startup row), that at least 4 us are simulated after EN and that idd_pre_ua is at most iss_ua. The replica alone draws about half of that limit.

## Results

The extracted columns come from `signoff sim signoff/channel.toml ring --corner CORNER --samples 0 -j 1`, run one corner at a time. The schematic columns come from the same command with `--schematic`. All six runs use the project's [spice] options (reltol = 1e-4, rshunt = 1e12, the KLU solver).

| figure | tt, extracted | ss_cold, extracted | ff_hot, extracted | tt, schematic | ss_cold, schematic | ff_hot, schematic |
|---|---|---|---|---|---|---|
| f_mhz | 6.227 | 7.387 | 5.598 | 7.790 | 9.190 | 7.037 |
| swing_v | 0.891 | 0.732 | 1.010 | 0.968 | 0.790 | 1.103 |
| vbias_v | 1.258 | 0.928 | 1.610 | 1.257 | 0.926 | 1.609 |
| idd_ua | 8.79 | 8.77 | 8.81 | 8.85 | 8.84 | 8.86 |
| iss_ua | 1.954 | 1.950 | 1.958 | 1.967 | 1.965 | 1.969 |
| vsw_v | 0.556 | 0.461 | 0.625 | 0.579 | 0.489 | 0.651 |
| switch_drop_v | 0.00243 | 0.00219 | 0.00260 | 0.00215 | 0.00191 | 0.00232 |
| tail_vds_min_v | 1.587 | 1.316 | 1.867 | 1.552 | 1.286 | 1.830 |
| tail_vdsat_v | 0.237 | 0.194 | 0.271 | 0.237 | 0.194 | 0.271 |
| tail_headroom_v | 1.351 | 1.122 | 1.597 | 1.316 | 1.092 | 1.559 |
| switch_share_pct | 0.18 | 0.20 | 0.16 | 0.16 | 0.17 | 0.15 |
| load_source_drop_v | 0.00396 | 0.00392 | 0.00386 | 0.00357 | 0.00354 | 0.00346 |
| vbias_pre_v | 1.258 | 0.928 | 1.609 | 1.256 | 0.926 | 1.608 |
| idd_pre_ua | 0.949 | 0.973 | 0.927 | 0.953 | 0.979 | 0.931 |
| load_source_pre_v | 0.944 | 0.857 | 1.448 | 1.590 | 1.445 | 2.180 |
| d1_pre_v to d4_pre_v | 3.300 | 3.000 | 3.600 | 3.300 | 3.000 | 3.600 |
| disabled_ok | 1 | 1 | 1 | 1 | 1 | 1 |
| t_start_s1_us | 0.270 | 0.257 | 0.277 | 0.204 | 0.193 | 0.208 |
| t_start_s2_us | 0.291 | 0.275 | 0.301 | 0.222 | 0.208 | 0.228 |
| t_start_s3_us | 0.310 | 0.291 | 0.322 | 0.237 | 0.221 | 0.245 |
| t_start_s4_us | 0.357 | 0.330 | 0.372 | 0.273 | 0.253 | 0.283 |
| t_start_us | 0.357 | 0.330 | 0.372 | 0.273 | 0.253 | 0.283 |

Every corner starts within 0.38 us of EN, against the 2 us startup row, and every stage holds the whole supply before EN rises. VBIAS before EN lies within 0.8 mV of its running mean. The extracted ring runs 20% slower than its schematic at every corner (see the layout section for the wiring), and the lowest frequency, 5.60 MHz at ff_hot, is inside the 4 to 16 MHz centre-frequency row. The smallest swing, 0.73 V at ss_cold, is 1.5 times the floor. The extracted ring draws about 8.8 uA while it runs and 0.93 to 0.97 uA while it is disabled, which is the replica's current alone.
