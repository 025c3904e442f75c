source [file join [file dirname [info script]] common.tcl]

namespace eval ::t_macro {
    variable kitdir [skl::case macro_kit]
    variable sram [file join $kitdir libs.ref sky130_sram_macros]
    variable spice [file join $sram spice top_macro.spice]
    variable lib [file join $sram lib top_macro_TT_1p8V_25C.lib]

    # The lists of tests/cases/macro_lists.txt as a dict; '#' lines are
    # comments.
    proc lists {} {
        set text [util::read_file [skl::case macro_lists.txt]]
        set keep [lmap line [split $text \n] {
            if {[string match {#*} [string trim $line]]} continue
            set line
        }]
        return [join $keep \n]
    }

    # The chosen name and the deciding key for a list as written and reversed.
    proc both_orders {key} {
        set l [dict get [lists] $key]
        lmap order [list $l [lreverse $l]] {
            set m [kit::smallest_macro $order]
            list [dict get $m name] [dict get $m decided_by]
        }
    }

    proc fixture_kit {} {
        variable kitdir
        return [dict create name fixture path $kitdir]
    }
}

# --- the rule ------------------------------------------------------------------

test macro-1.1 {smallest_macro: fewest devices, unequal values, in both orders} -body {
    ::t_macro::both_orders unequal
} -result {{small_b devices} {small_b devices}}

test macro-1.2 {smallest_macro: a tie on devices is broken by area, in both orders} -body {
    ::t_macro::both_orders tie
} -result {{z_lean area} {z_lean area}}

test macro-1.3 {smallest_macro: a full tie goes to the first name, in both orders} -body {
    ::t_macro::both_orders full_tie
} -result {{twin_a name} {twin_a name}}

test macro-1.4 {smallest_macro: an empty list fails} -body {
    kit::smallest_macro {}
} -returnCodes error -errorCode SKLEAKMAP -result {smallest_macro: no macro with a SPICE netlist among 0 macros}

test macro-1.5 {smallest_macro: a list with no SPICE netlist fails} -body {
    kit::smallest_macro [dict get [::t_macro::lists] no_spice]
} -returnCodes error -errorCode SKLEAKMAP -result {smallest_macro: no macro with a SPICE netlist among 1 macros}

test macro-1.6 {smallest_macro: one candidate is chosen as the only one} -body {
    set m [kit::smallest_macro [lrange [dict get [::t_macro::lists] unequal] 0 0]]
    list [dict get $m name] [dict get $m decided_by]
} -result {big_a only}

test macro-1.7 {smallest_macro: a SPICE macro with no area fails naming it} -body {
    kit::smallest_macro {{name m_1 spice m_1.spice devices 10 area_um2 {}}}
} -returnCodes error -errorCode SKLEAKMAP -result {smallest_macro: macro m_1 has SPICE but no number for area_um2}

# --- the leaf census -----------------------------------------------------------

# Counts, devices and paths are hand-counted in the fixture's header.
test macro-2.1 {leaf_census: kinds, counts and devices per instance, m= through every level} -body {
    set nl [netlist::load $::t_macro::spice]
    set c [netlist::leaf_census $nl top_macro]
    lmap k [lsort [dict keys $c]] {
        list $k [dict get $c $k type] [dict get $c $k count] [dict get $c $k devices]
    }
} -result {{cell_a subckt 8 3} {gate_b subckt 9 3} {kitcap device 4 1} {nfet_dev device 4 1}}

test macro-2.2 {leaf_census: example paths, at most three a kind, in netlist order} -body {
    set nl [netlist::load $::t_macro::spice]
    set c [netlist::leaf_census $nl top_macro]
    lmap k [lsort [dict keys $c]] { list $k [dict get $c $k paths] }
} -result {{cell_a {xarr.xr0.xc0 xarr.xr0.xc1 xarr.xr1.xc0}} {gate_b {xarr.xr0.xg xarr.xr1.xg xen}} {kitcap xdec} {nfet_dev {xarr.xr0.mk xarr.xr1.mk}}}

test macro-2.3 {leaf_census: the census of one instance of a leaf subckt} -body {
    set nl [netlist::load $::t_macro::spice]
    set c [netlist::leaf_census $nl top_macro]
    list [dict get $c cell_a models] [dict get $c gate_b models]
} -result {{nfet_dev 2 kitpfet 1} {kitpfet 2 kitnfet 1}}

test macro-2.4 {leaf_paths: every path of a kind on demand; one that is no kind fails} -body {
    set nl [netlist::load $::t_macro::spice]
    list [netlist::leaf_paths $nl top_macro cell_a] \
         [catch {netlist::leaf_paths $nl top_macro row} m] [string match "*top_macro.spice: no leaf kind row under top_macro (kinds: cell_a, gate_b, kitcap, nfet_dev)" $m]
} -result {{xarr.xr0.xc0 xarr.xr0.xc1 xarr.xr1.xc0 xarr.xr1.xc1} 1 1}

test macro-2.5 {device_count: 59 devices, the sum of netlist::census} -body {
    set nl [netlist::load $::t_macro::spice]
    set sum 0
    dict for {k n} [netlist::census $nl top_macro] { set sum [expr {$sum + $n}] }
    list [netlist::device_count $nl top_macro] [expr {int($sum)}]
} -result {59 59}

test macro-2.6 {leaf_census: a subckt of devices only below the top is a kind even when called once} -body {
    set nl [netlist::parse ".subckt leaf_1 a\nm1 a a 0 0 nfet m=2\n.ends\n.subckt top_1 a\nx1 a leaf_1\nm9 a a 0 0 pfet\n.ends\n" t.sp]
    set c [netlist::leaf_census $nl top_1]
    lmap k [lsort [dict keys $c]] { list $k [dict get $c $k count] [dict get $c $k devices] }
} -result {{leaf_1 1 2} {pfet 1 1}}

# --- the macros of a kit -------------------------------------------------------

test macro-3.1 {sram_corner_tag: corners as the macro Liberty files name them} -body {
    lmap c {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 tt_000C_2v00} { kit::sram_corner_tag $c }
} -result {TT_1p8V_25C SS_1p6V_100C FF_1p95V_n40C TT_2p0V_0C}

test macro-3.2 {sram_macros: every macro of the fixture kit, the one with no SPICE said so} -body {
    lmap m [kit::sram_macros [::t_macro::fixture_kit]] {
        list [dict get $m name] [expr {[dict get $m spice] ne ""}] [dict get $m devices] \
            [dict get $m area_um2] [file tail [dict get $m liberty]] [llength [dict get $m libs]]
    }
} -result {{other_macro 0 {} 6.0 {} 0} {top_macro 1 59 100.0 top_macro_TT_1p8V_25C.lib 2}}

test macro-3.3 {sram_macros: the fixture kit's smallest macro is the one with SPICE, not the least area} -body {
    dict get [kit::smallest_macro [kit::sram_macros [::t_macro::fixture_kit]]] name
} -result top_macro

test macro-3.4 {sram_macros: a kit with no SRAM folder fails naming it} -body {
    set kit [file join [temporaryDirectory] nokit]
    list [catch {kit::sram_macros [dict create name nokit path $kit]} message] \
        [expr {$message eq "kit nokit has no SRAM macros: $kit/libs.ref/sky130_sram_macros is no folder"}]
} -result {1 1}

# --- mode pins -----------------------------------------------------------------

test macro-4.1 {macro_modes: the pins the when strings name} -body {
    dict get [kit::macro_modes $::t_macro::lib top_macro] pins
} -result {csb0 csb1 web0}

test macro-4.2 {macro_modes: the when groups as shipped, with the pin they sit under} -body {
    lmap g [dict get [kit::macro_modes $::t_macro::lib top_macro] when_groups] {
        list [dict get $g group] [dict get $g pin] [dict get $g when] [dict get $g vector] [dict get $g values]
    }
} -result {{leakage_power {} {!csb0 & web0} {csb0 0 web0 1} {value 0.0021}} {internal_power clk0 csb0 {csb0 1} {rise_power 1.5e+00 fall_power 1.25e+00}} {internal_power clk1 !csb1 {csb1 0} {rise_power 2.0e+00}}}

test macro-4.3 {macro_modes: the leakage_power groups, one with no when, and the unit} -body {
    set m [kit::macro_modes $::t_macro::lib top_macro]
    list [lmap l [dict get $m leakage] { list [dict get $l when] [dict get $l value] }] [dict get $m leakage_power_unit]
} -result {{{{} 0.0095} {{!csb0 & web0} 0.0021}} 1mW}

test macro-4.4 {macro_modes: a garbled when fails naming the file and line} -body {
    kit::macro_modes [skl::case macro_garbled_when.lib] top_macro
} -returnCodes error -errorCode SKLEAKMAP -match glob \
    -result {*/tests/cases/macro_garbled_when.lib:56: internal_power group's when "csb1 | !web0": *}

test macro-4.5 {macro_modes: a cell the file lacks fails naming both} -body {
    kit::macro_modes $::t_macro::lib no_macro
} -returnCodes error -errorCode SKLEAKMAP -match glob -result {*/top_macro_TT_1p8V_25C.lib: no cell no_macro}

# --- the report ----------------------------------------------------------------

test macro-5.1 {macro_report: macros, the rule and choice, the census and the mode pins} -body {
    set r [kit::macro_report [kit::macro_survey [::t_macro::fixture_kit]]]
    list [regexp -line {^\| other_macro \| no \| - \| 6\.0 \| none \| - \|$} $r] \
         [regexp -line {^Macros with no SPICE netlist: other_macro\.$} $r] \
         [regexp -line {^Chosen: \*\*top_macro\*\*, 59 devices, 100\.0 um2 \(decided by only\)\.$} $r] \
         [regexp -line {^\| gate_b \| subckt \| 9 \| 3 \| xarr\.xr0\.xg \|$} $r] \
         [regexp -line {^Devices in all: 59\.$} $r] \
         [regexp -line {mode pins csb0, csb1, web0\.$} $r] \
         [regexp -line {^\| internal_power \| clk1 \| !csb1 \| rise_power 2\.0e\+00 \| 57 \|$} $r]
} -result {1 1 1 1 1 1 1}

# --- the real kit --------------------------------------------------------------

# The chosen name and its device count are read from the kit here, never
# typed in: the choice must have the fewest devices of the macros with
# SPICE, its count must be the plain census of its netlist, and its mode
# pins must be input pins of its Liberty cell.
test macro-6.1 {real kit: the smallest macro, its device count from the census, its mode pins} -body {
    set k [kit::load sky130A]
    set s [kit::macro_survey $k]
    set c [dict get $s chosen]
    set name [dict get $c name]
    set fewest [tcl::mathfunc::min {*}[lmap m [dict get $s macros] {
        if {[dict get $m spice] eq ""} continue
        dict get $m devices
    }]]
    set sum 0
    dict for {kind n} [netlist::census [netlist::load [dict get $c spice]] $name] {
        set sum [expr {$sum + $n}]
    }
    set total 0
    dict for {kind v} [dict get $s census] {
        set total [expr {$total + [dict get $v count] * [dict get $v devices]}]
    }
    set cell [liberty::cell_info [liberty::read_cell [dict get $c liberty] $name]]
    set inputs [dict keys [dict filter [dict get $cell pins] script {p a} {
        expr {[dict get $a direction] eq "input"}
    }]]
    set pins [dict get $s modes pins]
    list [file exists [file join [dict get $k path] libs.ref sky130_sram_macros spice $name.spice]] \
        [expr {[dict get $c devices] == $fewest}] [expr {[dict get $c devices] == int($sum)}] \
        [expr {$total == [dict get $c devices]}] \
        [dict exists [dict get $s census] sky130_fd_bd_sram__openram_dp_cell] \
        [expr {[llength $pins] > 0}] [expr {[llength [lmap p $pins { if {$p in $inputs} continue; set p }]] == 0}]
} -result {1 1 1 1 1 1 1}

test macro-9.1 {block_text: the subckts reached from a top; a second netlist text under the same path, or another top, is not answered from the last one} -body {
    set first ".subckt leaf a b\nr1 a b 1k\n.ends\n.subckt top a b\nx1 a b leaf\n.ends\n.subckt other a\nr9 a 0 1\n.ends\n"
    set second [string map {1k 2k} $first]
    list [macro::block_text $first cells.sp top] [macro::block_text $first cells.sp other] \
        [macro::block_text $second cells.sp top] [macro::block_text $first cells.sp top]
} -result [list "* cells.sp: subckts reached from top\n.subckt leaf a b\nr1 a b 1k\n.ends\n.subckt top a b\nx1 a b leaf\n.ends\n" \
    "* cells.sp: subckts reached from other\n.subckt other a\nr9 a 0 1\n.ends\n" \
    "* cells.sp: subckts reached from top\n.subckt leaf a b\nr1 a b 2k\n.ends\n.subckt top a b\nx1 a b leaf\n.ends\n" \
    "* cells.sp: subckts reached from top\n.subckt leaf a b\nr1 a b 1k\n.ends\n.subckt top a b\nx1 a b leaf\n.ends\n"]

cleanupTests
