* skleakmap stored-state deck: @TITLE@
* Filled by lib/skleakmap/characterise.tcl from decks/state_set.sp (@RUN@).
* Pass one for a flop: for each state a transient clocks the stored value
* in, then takes the inputs and the clock to the state's levels; every
* internal node is printed at the end and becomes a nodeset of the
* state's op deck (decks/leakage.sp).
.lib "@MODEL_LIB@" @SECTION@
.include "@NETLIST@"
.temp @TEMP_C@
* supply sources, one per pg_pin
@SUPPLIES@
* input sources, their waveforms set per state by alter
@INPUTS@
* the cell under test, ports in the order of its subckt
@DUT@
.control
set num_threads=1
set numdgt=10
@STATES@
.endc
.end
