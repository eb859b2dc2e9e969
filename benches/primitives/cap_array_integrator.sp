* cap_array_integrator characterisation

Vdd vdd 0 {vdd}

* Bottom plate driven, top plate held at AC ground. The top plate's source
* then carries the current of the capacitance between the ports alone, and
* none of the bottom plate's capacitance to the substrate.
Vplus plus 0 {vdd}
Vminus minus 0 0 ac 1
Xcell plus minus cap_array_integrator

.control
ac lin 1 1e6 1e6
let capacitance = mag(i(vplus)) / (2 * pi * 1e6) * 1e15
* Hand value from the kit's 1.5 fF/um2 of area and 40 aF/um of edge,
* sixteen units of 22.31 um by 22.31 um, 12 pF
let hand = 16 * (1.5 * 22.31 * 22.31 + 0.04 * 2 * (22.31 + 22.31))
let capacitance_ratio = capacitance / hand
print capacitance_ratio capacitance
.endc

.end
