* skleakmap fast form macro deck: @TITLE@
* Filled by lib/skleakmap/deck.tcl from decks/fastform_macro.sp (@RUN@).
* the cards are resolved, so the kit library's scale option stands in for its .lib line
.option scale=@SCALE@
@CARDS@
.include "@NETLIST@"
.option gmin=@GMIN@ @OPTIONS@
@LIMITS@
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
