source [file join [file dirname [info script]] common.tcl]

namespace eval ::t_macro {
    variable cell sram_1rw1r_32_256_8_sky130
    variable mode_pins {csb0 web0 csb1}

    proc kit_liberty {} {
        skl::kit_file libs.ref/sky130_sram_macros/lib/sram_1rw1r_32_256_8_sky130_TT_1p8V_25C.lib
    }

    proc area {} {
        variable cell
        set lef [skl::kit_file libs.ref/sky130_sram_macros/lef/sram_1rw1r_32_256_8_sky130.lef]
        dict get [kit::lef_size $lef $cell] area_um2
    }

    # One mode per value, the modes in binary order of csb0 web0 csb1.
    proc modes {values} {
        variable mode_pins
        set out {}
        foreach pins [states::vectors $mode_pins] p_w $values {
            if {$p_w eq ""} break
            lappend out [dict create pins $pins p_w $p_w comment [list "mode [states::when $pins $mode_pins]"]]
        }
        return $out
    }

    proc library {modes} {
        variable cell
        dict create name macro_test comment {{a test library}} kit_liberty [kit_liberty] \
            cell $cell area [area] modes $modes
    }

    proc direct {modes} {
        lmap mode $modes {list [dict get $mode pins] [dict get $mode p_w]}
    }

    proc write {path values} {
        liberty::write_macro $path [library [modes $values]]
    }

    proc verdicts {rows} {
        lmap row $rows {dict get $row ok}
    }

    # An interpreter running a copy of lib/ with a patch of tests/faults
    # applied.
    proc patched {patch dir} {
        file mkdir $dir
        file copy [file join $::skl::tests .. lib] $dir
        exec patch -p1 -s -d $dir -i [file join $::skl::tests faults $patch]
        set child [interp create]
        $child eval [list set ::auto_path [linsert [$child eval {set ::auto_path}] 0 [file join $dir lib]]]
        $child eval {package require skleakmap}
        if {[$child eval {set ::deck::dir}] ne [file normalize [file join $dir decks]]} {
            error "the patched copy under $dir was not the one loaded"
        }
        return $child
    }

    variable eight {1.1e-6 1.2e-6 1.3e-6 1.4e-6 1.5e-6 1.6e-6 1.7e-6 1.8e-6}
}

# WRITTEN FILE

test liberty_macro-1.1 {write_macro: the header read back, units and figures as shipped} -setup {
    set d [makeDirectory liberty_macro_11]
} -body {
    set path [::t_macro::write [file join $d macro.lib] $::t_macro::eight]
    set lib [liberty::load $path]
    set h [liberty::header_info $lib]
    list [dict get $h units] [liberty::attr $lib resistance_unit] [dict get $h capacitive_load_unit] \
        [dict get $h operating_conditions] [dict get $h default_oc] [dict get $h nom] [dict get $h voltage_map] \
        {*}[lmap type [liberty::groups $lib type] {
            list [dict get $type args] {*}[lmap k {base_type data_type bit_width bit_from bit_to} {liberty::attr $type $k}]
        }]
} -cleanup {
    removeDirectory liberty_macro_11
} -result {{time_unit 1ns voltage_unit 1V current_unit 1mA leakage_power_unit 1mW pulling_resistance_unit 1kohm} 1kohm {1 pF} {name OC attrs {process 1.0 voltage 1.8 temperature 25}} OC {nom_process 1.0 nom_temperature 25.0 nom_voltage 1.8} {VDD 1.8 GND 0.0} {data array bit 32 0 31} {addr array bit 8 0 7} {wmask array bit 4 0 3}}

test liberty_macro-1.2 {write_macro: area from the LEF, memory, pg_pins, buses and pins by the shipped names} -setup {
    set d [makeDirectory liberty_macro_12]
} -body {
    set path [::t_macro::write [file join $d macro.lib] $::t_macro::eight]
    set cell [liberty::read_cell $path $::t_macro::cell]
    set memory [lindex [liberty::groups $cell memory] 0]
    set ports {}
    foreach item [liberty::items [dict get $cell items] group] {
        lassign $item - kind group
        if {$kind ni {pin bus}} continue
        lappend ports [list $kind [dict get $group args] [liberty::attr $group direction] \
            [liberty::attr $group bus_type -] [liberty::attr $group clock -]]
    }
    list [expr {abs([liberty::attr $cell area] - 376.48 * 446.235) < 1e-6}] \
        [lmap k {type address_width word_width} {liberty::attr $memory $k}] \
        [dict get [liberty::cell_info $cell] pg_pins] $ports
} -cleanup {
    removeDirectory liberty_macro_12
} -result {1 {ram 8 32} {vdd {pg_type primary_power voltage_name VDD} gnd {pg_type primary_ground voltage_name GND}} {{bus din0 input data -} {bus dout0 output data -} {bus addr0 input addr -} {bus wmask0 input wmask -} {pin csb0 input - -} {pin web0 input - -} {pin clk0 input - true} {bus dout1 output data -} {bus addr1 input addr -} {bus wmask1 input wmask -} {pin csb1 input - -} {pin clk1 input - true}}}

test liberty_macro-1.3 {write_macro: one leakage_power group per mode in mW, related to vdd, the mean as cell_leakage_power} -setup {
    set d [makeDirectory liberty_macro_13]
} -body {
    set path [::t_macro::write [file join $d macro.lib] $::t_macro::eight]
    set cell [liberty::read_cell $path $::t_macro::cell]
    list [lmap group [dict get [liberty::cell_info $cell] leakage] {lrange $group 0 2}] \
        [liberty::attr $cell cell_leakage_power]
} -cleanup {
    removeDirectory liberty_macro_13
} -result {{{!csb0&!web0&!csb1 0.0011 vdd} {!csb0&!web0&csb1 0.0012 vdd} {!csb0&web0&!csb1 0.0013 vdd} {!csb0&web0&csb1 0.0014 vdd} {csb0&!web0&!csb1 0.0015 vdd} {csb0&!web0&csb1 0.0016 vdd} {csb0&web0&!csb1 0.0017 vdd} {csb0&web0&csb1 0.0018 vdd}} 0.00145}

test liberty_macro-1.4 {write_macro: no table or figure of the shipped cell; each mode's comment inside its group} -setup {
    set d [makeDirectory liberty_macro_14]
} -body {
    set text [util::read_file [::t_macro::write [file join $d macro.lib] {2e-6 1e-6}]]
    list [regexp -all {timing|internal_power|capacitance|values|dont_use|default_max} $text] \
        [regexp {leakage_power \(\) \{\s*/\* mode !csb0&!web0&!csb1 \*/\s*when : "!csb0&!web0&!csb1";} $text]
} -cleanup {
    removeDirectory liberty_macro_14
} -result {0 1}

test liberty_macro-2.1 {macro_library: related_pg_pin, unit and types from a file whose primary power is vccd1, listed second} -body {
    set lib [dict create name vccd1_test comment {} kit_liberty [skl::case macro_vccd1.lib] cell macro_vccd1 area 12.5 \
        modes [::t_macro::modes {3e-6 4e-6}]]
    set parsed [liberty::parse [liberty::macro_library $lib] macro_vccd1_out.lib]
    set cell [lindex [liberty::groups $parsed cell] 0]
    list [liberty::attr $parsed leakage_power_unit] [lmap type [liberty::groups $parsed type] {dict get $type args}] \
        [lmap group [dict get [liberty::cell_info $cell] leakage] {lrange $group 0 2}] [liberty::attr $cell area] \
        [liberty::macro_mode_pins [skl::case macro_vccd1.lib] macro_vccd1]
} -result {1uW data {{!csb0&!web0&!csb1 3 vccd1} {!csb0&!web0&csb1 4 vccd1}} 12.5 {csb0 web0 csb1}}

# REFUSALS

test liberty_macro-3.1 {macro_library: two modes with one when are refused, also with the pins in another order} -body {
    set modes [list [dict create pins {csb0 0 web0 1 csb1 1} p_w 1e-6] [dict create pins {csb1 1 web0 1 csb0 0} p_w 2e-6]]
    liberty::macro_library [::t_macro::library $modes]
} -returnCodes error -errorCode SKLEAKMAP -result {macro sram_1rw1r_32_256_8_sky130: two modes with when "!csb0&web0&csb1"}

test liberty_macro-3.2 {macro_library: a mode naming a pin that is not a mode pin is refused} -body {
    set modes [list [dict create pins {csb0 0 web0 1 csb1 1 clk0 0} p_w 1e-6]]
    liberty::macro_library [::t_macro::library $modes]
} -returnCodes error -errorCode SKLEAKMAP -result {macro sram_1rw1r_32_256_8_sky130: mode {csb0=0 web0=1 csb1=1 clk0=0} names clk0, which is not a mode pin (csb0, web0, csb1)}

test liberty_macro-3.3 {macro_library: an empty mode list is refused} -body {
    liberty::macro_library [::t_macro::library {}]
} -returnCodes error -errorCode SKLEAKMAP -result {macro sram_1rw1r_32_256_8_sky130: no modes to write}

test liberty_macro-3.4 {macro_library: a p_w of zero, below zero, a word, nan or inf is refused} -body {
    lmap p_w {0 -1e-6 abc nan inf} {
        catch {liberty::macro_library [::t_macro::library [list [dict create pins {csb0 0 web0 1 csb1 1} p_w $p_w]]]} message
        set message
    }
} -result [lmap p_w {0 -1e-6 abc nan inf} {string cat "macro sram_1rw1r_32_256_8_sky130: mode {csb0=0 web0=1 csb1=1} has p_w '$p_w', not a positive number of watts"}]

test liberty_macro-3.5 {macro_library: a mode pin left out or held at 2 is refused} -body {
    lmap pins {{csb0 0 web0 1} {csb0 0 web0 2 csb1 1}} {
        catch {liberty::macro_library [::t_macro::library [list [dict create pins $pins p_w 1e-6]]]} message
        set message
    }
} -result {{macro sram_1rw1r_32_256_8_sky130: mode {csb0=0 web0=1} gives no level for mode pin csb1} {macro sram_1rw1r_32_256_8_sky130: mode {csb0=0 web0=2 csb1=1} holds web0 at '2', not 0 or 1}}

test liberty_macro-3.6 {macro_library: a comment line that would end its comment early is refused} -body {
    liberty::macro_library [::t_macro::library [list [dict create pins {csb0 0 web0 1 csb1 1} p_w 1e-6 comment {{run 3 */ x}}]]]
} -returnCodes error -errorCode SKLEAKMAP -result {comment line 'run 3 */ x' holds '*/'}

# READ BACK

# The mode !csb0&!web0&!csb1 is written 1.1e-6 W (0.0011 mW) against a
# direct run of 1.0e-6 W, and !csb0&!web0&csb1 0.9e-6 W against 1.0e-6 W:
# both differ by 10%, or 1e-7 W.
test liberty_macro-4.1 {macro_liberty_direct: the relative limb passes at exactly 10% and fails just past it, on both sides} -setup {
    set d [makeDirectory liberty_macro_41]
} -body {
    set path [::t_macro::write [file join $d macro.lib] {1.1e-6 0.9e-6}]
    set direct {{{csb0 0 web0 0 csb1 0} 1e-6} {{csb0 0 web0 0 csb1 1} 1e-6}}
    set rows [compare::macro_liberty_direct $path $::t_macro::cell $direct 0.1 1e-9]
    list [::t_macro::verdicts $rows] \
        [::t_macro::verdicts [compare::macro_liberty_direct $path $::t_macro::cell $direct 0.0999999 1e-9]] \
        [lmap row $rows {list [dict get $row when] [format %.6g [dict get $row diff_w]] [format %.6g [dict get $row rel_pct]]}]
} -cleanup {
    removeDirectory liberty_macro_41
} -result {{1 1} {0 0} {{!csb0&!web0&!csb1 1e-07 10} {!csb0&!web0&csb1 -1e-07 -10}}}

test liberty_macro-4.2 {macro_liberty_direct: the absolute limb passes at exactly 1e-7 W and fails just past it, on both sides} -setup {
    set d [makeDirectory liberty_macro_42]
} -body {
    set path [::t_macro::write [file join $d macro.lib] {1.1e-6 0.9e-6}]
    set direct {{{csb0 0 web0 0 csb1 0} 1e-6} {{csb0 0 web0 0 csb1 1} 1e-6}}
    list [::t_macro::verdicts [compare::macro_liberty_direct $path $::t_macro::cell $direct 0.01 1e-7]] \
        [::t_macro::verdicts [compare::macro_liberty_direct $path $::t_macro::cell $direct 0.01 0.999999e-7]]
} -cleanup {
    removeDirectory liberty_macro_42
} -result {{1 1} {0 0}}

test liberty_macro-4.3 {macro_liberty_direct: unequal values, modes and direct runs in both orders, rows in file order} -setup {
    set d [makeDirectory liberty_macro_43]
} -body {
    set modes [::t_macro::modes {1e-6 2e-6 3e-6}]
    set direct [::t_macro::direct [::t_macro::modes {1e-6 2.5e-6 3e-6}]]
    set out {}
    foreach order [list $modes [lreverse $modes]] {
        set path [liberty::write_macro [file join $d macro.lib] [::t_macro::library $order]]
        foreach runs [list $direct [lreverse $direct]] {
            lappend out [lmap row [compare::macro_liberty_direct $path $::t_macro::cell $runs 0.05 1e-9] {
                list [dict get $row when] [dict get $row ok]
            }]
        }
    }
    join $out \n
} -cleanup {
    removeDirectory liberty_macro_43
} -result {{!csb0&!web0&!csb1 1} {!csb0&!web0&csb1 0} {!csb0&web0&!csb1 1}
{!csb0&!web0&!csb1 1} {!csb0&!web0&csb1 0} {!csb0&web0&!csb1 1}
{!csb0&web0&!csb1 1} {!csb0&!web0&csb1 0} {!csb0&!web0&!csb1 1}
{!csb0&web0&!csb1 1} {!csb0&!web0&csb1 0} {!csb0&!web0&!csb1 1}}

test liberty_macro-4.4 {macro_liberty_direct: a missing file, a garbled file and an absent cell fail} -setup {
    set d [makeDirectory liberty_macro_44]
} -body {
    set path [::t_macro::write [file join $d macro.lib] {1e-6}]
    set garbled [util::write_file [file join $d garbled.lib] [string map {"area :" "area ? :"} [util::read_file $path]]]
    set direct {{{csb0 0 web0 0 csb1 0} 1e-6}}
    set out {}
    foreach {file cell} [list [file join $d none.lib] $::t_macro::cell $garbled $::t_macro::cell $path other_cell] {
        lappend out [list [catch {compare::macro_liberty_direct $file $cell $direct 0.01 0} message] \
            [string map [list $d DIR] $message]]
    }
    join $out \n
} -cleanup {
    removeDirectory liberty_macro_44
} -result {1 {file not found: DIR/none.lib}
1 {DIR/garbled.lib:44: garbled text '?'}
1 {DIR/macro.lib: 0 cells other_cell, not one}}

test liberty_macro-4.5 {macro_liberty_direct: a file with no mode fails, the kit's own Liberty and the vccd1 fixture alike} -body {
    set direct {{{csb0 0 web0 0 csb1 0} 1e-6}}
    lmap {file cell} [list [::t_macro::kit_liberty] $::t_macro::cell [skl::case macro_vccd1.lib] macro_vccd1] {
        list [catch {compare::macro_liberty_direct $file $cell $direct 0.01 0} message] \
            [string match "*: cell $cell has no leakage_power group with a when" $message]
    }
} -result {{1 1} {1 1}}

test liberty_macro-4.6 {macro_liberty_direct: a when with no direct run, a when naming a pin no direct run holds, and no direct runs at all fail} -setup {
    set d [makeDirectory liberty_macro_46]
} -body {
    set path [::t_macro::write [file join $d macro.lib] {1e-6 2e-6}]
    set out {}
    foreach direct {
        {{{csb0 0 web0 0 csb1 0} 1e-6}}
        {{{csb0 0 web0 0} 1e-6}}
        {}
    } {
        catch {compare::macro_liberty_direct $path $::t_macro::cell $direct 0.01 0} message
        lappend out [string map [list $d DIR] $message]
    }
    join $out \n
} -cleanup {
    removeDirectory liberty_macro_46
} -result {DIR/macro.lib:66: when "!csb0&!web0&csb1" has no direct run
DIR/macro.lib:60: when "!csb0&!web0&!csb1" names csb1, which is not a mode pin (csb0, web0)
macro read back: no direct runs to compare DIR/macro.lib with}

# OPENSTA

test liberty_macro-5.1 {opensta_macro: OpenSTA reads the written file with no warning and gives each case's leakage, cases in both orders} -setup {
    set d [makeDirectory liberty_macro_51]
} -body {
    set values {1.1e-6 1.7e-6 1.3e-6 1.8e-6 1.5e-6 1.2e-6 1.6e-6 1.4e-6}
    set modes [::t_macro::modes $values]
    set path [liberty::write_macro [file join $d macro.lib] [::t_macro::library $modes]]
    set cases [lmap mode $modes {dict get $mode pins}]
    set forward [compare::opensta_macro $path $::t_macro::cell $cases [file join $d forward] liberty_macro.test]
    set backward [compare::opensta_macro $path $::t_macro::cell [lreverse $cases] [file join $d backward] liberty_macro.test]
    list [lmap sta_w $forward p_w $values {skl::near $sta_w $p_w 1e-6}] \
        [lmap sta_w $backward p_w [lreverse $values] {skl::near $sta_w $p_w 1e-6}] \
        [regexp -nocase {warning|error} [util::read_file [file join $d forward sta.log]]]
} -cleanup {
    removeDirectory liberty_macro_51
} -result {{1 1 1 1 1 1 1 1} {1 1 1 1 1 1 1 1} 0}

test liberty_macro-5.2 {opensta_macro: no sta on PATH fails, naming it} -body {
    set keep $::env(PATH)
    set ::env(PATH) [file join [::tcltest::temporaryDirectory] no_such_folder]
    array unset ::auto_execs
    set rc [catch {compare::opensta_macro x.lib $::t_macro::cell {{csb0 0 web0 0 csb1 0}} [file join [::tcltest::temporaryDirectory] no_such_folder] liberty_macro.test} message]
    set ::env(PATH) $keep
    array unset ::auto_execs
    list $rc $message
} -result {1 {opensta: sta (OpenSTA) is not on PATH}}

test liberty_macro-5.3 {opensta_macro: a case leaving a mode pin free or naming another pin fails before OpenSTA runs} -setup {
    set d [makeDirectory liberty_macro_53]
} -body {
    set path [::t_macro::write [file join $d macro.lib] {1e-6 2e-6}]
    lmap case {{csb0 0 web0 0} {csb0 0 web0 0 csb1 0 clk0 1}} {
        catch {compare::opensta_macro $path $::t_macro::cell [list $case] [file join $d run] liberty_macro.test} message
        list $message [file exists [file join $d run sta.log]]
    }
} -cleanup {
    removeDirectory liberty_macro_53
} -result {{{opensta: case {csb0=0 web0=0} gives no level for mode pin csb1} 0} {{opensta: case {csb0=0 web0=0 csb1=0 clk0=1} names clk0, which is not a mode pin (csb0, web0, csb1)} 0}}

# OpenSTA 3.1.0 crashes on a when that names a pin the cell lacks.
test liberty_macro-5.4 {opensta_macro: a when naming a pin the cell lacks fails before OpenSTA runs} -setup {
    set d [makeDirectory liberty_macro_54]
} -body {
    set path [::t_macro::write [file join $d macro.lib] {1e-6}]
    set bad [util::write_file [file join $d bad.lib] [string map {"&!csb1\"" "&!csb2\""} [util::read_file $path]]]
    catch {compare::opensta_macro $bad $::t_macro::cell {{csb0 0 web0 0 csb2 0}} [file join $d run] liberty_macro.test} message
    list [string map [list $d DIR] $message] [file exists [file join $d run sta.log]]
} -cleanup {
    removeDirectory liberty_macro_54
} -result {{DIR/bad.lib:60: when "!csb0&!web0&!csb2" names csb2, which is no input pin of sram_1rw1r_32_256_8_sky130} 0}

test liberty_macro-5.5 {opensta_macro: a warning of OpenSTA on reading the file fails, naming the log line} -setup {
    set d [makeDirectory liberty_macro_55]
} -body {
    set path [::t_macro::write [file join $d macro.lib] {1e-6 2e-6}]
    set bad [util::write_file [file join $d bad.lib] [string map {{related_pg_pin : "vdd"} {related_pg_pin : "vddx"}} [util::read_file $path]]]
    catch {compare::opensta_macro $bad $::t_macro::cell {{csb0 0 web0 0 csb1 0}} [file join $d run] liberty_macro.test} message
    string map [list $d DIR] $message
} -cleanup {
    removeDirectory liberty_macro_55
} -result {DIR/run/sta.log:1: OpenSTA: Warning 1290: DIR/bad.lib line 64, port vddx not found.}

# FAULTS

# The least mode is 1.0e-6 W and the greatest 1.1e-6 W, 10% apart, against
# a limit of 5%.
test liberty_macro-6.1 {F4 patched on a copy: the read-back fails on the least and the greatest mode only, in both orders; unpatched it passes} -setup {
    set d [makeDirectory liberty_macro_61]
    set child [::t_macro::patched F4_macro_when_exchanged.patch [file join $d copy]]
} -body {
    set out {}
    foreach values {{1.05e-6 1.0e-6 1.08e-6 1.1e-6} {1.1e-6 1.03e-6 1.0e-6 1.07e-6}} {
        set lib [::t_macro::library [::t_macro::modes $values]]
        set direct [::t_macro::direct [dict get $lib modes]]
        set good [liberty::write_macro [file join $d good.lib] $lib]
        set bad [$child eval [list liberty::write_macro [file join $d bad.lib] $lib]]
        lappend out [::t_macro::verdicts [compare::macro_liberty_direct $good $::t_macro::cell $direct 0.05 1e-12]] \
            [::t_macro::verdicts [compare::macro_liberty_direct $bad $::t_macro::cell $direct 0.05 1e-12]]
    }
    set out
} -cleanup {
    interp delete $child
    removeDirectory liberty_macro_61
} -result {{1 1 1 1} {1 0 1 0} {1 1 1 1} {0 1 0 1}}

test liberty_macro-6.2 {F5 patched on a copy: every mode read back is 1000 times its direct run and fails} -setup {
    set d [makeDirectory liberty_macro_62]
    set child [::t_macro::patched F5_leakage_unit_x1000.patch [file join $d copy]]
} -body {
    set lib [::t_macro::library [::t_macro::modes {1.1e-6 1.4e-6 1.2e-6}]]
    set bad [$child eval [list liberty::write_macro [file join $d bad.lib] $lib]]
    set rows [compare::macro_liberty_direct $bad $::t_macro::cell [::t_macro::direct [dict get $lib modes]] 0.05 1e-12]
    list [::t_macro::verdicts $rows] [lmap row $rows {format %.6g [expr {[dict get $row lib_w] / [dict get $row direct_w]}]}]
} -cleanup {
    interp delete $child
    removeDirectory liberty_macro_62
} -result {{0 0 0} {1000 1000 1000}}

test liberty_macro-9.1 {macro_library: a shipped bus with no port in the netlist (wmask1) is left out and said so; the others stay} -body {
    set ports {}
    foreach bus {din0 dout0 dout1 addr0 addr1 wmask0} width {32 32 32 8 8 4} {
        for {set i 0} {$i < $width} {incr i} { lappend ports "$bus\[$i\]" }
    }
    lappend ports csb0 csb1 web0 clk0 clk1 vdd gnd
    set lib [dict merge [::t_macro::library [::t_macro::modes {1e-6 2e-6}]] [dict create ports $ports]]
    set text [liberty::macro_library $lib]
    list [string match {*wmask1 is left out: the netlist has no such port*} $text] \
        [regexp {bus \("wmask1"\)} $text] [regexp {bus \("wmask0"\)} $text] [regexp {pin \("csb1"\)} $text]
} -result {1 0 1 1}

cleanupTests
