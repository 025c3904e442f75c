source [file join [file dirname [info script]] common.tcl]

namespace eval ::t_compare {
    # Rows with the given errors (percent), as a5_errors returns them.
    proc rows {errs} {
        set i 0
        lmap e $errs {
            incr i
            dict create when S$i ours_w 1.0 kit_w 1.0 err_pct $e
        }
    }
}

# The kit gives A&!B 2.0 nW and !A&B 4.0 nW (and a group with no when);
# ours are 2.5 nW and 3.0 nW: errors (2.5-2)/2 = +25% and (3-4)/4 = -25%.
test compare-1.1 {a5_errors: a hand-worked case, when strings in other pin orders} -body {
    set kit {{A&!B 2.0 VPWR 10} {!A&B 4.0 VPWR 15} {{} 3.0 {} 20}}
    set ours {{!B&A 2.5e-9} {B&!A 3.0e-9}}
    lmap r [compare::a5_errors c_1 $ours $kit 1nW] {
        list [dict get $r when] [format %.6g [dict get $r ours_w]] [format %.6g [dict get $r kit_w]] [format %.6g [dict get $r err_pct]]
    }
} -result {{A&!B 2.5e-09 2e-09 25} {!A&B 3e-09 4e-09 -25}}

test compare-1.2 {a5_errors: the kit's unit is applied (1mW)} -body {
    set r [compare::a5_errors c_1 {{A 3.0e-9}} {{A 2.0e-6 VPWR 1}} 1mW]
    format %.6g [dict get [lindex $r 0] err_pct]
} -result 50

test compare-1.3 {a5_errors: a kit state we have no figure for is refused} -body {
    compare::a5_errors c_1 {{A 1e-9}} {{A 1.0 VPWR 1} {!A 1.0 VPWR 2}} 1nW
} -returnCodes error -errorCode SKLEAKMAP -result {A5: c_1 has no figure for the kit's state !A}

test compare-1.4 {a5_errors: a state of ours the kit lacks is refused} -body {
    compare::a5_errors c_1 {{A 1e-9} {!A 1e-9}} {{A 1.0 VPWR 1}} 1nW
} -returnCodes error -errorCode SKLEAKMAP -result {A5: c_1 has 2 states, the kit 1}

test compare-1.5 {a5_errors: a kit value of zero, nan or a word is refused} -body {
    lmap v {0.0 nan abc} {
        list [catch {compare::a5_errors c_1 {{A 1e-9}} [list [list A $v VPWR 1]] 1nW} m] [lindex $::errorCode 0]
    }
} -result {{1 SKLEAKMAP} {1 SKLEAKMAP} {1 SKLEAKMAP}}

test compare-1.6 {a5_errors: a kit with no when groups is refused} -body {
    compare::a5_errors c_1 {{A 1e-9}} {{{} 1.0 {} 1}} 1nW
} -returnCodes error -errorCode SKLEAKMAP -result {A5: the kit has no when groups for c_1}

test compare-1.7 {a5_errors: a garbled kit unit is refused} -body {
    compare::a5_errors c_1 {{A 1e-9}} {{A 1.0 VPWR 1}} 1nA
} -returnCodes error -errorCode SKLEAKMAP -match glob -result {leakage_power_unit '1nA'*}

test compare-2.1 {median_abs_err: unequal values in both orders} -body {
    list [compare::median_abs_err [::t_compare::rows {10.0 -30.0 20.0}]] \
         [compare::median_abs_err [::t_compare::rows {20.0 -30.0 10.0}]]
} -result {20.0 20.0}

test compare-2.2 {median_abs_err: an even count, both orders} -body {
    list [compare::median_abs_err [::t_compare::rows {-10.0 30.0}]] \
         [compare::median_abs_err [::t_compare::rows {30.0 -10.0}]]
} -result {20.0 20.0}

test compare-2.3 {median_abs_err: no rows is refused} -body {
    compare::median_abs_err {}
} -returnCodes error -errorCode SKLEAKMAP -result {median of an empty list}

# c_at has a median of exactly 25.0%, c_past 25.1%; the limit is 25%.
test compare-3.1 {a5_judge: a median at the limit passes, one just past misses; cells in both orders} -body {
    set at [::t_compare::rows {-25.0 25.0 30.0}]
    set past [::t_compare::rows {25.1 -25.1 1.0}]
    set j1 [compare::a5_judge [dict create c_at $at c_past $past] 25]
    set j2 [compare::a5_judge [dict create c_past $past c_at $at] 25]
    list [dict get $j1 pass] [dict get $j1 miss] [dict get $j2 pass] [dict get $j2 miss] \
        [dict get $j1 per_cell c_at] [dict get $j1 per_cell c_past]
} -result {c_at c_past c_at c_past 25.0 25.1}

test compare-3.2 {a5_judge: the overall median is over the states of the passing cells only} -body {
    set at [::t_compare::rows {-25.0 25.0 30.0}]
    set past [::t_compare::rows {25.1 -25.1 1.0}]
    set j [compare::a5_judge [dict create c_at $at c_past $past] 25]
    list [dict get $j overall] [dict get $j overall_all]
} -result {25.0 25.05}

test compare-3.3 {a5_judge: when no cell passes the overall median is empty} -body {
    set j [compare::a5_judge [dict create c_past [::t_compare::rows {25.1}]] 25]
    list [dict get $j pass] [dict get $j miss] [dict get $j overall]
} -result {{} c_past {}}

test compare-4.1 {a5_svg: a histogram with the cell's name and the median} -body {
    set svg [compare::a5_svg c_1 [::t_compare::rows {-25.0 5.0 12.0}] 25 run-1]
    list [string match "<svg *" $svg] [string match "*c_1: error of each state*" $svg] [string match "*median |error| 12.0%*" $svg]
} -result {1 1 1}

# --- OpenSTA case check ----------------------------------------------------------

test compare-6.1 {opensta_parse: each case's instance row after its marker; cases out of order are fine} -body {
    set out "skleakmap case 1\n       Internal\n 0.0 0.0 2.5e-12 2.5e-12 u0\nskleakmap case 0\n 0.0 0.0 1.0e-12 1.0e-12 u3\n"
    compare::opensta_parse $out 2 sta.log
} -result {1e-12 2.5e-12}

test compare-6.2 {opensta_parse: a missing case, a case printed twice, a garbled number and an OpenSTA error line each fail} -body {
    set out {}
    foreach {text n} [list \
        "skleakmap case 0\n 0 0 1e-12 1e-12 u0\n" 2 \
        "skleakmap case 0\n 0 0 1e-12 1e-12 u0\nskleakmap case 0\n 0 0 1e-12 1e-12 u0\n" 1 \
        "skleakmap case 0\n 0 0 1e-1x2 1e-12 u0\n" 1 \
        "Error: cases.tcl line 3, pin u0/A not found.\nskleakmap case 0\n 0 0 1e-12 1e-12 u0\n" 1] {
        catch {compare::opensta_parse $text $n sta.log} m
        lappend out $m
    }
    join $out \n
} -result {sta.log: OpenSTA printed no leakage for case 1
sta.log:3: case 0 printed twice
sta.log:2: leakage: '1e-1x2' is not a number
sta.log:1: OpenSTA: Error: cases.tcl line 3, pin u0/A not found.}

test compare-6.3 {opensta_leakage: OpenSTA reads a written file and gives each state's value in W, by hand 3.24 nW and 6.48 nW} -setup {
    set d [makeDirectory compare_sta]
} -body {
    set h [liberty::header_info [liberty::read_header [skl::case handres_1.lib]]]
    set c [dict create name handres_1 area 3.7536 comment {} \
        pg_pins {VPWR {pg_type primary_power voltage_name VPWR} VGND {pg_type primary_ground voltage_name VGND}} \
        pins {A {direction input} Y {direction output function A}} \
        states [list [dict create when !A p_w 3.24e-9 related_pg_pin VPWR] [dict create when A p_w 6.48e-9 related_pg_pin VPWR]]]
    set path [liberty::write [file join $d sta.lib] [dict create name sta_test header $h comment {} cells [list $c]]]
    set r [compare::opensta_leakage $path {{handres_1 A} {handres_1 !A}} [file join $d run] compare.test]
    lmap w $r {format %.4g $w}
} -cleanup {
    removeDirectory compare_sta
} -result {6.48e-09 3.24e-09}

test compare-6.4 {opensta_leakage: no sta on PATH fails, naming it} -body {
    set keep $::env(PATH)
    set ::env(PATH) [file join [::tcltest::temporaryDirectory] no_such_folder]
    array unset ::auto_execs
    set rc [catch {compare::opensta_leakage x.lib {} [file join [::tcltest::temporaryDirectory] no_such_folder] compare.test} m]
    set ::env(PATH) $keep
    array unset ::auto_execs
    list $rc $m
} -result {1 {opensta: sta (OpenSTA) is not on PATH}}

cleanupTests
