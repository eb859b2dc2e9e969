* Sizing bench: leakage into AIN swept from none, for the operating point that carries it
@HEADER@
@CORE@
.param cd=5p cl=0.5p ibias=@IBIAS@
@XCORE@
@FIXTURE@
@NODESET@
.control
* Continue from no leakage, because Newton alone finds a railed point
dc ileak 0 @LEAK@ @STEP@
@LAST@
.endc
.end
