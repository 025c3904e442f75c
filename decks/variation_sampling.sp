* skleakmap kit-sampling deck: @TITLE@
* Filled by lib/skleakmap/variation.tcl from decks/variation_sampling.sp (@RUN@).
* The kit's own statistical section draws every AGAUSS when the circuit is
* loaded; each sample sets a fixed seed, reloads (reset draws again) and
* runs one op, printing the current into every source-terminal source.
.lib "@MODEL_LIB@" @SECTION@
.option gmin=@GMIN@
.temp @TEMP_C@
* devices and their sources
@DEVICES@
.control
set num_threads=1
set numdgt=15
@SAMPLES@
.endc
.end
