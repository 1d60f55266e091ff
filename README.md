# strand-tile

strand-tile is a Magic Tcl library that tiles hand-drawn SKY130 5 V leaf cells (nfet_g5v0d10v5, pfet_g5v0d10v5, res_high_po) into matched layout primitives: common-centroid rows, ratioed mirrors, unit arrays with dummies and closed guard rings. With it the project builds one channel of an ECG/EEG readout on a 3.3 V supply: a degenerated transconductor driving the tails of two four-stage differential ring VCOs, with a bias mirror.

This release holds the whole channel, each block taken through DRC, LVS and RC extraction: the delay stage, the ring, the transconductor, the bias mirror and the top cell `channel`, which places two rings in grounded guard rings beside the transconductor and the bias mirror (`doc/channel.md`). The ring cell is four stages with crossed feedback, the replica that biases the loads, its mirror device, the tail and load switches and a pull-down on every stage's N output, so EN low powers the ring down to its replica's current (`doc/ring.md`). The supply, centre, tuning and startup benches measure the supply current running and disabled, the centre frequency of both rings and their mismatch over 40 samples, the straightness of both tuning curves and of their difference, and the start-up time from EN at each corner on the extracted channel. The depth, headroom and ratio benches read the transconductor's current and depth, its input common-mode window and the tail mirror's ratio on the schematic. The sizing notes (`doc/sizing.md`) give the ring frequency by the equations of the source-coupled-pair paper, the sigma allocation of the current path and the channel's current tally. What is not built or not met yet is listed in `signoff/pending`.

## Set-up and commands

You need the SKY130 PDK in `$PDK_ROOT` (sky130A), Magic, netgen, xschem, ngspice, Tcl 8.6, Python 3 and GNU make. The sign-off tool `signoff` must be on your PATH, because the project's sign-off is its run. Two commands do all the work on a fresh machine:

| command | what it does |
|---|---|
| `make signoff` | builds every layout (.mag and GDS) and netlist into `build/`, then runs `signoff run signoff/channel.toml` |
| `make test` | runs the project's own tests and ends with a line `N passed, N failed` |

Only the last line `SIGNOFF PASS` of a `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is not a sign-off.

`make` alone builds the layouts and netlists. One bench runs at one corner with `signoff sim signoff/channel.toml BENCH --corner tt` (add `--schematic` for the schematic), for example the ring bench `ring` or the equations bench `equations`. `tclsh sizing/ring_frequency.tcl --corner tt` prints the five equations and the current tally at that corner. `make step-check` simulates the extracted ring of four stages at the normal and at half the time step and compares the two frequencies. `python3 sizing/sigma_study.py --corner ss_cold` repeats the sigma allocation study of the current path on the schematic, `make picture` redraws the channel's layout picture in `doc/channel.png` from its GDS, and `make tuning-plot` runs the long form of the tuning bench at tt (about 20 minutes of one core) and draws `doc/tuning.svg` from it. `studies/crossings/run.sh` runs the shortest bench of each block at the crossings of the corner ranges, `studies/power_up/run.sh` times the rings' start when VDD or IREF comes up with EN high, `studies/step_cap/run.sh` runs the step check of the tuning point at the 1 ns and 2 ns caps, and `studies/near_balance/run.sh` runs the near-balance locking study of the two rings (all outside CI, figures in `doc/channel.md`). `benches/review/run.sh` repeats the schematic studies behind the second review of the plan. Their figures are in `doc/review-cases.md`, and the design review table `doc/design_review.rst` follows every finding to the test or run that covers it.

## Folders

| folder | contents |
|---|---|
| leaf/ | hand-drawn Magic leaf cells: unit fingers, dummies, taps and guard-ring pieces |
| tile/ | the `strand_tile` Tcl package, loaded with `package require strand_tile` |
| blocks/ | Magic build scripts of the blocks |
| schematics/ | xschem schematics and symbols |
| sizing/ | the tclsh sizing script of the ring frequency and the current tally |
| benches/ | ngspice decks and their post-processing scripts |
| signoff/ | the sign-off configuration, the copied limits and the pending list |
| studies/ | studies outside CI: corner crossings, power-up, step cap and near-balance locking |
| doc/ | block notes, the second-review cases and the design review table |
| tests/ | tests of the project's own code, with their inputs in tests/cases/ and planted faults in tests/faults/ |

The specification is `signoff/channel.limits.toml`, copied unchanged from the project's locked limits. CI runs `.ci/run`, which installs what it needs, runs `make test`, prints the pending list and runs the sign-off.
