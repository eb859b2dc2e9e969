# Preamplifier

This folder holds the preamplifier's netlist. `csa.spice` is the subcircuit `csa`, written by hand, and `sizes.spice` holds its sizes, which `make sizing-doc` writes from the sizing study. The layout script, the symbol and the Verilog-A view are not written yet, and `signoff/pending` lists each.
