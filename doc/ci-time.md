# CI time of make test

The suite must fit a budget of 90 core-minutes, so that a 2-core machine ends CI within 60 minutes. The time is measured on a clean clone with the run pinned to two CPUs and an empty HOME, and every later change reports it again.

| Commit | Command | Wall time | CPU time (user + sys) | Core-minutes |
|---|---|---|---|---|
| f2c3e0e | `taskset -c 0,1 env HOME=$(mktemp -d) make test`, timed by bash's `time` | 15.2 s | 20.9 s + 2.7 s | 0.39 |
| bd208ea | `taskset -c 0,1 env HOME=$(mktemp -d) CI=true bash .ci/run` on a fresh clone, timed by bash's `time` | 272.9 s | 483.3 s + 21.9 s | 8.42 |
| 31f8069 | `taskset -c 0,1 env HOME=$(mktemp -d) CI=true bash .ci/run` on a fresh clone, timed by bash's `time` | 232.6 s | 407.8 s + 18.9 s | 7.11 |
| 63743f4 | `taskset -c 0,1 env HOME=$(mktemp -d) CI=true bash .ci/run` on a fresh clone, timed by bash's `time` | 1206.2 s | 1817.8 s + 48.8 s | 31.1 |
| 1284344 | `taskset -c 0,1 env HOME=$(mktemp -d) CI=true bash .ci/run` on a fresh clone, timed by `/usr/bin/time -v` | 1567.1 s | 2230.3 s + 61.9 s | 38.2 |
| da7c9ef | `taskset -c 0,1 env HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run` on a fresh clone | 88.2 s | 125.1 s + 10.8 s | 2.27 |
| b0d5b8d | `taskset -c 0,1 env HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run` on a fresh clone | 78.8 s | 110.0 s + 8.3 s | 1.97 |
| 880b499 | `taskset -c 0,1 env HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run` on a fresh clone | 101.2 s | 134.2 s + 9.7 s | 2.40 |
| ee699b7 | `taskset -c 0,1 env HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run` on a fresh clone | 87.5 s | 126.4 s + 9.1 s | 2.26 |
| 012b9e4 | `taskset -c 0,1 env HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run` on a fresh clone | 90.0 s | 130.0 s + 9.5 s | 2.33 |
| 3361ab8 | `taskset -c 0,1 env HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run` on a fresh clone | 121.4 s | 146.7 s + 12.0 s | 2.65 |
| e0f768f | `taskset -c 0,1 env HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run` on a fresh clone | 282.4 s | 497.9 s + 15.9 s | 8.56 |
| 68128e4 | `taskset -c 0,1 env HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run` on a fresh clone | 768.4 s | 1356.8 s + 27.1 s | 23.07 |
| c1b55cf | `taskset -c 0,1 env HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run` on a fresh clone | 689.5 s | 1299.1 s + 28.5 s | 22.13 |
| 47e2736 | `taskset -c 0,1 env HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run` on a fresh clone | 664.1 s | 1237.6 s + 30.6 s | 21.14 |
| 24c9d86 | `taskset -c 0,1 env HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run` on a fresh clone | 918.5 s | 1732.7 s + 40.1 s | 29.55 |
| 15ae435 | `taskset -c 0,1 env HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run` on a fresh clone | 953.1 s | 1805.5 s + 38.0 s | 30.73 |
| 86f43bc | `taskset -c 0,1 env HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run` on a fresh clone | 1107.4 s | 2058.2 s + 43.9 s | 35.04 |
| 8cd8707 | `taskset -c 0,1 env HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run` on a fresh clone | 1138.4 s | 2106.2 s + 44.8 s | 35.85 |
| c118425 | `taskset -c 0,1 env HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run` on a fresh clone | 1158.9 s | 2157.9 s + 45.1 s | 36.72 |
| 86d305f | `taskset -c 6,7 env HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run` on a fresh clone | 1006.5 s | 1866.8 s + 41.6 s | 31.81 |
| 85793a3 | `taskset -c 6,7 env HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run` on a fresh clone | 992.2 s | 1802.9 s + 49.8 s | 30.88 |
| 0880b39 | `taskset -c 0,1 env HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run` on a fresh clone | 987.7 s | 1783.5 s + 50.1 s | 30.56 |
| 777a22e | `taskset -c 6,7 env HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run` on a fresh clone | 982.9 s | 1791.4 s + 48.2 s | 30.66 |

At f2c3e0e the suite draws the seven mos_fingers cells, runs 63 unit tests, and runs `signoff run signoff/primitives.toml` with DRC, LVS and extraction of seven cells, six rows at seven corners and one fault. The `apt-get` steps of `.ci/run` are not counted here. The whole of `.ci/run`, pinned and timed the same way at b4537ad (three cells fewer), took 14.3 s of wall time.

At bd208ea the suite also sweeps the devices for the sizing tables (140 ngspice runs) and runs the sizing script, whose study of the core takes 850 ngspice runs of two alternatives at thirteen corners and crossings, and 144 unit tests. That row times the whole of `.ci/run`, with its `apt-get` steps.

At 31f8069 the suite runs the same sweeps, study and 144 unit tests as at bd208ea; the pulse and noise benches print fewer lines, and no run was added or dropped.

At 63743f4 the sizing script also studies the three DC feedback candidates at four corners and three leakages, and runs the chosen one at thirteen corners and crossings; 172 unit tests.

At 1284344 the sizing script also releases each rest point of a DC feedback candidate from its start-up, runs a noise summary for the feedback's own noise, and evaluates the design's targets with the chosen servo at thirteen corners and crossings; 178 unit tests and one signoff configuration. The run shared the machine with a sizing report run pinned to the other six cores. At 448a561 and 243afde, timed the same way, CI took 1421.8 s (34.4 core-minutes) and 1437.5 s (34.7 core-minutes).

At da7c9ef the whole sizing study runs outside CI. The suite sweeps the devices (140 ngspice runs), repeats the chosen design of the committed sizes file at tt with `make reproduce`, runs 211 unit tests and one signoff configuration. The run shared the machine with a sizing study pinned to six other cores.

At b0d5b8d the suite sweeps the devices, repeats the chosen design at tt with `make reproduce`, whose runs of it with the feedback now include the block's netlist `blocks/csa/csa.spice`, runs 226 unit tests, fifteen more than at da7c9ef and one of them an ngspice run of the example deck, and one signoff configuration. Nothing else ran on its two cores; the machine's other cores were idle.

At 880b499 the suite sweeps the devices, repeats the chosen design at tt with `make reproduce`, whose settle bench now follows the step over 80 ms and whose runs include the window bench, runs 248 unit tests and one signoff configuration (`249 passed, 0 failed`, SIGNOFF PASS). Nothing else ran on its two cores; the machine's other cores were idle.

At ee699b7 the suite sweeps the devices, repeats the chosen design at tt with `make reproduce`, which now also takes its operating point from four starts at tt and each leakage (the mismatch samples run only in `make sizing-doc`), runs 264 unit tests and one signoff configuration (`265 passed, 0 failed`, SIGNOFF PASS). Nothing else ran on its two cores.

At 3361ab8 the suite sweeps the devices, repeats the chosen design at tt with `make reproduce`, now with the servo's start-up timer, runs 272 unit tests and one signoff configuration (`273 passed, 0 failed`, SIGNOFF PASS). A signoff run of the preamplifier's benches on cores 2 to 7 shared the machine for part of the run, so its wall time is not comparable with that of 012b9e4.

At e0f768f the suite also runs `signoff run signoff/csa.toml`, the preamplifier's pulse, noise, psrr and settle benches on its netlist at the seven corners and over 30 mismatch samples: signoff made 206 ngspice runs for it (111 pulse, 37 noise, 37 psrr, 21 settle), beside the 21 bench runs of the primitives' configuration. It runs 290 unit tests, one of them a listed miss (`291 passed, 1 failed`; SIGNOFF PASS for the primitives and SIGNOFF OPEN for the preamplifier, whose every failing item is pending). Nothing else ran on its two cores.

At 68128e4 the preamplifier's configuration also runs the loop, leakage, step and vref benches: signoff made 389 ngspice runs for it (111 pulse, 37 noise, 37 psrr, 21 settle, 148 loop, 14 leakage, 7 step, 14 vref), beside the 21 of the primitives. The suite runs 306 unit tests, one of them a listed miss (`307 passed, 1 failed`). A `make datasheet` run on cores 2 to 7 shared the machine, and for about a minute a signoff run of the primitives ran on cores 0 and 1 beside it, so its wall time is somewhat long.

At c1b55cf the primitives' configuration also draws and judges the cascoded mirror's three cells, the two guard rings' six and the shielded route's four, with the mirrors' and the route's benches, and the suite runs 379 unit tests, one of them a listed miss (`380 passed, 1 failed`; SIGNOFF OPEN for the primitives, whose rings' and route's LVS are tool rows, and for the preamplifier). Signoff runs of the primitives on cores 2 to 7 shared the machine for part of the run.

At 47e2736 the primitives' configuration also draws and judges the capacitor array's eight cells with their three benches and its own fault, and the suite runs 433 unit tests, one of them a listed miss (`434 passed, 1 failed`; SIGNOFF OPEN for the primitives and for the preamplifier). Nothing else ran on its two cores.

At 24c9d86 the suite runs the same signoff configurations and benches as at 47e2736; the primitives' procedures share more of their drawing steps, and no cell, bench or test was added or dropped (`434 passed, 1 failed`; SIGNOFF OPEN for the primitives and for the preamplifier). A `make csa-long` run, the preamplifier's benches in their long forms on a fresh clone pinned to cores 2 to 7, shared the machine for the whole run.

At 15ae435 the settle bench's short form follows the step over 30 ms with 12000 points, where it followed it over 10 ms with 4000, and the suite is otherwise that of 24c9d86 (`434 passed, 1 failed`). Nothing else ran on the machine. Its CPU time is 72.8 s above that of 24c9d86, about what the settle bench's 21 longer runs add, so the sharing at 24c9d86 did not raise that run's CPU time much, and the rise of both runs over 47e2736's 1237.6 s for the same work before the settle change is not explained by it; its cause was not studied.

At 86f43bc the suite also runs the settle bench on the block at ss_hot with +1 nA at the bench's step and at a quarter of it (`tests/csa_settle.test`), whose two cases that disagree stay in as listed misses (`437 passed, 3 failed`). At 8cd8707 the runner reads each listed miss's reason as written, with one runner case more (`438 passed, 3 failed`). At c118425 the primitives share their test helpers and reference writer, and no cell, bench or test was added or dropped (`438 passed, 3 failed`). Nothing else ran on the machine during these three runs, and each ended with SIGNOFF OPEN for both configurations, every failing item pending.

At 86d305f the suite is that of c118425 with the datasheet's generator giving the VREF rows for either hookup, the example deck's figures in their units and a default folder for a user's cells (`444 passed, 3 failed`: 442 unit tests and two configurations, the three failures the listed misses; SIGNOFF OPEN for both configurations). Helpers' simulations ran on cores 0 to 5 for the whole run, so its wall time is not comparable with the earlier rows.

At 85793a3 the preamplifier's netlist is in three parts with its capacitors as units, every bench refuses a non-working operating point, the rest headroom rows have a command bench of their own that finds the transistors by nets and size (111 runs of an operating point, while the pulse bench now runs 51 times where it ran 111), and the suite adds the floorplan, spice, lookup, guard and headroom tests (`543 passed, 3 failed`: 541 unit tests and two configurations, the three failures the listed misses; SIGNOFF OPEN for both configurations). A sizing study's runs on cores 3 to 5 shared the machine for the whole run.

At 0880b39 the suite is that of 85793a3 with one more datasheet test (`544 passed, 3 failed`: 542 unit tests and two configurations, the three failures the listed misses; SIGNOFF OPEN for both configurations). A `make datasheet` run on cores 2 to 7 shared the machine for its first 251 s, and the run of 777a22e on cores 6 and 7 for its last 664 s. At 777a22e, which adds the datasheet written at 0880b39 and no test, the suite gave the same counts and verdicts, and the run of 0880b39 on cores 0 and 1 shared the machine for its first 664 s.

## The benches on a netlist split into fingers

Each bench's run at tt, as `signoff sim signoff/csa.toml BENCH --corner tt --samples 0` wrote it at 0bdc36d, was run again with `ngspice -b` in a copy of its run folder pinned to one CPU, on the schematic and with the block's netlist replaced by `tests/cases/lookup/csa_fingers.spice`, the netlist that `tests/cases/lookup/split_fingers.tcl` writes from `blocks/csa/csa.spice` with every transistor split into its single fingers and every net into wire pieces joined by resistors of 0.5 to 20 Ohm (672 devices and 2620 wire resistors). The command benches (loop, headroom) wrote their deck from each netlist with their own Tcl, and only their ngspice run is timed. The times are whole-process CPU seconds, the median of three runs on the schematic and one run on the finger-split netlist, averaged over the bench's conditions at tt (leakage, load, hookup). Two processes shared the CPU during the schematic's pulse, headroom and loop runs, which leaves their CPU time but not their wall time comparable. The projection multiplies each bench's time a run by its count of runs in a whole `signoff run signoff/csa.toml` (seven corners and 30 samples, each row's `at`), and takes the other corners and the samples to cost what tt costs.

| Bench | Runs | Schematic, s a run | Finger-split, s a run | Factor | Schematic, core-minutes | Finger-split, core-minutes | Share of the finger-split run |
|---|---|---|---|---|---|---|---|
| pulse | 51 | 2.34 | 51.0 | 21.8 | 1.99 | 43.3 | 9 % |
| headroom | 111 | 0.58 | 8.0 | 13.9 | 1.07 | 14.8 | 3 % |
| noise | 37 | 1.07 | 19.5 | 18.2 | 0.66 | 12.0 | 3 % |
| psrr | 37 | 1.08 | 24.4 | 22.7 | 0.66 | 15.1 | 3 % |
| settle | 21 | 8.80 | 195.8 | 22.3 | 3.08 | 68.5 | 15 % |
| leakage | 14 | 52.17 | 942.6 | 18.1 | 12.17 | 219.9 | 47 % |
| step | 7 | 11.92 | 208.7 | 17.5 | 1.39 | 24.3 | 5 % |
| vref | 14 | 1.40 | 41.9 | 30.0 | 0.33 | 9.8 | 2 % |
| loop | 148 | 1.07 | 24.5 | 22.9 | 2.64 | 60.4 | 13 % |
| all | 440 | | | 19.5 | 24.0 | 468.2 | 100 % |

The projected 24.0 core-minutes of the schematic agree with the 27.6 that the spec group took in the CI run at 86d305f (828 s on two CPUs). On the finger-split netlist the whole run is projected at 468 core-minutes, 19.5 times the schematic's and more than five times the 90 core-minute budget, before the faults. The earlier measurement of 318 core-minutes at c118425 (DR35) split the fingers but not the nets, and the wire pieces here add to the cost. The leakage bench sets nearly half of it (a 100 us transient at 5 ns steps, 14 runs), then the settle bench (a 30 ms transient, 21 runs), the loop bench (148 runs of two AC analyses) and the pulse bench. The levers that keep every corner, sample and row are the ones of DR35: the leakage's shot noise through the block's own transfer function in place of the noisy transient, spans and steps of the settle, step and pulse transients set as counts from the measured settling, one transient a corner for the rows that share it, fewer points a decade where the figures hold, and fewer, wider fingers in the servo, which cut every bench alike (XF and XF2 hold 400 of the 632 fingers).

## The sizing study outside CI

`make sizing-doc` at b5cfbc3, on a fresh clone with `SIZING_WORKERS=7 taskset -c 1-7 /usr/bin/time -v make sizing-doc`, swept the devices and ran the whole study in 802.2 s of wall time, with 1448.0 s + 41.7 s of CPU time (24.8 core-minutes). Its CPU time was 1.85 times its wall time, so on average fewer than two of the seven workers were busy. That run wrote the sizing report that the one of 43a319a replaced.

`make sizing-doc` at 43a319a, on a fresh clone with `SIZING_WORKERS=6 taskset -c 2-7 /usr/bin/time -v make sizing-doc`, ran in 1059.7 s of wall time, with 1886.2 s + 49.4 s of CPU time (32.3 core-minutes), 1.82 times its wall time. It ran the same study as at b5cfbc3 with the chosen design's runs on the block's netlist, and shared the machine with unit test runs on cores 0 and 1, so its times are not comparable with those of b5cfbc3. That run wrote the sizing report committed at the time, which a later run's report replaced.

`make sizing-doc` at 660de79, on a fresh clone with `SIZING_WORKERS=7 taskset -c 1-7 /usr/bin/time -v make sizing-doc`, ran in 1016.9 s of wall time, with 1684.2 s + 64.4 s of CPU time (29.1 core-minutes), 1.72 times its wall time. Besides the study of 43a319a it compares the servo's two rest references at thirteen corners and crossings and three leakages, and runs the window bench with every corner of the chosen design. Nothing else ran on the machine while it ran. That run wrote the sizing report committed at the time, which a later run's report replaced. An earlier run at af4d9d0, timed the same way, took 975.2 s of wall time and 1605.1 s + 55.4 s of CPU time (27.7 core-minutes) while probe runs of single ngspice processes shared cores 1 to 7 with it for part of the run; its report was not committed.

`make sizing-doc` at 6a787ac, timed the same way as at 660de79, ran in 832.7 s of wall time, with 1699.2 s + 60.0 s of CPU time (29.3 core-minutes). Besides the study of 660de79 it takes the chosen design's operating point from four starts at thirteen corners and crossings and three leakages and over 30 mismatch samples at tt, each sample with its own start-up, and runs the leakage bench at two corners. One unit test file ran on core 0 for part of the run. That run wrote the sizing report committed at the time, which a later run's report replaced. Runs at 13590e3 (1093.0 s, 2178.4 s + 70.9 s, 37.5 core-minutes), at a581df8 (1035.5 s, 2202.4 s + 69.8 s, 37.9 core-minutes) and at 027a789 (1090.9 s wall) wrote reports that were committed and then replaced, or, for 027a789, not committed; which probe runs shared the machine with them was not recorded.

`make sizing-doc` at ab44684, timed the same way, ran in 1063.7 s of wall time, with 2019.9 s + 77.5 s of CPU time (35.0 core-minutes), while nothing else ran on cores 1 to 7. Its report differs from the one of 6a787ac in the header and in the wording of the window's rule and column; every figure is the same. That run wrote the sizing report committed at the time, which a later run's report replaced.

`make sizing-doc` at 194aa5b, timed the same way, ran in 888.8 s of wall time, with 1854.5 s + 71.0 s of CPU time (32.1 core-minutes). Besides the study of ab44684 it compares the servo's two start-up paths at three corners and three leakages. A one-bench signoff run of a few seconds on core 0 shared the machine with it. That run wrote the committed sizing report. Runs at 83b9cb1 (1001.3 s, 2033.0 s + 75.2 s, 35.1 core-minutes) and at a505207 (990.2 s wall) wrote reports that were not committed: the first had a bug in the leakage table's last columns and two mismatch samples whose start-up stopped at an abstol of 1e-14, the second two others at 1e-13.
