* skleakmap tile deck: @TITLE@ (run @RUN@)
.lib "@MODEL_LIB@" @SECTION@
.include "@NETLIST@"
.option gmin=@GMIN@
@LIMITS@
.temp @TEMP_C@
* shifted cell definitions of this sample
@DEFS@
* supply, bitline and wordline sources
@SUPPLIES@
* cells, row-major
@CELLS@
* stored pattern
@NODESETS@
.control
set num_threads=1
set numdgt=10
op
@READINGS@
rusage all
.endc
.end
