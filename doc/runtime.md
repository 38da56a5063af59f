# Run times

The whole-channel benches set the cost of a sign-off run, and the controller's transistors set the
cost of each whole-channel transient: 1,626 of the channel's some 2,200 transistors, about 7,400
equations. A one-frame conversion at tt spent 83% of its time evaluating devices (ngspice's
`rusage`: 10,532 iterations over 3,047 time points in the first 5 us, 21 ms an iteration), so the
cost follows the number of transistors and of time points, and the solver matters little.

## Sign-off runs

| run | wall | CPU (user) | conditions |
|---|---|---|---|
| `signoff run signoff/delsar.toml -j 8`, working tree before commit | 60.4 min (spec 3,403 s, faults 219 s) | 294 min | extracted DAC core; two crossing runs shared the 8 cores; the six slow conversions stopped at their first operating point after their trims, so about 70 CPU-minutes of them are missing |
| `.ci/run` on a clean clone, commit 673583c, empty HOME | 57.8 min in all; `signoff run signoff/delsar.toml` 55.8 min (spec 3,175 s, faults 175 s), `signoff/dac_core.toml` 1.3 min | 382 min for delsar (22,891 s user, 54 s system) | extracted DAC core; nothing else ran on the machine except a crossings run on two cores in its first 25 minutes; no simulator stop |
| `.ci/run` on a clean clone, commit 7e81e72 (documents after 673583c), empty HOME, alone on the machine | 49.7 min in all; `signoff run signoff/delsar.toml` 48.5 min (spec 2,723 s, faults 185 s), `signoff/dac_core.toml` 0.9 min | 353 min for delsar (21,156 s user, 49 s system) | the same rows met; SIGNOFF OPEN and SIGNOFF PASS |
| `.ci/run` on a clean clone, commit 2aa82ed, empty HOME, alone on the machine | 24.1 min in all; `signoff run signoff/delsar.toml` 23.3 min (spec 1,048 s, faults 347 s) | 136 min for delsar (8,135 s user, 43 s system) | the controller co-simulated in the whole-channel benches; the model and flow benches and a fourth fault added; SIGNOFF PASS on both configurations |
| `.ci/run` on a clean clone, commit 0a881ba, empty HOME; the decision-offset target's simulations shared the machine (ten at a time for its first hour, then at nice 19) | about 78 min to the end of `signoff/delsar.toml`, which took 69.4 min (spec 3,067 s, faults 1,098 s); bias 0.2, comparator 3.1, dac_core 1.0 min | 349 min for delsar (20,955 s user, 102 s system) | DAC core, TIA, bias and input buffer pair extracted, comparator schematic; every row met, one fault's patch no longer applied (no_nulling_resistor), so delsar ended SIGNOFF FAIL and .ci/run stopped before hold_buffer and tia |
| `.ci/run` on a clean clone, commit 588fc8e, empty HOME; the decision-offset target's last simulations ran beside it at nice 19 for its first 45 minutes | 62.9 min in all; `signoff run signoff/delsar.toml` 59.2 min (spec 2,882 s, faults 670 s); the five drawn blocks' configurations 2.9 min | 269 min for delsar (16,119 s user, 79 s system) | DAC core, TIA, bias and input buffer pair extracted, comparator schematic; every configuration SIGNOFF PASS, exit 0 |
| `.ci/run` on a clean clone, commit 45b0023, empty HOME, alone on the machine | 59.7 min in all; `signoff run signoff/delsar.toml` 55.2 min (spec 2,332 s, faults 982 s); the five drawn blocks' configurations 3.5 min | 313 min for delsar (18,792 s user, 92 s system) | DAC core, TIA, bias, comparator and input buffer pair extracted; every configuration SIGNOFF PASS, exit 0 |
| `.ci/run` on a clean clone, commit dd22e72 (documents after 45b0023), empty HOME, alone on the machine | 62.2 min in all; `signoff run signoff/delsar.toml` 57.5 min (spec 2,430 s, faults 1,018 s) | 327 min for delsar (19,637 s user, 98 s system) | the same rows met; every configuration SIGNOFF PASS, exit 0 |

Run minutes of each bench (`python3 flow/run_minutes.py build/signoff/delsar`, which `.ci/run`
prints; each run is one ngspice thread, so its time is close to its CPU time), in the CI run of
7e81e72 with the controller's transistors, and in that of 2aa82ed with the controller
co-simulated:

| bench | 7e81e72: run minutes | longest | runs | 2aa82ed: run minutes | longest | runs |
|---|---|---|---|---|---|---|
| conversion | 203.1 | 13.4 | 18 (six levels at three corners, each with its four static trims) | 43.7 | 2.6 | 18 |
| dac_static | 104.5 | 3.0 | 46 (three corners, 40 mismatch seeds, three reruns under the layout fault) | 48.1 | 1.3 | 46 |
| channel | 98.5 | 16.6 | 6 (two frames each) | 19.2 | 3.3 | 6 |
| model | | | | 19.2 | 3.6 | 6 (three corners, three reruns under the model fault) |
| faults (the fault runs' own folders) | 3.8 | 2.9 | 3 | 8.1 | 5.8 | 4 |
| dac_settling | 4.3 | 1.5 | 3 | 2.4 | 0.8 | 3 |
| tia_loop | 2.7 | 0.5 | 6 (three under the Miller capacitor fault) | 1.8 | 0.3 | 6 |
| flow | | | | 1.5 | 1.5 | 1 |
| powerdown | 0.7 | 0.7 | 1 | 0.1 | 0.1 | 1 |
| logic | | | | 0.1 | 0.0 | 2 |
| all | 417.6 | 16.6 | 85 | 144.1 | 5.8 | 93 |

The 2aa82ed column is from `flow/run_minutes.py` as mended after that run: the copy of the
controller's compiled netlist in each whole-channel run folder keeps its build time, so the script
as it ran in CI counted channel at 90.0 and powerdown at 12.9 minutes; it now starts each run at
its command file.

`.ci/run` prints the same table after each `signoff run`, with the wall, user and system time of
the run and the wall time of the whole job.

## What was tried to bring CI to 30 minutes

CI aims at 30 minutes on 8 cores; a whole run took about twice that before the last attempt below. What was tried, each on one
bench at one corner:

| attempt | bench, corner | before | after | kept |
|---|---|---|---|---|
| clock held still while PD is high | powerdown, fast | 16 min, 68.4 nA | 42 s, 68.4 nA | yes |
| release at clock edge 1 instead of 3 (nothing before the release needs simulating) | channel | 15.7 us simulated | 15.0 us | yes |
| KLU in the whole-channel decks | channel, one frame, tt level 3 | 596 s | 515 s, same codes and times | yes |
| static levels as one dc sweep instead of an operating point each | dac_static, tt | 112 s | 150 s: every point still needed gmin stepping | no |
| `noopiter` (no plain Newton attempt, which never converged) | dac_static, tt | 112 s | 97 s, levels equal to the last digit | yes |
| no comparator on VDAC in the static bench (no DC load) | dac_static, tt, dc sweep | 150 s | 104 s | yes |
| 20 ns instead of 5 ns print step (largest time step) | channel, one frame, tt level 3 | 596 s | stopped with 'timestep too small' at 8.3 us | no |
| `itl1=1000`, `gminsteps=3` | dac_static, tt | 97 s | no quicker (plain Newton still failed) | no |
| the controller as its synthesised gate-level netlist on the kit's cell models in Icarus, coupled by d_cosim, in place of its 1,626 transistors (channel, conversion, powerdown) | channel, two frames, tt level 3 | 564 s | 152 s, the same codes (30, 30), 127.47 uW, the same first DV | yes |
| the same | conversion transient, slow level 2 and fast level 5 | 329 and 337 s | 82 and 94 s, the same codes, trims and first DV | yes |
| the same | powerdown, fast | 42 s | 7.9 s, 70.19 nA | yes |
| `set xtrtol=7` (ngspice tightens the truncation tolerance to 1 once an XSPICE device is in) | channel, first 6.4 us, tt level 3 | 60 s | 40 s, VH at the latches moved by 0.1 mV | no |

With the controller co-simulated, a whole CI run took 24.1 minutes on 8 cores (commit 2aa82ed),
within the 30 that CI aims at. What is left is set by the rows: the 40 mismatch seeds and three
corners of the static transfer, 18 trimmed conversions, six two-frame channel runs, the model
bench at three corners and the reruns under the four faults.

## The second input range

The second range doubles the conversion bench's runs and adds its own static, settling, model and
decision-margin runs, the macro bench adds one run of 16 minutes on one thread (two frames with the
controller's 1,626 transistors), and the loop benches sweep three reference currents. The
clean-clone `.ci/run` of commit 14af122 (empty HOME, 8 cores, alone on the machine but for its own
runs) spent 2,879 s in the specification's rows of `signoff run signoff/delsar.toml`, against
1,048 s at commit 2aa82ed, and its reruns under five faults followed. With every ngspice run on one
thread, eight runs at a time took 2 to 2.6 minutes each for a 64-level static run that takes about
1 minute alone; the 40 mismatch seeds of the main range took the first 14 minutes. The rows are
dispatched in their order in the configuration, so the macro bench's row now stands before the
second range's rows and runs beside them.

Run minutes of that run (`python3 flow/run_minutes.py build/signoff/delsar` in the clone; the model
and fault figures include runs that shared the machine with other simulations in their last 25
minutes, and the faults took 1,792 s, so the whole `signoff run` took 78 minutes):

| bench | run minutes | longest | runs |
|---|---|---|---|
| conversion | 126.5 | 2.9 | 48 |
| dac_static | 86.4 | 3.2 | 49 |
| model | 82.6 | 23.5 | 9 |
| faults (their own folders) | 39.1 | 29.8 | 5 |
| channel | 24.5 | 3.7 | 7 |
| macro | 13.5 | 13.5 | 1 |
| tia_loop | 10.9 | 2.7 | 6 |
| dac_settling | 9.0 | 1.6 | 6 |
| buffer_loop | 2.6 | 0.5 | 6 |
| flow, powerdown, logic | 2.7 | 2.4 | 4 |
| all | 397.8 | 29.8 | 141 |

The conversions of that run stepped with `xtrtol=7`; without it each conversion's transient takes
about a half more, so a whole run is expected near 60 minutes alone on 8 cores.

What was tried to keep CI near 30 minutes with the second range:

| attempt | bench, corner | before | after | kept |
|---|---|---|---|---|
| `xtrtol=7` in the whole-channel deck, the truncation tolerance that every block bench runs with | conversion, fast, span 0.3, level 8 | transient 224 s | 142 s, the same code, trims and first DV | no: in the clean-clone run of 14af122 the main range's level 7 at fast stopped with 'timestep too small' at 8.11 us; without it the same run ends with the exact code |
| offset trim from the second gain run instead of a static run of its own (the trim points lie symmetric about mid-rail) | conversion, slow, span 0.3 | four static runs | three, IREF 4.5757 uA and VMID 0.59988 V as before | yes |
| two of the four decision-margin inputs are conversion levels 2 and 5, placed on the measured b4 levels | conversion, every corner and range | 24 runs more | 12 runs more | yes |
| the second range's 40 mismatch seeds out of CI (`make narrow-dnl-mismatch`) | dac_static, tt, span 0.3 | 40 runs | none in CI | yes |

CI's 30 minutes are not reached: the rows of both ranges at three corners need some 50 conversion
and channel transients, each 2 to 4 minutes on a loaded core, and the macro's one run of 16. The
item stands in `signoff/pending` as `ci_time`; CI's own limit is 120 minutes.

## The drawn TIA and bias

The clean-clone `.ci/run` of commit 6d9c292 (empty HOME, 8 cores, alone on the machine) took 69.7
minutes in all: `signoff run signoff/delsar.toml` 67.3 minutes (spec 3,126 s, faults 909 s; 25,355 s
user), `signoff/dac_core.toml` 51 s, `signoff/tia.toml` 35 s and `signoff/bias.toml` 10 s. The
DAC core, the TIA and the bias are extracted netlists in every bench; the extracted TIA and bias
carry their fingers as devices of their own, and the static and whole-channel runs grew by about a
third against the run of 14af122. The fault phase is shorter: the conversions no longer run beside
it.

| bench | run minutes | longest | runs |
|---|---|---|---|
| conversion | 181.3 | 4.4 | 48 |
| dac_static | 117.7 | 4.2 | 49 |
| model | 62.6 | 10.2 | 9 |
| channel | 38.2 | 5.7 | 7 |
| faults (their own folders) | 26.9 | 15.1 | 5 |
| macro | 15.9 | 15.9 | 1 |
| tia_loop | 11.6 | 2.9 | 6 |
| dac_settling | 9.5 | 1.8 | 6 |
| buffer_loop | 2.8 | 0.7 | 6 |
| flow, powerdown, logic | 2.4 | 2.1 | 4 |
| all | 468.9 | 15.9 | 141 |

CI's 30 minutes stay out of reach with the rows of both ranges at three corners; `ci_time` stands
in `signoff/pending`.

## The drawn comparator in the converter

The clean-clone `.ci/run` of commit 45b0023 (empty HOME, 8 cores, alone on the machine) simulated
the extracted comparator in every bench of `signoff/delsar.toml` as well: 59.7 minutes in all, the
specification's rows 2,332 s and the reruns under five faults 982 s, the longest of them 16.4
minutes. Run minutes (`python3 flow/run_minutes.py build/signoff/delsar`, as `.ci/run` printed it):

| bench | run minutes | longest | runs |
|---|---|---|---|
| conversion | 133.5 | 3.4 | 48 |
| dac_static | 72.2 | 2.9 | 49 |
| model | 62.7 | 10.9 | 9 |
| channel | 27.1 | 4.2 | 7 |
| faults (their own folders) | 26.8 | 16.4 | 5 |
| tia_loop | 11.7 | 3.2 | 6 |
| macro | 11.6 | 11.6 | 1 |
| dac_settling | 7.8 | 1.4 | 6 |
| buffer_loop | 4.1 | 1.0 | 6 |
| flow, powerdown, logic | 1.5 | 1.3 | 4 |
| all | 359.1 | 16.4 | 141 |

CI's 30 minutes stay out of reach; `ci_time` stands in `signoff/pending`.
