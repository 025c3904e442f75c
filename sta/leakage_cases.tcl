# skleakmap OpenSTA case check: @TITLE@
# Filled by lib/skleakmap/compare.tcl from sta/leakage_cases.tcl (@RUN@).
# OpenSTA reads the Liberty under test and a netlist with one instance of
# each of its cells; for each case the instance's pins are held by
# set_case_analysis at the state's levels and report_power gives the
# instance's leakage, which OpenSTA takes from the leakage_power group
# whose when the case meets. Each case is printed after a line
# "skleakmap case ID".
read_liberty @LIBERTY@
read_verilog @VERILOG@
link_design @TOP@
@CASES@
