* Sizing bench: the operating point of a core with its DC feedback
@HEADER@
@CORE@
.param cd=5p cl=0.5p ibias=@IBIAS@
@XCORE@
@FIXTURE@
@NODESET@
.control
op
@STATE@
set width=1000
print all
let aout_dc = v(aout)
let ain_dc = v(ain)
print aout_dc ain_dc
.endc
.end
