* A settle bench that does not include the block, for tests/csa_settle.test
.param cd=5p cl=0.5p leak=0
.control
* Counts of the short form
let span = 10m
let points = 4000
.endc
.end
