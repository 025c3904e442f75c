# tools.test - Yosys and OpenSTA reading the written Liberty beside the
# kit's (lib/skleakmap/compare.tcl). The written library is the committed
# sample in liberty/; the library that maps is tests/cases/tools_map.lib,
# written by liberty::write with made-up leakage values.

source [file join [file dirname [info script]] common.tcl]

namespace eval ::t_tools {
    # A leakage_power value of a Liberty file, in W.
    proc file_value {path cell when} {
        set lib [liberty::load $path]
        set unit [dict get [liberty::header_info $lib] units leakage_power_unit]
        foreach group [dict get [liberty::cell_info [liberty::read_cell $path $cell]] leakage] {
            if {[lindex $group 0] eq $when} {
                return [liberty::from_unit [lindex $group 1] $unit]
            }
        }
        error "$path: $cell has no state $when"
    }

    variable root [file normalize [file join $::skl::tests ..]]
    variable written [file join $root liberty skleakmap_sky130_fd_sc_hd__tt_025C_1v80.lib]
    variable mapping [file join $::skl::tests cases tools_map.lib]
    variable design [file join $root designs mapcheck.v]

    proc kit_liberty {} {
        set views [kit::cell_views [kit::load sky130A] sky130_fd_sc_hd tt_025C_1v80]
        return [dict get $views liberty]
    }
}

test tools-1.1 {a missing Liberty file fails the Yosys map and the kit-timing run} -body {
    set absent [file join [temporaryDirectory] absent x.lib]
    catch {compare::yosys_map $absent $::t_tools::design mapcheck [makeDirectory tools_missing]} m1
    catch {compare::kit_timing [::t_tools::kit_liberty] $absent sky130_fd_sc_hd__a21oi_1 A1 [makeDirectory tools_missing] t} m2
    list [expr {$m1 eq "yosys map: liberty file not found: $absent"}] [expr {$m2 eq "kit timing: Liberty file not found: $absent"}]
} -cleanup {
    removeDirectory tools_missing
} -result {1 1}

test tools-1.2 {map_kinds: the written sample has no inverter, two-input gate or flop; the test case has each} -body {
    set a [compare::map_kinds [liberty::load $::t_tools::written]]
    set b [compare::map_kinds [liberty::load $::t_tools::mapping]]
    list [llength [dict get $a cells]] [dict get $a inverters] [dict get $a gates2] [dict get $a flops] \
        [dict get $b inverters] [dict get $b gates2] [dict get $b flops]
} -result {4 {} {} {} sky130_fd_sc_hd__clkinv_1 {sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1} sky130_fd_sc_hd__dfxtp_1}

test tools-1.3 {the written library does not map designs/mapcheck.v: Yosys's error and what the library lacks} -body {
    set r [compare::yosys_map $::t_tools::written $::t_tools::design mapcheck [makeDirectory tools_written]]
    list [dict get $r ok] {*}[dict get $r reasons]
} -cleanup {
    removeDirectory tools_written
} -result {0 {Yosys stops with 'ERROR: ABC failed with status B'} {the library (4 cells) has no inverter and no two-input gate, and ABC's amap needs an inverter and a two-input AND, NAND, OR or NOR gate} {it has no flop (no ff group), so no flop of the design can be mapped}}

test tools-1.4 {a library with an inverter and a flop maps designs/mapcheck.v: its own cells only, the flop on dfxtp_1} -body {
    set r [compare::yosys_map $::t_tools::mapping $::t_tools::design mapcheck [makeDirectory tools_map]]
    set own [dict get $r kinds cells]
    list [dict get $r ok] [dict get $r cells sky130_fd_sc_hd__dfxtp_1] \
        [llength [lmap c [dict keys [dict get $r cells]] {expr {$c in $own ? [continue] : $c}}]] \
        [file exists [dict get $r netlist]]
} -cleanup {
    removeDirectory tools_map
} -result {1 1 0 1}

test tools-2.1 {kit timing, one cell under test and its load: the path as with the kit alone, our leakage of the state, no warning} -body {
    set r [compare::kit_timing [::t_tools::kit_liberty] $::t_tools::written sky130_fd_sc_hd__a21oi_1 {!A1&A2&!B1} [makeDirectory tools_sta] t]
    list [dict get $r warnings] [expr {[dict get $r arrival_kit] > 0}] \
        [expr {[dict get $r arrival_both] == [dict get $r arrival_kit]}] \
        [skl::near [dict get $r leakage_w] [::t_tools::file_value $::t_tools::written sky130_fd_sc_hd__a21oi_1 {!A1&A2&!B1}] 1e-6]
} -cleanup {
    removeDirectory tools_sta
} -result {{} 1 1 1}

test tools-2.2 {kit timing: only message 1111 is silenced, so a pin our cell has and the kit's lacks still warns (1110)} -setup {
    set d [makeDirectory tools_pin]
    set text [util::read_file $::t_tools::written]
    set at [string first {pin ("B1")} $text]
    set lib [util::write_file [file join $d extra_pin.lib] \
        "[string range $text 0 [expr {$at - 1}]]pin (\"C9\") \{\n            direction : \"input\";\n        \}\n        [string range $text $at end]"]
} -body {
    set r [compare::kit_timing [::t_tools::kit_liberty] $lib sky130_fd_sc_hd__a21oi_1 {!A1&A2&!B1} $d t]
    list [llength [lsearch -all [dict get $r warnings] {Warning 1110:*port C9 not found*}]] [dict exists $r leakage_w]
} -cleanup {
    removeDirectory tools_pin
} -result {2 0}

test tools-3.1 {compare yosys on the written library: a failure listed in pending is open, unlisted it fails, and a row over a library that maps fails} -setup {
    set home [pwd]
    set dir [makeDirectory tools_pending]
    file mkdir [file join $dir build cells tt_025C_1v80] [file join $dir designs]
    file copy -force $::t_tools::design [file join $dir designs mapcheck.v]
    set listed [util::write_file [file join $dir listed] "brief:yosys-map  the written library does not map\n"]
    set empty [util::write_file [file join $dir empty] "# nothing\n"]
    set cfg [dict create corner tt_025C_1v80 library sky130_fd_sc_hd]
    set target [file join $dir build cells tt_025C_1v80 skleakmap_sky130_fd_sc_hd__tt_025C_1v80.lib]
    cd $dir
} -body {
    file copy -force $::t_tools::written $target
    set failing [list [run::compare_yosys $cfg [dict create pending $listed]] [run::compare_yosys $cfg [dict create pending $empty]]]
    file copy -force $::t_tools::mapping $target
    list {*}$failing [run::compare_yosys $cfg [dict create pending $listed]] [run::compare_yosys $cfg [dict create pending $empty]]
} -cleanup {
    cd $home
    removeDirectory tools_pending
} -match glob -result {0 1 1 0}

cleanupTests
