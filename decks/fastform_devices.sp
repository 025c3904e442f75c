* skleakmap fast form equality deck: @TITLE@
* Filled by lib/skleakmap/fastform.tcl from decks/fastform_devices.sp (@RUN@).
* Every geometry a netlist uses, as the kit's family call and in the fast
* exact form (a resolved card a geometry, an M element a device) side by
* side, each device with its own drain, gate, source and body sources;
* one op, and the drain and source currents of every device printed.
.lib "@MODEL_LIB@" @SECTION@
@CARDS@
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
