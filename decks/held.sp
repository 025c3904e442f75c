* skleakmap held-port deck: @TITLE@
.option scale=@SCALE@
@CARDS@
@SUBCKTS@
.option gmin=@GMIN@
@LIMITS@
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
rusage all
.endc
.end
*@ source
@NAME@ @NODE@ 0 dc @VOLTS@
*@ instance
@NAME@ @NODES@ @SUBCKT@
*@ nodeset
.nodeset @CARDS@
*@ nodeset_card
v(@NODE@)=@VOLTS@
*@ no_nodesets
* no internal nets
*@ point
* point @ID@
option temp=@TEMP_C@
@ALTERS@
op
@READINGS@
*@ alter
alter @SOURCE@ dc=@VOLTS@
*@ power
let @NAME@ = @TERMS@
*@ term
@VOLTS@*(-i(@SOURCE@))
*@ print
print @NAMES@
*@ rail
let @NAME@ = @TERMS@
*@ rail_term
abs(v(@NODE@)-@VOLTS@)
