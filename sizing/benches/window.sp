* Sizing bench: AOUT's window, the rest reference held and swept down and up from its operating point
@HEADER@
@CORE@
.param cd=5p cl=0.5p ibias=@IBIAS@
@XCORE@
@FIXTURE@
* Analysis only: an ideal source holds the rest reference VREST at its
* value at the operating point, and the sweeps move it from there, so
* that the DC feedback takes AOUT with it
Vwindow xcore.@VREST_NODE@ 0 dc @VREST@
@NODESET@
.control
op
@STATE@
@SAVES@
* Each sweep continues from the operating point. Both run before any
* point is printed, so that the solver's notes cannot fall among them.
dc vwindow @VREST@ @LOW@ -@STEP@
set down_plot = $curplot
dc vwindow @VREST@ @HIGH@ @STEP@
set up_plot = $curplot
setplot $down_plot
echo window down
@POINTS@
setplot $up_plot
echo window up
@POINTS@
.endc
.end
