* Two top-level .param lines of one name, a test case: ngspice keeps the later value
.param size=1
.param size=2
V1 a 0 dc {size}
R1 a 0 1k
.control
op
let kept = v(a)
print kept
.endc
.end
