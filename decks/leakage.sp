* skleakmap leakage deck: @TITLE@ (run @RUN@)
@MODELS@
.include "@NETLIST@"
.option gmin=@GMIN@
@LIMITS@
.temp @TEMP_C@
* supplies, one per pg_pin
@SUPPLIES@
* inputs
@INPUTS@
* disabled three-state outputs held at a rail
@HOLDS@
* the cell, ports in the order of its subckt
@DUT@
* stored state
@NODESETS@
.control
set num_threads=1
set numdgt=10
@POINTS@
rusage all
.endc
.end
