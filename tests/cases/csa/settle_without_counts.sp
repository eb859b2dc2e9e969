* A settle bench without the counts of its short form, for tests/csa_settle.test
.include ../../blocks/csa/csa.spice
.param cd=5p cl=0.5p leak=0
.control
let span = 10m
.endc
.end
