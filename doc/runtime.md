# Run times

The whole-channel benches set the cost of a sign-off run, and the controller's transistors set the
cost of each whole-channel transient.

| run | simulated | wall time | conditions |
|---|---|---|---|
| `signoff sim signoff/delsar.toml channel --corner tt --at level=1,...,6 -j 6`, level 3 | 15.7 us: release, two frames of 16 cycles | 19.0 min | schematic, tt; six channel runs and one powerdown run shared the 8 cores |
| the same run, one frame | 6.25 us | about 7.6 min | derived from the line above (73 s per simulated us) |
| `signoff sim signoff/delsar.toml powerdown --corner fast` | 20 us, power-down held, clock running | 16 min | schematic, fast, alongside the six channel runs |

A whole `signoff run signoff/delsar.toml -j 8` of the schematic took 53 minutes for its spec
check (3,161 s) and 14 s for its two planted faults. Its 18 trimmed conversion runs, six two-frame
channel runs, 43 static DAC runs (three corners and 40 mismatch seeds) and the 20 us power-down run
made up nearly all of it.

`.ci/run` on a clean clone took 53.5 minutes in all: tests and synthesis under a minute, and
`signoff run` 3,187 s of wall time with 376 CPU-minutes (22,583 s user, 51 s system) on 8 cores.
That is over the 30 minutes that CI aims at; the channel and conversion transients make up most of
it.

One ngspice run uses one thread, so a sign-off run spreads its benches, levels and corners over the
cores. `.ci/run` prints the wall time of each `signoff run` and of the whole job, with the user and
system CPU time of its simulations.
