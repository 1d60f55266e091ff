# Ring sizing and the frequency equations

The sizing script `sizing/ring_frequency.tcl` gives the oscillation frequency of a ring of N delay stages from the stage sizes, the tail current ISS and the output swing VSW at one corner of the specification. The stage is the source-coupled pair of Fig. 2 in the source-coupled-pair paper: an NMOS pair on a tail current ISS with PMOS loads that VBIAS holds in triode (Delay stage, section Devices). The script evaluates five equations of the paper, (2), (4) and (5) of Section II, the averaged equation (18) of Section III and the parasitic equation (26) of Section IV, and the project's own extension of (26). It also keeps the current tally of the channel's blocks against the specification's supply_current row.

ISS, VSW and N have the paper's meanings (Table I). VSW is the peak-to-peak swing of one output, which moves between VDD and VDD - VSW in the paper's Step 1.

## Running the script

You run the script with tclsh 8.6 from the project's root. It needs `PDK_ROOT` and ngspice unless you give it a saved model dump.

    tclsh sizing/ring_frequency.tcl --corner tt --stages 4 --iss 2e-6 --vsw 0.6 --wire-ff 10.8

| option | default | meaning |
|---|---|---|
| `--corner C` | required | tt, ss_cold or ff_hot |
| `--stages N` | 4 | delay stages in the ring, at least 2 |
| `--iss A` | 2e-6 | tail current of each stage |
| `--vsw V` | 0.6 | peak-to-peak swing of one output |
| `--wire-ff F` | 0 | wiring capacitance of one ring node in fF, used by the extension only |
| `--dump FILE` | | read the models from a saved dump instead of running ngspice |
| `--save-dump FILE` | | run ngspice and also save its output as a dump |
| `--tally` | | print the current tally alone |
| `--equations` | | print the frequencies alone, as the equations bench does for each ring and point |

The script prints every figure as `name = value` on a line of its own: the corner's supply and temperature, the model parameters at the corner's temperature, each capacitance in fF, the frequencies `f_eq2_mhz`, `f_eq4_mhz`, `f_eq5_mhz`, `f_eq18_mhz`, `f_eq26_mhz` and `f_ext_mhz`, and then the current tally at the ISS given (section Current tally). Invalid input stops it with a message and exit status 1. This covers fewer than two stages (a ring needs at least two differential stages with crossed feedback), an ISS or a VSW of zero or below, an unknown corner, a non-number and a dump that cannot be read. With two stages the script prints the paper's equations and a line saying that the extension has no finite switching period, because the extension's waveform needs at least three stages.

The arithmetic is in procs of the `::sizing` namespace (`capacitances`, `frequencies`, `waveform`, `extension`, `tally` and the dump parser), so a Tcl program or test can source the script and call them. The command line runs only when the script is the program itself.

## What the script reads

### Stage sizes

The sizes below are named values at the top of the script, taken from the signed-off stage (Delay stage, sections Devices and Layout).

| device | type | W/L (um) | fingers | drain area, perimeter |
|---|---|---|---|---|
| pair (M1, M2) | nfet_g5v0d10v5 | 8/4 | 2 of W = 4 um | Ad = 3.6 um2, Pd = 17.8 um (each finger has its own 0.45 um drain strip, 1.8 um2 and 8.9 um) |
| load (M3, M4) | pfet_g5v0d10v5 | 1/8 | 1 | Ad = 0.45 um2, Pd = 2.9 um |
| tail (M5) | nfet_g5v0d10v5 | 2/8 | 2 | not used by the equations |

### Model parameters

The kit's model cards hold expressions of corner parameters, so the script does not parse them. For each device it writes a one-device deck with `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` and the corner's process (tt, ss or ff), one pair finger (W = 4 um, L = 4 um) and one load (W = 1 um, L = 8 um), so that the kit picks the bin the stage uses. ngspice runs each deck in batch on one thread, and `showmod` prints the evaluated parameters.

The cards are BSIM4, which name the junction parameters per side. `showmod` prints `?????????` for the paper's cj, so the script reads cjs for Cj, cjsws for Cjsw, mjs, mjsws, pbs and pbsws for the grading coefficients and potentials, cgdo and toxe. It also reads cjswgs, mjswgs and pbswgs, and what the temperature correction needs: tnom, tempmod, tcj, tcjsw, tcjswg, tpb, tpbsw and tpbswg.

`showmod` prints the values at the card's tnom, which is 303.15 K (30 C, not 27 C), whatever the deck's temperature. With tempmod = 0, BSIM4 corrects the junctions as

    cjs(T) = cjs (1 + tcj (T - Tnom))        pbs(T) = pbs - tpb (T - Tnom)

and likewise cjsws with tcjsw, cjswgs with tcjswg, pbsws with tpbsw and pbswgs with tpbswg. The script applies the same correction and fails when tempmod is not 0. It also fails when a needed parameter is printed as `?`, is missing, is printed twice or is not a number, naming the parameter and the device, and when ngspice fails. Cox is 3.9 x 8.854e-12 F/m / toxe for each device type, which is 2.977 fF/um2 for the pair and 2.939 fF/um2 for the load.

The pair's deck also sweeps the finger's gate from 0 to 2.5 V above its source in 10 mV steps, with the source at VDD - 1.5 V, the drain at VDD - 0.5 V and the corner's temperature, and prints the gate charge qg and the drain current. Only the extension uses this table.

The parameters at each corner's temperature, as the script prints them from the saved dumps in `tests/cases/sizing/` (`tclsh sizing/ring_frequency.tcl --corner C --dump tests/cases/sizing/C.txt`), are below. mjs, mjsws and toxe do not change between corners.

| device | parameter | tt, 27 C | ss_cold, -40 C | ff_hot, 85 C | unit |
|---|---|---|---|---|---|
| pair | cjs | 8.29319e-4 | 9.09073e-4 | 7.21376e-4 | F/m2 |
| pair | cjsws | 8.63663e-11 | 9.75037e-11 | 7.33379e-11 | F/m |
| pair | pbs | 0.728712 | 0.81876 | 0.65076 | V |
| pair | pbsws | 0.29364 | 0.359973 | 0.236217 | V |
| pair | mjs, mjsws | 0.295, 0.037586 | 0.295, 0.037586 | 0.295, 0.037586 | |
| pair | cgdo | 2.75468e-10 | 2.64085e-10 | 2.87876e-10 | F/m |
| pair | toxe | 1.16e-8 | 1.16e-8 | 1.16e-8 | m |
| load | cjs | 7.38666e-4 | 7.34207e-4 | 7.25274e-4 | F/m2 |
| load | cjsws | 9.99716e-11 | 1.06006e-10 | 9.31295e-11 | F/m |
| load | pbs | 0.663713 | 0.77567 | 0.566795 | V |
| load | pbsws | 1 | 1 | 1 | V |
| load | mjs, mjsws | 0.33956, 0.24676 | 0.33956, 0.24676 | 0.33956, 0.24676 | |
| load | cgdo | 1.94171e-10 | 1.86147e-10 | 2.02917e-10 | F/m |
| load | toxe | 1.175e-8 | 1.175e-8 | 1.175e-8 | m |

A saved dump is the ngspice output of both decks in one file, with a first comment line naming the command that made it. You make one with `--save-dump` and read it with `--dump`.

## The equations as implemented

Every equation uses the same capacitances of one output node.

| term | formula | tt, N = 4 |
|---|---|---|
| Cin, gate of the next stage's pair device (Step 4) | (2/3) Wn Ln Cox,n | 63.50 fF |
| Cgdp, gate-drain of the load (Step 3) | (1/2) Wp Lp Cox,p | 11.76 fF |
| NMOS drain junction at V = VDD | Cjn Adn / (1 + VDD/pbn)^mjn + Cjswn Pdn / (1 + VDD/pbswn)^mjswn | 3.20 fF |
| PMOS drain junction at zero bias | Cjp Adp + Cjswp Pdp | 0.62 fF |
| pair overlap | Wn cgdo,n | 2.20 fF |

The equations are then the following.

| equation | as implemented |
|---|---|
| (18) | f = ISS / (2 N VSW (Cin + Cgdp)) |
| (26) | f = ISS / (2 N VSW (Cin + Cgdp + NMOS junction + PMOS junction + (1 + cos(pi/N)) Wn cgdo,n)) |
| (2) | f = ISS / (2 N CL VSW) |
| (4) | f = 1 / (2 N RL CL ln 2) |
| (5) | f = 1 / (2 N 0.8 R (CGD(N1) + CDB(N1) + CGD(P1) + CDB(P1) + Cin)) |

The paper leaves CL and RL open in (2) and (4). The script takes CL = Cin + Cgdp + the two drain junctions of (26), without the overlap term, so that (2) differs from (26) only by the overlap capacitance, as Section V of the paper says. RL is VSW / ISS, the load's resistance when it carries the whole of ISS at full swing. (5) uses the same R, CGD(N1) = Wn cgdo,n without the Miller factor, CGD(P1) = Cgdp and the junctions of (26), because Section V says that (5) holds the same parasitic capacitances as (26) except for the Miller effect. With these choices (4) is (2) divided by ln 2, and (5) is (2) divided by 0.8 with the overlap added once.

At tt with N = 4, ISS = 2 uA and VSW = 0.6 V the script gives 5.269, 7.601, 6.407, 5.536 and 5.029 MHz for (2), (4), (5), (18) and (26). A tcltest case works (26) out by hand from the written-out parameters at this point and holds the script to it within 1%.

## The extension of (26)

Equation (26) puts the extracted rings 16 to 48% slow, at every corner and over the whole sweep (see the equations bench below). Adding the extracted wiring capacitance to (26), one of the candidates of the plan, makes it slower still. Most of the error comes from two places that (26) does not model: the shape of the waveform, and the gate charge of a pair device that works near its threshold. The extension replaces those parts and adds the wiring, and it is printed as `f_ext_mhz`:

    f_ext = h(N) ISS / (2 N VSW C_ext)

with C_ext the sum of the terms below. Each term has a physical reason, and none is fitted to the measured errors.

**Waveform factor h(N).** Step 8 of the paper averages four quarter-period frequencies, which returns the slew estimate of (2) whatever the load resistance is. On this stage the pair steers ISS within a small part of the swing, and the load then settles the output. The replica (half the load's W/L at ISS/2) puts each load at the edge of saturation just as it carries ISS, so with the load's drop u in units of its overdrive, the triode law of the paper's equation (20) gives a load current of ISS (2u - u^2). The script integrates the paper's node equation (25) with that load over a whole period instead of assuming a sine: u rises at the rate (1 - u)^2 while the pair steers ISS to its side, falls at the rate u (2 - u) while the other side has it, and the next stage switches where the two sides of a stage cross. Both pieces have closed forms, and the script solves for the periodic waveform. h(N) is 1.283, 1.373, 1.407, 1.423 and 1.437 for 3, 4, 5, 6 and 8 stages. The same solution gives the two ends of the swing in units of the load's overdrive, which the next terms use. Two stages have no finite period under this model.

**Gate charge of the next pair device.** (2/3) Wn Ln Cox holds when the gate stays in strong inversion. At 1 uA a finger the pair's on-state gate-source voltage is 1.45 V at tt, near its threshold with the source at about 1.8 V, so the gate spends much of the swing in weak inversion, where its charge changes slowly. The script finds, in the gate charge table, the gate-source voltage at which a finger carries ISS/2 and takes the charge difference between it and one VSW lower, divided by VSW, for both fingers. The source stays put between these two states because the other device of the pair holds it. It subtracts Wn cgdo,n, which the overlap term already carries. This gives 51.1 fF at tt for ISS = 2 uA and VSW = 0.6 V, against 63.5 fF, and less for larger swings.

**Load gate-drain capacitance over its triode range.** (1/2) Wp Lp Cox is the value at zero drain-source voltage. As the load's drop grows towards its overdrive, the load approaches saturation, where its gate-drain capacitance vanishes. The script averages Meyer's triode value (2/3) Wp Lp Cox (1 - 1/(2 - u)^2) over the swing's range of u, which gives 9.0 to 10.1 fF against 11.76 fF.

**Junctions over the swing.** Each drain junction is taken as its charge between the ends of the swing divided by the swing, instead of at one bias: the NMOS drain between VDD - VSW and VDD, and the PMOS drain reverse-biased by the load's drop. This moves the total by less than 0.1 fF, and the script keeps it because it costs nothing.

**Overlap.** The Miller term (1 + cos(pi/N)) Wn cgdo,n of (26) stays.

**Wiring.** A ring node is one stage's OUTP and the next stage's INP, so its wiring is every capacitor on the OUTP pieces of the extracted stage plus every capacitor on its INP pieces (the pieces are named OUTP__* and INP__* with "rc" extraction), and likewise OUTN with INN. The stage gives 9.81 fF for the P node and 11.84 fF for the N node. The equations bench reads these from the extracted netlist that it simulates and passes their mean, 10.82 fF, to the script with `--wire-ff`.

The extension does not reach the 3% of the extended_equation_error row. Its largest error is 6.4% at tt, 11.9% at ss_cold and 11.1% at ff_hot over the long form, and it is 6.4% over the short form that CI runs. What it leaves out:

- The outputs peak 20 to 100 mV above VDD, which a load in triode cannot do alone. The likely cause is the next stage's common source, which follows the rising gate with a lag and pushes charge back through the pair's gate-source capacitance. The measured VSW includes this overshoot, and the extension uses it as measured.
- The pair switches over a finite range of input, while the waveform factor assumes a switch.
- The common-source node's own capacitance, and the load's departure from the square law.
- With VBIAS forced away from the replica's value, the load no longer reaches the edge of saturation at ISS, so the waveform factor's normalisation does not hold. The forced points of the long form show this at ss_cold and ff_hot.

## Current tally

The script's default run ends with the tally, and `tclsh sizing/ring_frequency.tcl --corner C --tally [--iss A]` prints it alone. It derives the bias chain's currents from IREF = 1 uA through its unit counts, and the rings' currents from ISS and the channel's four stages a ring. It sums them against the 25 uA of the specification's supply_current row.

The bias mirror is one NMOS row of W = 2 um, L = 8 um units, five in MNR and two in MNM, so MNM sinks 2/5 of IREF. That current comes from VDD through the transconductor's diode MPD, which is one unit of the tails' stacking. Each tail holds two such units and carries I0 = 2 x 2/5 IREF = 0.8 uA, which the script prints as `i0_ua`. The tails' current returns to VSS through the input pair and the output diodes, so the output diodes have no line of their own.

| block (strand-tile architecture, section Blocks) | derived as | at ISS = 2 uA | at ISS = 1.6 uA |
|---|---|---|---|
| bias mirror, MNR | IREF | 1 uA | 1 uA |
| bias diode, MNM through MPD | 2/5 IREF | 0.4 uA | 0.4 uA |
| transconductor | two tails of I0 = 4/5 IREF | 1.6 uA | 1.6 uA |
| ring A | 4 ISS | 8 uA | 6.4 uA |
| ring B | 4 ISS | 8 uA | 6.4 uA |
| replica A | ISS/2 | 1 uA | 0.8 uA |
| replica B | ISS/2 | 1 uA | 0.8 uA |
| total | 3 IREF + 9 ISS | 21 uA against 25 uA | 17.4 uA against 25 uA |

ISS is the `--iss` given, 2 uA by default, as for the equations. A stage's tail unit has twice the W/L of the output diode's stack, so the bias chain sets ISS = 2 I0 = 1.6 uA, and the last column is the tally at that ISS (`--iss 1.6e-6`).

Mirror ratios set every line, so the tally is the same at every corner, and the script says so in its output. `--tally` gave a total of 21 uA with exit status 0 at tt, ss_cold and ff_hot. A total above 25 uA prints a line `tally_over: the total of ... uA is above the 25 uA supply_current row` and exits with status 1, in the default run as well as with `--tally`. The 4 uA of headroom at ISS = 2 uA allows ISS up to 2.444 uA.

## The equations against the extracted rings

### Equations bench

The equations bench (`benches/equations.sp`, bench `equations`) runs rings of 3, 4, 5, 6 and 8 extracted stage cells side by side in one transient, 26 stages in all. Each ring's feedback is crossed between its last and its first stage. Each stage has an ideal tail source ISS into TAIL_SOURCE, and TAIL_GATE is held at 1.5 V so that the tail device stays saturated, as in the four-stage ring bench. Each ring's VBIAS comes from its own replica (W = 1 um, L = 16 um, diode-connected, fed ISS/2 by an ideal source). For the points where VBIAS is forced, a 1 Ohm resistor ties every ring's VBIAS to one source set to the replica's VBIAS at 2 uA plus an offset. Stage 1 of each ring starts from an unbalanced `.ic`. The control section loops over the sweep points with `alterparam` and `reset` and writes one wrdata file for each point, with the last stage's outputs of each ring, and a list of the points with the VBIAS they ran at.

The post script `benches/equations.py` measures each ring's frequency with the shared detector (`benches/frequency.py`, floor 0.5 V, half the designed differential swing) over 5 periods after 2 settling periods, and its VSW as the mean peak-to-peak of the last stage's P output over those 5 periods. It runs the sizing script once with `--save-dump` for the run's corner (`SIGNOFF_CORNER`), then with `--dump` for every ring and point with the measured ISS and VSW and the wiring of the extracted netlist that the run simulated. It prints one line for every ring and point (N, ISS, VBIAS, VSW, the mean top of the output, f_sim, the frequency over the whole window, each f_eq and its error) and the six figures `err_eq2_pct`, `err_eq4_pct`, `err_eq5_pct`, `err_eq18_pct`, `err_eq26_pct` and `err_ext_pct`. Each figure is the largest of 100 |f_eq - f_sim| / f_sim over the sweep. A ring that does not oscillate, a missing file or a line that does not parse stops the script with exit status 1, so the rows read as not measured.

The short form is what `signoff run` and CI run, at tt only, because the stretch rows name only tt: ISS = 1.5, 2 and 2.5 uA with the replica setting VBIAS, simulated for 3.8, 3.2 and 2.8 us. It took 157 s of one core here. The long form is for characterisation outside CI. You select it with `--at form=2`, which sets the deck's `form` parameter, and it never runs in a sign-off. It sweeps ISS over 1.25, 1.5, 2, 2.5, 3 and 4 uA with the replica, and VBIAS at ISS = 2 uA over offsets of -0.15, -0.1 and -0.05 V from the replica's value. It took 620 s at tt, 636 s at ss_cold and 508 s at ff_hot.

The settling and measured counts need 8 qualified crossings. In the short form at tt the 8-stage ring, the slowest, reaches its eighth 1.3 to 1.5 periods before the end of each window, and every ring found its 8 crossings at every point of the short form at tt and of the long form at every corner. The long form runs 9 us at 1.5, 2 and 2.5 uA, and there the 5 measured periods differ from the frequency over every qualified period after the settling count (printed as `f_whole_mhz`) by at most 0.026% at tt, 0.075% at ss_cold and 0.011% at ff_hot, the fixed count reading low. The forced points, which have no replica in the loop, differ by less than 0.001%, so the difference probably comes from the replica's VBIAS settling after the start.

VBIAS was forced only downwards from the replica's value. A first long-form run at tt with offsets of +0.1 and +0.2 V pushed the loads out of triode. The outputs of the 6- and 8-stage rings fell to 1.9 V and 1.0 V with +0.1 V, those of the 4- to 8-stage rings fell to between 0.7 V and ground with +0.2 V, where the 4- to 6-stage rings ran at 1.5 to 1.8 MHz, and the 8-stage ring found only 4 and 3 of its 8 qualified crossings. This is the collapse that the plan describes for a fixed VBIAS (strand-tile architecture, section Delay stage). A first run at ss_cold with ISS = 1 uA left the 3-stage ring below the detector's floor. The sweep above leaves both out.

#### Short form at tt

`signoff sim signoff/channel.toml equations --corner tt`

| figure | tt | row |
|---|---|---|
| err_eq2_pct | 43.18 | at most 10 |
| err_eq4_pct | 18.02 | at most 10 |
| err_eq5_pct | 30.90 | at most 10 |
| err_eq18_pct | 40.29 | at most 10 |
| err_eq26_pct | 46.07 | at most 10 |
| err_ext_pct | 6.40 | at most 3 |

Every stretch row of the equations misses. The points were the following (errors signed, f_eq - f_sim).

| ISS (uA) | N | VSW (V) | f_sim (MHz) | (2) | (4) | (5) | (18) | (26) | extension |
|---|---|---|---|---|---|---|---|---|---|
| 1.5 | 3 | 0.438 | 8.938 | -19.2% | +16.5% | -1.8% | -15.1% | -22.5% | -1.8% |
| 1.5 | 4 | 0.519 | 5.960 | -23.3% | +10.6% | -6.7% | -19.4% | -26.8% | +2.6% |
| 1.5 | 5 | 0.595 | 4.522 | -29.5% | +1.8% | -14.2% | -25.9% | -32.8% | +0.2% |
| 1.5 | 6 | 0.660 | 3.654 | -34.4% | -5.4% | -20.2% | -31.1% | -37.7% | -2.7% |
| 1.5 | 8 | 0.751 | 2.643 | -40.3% | -13.9% | -27.4% | -37.3% | -43.3% | -6.4% |
| 2 | 3 | 0.506 | 10.584 | -21.4% | +13.4% | -4.4% | -17.4% | -24.5% | -3.1% |
| 2 | 4 | 0.602 | 7.051 | -25.5% | +7.4% | -9.5% | -21.8% | -28.9% | +2.1% |
| 2 | 5 | 0.695 | 5.354 | -32.0% | -1.9% | -17.3% | -28.6% | -35.3% | -0.2% |
| 2 | 6 | 0.771 | 4.328 | -36.9% | -8.9% | -23.2% | -33.7% | -40.0% | -2.9% |
| 2 | 8 | 0.872 | 3.132 | -42.1% | -16.5% | -29.6% | -39.2% | -45.1% | -6.0% |
| 2.5 | 3 | 0.567 | 12.013 | -22.6% | +11.6% | -5.9% | -18.7% | -25.7% | -3.2% |
| 2.5 | 4 | 0.678 | 8.006 | -27.2% | +5.0% | -11.5% | -23.5% | -30.5% | +2.2% |
| 2.5 | 5 | 0.787 | 6.084 | -34.0% | -4.7% | -19.7% | -30.6% | -37.1% | -0.2% |
| 2.5 | 6 | 0.872 | 4.918 | -38.6% | -11.4% | -25.3% | -35.5% | -41.6% | -2.7% |
| 2.5 | 8 | 0.978 | 3.556 | -43.2% | -18.0% | -30.9% | -40.3% | -46.1% | -5.4% |

#### Long form at every corner

`signoff sim signoff/channel.toml equations --corner C --at form=2`

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| err_eq2_pct | 43.60 | 45.36 | 41.86 |
| err_eq4_pct | 23.62 | 21.48 | 26.42 |
| err_eq5_pct | 31.41 | 33.47 | 29.39 |
| err_eq18_pct | 40.74 | 42.23 | 39.34 |
| err_eq26_pct | 46.47 | 48.02 | 44.96 |
| err_ext_pct | 6.41 | 11.86 | 11.14 |
| err_ext_pct, replica points only | 6.41 | 11.86 | 8.75 |
| err_ext_pct, forced VBIAS only | 6.24 | 8.30 | 11.14 |

The largest errors of (2), (18) and (26) sit at the largest swings (8 stages, 2.5 to 4 uA), and those of (4) at the smallest (3 stages, VBIAS 0.15 V below the replica's value). The extension errs most on the 8-stage ring at tt and ss_cold and on the 4-stage ring at ff_hot. It reads low at ss_cold (down to -11.9% for 8 stages at 1.25 uA) and high at ff_hot (up to +11.1% for 4 stages with VBIAS 0.15 V below the replica's value).

The frequency of every ring follows ISS less than linearly, as in Fig. 7(a) of the paper. At tt the 4-stage ring runs at 5.342, 7.051 and 10.369 MHz at 1.25, 2 and 4 uA, while its swing grows from 0.473 to 0.880 V. Lowering VBIAS lowers the swing and raises the frequency, and there (26) comes closer: for 3 stages at 2 uA at tt it errs by -24.5% with the replica (VSW = 0.506 V) and by -17.8% at -0.15 V (VSW = 0.418 V).

### Four-stage ring bench at every corner

The four-stage ring bench (ISS = 2 uA ideal, replica VBIAS) run with `signoff sim signoff/channel.toml ring4 --corner C` gave the frequency and the top_v and bottom_v of one last-stage output. VSW is top_v - bottom_v, and the equations are evaluated with `tclsh sizing/ring_frequency.tcl --corner C --dump tests/cases/sizing/C.txt --stages 4 --iss 2e-6 --vsw VSW --wire-ff 10.8218`.

| corner | f_sim (MHz) | VSW (V) | (2) | (4) | (5) | (18) | (26) | extension |
|---|---|---|---|---|---|---|---|---|
| tt | 7.052 | 0.602 | 5.251, -25.5% | 7.576, +7.4% | 6.386, -9.4% | 5.518, -21.8% | 5.013, -28.9% | 7.199, +2.1% |
| ss_cold | 8.135 | 0.526 | 5.973, -26.6% | 8.617, +5.9% | 7.273, -10.6% | 6.315, -22.4% | 5.714, -29.8% | 7.810, -4.0% |
| ff_hot | 6.437 | 0.656 | 4.852, -24.6% | 7.001, +8.8% | 5.893, -8.5% | 5.063, -21.3% | 4.621, -28.2% | 6.875, +6.8% |

### Against the paper's finding

Section V of the paper finds that (26) has the least error against its simulated rings, that (4) overestimates the frequency, and that (26) is most accurate at low ISS and high VSW. On the extracted rings of this project the order is reversed. (26) has the largest error of the five at every corner, because it adds the junction and overlap capacitance to the slew estimate of (2), which is already too slow. (4) comes closest, and (5) next, because their factors of 1/ln 2 = 1.44 and 1/0.8 = 1.25 happen to stand in for the waveform factor h(N) of 1.28 to 1.44 that (2) lacks. (26) errs less at low ISS, as in the paper, but also at low VSW, where the paper found it least accurate. Its error grows with VSW because the paper's constant gate capacitance grows more wrong as the swing takes the pair's gate further below threshold. The paper's rings ran in a 1.8 V, 0.18 um process, and its Step 4 capacitance assumes a gate in strong inversion.

### The ring bench

Note that this table was made with the ring cell of the previous release, whose replica was one W = 1 um, L = 16 um device fed by one tail unit, and it was not rerun after the replica and its mirror device became four-level stacks. The present ring's bench figures are in Ring cell, section Results.

The ring bench (bench `ring`, Ring cell, section Testbench) simulates the extracted ring cell from its own mirror, with its replica, enable switches, pull-downs and the 10 fF counter load on OUTP and OUTN. It prints iss_ua, the ring's supply current divided by 4.5 (four tails of ISS and the replica's ISS/2), and vsw_v, the mean single-ended peak-to-peak swing of the outputs of stages 1 to 3 over its measured periods. The ring's nodes are not equal: the extracted wiring of the inner nodes is 16.4 to 17.6 fF, and stage 4's outputs carry 25.6 and 29.9 fF plus the counter's 10 fF (Ring cell, section Layout). The extension is given the mean over the eight nodes, 22.21 fF, which is the extracted wiring summed on every piece of each node in `build/extracted/ring.spice` (written by `signoff extract signoff/channel.toml ring`) with the two 10 fF loads spread over the eight nodes. The pull-downs and balance devices add drain junction and overlap capacitance to every node, which none of the equations holds.

The figures come from `signoff sim signoff/channel.toml ring --corner C`, and the equations from `tclsh sizing/ring_frequency.tcl --corner C --dump tests/cases/sizing/C.txt --stages 4 --iss ISS --vsw VSW --wire-ff 22.21`.

| corner | f_sim (MHz) | ISS (uA) | VSW (V) | (2) | (4) | (5) | (18) | (26) | extension |
|---|---|---|---|---|---|---|---|---|---|
| tt | 6.015 | 1.962 | 0.586 | 5.290, -12.1% | 7.632, +26.9% | 6.433, +7.0% | 5.559, -7.6% | 5.050, -16.0% | 6.306, +4.8% |
| ss_cold | 6.937 | 1.950 | 0.507 | 6.048, -12.8% | 8.726, +25.8% | 7.365, +6.2% | 6.395, -7.8% | 5.786, -16.6% | 6.912, -0.4% |
| ff_hot | 5.491 | 1.972 | 0.642 | 4.885, -11.0% | 7.048, +28.3% | 5.932, +8.0% | 5.097, -7.2% | 4.652, -15.3% | 5.993, +9.1% |

The paper's equations come closer to the ring cell than to the four-stage ring bench, because the ring cell's extra wiring and devices, which they leave out, slow the ring by about as much as their gate capacitance overstates. The extension, which holds the wiring, errs by -0.4 to +9.1%, which is more than on the four-stage ring at ss_cold and ff_hot. A ring of unequal nodes is not the uniform ring that every equation describes, so this table is a check of the script against the channel's own ring and not part of the stretch rows, which read the equations bench.

## Sigma allocation of the current path

The ring_mismatch row holds 3 sigma of (fA - fB) / mean(fA, fB) at zero input to 4%, over 40 samples at tt, ss_cold and ff_hot. Every device that carries the current of one ring and not the other moves that ring's frequency, each with its own sensitivity, so the mismatch budget is spent on the current path more than on the stage pairs (strand-tile architecture, section Transconductor and bias). The aim is 1% sigma at ss_cold, where the kit's mismatch weighs most (Review cases from the second reading of the plan, Case 5). This section gives each device group of the channel's schematic its measured sensitivity and its share of sigma at ss_cold.

### Running the study

The study script `sizing/sigma_study.py` (Python 3, standard library and the shared detector) reads the channel's schematic netlist, which `make netlists` writes to `build/netlist/channel.spice`. You run it from the project's root with `PDK_ROOT` set and ngspice on your PATH.

    python3 sizing/sigma_study.py --corner ss_cold --samples 40 --workers 4

| option | default | meaning |
|---|---|---|
| `--corner C` | ss_cold | tt, ss_cold or ff_hot |
| `--samples N` | 40 | seeds 1 to N, at least 2 |
| `--groups LIST` | all | comma-separated group keys (table below) and `all_on`, or all |
| `--workers N` | 2 | ngspice runs at a time, 1 to 4, each on one thread |
| `--sensitivity` | | run the sensitivities instead of the samples |
| `--step S` | 1 | step of every sensitivity knob, in % of current or in mV |
| `--supply` | | measure the VDD current instead of the samples |
| `--list` | | print the groups with their instances, gate areas and the kit's sigma of VT |
| `--netlist FILE` | build/netlist/channel.spice | the netlist to read |

The script flattens the netlist into one line for every kit device, named by its path (for example `xringa.x1.xm5`, the tail unit of stage 1 in ring A). It drives the channel from the disabled state, with EN low until 0.1 us, both inputs at the benches' common mode of VDD/2 - 0.3 V, 1 uA into IREF from VDD, 10 fF on each output, `reltol=1e-4 rshunt=1e12`, a 0.5 ns step cap and 3 us of simulated time. Both rings are measured with the shared detector (floor 0.5 V, 3 settling and 7 measured periods). Each run has its own folder, `build/sigma/CORNER/GROUP/seed_NN` for the samples, and the script keeps a copy of the netlist it read in `build/sigma/CORNER/channel.spice`. The samples use the kit's sections with mismatch (tt_mm, ss_mm, ff_mm) and redraw it with `setseed N` and `mc_source`. Note that these sections hold nominal resistance and capacitance, so the study runs ss_cold without the high resistance and capacitance of the specification's corner.

The channel's benches start from the running bias instead, with EN high at the operating point and low from 21 to 31 ns. The study keeps its own start from the disabled state, which still works with the load switches that cut the N-side loads while EN is low. In a side check on three all-on seeds at ss_cold, the two starts gave errors within 0.007% of each other, and each within 0.007% of its reading after 12 settling periods.

The study stops with exit status 1 and a message at the first failure. This covers a ring that reads 0, a failed or short ngspice run, an error line in the ngspice log, a netlist line that is not a subcircuit instance or does not parse, a fet in no group or in two, and a group pattern that matches nothing.

### Mismatch of parallel units

The kit draws a threshold shift for every device with a sigma of 8.2 mV um (nfet_g5v0d10v5) or 12 mV um (pfet_g5v0d10v5) divided by sqrt(W L mult), where `mult` is a parameter of the kit's device subcircuit. xschem writes only `m=N`, which leaves `mult` at 1, so the N parallel units of a schematic device share one draw with the sigma of a single unit, sqrt(N) too large. The study therefore writes `mult=N` right after every `m=N`, which gives each group of parallel units the sigma of N independent units, as the extracted layout has with one device for every finger. A schematic run through signoff (`--schematic`) reads the netlist as xschem writes it, so its mismatch samples overstate the mismatch of every device with more than one unit.

To let one group alone carry mismatch, the script sets `mult` to 1e8 times `m` on every other fet. This leaves their currents unchanged and their mismatch 1e4 times smaller. The group's sigma of (fA - fB) / mean(fA, fB) is then its share, and `all_on` runs every device with its mismatch. Because every device keeps its draw from run to run of one seed, the all-on error of a seed should equal the sum of that seed's group errors, and the script prints the difference (`superposition_rms_pct`, `superposition_max_pct`).

Sigma is the sample standard deviation (n - 1) of the 40 errors, as signoff uses, and it carries a standard error of about 11%.

### Groups

The gate area per side is the sum over the devices of one ring (or one side of the transconductor), and the kit's sigma of VT per side treats a stack of series levels as one device of that area. `python3 sizing/sigma_study.py --list` prints the instances of every group. The sizes below are those of the netlist that the study read.

| group | instances | structure | gate area per side | kit sigma of VT per side |
|---|---|---|---|---|
| gm_tail, transconductor tails | xgm.xmta1, xmta2 (side A), xmtb1, xmtb2 (side B) | pfet, 2 series levels of 2 units W/L = 16/8 | 512 um2 | 0.53 mV |
| gm_pair, input pair | xgm.xmina, xminb | pfet, 4 units W/L = 16/4 each | 256 um2 a device | 0.75 mV a device, 1.06 mV of pair offset |
| diode, output diodes | xgm.xmda1 to xmda4, xmdb1 to xmdb4 | nfet, 4 series levels of one W/L = 8/8 device | 256 um2 | 0.51 mV |
| replica_mirror, replica mirror devices | xringa.xmmr1 to xmmr4, xringb.xmmr1 to xmmr4 | nfet, 4 series levels of one W/L = 8/8 device | 256 um2 | 0.51 mV |
| replica, replicas | xringa.xmrep1 to xmrep4, xringb.xmrep1 to xmrep4 | pfet, 4 series levels of one W/L = 4/16 device | 256 um2 | 0.75 mV |
| stage_tail, tail units | xringa.x1.xm5 to x4.xm5, likewise in xringb | nfet, 2 units W/L = 2/8 in each stage | 32 um2 a stage | 1.45 mV a stage |
| stage_load, stage loads | xm3 and xm4 of every stage | pfet, 1 unit W/L = 1/8, 8 in a ring | 8 um2 a load | 4.24 mV a load |
| stage_pair, stage pairs | xm1 and xm2 of every stage | nfet, 2 units W/L = 4/4 | 32 um2 a device | 1.45 mV a device |
| gm_diode, transconductor bias diode | xgm.xmpd1, xmpd2 | pfet, 2 series levels of one W/L = 16/8 unit | 256 um2, shared by both sides | 0.75 mV |
| bias, bias mirror | xbias.xmnr, xmnm | nfet, 5 and 2 units W/L = 2/8 | 80 and 32 um2, shared by both sides | 0.92 and 1.45 mV |
| switch | enable switches, load switches (xmsl1 to xmsl8), pull-downs, balance devices and the EN inverter of both rings | single units of 0.5 and 1 um2 | | |

The diode MPD sets both transconductor tails, so its mismatch moves both sides alike, as the bias mirror's does. It has a group of its own, outside gm_tail, whose share comes from the difference between the two sides, and outside bias, so that the study reads the two shared parts apart.

### Sensitivities

The sensitivities come from runs without mismatch (kit section ss at -40 C and 3.0 V for ss_cold). Each knob moves one quantity of ring A by one step up and one step down, and the figure is the central slope of 100 (fA - fB) / mean(fA, fB), so a positive value means that ring A runs faster. The script first runs an operating point with EN high to find the currents that the knobs scale. At ss_cold these are 0.7899 uA in ring A's replica mirror, 1.5948 uA in a tail unit and 0.7901 uA in the output diode and in the transconductor tail of side A.

    python3 sizing/sigma_study.py --corner ss_cold --sensitivity --workers 2

The tt and ff_hot columns come from the same command with `--corner tt` and `--corner ff_hot`.

| knob | how it is applied | ss_cold | tt | ff_hot |
|---|---|---|---|---|
| replica feed | current source across ring A's replica mirror stack (VBIAS_A to VSS), +/-1% | +0.500 %/% | +0.502 %/% | +0.502 %/% |
| tail current, four units | current source across each of ring A's four tail units, +/-1%, switched with EN | +0.018 %/% | +0.033 %/% | +0.041 %/% |
| tail current, one unit | the same on stage 1's tail unit alone | +0.006 %/% | +0.010 %/% | +0.013 %/% |
| common current I0 | current source from VDD into ring A's output diode, which moves the tails and the replica together, +/-1% | +0.516 %/% | +0.531 %/% | +0.539 %/% |
| transconductor tail | current source from VDD into side A's source node, across its tail stack, +/-1% | +0.339 %/% | +0.334 %/% | +0.330 %/% |
| replica VT | every load gate of ring A held 1 mV below VBIAS_A, as a replica with 1 mV more of VT magnitude | +0.117 %/mV | +0.100 %/mV | +0.090 %/mV |
| one load VT | the gate of stage 1's load XM3 alone held 1 mV below VBIAS_A, as a load with 1 mV less of VT magnitude | +0.0149 %/mV | +0.0126 %/mV | +0.0112 %/mV |
| input offset | 1 mV of differential input, INP above INN | +0.400 %/mV | +0.378 %/mV | +0.355 %/mV |

The replica's threshold cannot take a series source inside a diode. A replica whose VT magnitude is 1 mV larger carries its current with its gate 1 mV lower, and every load gate follows the replica's gate. The study therefore puts a 1 mV source between VBIAS_A and the load gates, which moves the loads exactly as that replica would while the replica and its current stay as they are.

The knobs add up at this step. The common current moves the replica feed and the four tails together, and 0.500 + 0.018 = 0.518 against the measured 0.516 at ss_cold. At ss_cold the upward and downward steps give slopes within 2% of each other, and the script's second reading after 12 settling periods (the `_late` figures, on 4.5 us runs) lies within 1.6% of the first. The tail units are the exception in both, with small slopes that read 0.015 and 0.021 for four units up and down, and 0.015 after 12 settling periods.

The tail sources follow EN. A first version of the knob used a plain source, which kept flowing while EN was low and charged the tail's source node above the open switch. The kick that this node gave the tail gates when EN rose outlasted the 3 settling periods, and on an earlier schematic stage 1's tail unit alone read -0.38 %/% after 3 settling periods and about -0.06 %/% after 12.

The replica feed and the tail current depend on the ratio of the tail current to the replica's current, which sets where the loads sit against the edge of saturation. Here a tail unit carries 2.02 times the replica's current at ss_cold, 2.08 at tt and 2.14 at ff_hot (`tail_to_replica`, 2.0189, 2.0809 and 2.1398), close to the 2 that the replica's size assumes, and the tail current alone hardly moves the ring. An earlier schematic, whose tail unit carried 2.31 times the replica's current at ss_cold, gave +0.787 for the replica feed and -0.220 for the four tails with the same command. The replica feed near 0.5 is close to the 0.59 of the second-review study (strand-tile architecture, section Transconductor and bias).

### Allocation at ss_cold

`python3 sizing/sigma_study.py --corner ss_cold --samples 40 --workers 2` ran 480 transients (11 groups and all_on, 40 seeds each) in 34 minutes 38 seconds, on a machine that other runs kept busy.

| line | gate area per side | sensitivity used | predicted share | measured share (sigma) | mean | of the variance |
|---|---|---|---|---|---|---|
| input pair (gm_pair) | 256 um2 a device | input offset, +0.400 %/mV | 0.425% | 0.540% | +0.047% | 37% |
| output diodes (diode) | 256 um2 | common current, +0.516 %/% | 0.289% | 0.364% | -0.056% | 17% |
| replica mirror devices (replica_mirror) | 256 um2 | replica feed, +0.500 %/% | 0.280% | 0.364% | -0.025% | 17% |
| transconductor tails (gm_tail) | 512 um2 | transconductor tail, +0.339 %/% | | 0.342% | +0.065% | 15% |
| stage loads (stage_load) | 8 loads of 8 um2 | one load VT, +0.0149 %/mV | 0.253% | 0.309% | +0.005% | 12% |
| replicas (replica) | 256 um2 | replica VT, +0.117 %/mV | 0.124% | 0.159% | +0.021% | 3% |
| tail units (stage_tail) | 4 units of 32 um2 | one tail unit, +0.006 %/% | 0.019% | 0.018% | +0.002% | 0.04% |
| stage pairs (stage_pair) | 8 devices of 32 um2 | | | 0.004% | 0.000% | 0% |
| switches (switch) | | | | 0.003% | +0.001% | 0% |
| transconductor bias diode (gm_diode) | shared by both sides | | | 0.0001% | 0.0001% | 0% |
| bias mirror (bias) | shared by both sides | | | 0.0001% | 0.0001% | 0% |
| root-sum-square of the shares | | | | 0.891% | | |
| all devices (all_on) | | | | 0.839% | +0.058% | |

The predicted share is sqrt(2) times the sensitivity times the spread of one side, because ring A and ring B each draw their own devices. The spread of a current is the kit's sigma of VT times gm/Id. The table takes 7.72 /V for the NMOS devices, the ss_cold figure of a W = 2 um, L = 8 um device at 1 uA (Review cases from the second reading of the plan, Case 5), while the output diodes and the replica mirror devices here carry 0.79 uA at the same W/L. The tail units count as four independent units of the one-unit sensitivity, and the loads as eight of the one-load sensitivity measured on stage 1. The transconductor tails have no prediction, because the gm/Id of their stack was not measured. Their share implies a spread of 0.71% of a side's tail current.

The tail units agree with their prediction within 5%, and the other predicted lines measure 22 to 30% above their predictions. A side check printed every device's drawn threshold shift (delvto) from an operating point of each seed's all-on deck, and it accounts for most of the difference:

- The input pair's errors follow the difference of its two devices' draws with a correlation of 1.000 and a slope of 0.406 %/mV, against the knob's 0.400 %/mV. Over seeds 1 to 40 that difference has a sigma of 1.33 mV, against the kit's 1.06 mV, so the pair's excess is the draw. The same group over seeds 41 to 80 reads 0.440%, within 4% of the prediction, and 0.491% over all 80 (`--groups gm_pair --samples 80`).
- The output diodes and the replica mirror devices follow the mean draw of their own stacks, whose spread is within 6% of the kit's, at 0.47 and 0.45 %/mV, where their sensitivities and 7.72 /V give 0.40 and 0.39 %/mV. Their stacks at 0.79 uA therefore work near 9 /V.
- The replicas follow the mean draw of their stacks at 0.151 %/mV, against the 0.117 %/mV of the knob, which moves the load gates and leaves the replica stack as it is.

The loads read 22% above their prediction, which takes every load to have the sensitivity of stage 1's XM3. No other load was measured.

The shares add in squares to 0.891%, and all devices together give 0.839% with a mean of +0.058%. Summed over the groups, each seed's errors give its all-on error within 0.061% (0.019% rms, `superposition_max_pct` and `superposition_rms_pct`), so the rings respond linearly to this much mismatch. The two totals still differ, because over 40 seeds the groups' errors are not uncorrelated. Computed from the study's printed samples, the correlations between the seven groups with shares above 0.01% run from -0.38 to +0.21, which is ordinary for 21 pairs of independent draws (standard error about 0.16), and their cross terms take 0.089 %² from the 0.794 %² of the shares.

| figure | ss_cold, schematic with mult | target |
|---|---|---|
| sigma, all devices | 0.839% | 1% (aim) |
| sigma, root-sum-square of the shares | 0.891% | 1% (aim) |
| 3 sigma, all devices | 2.52% | 4% (ring_mismatch row) |
| mean + 3 sigma, all devices | 2.57% | 4% (ring_mismatch row) |

Both totals meet the 1% aim, the all-on sigma by 16% and the root-sum-square by 11%, which is about the 11% standard error of a 40-sample sigma. The row passes at ss_cold on the schematic with 1.43% to spare. signoff judges a 3sigma row on mean - 3 sigma and mean + 3 sigma (signoff's help on the specification table), so the mean counts as well. The same command on an earlier schematic, with the replica at 144 um2 and the tail ratio of 2.31, gave 1.118% all on and 0.964% as the root-sum-square.

The samples have not been run at tt or ff_hot, nor on the extracted channel. The sensitivities and the supply current were run at all three corners.

### Sizing the dominant terms

The input pair holds 37% of the variance, and the output diodes, the replica mirror, the transconductor tails and the loads hold 12 to 17% each. The loads belong to the signed-off stage, where their size also sets the swing and part of the node capacitance (Delay stage, section Devices), so they stay as they are. The kit's sigma falls as 1/sqrt(area), so doubling the gate area of the input pair and of the transconductor tails would bring their shares to about 0.38 and 0.24%, and the root-sum-square to about 0.77%. With the input pair at its predicted 0.425% instead of its drawn 0.540%, the root-sum-square would be 0.83% as the design stands. This is arithmetic on the table above and has not been simulated.

## Current tally at every corner

The sizing script's tally (section Current tally) derives every line from IREF through mirror ratios and gives 21 uA at ISS = 2 uA and 17.4 uA at the bias chain's ISS of 1.6 uA, at every corner.

    tclsh sizing/ring_frequency.tcl --corner C --tally
    tclsh sizing/ring_frequency.tcl --corner C --tally --iss 1.6e-6

| block | tally at tt, ss_cold and ff_hot, ISS = 2 uA | ISS = 1.6 uA |
|---|---|---|
| bias mirror, MNR | 1 uA | 1 uA |
| bias diode, MNM through MPD | 0.4 uA | 0.4 uA |
| transconductor | 1.6 uA | 1.6 uA |
| ring A, ring B | 8 uA each | 6.4 uA each |
| replica A, replica B | 1 uA each | 0.8 uA each |
| total | 21 uA against 25 uA | 17.4 uA against 25 uA |

`python3 sizing/sigma_study.py --corner C --supply` runs the channel's schematic without mismatch (kit section tt, ss or ff) with EN rising at 0.1 us, both inputs at VDD/2 - 0.3 V and IREF from VDD, and averages the VDD current over ring A's 7 measured periods.

| corner | averaged over | VDD current | row |
|---|---|---|---|
| tt | 0.839 to 1.822 us | 18.01 uA | at most 25 uA |
| ss_cold | 0.771 to 1.623 us | 17.35 uA | at most 25 uA |
| ff_hot | 0.879 to 1.946 us | 18.60 uA | at most 25 uA |

The schematic draws 0.05 uA less than the tally at ISS = 1.6 uA at ss_cold, and 0.61 and 1.20 uA more at tt and ff_hot. The operating points of the sensitivity runs above give the reason. The transconductor tails carry 0.790, 0.802 and 0.811 uA at ss_cold, tt and ff_hot, close to I0 = 0.8 uA, but a tail unit carries 2.02, 2.08 and 2.14 times that (1.595, 1.670 and 1.738 uA), where the tally assumes twice I0. The rings' tail units therefore hold nearly all of the difference. Adding the tally's bias lines to the tails, tail units and replicas of these operating points gives 17.32, 17.97 and 18.55 uA, within 0.06 uA of each measured current. These runs use the kit's nominal resistance and capacitance at every corner, and the degeneration resistor carries no DC current at zero input.
