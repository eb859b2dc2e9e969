# Sizing

The sizing study sizes the preamplifier from tables of the kit's devices. `make sizing-doc` runs the whole study and writes the committed report `doc/sizing.md` and the sizes file `blocks/csa/sizes.spice`, and it runs only from a clean checkout, whose commit the report names. `make sizing` writes the same two files into `build/sizing/` from any checkout. The study takes too long for CI, so `make reproduce` repeats the chosen design at tt with the same procedures, and the unit tests compare its figures with the committed report.

| File | Contents |
|---|---|
| `sweep_devices.tcl` | runs `device_sweep.sp` for sg13_lv_nmos and sg13_lv_pmos at every length and locked corner, one ngspice run a folder and one worker a core, and writes the tables to `build/sizing/tables/` |
| `size.tcl` | the study's main: the reference's numbers, the plan's starting sizes, the core's two alternatives, the spec faults, the DC feedback and the targets with it in place, each from its library, then the sizes file and one section of the report from each part |
| `reproduce.tcl` | builds the core that a sizes file records and runs it at tt, then the block's netlist with the DC feedback and the targets at tt, and writes `build/sizing/reproduce/sizing.md` and the sizes file that the procedures give |
| `benches/` | the ngspice decks of the core: operating point, loop gain by double injection, Cf, pulse, ENC, supply rejection and allowed VREF noise, and for the DC feedback the settle, deficit, start-up and leakage-sweep decks and the window deck, which holds VREST by an analysis-only source and sweeps it down and up to find the window of AOUT; the start deck, which prints the operating point that ngspice finds from a given start, and the ramp deck, which ramps the supplies and bias from zero over a given span and prints every node's last point; `servo.inc` holds the analysis-only servo of a core without its feedback |
| `feedback/` | hand-written netlists of two DC feedback candidates, the level-shifted MOS resistor and the Krummenacher feedback |
| `lib/reference.tcl` | the equations and parameters of the reference (efficiency, Hurwitz bound, rd, gm), and the report's section of its numbers |
| `lib/tables.tcl` | reads a table and looks up an operating point by current density, gm/ID or VGS, or the width for a current at a gm/ID |
| `lib/folded.tcl` | the plan's starting sizes, their first-cut gain, node capacitances and non-dominant pole, and the report's section of them |
| `lib/core.tcl` | the two designs of the core, drawn from the tables with no finger wider than the tables' 10 um devices, their subcircuit and the sizes file, and the saturation margin's rule for each transistor from its role (held always, a resistor, a capacitor, or held only at the leakage sign that turns it on) |
| `lib/evaluate.tcl` | runs every bench of a design at every corner and checks that each found the same operating point |
| `lib/feedback.tcl`, `lib/settle.tcl`, `lib/window.tcl` | the DC feedback's candidates, their study over corners and leakage, the six demands and the choice, the two rest references of the chosen servo (a replica of N2 fed from VREF and one fed from VDD) and their comparison, the targets with the chosen one in place, the report's section of them, the settle, deficit and start-up readings, and the window of AOUT read from the window deck |
| `lib/targets.tcl`, `lib/study.tcl` | the targets of the plan's sizing table, and the searches, choice, faults and reasons of the core's study with the report's sections of the sized core, the allowed noise on VREF and the fault predictions |
| `lib/starts.tcl` | the operating point of the chosen design from four starts (ngspice's defaults, AOUT and N2 at VDD, the end of a 10 us and of a 10 ms supply ramp) at every corner, crossing and leakage and over 30 mismatch samples at tt, each judged against the rest point that the start-up reaches, with the way that ngspice found it, and the report's section of them |
| `lib/leakage.tcl` | a copy of each feedback transistor alone with its gate on its source and VDD across it, at ss_cold and ff_hot (`benches/leakage.sp`), and the report's table of the feedback's currents against that leakage |
| `lib/netlist.tcl` | reads the block's netlist `blocks/csa/csa.spice` and its sizes as the chosen design, each device with its part and each capacitor's units as one device, refusing any line that is not a kit device of the block's form, the deck lines that include it, and the flat copy of its subcircuit that the loop bench makes at run time with the input FET's gate on a probe port |
| `lib/reproduce.tcl` | the tolerances of the figures at tt, their comparison with the committed report, and the chosen design that a sizes file records |
| `lib/corners.tcl`, `lib/runner.tcl`, `lib/sweep.tcl`, `lib/benches.tcl`, `lib/report.tcl` | corners and crossings, the parallel runner and the scripts' error handling, the sweeps and the report's section of the device tables, the bench decks, and the report's tables, header and commit check |

Set `SIZING_WORKERS` to run on fewer workers than the machine has cores. A missing or garbled table or simulation output stops the script with a message that names the file.

The core's two alternatives are compared with AOUT's rest point held by an analysis-only servo (`benches/servo.inc`), so that their figures do not depend on a feedback. The DC feedback study then replaces the servo by each candidate, drawn by the study's own procedures, and the chosen candidate's sizes go into the sizes file with the core's. From there the chosen design is the block's netlist `blocks/csa/csa.spice`: its runs at every corner and crossing, and its targets, include that file and read the sizes file (for `make sizing`, the one in `build/sizing/`, included after the netlist so that its values stand). Its benches name each device, capacitor unit and inner net below its part's instance (`@n.xcore.xservo.xcg1`, `v(xcore.xcore.n1)`), and the nets of the top subcircuit directly (`v(xcore.n2)`). The loop bench alone makes a copy of the netlist's subcircuit at run time, named `csa_probed`, flattened by `benches/csa/spice.tcl` and with the input FET's gate on a port of its own for the probe, so its lines name the parts' devices and inner nets by their flat names (`xcore.xxcore_xm1`, `v(xcore.xcore_n1)`). The rival cores and candidates keep the subcircuit `csa_core` that `lib/core.tcl` types, each capacitor one square device; no deck defines it beside the block's netlist, whose core part has the same name. The study does not meet every demand yet, which `signoff/pending` records.
