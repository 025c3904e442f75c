* skleakmap macro direct run by hold and release: @TITLE@
.option scale=@SCALE@
@CARDS@
.include "@NETLIST@"
.option gmin=@GMIN@ @OPTIONS@
@LIMITS@
.temp @TEMP_C@
* only the points of the reading grid are stored
.option interp
@SOURCES@
@HOLD_HI@ skl_hold_hi 0 dc @VDD@
@HOLD_LO@ skl_hold_lo 0 dc 0
vhold_ctl skl_hold_ctl 0 pwl(0 @VDD@ @RELEASE@ @VDD@ @OPEN@ 0)
@INSTANCE@ @PORTS@ @SUBCKT@
* storage nodes and floating nets held until the release
@HOLDS@
.control
set num_threads=1
set numdgt=15
@SAVES@
tran @GRID@ @STOP@ 0 @STEP@
rusage all
@WRITE@
@READINGS@
rusage cputime totalcputime
.endc
.end
*@ source
@NAME@ @NODE@ 0 dc @VOLTS@
*@ switch_model
.model skl_hold sw @MODEL@
*@ switch
s@INDEX@ @NET@ skl_hold_@RAIL@ skl_hold_ctl 0 skl_hold
*@ save_all
save all
*@ save
save @VECTORS@
*@ save_current
@SOURCE@#branch
*@ save_node
v(@NODE@)
*@ write_raw
set filetype=ascii
write insitu.raw
*@ no_raw
* no in-situ levels written
*@ current_at
let @NAME@ = -i(@SOURCE@)[@INDEX@]
*@ node_at
let @NAME@ = v(@NODE@)[@INDEX@]
*@ print
print @NAMES@
*@ raw_readings
* every reading is taken from insitu.raw
