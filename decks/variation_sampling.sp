* skleakmap kit-sampling deck: @TITLE@
* Filled by lib/skleakmap/deck.tcl from decks/variation_sampling.sp (@RUN@).
.lib "@MODEL_LIB@" @SECTION@
.option gmin=@GMIN@
@LIMITS@
.temp @TEMP_C@
* devices and their sources
@DEVICES@
.control
set num_threads=1
set numdgt=15
* reset draws every AGAUSS of the section again
@SAMPLES@
rusage all
.endc
.end
