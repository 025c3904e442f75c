* skleakmap stored-state deck: @TITLE@ (run @RUN@)
@MODELS@
.include "@NETLIST@"
@LIMITS@
.temp @TEMP_C@
* supplies, one per pg_pin
@SUPPLIES@
* inputs, their waveforms set per state by alter
@INPUTS@
* the cell, ports in the order of its subckt
@DUT@
.control
set num_threads=1
set numdgt=10
@POINTS@
rusage all
.endc
.end
