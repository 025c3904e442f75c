* skleakmap macro direct run by hold and release: @TITLE@
.option scale=@SCALE@
@CARDS@
.include "@NETLIST@"
.option gmin=@GMIN@ @OPTIONS@
.temp @TEMP_C@
* only the points of the reading grid are stored
.option interp
@SOURCES@
@MACRO@
* storage nodes and floating nets held until the release
@HOLDS@
.control
set num_threads=1
set numdgt=15
@SAVES@
@TRAN@
@WRITE@
@READINGS@
rusage time space
.endc
.end
