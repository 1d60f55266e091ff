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
| transconductor | `gm` | PMOS input pair, split PMOS tails and their bias diode, degeneration resistor, two NMOS output diodes | 92.6 x 60.3 | 5615 |
| bias mirror | `bias` | IREF diode and its 5:2 NMOS mirror in one row | 86.8 x 7.8 | 720 |
| ring A, ring B | `ring` | four delay stages, replica and its mirror device, enable switches and pull-downs (Ring cell) | 215.0 x 38.5 | 8341 |
| channel | `channel` | the blocks above, each ring in a grounded p+ ring | 317.4 x 90.2 | 28814 |

The areas are the cell figures of `signoff run signoff/channel.toml --only drc,lvs,pex -j 2`, taken from the GDS, whose thick-oxide marker reaches a little past the cell boxes that the sizes give.

### Transconductor

| device | type | fingers (W/L um) | structure | nets (d g s) |
|---|---|---|---|---|
| MTA1, MTA2 | pfet_g5v0d10v5 | 2 + 2 of 16/8 | two series levels of two fingers, W/L 2, 512 um2 | SA PBIAS VDD |
| MTB1, MTB2 | pfet_g5v0d10v5 | 2 + 2 of 16/8 | as MTA | SB PBIAS VDD |
| MPD1, MPD2 | pfet_g5v0d10v5 | 1 + 1 of 16/8 | the tails' diode, two series levels of one finger, W/L 1, 256 um2 | PBIAS PBIAS VDD |
| MINA | pfet_g5v0d10v5 | 4 of 16/4 | W/L 16, 256 um2 | TG_A INN SA |
| MINB | pfet_g5v0d10v5 | 4 of 16/4 | as MINA | TG_B INP SB |
| R1 to R7 | res_high_po_0p69 | 7 units of l = 51.965 | 175 kOhm at tt, a dummy unit at each end | SA to SB |
| MDA1 to MDA4 | nfet_g5v0d10v5 | 4 of 8/8 | four series levels, W/L 0.25, 256 um2 | TG_A TG_A VSS |
| MDB1 to MDB4 | nfet_g5v0d10v5 | 4 of 8/8 | as MDA | TG_B TG_B VSS |

Every PMOS bulk is VDD and every NMOS bulk VSS. The resistor sits between the two sources, so no DC current flows through it. The INN side feeds ring A, so ring A's current rises with vin = v(INP) - v(INN).

MPD is one unit of the tails' own stacking, and each tail holds two such units, so the diode sets each tail's current at twice its own by unit count. MPD1 stands at the centre of the lower PMOS row and MPD2 on it at the centre of the upper row, between the two middle units of the pair, so the diode shares the common centroid of the tails and the pair. The layout build prints the centroid of every matched group and stops when the two sides differ by more than one database unit. For the tails, the diode against either tail and the pair, it prints x = 40.000 um and y = 40.680 um (`make`, log `build/mag/gm.log`).

Each output diode finger is W = 8 um, L = 8 um, which is four tail units of the stage (W = 2 um, L = 8 um) merged in width. Four such fingers in series give the W/L of one tail unit with 16 times its gate area, and each ring's replica mirror device in the ring cell is the same four-level stack. The diode and the replica mirror device therefore match in structure, and the mirror ratio from the diode is one unit to the replica branch and two units to each stage's tail.

### Bias mirror

| device | type | fingers (W/L um) | nets (d g s) |
|---|---|---|---|
| MNR | nfet_g5v0d10v5 | 5 of 2/8 | IREF IREF VSS |
| MNM | nfet_g5v0d10v5 | 2 of 2/8 | PBIAS IREF VSS |

MNR and MNM share one row in the order D A A B A B A A D, where A is a unit of MNR, B a unit of MNM and D a dummy, so both centroids lie at the row's centre. MNM sinks two fifths of IREF from PBIAS, the node of the transconductor's diode MPD, and each tail holds two diode units, so the design's I0 is IREF x 2/5 x 2 = 0.8 uA. The bias mirror holds no PMOS device and has no VDD port.

The operating point of the schematic with both inputs at VDD/2 gives the following I0 (`signoff sim signoff/channel.toml depth --corner C --schematic --out build/signoff/depth.C`, figure i0_ua).

| corner | I0 (uA) | against 0.8 uA |
|---|---|---|
| tt | 0.798 | -0.2% |
| ss_cold | 0.784 | -2.0% |
| ff_hot | 0.808 | +1.0% |

Every corner is within the 3% that the fix of the design review asks (Design review of the channel plan, DR-21). MNM's drain sits higher than MNR's, so MNM carries about 1% more than two fifths of IREF, and each tail's V_SD is smaller than the diode's, so the tails carry a little less than twice the diode. With the inputs at VDD/2 - 0.3 V the same operating point gives 0.802, 0.790 and 0.811 uA.

Every ratio of the bias chain is a unit count of one finger in one stacking. The previous bias mirror held its PMOS diode as four W = 4 um, L = 8 um fingers in parallel, and the tails, of W = 16 um fingers with the same W/L, carried 0.76 to 0.83 uA instead of the diode's 1 uA. The two widths fall in different model bins, and that accounts for the difference. Body effect does not, because the stack's middle node sits only 37 to 49 mV below VDD.

## Sizing

### Modulation depth

The depth of each output current is Gm·X/I0 over the input range X = ±20 mV, whatever the mirror ratio. The resistor sets it. The depth bench sweeps the differential input over the range on the schematic and reads both output diode currents:

| corner | I0 (uA) | depth of ring A's current | depth of ring B's current |
|---|---|---|---|
| tt | 0.800 | ±7.00% | ±7.00% |
| ss_cold | 0.759 | ±7.20% | ±7.20% |
| ff_hot | 0.830 | ±7.02% | ±7.02% |

These come from `signoff sim signoff/channel.toml depth --corner C --schematic`. The depth is largest at ss_cold, not at ff_hot, because I0 falls more there than the resistor rises. A schematic sketch in the design review put a ring's own curvature at 0.54% of the tuning span at ±6% depth and 0.65 to 0.74% at ±8 to 9%, so ±7.2% keeps each ring near the 0.7% allowance. The tuning bench measures it on the extracted channel (Tuning below).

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
| left column | the transconductor, mirrored so that its outputs face the rings, with the bias mirror's row centred above it, mirrored so that its PBIAS meets the transconductor's PBIAS on one metal3 line |
| lane | metal3 risers for VDD, EN, TG_A, TG_B and the bias mirror's VSS |
| right | ring B below ring A, both in the same orientation, each in a closed p+ ring on VSS. Ring A's lower side is ring B's upper side, so one grounded ring separates the rings |

Both rings are the same cell in the same orientation, so their wiring is identical. Ring A sits 5 um higher in its p+ ring than ring B does in its own. Without that gap, Magic's extraction coupled the gates of ring A's replica mirror device (TG_A) to ring B's replica (VBIAS_B) across the shared ring, 50 aF in all. With it, no piece of one ring lies within the extraction's 8 um coupling reach of the other. The tail gates leave the transconductor on separate channels and run up the lane on separate risers, ordered so that neither jog crosses the other riser.

The transconductor sets the width of the left column, and the rings set the channel's height. Its PMOS rows hold 11 units (79.4 um) with the diode, and its NMOS ring reaches 1.71 um past the PMOS ring, because the resistor's ring shares the NMOS ring's side and must stay 1.3 um from the PMOS ring (hvi.2a). The transconductor is therefore 5.0 um wider than before the diode moved into it, and the channel about 450 um2 larger, 28814 um2 against the 30000 um2 row. The bias mirror's single row (86.8 x 7.8 um) fits within the column's width, and the column leaves about 20 um of the rings' height unused above it. The mirror's PBIAS riser lies a quarter of a unit pitch right of the row's centre and its IREF riser as far left, where both miss every strap of the row.

## Coupling between the rings

Capacitance between the two rings can lock them together near zero input (Review cases from the second reading of the plan, Case 1). `tests/test_channel_coupling.py` extracts the channel with `signoff extract`, and `benches/coupling.py` sums every capacitance between a ring A net (RA_*, OUTA_*, the ring instance's inner nets, VBIAS_A and TG_A) and a ring B net. The test fails above 2.5 aF. The extracted channel holds no capacitor between the two groups, so the sum is 0 aF. Note that Magic extracts coupling only within 8 um, and coupling through the substrate and the supplies does not appear in the netlist, so the figure does not bound those paths.

## Locking near balance

Two rings that pull on each other lock where their frequencies meet, and inside the lock range fA - fB no longer follows the input (Review cases from the second reading of the plan, Case 1). The extracted channel holds no capacitance between the rings (Coupling between the rings, above), so a pull could only come through the shared supply and bias wiring or through other paths that the extraction holds. This study runs the extracted channel near its balance point for 80 us, long enough to see a pull at the strength that the review study found for 0.1 fF, and checks that fA - fB still follows the input.

### Running the study

Run it from the project's root with

    JOBS=3 studies/near_balance/run.sh

The script writes one deck for each run from `studies/near_balance/balance.sp` into `build/near_balance/decks/`. It runs each deck with `signoff sim studies/near_balance/balance.toml BENCH --corner tt --samples 0 -j 1 --out build/signoff/balance.NAME`, so the extracted channel, the models and the [spice] options come from the project. Each run is read by `studies/near_balance/analyse.py` as the bench's post script, and its waveform is deleted afterwards. JOBS sets how many runs go at a time (2 when it is not set). With three at a time the whole study took about 52 minutes on this machine, and each 80 us run took 15 to 16 minutes of one core. The script stops with an error when a run fails or a figure is missing.

The deck is the centre bench with the differential input held at vin0 + dv (inp = VDD/2 + vin/2, inn = VDD/2 - vin/2). All runs are at tt with nominal devices and no mismatch samples.

1. Three 12 us runs at -500, 0 and +500 uV are read over 4 to 12 us. A line through their fA - fB gives the slope and the balance point vin0.
2. Nine 80 us runs hold the input at vin0 - 200, vin0 and vin0 + 200 uV, each at three relative phases of the rings. One EN starts both rings in phase, so a 5 ns current pulse into outb_p (the kick) moves ring B to the other two phases.
3. The shared detector finds the qualified rising crossings of each ring from 10 us to the end of the run. fA and fB are the mean frequencies over that window. The lag of ring B behind ring A (A's phase minus B's, in cycles) is read at each of B's crossings by interpolating A's crossing count, and it is unwrapped by that count. A free-running pair gives a lag that grows linearly at the rate fA - fB, while a pulled pair gives a lag whose growth slows or stops. The script therefore fits the slope of the lag over the whole window and over each half.

The kick's shift is the change of lag between 1 to 2 us and 2.5 to 3.5 us, after the drift at fA - fB is removed. A negative shift means that ring B was advanced. The kicks were chosen with 4 us runs of the `kick` bench of the same configuration at vin0 = 34.4 uV. At 2 us, kicks of 5, 20 and 50 uA gave shifts of -0.04, -0.28 and -0.29 cycles, and kicks of -20, -50 and -100 uA gave +0.23, +0.14 and +0.28 cycles, so no amplitude at that time reaches half a period. A 50 uA kick at 2.168 us gave -0.49 cycles. The response is steep there (+0.44 cycles at 2.167 us and -0.44 at 2.169 us), so the measured shift of the half-period runs varies with dv.

### Results

The figures below come from the run of `JOBS=3 studies/near_balance/run.sh` for this release. After it, `analyse.py` took its file reading, its printing and its straight-line fit from `benches/channel_post.py` and `benches/tuning.py`. The arithmetic is the same, but the figures are now printed to 6 significant digits (9 for those in MHz) instead of 10, so a rerun prints the step 1 differences to 0.1 Hz. Its tests were rerun, the study was not.

Step 1 gave the following differences.

| vin (uV) | fA - fB (Hz) |
|---|---|
| -500 | -11451.62 |
| 0 | -737.35 |
| +500 | +9975.07 |

The slope is 21.4267 Hz/uV and vin0 is +34.44 uV. The run at 0 uV lies 0.62 Hz off the line through the three runs.

The 80 us runs gave the following figures. The lag is read at 10 us.

| dv (uV) | kick | shift (cycles) | lag (cycles) | fA (MHz) | fB (MHz) | fA - fB from means (Hz) | fA - fB from the lag's slope (Hz) |
|---|---|---|---|---|---|---|---|
| -200 | none | +0.0005 | -0.036 | 5.716149 | 5.720435 | -4285.93 | -4286.21 |
| 0 | none | +0.0005 | +0.007 | 5.718291 | 5.718290 | +0.26 | +0.30 |
| +200 | none | +0.0005 | +0.050 | 5.720434 | 5.716149 | +4284.78 | +4284.78 |
| -200 | 20 uA at 2 us | -0.267 | -0.304 | 5.716149 | 5.720433 | -4284.34 | -4284.00 |
| 0 | 20 uA at 2 us | -0.276 | -0.270 | 5.718292 | 5.718293 | -0.53 | -0.49 |
| +200 | 20 uA at 2 us | -0.286 | -0.236 | 5.720432 | 5.716149 | +4283.47 | +4283.07 |
| -200 | 50 uA at 2.168 us | -0.449 | -0.486 | 5.716149 | 5.720435 | -4285.77 | -4286.20 |
| 0 | 50 uA at 2.168 us | -0.494 | -0.488 | 5.718291 | 5.718290 | +0.43 | +0.40 |
| +200 | 50 uA at 2.168 us | +0.449 | +0.498 | 5.720433 | 5.716148 | +4284.97 | +4285.20 |

A line through the three runs of each kick, taken from the lag's slope, gives these results.

| kick | slope (Hz/uV) | share of step 1's slope | zero, from vin0 (uV) |
|---|---|---|---|
| none | 21.4275 | 100.00% | +0.018 |
| 20 uA at 2 us | 21.4177 | 99.96% | +0.022 |
| 50 uA at 2.168 us | 21.4285 | 100.01% | +0.009 |

In every run the lag lies within 3.4e-5 cycles of a straight line over the 70 us window. The slopes of the two halves differ by at most 2.4 Hz.

### Verdict

No lock shows. At every phase, fA - fB follows dv at step 1's slope within 0.04%, and the line crosses zero within 0.022 uV of vin0. Runs at the same input but at different phases differ by up to 2.2 Hz (0.89 Hz at vin0), which is 0.10 uV of input. That is the smallest input change that the runs resolve. The runs cannot tell whether these differences come from a weak pull between the rings or from the solver's time step. The time step is shared by both rings, so its error follows their relative phase. In either case any pull is below about 2 Hz. That is a thousandth of the 2.1 kHz lock range that the review study gave for 0.1 fF between the rings. It is also 0.1 uV of input, against the 2 uVrms of the input_noise row.

### What the study does not cover

- Substrate coupling is not in the extracted netlist, so this study does not bound it. The netlist also holds no package or bond-wire impedance in the supply, which is an ideal source at the VDD pin.
- The runs are at tt only, with nominal devices. Mismatch moves the balance point, and the other corners change the rings' swing and supply current. Neither was run.
- A pull as weak as the one bounded here would take far longer than 80 us to lock. The runs show such a pull only as a difference in fA - fB between phases, and the bound above rests on that difference.

## Tuning

The tuning bench (`benches/tuning.sp`, `benches/tuning.py`, bench `tuning`) steps the differential input through 9 plateaus from -20 to +20 mV in one transient of the extracted channel and reads both rings on each plateau with the shared detector. nonlin_pct is the largest deviation of a curve from its least-squares line, as a share of the line's span over the 40 mV, printed for ring A, ring B and fA - fB in that order. The decks are generated by `benches/tuning_decks.py`, which also gives the post script the input schedule.

### Plateau length and counts

VBIAS settles slowly after a step of the input. The replica is a four-level stack of W = 4 um, L = 16 um, 64 um of channel length carrying about 0.4 uA, and its gate also drives the eight loads, so its time constant is about 0.45 us at ss_cold and 0.6 us at ff_hot. The tail gate follows the output diode with about 0.2 us. Exploratory runs with plateaus of 1.25 us and 2 settling and 3 measured periods read 0.9 to 1.3% for the rings and 0.44 to 0.68% for fA - fB, mostly error: each reading lags its own step, and how far depends on where in the ring's cycle the step falls, so it varies from plateau to plateau.

The bench therefore holds each plateau for 2.5 us and skips 8 qualified periods before it measures 3. That is 12 crossings of the slowest ring (ring A at -20 mV at ff_hot, 5.10 MHz) with half a period to spare. The rings start on a lead-in plateau at -25 mV that lasts 2 us after EN rises at 0.02 us, so every measured plateau follows a 5 mV step after a plateau of the same length, and the lag is about the same on every plateau. The short form simulates 24.5 us, and the long form (`benches/tuning_long.sp`, bench `tuning_long`) 41 plateaus of 1 mV in 104.5 us. These counts are longer than the 3 and 7 periods of the design review (DR-16) and than the centre bench's 2 and 3, because the tuning row compares readings of neighbouring plateaus and the centre bench does not.

The settled form (`benches/tuning_settled.sp`, bench `tuning_settled`) holds the same 9 plateaus for 4 us each and skips 15 periods, as a second simulation of the short form's settling. Before it was written, exploratory runs with 3.5 and 4 us plateaus read over the last 5 periods of each plateau gave the same figures within 0.002 points (0.608, 0.607 and 0.004% at ss_cold, 0.540, 0.539 and 0.002% at ff_hot). Those decks were made from the generator with other plateau lengths and are not kept.

### Results

| corner | short form, bench tuning: ring A, ring B, fA - fB (%) | settled form: ring A, ring B, fA - fB (%) | long form, 41 plateaus: ring A, ring B, fA - fB (%) | fA - fB slope (Hz/uV) |
|---|---|---|---|---|
| tt | 0.585, 0.560, 0.071 | 0.556, 0.554, 0.003 | 0.622, 0.621, 0.011 | 21.4 |
| ss_cold | 0.624, 0.624, 0.038 | 0.607, 0.606, 0.005 | 0.661, 0.689, 0.016 | 24.6 |
| ff_hot | 0.488, 0.615, 0.086 | 0.539, 0.539, 0.004 | 0.606, 0.611, 0.018 | 20.1 |

The short form is what `signoff run` judges, and its figures come from the CI run of commit d1fd728 (`signoff run signoff/channel.toml` on a clean clone). The settled and long forms come from `signoff sim signoff/channel.toml tuning_settled --corner C` and `signoff sim signoff/channel.toml tuning_long --corner C` on the same netlists, outside CI. The short form reads between 0.051 points below and 0.082 points above the settled form, the widest at ff_hot, where VBIAS settles slowest. Runs of an earlier deck whose lead-in lasted 3 us instead of 2 read 0.596, 0.560 and 0.036% at tt, 0.659, 0.623 and 0.053% at ss_cold and 0.522, 0.536 and 0.051% at ff_hot: moving the steps against the rings' cycles moves the short form's readings by up to 0.08 points, which is the spread to expect of it. Every figure of every form is within the 1% row. The worst ring reads 0.624% in the short form and 0.607% settled, both at ss_cold, within the 0.7% that the architecture allows a ring (Design review of the channel plan, DR-17).

The curvature matches a hand calculation from the depth. A ring whose frequency follows its tail current as I^a, with the current moved by ±d over the input range, has f proportional to 1 + a·d·x + a(a - 1)/2·d²·x² for x from -1 to 1. On 9 equally spaced plateaus the least-squares line leaves the ends at 0.583 c against a span of 2b, so the share is 0.292·(1 - a)·d/2. The settled form at tt gives a = ln(5.928/5.4995)/ln(1.070/0.930) = 0.535 with d = 7.00% from the depth bench, and the share is 0.48%, against 0.555% settled. The rest comes from the transconductor's own curve and from the replica's tracking, which the hand calculation leaves out. The slope agrees with the end points of the same curve, (5.928 - 5.4995) MHz / 40 mV = 10.71 Hz/uV, as the bench's slope_a_hz_per_uv reads (10.71 Hz/uV settled, 10.72 Hz/uV in the short form), and with the depth, a·f0·d/X = 0.535 x 5.718 MHz x 7.00% / 20 mV = 10.7 Hz/uV. fA - fB moves by 21.4 Hz/uV at tt, 24.6 Hz/uV at ss_cold and 20.1 Hz/uV at ff_hot in every form, and the near-balance study's separate runs gave 21.43 Hz/uV at tt. The even-order terms of the two rings cancel in fA - fB, which is why the difference is far straighter than either ring.

The long form's steps are 1 mV, so each plateau lags its own step by a fifth as much, and it fits 41 points. For the same curve a least-squares line through 41 points leaves the ends further away than one through 9 (2/3 against 7/12 of the quadratic term, 14% more), which is why its ring figures sit above the settled form's: 0.62 against 0.56% at tt and 0.69 against 0.61% at ss_cold. Ring B at ss_cold, 0.689%, is the largest figure of all the runs.

![Tuning curve of the extracted channel at tt, long form](tuning.svg)

`make tuning-plot` runs the long form at tt and draws the picture with `doc/tuning_plot.py`. The upper panel shows both rings' frequencies against the input, the lower panel each curve's deviation from its least-squares line as a share of the line's span. Both rings bow the same way, as a current raised to a power below 1 does, and their difference is straight within 0.011%.

## Start-up

The startup bench (`benches/startup.sp`, `benches/startup.py`, bench `startup`) holds EN low from the operating point for 0.2 us, raises it, and simulates 4.1 us after EN. The input sits at -20 mV, where ring A runs on its least tail current. Just before EN rises the bench prints the differential voltage of every stage of both rings (d_a1_pre_v to d_b4_pre_v, read on RA_S1P to RB_S4N and on the outputs). Each must be at least the detector's 0.5 V floor, which shows that the stage's N output is held low; otherwise disabled_ok is 0 and t_start_us reads the time simulated after EN. t_start_us is the time from EN crossing half its step to the first qualified crossing (through the detector's ±0.25 V band, 0.5 V of swing) of the last of the eight stages. A stage with no qualified crossing reads the 4.1 us simulated after EN.

| corner | stages before EN (V) | t_start_a_us | t_start_b_us | t_start_us |
|---|---|---|---|---|
| tt | 3.294 to 3.295 | 0.390 | 0.350 | 0.390 |
| ss_cold | 2.995 to 2.996 | 0.384 | 0.344 | 0.384 |
| ff_hot | 3.594 to 3.595 | 0.395 | 0.354 | 0.395 |

These come from `signoff sim signoff/channel.toml startup --corner C` on the extracted channel, and the CI run of commit d1fd728 gave the same t_start_us. Every stage holds about the full supply before EN, P high and N low, as the pull-downs and the replica that stays on while EN is low intend (Ring cell). The last stage to cross is stage 4 of ring A at every corner, 0.38 to 0.40 us after EN, and each stage crosses 20 to 50 ns after the one before it. The bias chain keeps running while EN is low (design review, DR-10), so nothing but the rings restarts.

## Results

Every figure below comes from `signoff run signoff/channel.toml` on the extracted channel (RC extraction), in the CI run of commit d1fd728 on a clean clone.

| row | limit | tt | ss_cold | ff_hot | worst | margin |
|---|---|---|---|---|---|---|
| supply_current, idd_ua | at most 25 uA | 18.55 | 17.31 | 19.57 | 19.57 uA at ff_hot | 5.43 uA |
| centre_frequency, f0_mhz of ring A and ring B | 4 to 16 MHz | 5.754, 5.753 | 6.570, 6.569 | 5.342, 5.340 | 5.340 MHz at ff_hot | 1.340 MHz above 4 MHz |
| tuning_linearity, nonlin_pct of ring A, ring B and fA - fB | at most 1% | 0.585, 0.560, 0.071 | 0.624, 0.624, 0.038 | 0.488, 0.615, 0.086 | 0.624% at ss_cold (ring B) | 0.376% |
| startup, t_start_us | at most 2 us | 0.390 | 0.384 | 0.395 | 0.395 us at ff_hot | 1.605 us |
| ring_mismatch, 3 sigma of 40 samples | at most 4% | 1.76 (sigma 0.582) | 1.99 (sigma 0.656) | 1.66 (sigma 0.546) | 1.99% at ss_cold | 2.01% |
| area, channel.area_um2 | at most 30000 um2 | 28361 | | | 28361 um2 | 1639 um2 |
| model_agreement | at most 1% | not built | | | | listed in `signoff/pending` |

The mismatch column gives the mean plus three times the sample sigma of (fA - fB)/mean over seeds 1 to 40, and the mean was 0.017 to 0.018% at every corner. Over those samples each ring ran between 5.572 and 5.919 MHz at tt, 6.325 and 6.796 MHz at ss_cold and 5.191 and 5.475 MHz at ff_hot. The supply current changes by less than 0.2% between the three input plateaus. The nominal channel reads 0.029 to 0.037% of mismatch with the bench's short count, which is the two rings settling slightly apart after EN (Measurement window below). The tuning row's short-form readings carry a spread of about 0.08 points against the settled form (Tuning above), and the long form of 41 plateaus reads up to 0.689% (ring B at ss_cold).

The extracted sigma at ss_cold is 0.656%, lower than the 0.874% of the schematic study in the sizing notes. The two differ in how the draws reach the devices (the study gives each group of parallel units its sigma through mult, the extracted netlist draws every finger on its own) and in the operating point, because the extracted ring runs slower. This release did not separate the two causes. Note that a sigma from 40 samples carries about 11% error. The extracted channel runs about 29% slower than its schematic at tt (5.75 MHz against 8.05 MHz from `signoff sim signoff/channel.toml centre --corner tt --schematic` with the earlier count of 3 and 5 periods).

## Benches

| bench | deck and script | what it runs |
|---|---|---|
| supply | `benches/supply.sp`, `benches/supply.py` | EN rising at 0.02 us, then -20, 0 and +20 mV plateaus ending at 1.6, 3.0 and 4.4 us. On each plateau, after 2 qualified periods of ring A, the VDD current is averaged over the next 3. idd_ua is the largest of the three, and IREF is drawn from VDD |
| centre | `benches/centre.sp`, `benches/centre.py` | zero input, EN rising at 0.02 us, 1.55 us in all. Each ring is read by the shared detector (floor 0.5 V) over 3 periods after 2, and ring_mismatch_pct is 100·(fA - fB)/mean(fA, fB). A ring without qualified oscillation reads 0, and the mismatch then reads 200 |
| centre_long | `benches/centre_long.sp` | the centre bench run for 5.4 us and read over 8 periods after 15, as the reference for the count test |
| tuning | `benches/tuning.sp`, `benches/tuning.py` | 9 input plateaus of 2.5 us from -20 to +20 mV after a 2 us lead-in at -25 mV, 24.5 us in all; each ring over 3 periods after 8 on each plateau (Tuning above) |
| tuning_long | `benches/tuning_long.sp` | the same with 41 plateaus of 1 mV, 104.5 us, outside CI |
| tuning_settled | `benches/tuning_settled.sp` | the 9 plateaus at 4 us each, read over 3 periods after 15, outside CI |
| tuning_point, tuning_point_fine | `benches/tuning_point.sp`, `benches/tuning_point_fine.sp`, `benches/tuning_point.py` | the input held at +20 mV from the disabled state for 2.5 us, read at the centre bench's count and at the tuning bench's; the fine deck at half the step and reltol = 1e-5, for the step check |
| startup | `benches/startup.sp`, `benches/startup.py` | EN rising at 0.2 us with the input at -20 mV, 4.1 us after EN; every stage's differential voltage before EN and its first qualified crossing after (Start-up above) |
| depth | `benches/depth.sp`, `benches/depth.py` | DC sweep of the input, both output diode currents (schematic only, because it reads device currents) |
| headroom | `benches/headroom.sp`, `benches/headroom.py` | DC sweep of the input common mode, saturation margins of the tails and the pair (schematic only) |

### Measurement window

The centre bench reads 2 settling and 3 measured periods, which fit 1.55 us at every corner with about one qualified crossing to spare at ff_hot. Each centre run of the extracted channel costs about 30 s of one core in CI, and the mismatch row asks for 120 of them, so the count was cut from the 3 settling and 7 measured periods of the plan until the CI run fitted its budget. The sample count was not cut. EN rises at 0.02 us instead of the 0.1 us of the previous release, and the run ends 0.15 us earlier, with the same count.

The ring starts about 0.37 us after EN rises. VBIAS and the tail gates then take about 2 us to settle, because the replica and the mirror stacks that the mismatch budget asked for carry large gate areas (Tuning above), so a short count reads high. At ff_hot the bench's count read 5.3418 MHz for ring A against 5.3032 MHz over 8 periods after 15 of a 5.4 us run, 0.73% apart against the 0.05% that the count test asks. The error is common to both rings, which settle alike, and in the previous release's runs the nominal channel's mismatch moved from -0.012% in the long run to +0.037% with the short count. The count test is therefore a listed miss (strand:misses:centre_count_long_run in `signoff/pending`). In the previous release's long run, 3 and 5 periods read 0.43% high, 8 and 5 read 0.063% and 10 and 5 read 0.026%, which ends 3.3 us after the start against 1.4 us for the bench's count.

The step check of the design review (DR-8) runs at both counts on the tuning point of +20 mV at tt: at the tuning bench's count ring A read 5.932463 MHz at the bench's step and 5.932530 MHz at half the step with reltol = 1e-5, 0.0011% apart, and at the centre bench's count 5.965119 and 5.965196 MHz, 0.0013% apart, against 0.01%. Ring B agreed within 0.0012%.

Both checks run in `tests/test_centre_count.py`, and the figures above come from its runs (`signoff sim signoff/channel.toml centre --corner ff_hot` and the same for centre_long, and tuning_point and tuning_point_fine at tt).

## Planted faults

Each fault is a patch in `tests/faults/` that the faults check of `signoff run signoff/channel.toml` applies to a copy of the project, which it then rebuilds with `make layouts`. The results are those of the CI run of commit d1fd728.

| fault | patch | must fail | result |
|---|---|---|---|
| doubled_tail_mirror_supply | `doubled_tail_mirror.patch`: four tail fingers in the stage instead of two | spec:supply_current | caught: 28.20 to 32.26 uA, 32.26 uA at ff_hot |
| doubled_tail_mirror_centre | the same patch | spec:centre_frequency | caught: both rings read 0 MHz at every corner |
| doubled_tail_mirror_lvs | the same patch | lvs | caught: every stage's XM5 is W = 4 um in the schematic and W = 8 um in the layout |
| guard_ring_spacing | `guard_ring_spacing.patch`: the rings' p+ rings 0.2 um from the ring cells instead of 1.5 um | drc | caught: the p+ rings break the tap spacing rules (difftap.3 in KLayout's deck, and the spacing rules in Magic's) |
| open_feedback_line | `open_feedback_line.patch`: ring A built from a copy of the ring cell whose crossed feedback line from stage 4's OUTN to stage 1's INP is cut on metal4 | spec:startup | caught: ring A's four stages have no qualified crossing and read the 4.10 us simulated after EN at every corner, while ring B starts in 0.35 us |

Under the doubled tail the rings stop, unlike the reviewer's sketch of the design review (DR-14), where they ran on at 4.4 to 7 MHz. Here each replica is still fed by its own mirror device at one unit, so the loads are biased for the original tail current, and twice that current pulls the outputs down until the stages no longer switch.

## Corner crossings

The specification's corners pair slow devices with the low supply and the cold, and fast devices with the high supply and the heat. This study runs the shortest bench of each block once at four corners that cross those ranges. The corners are not rows of the specification and do not run in CI.

| corner | transistors | VDD (V) | temperature (C) | res and cap |
|---|---|---|---|---|
| ss_3v6 | ss | 3.6 | -40 | high |
| ff_3v0 | ff | 3.0 | 85 | low |
| ss_rc_low | ss | 3.0 | -40 | low |
| ff_rc_high | ff | 3.6 | 85 | high |

`studies/crossings/crossings.toml` includes the sign-off configuration and adds the four corners. You run the study with

    studies/crossings/run.sh

which runs the ring, depth, headroom and centre benches at the four crossings and at tt, ss_cold and ff_hot, two at a time, each with `signoff sim studies/crossings/crossings.toml BENCH --corner C --samples 0 -j 1` into its own folder `build/signoff/crossings.BENCH.C`. The depth and headroom benches run with `--schematic`, because they read device currents and extraction renumbers the devices. The ring and centre benches run on the extracted cells (RC extraction), and the centre bench runs the nominal channel only, without mismatch samples. The script fails when a run fails or a figure is missing, and prints the tables below. The 28 runs took about 3.5 minutes on this machine, and the tables below come from its run on the decks of this release. `studies/crossings/run.sh --table` prints the tables again from the run folders, and `studies/crossings/run.sh --self-test` checks the table code on figures that it writes itself.

No block stops and no row is missed at any crossing. The supply and startup benches were not run at the crossings, and the tuning bench ran at ss_rc_low only (below).

### Ring

The ring bench runs the extracted ring cell alone from the disabled state, with its tail gate fed from 1 uA into one tail unit.

| corner | f_mhz | t_start_us | disabled_ok | tail_headroom_v | switch_share_pct | idd_ua | verdict |
|---|---|---|---|---|---|---|---|
| ss_3v6 | 7.582 | 0.311 | 1 | 1.609 | 0.124 | 8.820 | ok |
| ff_3v0 | 5.551 | 0.323 | 1 | 1.123 | 0.257 | 8.764 | ok |
| ss_rc_low | 7.452 | 0.297 | 1 | 1.127 | 0.194 | 8.772 | ok |
| ff_rc_high | 5.642 | 0.340 | 1 | 1.602 | 0.163 | 8.810 | ok |

Every crossing runs inside the 4 to 16 MHz row and starts within 0.34 us of EN, well under 2 us. The tail devices keep at least 1.12 V of V_DS above V_Dsat. The ring draws 8.76 to 8.82 uA from its own supply. That is the ring alone, without the second ring, the transconductor and the bias mirror, so it does not judge the supply_current row.

### Transconductor

Both benches ran on the schematic. The headroom bench sweeps the input common mode and reads V_SD - V_Dsat of the upper tail level and of the pair devices. The depth bench sweeps the input over ±20 mV.

| corner | tail margin at VDD/2 (V) | pair margin at VDD/2 (V) | saturated common mode (V) | I0 (uA) | depth | verdict |
|---|---|---|---|---|---|---|
| ss_3v6 | 0.351 | 1.929 | 0 to 2.25 | 0.769 | ±7.24% | saturated |
| ff_3v0 | 0.301 | 1.421 | 0 to 1.89 | 0.823 | ±6.95% | saturated |
| ss_rc_low | 0.1190 | 1.563 | 0 to 1.65 | 0.759 | ±8.66% | saturated |
| ff_rc_high | 0.536 | 1.784 | 0 to 2.49 | 0.830 | ±5.89% | saturated |

Every device stays in saturation at VDD/2 at every crossing. Among the crossings, the tails have the least margin at ss_rc_low, 0.1190 V against 0.1185 V at ss_cold, because no DC current flows through the degeneration resistor and the low resistor moves only the depth. At ff_3v0 the saturated range ends at 1.89 V, 0.39 V above the 1.5 V common mode.

The depth moves with the resistor against the device corner. At ss_rc_low it is ±8.66%, the largest of all seven corners and 1.46 points above the ±7.20% at ss_cold that the resistor was sized for. At ff_rc_high it is ±5.89%, the smallest. No row holds the depth itself, but the design review's sketch gave 0.65 to 0.74% of ring nonlinearity at ±8 to 9% depth (Design review of the channel plan, DR-17), against the 0.7% that the architecture allows each ring (strand-tile architecture, Transconductor and bias). The tuning bench therefore ran at ss_rc_low, with `signoff sim studies/crossings/crossings.toml tuning --corner ss_rc_low --samples 0 -j 1`: ring A reads 0.801%, ring B 0.739% and fA - fB 0.046%, with fA - fB moving by 29.6 Hz/uV. Both rings are above the 0.7% that the architecture allows a ring and within the 1% row, with 0.20% to spare. At the specification's corners the short form reads up to 0.06 points above its settled form (Tuning above). The crossing is not a corner of the configuration, because no row is missed there; the margin is recorded here.

### Channel

The centre bench runs the extracted channel at zero input from the disabled state.

| corner | fa_mhz | fb_mhz | ring_mismatch_pct | swing_a_v | swing_b_v | verdict |
|---|---|---|---|---|---|---|
| ss_3v6 | 6.732 | 6.729 | 0.0366 | 0.638 | 0.638 | ok |
| ff_3v0 | 5.231 | 5.229 | 0.0303 | 0.936 | 0.936 | ok |
| ss_rc_low | 6.570 | 6.569 | 0.0290 | 0.633 | 0.633 | ok |
| ff_rc_high | 5.342 | 5.340 | 0.0374 | 0.942 | 0.942 | ok |

Both rings run inside the 4 to 16 MHz row at every crossing. ff_3v0 gives the lowest centre frequency of the seven corners, 5.229 MHz for ring B, which is 1.229 MHz above the row's minimum and 0.111 MHz below ff_hot. The bench's short count reads about 0.7% high at ff_hot (Measurement window above), which does not change the verdict. At ff_3v0 the 1.55 us run holds 7 qualified crossings of each ring against the 6 that the count needs, as at tt and ff_hot, so one crossing is to spare. The differential swing is least at the ss corners, 0.633 V at ss_rc_low against the detector's 0.5 V floor.

### Resistor and capacitor corners

The res and cap settings change only the kit's resistor and capacitor devices. In the extracted channel those are the nine res_high_po_0p69 devices of the degeneration resistor, its seven units and two dummies. The wiring resistance and capacitance of the extraction are fixed values in the netlist, so no corner of this study moves them. The ring bench therefore reads every figure at ss_rc_low exactly as at ss_cold, and at ff_rc_high exactly as at ff_hot, and the centre frequencies agree within 0.00001 MHz. These two crossings move only the modulation depth.

### Comparison with the specification's corners

The same script ran the three corners of the specification. Their centre, depth and headroom figures agree with those in Results and in Sizing above, and their ring figures with the Ring cell note (Results).

| corner | ring f_mhz | ring t_start_us | centre fa_mhz, fb_mhz | tail margin (V) | depth |
|---|---|---|---|---|---|
| tt | 6.278 | 0.321 | 5.754, 5.753 | 0.329 | ±7.00% |
| ss_cold | 7.452 | 0.297 | 6.570, 6.569 | 0.1185 | ±7.20% |
| ff_hot | 5.642 | 0.340 | 5.342, 5.340 | 0.537 | ±7.02% |
| ss_3v6 | 7.582 | 0.311 | 6.732, 6.729 | 0.351 | ±7.24% |
| ff_3v0 | 5.551 | 0.323 | 5.231, 5.229 | 0.301 | ±6.95% |
| ss_rc_low | 7.452 | 0.297 | 6.570, 6.569 | 0.1190 | ±8.66% |
| ff_rc_high | 5.642 | 0.340 | 5.342, 5.340 | 0.536 | ±5.89% |

A few figures leave the range of the specification's corners. The centre frequency at ss_3v6 is 2.5% above ss_cold, and at ff_3v0 2.1% below ff_hot. The depth spreads from ±5.89% to ±8.66% against ±7.00 to ±7.20%. At ff_3v0 the pair margin is 1.421 V against at least 1.564 V, and the ring's tail headroom 1.123 V against at least 1.127 V. None of them comes near a limit.
