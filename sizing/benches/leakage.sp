* Sizing bench: a copy of each feedback transistor alone, its gate on its source and VDD across it
@HEADER@
.option gmin=1e-14
Vdd vdd 0 dc {vdd}
@DEVICES@
.control
op
@PRINTS@
.endc
.end
