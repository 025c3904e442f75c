* skleakmap tile deck: @TITLE@
* Filled by lib/skleakmap/montecarlo.tcl from decks/tile.sp (@RUN@).
* A rows x cols tile of the bitcell as an array: one supply source, one
* source per column bitline (held at VDD) and per row wordline (0 V); the
* stored data pattern set by nodesets and read back after the op. The
* tile's leakage is the power out of every source.
.lib "@MODEL_LIB@" @SECTION@
.include "@NETLIST@"
.option gmin=@GMIN@
.temp @TEMP_C@
* shifted cell definitions of this sample (empty for the cell as shipped)
@DEFS@
* sources
@SOURCES@
* the cells, row-major
@CELLS@
* the stored pattern
@NODESETS@
.control
set num_threads=1
set numdgt=10
op
@PRINTS@
.endc
.end
