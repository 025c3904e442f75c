source [file join [file dirname [info script]] common.tcl]

namespace eval ::t_liberty {
    # A cell for the writer: two states of the fixture cell's pins.
    proc cell {states} {
        dict create name handres_1 area 3.7536 comment {} \
            pg_pins {VPWR {pg_type primary_power voltage_name VPWR} VGND {pg_type primary_ground voltage_name VGND}} \
            pins {A {direction input} Y {direction output function A}} \
            states [lmap {w p} $states {dict create when $w p_w $p related_pg_pin VPWR}]
    }
    variable vmap {VPWR 1.8 VGND 0.0}
}

# --- reading -------------------------------------------------------------------

test liberty-1.1 {load and header_info: the fixture header} -body {
    set h [liberty::header_info [liberty::load [skl::case handres_1.lib]]]
    list [dict get $h name] [dict get $h units leakage_power_unit] \
        [dict get $h operating_conditions name] [dict get $h default_oc] \
        [dict get $h voltage_map] [dict get $h nom] [dict get $h capacitive_load_unit]
} -result {handres_fixture 1nW tt_025C_1v80 tt_025C_1v80 {VPWR 1.8 VGND 0.0 VPB 1.8 VNB 0.0} {nom_process 1.0 nom_temperature 25.0 nom_voltage 1.8} {1.0 pf}}

test liberty-1.2 {read_header: the header alone reads as the whole file's} -body {
    set a [liberty::header_info [liberty::read_header [skl::case handres_1.lib]]]
    set b [liberty::header_info [liberty::load [skl::case handres_1.lib]]]
    expr {$a eq $b}
} -result 1

test liberty-1.3 {read_cell and cell_info: pg_pins, pins, area} -body {
    set i [liberty::cell_info [liberty::read_cell [skl::case handres_1.lib] handres_1]]
    list [dict get $i name] [dict get $i area] [dict keys [dict get $i pg_pins]] \
        [dict get $i pg_pins VPB] [dict get $i pins] [dict get $i leakage]
} -result {handres_1 3.7536 {VPWR VGND VPB VNB} {pg_type nwell voltage_name VPB} {A {direction input} Y {direction output function A}} {}}

test liberty-1.4 {read_cell: leakage groups as {when value related_pg_pin line}} -body {
    dict get [liberty::cell_info [liberty::read_cell [skl::case three_cells.lib] cell_a]] leakage
} -result {{A 1.5 VPWR 13}}

test liberty-1.5 {check_header_corner: the fixture header holds at tt_025C_1v80, not at tt_n40C_1v80} -body {
    set h [liberty::header_info [liberty::read_header [skl::case handres_1.lib]]]
    liberty::check_header_corner $h [kit::corner tt_025C_1v80]
    list [catch {liberty::check_header_corner $h [kit::corner tt_n40C_1v80]} m] $m
} -result {1 {Liberty handres_fixture is for 1.8 V, 25.0 C; corner tt_n40C_1v80 is 1.8 V, -40 C}}

test liberty-2.1 {load: a stray character fails naming the file and line} -body {
    liberty::load [skl::case garbled_stray.lib]
} -returnCodes error -errorCode SKLEAKMAP -match regexp -result {/tests/cases/garbled_stray\.lib:8: garbled text '\?'$}

test liberty-2.2 {load: a name with neither ':' nor '(' fails naming the file and line} -body {
    liberty::load [skl::case garbled_token.lib]
} -returnCodes error -errorCode SKLEAKMAP -match regexp -result {/tests/cases/garbled_token\.lib:7: expected ':' or '\(' after 'area', found '1\.0'$}

test liberty-2.3 {load: a group left open fails naming the file and the group's line} -body {
    liberty::load [skl::case garbled_open.lib]
} -returnCodes error -errorCode SKLEAKMAP -match regexp -result {/tests/cases/garbled_open\.lib:4: group library \(garbled_open\) has no closing brace$}

test liberty-2.4 {load: a closing brace too many fails naming the file and line} -body {
    liberty::load [skl::case garbled_close.lib]
} -returnCodes error -errorCode SKLEAKMAP -match regexp -result {/tests/cases/garbled_close\.lib:10: '\}' with no open group$}

test liberty-2.5 {load: a stray character after a backslash-newline continuation is named at its own line} -body {
    liberty::load [skl::case garbled_continued.lib]
} -returnCodes error -errorCode SKLEAKMAP -match regexp -result {/tests/cases/garbled_continued\.lib:9: garbled text '\?'$}

test liberty-2.6 {load, read_header, read_cell: a missing file fails naming it} -body {
    set f [file join [skl::case ""] no_such.lib]
    lmap s [list [list liberty::load $f] [list liberty::read_header $f] [list liberty::read_cell $f cell_a]] {
        list [catch $s m] [string equal $m "file not found: $f"]
    }
} -result {{1 1} {1 1} {1 1}}

test liberty-2.7 {read_cell: a stray character in a later cell fails naming the file line} -body {
    liberty::read_cell [skl::case three_cells.lib] cell_c
} -returnCodes error -errorCode SKLEAKMAP -match regexp -result {/tests/cases/three_cells\.lib:32: garbled text '\?'$}

test liberty-2.8 {read_cell: a name with neither ':' nor '(' in a later cell fails naming the file line} -body {
    liberty::read_cell [skl::case three_cells.lib] cell_b
} -returnCodes error -errorCode SKLEAKMAP -match regexp -result {/tests/cases/three_cells\.lib:26: expected ':' or '\(' after 'capacitance', found '0\.1'$}

test liberty-2.9 {read_cell: a cell the file lacks is refused, also a name that only begins a cell's} -body {
    list [catch {liberty::read_cell [skl::case three_cells.lib] cell_d} m1] [string match "*three_cells.lib: no cell cell_d" $m1] \
         [catch {liberty::read_cell [skl::case three_cells.lib] cell} m2] [string match "*three_cells.lib: no cell cell" $m2]
} -result {1 1 1 1}

test liberty-2.10 {parse: a comment with no end fails naming the line} -body {
    liberty::parse "library (x) \{\n  a : 1;\n  /* open\n\}\n" inline.lib
} -returnCodes error -errorCode SKLEAKMAP -result {inline.lib:3: comment with no end}

test liberty-2.11 {parse: two library groups are refused} -body {
    liberty::parse "library (x) \{\n\}\nlibrary (y) \{\n\}\n" inline.lib
} -returnCodes error -errorCode SKLEAKMAP -result {inline.lib: not one library group}

test liberty-2.12 {header_info: a header without leakage_power_unit, or with two operating_conditions, is refused} -body {
    set h1 [liberty::parse "library (x) \{\n time_unit : \"1ns\";\n\}\n" h1.lib]
    set t [util::read_file [skl::case handres_1.lib]]
    set t2 [string map [list "default_operating_conditions" "operating_conditions (oc2) \{\n voltage : 1.8;\n \}\n default_operating_conditions"] $t]
    set h2 [liberty::parse $t2 h2.lib]
    list [catch {liberty::header_info $h1} m1] [string match "*has no voltage_unit" $m1] \
         [catch {liberty::header_info $h2} m2] $m2
} -result {1 1 1 {Liberty handres_fixture: 2 operating_conditions groups, not one}}

# --- units ---------------------------------------------------------------------

test liberty-3.1 {power_unit_w: 1nW, 1mW, 1pW, 1uW, 10nW, 100fW, 1W} -body {
    lmap u {1nW 1mW 1pW 1uW 10nW 100fW 1W} {format %g [liberty::power_unit_w $u]}
} -result {1e-09 0.001 1e-12 1e-06 1e-08 1e-13 1}

test liberty-3.2 {power_unit_w: garbled units are refused} -body {
    lmap u {nW 2nW 1nA 1kW 1nw 1 "" "1 n W x"} {
        list [catch {liberty::power_unit_w $u} m] [lindex $::errorCode 0]
    }
} -result [lrepeat 8 {1 SKLEAKMAP}]

test liberty-3.3 {to_unit: 3.24 nW in 1nW, 1mW, 1pW, 1uW} -body {
    lmap u {1nW 1mW 1pW 1uW} {format %.6g [liberty::to_unit 3.24e-9 $u]}
} -result {3.24 3.24e-06 3240 0.00324}

test liberty-3.4 {from_unit: back to watts from 1nW, 1mW, 1pW, 1uW} -body {
    lmap {v u} {3.24 1nW 3.24e-6 1mW 3240 1pW 0.00324 1uW} {format %.6g [liberty::from_unit $v $u]}
} -result {3.24e-09 3.24e-09 3.24e-09 3.24e-09}

test liberty-3.5 {to_unit and from_unit: a garbled unit is refused} -body {
    list [catch {liberty::to_unit 1e-9 1nA} m1] [catch {liberty::from_unit 1.0 xW} m2]
} -result {1 1}

# --- writing -------------------------------------------------------------------

test liberty-4.1 {format_cell: two leakage groups under one when are refused} -body {
    liberty::format_cell [::t_liberty::cell {A&!B 1e-9 A&!B 2e-9}] 1nW $::t_liberty::vmap
} -returnCodes error -errorCode SKLEAKMAP -result {cell handres_1: two leakage_power groups with one when (A&!B and A&!B)}

test liberty-4.2 {format_cell: one when written in another pin order is refused too} -body {
    liberty::format_cell [::t_liberty::cell {A&!B 1e-9 !B&A 2e-9}] 1nW $::t_liberty::vmap
} -returnCodes error -errorCode SKLEAKMAP -result {cell handres_1: two leakage_power groups with one when (A&!B and !B&A)}

test liberty-4.3 {format_cell: a cell with no states is refused} -body {
    liberty::format_cell [::t_liberty::cell {}] 1nW $::t_liberty::vmap
} -returnCodes error -errorCode SKLEAKMAP -result {cell handres_1: no leakage states to write}

test liberty-4.4 {format_cell: a pg_pin whose voltage_name the voltage_map lacks is refused} -body {
    liberty::format_cell [::t_liberty::cell {A 1e-9 !A 2e-9}] 1nW {VCCD1 1.8 VSSD1 0.0}
} -returnCodes error -errorCode SKLEAKMAP -match glob -result {cell handres_1: pg_pin VPWR has a voltage_name*}

test liberty-4.5 {format_cell: a garbled when is refused} -body {
    liberty::format_cell [::t_liberty::cell {A|B 1e-9}] 1nW $::t_liberty::vmap
} -returnCodes error -errorCode SKLEAKMAP -match glob -result {when string 'A|B'*}

test liberty-4.6 {write and read back: values in the header's unit, cell_leakage_power the mean} -setup {
    set d [makeDirectory liberty_w46]
} -body {
    set h [liberty::header_info [liberty::read_header [skl::case handres_1.lib]]]
    set path [liberty::write [file join $d liberty_w46.lib] [dict create name w46 header $h \
        comment {{a test library}} cells [list [::t_liberty::cell {!A 3.24e-9 A 6.48e-9}]]]]
    set lib [liberty::load $path]
    set ci [liberty::cell_info [lindex [liberty::groups $lib cell] 0]]
    list [dict get [liberty::header_info $lib] units] \
        [lmap g [dict get $ci leakage] {lrange $g 0 2}] \
        [liberty::attr [lindex [liberty::groups $lib cell] 0] cell_leakage_power] [dict get $ci area]
} -cleanup {
    removeDirectory liberty_w46
} -result {{time_unit 1ns voltage_unit 1V current_unit 1mA leakage_power_unit 1nW pulling_resistance_unit 1kohm} {{!A 3.24 VPWR} {A 6.48 VPWR}} 4.86 3.7536}

test liberty-4.7 {write and read back: a flop's ff group and its clock pin come back as written} -setup {
    set d [makeDirectory liberty_w47]
} -body {
    set h [liberty::header_info [liberty::read_header [skl::case handres_1.lib]]]
    set c [dict create name dff1 area 20.0 comment {} \
        pg_pins {VPWR {pg_type primary_power voltage_name VPWR} VGND {pg_type primary_ground voltage_name VGND}} \
        pins {CLK {direction input clock true} D {direction input} Q {direction output function IQ}} \
        ff [list [dict create var IQ var_n IQ_N line 9 clocked_on CLK next_state D]] \
        states [list [dict create when !CLK&!D&!Q p_w 1e-11 related_pg_pin VPWR] \
                     [dict create when !CLK&!D&Q p_w 2e-11 related_pg_pin VPWR]]]
    set path [liberty::write [file join $d liberty_w47.lib] [dict create name w47 header $h comment {} cells [list $c]]]
    set ci [liberty::cell_info [lindex [liberty::groups [liberty::load $path] cell] 0]]
    set f [lindex [dict get $ci ff] 0]
    list [dict get $f var] [dict get $f var_n] [dict get $f clocked_on] [dict get $f next_state] \
        [dict get $ci pins CLK clock] [dict get $ci other_state]
} -cleanup {
    removeDirectory liberty_w47
} -result {IQ IQ_N CLK D true {}}

test liberty-4.8 {cell_info: an ff group with one variable is refused naming its line; a latch group is reported} -body {
    set lib [liberty::parse "library (x) \{\n  cell (c) \{\n    ff (IQ) \{\n      clocked_on : CLK;\n    \}\n  \}\n\}\n" here]
    catch {liberty::cell_info [lindex [liberty::groups $lib cell] 0]} m
    set lib2 [liberty::parse "library (x) \{\n  cell (c) \{\n    latch (IQ,IQN) \{\n      enable : G;\n    \}\n  \}\n\}\n" here]
    list $m [dict get [liberty::cell_info [lindex [liberty::groups $lib2 cell] 0]] other_state]
} -result {{Liberty cell c: ff group at line 3 names 1 variables, not two} latch}

test liberty-9.1 {a bus pin range such as din0[31:0] is one token (the kit's SRAM Liberty writes them)} -body {
    set lib [liberty::parse "library (x) \{\n  cell (m) \{\n    bus (din0) \{\n      pin (din0\[31:0\]) \{\n        direction : input;\n      \}\n    \}\n  \}\n\}\n" here]
    set cell [lindex [liberty::groups $lib cell] 0]
    set bus [lindex [liberty::groups $cell bus] 0]
    dict get [lindex [liberty::groups $bus pin] 0] args
} -result {{din0[31:0]}}

test liberty-9.2 {a colon elsewhere in a group's arguments is still refused, naming the line} -body {
    liberty::parse "library (x) \{\n  cell (a:b) \{\n  \}\n\}\n" here
} -returnCodes error -errorCode SKLEAKMAP -match glob -result {here:2:*}

cleanupTests
