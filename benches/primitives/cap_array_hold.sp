* cap_array_hold characterisation

Vdd vdd 0 {vdd}

* Bottom plate driven, top plate held at AC ground. The top plate's source
* then carries the current of the capacitance between the ports alone, and
* none of the bottom plate's capacitance to the substrate.
Vplus plus 0 {vdd}
Vminus minus 0 0 ac 1
Xcell plus minus cap_array_hold

.control
ac lin 1 1e6 1e6
let capacitance = mag(i(vplus)) / (2 * pi * 1e6) * 1e15
* Hand value from the kit's 1.5 fF/um2 of area and 40 aF/um of edge,
* six units of 33.19 um by 20 um, 6 pF
let hand = 6 * (1.5 * 33.19 * 20 + 0.04 * 2 * (33.19 + 20))
let capacitance_ratio = capacitance / hand
print capacitance_ratio capacitance
.endc

.end
