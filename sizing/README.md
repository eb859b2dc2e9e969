# Sizing

The sizing script sizes the preamplifier from tables of the kit's devices. You run it with `make sizing`, which writes `build/sizing/sizing.md` and `build/sizing/sizes.spice`, and `make sizing-doc` refreshes the committed copies in `doc/sizing.md` and `blocks/csa/sizes.spice`.

| File | Contents |
|---|---|
| `sweep_devices.tcl` | runs `device_sweep.sp` for sg13_lv_nmos and sg13_lv_pmos at every length and locked corner, one ngspice run a folder and one worker a core, and writes the tables to `build/sizing/tables/` |
| `size.tcl` | evaluates the reference's equations, the plan's starting sizes, then sizes and simulates the core's two alternatives, predicts the spec faults and writes the report and the sizes file |
| `benches/` | the ngspice decks of the core: operating point, loop gain by double injection, Cf, pulse, ENC, supply rejection and allowed VREF noise, and for the DC feedback the settle, deficit, start-up and leakage-sweep decks; `servo.inc` holds the analysis-only servo of a core without its feedback |
| `feedback/` | hand-written netlists of two DC feedback candidates, the level-shifted MOS resistor and the Krummenacher feedback |
| `lib/reference.tcl` | the equations of the reference (efficiency, Hurwitz bound, rd, gm) |
| `lib/tables.tcl` | reads a table and looks up an operating point by current density, gm/ID or VGS, or the width for a current at a gm/ID |
| `lib/folded.tcl` | first-cut gain, node capacitances and non-dominant pole of the folded cascode |
| `lib/core.tcl` | the two designs of the core, drawn from the tables, their subcircuit and the sizes file |
| `lib/evaluate.tcl` | runs every bench of a design at every corner and checks that each found the same operating point |
| `lib/feedback.tcl`, `lib/settle.tcl` | the DC feedback's candidates, their study over corners and leakage, the six demands and the choice, and the settle, deficit and start-up readings |
| `lib/targets.tcl`, `lib/study.tcl` | the targets of the plan's sizing table, and the searches, faults and reasons of the study |
| `lib/corners.tcl`, `lib/runner.tcl`, `lib/sweep.tcl`, `lib/benches.tcl`, `lib/report.tcl` | corners and crossings, the parallel runner and the scripts' error handling, the sweeps, the bench decks and the report's tables |

Set `SIZING_WORKERS` to run on fewer workers than the machine has cores. A missing or garbled table or simulation output stops the script with a message that names the file.

The core's two alternatives are compared with AOUT's rest point held by an analysis-only servo (`benches/servo.inc`), so that their figures do not depend on a feedback. The DC feedback study then replaces the servo by each candidate, and the chosen candidate's sizes go into the sizes file with the core's. The study does not meet every demand yet, which `signoff/pending` records.
