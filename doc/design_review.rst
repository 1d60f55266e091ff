Design review table
===================

This table follows each finding of the design review of the channel plan to its fix and to the test or run that covers it. Findings DR-1 to DR-13 come from the first review (sections Ordinary operation, Limits, errors and mode changes, and Budgets), and DR-14 to DR-18 from its section Second round: ring, transconductor and channel. A second reading of the plan filed five cases, which follow DR-13 in the table. The design review gives a severity for DR-14 to DR-18 only, so the others are graded here from their failing case.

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
     - ``tests/test_frequency.py`` runs the shared detector ``benches/frequency.py`` on simulated open-feedback, latched and stopped rings, which read 0. The startup bench (``benches/startup.py``, tests in ``tests/test_startup.py``) times every stage of both rings of the extracted channel from EN to its first qualified crossing through the detector's band above the 0.5 V floor, with 4.1 us simulated after EN, and a stage that never crosses reads those 4.1 us. It gave 0.390, 0.384 and 0.395 us at tt, ss_cold and ff_hot in the CI run of commit d1fd728. The fault entry open_feedback_line (``tests/faults/open_feedback_line.patch``) cuts ring A's crossed feedback from stage 4's OUTN to stage 1's INP on metal4, and the faults check of ``signoff run signoff/channel.toml`` caught it on the startup row in that run: ring A's four stages read 4.10 us at every corner.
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
     - ``reltol=1e-4 rshunt=1e12`` in [spice], a 0.5 ns step cap, and a fixed count of periods after settling.
     - ``make step-check`` (``tests/test_step_check.py``) holds the extracted four-stage ring at half the step and reltol = 1e-5 within 0.01%, and gave 0.002% at tt. ``tests/test_centre_count.py`` runs the extracted channel at the tuning point of +20 mV (``benches/tuning_point.sp`` and ``benches/tuning_point_fine.sp``) and holds both rings within 0.01% at the tuning bench's count (0.0011%) and at the centre bench's (0.0013%).
     - covered
   * - DR-9, doubled-tail fault depends on the design current
     - The fault added 6.4 uA at tt but 2.2 uA at ss_cold, where the tails drop into triode.
     - breaks a fault entry
     - The patch doubles the tail device of the shared stage cell, so both rings double. A lean design that no longer fails stays lean, and the entry becomes a listed miss.
     - The three doubled-tail entries run in the faults check of ``signoff run signoff/channel.toml``, each on the patch ``tests/faults/doubled_tail_mirror.patch``. The supply row caught it at 28.19 to 32.78 uA against 25 uA, the centre_frequency row at 0 MHz, and LVS on every stage's tail width.
     - covered
   * - DR-10, the enable restarted the bias chain
     - With EN gating the diode gates, one output-diode node took 0.92 us to reach 99%, which with ring growth exceeds the 2 us row.
     - breaks a row (startup)
     - The bias mirror and the transconductor keep running, and EN switches only the ring tails and replicas.
     - The bias mirror and the transconductor of the channel have no enable, and EN switches only the ring tails. The ring's replica stays on while EN is low, so VBIAS holds its operating point. The startup bench on the extracted channel gave 0.384 us at ss_cold, and 0.390 and 0.395 us at tt and ff_hot, against the 2 us row.
     - covered
   * - DR-11, mismatch budget on the pair instead of the current path
     - The transconductor tails, output diodes, tail devices, replica and input offset gave an estimated 3 sigma of 3.97% against the 4% row, and a sigma from 40 samples carries about 11% error.
     - margin on a row (ring_mismatch)
     - A sigma allocation table for the current path, aiming at 1% sigma of frequency, with units of 32 to 64 um2 where needed (sharpened by DR-18).
     - The sizing notes hold the sigma allocation of the current path (``sizing/sigma_study.py``, 40 seeds at ss_cold on the schematic, 0.874% sigma). The ring_mismatch row ran on the extracted channel at tt, ss_cold and ff_hot with 40 samples each and gave 3 sigma of 1.75, 1.97 and 1.65%. The 200-sample long form is not run.
     - covered for the row, long form open
   * - DR-12, linearity spent on the ring
     - c·X/b = 0.03 spends the whole 1% row on the ring, whose own curvature gave 0.74% at ±10%.
     - margin on a row (tuning_linearity)
     - At most half the row for the ring's curvature (revised by DR-17).
     - The tuning bench (``benches/tuning.py``, tests in ``tests/test_tuning.py``) runs the extracted channel at tt, ss_cold and ff_hot in the sign-off, and the long form of 41 plateaus and the settled form run outside CI (Channel, section Tuning). In the CI run of commit d1fd728 the worse ring read 0.585, 0.624 and 0.615% at tt, ss_cold and ff_hot, above half the row, which DR-17 revised to 0.7% a ring; a settled form with 4 us plateaus gives 0.556, 0.607 and 0.539%.
     - covered
   * - DR-13, CI could not finish in 60 minutes
     - The planned runs came to about 64 minutes on 2 cores before DRC, LVS and the primitives.
     - breaks the CI budget
     - Stepped input plateaus, one centre bench for two rows, fixed short-form counts, and a run-count table in the plan.
     - ``.ci/run`` runs the tests beside the sign-off and was timed on a clean clone under ``taskset -c 0,1``. With 426 tests, the 120 mismatch samples and the tuning and startup rows it took 35 minutes 56 seconds for commit 5e37913, and 48 minutes 29 seconds and 41 minutes 32 seconds in two runs of commit 0fe3786, which runs the same work, against the 45-minute budget. The spec check took 31 to 43 minutes and the faults check 5 minutes, with the tests beside them in the first part of the spec check. The same extracted runs took up to a third longer from one run to the next, so the budget holds in two of the three runs and has no margin; the run over budget is listed as strand:misses:ci_budget. The centre and supply benches were shortened for it (EN at 0.02 us, 1.55 and 4.4 us runs).
     - partly covered, one timed run of three over budget (a listed miss)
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
     - The ring cell has a pull-down on every stage's N output. The ring bench and the channel's startup bench print each stage's differential voltage before EN rises at every corner, and each must be at least the 0.5 V floor, or the start reads the time simulated after EN. On the extracted channel every stage of both rings holds 2.995 to 3.595 V, about the supply, and both rings start within 0.395 us.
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
     - The ring_mismatch row ran at tt, ss_cold and ff_hot with 40 samples each on the extracted channel, 3 sigma 1.75, 1.97 and 1.65%, and the sizing study was run at ss_cold.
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
     - The centre bench runs 1.55 us from the disabled state, 2 settling and 3 measured periods, because each extracted centre run costs about 30 s of one core in CI and the mismatch row asks for 120 (Channel, section Measurement window). Guard-ring contacts on every sixteenth piece and wider fingers in the arrays cut the extracted channel from 17751 to 8133 resistors and from 347 to 229 devices. Stretch rows run at tt only in CI. The CI runs of commits 5e37913 and 0fe3786 took 35 minutes 56 seconds, 48 minutes 29 seconds and 41 minutes 32 seconds under ``taskset -c 0,1``, with the tuning bench's 24.5 us at each corner.
     - covered
   * - DR-16, centre window too short for the detector's counts
     - The rings give 15 to 18 qualified periods in 2.5 us after EN, so 10 settling and 20 measured periods read 0 at every corner.
     - breaks a bench and a binding row
     - About 3 settling and 7 measured periods in the centre and tuning benches.
     - The centre bench reads 2 settling and 3 measured periods in 1.55 us. ``tests/test_centre_count.py`` holds that count against a 5.4 us run of the extracted channel at ff_hot, which it misses at 0.73% against 0.05% (listed as strand:misses:centre_count_long_run), and runs the step check at that count on the tuning point of +20 mV, which it meets at 0.0013% against 0.01%. The tuning bench reads 3 periods after 8 on plateaus of 2.5 us, because VBIAS settles with 0.45 to 0.6 us (Channel, section Tuning), and a settled form of 4 us plateaus holds that count.
     - partly covered, centre count test a listed miss
   * - DR-17, mirror ratio does not set the modulation depth
     - The depth is Gm·X/I0. A 100 kOhm resistor gave ±7.9 to 9.2% depth and 0.65 to 0.74% nonlinearity for ring A.
     - margin on a row (tuning_linearity)
     - Size the resistor for the depth at its low corner, and give each ring up to 0.7% of the row.
     - The resistor is seven res_high_po units of 25 kOhm at tt. The depth bench gave ±7.00, ±7.20 and ±7.02% at tt, ss_cold and ff_hot on the schematic, largest at ss_cold where I0 falls most. The tuning bench on the extracted channel gave 0.585, 0.624 and 0.615% for the worse ring and 0.071, 0.038 and 0.086% for fA - fB at tt, ss_cold and ff_hot in the CI run of commit d1fd728, within the 0.7% a ring; the long form of 41 plateaus reads up to 0.689% (ring B at ss_cold). At the crossing of ss devices with low resistors (depth ±8.66%) ring A reads 0.80%, above the allowance but within the row (Channel, section Corner crossings).
     - covered at the specification's corners, above the allowance at one crossing
   * - DR-18, 64 um2 units miss 1% sigma at ss_cold
     - Forty seeds a corner with every current-path unit at 64 um2 gave 0.95%, 1.12% and 0.83% sigma at tt, ss_cold and ff_hot, and the replica feed (sensitivity 0.59) dominates.
     - margin on a row (ring_mismatch)
     - A sigma table from measured sensitivities, sizing the dominant term first.
     - Forty seeds at ss_cold on the schematic gave 0.874% sigma with measured sensitivities (Sizing, section Sigma allocation of the current path), and the ring_mismatch row on the extracted channel gave sigma of 0.583, 0.657 and 0.548% at tt, ss_cold and ff_hot.
     - covered
