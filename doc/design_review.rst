Design review table
===================

This table follows each finding of the design review of the channel plan to its fix and to the test or run that covers it. Findings DR-1 to DR-13 come from the first review (sections Ordinary operation, Limits, errors and mode changes, and Budgets), DR-14 to DR-18 from its section Second round: ring, transconductor and channel, DR-19 to DR-22 from the review of the built channel, and DR-23 to DR-27 from the review of the third round's fixes. A second reading of the plan filed five cases, which follow DR-13 in the table. The design review gives a severity for DR-14 to DR-27 only, so the others are graded here from their failing case. The last row is a finding of the review of the built channel that the design review gives without a number.

A finding is covered when its test or run exists and passes in CI. It is partly covered when the part built so far is tested and the rest waits for a part that is not built yet. It is open when nothing tests it yet. In both of these states the table names the part that will carry the rest, and every open part also stands in ``signoff/pending``, which CI prints.

The five cases were run as short schematic studies, which you can repeat with ``benches/review/run.sh`` (about 2.5 minutes on one core). Their figures, decks and reasoning are in *Review cases from the second reading of the plan*, in this folder. Nothing in those studies was extracted, and every figure in them is for the ring alone.

.. list-table::
   :header-rows: 1
   :widths: 12 24 10 20 24 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - DR-1, replica current stopped the rings
     - A replica of W = 1 um, L = 8 um fed 1 uA stalled the probe ring at every corner, with its outputs near 1.3 V.
     - breaks a row (centre_frequency)
     - The replica is W = 1 um, L = 16 um at ISS/2, fed by its own mirror device on TAIL_GATE and never by a tail device.
     - The ring cell carries the replica at W/L 1/16 (now four series fingers of W = 4 um, L = 16 um) fed by its own mirror device, through DRC, LVS and extraction in ``signoff run signoff/channel.toml``. The centre bench runs the extracted channel at every corner, and both rings oscillate at 5.33 to 6.55 MHz.
     - covered
   * - DR-2, hand-over check on table points
     - The check inputs lay on the model's table grid, so interpolation was never tested.
     - breaks a bench (handover)
     - Check at inputs off every grid (for example -13.3, +6.7 and +17.9 mV) against a separate extracted run.
     - The handover bench is not built.
     - open, with the Verilog-A model and the handover bench
   * - DR-3, primitive schematic and layout from one package
     - A helper error, such as a 1:8 mirror with 7 output units, reaches both views and passes LVS.
     - breaks a check (LVS)
     - A hand-written table of expected devices and total widths in ``tests/cases/`` for every generated size.
     - The stage and ring schematics are drawn in xschem apart from their layouts, and LVS holds each layout to its schematic. The table is not written, because the primitives are not generated at every size.
     - open, with the primitives
   * - DR-4, odd mirror ratios
     - For 1:3 as D B A B B D the centroids differ by 0.67 pitch, so the centroid check fails a clean copy.
     - breaks a check (centroid)
     - An odd ratio N uses 2 reference and 2N output units (B B A B B A B B).
     - The ratioed mirror and the centroid check are not built.
     - open, with the primitives
   * - DR-5, model parameter names in the sizing script
     - showmod prints "?" for cj, cjsw, mj and pb, and gives the values at the nominal temperature.
     - breaks the sizing script
     - Read the BSIM4 names (cjs, cjsws, cjswgs, mjs, pbs), correct them to the corner temperature, and fail on "?" or a missing line.
     - ``sizing/ring_frequency.tcl`` evaluates equations (2), (4), (5), (18) and (26) of the source-coupled-pair paper from parameters that it reads from ngspice. ``tests/sizing.test`` feeds it a "?", a missing line and a non-number, which must fail, and holds one hand-calculated stage within 1%.
     - covered
   * - DR-6, a dead ring passed the start-up figure
     - With one feedback line cut, the ring latched at 6 uV of swing and met a relative swing target at once, and a dead ring read the 2.0 us run length and met the 2 us row.
     - breaks a row (startup)
     - An absolute swing floor of half the designed swing, hysteresis on crossings, and at least 4 us simulated after EN.
     - ``tests/test_frequency.py`` runs the shared detector ``benches/frequency.py`` on simulated open-feedback, latched and stopped rings, which read 0. The startup bench (``benches/startup.py``, tests in ``tests/test_startup.py``) times every stage of both rings of the extracted channel from EN to its first qualified crossing through the detector's band above the 0.5 V floor, with 4.1 us simulated after EN, and a stage that never crosses reads those 4.1 us. It gave 0.429, 0.410 and 0.438 us at tt, ss_cold and ff_hot in the CI run of commit 3cb4c75. The fault entry open_feedback_line (``tests/faults/open_feedback_line.patch``) cuts ring A's crossed feedback from stage 4's OUTN to stage 1's INP on metal4, and the faults check of ``signoff run signoff/channel.toml`` caught it on the startup row in that run.
     - covered
   * - DR-7, a stopped ring read 499 MHz
     - A bare zero-crossing measure counted solver noise on a stopped ring, so the doubled-tail fault failed the centre-frequency row only by that noise reading.
     - breaks a row (centre_frequency) and a fault entry
     - One shared detector with a hysteresis band above the swing floor, reading 0 with too few crossings, and supply current averaged over a fixed window after EN.
     - The detector reads 0 on a flat line with 1 uV of noise and on a probe ring stopped by a halved replica current (``tests/test_frequency.py``). The centre and supply benches read every frequency through it, and the centre bench prints 0 for a ring without qualified oscillation. Under the doubled-tail fault the rings stop and the centre bench reads 0 MHz at every corner, which fails the centre_frequency row in the faults check. The supply bench averages the VDD current over a fixed count of ring A's periods on each plateau.
     - covered
   * - DR-8, simulator tolerance as large as the linearity row
     - Default tolerances read 7.849 MHz against 7.805 MHz converged, and the error moved by 13.5 kHz between tuning points against a 9.1 kHz allowance.
     - margin on a row (tuning_linearity)
     - ``reltol=1e-4 rshunt=1e12`` in [spice], a step cap (1 ns on the channel decks since DR-22), and a fixed count of periods after settling.
     - ``make step-check`` (``tests/test_step_check.py``) holds the extracted four-stage ring at 0.5 ns against half the step and reltol = 1e-5 within 0.01%. ``tests/test_centre_count.py`` runs the extracted channel at the tuning point of +20 mV (``benches/tuning_point.sp`` at 1 ns and ``benches/tuning_point_fine.sp`` at 0.5 ns) and holds both rings within 0.01% at the tuning bench's count and at the centre bench's, within 0.0050% in the CI run of commit 3cb4c75. ``studies/step_cap/run.sh`` ran the same pair at ss_cold and ff_hot, within 0.0059%.
     - covered
   * - DR-9, doubled-tail fault depends on the design current
     - The fault added 6.4 uA at tt but 2.2 uA at ss_cold, where the tails drop into triode.
     - breaks a fault entry
     - The patch doubles the tail device of the shared stage cell, so both rings double. A lean design that no longer fails stays lean, and the entry becomes a listed miss.
     - The three doubled-tail entries run in the faults check of ``signoff run signoff/channel.toml``, each on the patch ``tests/faults/doubled_tail_mirror.patch``. The supply row caught it at 28.57 to 31.59 uA against 25 uA, the centre_frequency row at 0 MHz, and LVS on every stage's tail width, in the CI run of commit 3cb4c75.
     - covered
   * - DR-10, the enable restarted the bias chain
     - With EN gating the diode gates, one output-diode node took 0.92 us to reach 99%, which with ring growth exceeds the 2 us row.
     - breaks a row (startup)
     - The bias mirror and the transconductor keep running, and EN switches only the ring tails and replicas.
     - The bias mirror and the transconductor of the channel have no enable, and EN switches only the rings' tails and loads (DR-19). The ring's replica stays on while EN is low, so VBIAS holds its operating point. The startup bench on the extracted channel gave 0.429, 0.410 and 0.438 us at tt, ss_cold and ff_hot in the CI run of commit 3cb4c75, against the 2 us row. The power-up study (Channel, section Power-up) shows the cost of a bias chain that starts with EN: with EN high while VDD or IREF comes up, the rings start 4.3 to 7.9 us after it.
     - covered
   * - DR-11, mismatch budget on the pair instead of the current path
     - The transconductor tails, output diodes, tail devices, replica and input offset gave an estimated 3 sigma of 3.97% against the 4% row, and a sigma from 40 samples carries about 11% error.
     - margin on a row (ring_mismatch)
     - A sigma allocation table for the current path, aiming at 1% sigma of frequency, with units of 32 to 64 um2 where needed (sharpened by DR-18).
     - The sizing notes hold the sigma allocation of the current path (``sizing/sigma_study.py``, 40 seeds at ss_cold on the schematic, 0.839% sigma). The ring_mismatch row ran on the extracted channel at tt, ss_cold and ff_hot with 40 samples each and gave mean plus 3 sigma of 2.13, 2.41 and 1.97% in the CI run of commit 3cb4c75. The 200-sample long form is not run.
     - covered for the row, long form open
   * - DR-12, linearity spent on the ring
     - c·X/b = 0.03 spends the whole 1% row on the ring, whose own curvature gave 0.74% at ±10%.
     - margin on a row (tuning_linearity)
     - At most half the row for the ring's curvature (revised by DR-17).
     - The tuning bench (``benches/tuning.py``, tests in ``tests/test_tuning.py``) runs the extracted channel at tt, ss_cold and ff_hot in the sign-off, and the long form of 41 plateaus and the settled form run outside CI (Channel, section Tuning). In the CI run of commit 3cb4c75 the worse ring read 0.567, 0.667 and 0.633% at tt, ss_cold and ff_hot, above half the row, which DR-17 revised to 0.7% a ring; the settled form with 5.6 us plateaus gives 0.569, 0.610 and 0.564%.
     - covered
   * - DR-13, CI could not finish in 60 minutes
     - The planned runs came to about 64 minutes on 2 cores before DRC, LVS and the primitives.
     - breaks the CI budget
     - Stepped input plateaus, one centre bench for two rows, fixed short-form counts, and a run-count table in the plan.
     - ``.ci/run`` runs the tests beside the sign-off and is timed on a clean clone with an empty HOME under ``taskset -c 0,1``. The CI run of commit 3cb4c75 took 40 minutes 28 seconds: the spec check 36.9 minutes and the faults check 3.5 minutes, with 517 tests beside them. Each bench's run minutes, the sum of its simulations' own times in that run, were:

       - centre: 123 runs (3 corners and 40 samples at each, 2.6 us at the 1 ns cap), 43.1 minutes, 21 s a run
       - tuning: 3 runs of 34.85 us, 16.1 minutes
       - supply: 3 runs of 6.86 us, 5.4 minutes
       - startup: 3 runs of 4.3 us, 2.3 minutes
       - equations: 1 run at tt, about 1.6 minutes
       - faults: the supply, centre and startup rows under their patches, 5.9 minutes, and DRC and LVS of two patched copies

       That is about 74 run minutes against the 65 of the budget (DR-27). The centre bench runs longer than in the previous release (2.6 against 1.55 us), because its window now reads a ring down to 3.6 MHz and starts from the running bias, and that uses up what the 1 ns cap saved. The tests in ``tests/test_centre_count.py`` run four more extracted simulations beside the sign-off. Three timed runs of commit 884a754, which runs the same benches, ran at the same time on cores 0 and 1, 2 and 3, and 4 and 5 of one machine and took 37 minutes 37 seconds, 38 minutes 5 seconds and 38 minutes 11 seconds, each with 528 tests passed. Their run minutes were 37.5 to 38.3 for the centre bench, 17.1 to 19.4 for tuning, 3.4 to 3.6 for supply, 2.2 to 2.7 for startup and 6.0 to 6.1 for the faults, about 69 in all.
     - covered for the 45-minute budget, run minutes over the 65-minute target
   * - Second review, case 1: ring lock near balance
     - Coupling of 0.1 fF between the rings locks inputs within about 78 uV of balance, and a short transient cannot show a lock that takes about 76 us to pull in.
     - a dead zone that no row shows
     - Keep the extracted capacitance between ring A and ring B nets below 2.5 aF, with a grounded guard ring between the rings.
     - ``tests/test_channel_coupling.py`` extracts the channel and ``benches/coupling.py`` sums the capacitance between ring A and ring B nets, failing above 2.5 aF. The extracted channel holds none within Magic's 8 um coupling reach, after ring A was placed 5 um further from ring B (Channel, section Layout). Coupling through the substrate and the supplies is not bounded by this check. The near-balance study (``studies/near_balance/run.sh``, Channel, section Locking near balance) ran the extracted channel at tt for 80 us at the balance point and 200 uV either side, at three relative phases of the rings: fA - fB followed the input at 21.43 Hz/uV within 0.04% at every phase, so no lock shows, and any pull is below about 2 Hz (0.1 uV of input). Substrate coupling and the other corners were not run.
     - covered at tt for the extracted netlist
   * - Second review, case 2: balanced disabled state
     - With only stage 1's N output pulled low, stage 1 held 0.2 to 3 uV while EN was low, a balanced state in which a simulated ring can sit.
     - margin on a row (startup)
     - Pull the N output of every stage low while EN is low, which gave a start within 0.65 us at every corner in the study.
     - The ring cell has a pull-down on every stage's N output. The ring bench and the channel's startup bench print each stage's differential voltage before EN rises at every corner, and each must be at least the 0.5 V floor, or the start reads the time simulated after EN. On the extracted channel every stage of both rings holds the whole supply before EN, and both rings start within 0.438 us in the CI run of commit 3cb4c75.
     - covered
   * - Second review, case 3: ripple bench passes by symmetry
     - A nominal channel cancels the rings' supply dependence at zero input. With the allowed 4% mismatch a ripple step gave 70.6 dB at zero input but 61.9 dB at +20 mV.
     - breaks a bench (supply_ripple)
     - Step the supply by 100 mV on the -20, 0 and +20 mV plateaus and report the worst.
     - The ripple study is not done.
     - open, with the ripple study
   * - Second review, case 4: rings' noise left out
     - The rings alone give 4.7 uVrms at the input, most of it the replica diode's noise on VBIAS, against the 2 uVrms stretch row.
     - breaks a stretch row (input_noise)
     - vin_uvrms adds both rings' white, flicker and replica terms.
     - The noise study is not done.
     - open, with the noise study
   * - Second review, case 5: mismatch only at tt
     - A 1:1 mirror's sigma rises 1.20 times (NMOS) and 1.15 times (PMOS) from tt to ss_cold, so a row judged at tt alone could pass a design that fails at ss_cold.
     - breaks a row (ring_mismatch at ss_cold)
     - Fixed in the specification, whose ring_mismatch row names tt, ss_cold and ff_hot with 40 samples at each. The current path is sized for 1% sigma of frequency at the worst corner, ss_cold, not at tt.
     - The ring_mismatch row ran at tt, ss_cold and ff_hot with 40 samples each on the extracted channel, mean plus 3 sigma 2.13, 2.41 and 1.97% in the CI run of commit 3cb4c75, and the sizing study was run at ss_cold.
     - covered
   * - DR-14, doubled-tail fault does not stop the rings
     - The doubled tail devices fall into triode, and in the reviewer's sketch the rings ran on at 5.96, 6.98 and 4.44 MHz at tt, ss_cold and ff_hot while the supply current rose from about 21 uA to 32 to 37 uA.
     - breaks a fault entry
     - Keep the supply and LVS entries, run the centre-frequency entry on the extracted channel, and list it as a miss if it passes. The design is not changed to make it fail.
     - The three doubled-tail entries run in the faults check. On the extracted channel the rings stop under the fault, because each replica is still fed at one unit, so the centre_frequency entry is caught at 0 MHz, and the supply and LVS entries are caught as well.
     - covered
   * - DR-15, run-time basis without the step cap
     - The 0.5 ns step cap made the proxy 1.85 times slower, so the budget came to about 68 minutes on 2 cores.
     - breaks the CI budget
     - Budget at 9 s per simulated microsecond, a centre run of about 2 us from a deterministic start, and stretch rows at tt only in CI.
     - The centre bench reads 3 settling and 3 measured periods, the shortest count that meets its count test, because the mismatch row asks for 120 runs (Channel, section Measurement window). Guard-ring contacts on every sixteenth piece and wider fingers in the arrays cut the extracted channel from 17751 to 8133 resistors and from 347 to 229 devices. Stretch rows run at tt only in CI. The centre bench now runs 2.6 us from the running bias at the 1 ns cap (DR-22, DR-23), about 21 s of one core a run in the CI run of commit 3cb4c75, and the CI row (DR-13) gives each bench's run minutes.
     - covered
   * - DR-16, centre window too short for the detector's counts
     - The rings give 15 to 18 qualified periods in 2.5 us after EN, so 10 settling and 20 measured periods read 0 at every corner.
     - breaks a bench and a binding row
     - About 3 settling and 7 measured periods in the centre and tuning benches.
     - The centre bench starts from the running bias (DR-23) and reads 3 settling and 3 measured periods in 2.6 us. ``tests/test_centre_count.py`` holds that count against a 6 us run of the extracted channel at ff_hot within 0.05%, and in the CI run of commit 3cb4c75 read both rings 0.028% apart. The tuning bench reads 3 periods after 8 on plateaus of 3.65 us, because VBIAS settles with 0.45 to 0.6 us (Channel, section Tuning), and a settled form of 5.6 us plateaus holds that count.
     - covered
   * - DR-17, mirror ratio does not set the modulation depth
     - The depth is Gm·X/I0. A 100 kOhm resistor gave ±7.9 to 9.2% depth and 0.65 to 0.74% nonlinearity for ring A.
     - margin on a row (tuning_linearity)
     - Size the resistor for the depth at its low corner, and give each ring up to 0.7% of the row.
     - The resistor is seven res_high_po units of 25 kOhm at tt. The depth bench gave ±7.09, ±7.10 and ±7.20% at tt, ss_cold and ff_hot on the schematic. The tuning bench on the extracted channel gave 0.567, 0.667 and 0.633% for the worse ring and 0.068, 0.038 and 0.074% for fA - fB at tt, ss_cold and ff_hot in the CI run of commit 3cb4c75, within the 0.7% a ring; the long form of 41 plateaus reads up to 0.690% (ring B at ss_cold, ``signoff sim signoff/channel.toml tuning_long --corner ss_cold``). At the crossing of ss devices with low resistors (depth ±8.56%) ring B reads 0.750%, above the allowance but within the row (Channel, section Corner crossings).
     - covered at the specification's corners, above the allowance at one crossing
   * - DR-18, 64 um2 units miss 1% sigma at ss_cold
     - Forty seeds a corner with every current-path unit at 64 um2 gave 0.95%, 1.12% and 0.83% sigma at tt, ss_cold and ff_hot, and the replica feed (sensitivity 0.59) dominates.
     - margin on a row (ring_mismatch)
     - A sigma table from measured sensitivities, sizing the dominant term first.
     - Forty seeds at ss_cold on the schematic gave 0.839% sigma with measured sensitivities (Sizing, section Sigma allocation of the current path), and the ring_mismatch row on the extracted channel gave sigma of 0.630, 0.710 and 0.582% at tt, ss_cold and ff_hot in the CI run of commit 3cb4c75.
     - covered
   * - DR-19, the disabled channel drew more than the running one
     - With EN low the extracted channel drew 19.80, 19.19 and 20.44 uA at tt, ss_cold and ff_hot, against 18.55, 17.31 and 19.57 uA running, because VBIAS stayed at its running value and each of the eight N-side loads drove about 1.83 uA into its pull-down.
     - a defect of the enable, multiplied by an eight-channel tile
     - Each stage's N-side load takes its source from LOAD_SOURCE, which eight PMOS switches (W = 1 um, L = 0.5 um, gate ENB) connect to VDD while EN is high. With EN low the tails and the N-side loads carry no current, the P-side loads hold the P outputs at VDD without current, the pull-downs hold the N outputs at VSS, and the replicas keep running (DR-23).
     - The supply bench prints idd_disabled_ua, the VDD current averaged from 0.3 to 0.5 us after EN falls after the last plateau, at every corner in ``signoff run signoff/channel.toml``: 4.60, 4.55 and 4.64 uA at tt, ss_cold and ff_hot in the CI run of commit 3cb4c75. The startup bench's mean over the settled disabled state before EN gives 4.62, 4.57 and 4.66 uA, a second simulation of the same figure. Tests in ``tests/test_supply.py`` and ``tests/test_startup.py`` hold the window and a hand-worked mean.
     - covered
   * - DR-20, the input common-mode window ended near VDD/2 at ss_cold
     - At ss_cold and +20 mV, I0 fell 0.95% at a common mode of 1.60 V, 9.3% at 1.70 V and 45% at 1.80 V, and every bench drove exactly VDD/2.
     - margin on every row that depends on I0
     - The input common mode is VDD/2 - 0.3 V, driven by every bench and given in the pin table with a window of ±0.2 V.
     - The headroom bench (``benches/headroom.py``, tests in ``tests/test_headroom.py``) prints cm_window_di0_pct, the largest change of I0 over ±0.2 V at -20, 0 and +20 mV, and the common modes where I0 first moves by 1%. On the schematic it reads 0.34, 0.46 and 0.30% at tt, ss_cold and ff_hot (``signoff sim signoff/channel.toml headroom --corner C --schematic``). It does not run in CI, because no row uses it.
     - covered, outside CI
   * - DR-21, mirror ratios from model bins
     - The bias mirror's PMOS diode used W = 4 um fingers and the transconductor tails W = 16 um fingers of the same W/L, so the tails carried 0.76 to 0.83 uA instead of 1 uA, and the notes blamed body effect.
     - margin on supply current, centre frequency and ring mismatch, and wrong notes
     - The tails' diode is one W = 16 um, L = 8 um finger in each of the tails' two levels, placed at the centre of the transconductor's PMOS rows, so each tail is two diode units. The bias mirror is one NMOS row of 5 reference and 2 output units, which sinks 0.4 uA from the diode. The design's I0 is 0.8 uA.
     - The depth bench prints i0_ua and i0_error_pct against 0.8 uA, and its test judges 3%. On the schematic it reads 0.802, 0.790 and 0.811 uA (+0.27, -1.24 and +1.42%) at tt, ss_cold and ff_hot. The rows ran again in the CI run of commit 3cb4c75. The notes explain the difference of the old mirror by the model bins (Channel, section Bias mirror).
     - covered
   * - DR-22, the step cap cost half the simulation time
     - On the extracted centre deck at tt a 0.5 ns cap took 19.4 s, 1 ns 10.6 s and 2 ns 6.9 s, with frequency shifts of -0.005% and -0.025%.
     - the CI budget
     - Every channel deck uses a 1 ns cap, the coarsest that passes the step check at every corner.
     - ``studies/step_cap/run.sh`` ran the tuning point of +20 mV at tt, ss_cold and ff_hot at 1 ns and 2 ns, each against half its step with reltol = 1e-5. At 1 ns the readings agreed within 0.0059% at every corner, and at 2 ns they differed by 0.015 to 0.023%, against 0.01%. The tuning short form at 0.5 ns and at 1 ns agreed within 0.006 points (Channel, section Tuning). ``tests/test_centre_count.py`` runs the step check at 1 ns at tt in CI.
     - covered
   * - DR-23, turning the replica off would push the start past three windows
     - With the 256 um2 replica off while disabled, VBIAS would need about 0.8 us to return and the rings would start about 1.15 us after EN, so the centre, supply and tuning windows would read 0.
     - breaks three binding rows
     - The replicas keep running while EN is low, so VBIAS stays at its operating point, and only the tail and load currents stop. The centre, tuning, tuning point and supply benches start from the running bias with EN low from 21 to 31 ns, and only the startup bench starts from the settled disabled state.
     - The startup bench prints every stage's outputs before EN and starts both rings within 0.438 us at every corner in the CI run of commit 3cb4c75. Each running bench prints its windows, which read rings down to 2.9 to 3.3 MHz with more than a period to spare at 3.6 MHz, and ``tests/test_supply.py``, ``tests/test_centre.py`` and ``tests/test_tuning.py`` hold each window just above and just below its lowest frequency.
     - covered
   * - DR-24, one finger for every mirror would break the mismatch or the area row
     - A one-unit output diode and replica mirror device give about 5.8% of 3 sigma at ss_cold, and larger unit counts need about 3100 um2 against the 1639 um2 left.
     - breaks a binding row either way
     - The unit-count rule holds for the bias mirror and the transconductor's tails. The tail mirror keeps its four-level stacks of 256 um2, and a bench holds the tail-to-replica ratio within the band over which the sensitivities were measured.
     - The ratio bench (``benches/ratio.py``, tests in ``tests/test_ratio.py``) reads 2.0809, 2.0190 and 2.1398 at tt, ss_cold and ff_hot on the schematic against 2.02 to 2.14. ss_cold lies 0.0010 below the band, whose ends are the sensitivity runs' ratios rounded to two decimals, and is a listed miss (strand:misses:tail_replica_ratio). The sigma study ran again at ss_cold (Sizing, section Sigma allocation of the current path), and the area row reads 28814 um2 in the CI run of commit 3cb4c75.
     - covered, ss_cold a listed miss
   * - DR-25, a continuity check of local interconnect would fail every clean ring
     - Only one ring piece in 16 carries local interconnect, and shared sides make the diffusion one region with several holes.
     - the check would fail clean layouts
     - Closed loops of diffusion and metal1 with the enclosed area a hole, and the contacts held as a spacing.
     - The continuity check is not written.
     - open, with the continuity check
   * - DR-26, odd unit counts cannot share a centroid in a full row
     - In one row the centroids of 3, 5 or 7 units a device differ by at least 1/n of a pitch.
     - the centroid check would fail clean copies
     - A dummy at the centre of symmetry for odd counts (A B B D A A B).
     - The pair generator and the centroid check are not written.
     - open, with the primitives
   * - DR-27, the budget table did not add up
     - The measured column summed to 104 CPU minutes against the 85.6 that a 42 min 49 s run can hold, and the planned work came to about 59 minutes at the slowest spread seen.
     - the CI limit
     - The table is rebuilt from each simulation's time in a CI run, the target is at most 65 run minutes, and a change that adds runs lands only when the slowest of three timed runs is under 55 minutes.
     - The CI row (DR-13) gives each bench's run minutes from the CI run of commit 3cb4c75: about 74 run minutes, over the 65-minute target, with the centre bench at 43.1 against its 22, and 69 run minutes in the three timed runs of commit 884a754. Those took 37 minutes 37 seconds to 38 minutes 11 seconds, each pinned to two cores with ``taskset``, under the 45-minute budget and the 55 minutes that DR-27 allows the slowest. The next benches must find their time in the centre bench, whose window grew to read a 3.6 MHz ring.
     - partly covered, run minutes over the target
   * - Tuning window, too short for a 4 MHz ring
     - At a slow, hot, low-supply point inside the specification's ranges ring A ran at about 4.6 MHz on the -20 mV plateau with a clean swing, and the tuning bench read it as 0 MHz and nonlin_pct as 100%, because 8 settling and 3 measured periods on a 2.5 us plateau fit only rings faster than about 4.9 MHz.
     - breaks a row (tuning_linearity) on a working channel
     - Every window of the centre, tuning, tuning point and supply benches is sized for a ring at 3.6 MHz, the row's 4 MHz less the depth at -20 mV, with a period to spare. The tuning plateaus are 3.65 us.
     - Each bench prints its windows in notes, and the tests of each bench read a ring just above the window's lowest frequency and read 0 just below it (``tests/test_tuning.py``, ``tests/test_supply.py``, ``tests/test_centre.py``). The crossings study ran the tuning bench at ss, 3.0 V and 85 C (corner ss_3v0_hot): ring A read 4.596 MHz at -20 mV and 0.453% of nonlinearity (Channel, section Corner crossings).
     - covered
