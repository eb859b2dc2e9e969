# Preamplifier

This folder holds the preamplifier's netlist. `csa.spice` is written by hand and holds the top subcircuit `csa` and its three parts, `csa_core`, `csa_bias` and `csa_servo`, and `sizes.spice` holds its sizes, which `make sizing-doc` writes from the sizing study.

| Part | Instance in `csa` | Ports | Devices |
|---|---|---|---|
| `csa_core` | `Xcore` | AIN AOUT VDD VREF VSS VLF VHF VCP N2 G3 | M1 to M7, Cf (4 units) and CC (1 unit) |
| `csa_bias` | `Xbias` | IBIAS VDD VSS VL VLF VH VHF VCP | the bias legs MR1 to MC2, the VL filter RFL1 to RFL3 and FLC, the VH filter RFH1 to RFH3 and FHC |
| `csa_servo` | `Xservo` | AIN AOUT VDD VREF VSS VL VLF FB_G FB_H FB_VGF FB_VREST | every device whose role begins with "feedback:", CG (16 units), CH (6 units) and CSU (1 unit) among them |

Each capacitor is written as its units, `X<NAME>1` to `X<NAME>n` one after another, each `cap_cmim w={<name>_w} l={<name>_l}`, and `<name>_units` of the sizes file must give n. The sizing study reads the parts, the units and the role comments with `sizing/lib/netlist.tcl`, which refuses any other form.

The layout script, the symbol and the Verilog-A view are not written yet, and `signoff/pending` lists each.
