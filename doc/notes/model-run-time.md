# Model, untrimmed and logic benches: run time

## What failed

The `model` bench took 2296 s of CPU and 26 minutes at tt_0v70_25c (run build/sim/trim/a1-tt, whole machine, under load). The logic's calibration campaign took 1431 s of that, the block characterisation 336 s, the ring's noise 235 s. The `untrimmed` bench repeats the characterisation at each corner and again in the planted pump fault. The `logic` bench ran its 23 cases one after another in one simulation, 468 s of CPU and 14.7 minutes of wall in build/sim/trim/logic4. The unit tests took 8 minutes in one process (480 s, build/sim/modelcut/pytest-before.log, one core of a loaded machine).

## Cause

The campaign and the logic bench run the logic in Icarus around the Python plant, about 350,000 reference cycles for a self-test part and 300,000 for each trim. A short campaign part of 23,600 reference cycles (build/sim/modelcut/prof) took 7.7 s of CPU in its cases, about 330 us a cycle.

| Part | CPU | What it does |
|---|---|---|
| Pin driver and cocotb | about 3.1 s | two or three `Timer` triggers a cycle, a 1 fs wait after every `fb` edge to read `n_prog`, handle lookups on every write |
| Plant | 2.4 s | seven filter segments a cycle, each with its own exponentials and curve lookup |
| Icarus | about 2.2 s | the logic itself, 93 us a cycle in a run of the logic alone in Verilog (build/sim/modelcut/prof/pure) |

Each simulation also spent about 10 s of CPU before its first case, because cocotb rewrites the assertions of every module it imports, numpy and scipy included, and the environment keeps no byte code. The campaign starts ten simulations.

The self-test driver's fit took about 35 s on one set of readings. Most of it filtered the same modulator runs again for every trial threshold of its tau_th/T_vco iterations. The unit tests make about a dozen such fits.

## Changes

| Change | Where | Effect on the figures |
|---|---|---|
| The driver of the logic's pins runs on the simulator's own timed callbacks with raw handles, and the bench top raises `fb_clk` on each new `fb_edges` count | tb/logic/harness.py, logic_bench_top.sv | none |
| `n_prog` after an `fb` edge is read at the next `fb` edge, since it changes only on `fb_clk` and reset. The plant holds that interval open until the word comes, and a reset takes the word first | montile/plant.py, tb/logic/edges.py | none, the plant's events are equal bit for bit (plant tests) |
| Assertion rewriting off in the logic's simulations | tb/logic/simulate.py | none |
| At most two campaign parts at once | tb/logic/campaign.py | none |
| The logic bench runs its cases in four simulations side by side, each self-test case in its own, and the spacing summary last from every case's spacing records | benches/logic.py, tb/logic/cases.py | see below |
| The fit keeps each loop's filtered runs for its lifetime and counts above a threshold by a search in sorted errors. The modulator's residues come by mask and shift | montile/driver.py | none, the same fits |
| The `untrimmed` bench measures no sampler, whose figures its rows don't use | montile/characterise.py, montile/parameters.py, benches/untrimmed.py | none |
| The slow unit tests share the driver tests' fits | tests/test_model.py, tests/test_driver.py | the tau_th test compares 120 ps with the parameters' 85.7 ps instead of 60 ps |

## Run times

Every run below is a model or logic run on the schematic's block figures at tt_0v70_25c. Runs under build/sim/modelcut were pinned to two cores of a machine that other jobs loaded to a load average of 8 to 15.

| Part | Before | After |
|---|---|---|
| `model` bench, CPU and wall | 2296 s, 1582 s (build/sim/trim/a1-tt, not pinned) | 1546 s, 919 s (build/sim/modelcut/model-after) |
| Campaign in the `model` bench, simulator CPU and wall | 1431 s, 1228 s (a1-tt) | 840 s, 670 s (model-after) |
| Campaign alone on the same parameters, CPU and wall | 1435 s, 851 s (build/sim/modelcut/base-tt, code before the change) | 910 s, 569 s (build/sim/modelcut/cut1-tt, before the fit's change) |
| Block characterisation, ngspice CPU | 336 s (a1-tt) | 318 s (model-after) |
| `untrimmed` bench's characterisation, ngspice CPU | 318 s, as the `model` bench's in model-after, with the sampler | 285 s (build/sim/modelcut/untrimmed-after, 403 s of CPU and 242 s of wall in all) |
| Ring noise, ngspice CPU | 235 s (a1-tt) | 249 s (model-after) |
| `logic` bench, CPU and wall | 540 s, 644 s (build/sim/modelcut/logic-base, old code, one process on one core) | 351 s, 186 s (build/sim/modelcut/logic-after, four simulations on two cores) |
| Unit tests in one process | 480 s (pytest-before.log) | 135 s (pytest-after.log), 115 s in a later run |

The `untrimmed` bench's rows in untrimmed-after are bw_code0_max 4.4073 MHz, bw_code15_min 23.433 MHz and pm_min 60.863 deg, the same as the rows from model-after's parameters and as in a1-tt. The characterisation and the ring's noise did not otherwise change in this work. Their figures move with the oscillator's and the ring noise's own changes between the two runs.

The campaign's figures are equal to the last bit: the results of base-tt, cut1-tt and model-after are the same file but for the corner's name. The `model` bench's rows in model-after are bw_min 9.8182 MHz, bw_max 10.646 MHz, peaking 0.63433 dB, astar_max 0.1709, relock_max 2.18 us and selftest_error 3.8586 %, the same as the old bench code gives on base-tt's results. Against a1-tt, astar_max and selftest_error differ because a1-tt read the self-test at trim code 6, before the campaign moved to code 3. jitter_rms reads 2.3833 ps against 2.3815 ps in a1-tt, from the ring noise's own changes.

With four free cores the `logic` bench's wall is set by selftest_trim_n12, 144 s of CPU in logic-after, and the build and the summary's simulation. It gives the same figures, 517 checks with no failure and fb_ref_fall_spacing_ps = 1000.7. Every record of every case is equal to the old run's but for the detail text of the first lock check in selftest_trim_n6, selftest_trim_n12 and reading_against_code_n6, which report the plant's frequency and phase error at that moment. Those cases now start in a fresh simulation. The old harness gives the new detail too when the case runs alone (build/sim/modelcut/snap), so the old single simulation carried some state from one case into the next.

## Ring noise deck

The `.noise` deck of the ring's noise holds the ring at 20 bias points and runs `.noise` once for each of the five stage outputs, 100 analyses. Each analysis solves its operating point from the start, and every one of them failed ngspice's first Newton iterations and ended in gmin stepping, so almost all of the deck's CPU went to operating points. A run of the deck with one frequency point instead of the sweep's fifteen took the same CPU. The deck now sets `noopiter` and goes straight to gmin stepping.

Each deck below is the `ring_bias` deck of the CI run of commit 0744544 at its corner's N = 12 point, run by hand on one core of this machine at a load of about 15, before and with `noopiter` (folders under build/sim/loopmodel/ringbias). Every noise figure rests on BSIM-CMG's default noise parameters, since the kit's cards set none.

| Corner | CPU before | CPU with noopiter | Largest change of a density or gain |
|---|---|---|---|
| tt_0v70_25c | 33.5 s | 19.5 s | 3.3e-8 |
| ss_0v665_125c | 45.1 s | 35.4 s | 5.5e-9 |
| ff_0v735_m40c | 33.3 s | 24.1 s | 3.4e-7 |

The `model` bench at tt_0v70_25c with the change (`signoff sim signoff/montile.toml model --corner tt_0v70_25c -j 2`, build/sim/loopmodel/model-tt) printed every figure of the ring's noise as the CI run of commit 0744544 did, to the last digit: Gamma_rms 0.4106 to 0.4306, the doubled kick's ratio 2.0061, S_phi of 2.187e-9 rad^2/Hz at 1 MHz and 2.016e-11 rad^2/Hz at 10 MHz, all estimates. Its block parameters were equal to the CI run's. The ring's noise took 216 s of ngspice CPU against 277 s in the CI run, but its kick-free start, which did not change, also took 32 s against 41 s, so most of that difference is the load. The deck's own share is about 10 to 14 s a `model` run.

The same run gave every row of the CI run to the last digit: bw_min 9.81817 MHz, bw_max 10.6465 MHz, peaking 0.634326 dB, astar_max 0.170898, relock_max 2.18 us, selftest_error 3.85864 % and jitter_rms 2.38333 ps, an estimate. The whole bench took 1298 s of CPU (`/usr/bin/time` around `signoff sim`) and 737 s of wall against 1542 s of child CPU and 1915 s of wall in the CI run, where seven other benches shared the machine. The campaign's share of that difference comes from the load alone, since its results were the same.

The `untrimmed` bench runs no ring noise, and the block measurement did not change for it. Its run at tt_0v70_25c on the same tree (build/sim/loopmodel/untrimmed-tt) gave bw_code0_max 4.40732 MHz, bw_code15_min 23.4327 MHz and pm_min 60.8634 deg, as the CI run did, for 412 s of CPU and 211 s of wall against 383 s and 320 s there.

By hand on one core, the `untrimmed` bench's block decks at tt_0v70_25c of the CI run took 46 s for the pump's codes, 23 s for the divider, 13 s for the PFD, 9 s for the presets and 5 s for the two regulator poles (build/sim/loopmodel/pump and blocks), and each ring run 4 to 6 s, about 120 s for the 24 of them.

## State

The campaign's CPU fell by 1.6 times, not the 3 times aimed for. The Icarus share stays at about 93 us a reference cycle, and the plant's Python at about 100 us. The next step is the plant's segment and event loop in compiled code, with the same arithmetic. The pump's sixteen operating points each start with gmin stepping, 151 s of wall in a1-tt. A DC sweep over the trim bits would start from the neighbouring point, but it would move the currents within the solver's tolerance, so it is not in use. By hand on this machine, the codes deck of the CI run of commit 0744544 took 46 s of CPU at tt_0v70_25c, and a deck with two nested DC sweeps of two trim bits each still ended every point in gmin stepping (build/sim/loopmodel/pump). With `noopiter` the deck took 26 s at tt_0v70_25c but no less at ss_0v665_125c (13 s) and ff_0v735_m40c (49 s), and it moved three to four printed currents by one in their sixth digit there, so it is not in use either. With `gminsteps=0`, which sends each failed operating point to source stepping, the deck took 9 s at tt_0v70_25c and 5 s at ss_0v665_125c, but moved the currents by up to 4e-6 and 1.3e-5, and at ff_0v735_m40c source stepping failed, ngspice fell back to its transient operating point and the deck took 71 s.
