# Review cases from the second reading of the plan

Five cases were filed against the plan without simulation. Each one has been checked here with a short schematic run, and this page gives the verdict, the figures, the fix and the rule to write into the part that will carry it. The design review table in this folder follows each case to the test or run that covers it and gives its state.

## Running the studies

The decks are in benches/review/. Run them all with

    benches/review/run.sh

which needs PDK_ROOT, writes into a temporary folder that it deletes, keeps no waveforms and prints every figure quoted below under its case number. It takes about 2.5 minutes on one core. Every ngspice run uses one thread, reltol=1e-4, rshunt=1e12 and a 0.5 ns step cap.

Every deck uses the probe's delay stage from the channel architecture (section Delay stage). The pair devices are W = 8 um, L = 4 um, the loads are W = 1 um, L = 8 um, and each ring's replica is W = 1 um, L = 16 um at ISS/2 with ISS = 2 uA. The devices are schematic devices from the kit. The tail sources are ideal unless a case says otherwise. The difference gain of fA - fB is taken as 27 Hz/uV, the figure that the cases use and that the probe's tuning points give at ±6% of ISS over ±20 mV.

Nothing was extracted. The transconductor, the bias mirror, the real tail mirrors and the channel were not simulated, so every figure below is for the ring alone.

## Summary

| case | verdict | key figure | part that carries the fix |
|---|---|---|---|
| 1. ring locking near balance | holds for the plan | lock range 0.027% of f0 at 0.1 fF, inputs within 78 uV of balance | centre bench and ring layout |
| 2. balanced disabled state | holds for the plan | stage 1 holds 0.2 to 3 uV with EN low | ring enable scheme |
| 3. ripple bench passes by symmetry | holds for the plan, 59 dB figure wrong | ring supply sensitivity 2.56%/V, 61.9 dB at full scale with 4% mismatch | ripple bench |
| 4. ring noise left out | holds for the plan | rings' own noise 4.7 uVrms at the input | noise bench |
| 5. mismatch only at tt | fixed in the specification | sigma rises 1.20 times at ss_cold | centre bench and sizing notes |

## Case 1. Rings locking near balance

Two probe rings run side by side. Ring B's tail and replica currents are 3% or 10% above ring A's, and a capacitor of 3 fF or 10 fF couples node a1p of ring A to node b1p of ring B. Each pair of currents is also run without the capacitor. Each ring is averaged over 200 periods after 8 us, and the lock range follows from Adler's relation, the square root of the free difference squared minus the pulled difference squared.

| coupling | free fB/fA - 1 | pulled fB/fA - 1 | lock range |
|---|---|---|---|
| 10 fF | 5.645% | 4.945% | 2.72% of f0 |
| 3 fF | 1.722% | 1.536% | 0.78% of f0 |

The lock range scales with the coupling within 5% between the two runs, at 0.27% of f0 per fF. At 0.1 fF it is 0.027% of f0 (2.1 kHz), so inputs within 78 uV of the balance point read as no change. The case estimated 0.07%, which is 2.6 times too large, but the dead zone is still 39 times the 2 uVrms noise row. The balance point lies inside the input range whenever the rings meet their mismatch row, because 4% of f0 corresponds to 11.6 mV of input.

The verdict is that the case holds for the plan. The suggested extracted run cannot show the lock, though. The pull-in time constant at 0.1 fF is 1/(2π × 2.1 kHz), about 76 us, so a 3 us run started at several phases shows only the free-running spread. A later study ran the extracted channel near its balance point for 80 us at three relative phases, and fA - fB followed the input at every phase (Channel, section Locking near balance).

**Fix.** Bound the coupling instead of simulating the lock. A script of the centre bench reads the extracted channel netlist, sums every capacitance between a ring A net and a ring B net, and multiplies the sum by 0.27% of f0 per fF. The layout keeps the two rings apart with a grounded guard ring between them.

**Rule for the centre bench.** The extracted capacitance between ring A nets and ring B nets must total less than 2.5 aF, which keeps the lock range below 2 uV of input at 27 Hz/uV. Note that coupling through the supply and the substrate does not appear in the extracted netlist, so this check does not bound it.

## Case 2. The disabled state

One probe ring gets NMOS tail devices (W = 2 um, L = 8 um) fed from a diode that keeps running, NMOS enable switches (W = 2 um, L = 0.5 um) in series with the four tails and with the replica feed, and NMOS pull-downs (W = 1 um, L = 0.5 um). Three schemes are run at each corner. The plan's scheme pulls S1N low. The second scheme pulls S1N, S2N, S3N and S4N low. The third does the same and keeps the replica current on while EN is low. An operating point with EN low gives each stage's differential voltage, and a transient from that state with EN rising at 0.2 us gives the start time, measured until stage 4 has passed +0.3 V and -0.3 V twice each.

| corner | scheme | VBIAS | stage 1 to 4 differential (mV) | start after EN |
|---|---|---|---|---|
| tt | S1N only (plan) | 2.63 V | 0.0002, 49, 948, 1347 | 0.60 us |
| ss_cold | S1N only (plan) | 2.15 V | 0.0002, 460, 1298, 1535 | 0.63 us |
| ff_hot | S1N only (plan) | 2.95 V | 0.003, 23, 47, 61 | 0.84 us |
| tt | every stage | 2.63 V | 2380, 3283, 3283, 3283 | 0.65 us |
| ss_cold | every stage | 2.15 V | 1627, 2962, 2962, 2962 | 0.59 us |
| ff_hot | every stage | 2.95 V | 3580, 3599, 3599, 3599 | 0.62 us |
| tt | every stage, replica on | 1.35 V | 3296, 3296, 3296, 3296 | 0.40 us |
| ss_cold | every stage, replica on | 1.04 V | 2996, 2996, 2996, 2996 | 0.39 us |
| ff_hot | every stage, replica on | 1.67 V | 3596, 3596, 3596, 3596 | 0.42 us |

The case holds for the plan in its main point. The S1N pull-down drags S1P low through both pair devices, so stage 1 holds only 0.2 to 3 uV, and the state that the EN pin description in the channel architecture (section Pins) promises is not the one the single switch makes. Stages 2 to 4 do hold a differential voltage, unlike the case says, but it comes only from the balance of leakage currents and the shunt, and it falls to 23 to 61 mV at ff_hot. A manual run with rshunt=1e14 (not part of run.sh) gave the same pattern at all three corners. The schematic ring still started within 0.84 us in every corner, so a stalled start did not appear in these runs.

With every stage pulled low, each stage holds 1.6 to 3.6 V and the start is 0.59 to 0.65 us at every corner. Most of the remaining time is VBIAS falling back from 2.1 to 2.9 V. Keeping the replica current on while EN is low holds VBIAS near its operating point and brings the start down to 0.39 to 0.42 us, at a cost of 1 uA per ring while the channel is disabled.

**Fix.** Pull the same output (N) of every stage low while EN is low, so that stages 2 to 4 agree with each other and the crossed feedback at stage 1 makes the first transition. Keep the replica feed on while EN is low if the disabled current allows it.

**Rule for the ring's enable scheme.** While EN is low, each stage of both rings holds its N output low through its own pull-down. The startup bench prints the four stage differential voltages of both rings before EN rises and fails when any of them is below half the designed swing (0.3 V).

## Case 3. The ripple bench and symmetry

One probe ring runs at tt with VDD at 3.2, 3.3 and 3.4 V, and its frequency is counted over 40 periods after 10. A second window at each supply gives the repeatability of the count.

| figure | value |
|---|---|
| f0 | 7.821 MHz |
| supply sensitivity | 2.56% of f0 per volt |
| curvature over ±100 mV | -1.4% of the span |
| repeatability of a 40-period count | 0.6 ppm |

With 4% ring mismatch and a 10 mV step, fA - fB moves by 80 Hz at zero input (2.96 uV at the input, 70.6 dB). At +20 mV input, where |fA - fB| is the mismatch plus 540 kHz of signal, it moves by 218 Hz (8.07 uV, 61.9 dB).

The case holds for the plan, because the bench at zero input on a nominal channel cancels whatever the rings do. Its 59 dB figure is wrong for this ring, which follows the supply at 2.6%/V and not 10%/V. The margin is still thin. The ring alone leaves 1.9 dB at full-scale input with the allowed mismatch, before the supply dependence of the tail and replica currents, which this run does not include.

To show 60 dB with a 10 mV step, the bench must resolve 10 uV of input, which is 270 Hz of fA - fB. To a tenth of that it needs 27 Hz, or 3.5 ppm of f0. A 100 mV step needs 35 ppm and stays linear. Note that the 0.01% agreement in the plan is a bias between two tolerance settings, common to both sides of a step in one run, and not the resolution. At fixed settings a 40-period count here repeats within 0.6 ppm.

**Fix.** Step VDD by 100 mV on the -20, 0 and +20 mV plateaus, refer each change of fA - fB to the input through the measured gain, and report the worst.

**Rule for the ripple bench.** The ripple figure is the worst of the three input plateaus for a 100 mV supply step. Design the nominal channel to clear 64 dB, because the 4% ring mismatch that its row allows can raise |fA - fB| at full scale by up to 4 dB.

## Case 4. The rings' own noise

The estimate is Hajimiri and Lee's linear time-variant model. Each node's noise current is weighted by the ring's impulse sensitivity function (ISF), so the white frequency noise of one ring is the sum over its 8 output nodes of Γrms² S_i / (4π² q_max²), and flicker noise upconverts through the mean of the ISF. The ISF is not assumed. It comes from the ring itself, by injecting 2 fC into a1p at 16 phases of one period and reading the phase shift 20 periods later, which gives Γ/q_max in rad/C.

The node noise current comes from .noise of one pair device at ISS/2 and one load at the ring's balanced operating point, with their drains held, at 7.85 MHz. A pair device's noise splits between the two outputs with opposite signs, which acts like its full current into one node, so each node counts one pair device and one load. The replica's own noise comes from .noise of the replica diode on an ideal 1 uA, multiplied by the ring's df/dVBIAS, which is measured by offsetting the load gates by ±10 mV.

| input | value |
|---|---|
| ISF rms over q_max | 1.06e13 rad/C |
| ISF mean over q_max | 1.68e12 rad/C |
| node noise current at f0 | 0.645 pA/rtHz |
| df/dVBIAS | -8.07 kHz/mV |
| replica gm | 1.73 uS |

| term, one ring | value | both rings at the input, 0.5 to 150 Hz |
|---|---|---|
| white | 3.08 Hz/rtHz | 1.97 uVrms |
| load flicker through the ISF mean | 12.6 Hz rms | 0.66 uVrms |
| replica diode on VBIAS | 81 Hz rms | 4.24 uVrms |
| total | | 4.73 uVrms |

The case holds for the plan and understates it. The white part alone is 1.6 to 2 times the case's 1.5 to 1.9 Hz/rtHz and about equal to the 2 uVrms row, and the replica diode's flicker adds about twice as much again. Expect these figures to hold to about 30%, because the node noise is taken at the balanced point rather than over the cycle and the ISF mean rests on 16 samples.

The run also feeds a replica through a 1:1 NMOS mirror (W = 2 um, L = 8 um at 1 uA). That path gives 588 Hz rms per ring, or 31 uVrms at the input for both rings. It belongs to the mirror part of the noise bench, but note how it must be referred. The replica current moves the frequency by 0.59% per % (df/dVBIAS over the replica's gm), which is nearly all of the 0.57 that the probe's tuning curve gives when tail and replica move together. The tail current alone hardly moves the frequency at this operating point, so the replica feed is the tuning path and its noise counts at the full tuning gain.

**Fix.** Add both rings' own terms to vin_uvrms, computed as ring_noise.sp does, and refer every mirror device through the sensitivity of the current it feeds.

**Rule for the noise bench.** vin_uvrms is the root sum square of the transconductor and mirror terms and both rings' own terms (white noise through the simulated ISF rms, load flicker through its mean, and the replica diode through df/dVBIAS), each divided by the measured gain of fA - fB. The replica feed device is referred through the replica's sensitivity. Every term comes from .noise and short transients, never from trnoise.

## Case 5. Mismatch at the corners

A 1:1 NMOS mirror and a 1:1 PMOS mirror (W = 2 um, L = 8 um at 1 uA, output drain held at the diode voltage) are run in the kit's mismatch sections (tt_mm, ss_mm and ff_mm, which switch on threshold mismatch of 8.2 mV·um for the NMOS and 12 mV·um for the PMOS per device). Seeds 1 to 40 are drawn with setseed and mc_source at each corner, so the three corners see the same draws.

| corner | gm/Id NMOS | gm/Id PMOS | sigma NMOS | sigma PMOS |
|---|---|---|---|---|
| tt, 27 C, 3.3 V | 6.35 /V | 3.66 /V | 2.12% | 1.65% |
| ss_cold, -40 C, 3.0 V | 7.72 /V | 4.22 /V | 2.56% | 1.90% |
| ff_hot, 85 C, 3.6 V | 5.54 /V | 3.35 /V | 1.87% | 1.52% |

From tt to ss_cold, gm/Id rises by 22% (NMOS) and 15% (PMOS), and the sigma follows at 1.20 and 1.15 times. At ff_hot it falls by 12% and 8%.

When the case was filed, the ring_mismatch row had samples and no corners key, and signoff samples such a row at the typical corner only (signoff's help on the specification table, "at the typical corner or its corners"). The physics in the case is right. A target of 1% sigma of frequency (3% at 3 sigma) at tt becomes 3.6% at ss_cold, which still meets 4%, while a design at 3.6% at tt would not. The specification now names tt, ss_cold and ff_hot for the ring_mismatch row, with 40 samples at each, so the case is fixed in the specification.

Note that the kit gives 2.1% sigma for the NMOS mirror at tt, not the 1.5% assumed in the channel architecture (section Transconductor and bias). The PMOS mirror gives 1.65%.

**Fix.** Gate the 40 samples at all three corners, as the specification now asks, and size the current path at ss_cold, the worst corner. Put the ss_cold factors into the sizing notes' sigma allocation table.

**Rule for the centre bench.** The 40 fixed-seed mismatch samples run at tt, ss_cold and ff_hot. Size the current path for 1% sigma of frequency at ss_cold, where a 1:1 mirror's sigma is 1.20 times (NMOS) and 1.15 times (PMOS) its figure at tt, and not at tt.

## Notes for the benches

ngspice's setseed 0 does not repeat between runs, so every seed in these decks starts at 1. Signoff itself seeds with .option seed, from 1 upwards.
