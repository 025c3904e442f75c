* skleakmap bitcell deck: @TITLE@
* Filled by lib/skleakmap/bitcell.tcl from decks/bitcell.sp (@RUN@).
* One stored state (@STATE@) of K copies of the bitcell, each with its own
* supply and bitline sources (wordlines off, bitlines held at VDD); the
* stored nodes are set by nodesets and read back after the op. Each copy's
* leakage is the power out of its own sources.
.lib "@MODEL_LIB@" @SECTION@
.include "@NETLIST@"
.option gmin=@GMIN@
.temp @TEMP_C@
* shifted copies of the cell (empty for the kit's cell as shipped)
@DEFS@
* the copies, their sources and nodesets
@COPIES@
.control
set num_threads=1
set numdgt=10
op
@PRINTS@
.endc
.end
