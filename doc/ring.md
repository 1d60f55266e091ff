# Ring cell

The ring cell `ring` is one of the channel's two ring oscillators. It contains four delay stages in a loop, with the feedback lines crossed between stage 4 and stage 1, so the ring oscillates with a differential swing of about 1 V. Each stage is the delay stage cell, a source-coupled pair with PMOS loads (Delay stage, section Devices). The ring cell also holds the replica that sets the load bias, its mirror device, the enable switches, a pull-down on every stage's N output and an inverter that makes ENB.

## Circuit

TAIL_GATE drives the tail device of every stage (two units of W = 2 um, L = 8 um) and the replica's mirror device MMR (one unit). When you drive TAIL_GATE from a diode-connected unit carrying ISS/2, each stage's tail carries ISS and the replica carries ISS/2. The replica MREP is a diode-connected PMOS of half the load's W/L, so at ISS/2 it has the load's current density and VBIAS follows the tail current.

Series NMOS switches connect each stage's tail source (T1 to T4) and the replica's mirror branch (RS) to VSS, and they close when EN is high. The inverter MINP and MINN makes ENB from EN. ENB drives a pull-down on the N output of every stage. A matching NMOS on every P output has its gate at VSS and never turns on, so both outputs of a stage carry the same junction and overlap capacitance.

The subcircuit is

    .subckt ring OUTP OUTN EN TAIL_GATE VBIAS VDD VSS

The stage outputs inside the cell are S1P, S1N, S2P, S2N, S3P and S3N. Stage 4's outputs are the pins OUTP and OUTN. The layout labels them S4P and S4N as well, but the extracted netlist names those nets OUTP and OUTN, so a testbench probes stage 4 through the pins. A testbench probes the inner nets as v(xring.s1p), the tail sources as v(xring.t1) and a stage's common source as v(xring.x1.cs).

## Pins

| pin | direction | use |
|---|---|---|
| OUTP, OUTN | output | stage 4's outputs, which drive the counter's input (10 fF each in the testbench) |
| EN | input | high runs the ring. Low opens the tail and replica switches and pulls every stage's N output low |
| TAIL_GATE | input | gate of the four tail devices and of the replica's mirror device, driven from a diode-connected tail unit carrying ISS/2 |
| VBIAS | output | gate and drain of the replica, which bias the loads of every stage. It is brought out for probing |
| VDD | supply | 3.3 V (3.0 V at ss_cold, 3.6 V at ff_hot) |
| VSS | ground | ground and substrate |

## Devices

Every transistor is a 5 V device. The sizes come from the ring's schematic.

| device | type | W/L (um) | fingers | nets (d g s b) | use |
|---|---|---|---|---|---|
| x1 to x4 | stage | | | see the delay stage notes | delay stages 1 to 4 |
| MS1 to MS4 | nfet_g5v0d10v5 | 2/0.5 | 1 | Tk EN VSS VSS | enable switch in stage k's tail source |
| MSR | nfet_g5v0d10v5 | 2/0.5 | 1 | RS EN VSS VSS | enable switch in the replica's mirror branch |
| MMR | nfet_g5v0d10v5 | 2/8 | 1 | VBIAS TAIL_GATE RS VSS | replica's mirror device, one tail unit |
| MREP | pfet_g5v0d10v5 | 1/16 | 1 | VBIAS VBIAS VDD VDD | replica load |
| MPD1 to MPD4 | nfet_g5v0d10v5 | 1/0.5 | 1 | SkN ENB VSS VSS | pull-down on stage k's N output (OUTN for stage 4) |
| MBL1 to MBL4 | nfet_g5v0d10v5 | 1/0.5 | 1 | SkP VSS VSS VSS | balance device on stage k's P output (OUTP for stage 4), always off |
| MINP | pfet_g5v0d10v5 | 1/0.5 | 1 | ENB EN VDD VDD | enable inverter |
| MINN | nfet_g5v0d10v5 | 1/0.5 | 1 | ENB EN VSS VSS | enable inverter |

## Enable

While EN is low, no tail or replica current flows. The loads pull every P output high and the pull-downs hold every N output at VSS, so stages 2 to 4 sit in the state that their inputs ask for. Stage 1 receives the crossed feedback, so its P-side pair device is on and drags S1P towards the stage's floating common source. S1P therefore rests between about 1.3 and 2.7 V (see the results below), still well above S1N. When EN rises, stage 1 is the one stage whose inputs disagree with its outputs, so it flips first and the transition travels around the ring. The start does not wait for noise or for a numerical imbalance, because no stage sits at its balanced point.

Every stage is pulled low, not only stage 1, because of the second-review study of the disabled state (Review cases from the second reading of the plan, Case 2). With only stage 1's N output pulled low, stage 1 held only 0.2 to 3 uV of differential voltage while EN was low. Pulling the N output of every stage low gave a start within 0.65 us at every corner.

In the channel, the bias chain that drives TAIL_GATE keeps running while EN is low, so TAIL_GATE does not have to recharge when the ring starts. The testbench's reference keeps running in the same way. VBIAS does move: the replica carries no current while EN is low, so VBIAS rises towards VDD and falls back after EN rises.

## Switch sizing

Each switch is in series with a tail device and takes part of its drain-source voltage. The tail's headroom is its V_DS minus its saturation voltage. The switches are W = 2 um, L = 0.5 um with EN at VDD, which keeps their drop far below 1% of the headroom. The share is largest at ss_cold, where the extracted ring gives:

| figure | value |
|---|---|
| switch drop, mean of v(T1) | 2.27 mV |
| least tail V_DS, v(x1.cs) - v(T1) | 1.296 V |
| tail saturation voltage | 0.194 V |
| tail headroom | 1.102 V |
| drop as a share of the headroom | 0.21% |

These figures come from `signoff sim signoff/channel.toml ring --corner ss_cold` (figures switch_drop_v, tail_vds_min_v, tail_vdsat_v, tail_headroom_v and switch_share_pct). The saturation voltage is the model's vdsat of a copy of the tail device inside the testbench (two fingers of W = 2 um, L = 8 um). The copy's gate is fed 1 uA by its own diode-connected unit, its source is at VSS and its drain at 1.2 V. Its V_GS is therefore higher than the real tail's by the switch drop, which makes its vdsat read slightly high and the headroom slightly low. A one-off schematic run at ss_cold, from an edited deck that is not kept, also saved stage 1's own tail device. It read 0.1923 V, against 0.1942 V for the copy at the same gate voltage.

## Layout

The ring is built by `blocks/ring.tcl` from the signed-off stage and the leaf cells, with the `strand_tile` package. `make layouts` writes `build/mag/ring.mag` and `build/gds/ring.gds`. The cell is 212.2 um wide and 40.1 um tall, and the sign-off run gives its area as 8564 um2.

| region | contents |
|---|---|
| stage row | stages 1 to 4 from left to right, their bounding boxes abutting, so the n-wells of the loads merge |
| side column, left of stage 1 | an n+ ring with the replica MREP between two load dummies and the inverter's MINP, and below it a p+ ring with MMR between two tail dummies, MSR and MINN |
| strip below the stages | one p+ ring with MSk, MBLk and MPDk placed under stage k |

The side column's rows sit at the heights of the stages' rows. Its PMOS row has the bias channel at the height of the stages' VBIAS track, and its NMOS row has its gate channel at the height of the stages' TAIL_GATE track. VBIAS and TAIL_GATE are therefore straight metal2 lines from the replica and MMR through all four stages. MMR is the same leaf cell as a tail unit and sits in the same row height as the tails of stage 1. Three metal3 risers on the right of the side column carry VBIAS, EN and ENB between its two rings and down to the strip.

Each device in the strip has its drain 1 um left of a metal3 drop from its stage: the tail source (from the TAIL_SOURCE track), the P output and the N output (continuing the stage's output risers downwards). MBLk and MPDk have the same size and the same drop length, so both outputs of a stage see the same added capacitance.

The links between neighbouring stages are metal4 wires in the 2 um gap between each stage's p+ and n+ rings. The N and P wires of one link lie side by side. The crossed feedback from stage 4 to stage 1 runs 130 to 140 um on metal4 above the load rows, away from the links, and stage 4's risers are extended up to it. Metal1 bridges join neighbouring guard rings. Between neighbouring p+ rings the gap is also filled with p+ diffusion, because Magic grows the thick-oxide marker (HVI) 0.185 um from each cell's diffusion and the two markers would otherwise leave a gap under the 0.7 um that rule hvi.2a allows.

The wiring capacitance of each stage output, summed from the extracted netlist (`signoff extract signoff/channel.toml ring`, which writes `build/extracted/ring.spice`), is given below against the stage alone, where an output and the next stage's input carry 9.8 fF (P side) and 11.8 fF (N side).

| node | capacitance (fF) | largest parts |
|---|---|---|
| S1P to S3P | 16.4 to 16.5 | 8.2 to VSS, 2.4 to the same stage's N output |
| S1N to S3N | 17.6 | 9.9 to VSS, 2.4 to the P output, 1.9 to the stage's common source |
| OUTP | 25.6 | 10.0 to VSS, 6.2 to OUTN, 3.9 to VDD |
| OUTN | 29.9 | 10.9 to VSS, 6.2 to OUTP, 5.2 to VDD |

No node couples more than 1.4 fF to an output of another stage. The added wiring is why the extracted ring runs at 6.0 MHz at tt, against 7.05 MHz for four extracted stages with ideal tails in the four-stage ring bench (Delay stage, section Results).

The extraction splits the ring's VSS net into about 7800 resistors, mostly along the guard rings, which carry a contact every 1 um. With the KLU solver, which the configuration sets in [spice], one corner of the ring bench takes about 35 s. One-off timing runs of a 2 us transient of the extracted ring at tt (decks not kept) spent 3.9 times as long in analysis with ngspice's default solver, and 5.3 times less with every VSS piece merged into one node. The channel will hold two rings, so its benches will need this in their budget.

## Testbench

The testbench `benches/ring.sp` runs the cell as the channel will. Its figures are printed by `benches/ring_bench.py`, and you run it at one corner with

    signoff sim signoff/channel.toml ring --corner tt

which simulates the extracted ring, or with `--schematic` added for the schematic.

An ideal 1 uA source feeds a diode-connected tail unit (W = 2 um, L = 8 um, one finger) that drives TAIL_GATE, so each stage's tail carries about 2 uA and the replica about 1 uA. The ring has its own supply source, and the reference current and the saturation copy have another. The figure idd_ua is therefore the ring's current alone and leaves out the bias reference. This differs from the specification's supply row, which includes it. OUTP and OUTN are loaded with 10 fF each. The transient starts from the operating point with EN low. EN rises at 0.5 us with a 1 ns edge, and the run continues for 4.5 us after that. The step is capped at 0.5 ns.

The post script reads one wrdata file, `ring.txt`, and prints these figures.

| figure | meaning |
|---|---|
| f_mhz, swing_v | frequency and mean differential peak-to-peak swing of OUTP - OUTN, from the shared detector with a floor of 0.5 V (half the designed 1 V), over 7 measured periods after 3 settling periods |
| vbias_v | mean of VBIAS over the 7 measured periods |
| idd_ua | mean current of the ring's supply over the 7 measured periods |
| iss_ua | idd_ua divided by 4.5, the tail current of one stage when each tail carries ISS and the replica ISS/2 |
| vsw_v | mean single-ended peak-to-peak swing of S1P to S3N over the 7 measured periods, for the sizing script (Ring sizing and the frequency equations, section The ring bench) |
| switch_drop_v, tail_vds_min_v, tail_vdsat_v, tail_headroom_v, switch_share_pct | stage 1's switch drop and tail headroom over the 7 measured periods, as in the switch sizing above. The share reads at most 100%, which is also what a tail without headroom reads |
| d1_pre_v to d4_pre_v | v(SkP) - v(SkN) of each stage at the last sample before EN leaves its low level |
| disabled_ok | 1 when every d_pre is at least the 0.5 V floor, otherwise 0 |
| t_start_s1_us to t_start_s4_us | time from EN crossing half its step to the stage's first qualified crossing |
| t_start_us | the largest of the four start times |
| after_en_us | simulated time after EN |

A qualified crossing is a rise of the stage's differential voltage above +0.25 V after it has been below -0.25 V, timed at the zero crossing just before the rise. It comes from the shared detector's qualified_crossings. A stage that never crosses reads the simulated time after EN, and never less than 4 us. A ring without enough qualified crossings reads f_mhz = 0 and swing_v = 0, and its means are then taken over the last 1 us of the run. A missing or garbled `ring.txt`, or one in which EN never rises, stops the script with an error and a non-zero exit.

The counts of 3 settling and 7 measured periods are those that the plan gives the centre and tuning benches (Design review of the channel plan, finding DR-16). The slowest corner is ff_hot, where the extracted ring makes 22 qualified crossings on OUTP - OUTN in the run and the count needs 11, which end 2.5 us after EN. A ring at 4 MHz, the bottom of the centre-frequency row, would end its count about 3.1 us after EN and would still fit. On the same ff_hot run, 3 and 7 periods read 5.49133 MHz and 5 and 10 periods read 5.49107 MHz, 0.005% apart. These come from `python3 benches/frequency.py build/signoff/channel.sim.ring/spec/ring/ff_hot/ring.txt --floor 0.5 --pcol 7 --ncol 8` with `--settle 3 --periods 7`, `--settle 5 --periods 10` and `--settle 3 --periods 30` (which reports the 22 crossings found), after the extracted run at ff_hot.

`tests/test_ring_bench.py` runs the post script on waveforms that the test makes itself, and then runs the extracted ring at the three corners. It requires that the ring oscillates, that every d_pre is at least 0.5 V, that t_start_us is at most 2 us (the specification's startup row) and that at least 4 us are simulated after EN.

## Results

The extracted columns come from `signoff sim signoff/channel.toml ring --corner CORNER`, run by `tests/test_ring_bench.py`. The schematic columns come from the same command with `--schematic`, run before the bench printed iss_ua and vsw_v, so those two rows have no schematic figures. All six runs use the project's [spice] options (reltol = 1e-4, rshunt = 1e12, the KLU solver).

| figure | tt, extracted | ss_cold, extracted | ff_hot, extracted | tt, schematic | ss_cold, schematic | ff_hot, schematic |
|---|---|---|---|---|---|---|
| f_mhz | 6.015 | 6.937 | 5.491 | 7.551 | 8.654 | 6.924 |
| swing_v | 0.933 | 0.796 | 1.035 | 1.018 | 0.863 | 1.132 |
| vbias_v | 1.296 | 0.985 | 1.634 | 1.294 | 0.983 | 1.632 |
| idd_ua | 8.83 | 8.78 | 8.87 | 8.89 | 8.85 | 8.92 |
| iss_ua | 1.962 | 1.950 | 1.972 | not run | not run | not run |
| vsw_v | 0.586 | 0.507 | 0.642 | not run | not run | not run |
| d1_pre_v | 2.74 | 2.23 | 1.85 | 1.54 | 1.26 | 1.26 |
| d2_pre_v | 3.28 | 2.98 | 2.94 | 3.12 | 2.66 | 2.25 |
| d3_pre_v | 3.28 | 2.98 | 2.94 | 3.12 | 2.66 | 2.25 |
| d4_pre_v | 3.28 | 2.98 | 2.94 | 3.12 | 2.66 | 2.25 |
| t_start_s1_us | 0.532 | 0.499 | 0.506 | 0.385 | 0.365 | 0.379 |
| t_start_s2_us | 0.551 | 0.517 | 0.530 | 0.405 | 0.383 | 0.403 |
| t_start_s3_us | 0.573 | 0.549 | 0.576 | 0.439 | 0.416 | 0.442 |
| t_start_s4_us | 0.607 | 0.569 | 0.614 | 0.460 | 0.433 | 0.488 |
| t_start_us | 0.607 | 0.569 | 0.614 | 0.460 | 0.433 | 0.488 |

Every corner starts within 0.62 us of EN, against the 2 us startup row, and every stage holds at least 1.2 V before EN rises. The extracted ring runs 20% slower than its schematic at tt (see the layout section for the wiring), and the lowest frequency, 5.5 MHz at ff_hot, is inside the 4 to 16 MHz centre-frequency row. The smallest swing, 0.80 V at ss_cold, is 1.59 times the floor. The ring draws about 8.8 uA, which is four tails of about 2 uA and the replica's 1 uA.
