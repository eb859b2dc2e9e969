# Preamplifier benches

This folder holds the ngspice decks of the preamplifier `blocks/csa/csa.spice`.

| File | Contents |
|---|---|
| `csa_tt.sp` | example deck, hand-written: the block hooked up as its ports ask at tt, 27 C and 1.2 V; prints AOUT's rest point, the supply current, and the output step and rise time for 4 fC. `make csa-example` runs it |

The benches that signoff runs on the block (pulse, noise, loop, psrr, leakage and step) are not written yet, and `signoff/pending` lists them under `unbuilt:csa:schematic`.
