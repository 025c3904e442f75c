* skleakmap bitcell deck: @TITLE@ (state @STATE@, run @RUN@)
.lib "@MODEL_LIB@" @SECTION@
.include "@NETLIST@"
.option gmin=@GMIN@
@LIMITS@
.temp @TEMP_C@
* shifted copies of the cell
@DEFS@
* copies with their sources and stored state
@COPIES@
.control
set num_threads=1
set numdgt=10
op
@READINGS@
rusage all
.endc
.end
