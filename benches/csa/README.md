# Preamplifier benches

This folder holds the ngspice decks of the preamplifier `blocks/csa/csa.spice`. The decks that signoff runs on the block (`signoff run signoff/csa.toml`) instantiate `csa` by name, and the loop and headroom benches are Tcl scripts that signoff runs as commands. signoff supplies the models, the corner's temperature and `{vdd}`, the parameters of each row's `at` (`cd`, `cl` and `leak`), and the block's netlist. Every bench returns the detector's CD to VREF, but for the vref bench's second hookup, and hangs IBIAS, 6.4 uA, from the VDD source, so the supply current of VDD and VREF counts it once.

| File | Figures | Method |
|---|---|---|
| `pulse.sp` | `efficiency` (%), `rise_time` (ns), `supply_current` (uA), `cf_ff` | 4 fC into AIN in 1 ns. The efficiency is the output step over Q/Cf, with Cf measured in the same run at 1 MHz. The supply current is that of the VDD and VREF sources at the operating point |
| `headroom.tcl` | `headroom` (mV) | a command bench: the least VDS - VDSsat at the operating point of the transistors that the sizing study holds to the saturation margin at the run's leakage, each found by its nets and size in `$SIGNOFF_NETLIST`, with the pulse bench's hookup and no pulse |
| `noise.sp` | `enc` (e), `charge_gain_mv_fc` | `.noise` at AOUT weighted by an ideal CR-RC of 1 us, integrated from 1 Hz to 1 GHz, over the charge gain of an AC test current at 159 kHz |
| `psrr.sp` | `rejection` (dB) | AC gain from a 0.1 pF test capacitor into AIN over the gain from VDD, VREF held, least over 10 kHz to 1 MHz |
| `settle.sp` | `undershoot` (%), `extreme_at`, `step_efficiency` (%), `span_over_tau`, `tau_us` | the pulse of the pulse bench, followed over 30 ms. The undershoot is the largest excursion beyond the rest after the step's peak, and `extreme_at` its time as a fraction of the span. The step's decay to 1/e gives Rf Cf (`tau_us`), and the span is given in multiples of it |
| `loop.tcl` | `phase_margin` (deg) | a command bench: it copies the subcircuit `csa` of `$SIGNOFF_NETLIST`, flattened, as `csa_probed` with the gate of every kit MOS on any piece of AIN (and the control of an E or G source on AIN) moved to a probe port, inserts Tian's probe there, runs two AC analyses from 100 Hz to 10 GHz and prints the least margin over every unity crossing |
| `leakage.sp` | `enc` (e), `enc_devices_out`, `enc_shot` | the noise bench's ENC with the leakage flowing, and the leakage's shot noise from a trrandom current of 2 q I, which repeats from the run's seed, through an ideal CR-RC of 1 us on AOUT, its variance after 10 us of a 100 us transient, added in quadrature |
| `step.sp` | `disturbance` (fC) | a 50 mV step on VDD with a 1 ns edge, VREF held: the largest excursion of AOUT over the charge gain at 159 kHz |
| `vref.sp` | `vref_gain`, `charge_per_volt` (fC/V), `allowed_noise` (nV/rtHz) | the gain from VREF to AOUT, referred to the input by the charge gain, and the white noise density on VREF that adds 100 e- through the CR-RC, with the detector returned to VREF (`to_vss` 0) and to VSS (`to_vss` 1) |
| `csa_tt.sp` | | example deck, hand-written: the block hooked up as its ports ask at tt, 27 C and 1.2 V. `make csa-example` runs it |

Cf is measured on the instance under test. AIN is held and AOUT driven through two 1 uF capacitors, which are open in DC and AC shorts at 1 MHz, and Cf is Im(I)/w of the current into the held AIN. The capacitors are then shrunk to 1e-21 F before the transient. The plan measures Cf on a second instance with its own supplies and AIN held by a DC source. The bench keeps to the instance under test, which needs no second block in the deck and measures the Cf that the step is judged against.

The loop bench flattens the netlist with `spice.tcl`, which reads the subcircuits of a netlist (`spice::subcircuits`) and returns one of them with every instance of a subcircuit of the netlist expanded (`spice::flatten`). An inner net of an instance is named after the instance (`xcore_n1`), a net joined to a port takes the outer net's name, and the kit's devices and plain R, C, L, V, I, E and G elements are kept with their parameters, so a flat extracted netlist with its wire pieces passes through unchanged. A missing subcircuit, an instance with the wrong count of nodes and any element that it does not read stop it.

## Finding devices in an extracted netlist

signoff renumbers the devices of an extracted netlist, Magic writes one device a gate finger, and with wire resistance every net is split into pieces named `NET__*`, of which only one keeps the bare name. A bench that reads or rewires a device therefore finds it with `lookup.tcl`, which is built on `spice.tcl`. It flattens the subcircuit `csa`, maps each node to its net (the name before `__`, in lower case, so that `AIN__3` is `ain` and a part's inner net keeps its `xcore_n1` form), and drops each resistor or capacitor between two pieces of one net. For a transistor of the schematic it gathers every kit MOS of the same model with the same gate and bulk nets, the same drain and source nets in either order and a length within 1 %, and sums their widths and fingers (one line a finger, or its `ng` times its `m`). `lookup::find` fails with a message that names the transistor unless the summed width is within 1 % of the schematic's and the count of fingers equals the schematic's `ng` exactly. `lookup::all` does so for every transistor of the schematic and also returns the dummies (a MOS with its gate on its bulk or on a supply) and every MOS line that matches no transistor of the schematic.

The headroom bench takes the held transistors and their margin rule from the schematic `blocks/csa/csa.spice` with the sizing study's `sizing::core::margin_rule`, at the leakage of `$SIGNOFF_LEAK` (0 where the row gives none). It finds each one's fingers in `$SIGNOFF_NETLIST` and stops before any simulation if one is not found. It then writes `headroom.sp`, an operating point with the pulse bench's hookup and the guard below, prints each finger's margin (`margin of XM1 finger X12: ... mV`) and every MOS line that matches no transistor, and ends with `least headroom at` the transistor with the least margin over its fingers and `headroom = ` that margin. The bench voids its run where the lookup or the operating point fails.

On the schematic the bench gives the pulse bench's former figure. In `signoff run signoff/csa.toml` at 81be88f it names the same least transistor as the pulse bench's generated lines at a7c3212 (`signoff sim signoff/csa.toml pulse --schematic`) in all 111 runs of the four rows. Without leakage the margins agree to every printed digit, and with 1 nA of either sign all but two of the 74 agree within 0.002 mV. The two are at ss_hot: 0.097 mV with -1 nA (XDB, 32.653 against 32.556 mV) and 0.011 mV with +1 nA (XDA). That is within what ngspice's tolerance gives at that point, since with `abstol=1e-14` in place of 1e-12 A both decks move by about 0.24 mV, to 32.791 and 32.800 mV (ngspice on copies of the two runs' decks). The bench's 111 runs took 83 s in that run, 0.75 s each on average.

The loop bench moves the gate of every MOS on a piece of AIN to the probe and checks with the lookup that the moved gates are exactly the fingers of the schematic's XM1, 30 fingers of 300 um at 0.5 um. A missing finger, or the gate of another device on AIN, stops it before any simulation. `tclsh benches/csa/loop.tcl short none` runs it on an ideal core, where no MOS may have its gate on AIN.

`tests/cases/lookup/csa_fingers.spice` is the block written as Magic extracts it with wire resistance, by `tclsh tests/cases/lookup/split_fingers.tcl` from `csa.spice` and `sizes.spice`: every MOS as its single fingers of w/ng numbered X0 to X671 in a shuffled order, drain and source swapped on every second finger, every capacitor unit and resistor kept, and each device terminal on a piece `NET__k` of its own, joined to the net's bare name by a resistor of 0.5 to 20 Ohm, with 0.05 to 1 fF from some pieces to VSS. `csa_fingers_m1_short.spice` is the same with one finger of M1 left out. To run signoff's benches on another netlist of `csa`, give its path in place of the schematic's, for example `signoff sim signoff/csa.toml pulse --corner tt --schematic --samples 0 -D schematic=tests/cases/lookup/csa_fingers.spice`.

The finger-split netlist simulates. At tt it gives these figures beside the schematic's (`signoff sim signoff/csa.toml pulse headroom loop --corner tt --schematic --samples 0 -j 3`, with and without `-D schematic=tests/cases/lookup/csa_fingers.spice`, at 81be88f on three cores), with no leakage:

| Figure | Schematic | Finger-split |
|---|---|---|
| efficiency (%) | 99.758 | 99.731 |
| rise time (ns) | 36.269 | 38.315 |
| supply current (uA) | 112.38 | 112.41 |
| Cf (fF) | 200.16 | 200.22 |
| headroom (mV) | 79.234, XFR | 79.339, XFR |
| phase margin at CD 0, CL 0 (deg) | 67.308 | 68.690 |
| phase margin at CD 5 pF, CL 0.5 pF (deg) | 87.689 | 87.227 |
| time of one pulse run (s) | 2.2 to 3.0 | 39 to 53 |
| time of one headroom run (s) | 0.7 to 0.8 | 7.9 to 10.6 |
| time of one loop run (s) | 1.1 to 1.2 | 22 to 31 |

Every operating point passed the guard. In the pulse run without leakage, ngspice's dynamic and true gmin stepping failed on the finger-split netlist, both for the first operating point and for the transient's, and source stepping found the working point. No run fell back to the transient operating point.

Every bench takes ngspice's own operating point with `op` before its analyses. Where Newton's method fails, ngspice tries dynamic gmin stepping, true gmin stepping and source stepping, and then takes the end of a short transient from zero as the operating point, with no more than a note in the log (`Transient op finished successfully`). That end is no equilibrium. With a floating 1 fF node inside `csa` the matrix is singular and every step fails. The snapshot then draws 0.9 to 3.7 uA into VREF while the VL filter is still charging, as the guard below prints in each of the eight benches at tt on such a copy (0.84 uA in the headroom bench, `tests/csa_guard.test` at 81be88f). A bench run from it reports no error, and the pulse bench at tt prints an efficiency of 225 % and a supply current of 23.5 uA (`signoff sim` of the pulse bench at tt on such a copy at 2028050). Each bench therefore reads the current into VREF, which is M1's, right after its `op`. Under 32 uA it prints `Error: operating point refused` with the current and the bound, and quits ngspice with exit status 1, so it prints no figure and signoff voids the run. The bound is half the least current of the schematic over the seven corners and 30 samples, 64.5 uA at tt in sample 25 (65.9 uA at ff_hot over the corners alone), in `signoff run signoff/csa.toml` at c118425. A bias-off state draws 0.01 to 0.07 uA (the design review's DR30). The transients of the pulse, settle, step and leakage benches solve their own operating point of the same circuit after the guarded `op`. `tests/csa_guard.test` runs signoff's pulse and headroom benches at tt on a copy of the block with the floating node, which must be void, and on the block itself, and every bench but the headroom bench on an ideal core that draws 31.9 uA into VREF, which must be refused, and the noise bench on one that draws 32.1 uA. The headroom bench cannot run on an ideal core, which has no transistor for the lookup to find. The other ideal cores draw 65 uA into VREF, so that they pass the guard.

`.option rshunt` is not used. It places a resistor from every node to ground, and with rshunt=1e15 the copy with the floating node converges by dynamic gmin stepping to the working point (99.761 % and 112.37 uA in `signoff sim` of the pulse bench at tt at 2028050). The servo runs at pA, so the 1 fS at every node moves the settle bench's tail. On the schematic at tt the undershoot at zero leakage moved from 0.116 % to 0.204 % of the step and its time from 0.356 to 0.145 of the span, the time of the extreme at 1 nA of either sign by up to 0.003 of the span, and every other figure by 0.4 % at most (`signoff sim` of the eight benches at tt at 2028050 with `[spice] options = "rshunt=1e15"`, against `signoff run signoff/csa.toml` at c118425). The shunt would also give any floating node of an extracted netlist a value, an open wire among them, and let the run pass. Without it, ngspice names the node in its log (`singular matrix: check node xdut.nfloat`) and the guard voids the run.

Each bench holds the counts of its short form, for CI, in a block after `* Counts of the short form`. `tclsh benches/csa/long.tcl` writes the long forms into `build/benches/csa/`, with finer steps, more points per decade and an 80 ms settle span at the short form's step, and `make csa-long` runs signoff on them.

| Bench | Short form | Long form |
|---|---|---|
| pulse | 0.5 ns steps over 1.1 us | 0.1 ns steps over 1.1 us |
| noise | 10 points per decade | 50 points per decade |
| psrr | 10 points per decade | 40 points per decade |
| settle | 12000 points over 30 ms | 32000 points over 80 ms |
| leakage | 100 us, 10 us to settle | 1 ms, 10 us to settle |
| step | 1 ns steps over 20 us | 0.2 ns steps over 100 us |
| vref | 10 points per decade | 50 points per decade |
| loop | 20 points per decade | 50 points per decade (`form` long) |
| headroom | one operating point | the same |

The settle bench's figures at ss_hot with +1 nA depend on the time step: at its 2.5 us step the tail's extreme lies 16 ms after the step, at a 0.625 us step the tail holds a plateau about 0.25 mV above the rest to the span's end. `tests/csa_settle.test` runs both, and the design review (DR20) gives the figures.

Each kind of figure is compared with a hand calculation on an ideal core in `tests/csa_benches.test` and `tests/csa_loop.test`, whose cores are in `tests/cases/csa/` and `tests/cases/loop/`. The signoff benches add no wiring capacitance at N2, where the sizing study adds 30 fF, so their phase margin at tt (CD 0, CL 0) is 67.306 deg in `signoff run signoff/csa.toml` at c118425, against 65.4 deg in the sizing report written at 194aa5b.

`make datasheet` runs signoff on the preamplifier and writes `doc/datasheet.md` from its spec table with `doc/datasheet.tcl`, from a clean checkout.
