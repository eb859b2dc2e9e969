# Sizing

The sizing script sizes the preamplifier from tables of the kit's devices. You run it with `make sizing`, which writes `build/sizing/sizing.md`, and `make sizing-doc` refreshes the committed copy in `doc/sizing.md`.

| File | Contents |
|---|---|
| `sweep_devices.tcl` | runs `device_sweep.sp` for sg13_lv_nmos and sg13_lv_pmos at every length and locked corner, one ngspice run a folder and one worker a core, and writes the tables to `build/sizing/tables/` |
| `size.tcl` | evaluates the reference's equations with its own parameters, then the plan's starting sizes at every corner from the tables, and writes the report |
| `lib/reference.tcl` | the equations of the reference (efficiency, Hurwitz bound, rd, gm) |
| `lib/tables.tcl` | reads a table and looks up an operating point by current density, gm/ID or VGS, or the width for a current at a gm/ID |
| `lib/folded.tcl` | first-cut gain, node capacitances and non-dominant pole of the folded cascode |
| `lib/corners.tcl`, `lib/sweep.tcl`, `lib/report.tcl` | the corner reader, the sweep runner and the report's tables |

Set `SIZING_WORKERS` to run the sweeps on fewer workers than the machine has cores. A missing or garbled table stops the script with a message that names the file.

The script does not size the design yet. The sizing of the core and the study of the DC feedback are still open in `signoff/pending`.
