* skleakmap variation deck: @TITLE@
* Filled by lib/skleakmap/variation.tcl from decks/variation_devices.sp (@RUN@).
* Single devices of the kit's families, each with its own gate, drain and
* source-terminal sources (body tied to the source): kit devices beside
* shifted wrappers and perturbed copies; one op, and the current into
* every source-terminal source printed.
.lib "@MODEL_LIB@" @SECTION@
@WRAPPERS@
.option gmin=@GMIN@
.temp @TEMP_C@
* devices and their sources
@DEVICES@
.control
set num_threads=1
set numdgt=15
op
@PRINTS@
.endc
.end
