* skleakmap held-port deck: @TITLE@
.option scale=@SCALE@
@CARDS@
@SUBCKTS@
.option gmin=@GMIN@
.temp @TEMP_C@
* every port held by a source at its in-situ level
@SOURCES@
@INSTANCES@
* internal nets start from their in-situ levels
@NODESETS@
.control
set num_threads=1
set numdgt=15
@POINTS@
.endc
.end
