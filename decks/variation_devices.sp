* skleakmap variation deck: @TITLE@
* Filled by lib/skleakmap/deck.tcl from decks/variation_devices.sp (@RUN@).
.lib "@MODEL_LIB@" @SECTION@
@WRAPPERS@
.option gmin=@GMIN@
@LIMITS@
.temp @TEMP_C@
* devices and their sources
@DEVICES@
.control
set num_threads=1
set numdgt=15
op
@PRINTS@
rusage all
.endc
.end
