* skleakmap leakage deck: @TITLE@
* Filled by lib/skleakmap/deck.tcl from decks/leakage.sp (@RUN@).
* One cell, every operating point below: inputs set by alter, temperature
* and gmin by option; each op prints the current out of every source.
.lib "@MODEL_LIB@" @SECTION@
.include "@NETLIST@"
.option gmin=@GMIN@
.temp @TEMP_C@
* supply sources, one per pg_pin
@SUPPLIES@
* input sources, one per input pin (and one per disabled output, holding it at a rail)
@INPUTS@
* the cell under test, ports in the order of its subckt
@DUT@
* a flop's stored state: nodesets from its stored-state deck
@NODESETS@
.control
set num_threads=1
set numdgt=10
@POINTS@
.endc
.end
