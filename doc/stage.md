# Delay stage

The delay stage is the source-coupled pair of Fig. 2 in the source-coupled-pair paper (A Method to Derive an Equation for the Oscillation Frequency of a Ring Oscillator, Section III). An NMOS pair steers the tail current ISS between two PMOS loads, which VBIAS holds in triode. Both rings of the channel are built from this one cell, four stages each, with the feedback lines crossed at stage 1.

## Ports

| port | direction | use |
|---|---|---|
| INP, INN | input | pair gates, driven by the previous stage's OUTP and OUTN |
| OUTP, OUTN | output | load drains |
| VBIAS | input | load gates, from the ring's replica device |
| TAIL_GATE | input | tail device gate; the tail devices of a ring's four stages form its tail mirror |
| TAIL_SOURCE | inout | tail device source, taken to VSS through the ring's enable switch |
| LOAD_SOURCE | inout | source of the N-side load M3, taken to VDD through the ring's load switches |
| VDD, VSS | supply | 3.3 V and ground; VSS ties the substrate through the p+ guard ring |

The port order of the subcircuit is `INP INN OUTP OUTN VBIAS TAIL_GATE TAIL_SOURCE LOAD_SOURCE VDD VSS`. The enable switch and the load switches sit outside the stage, in the ring. The ring joins the LOAD_SOURCE ports of its four stages and opens the load switches while EN is low, so that the N-side loads draw no current into the ring's pull-downs (Ring cell, section Enable). M4, the P-side load, has its source on VDD.

## Devices

| device | type | W/L (um) | fingers | nets (d g s b) |
|---|---|---|---|---|
| M1 | nfet_g5v0d10v5 | 4/4 | 2 | OUTN INP CS VSS |
| M2 | nfet_g5v0d10v5 | 4/4 | 2 | OUTP INN CS VSS |
| M3 | pfet_g5v0d10v5 | 1/8 | 1 | OUTN VBIAS LOAD_SOURCE VDD |
| M4 | pfet_g5v0d10v5 | 1/8 | 1 | OUTP VBIAS VDD VDD |
| M5 | nfet_g5v0d10v5 | 2/8 | 2 | CS TAIL_GATE TAIL_SOURCE VSS |

The pair keeps the plan's W = 8 um, L = 4 um, split into two fingers of 4 um so that it can be laid out as a common-centroid row. Its gate capacitance sets the frequency near the target, and its 32 um2 of gate a device keeps the pair's offset small.

The loads keep the plan's W = 1 um, L = 8 um. The replica of each ring (W = 1 um, L = 16 um at ISS/2, design review finding DR-1) has the same current density as a load at ISS/2 a side, so VBIAS tracks the tail current.

The tail device is two fingers of W = 2 um, L = 8 um (W/L = 0.5, 32 um2 of gate). Its area follows the sigma allocation of finding DR-11, which asks for units of 32 to 64 um2 on the current path. At 2 uA its overdrive is about 0.3 V, and the pair's common source sits near 1.5 V, so the tail stays saturated with room for the enable switch below it.

## Layout

The stage is built by `blocks/stage.tcl` from the leaf cells in `leaf/` with the `strand_tile` package. It is about 42 um wide and 28 um tall, and the sign-off run gives its area as 1171 um2.

| row, from the bottom | units | guard ring |
|---|---|---|
| tail, flipped so its drains face the pair | D T T D | p+ on VSS, shared with the pair |
| pair | D A B B A D (A is M1, B is M2) | p+ on VSS |
| loads | D B A D (A is M3, B is M4) | n+ in n-well on VDD |

Each device's units sit on a fixed pitch, with a dummy at each row end whose gate, source and drain are tied to the bulk. LVS drops the dummies. Horizontal metal2 tracks between the rows carry the nets, with a metal1 strap and a via from each terminal. OUTP and OUTN reach the loads on metal3 risers. The build script checks that the pair's A and B units share one centroid, and the package fails when two straps of different nets come closer than the metal1 spacing.

The output tracks are kept apart by a VSS track in the middle channel and the LOAD_SOURCE track in the load channel, and the input tracks by a VSS track, because coupling between the two outputs slows the ring twice over. OUTN still carries more wiring than OUTP (7.0 fF against 4.1 fF in the extraction), because the A units of the pair lie farther apart than the B units. Both rings use the same cell, so this asymmetry does not show in the ring mismatch.

The LOAD_SOURCE track runs to both edges of the cell, so that the abutting stages of a ring join it into one line, and its pin sits at the track's left end. The load channel carries no VDD track. Each load dummy's source and drain bar is therefore tied by a metal1 strap to the n+ ring beside it, and M4's source pad is joined to the left dummy's bar.

The loads are placed as D B A D, which is symmetric about the row centre but not common-centroid. A W = 1 um device cannot be split into parallel fingers of the same length, and the loads' mismatch moves the swing of one stage rather than ISS.

## Results

Each figure below comes from the four-stage ring bench `benches/ring4.sp` (four stages, ideal tail sources of ISS = 2 uA into TAIL_SOURCE, TAIL_GATE held at 1.5 V so that the tail device stays saturated, and a replica W = 1 um, L = 16 um fed ISS/2). The frequency is read by the shared detector in `benches/frequency.py` over 20 periods after 10, with a swing floor of 0.5 V, which is half the designed differential swing of 1 V.

| corner | extracted, MHz | schematic, MHz | schematic probe, MHz | extracted differential swing, V p-p | VBIAS, V |
|---|---|---|---|---|---|
| tt, 3.3 V, 27 C | 7.052 | 7.864 | 7.87 | 1.07 | 1.290 |
| ss_cold, 3.0 V, -40 C | 8.135 | 9.033 | 9.04 | 0.91 | 0.977 |
| ff_hot, 3.6 V, 85 C | 6.437 | 7.198 | 7.21 | 1.18 | 1.630 |

The extracted column was made with `signoff sim signoff/channel.toml ring4 --corner CORNER`, the schematic column with the same command and `--schematic`. The probe column is the plan's figure from `LREP=16 RATIO=2 ./run_ring_probe.sh 2u` (with `CORNER=ss TEMP=-40 SUPPLY=3.0` and `CORNER=ff TEMP=85 SUPPLY=3.6` for the extremes), which uses one finger of W = 8 um for each pair device and ideal sources straight into the pair.

The extracted ring runs about 10% slower than the schematic. The wiring capacitance is the cause: with every extracted capacitor set to 0.001 fF the extracted ring gave 7.837 MHz at tt. Separating the output tracks and moving the risers beside the load drains raised the extracted tt figure from 6.54 MHz to 7.05 MHz. Every corner lies inside the 4 to 16 MHz row of the specification, with the transconductor, enable switches and mirrors still to come.

With TAIL_GATE tied to VDD instead of 1.5 V the tail device sits in deep triode and adds its whole channel capacitance to the common source, and the schematic ring ran 14% slower. The bench therefore holds the tail gate at a voltage where the device works as it will in the channel.

### Time step (finding DR-8)

`make step-check` runs the bench at the normal step (0.5 ns cap, reltol = 1e-4) and the same ring at half the step with reltol = 1e-5 (`benches/ring4_fine.sp`), and fails when the two frequencies differ by more than 0.01%. At tt they gave 7.05243 and 7.05257 MHz, 0.002% apart. The test suite runs this check.

## Sign-off

`signoff run signoff/channel.toml` passes DRC (the kit's KLayout deck and Magic's full rules), LVS (5 devices and 10 ports) and RC extraction for the stage. The planted fault `tests/faults/guard_ring_spacing.patch` moves the load ring's n-well to 0.05 um from the pair's p+ ring, and the faults check confirms that DRC then fails. The specification's rows stay open until the channel is built, as listed in `signoff/pending`.
