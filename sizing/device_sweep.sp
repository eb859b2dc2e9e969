* Operating-point sweep of one device for the sizing tables
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib @LIBRARY@
.temp @TEMP@

* Gate and drain against a grounded source and bulk, pMOS mirrored
Vgate @GATE@ 0
Vdrain @DRAIN@ 0.6
Xdut d g 0 0 @TYPE@ w=@W@u l=@L@u ng=1

.save @SAVES@

.control
dc vgate 0 @VMAX@ @VSTEP@ vdrain @DSTART@ @VMAX@ @DSTEP@
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata sweep.txt @SAVES@
.endc

.end
