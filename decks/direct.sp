* skleakmap direct deck: @TITLE@ (run @RUN@)
.lib "@MODEL_LIB@" @SECTION@
.include "@NETLIST@"
.option gmin=@GMIN@
.temp @TEMP_C@
* supplies from the Liberty's voltage_map
@SUPPLIES@
* inputs
@INPUTS@
* disabled three-state outputs held at a rail
@HOLDS@
* the cell as the kit ships it
@DUT@
* stored state from the flop's stored-state deck
@NODESETS@
.control
set num_threads=1
set numdgt=10
@POINTS@
.endc
.end
