# Channel

The channel cell `channel` turns a differential electrode voltage into the difference of two ring frequencies. A degenerated transconductor splits its bias current into two output currents, I0 + Gm·vin and I0 - Gm·vin. Each drives an NMOS output diode, and each diode is the reference of one ring's tail mirror and of its replica's mirror device. Ring A therefore speeds up and ring B slows down when INP rises above INN, and the counter behind the rings counts fA - fB. A bias mirror takes the 1 uA reference current and sets the transconductor's tail sources. The transconductor and the bias mirror run whenever the supply is up, and EN starts and stops only the rings.

## Pins

| pin | direction | layer and place | use |
|---|---|---|---|
| VDD | supply | metal3, on the supply riser between the column and the rings | 3.3 V (3.0 V at ss_cold, 3.6 V at ff_hot) |
| VSS | ground | metal1, lower left corner of ring B's p+ ring | the only ground, which taps the substrate |
| INP, INN | input | metal2, left edge | electrode input, common mode VDD/2, differential range ±20 mV |
| IREF | input | metal3, top edge of the bias mirror | 1 uA sunk by the bias mirror, sourced from VDD in the testbenches |
| EN | input | metal3, top of the EN riser between the column and the rings | high runs both rings |
| OUTA_P, OUTA_N | output | metal3, on stage 4's output drops of ring A | ring A's last stage, loaded by 10 fF each in the testbenches |
| OUTB_P, OUTB_N | output | metal3, on stage 4's output drops of ring B | ring B's last stage |

The subcircuit is

    .subckt channel VDD VSS INP INN IREF EN OUTA_P OUTA_N OUTB_P OUTB_N

Every stage output of both rings is also named in the top cell (RA_S1P, RA_S1N, ..., RB_S4N), so a testbench can probe v(xdut.ra_s1p) on the extracted channel and on a copy with a planted layout fault. RA_S4P and RA_S4N are the nets of OUTA_P and OUTA_N, and the extraction names them by the pins.

## Blocks

| block | cell | contents | size (um) | area (um2) |
|---|---|---|---|---|
| transconductor | `gm` | PMOS input pair, split PMOS tails, degeneration resistor, two NMOS output diodes | 87.6 x 60.3 | 5312 |
| bias mirror | `bias` | IREF diode, its 1:1 NMOS mirror, the PMOS diode of the transconductor's tails | 58.5 x 19.4 | 1147 |
| ring A, ring B | `ring` | four delay stages, replica and its mirror device, enable switches and pull-downs (Ring cell) | 215.0 x 38.5 | 8341 |
| channel | `channel` | the blocks above, each ring in a grounded p+ ring | 312.4 x 90.2 | 28361 |

The areas are the cell figures of `signoff run signoff/channel.toml`.

### Transconductor

| device | type | fingers (W/L um) | structure | nets (d g s) |
|---|---|---|---|---|
| MTA1, MTA2 | pfet_g5v0d10v5 | 2 + 2 of 16/8 | two series levels of two fingers, W/L 2, 512 um2 | SA PBIAS VDD |
| MTB1, MTB2 | pfet_g5v0d10v5 | 2 + 2 of 16/8 | as MTA | SB PBIAS VDD |
| MINA | pfet_g5v0d10v5 | 4 of 16/4 | W/L 16, 256 um2 | TG_A INN SA |
| MINB | pfet_g5v0d10v5 | 4 of 16/4 | as MINA | TG_B INP SB |
| R1 to R7 | res_high_po_0p69 | 7 units of l = 51.965 | 175 kOhm at tt, a dummy unit at each end | SA to SB |
| MDA1 to MDA4 | nfet_g5v0d10v5 | 4 of 8/8 | four series levels, W/L 0.25, 256 um2 | TG_A TG_A VSS |
| MDB1 to MDB4 | nfet_g5v0d10v5 | 4 of 8/8 | as MDA | TG_B TG_B VSS |

Every PMOS bulk is VDD and every NMOS bulk VSS. The resistor sits between the two sources, so no DC current flows through it. The INN side feeds ring A, so ring A's current rises with vin = v(INP) - v(INN).

Each output diode finger is W = 8 um, L = 8 um, which is four tail units of the stage (W = 2 um, L = 8 um) merged in width. Four such fingers in series give the W/L of one tail unit with 16 times its gate area, and each ring's replica mirror device in the ring cell is the same four-level stack. The diode and the replica mirror device therefore match in structure, and the mirror ratio from the diode is one unit to the replica branch and two units to each stage's tail.

### Bias mirror

| device | type | fingers (W/L um) | nets (d g s) |
|---|---|---|---|
| MNR | nfet_g5v0d10v5 | 2 of 2/8 | IREF IREF VSS |
| MNM | nfet_g5v0d10v5 | 2 of 2/8 | PBIAS IREF VSS |
| MPD | pfet_g5v0d10v5 | 4 of 4/8 | PBIAS PBIAS VDD |

MNR and MNM share one common-centroid row in ABBA order with a dummy at each end. MPD is one row of four units with a dummy at each end.

Note that the transconductor's tails carry less than the PMOS diode's 1 uA. Each tail is a two-level stack whose upper level sits about 0.4 V below VDD with its bulk at VDD, so body effect raises its threshold, while the diode is a single level. The operating point of the schematic gives I0 = 0.80, 0.76 and 0.83 uA at tt, ss_cold and ff_hot (`signoff sim signoff/channel.toml depth --corner C --schematic`, figure i0_ua). The whole channel current scales with it, so the supply current is lower than the tally of the architecture, and the centre frequency follows.

## Sizing

### Modulation depth

The depth of each output current is Gm·X/I0 over the input range X = ±20 mV, whatever the mirror ratio. The resistor sets it. The depth bench sweeps the differential input over the range on the schematic and reads both output diode currents:

| corner | I0 (uA) | depth of ring A's current | depth of ring B's current |
|---|---|---|---|
| tt | 0.800 | ±7.00% | ±7.00% |
| ss_cold | 0.759 | ±7.20% | ±7.20% |
| ff_hot | 0.830 | ±7.02% | ±7.02% |

These come from `signoff sim signoff/channel.toml depth --corner C --schematic`. The depth is largest at ss_cold, not at ff_hot, because I0 falls more there than the resistor rises. A schematic sketch in the design review put a ring's own curvature at 0.54% of the tuning span at ±6% depth and 0.65 to 0.74% at ±8 to 9%, so ±7.2% keeps each ring near the 0.7% allowance. The tuning bench of the next release measures it.

A hand calculation at tt holds the depth to within 14%. The operating point gives gm = 15.15 uS for MINA at I0 = 0.800 uA, so 2/gm = 132 kOhm. With R = 175 kOhm, Gm = 1/(175 + 132) kOhm = 3.26 uS, and the depth at 20 mV is 3.26 uS x 20 mV / 0.800 uA = 8.1%, against 7.0% simulated.

### Headroom

The tails have the least headroom at ss_cold (3.0 V, -40 C), where the input pair's source sits 1.25 V above the 1.5 V common mode. The headroom bench sweeps the input common mode with 20 mV between the inputs and reads V_SD - V_Dsat of the upper tail level and of the pair devices:

| corner | tail margin at VDD/2 (V) | pair margin at VDD/2 (V) | common mode with every device saturated (V) |
|---|---|---|---|
| tt | 0.329 | 1.669 | 0 to 2.08 |
| ss_cold | 0.119 | 1.564 | 0 to 1.65 |
| ff_hot | 0.536 | 1.782 | 0 to 2.49 |

These come from `signoff sim signoff/channel.toml headroom --corner C --schematic`. A separate operating-point deck from the sizing sketch, whose tails and pair had the same W/L and gate area drawn as W = 4 um fingers, gave the upper tail level 0.215 V of V_SD against 0.096 V of V_Dsat at ss_cold with both inputs at 1.5 V, a margin of 0.119 V, as the bench does. That deck is not kept. The common mode of VDD/2 lies inside the saturated range at every corner, with 0.15 V to spare at ss_cold. Keep the electrodes' common mode at or below VDD/2.

### Mismatch

The sigma allocation of the current path is in the sizing notes (Sizing, section Sigma allocation of the current path). On the schematic at ss_cold, 40 seeds gave 0.874% sigma of (fA - fB)/f against the 1% aim.

## Layout

![Layout of the channel](channel.png)

The picture is made from the GDS by `make picture`, which runs `doc/picture.py` with KLayout.

| region | contents |
|---|---|
| left column | the transconductor, mirrored so that its outputs face the rings, with the bias mirror above it, mirrored so that its PBIAS meets the transconductor's PBIAS on one metal3 line |
| lane | metal3 risers for VDD, EN, TG_A, TG_B and the bias mirror's VSS |
| right | ring B below ring A, both in the same orientation, each in a closed p+ ring on VSS. Ring A's lower side is ring B's upper side, so one grounded ring separates the rings |

Both rings are the same cell in the same orientation, so their wiring is identical. Ring A sits 5 um higher in its p+ ring than ring B does in its own. Without that gap, Magic's extraction coupled the gates of ring A's replica mirror device (TG_A) to ring B's replica (VBIAS_B) across the shared ring, 50 aF in all. With it, no piece of one ring lies within the extraction's 8 um coupling reach of the other. The tail gates leave the transconductor on separate channels and run up the lane on separate risers, ordered so that neither jog crosses the other riser.

## Coupling between the rings

Capacitance between the two rings can lock them together near zero input (Review cases from the second reading of the plan, Case 1). `tests/test_channel_coupling.py` extracts the channel with `signoff extract`, and `benches/coupling.py` sums every capacitance between a ring A net (RA_*, OUTA_*, the ring instance's inner nets, VBIAS_A and TG_A) and a ring B net. The test fails above 2.5 aF. The extracted channel holds no capacitor between the two groups, so the sum is 0 aF. Note that Magic extracts coupling only within 8 um, and coupling through the substrate and the supplies does not appear in the netlist, so the figure does not bound those paths.

## Results

Every figure below comes from `signoff run signoff/channel.toml` on the extracted channel (RC extraction), in the CI run of commit a46f3cd on a clean clone.

| row | limit | tt | ss_cold | ff_hot | worst | margin |
|---|---|---|---|---|---|---|
| supply_current, idd_ua | at most 25 uA | 18.55 | 17.31 | 19.57 | 19.57 uA at ff_hot | 5.43 uA |
| centre_frequency, f0_mhz of ring A and ring B | 4 to 16 MHz | 5.754, 5.753 | 6.570, 6.569 | 5.342, 5.340 | 5.340 MHz at ff_hot | 1.340 MHz above 4 MHz |
| ring_mismatch, 3 sigma of 40 samples | at most 4% | 1.76 (sigma 0.582) | 1.99 (sigma 0.656) | 1.66 (sigma 0.546) | 1.99% at ss_cold | 2.01% |
| area, channel.area_um2 | at most 30000 um2 | 28361 | | | 28361 um2 | 1639 um2 |
| tuning_linearity | at most 1% | not measured | | | | listed in `signoff/pending` |
| startup | at most 2 us | not measured | | | | listed in `signoff/pending` |
| model_agreement | at most 1% | not built | | | | listed in `signoff/pending` |

The mismatch column gives the mean plus three times the sample sigma of (fA - fB)/mean over seeds 1 to 40, and the mean was 0.017 to 0.018% at every corner. Over those samples each ring ran between 5.572 and 5.919 MHz at tt, 6.325 and 6.796 MHz at ss_cold and 5.191 and 5.475 MHz at ff_hot. The supply current changes by less than 0.2% between the three input plateaus. The nominal channel reads 0.029 to 0.037% of mismatch with the bench's short count, which is the two rings settling slightly apart after EN (Measurement window below).

The extracted sigma at ss_cold is 0.656%, lower than the 0.874% of the schematic study in the sizing notes. The two differ in how the draws reach the devices (the study gives each group of parallel units its sigma through mult, the extracted netlist draws every finger on its own) and in the operating point, because the extracted ring runs slower. This release did not separate the two causes. Note that a sigma from 40 samples carries about 11% error. The extracted channel runs about 29% slower than its schematic at tt (5.75 MHz against 8.05 MHz from `signoff sim signoff/channel.toml centre --corner tt --schematic` with the earlier count of 3 and 5 periods).

## Benches

| bench | deck and script | what it runs |
|---|---|---|
| supply | `benches/supply.sp`, `benches/supply.py` | EN rising at 0.1 us, then -20, 0 and +20 mV plateaus, 5.6 us in all. On each plateau, after 2 qualified periods of ring A, the VDD current is averaged over the next 3. idd_ua is the largest of the three, and IREF is drawn from VDD |
| centre | `benches/centre.sp`, `benches/centre.py` | zero input, EN rising at 0.1 us, 1.7 us in all. Each ring is read by the shared detector (floor 0.5 V) over 3 periods after 2, and ring_mismatch_pct is 100·(fA - fB)/mean(fA, fB). A ring without qualified oscillation reads 0, and the mismatch then reads 200 |
| centre_long | `benches/centre_long.sp` | the centre bench run for 5.4 us and read over 8 periods after 15, as the reference for the count test |
| centre_fine | `benches/centre_fine.sp` | the centre bench at half the step and reltol = 1e-5, for the step check |
| depth | `benches/depth.sp`, `benches/depth.py` | DC sweep of the input, both output diode currents (schematic only, because it reads device currents) |
| headroom | `benches/headroom.sp`, `benches/headroom.py` | DC sweep of the input common mode, saturation margins of the tails and the pair (schematic only) |

### Measurement window

The centre bench reads 2 settling and 3 measured periods, which fit 1.7 us at every corner with one qualified crossing to spare at tt and ff_hot. Each centre run of the extracted channel costs about 30 s of one core in CI, and the mismatch row asks for 120 of them, so the count was cut from the 3 settling and 7 measured periods of the plan until the CI run fitted its budget. The sample count was not cut.

The ring starts about 0.37 us after EN rises. VBIAS and the tail gates then take about 2 us to settle, because the replica and the mirror stacks that the mismatch budget asked for carry large gate areas, so a short count reads high. At ff_hot the bench's count read 5.3418 MHz for ring A against 5.3032 MHz over 8 periods after 15 of a 5.4 us run, 0.73% apart against the 0.05% that the count test asks. The error is common to both rings, which settle alike, and the nominal channel's mismatch moved from -0.012% in the long run to +0.037% with the short count. The count test is therefore a listed miss (strand:misses:centre_count_long_run in `signoff/pending`). In the same long run, 3 and 5 periods read 0.43% high, 8 and 5 read 0.063% and 10 and 5 read 0.026%, which ends 3.3 us after the start against 1.4 us for the bench's count.

The step check of the design review (DR-8) runs at this count. At tt, ring A read 5.75450 MHz at the bench's step and 5.75455 MHz at half the step with reltol = 1e-5, 0.0009% apart against 0.01%.

Both checks run in `tests/test_centre_count.py`, and the figures above come from its runs (`signoff sim signoff/channel.toml centre --corner ff_hot` and the same for centre_long, centre at tt and centre_fine at tt).

## Planted faults

Each fault is a patch in `tests/faults/` that the faults check of `signoff run signoff/channel.toml` applies to a copy of the project, which it then rebuilds with `make layouts`.

| fault | patch | must fail | result |
|---|---|---|---|
| doubled_tail_mirror_supply | `doubled_tail_mirror.patch`: four tail fingers in the stage instead of two | spec:supply_current | caught: 28.19 to 32.78 uA, 32.78 uA at ff_hot |
| doubled_tail_mirror_centre | the same patch | spec:centre_frequency | caught: both rings read 0 MHz at every corner |
| doubled_tail_mirror_lvs | the same patch | lvs | caught: every stage's XM5 is W = 4 um in the schematic and W = 8 um in the layout |
| guard_ring_spacing | `guard_ring_spacing.patch`: the rings' p+ rings 0.2 um from the ring cells instead of 1.5 um | drc | caught: the p+ rings break the tap spacing rules (difftap.3 in KLayout's deck, and the spacing rules in Magic's) |

Under the doubled tail the rings stop, unlike the reviewer's sketch of the design review (DR-14), where they ran on at 4.4 to 7 MHz. Here each replica is still fed by its own mirror device at one unit, so the loads are biased for the original tail current, and twice that current pulls the outputs down until the stages no longer switch.
