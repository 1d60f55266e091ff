# Channel

The channel cell `channel` turns a differential electrode voltage into the difference of two ring frequencies. A degenerated transconductor splits its bias current into two output currents, I0 + Gm·vin and I0 - Gm·vin. Each drives an NMOS output diode, and each diode is the reference of one ring's tail mirror and of its replica's mirror device. Ring A therefore speeds up and ring B slows down when INP rises above INN, and the counter behind the rings counts fA - fB. A bias mirror takes the 1 uA reference current and sets the transconductor's tail sources. The transconductor and the bias mirror run whenever the supply is up. EN powers the rings down: while it is low their tails and loads carry no current, each stage is held unbalanced, and only the replicas keep running, so that the rings start within half a microsecond when EN rises.

## Pins

| pin | direction | layer and place | use |
|---|---|---|---|
| VDD | supply | metal3, on the supply riser between the column and the rings | 3.3 V (3.0 V at ss_cold, 3.6 V at ff_hot) |
| VSS | ground | metal1, lower left corner of ring B's p+ ring | the only ground, which taps the substrate |
| INP, INN | input | metal2, left edge | electrode input, common mode VDD/2 - 0.3 V within ±0.2 V (1.35 V at 3.3 V), differential range ±20 mV |
| IREF | input | metal3, top edge of the bias mirror | 1 uA sunk by the bias mirror, sourced from VDD in the testbenches. It must flow before EN rises (Start-up below) |
| EN | input | metal3, top of the EN riser between the column and the rings | high runs both rings. Low powers them down, and the channel then draws 4.5 to 4.7 uA. Raise EN at least 10 us after VDD and IREF are up, and the rings start within 0.44 us (Start-up below) |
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
| ring A, ring B | `ring` | four delay stages, replica and its mirror device, tail and load switches, pull-downs (Ring cell) | 215.0 x 38.5 | 8341 |
| channel | `channel` | the blocks above, each ring in a grounded p+ ring | 317.4 x 90.2 | 28814 |

The areas are the cell figures of `signoff run signoff/channel.toml`, taken from the GDS, whose thick-oxide marker reaches a little past the cell boxes that the sizes give.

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

This tail mirror keeps its four-level stacks instead of arrays of the tail unit's own finger (Design review of the channel plan, DR-24). A one-unit diode and replica mirror device would give about 5.8% of 3 sigma mismatch at ss_cold, over the ring_mismatch row, and arrays of 16 units would need more tail units in every stage and about 3100 um2 more than the area row leaves. The W = 8 um and W = 2 um fingers fall in different model bins, so the tail unit carries not exactly twice the replica's current. The ratio bench (`benches/ratio.sp`, `benches/ratio.py`) reads stage 1's tail, its switch and the four replica mirror levels of both rings at the operating point and prints tail_replica_ratio, judged against 2.02 to 2.14, the band over which the sigma study measured the sensitivities.

| corner | tail_replica_ratio | in the band |
|---|---|---|
| tt | 2.0809 | yes |
| ss_cold | 2.0190 | no, 0.0010 below its lower end |
| ff_hot | 2.1398 | yes, 0.0002 inside its upper end |

These come from `signoff sim signoff/channel.toml ratio --corner C --schematic`, because the bench reads device currents, which extraction renumbers. Both rings read the same ratio. The sigma study's own operating point, a separate deck of the same schematic, gives 2.0809, 2.0189 and 2.1398 (Sizing, section Sensitivities). The band's ends are the ratios of the sensitivity runs rounded to two decimals, and the circuit of the tail mirror has not changed since those runs, so ss_cold misses the band only by that rounding. The case stays a listed miss (strand:misses:tail_replica_ratio in `signoff/pending`).

### Bias mirror

| device | type | fingers (W/L um) | nets (d g s) |
|---|---|---|---|
| MNR | nfet_g5v0d10v5 | 5 of 2/8 | IREF IREF VSS |
| MNM | nfet_g5v0d10v5 | 2 of 2/8 | PBIAS IREF VSS |

MNR and MNM share one row in the order D A A B A B A A D, where A is a unit of MNR, B a unit of MNM and D a dummy, so both centroids lie at the row's centre. MNM sinks two fifths of IREF from PBIAS, the node of the transconductor's diode MPD, and each tail holds two diode units, so the design's I0 is IREF x 2/5 x 2 = 0.8 uA. The bias mirror holds no PMOS device and has no VDD port.

The operating point of the schematic with both inputs at the common mode VDD/2 - 0.3 V gives the following I0 (`signoff sim signoff/channel.toml depth --corner C --schematic`, figures i0_ua and i0_error_pct).

| corner | I0 (uA) | against 0.8 uA |
|---|---|---|
| tt | 0.802 | +0.27% |
| ss_cold | 0.790 | -1.24% |
| ff_hot | 0.811 | +1.42% |

Every corner is within the 3% that the fix of the design review asks (Design review of the channel plan, DR-21). MNM's drain sits higher than MNR's, so MNM carries about 1% more than two fifths of IREF, and each tail's V_SD is smaller than the diode's, so the tails carry a little less than twice the diode. With the inputs at VDD/2 the same operating point gives 0.798, 0.784 and 0.808 uA.

Every ratio of the bias chain is a unit count of one finger in one stacking. The previous bias mirror held its PMOS diode as four W = 4 um, L = 8 um fingers in parallel, and the tails, of W = 16 um fingers with the same W/L, carried 0.76 to 0.83 uA instead of the diode's 1 uA. The two widths fall in different model bins, and that accounts for the difference. Body effect does not, because the stack's middle node sits only 37 to 49 mV below VDD.

## Sizing

### Modulation depth

The depth of each output current is Gm·X/I0 over the input range X = ±20 mV, whatever the mirror ratio. The resistor sets it. The depth bench sweeps the differential input over the range on the schematic and reads both output diode currents:

| corner | I0 (uA) | depth of ring A's current | depth of ring B's current |
|---|---|---|---|
| tt | 0.802 | ±7.09% | ±7.09% |
| ss_cold | 0.790 | ±7.10% | ±7.10% |
| ff_hot | 0.811 | ±7.20% | ±7.20% |

These come from `signoff sim signoff/channel.toml depth --corner C --schematic`, with the inputs about VDD/2 - 0.3 V. Now that I0 is set by unit counts it moves by less than 3% between corners, so the depth follows the pair's transconductance and the resistor, and it is largest at ff_hot. A schematic sketch in the design review put a ring's own curvature at 0.54% of the tuning span at ±6% depth and 0.65 to 0.74% at ±8 to 9%, so ±7.2% keeps each ring near the 0.7% allowance. The tuning bench measures it on the extracted channel (Tuning below).

A hand calculation at tt holds the depth to within 0.3%. The pair's sources move with the signal while its bulks stay at VDD, so the body effect multiplies the resistor by n = (gm + gmbs)/gm, and Gm = 1/(n·R + 2/gm). The operating point of the schematic at the common mode (a one-off `op` deck of the channel through `signoff sim --schematic`, not kept) gives gm = 15.39 uS and gmbs = 4.02 uS for MINA at 0.802 uA, so n = 1.261 and 2/gm = 130.0 kOhm. With R = 175 kOhm, Gm = 1/(220.7 + 130.0) kOhm = 2.852 uS, and the depth at 20 mV is 2.852 uS x 20 mV / 0.802 uA = 7.11%, against 7.09% simulated. Without n the same arithmetic gives 8.2%.

### Headroom and the input common mode

The tails have the least headroom at ss_cold (3.0 V, -40 C). With the inputs at VDD/2 the upper tail level of the previous release kept only 0.119 V above V_Dsat there, and with +20 mV of input I0 fell 0.95% at a common mode of 1.60 V, 9.3% at 1.70 V and 45% at 1.80 V (Design review of the channel plan, DR-20). The inputs therefore sit at VDD/2 - 0.3 V, and every bench drives that common mode.

The headroom bench sweeps the input common mode from 0 V to VDD at -20, 0 and +20 mV of input and reads I0, the mean of the two output diode currents, and V_SD - V_Dsat of the upper tail level and of the pair devices. cm_window_di0_pct is the largest change of I0 against its value at VDD/2 - 0.3 V over ±0.2 V around it, at any of the three inputs. cm_window_low_v and cm_window_high_v are the common modes on either side where I0 first moves by 1%.

| corner | common mode (V) | cm_window_di0_pct | I0 within 1% (V) | tail margin (V) | pair margin (V) | every device saturated (V) |
|---|---|---|---|---|---|---|
| tt | 1.35 | 0.34% | 0.745 to 1.873 | 0.565 | 1.431 | 0 to 2.08 |
| ss_cold | 1.20 | 0.46% | 0.698 to 1.534 | 0.347 | 1.327 | 0 to 1.65 |
| ff_hot | 1.50 | 0.30% | 0.819 to 2.147 | 0.778 | 1.545 | 0 to 2.49 |

These come from `signoff sim signoff/channel.toml headroom --corner C --schematic`. The tail and pair margins are the least over the three inputs at the common mode. Over the ±0.2 V window I0 moves by at most 0.46%, at ss_cold, against the 1% that the fix asks, and the window could reach 0.33 V above the common mode there before I0 moved by 1%. Keep the electrodes' common mode within 0.2 V of VDD/2 - 0.3 V.

### Mismatch

The sigma allocation of the current path is in the sizing notes (Sizing, section Sigma allocation of the current path). On the schematic at ss_cold, 40 seeds gave 0.839% sigma of (fA - fB)/f against the 1% aim, and 2.57% for the mean plus 3 sigma against the 4% row.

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

The study ran on the previous release's channel, before the load switches, the new bias mirror and the common mode of VDD/2 - 0.3 V, and it was not rerun for this release. The figures below come from the run of `JOBS=3 studies/near_balance/run.sh` for that release. After it, `analyse.py` took its file reading, its printing and its straight-line fit from `benches/channel_post.py` and `benches/tuning.py`. The arithmetic is the same, but the figures are now printed to 6 significant digits (9 for those in MHz) instead of 10, so a rerun prints the step 1 differences to 0.1 Hz. Its tests were rerun, the study was not.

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

VBIAS settles slowly after a step of the input. The replica is a four-level stack of W = 4 um, L = 16 um, 64 um of channel length carrying about 0.4 uA, and its gate also drives the eight loads, so its time constant is about 0.45 us at ss_cold and 0.6 us at ff_hot. The tail gate follows the output diode with about 0.2 us. Exploratory runs of an earlier release with plateaus of 1.25 us and 2 settling and 3 measured periods read 0.9 to 1.3% for the rings and 0.44 to 0.68% for fA - fB, mostly error: each reading lags its own step, and how far depends on where in the ring's cycle the step falls.

The bench therefore skips 8 qualified periods on each plateau before it measures 3, and each plateau lasts 3.65 us. That count must fit the slowest ring that the specification allows. The centre_frequency row allows 4 MHz, and at -20 mV a ring runs about 4% slower than at its centre (the depth of ±7.1% through the ring's exponent of about 0.53), so every window of the channel's benches is sized for a ring at 3.6 MHz, which leaves room for the depth at the low-resistor corners as well. The earlier 2.5 us plateaus fitted only rings faster than about 4.9 MHz, and at a slow, hot, low-supply point the bench read a clean ring at 4.6 MHz as 0 MHz and 100% of nonlinearity. The bench prints its shortest window in a note: 12 periods from 27.56 to 31.20 us read rings down to 3.30 MHz, with 1.1 periods to spare at 3.6 MHz. The rings start from the running bias (EN low from 21 to 31 ns) on a lead-in plateau at -25 mV that lasts until 2 us, so every measured plateau follows a 5 mV step after a plateau of the same length, and the lag is about the same on every plateau. The short form simulates 34.85 us, and the long form (`benches/tuning_long.sp`, bench `tuning_long`) 41 plateaus of 1 mV in 151.65 us. These counts are longer than the centre bench's, because the tuning row compares readings of neighbouring plateaus and the centre bench does not.

The settled form (`benches/tuning_settled.sp`, bench `tuning_settled`) holds the same 9 plateaus for 5.6 us each and skips 15 periods, as a second simulation of the short form's settling.

### Results

| corner | short form, bench tuning: ring A, ring B, fA - fB (%) | settled form: ring A, ring B, fA - fB (%) | long form, 41 plateaus: ring A, ring B, fA - fB (%) | fA - fB slope (Hz/uV) |
|---|---|---|---|---|
| tt | 0.557, 0.567, 0.068 | 0.569, 0.566, 0.003 | 0.637, 0.645, 0.018 | 21.5 |
| ss_cold | 0.655, 0.667, 0.038 | 0.600, 0.610, 0.008 | 0.672, 0.690, 0.014 | 24.4 |
| ff_hot | 0.633, 0.623, 0.074 | 0.558, 0.564, 0.004 | 0.609, 0.642, 0.018 | 20.3 |

The short form is what `signoff run` judges, and its figures come from the CI run of commit 3cb4c75. The settled and long forms come from `signoff sim signoff/channel.toml tuning_settled --corner C` and `signoff sim signoff/channel.toml tuning_long --corner C` on the same netlists, outside CI. The short form reads between 0.012 points below and 0.075 points above the settled form, the widest at ff_hot, where VBIAS settles slowest. Every figure of every form is within the 1% row. The worst ring reads 0.667% in the short form, ring B at ss_cold, within the 0.7% that the architecture allows a ring (Design review of the channel plan, DR-17).

The step cap moves the short form by far less than the 0.02 points that the design review allows (DR-22). A sign-off run of the same layout with the decks at the 0.5 ns cap (`signoff run signoff/channel.toml -j 6` on the tree of commit 16819d3 with the channel decks' step cap set back to 0.5 ns) read:

| corner | 0.5 ns: ring A, ring B, fA - fB (%) | 1 ns: ring A, ring B, fA - fB (%) | largest change (points) |
|---|---|---|---|
| tt | 0.5578, 0.5687, 0.0669 | 0.5570, 0.5665, 0.0675 | 0.0022 |
| ss_cold | 0.6563, 0.6611, 0.0378 | 0.6552, 0.6668, 0.0377 | 0.0057 |
| ff_hot | 0.6311, 0.6252, 0.0749 | 0.6328, 0.6233, 0.0735 | 0.0020 |

The curvature matches a hand calculation from the depth. A ring whose frequency follows its tail current as I^a, with the current moved by ±d over the input range, has f proportional to 1 + a·d·x + a(a - 1)/2·d²·x² for x from -1 to 1. On 9 equally spaced plateaus the least-squares line leaves the ends at 0.583 c against a span of 2b, so the share is 0.292·(1 - a)·d/2. The settled form at tt gives a = ln(5.9132/5.4832)/ln(1.0709/0.9291) = 0.532 with d = 7.09% from the depth bench, and the share is 0.49%, against 0.569% settled. The rest comes from the transconductor's own curve and from the replica's tracking, which the hand calculation leaves out. The slope agrees with the end points of the same curve, (5.9132 - 5.4832) MHz / 40 mV = 10.75 Hz/uV, and with the depth, a·f0·d/X = 0.532 x 5.702 MHz x 7.09% / 20 mV = 10.75 Hz/uV. fA - fB moves by 21.5 Hz/uV at tt, 24.4 Hz/uV at ss_cold and 20.3 Hz/uV at ff_hot in every form. The even-order terms of the two rings cancel in fA - fB, which is why the difference is far straighter than either ring.

The long form's steps are 1 mV, so each plateau lags its own step by a fifth as much, and it fits 41 points. For the same curve a least-squares line through 41 points leaves the ends further away than one through 9 (2/3 against 7/12 of the quadratic term, 14% more), which is why its ring figures sit above the settled form's: 0.64 against 0.57% at tt and 0.69 against 0.61% at ss_cold. Ring B at ss_cold, 0.690%, is the largest figure of all the runs, 0.010 points inside the 0.7% allowance. Each long-form run took about 20 minutes of one core.

![Tuning curve of the extracted channel at tt, long form](tuning.svg)

`make tuning-plot` runs the long form at tt and draws the picture with `doc/tuning_plot.py`. The upper panel shows both rings' frequencies against the input, the lower panel each curve's deviation from its least-squares line as a share of the line's span. Both rings bow the same way, as a current raised to a power below 1 does, and their difference is straight within 0.018%. The picture was drawn from the long-form run at tt in the table above.

## Start-up

The startup bench (`benches/startup.sp`, `benches/startup.py`, bench `startup`) holds EN low from the operating point for 0.2 us, raises it, and simulates 4.1 us after EN. The input sits at -20 mV, where ring A runs on its least tail current. Only this bench starts from the settled disabled state. Over the 0.2 us before EN it prints the mean VDD current (idd_disabled_ua), and just before EN rises it prints both outputs and the differential voltage of every stage of both rings (p_a1_pre_v, n_a1_pre_v and d_a1_pre_v to d_b4_pre_v, read on RA_S1P to RB_S4N and on the outputs). Each differential voltage must be at least the detector's 0.5 V floor, which shows that the stage's N output is held low. Otherwise disabled_ok is 0 and t_start_us reads the time simulated after EN. t_start_us is the time from EN crossing half its step to the first qualified crossing (through the detector's ±0.25 V band, 0.5 V of swing) of the last of the eight stages. A stage with no qualified crossing reads the 4.1 us simulated after EN.

| corner | P outputs before EN (V) | N outputs before EN (mV) | idd_disabled_ua | t_start_a_us | t_start_b_us | t_start_us |
|---|---|---|---|---|---|---|
| tt | 3.3001 to 3.3003 | 0.30 to 0.40 | 4.618 | 0.429 | 0.386 | 0.429 |
| ss_cold | 3.0001 to 3.0003 | 0.30 to 0.40 | 4.566 | 0.410 | 0.369 | 0.410 |
| ff_hot | 3.6001 to 3.6002 | 0.29 to 0.41 | 4.660 | 0.438 | 0.392 | 0.438 |

These come from the CI run of commit 3cb4c75. While EN is low, every P output sits at VDD, held by its P-side load, which carries no current because its stage's tail is off, and every N output sits at VSS, held by its pull-down, because the N-side loads are cut from VDD by the load switches. Each stage therefore holds the whole supply, as in the previous release, while the disabled channel draws only the bias mirror, the transconductor and the two replicas. The last stage to cross is stage 4 of ring A at every corner.

### Power-up

The startup row starts from a settled bias. When VDD comes up, or IREF arrives, with EN already high, the bias chain must charge first. PBIAS, the transconductor's tail gate, is pulled down only by the bias mirror's 0.4 uA, and the tail gates and VBIAS follow it, so the rings start several microseconds later. The power-up study (`studies/power_up/run.sh`, outside CI) runs the extracted channel at the three corners through `signoff sim studies/power_up/power_up.toml BENCH --corner C` and measures each ring's start from an event with the startup bench's detector.

| deck | event | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| en_settled | EN rises on the settled bias, as the startup bench | 0.429 | 0.410 | 0.438 |
| vdd_ramp | VDD and IREF ramp from 0 in 1 us with EN tied to VDD, from VDD at 90% | 7.147 | 7.884 | 6.541 |
| iref_late | IREF steps from 0 to 1 uA with VDD up and EN high, from IREF at half | 4.692 | 4.347 | 5.079 |
| en_after_ramp | VDD and IREF ramp as in vdd_ramp, EN rises at 10 us, from EN | 0.423 | 0.406 | 0.433 |

The figures are t_start_us in microseconds, from the study's runs on this release (the first three decks in one run, en_after_ramp in a second with `BENCHES=en_after_ramp`), with the input at -20 mV and a 0.5 ns step cap. With EN high during power-up the rings start 6.5 to 7.9 us after VDD, and 4.3 to 5.1 us after a late IREF, instead of 0.41 to 0.44 us after EN. Raise EN at least 10 us after VDD and IREF are up. The en_after_ramp deck does exactly that, and the rings then start as fast as from the settled bias.

## Results

Every figure below comes from `signoff run signoff/channel.toml` on the extracted channel (RC extraction), in the CI run of commit 3cb4c75.

| row | limit | tt | ss_cold | ff_hot | worst | margin |
|---|---|---|---|---|---|---|
| supply_current, idd_ua | at most 25 uA | 17.97 | 17.31 | 18.56 | 18.56 uA at ff_hot | 6.44 uA |
| disabled current, idd_disabled_ua (no row) | | 4.60 | 4.55 | 4.64 | 4.64 uA at ff_hot | |
| centre_frequency, f0_mhz of ring A and ring B | 4 to 16 MHz | 5.701, 5.701 | 6.636, 6.636 | 5.219, 5.220 | 5.219 MHz at ff_hot | 1.219 MHz above 4 MHz |
| tuning_linearity, nonlin_pct of ring A, ring B and fA - fB | at most 1% | 0.557, 0.567, 0.068 | 0.655, 0.667, 0.038 | 0.633, 0.623, 0.074 | 0.667% at ss_cold (ring B) | 0.333% |
| startup, t_start_us | at most 2 us | 0.429 | 0.410 | 0.438 | 0.438 us at ff_hot | 1.562 us |
| ring_mismatch, mean ± 3 sigma of 40 samples | within ±4% | -1.64 to 2.13 | -1.85 to 2.41 | -1.52 to 1.97 | 2.41% at ss_cold | 1.59% |
| area, channel.area_um2 | at most 30000 um2 | 28814 | | | 28814 um2 | 1186 um2 |
| model_agreement | at most 1% | not built | | | | listed in `signoff/pending` |

The mismatch row is judged on the mean minus and plus three times the sample sigma of (fA - fB)/mean over seeds 1 to 40. The sigma was 0.630, 0.710 and 0.582% and the mean +0.246, +0.278 and +0.224% at tt, ss_cold and ff_hot. Over those samples each ring ran between 5.515 and 5.966 MHz at tt, 6.381 and 6.999 MHz at ss_cold and 5.068 and 5.435 MHz at ff_hot. The nominal channel reads -0.010% of mismatch at every corner. The supply current changes by less than 0.1% between the three input plateaus. The disabled current is the bias mirror, the transconductor and the two replicas, and the startup bench reads the same state within 0.5% (4.62, 4.57 and 4.66 uA) from its settled disabled start.

The same seeds draw the same devices at every corner, so the three means move together. Compared with the previous release, the extracted sigma at ss_cold rose from 0.656 to 0.710% and the mean from 0.018 to 0.278%. The netlist holds more devices (the load switches, the diode in the transconductor), so every seed draws a new set of values, and a sigma from 40 samples carries about 11% error and a mean about 0.11 points, so neither change is outside the spread of 40 samples. The schematic study with the same seeds gives a mean of +0.058% (Sizing, section Sigma allocation of the current path).

The extracted sigma at ss_cold, 0.710%, is lower than the 0.839% of the schematic study. The two differ in how the draws reach the devices (the study gives each group of parallel units its sigma through mult, the extracted netlist draws every finger on its own), and in the operating point, and this release did not separate the causes. The extracted channel runs 19.9% slower than its schematic at tt (5.701 MHz against 7.113 MHz from `signoff sim signoff/channel.toml centre --corner tt --schematic`), 19.4% slower at ss_cold (6.636 against 8.233 MHz) and 20.3% slower at ff_hot (5.219 against 6.545 MHz). The sensitivities of the current path change little with the frequency (the replica feed reads +0.500 to +0.502 %/% at the three corners, Sizing), so the slower extracted ring does not explain a lower sigma by itself.

## Benches

Every channel deck runs with a 1 ns step cap, the coarsest that the step check passes at every corner (Measurement window below), and drives the inputs about VDD/2 - 0.3 V. The benches that read a running ring start from the running bias: EN is high at the operating point, low from 21 to 31 ns to unbalance every stage, and high again. Each of them prints its windows in a note, and every window reads a ring down to 3.6 MHz with more than a period to spare.

| bench | deck and script | what it runs |
|---|---|---|
| supply | `benches/supply.sp`, `benches/supply.py` | -20, 0 and +20 mV plateaus ending at 2.35, 4.35 and 6.35 us. On each plateau, after 2 qualified periods of ring A, the VDD current is averaged over the next 3. idd_ua is the largest of the three, and IREF is drawn from VDD. EN then falls at 6.351 us, and idd_disabled_ua is the VDD current averaged from 0.3 to 0.5 us after it |
| centre | `benches/centre.sp`, `benches/centre.py` | zero input, 2.6 us in all. Each ring is read by the shared detector (floor 0.5 V) over 3 periods after 3, and ring_mismatch_pct is 100·(fA - fB)/mean(fA, fB). A ring without qualified oscillation reads 0, and the mismatch then reads 200 |
| centre_long | `benches/centre_long.sp` | the centre bench run for 6 us and read over 8 periods after 10, as the reference for the count test |
| tuning | `benches/tuning.sp`, `benches/tuning.py` | 9 input plateaus of 3.65 us from -20 to +20 mV after a lead-in at -25 mV until 2 us, 34.85 us in all; each ring over 3 periods after 8 on each plateau (Tuning above) |
| tuning_long | `benches/tuning_long.sp` | the same with 41 plateaus of 1 mV, 151.65 us, outside CI |
| tuning_settled | `benches/tuning_settled.sp` | the 9 plateaus at 5.6 us each, read over 3 periods after 15, outside CI |
| tuning_point, tuning_point_fine | `benches/tuning_point.sp`, `benches/tuning_point_fine.sp`, `benches/tuning_point.py` | the input held at +20 mV for 4 us, read at the centre bench's count and at the tuning bench's; the fine deck at half the step and reltol = 1e-5, for the step check |
| startup | `benches/startup.sp`, `benches/startup.py` | EN rising at 0.2 us from the settled disabled state with the input at -20 mV, 4.1 us after EN; the disabled current, every stage's outputs before EN and its first qualified crossing after (Start-up above) |
| depth | `benches/depth.sp`, `benches/depth.py` | DC sweep of the input, both output diode currents, I0 against its design value of 0.8 uA (schematic only, because it reads device currents) |
| headroom | `benches/headroom.sp`, `benches/headroom.py` | DC sweeps of the input common mode at -20, 0 and +20 mV, the change of I0 over the common-mode window and the saturation margins of the tails and the pair (schematic only) |
| ratio | `benches/ratio.sp`, `benches/ratio.py` | operating point, the tail-to-replica current ratio of both rings (schematic only) |

### Measurement window

The centre bench reads 3 settling and 3 measured periods. The first qualified crossing comes at most 0.6 us after EN rises, about 1.5 times the start of the extracted channel, so the window runs from 0.63 to 2.6 us and holds the 6 periods after that crossing for any ring down to 3.05 MHz, with 1.09 periods to spare at 3.6 MHz. The mismatch row asks for 120 centre runs, so the count is the shortest that meets the count test.

The earlier release started this bench from the disabled state, and VBIAS and the tail gates then settled for about 2 us after EN, so its short count read ring A 0.73% above a long run at ff_hot. Starting from the running bias removes that settling. `tests/test_centre_count.py` holds the bench's count against the long run (`centre_long`, 8 periods after 10 in 6 us) at ff_hot within 0.05%. In the CI run of commit 3cb4c75 the bench's count read 5.219392 and 5.219884 MHz for ring A and ring B, and the long run 5.220842 and 5.221325 MHz, 0.028% apart for both rings. Both rings read low by the same share, so the mismatch does not move.

The step check of the design review (DR-8) runs on the tuning point of +20 mV, each deck against a copy at half its step with reltol = 1e-5, and must agree within 0.01%. `studies/step_cap/run.sh` ran it at the three corners for the step caps of 1 ns and 2 ns (Design review of the channel plan, DR-22):

| step cap | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 ns | 0.0050% | 0.0059% | 0.0049% |
| 2 ns | 0.0192% | 0.0229% | 0.0177% |

The figures are the largest difference over both rings and both counts. Only 1 ns passes at every corner, so every channel deck uses it. The ring benches (`ring`, `ring4`, `equations`) and the studies keep 0.5 ns, because the step check was not run on them at 1 ns. `tests/test_centre_count.py` runs the step check at 1 ns at tt in CI. In the CI run of commit 3cb4c75 ring A read 5.911511 MHz at the centre bench's count at 1 ns and 5.911806 MHz at 0.5 ns with reltol = 1e-5, 0.0050% apart, and the other three readings agreed within 0.0046%.

## Planted faults

Each fault is a patch in `tests/faults/` that the faults check of `signoff run signoff/channel.toml` applies to a copy of the project, which it then rebuilds with `make layouts`. The results are those of the CI run of commit 3cb4c75.

| fault | patch | must fail | result |
|---|---|---|---|
| doubled_tail_mirror_supply | `doubled_tail_mirror.patch`: four tail fingers in the stage instead of two | spec:supply_current | caught: 28.57 to 31.59 uA, 31.59 uA at ff_hot |
| doubled_tail_mirror_centre | the same patch | spec:centre_frequency | caught: both rings read 0 MHz at every corner |
| doubled_tail_mirror_lvs | the same patch | lvs | caught: every stage's XM5 is W = 4 um in the schematic and W = 8 um in the layout |
| guard_ring_spacing | `guard_ring_spacing.patch`: the rings' p+ rings 0.2 um from the ring cells instead of 1.5 um | drc | caught: the p+ rings break the tap spacing rule difftap.3 in KLayout's deck |
| open_feedback_line | `open_feedback_line.patch`: ring A built from a copy of the ring cell whose crossed feedback line from stage 4's OUTN to stage 1's INP is cut on metal4 | spec:startup | caught: ring A has no qualified crossing and reads the 4.10 us simulated after EN at every corner |

Under the doubled tail the rings stop, unlike the reviewer's sketch of the design review (DR-14), where they ran on at 4.4 to 7 MHz. Here each replica is still fed by its own mirror device at one unit, so the loads are biased for the original tail current, and twice that current pulls the outputs down until the stages no longer switch. The open_feedback_line and guard_ring_spacing patches were refreshed for the moved layout of the ring and of the channel script, and every patch still applies and is caught.

## Corner crossings

The specification's corners pair slow devices with the low supply and the cold, and fast devices with the high supply and the heat. This study runs the shortest bench of each block once at five corners that cross those ranges. The corners are not rows of the specification and do not run in CI.

| corner | transistors | VDD (V) | temperature (C) | res and cap |
|---|---|---|---|---|
| ss_3v6 | ss | 3.6 | -40 | high |
| ff_3v0 | ff | 3.0 | 85 | low |
| ss_rc_low | ss | 3.0 | -40 | low |
| ff_rc_high | ff | 3.6 | 85 | high |
| ss_3v0_hot | ss | 3.0 | 85 | high |

`studies/crossings/crossings.toml` includes the sign-off configuration and adds the five corners. You run the study with

    studies/crossings/run.sh

which runs the ring, depth, headroom and centre benches at the five crossings and at tt, ss_cold and ff_hot, two at a time, each with `signoff sim studies/crossings/crossings.toml BENCH --corner C --samples 0 -j 1` into its own folder `build/signoff/crossings.BENCH.C`. The depth and headroom benches run with `--schematic`, because they read device currents and extraction renumbers the devices. The ring and centre benches run on the extracted cells (RC extraction), and the centre bench runs the nominal channel only, without mismatch samples. The script fails when a run fails or a figure is missing, and prints the tables below. `studies/crossings/run.sh --table` prints the tables again from the run folders, and `studies/crossings/run.sh --self-test` checks the table code on figures that it writes itself. The tables come from its runs on this release's decks, the first seven corners in one run and ss_3v0_hot in a second (`studies/crossings/run.sh ss_3v0_hot`).

No block stops and no row is missed at any crossing. The supply and startup benches were not run at the crossings, and the tuning bench ran at ss_rc_low and ss_3v0_hot only (below).

### Ring

The ring bench runs the extracted ring cell alone from the disabled state, with its tail gate fed from 1 uA into one tail unit.

| corner | f_mhz | t_start_us | disabled_ok | tail_headroom_v | switch_share_pct | idd_ua | verdict |
|---|---|---|---|---|---|---|---|
| ss_3v6 | 7.523 | 0.344 | 1 | 1.605 | 0.124 | 8.820 | ok |
| ff_3v0 | 5.504 | 0.357 | 1 | 1.117 | 0.259 | 8.765 | ok |
| ss_rc_low | 7.387 | 0.330 | 1 | 1.122 | 0.195 | 8.773 | ok |
| ff_rc_high | 5.598 | 0.373 | 1 | 1.597 | 0.163 | 8.810 | ok |
| ss_3v0_hot | 5.311 | 0.368 | 1 | 1.056 | 0.304 | 8.802 | ok |

Every crossing runs inside the 4 to 16 MHz row and starts within 0.38 us of EN, well under 2 us. The tail devices keep at least 1.05 V of V_DS above V_Dsat. The ring draws 8.76 to 8.82 uA from its own supply. That is the ring alone, without the second ring, the transconductor and the bias mirror, so it does not judge the supply_current row.

### Transconductor

Both benches ran on the schematic, with the inputs about VDD/2 - 0.3 V. The headroom bench sweeps the input common mode and reads V_SD - V_Dsat of the upper tail level and of the pair devices. The depth bench sweeps the input over ±20 mV.

| corner | tail margin (V) | pair margin (V) | saturated common mode (V) | I0 (uA) | depth | verdict |
|---|---|---|---|---|---|---|
| ss_3v6 | 0.584 | 1.688 | 0 to 2.25 | 0.799 | ±7.13% | saturated |
| ff_3v0 | 0.539 | 1.187 | 0 to 1.89 | 0.805 | ±7.16% | saturated |
| ss_rc_low | 0.348 | 1.325 | 0 to 1.65 | 0.790 | ±8.56% | saturated |
| ff_rc_high | 0.777 | 1.547 | 0 to 2.49 | 0.811 | ±6.05% | saturated |
| ss_3v0_hot | 0.471 | 1.212 | 0 to 1.81 | 0.801 | ±6.12% | saturated |

Every device stays in saturation at the common mode at every crossing. The tails have the least margin at ss_rc_low and ss_cold, 0.348 V, because no DC current flows through the degeneration resistor and the low resistor moves only the depth. I0 stays within 1.3% of 0.8 uA at every crossing, because the bias chain sets it by unit counts.

The depth moves with the resistor against the device corner. At ss_rc_low it is ±8.56%, the largest of all eight corners, and at ff_rc_high ±6.05%, the smallest. No row holds the depth itself, but the design review's sketch gave 0.65 to 0.74% of ring nonlinearity at ±8 to 9% depth (Design review of the channel plan, DR-17), against the 0.7% that the architecture allows each ring (strand-tile architecture, Transconductor and bias). The tuning bench therefore ran there, with `signoff sim studies/crossings/crossings.toml tuning --corner C --samples 0 -j 1`:

| corner | ring A | ring B | fA - fB | fA - fB slope (Hz/uV) | slowest reading |
|---|---|---|---|---|---|
| ss_rc_low | 0.721% | 0.750% | 0.031% | 29.5 | 6.33 MHz |
| ss_3v0_hot | 0.453% | 0.463% | 0.033% | 15.7 | 4.60 MHz (ring A at -20 mV) |

At ss_rc_low both rings are above the 0.7% that the architecture allows a ring and within the 1% row, with 0.25% to spare. ss_3v0_hot is the slow, hot, low-supply point of the design review, where ring A runs at about 4.6 MHz on the -20 mV plateau. The earlier tuning bench read that ring as 0 MHz and nonlin_pct as 100%. With the plateaus sized for a 3.6 MHz ring it is read, and the curve is the straightest of all. The crossings are not corners of the configuration, because no row is missed there, and the margins are recorded here.

### Channel

The centre bench runs the extracted channel at zero input from the running bias.

| corner | fa_mhz | fb_mhz | ring_mismatch_pct | swing_a_v | swing_b_v | verdict |
|---|---|---|---|---|---|---|
| ss_3v6 | 6.794 | 6.795 | -0.0120 | 0.660 | 0.660 | ok |
| ff_3v0 | 5.110 | 5.111 | -0.0092 | 0.939 | 0.939 | ok |
| ss_rc_low | 6.636 | 6.636 | -0.0118 | 0.656 | 0.656 | ok |
| ff_rc_high | 5.219 | 5.220 | -0.0092 | 0.944 | 0.944 | ok |
| ss_3v0_hot | 4.755 | 4.756 | -0.0081 | 0.947 | 0.947 | ok |

Both rings run inside the 4 to 16 MHz row at every crossing. ss_3v0_hot gives the lowest centre frequency of the eight corners, 4.755 MHz for ring A, which is 0.755 MHz above the row's minimum and 0.464 MHz below ff_hot. Its centre window from 0.63 to 2.6 us holds 9.4 of its periods against the 6 that the count needs. The differential swing is least at the ss corners with the cold, 0.656 V at ss_rc_low against the detector's 0.5 V floor.

### Resistor and capacitor corners

The res and cap settings change only the kit's resistor and capacitor devices. In the extracted channel those are the nine res_high_po_0p69 devices of the degeneration resistor, its seven units and two dummies. The wiring resistance and capacitance of the extraction are fixed values in the netlist, so no corner of this study moves them. The ring bench therefore reads every figure at ss_rc_low exactly as at ss_cold, and at ff_rc_high exactly as at ff_hot, and the centre frequencies agree within 0.001 MHz. These two crossings move only the modulation depth.

### Comparison with the specification's corners

The same script ran the three corners of the specification. Their centre, depth and headroom figures agree with those in Results and in Sizing above, and their ring figures with the Ring cell note (Results).

| corner | ring f_mhz | ring t_start_us | centre fa_mhz, fb_mhz | tail margin (V) | depth |
|---|---|---|---|---|---|
| tt | 6.227 | 0.357 | 5.701, 5.701 | 0.565 | ±7.09% |
| ss_cold | 7.387 | 0.330 | 6.636, 6.636 | 0.347 | ±7.10% |
| ff_hot | 5.598 | 0.373 | 5.219, 5.220 | 0.778 | ±7.21% |
| ss_3v6 | 7.523 | 0.344 | 6.794, 6.795 | 0.584 | ±7.13% |
| ff_3v0 | 5.504 | 0.357 | 5.110, 5.111 | 0.539 | ±7.16% |
| ss_rc_low | 7.387 | 0.330 | 6.636, 6.636 | 0.348 | ±8.56% |
| ff_rc_high | 5.598 | 0.373 | 5.219, 5.220 | 0.777 | ±6.05% |
| ss_3v0_hot | 5.311 | 0.368 | 4.755, 4.756 | 0.471 | ±6.12% |

Some figures leave the range of the specification's corners. The centre frequency at ss_3v0_hot is 8.9% below ff_hot, and at ss_3v6 2.4% above ss_cold. The depth spreads from ±6.05% to ±8.56% against ±7.09 to ±7.21%. At ff_3v0 the pair margin is 1.187 V against at least 1.327 V, and at ss_3v0_hot the ring's tail headroom is 1.056 V against at least 1.122 V. None of them comes near a limit.
