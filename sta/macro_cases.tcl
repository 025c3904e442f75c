# skleakmap OpenSTA macro case check: @TITLE@, run @RUN@
read_liberty @LIBERTY@
read_verilog @VERILOG@
link_design @TOP@

# CASES
# Each case holds every mode pin at the macro's ports. The case is released
# before the next one, so that no level is carried over.
foreach {id levels} {@CASES@} {
    dict for {pin level} $levels {
        set_case_analysis $level [get_ports $pin]
    }
    puts "skleakmap case $id"
    report_power -instances [get_cells @INSTANCE@] -digits 10
    dict for {pin level} $levels {
        unset_case_analysis [get_ports $pin]
    }
}
