# Design review table

This table follows each finding of the design review of the channel plan to the test or run that covers it. A finding is covered when that test or run exists and passes in CI. It is partly covered when the part built so far is tested and the rest waits for a block that is not built yet, and open when nothing tests it yet. Every open part also stands in `signoff/pending`.

## First review

| finding | test or run | state |
|---|---|---|
| DR-1, the replica current stopped the rings | The ring bench `benches/ring4.sp` runs four extracted stages with the replica at W = 1 um, L = 16 um and ISS/2, and oscillates at tt, ss_cold and ff_hot (7.05, 8.14 and 6.44 MHz, `signoff sim signoff/channel.toml ring4 --corner CORNER`). The centre bench and the sizing script's current tally are not built. | partly covered |
| DR-2, the hand-over check used table points | The handover bench is not built. | open, with the Verilog-A model |
| DR-3, primitive schematic and layout from one package | The stage's schematic is drawn in xschem apart from the layout, and LVS matches them. The hand-written table of expected devices for every primitive size is not written, because the primitives are not generated at every size yet. | open, with the primitives |
| DR-4, odd mirror ratios | The ratioed mirror is not generated yet. | open, with the mirrors |
| DR-5, model parameter names in the sizing script | The sizing script is not written yet. | open, with the sizing script |
| DR-6, a dead ring passed the start-up figure | The shared detector `benches/frequency.py` counts a crossing only through a hysteresis band of half the swing floor, and `tests/test_frequency.py` runs it on a simulated open-feedback ring, a ring latched with 6 uV of swing and a stopped ring, which all read 0. The startup bench and the open-feedback fault are not built. | partly covered |
| DR-7, a stopped ring read 499 MHz | The same detector reads 0 on a flat line with 1 uV of noise (which a bare zero-crossing count reads as 504 MHz) and on the probe ring stopped by a halved replica current. The doubled-tail fault entries are not built. | partly covered |
| DR-8, simulator tolerance as large as the linearity row | `signoff/channel.toml` sets `reltol=1e-4 rshunt=1e12`, the ring decks cap the step at 0.5 ns, and `make step-check` (run by `tests/test_step_check.py`) holds the extracted ring at half the step and reltol = 1e-5 within 0.01%. It gave 0.002% at tt. The same check on a tuning point waits for the tuning bench. | partly covered |
| DR-9, the doubled-tail fault depends on the design current | The supply and centre benches and the channel are not built. | open, with the channel |
| DR-10, the enable restarted the bias chain | The startup bench on the extracted channel is not built. | open, with the channel |
| DR-11, mismatch budget on the pair instead of the current path | The stage's tail device and each pair device have 32 um2 of gate. The sigma allocation table and the ring_mismatch samples are not built. | open, with the sizing notes and the centre bench |
| DR-12, linearity spent on the ring | The tuning bench is not built. | open, with the transconductor and channel |
| DR-13, CI could not finish in 60 minutes | `.ci/run` on a clean clone under `taskset -c 0,1` took 2 minutes 25 seconds for this release, with 89 tests and the sign-off run. The channel's benches will need the run-count table of the plan. | covered for this release |

## Second review

A second reading of the plan filed five cases without simulation. Each was run as a short schematic study with `benches/review/run.sh` (about 2.5 minutes on one core), and `docs/review-cases.md` gives the figures, the decks and the full reasoning. Nothing in these studies was extracted, and every figure is for the ring alone.

| case | result | state |
|---|---|---|
| The two rings can lock near zero input | Holds. Coupling two rings by 3 fF and 10 fF gave a lock range of 0.27% of f0 per fF, so 0.1 fF locks inputs within about 78 uV of balance. The channel layout must keep the extracted capacitance between ring A and ring B nets below 2.5 aF, and the centre bench must sum it, because a short transient cannot show a lock that takes about 76 us to pull in. | not built yet, listed under the centre-frequency row |
| The disabled state is balanced | Holds. With only stage 1's N output pulled low, stage 1 holds 0.2 to 3 uV while EN is low. Pulling the N output of every stage low gave 1.6 to 3.6 V on every stage and a start within 0.65 us at every corner. The ring's enable scheme must do that, and the startup bench must check each stage's differential voltage before EN rises. | not built yet, listed under the startup row |
| The ripple bench passes by symmetry | Holds. The ring follows the supply at 2.6% per volt, and with the allowed 4% mismatch a ripple step gives 70.6 dB at zero input but 61.9 dB at +20 mV. The ripple bench must step the supply by 100 mV on the -20, 0 and +20 mV plateaus and report the worst. | not built yet, listed with the ripple study |
| The input noise leaves out the rings | Holds. A time-variant estimate from the ring's simulated impulse sensitivity gives 4.7 uVrms at the input from the rings alone, most of it the replica diode's noise on VBIAS, against the 2 uVrms stretch row. vin_uvrms must add both rings' white, flicker and replica terms. | not built yet, listed with the noise study |
| Ring mismatch is sampled only at tt | Wrong as a reading of the specification. A sampled row without a corners key is judged at the typical corner, as signoff's help on the specification table states. The physics holds, though. A 1:1 mirror's sigma rises 1.20 times (NMOS) and 1.15 times (PMOS) from tt to ss_cold, so the current path is sized for 1% sigma of frequency at tt and the long form repeats the samples at ss_cold. | rule listed under the ring-mismatch row |
