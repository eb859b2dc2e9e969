# Preamplifier

This folder holds the hand-written netlist `csa.spice`, the layout script, the symbol and the Verilog-A view of the preamplifier. None of them is written yet, and `signoff/pending` lists each.
