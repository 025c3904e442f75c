# kit timing and skleakmap leakage in one OpenSTA run (@RUN@)
define_corners timing leakage
read_liberty -corner timing @KIT_LIBERTY@

# Our cells carry no timing groups or pin capacitance, so they get a scene
# of their own: on the kit's scene they would replace its pin capacitance
# and internal power. Mapping them onto the linked kit cells reports every
# kit arc they lack as message 1111, which is suppressed for this one read;
# every other message (a missing pin is 1110) still shows.
suppress_msg 1111
read_liberty -corner leakage @LIBERTY@
unsuppress_msg 1111

read_verilog @VERILOG@
link_design @TOP@

puts "skleakmap path"
report_checks -through [get_pins @PIN@] -unconstrained -scenes timing -digits 6

# OpenSTA 3.1.0 gives zeros for every report_power after the first scene it
# reports, so the leakage scene is the only one reported.
@CASES@
puts "skleakmap case 0"
report_power -instances [get_cells u0] -scene leakage -digits 10
