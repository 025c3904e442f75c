* skleakmap direct deck: @TITLE@
* Filled by lib/skleakmap/compare.tcl from decks/direct.sp (@RUN@).
* The check deck of a written Liberty: the kit netlist as shipped, sources
* and levels from the file's voltage_map and when strings, and the power
* out of every supply source summed here, in the deck.
.lib "@MODEL_LIB@" @SECTION@
.include "@NETLIST@"
.option gmin=@GMIN@
.temp @TEMP_C@
@SOURCES@
@DUT@
* a flop's stored state: nodesets from its stored-state deck
@NODESETS@
.control
set num_threads=1
set numdgt=10
@STATES@
.endc
.end
