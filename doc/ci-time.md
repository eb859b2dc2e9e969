# CI time of make test

The suite must fit a budget of 90 core-minutes, so that a 2-core machine ends CI within 60 minutes. The time is measured on a clean clone with the run pinned to two CPUs and an empty HOME, and every later change reports it again.

| Commit | Command | Wall time | CPU time (user + sys) | Core-minutes |
|---|---|---|---|---|
| f2c3e0e | `taskset -c 0,1 env HOME=$(mktemp -d) make test`, timed by bash's `time` | 15.2 s | 20.9 s + 2.7 s | 0.39 |

At f2c3e0e the suite draws the seven mos_fingers cells, runs 63 unit tests, and runs `signoff run signoff/primitives.toml` with DRC, LVS and extraction of seven cells, six rows at seven corners and one fault. The `apt-get` steps of `.ci/run` are not counted here. The whole of `.ci/run`, pinned and timed the same way at b4537ad (three cells fewer), took 14.3 s of wall time.
