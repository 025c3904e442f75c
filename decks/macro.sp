* skleakmap macro direct run: @TITLE@
* Filled by lib/skleakmap/macro.tcl from decks/macro.sp (@RUN@).
* The macro (or a block of it) as the kit ships it, hierarchy unchanged,
* its device calls in the fast exact form (one resolved card a geometry;
* fastform::rewrite_netlist, fastform::geometry_cards). The cards are
* resolved, so the kit library is not loaded: its scale option stands in
* for its .lib line. Every supply and mode pin by a source of its own at
* the mode's level; outputs left to the macro. Nodesets give each flop's
* registered value on both latches and each bitcell its stored bit; one
* op, then the supply currents, the control logic's chip-select and
* write-enable nets, the flops' slave nodes and a sample of stored nodes
* printed for the read-back; ngspice's own time and memory after the op.
.option scale=@SCALE@
@CARDS@
.include "@NETLIST@"
.option gmin=@GMIN@ @OPTIONS@
.temp @TEMP_C@
@SOURCES@
@MACRO@
@NODESETS@
.control
set num_threads=1
set numdgt=15
op
rusage time space totiter
@PRINTS@
.endc
.end
