* skleakmap fast form macro deck: @TITLE@
* Filled by lib/skleakmap/fastform.tcl from decks/fastform_macro.sp (@RUN@).
* The macro as the kit ships it, hierarchy unchanged, its device calls in
* the fast exact form (one resolved card a geometry, an M element a device;
* fastform::rewrite_netlist). The cards are resolved, so the kit library
* is not loaded: its scale option stands in for its .lib line. Supply and
* ground by sources, every input pin by a source of its own; one op and
* the supply currents printed; ngspice's own time and memory after the
* load and after the op.
.option scale=@SCALE@
@CARDS@
.include "@NETLIST@"
.option gmin=@GMIN@ @OPTIONS@
.temp @TEMP_C@
@SOURCES@
@MACRO@
.control
set num_threads=1
set numdgt=15
* time and memory after the load, then after the op
rusage time space
op
rusage time space totiter
@PRINTS@
.endc
.end
