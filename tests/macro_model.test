source [file join [file dirname [info script]] common.tcl]

namespace eval ::t_mmodel {
    proc run {pins clocks pattern corner_w direct_w} {
        dict create label "[join [lmap {k v} $pins {string cat $k = $v}] { }], $clocks, $pattern, gmin 1e-14" \
            mode [dict create pins $pins clocks {clk0 0 clk1 0} pattern $pattern] corner_w $corner_w direct_w $direct_w
    }
    proc a1 {pins ok error_pct} {
        dict create mode [dict create pins $pins] vdd_v 1.75 temp_c 40 ok $ok error_pct $error_pct
    }
    variable standby {csb0 1 csb1 1 web0 1}
    variable read {csb0 0 csb1 1 web0 1}
    variable write {csb0 0 csb1 1 web0 0}

    # A build folder with a checks file, in a temp folder of its own.
    proc checks_dir {name checks} {
        set dir [file join [::tcltest::temporaryDirectory] $name]
        file delete -force $dir
        file mkdir [file join $dir build macro tt_025C_1v80]
        util::write_file [file join $dir build macro tt_025C_1v80 checks.tcl] "[list dict create {*}$checks]\n"
        return $dir
    }
    proc checks {combinations array written} {
        list run r1 cell sram corner tt_025C_1v80 liberty sram.lib written $written vdd_v 1.8 a1_rel 0.05 a1_abs_a 10e-12 \
            direct {} combinations $combinations a1 {} array $array
    }
    variable pass_array {{pattern alternating state s2 stored 1 vdd_v 1.75 temp_c 40 model_w 1e-9 direct_w 1e-9 error_pct 0.0 ok 1}}
    proc a1_verdict {dir pending} {
        set here [pwd]
        cd $dir
        set code [catch {
            set out [::skl::capture {run::compare_macro_a1 [dict create kit sky130A corner tt_025C_1v80] [dict create pending $pending]}]
        } msg]
        cd $here
        if {$code} { return -code error $msg }
        return [lindex [split [string trim $out] \n] end]
    }
}

# --- combinations of the mode pins -----------------------------------------------

test macro_model-1.1 {combinations: the mean of a combination's runs, its least and greatest run, in both orders} -body {
    set a [::t_mmodel::run $::t_mmodel::standby c0 zero 6.50e-7 6.52e-7]
    set b [::t_mmodel::run $::t_mmodel::standby c0 alternating 6.36e-7 6.35e-7]
    set model [dict create runs [list $a $b] a1 {}]
    set forward [lindex [run::macro_combinations $model] 0]
    set reverse [lindex [run::macro_combinations [dict create runs [list $b $a] a1 {}]] 0]
    list [format %.4g [dict get $forward model_w]] [lindex [dict get $forward least] 1] [lindex [dict get $forward greatest] 1] \
        [lindex [dict get $reverse least] 1] [lindex [dict get $reverse greatest] 1] [dict get $forward a1]
} -result {6.43e-07 6.36e-7 6.50e-7 6.36e-7 6.50e-7 {not run}}

test macro_model-1.2 {combinations: a mode that misses A1 at one point is left out; the others are written} -body {
    set runs [list [::t_mmodel::run $::t_mmodel::standby c0 alternating 6.36e-7 6.35e-7] \
                  [::t_mmodel::run $::t_mmodel::read c0 alternating 6.79e-7 6.80e-7] \
                  [::t_mmodel::run $::t_mmodel::write c0 alternating 6.98e-7 6.97e-7]]
    set a1 [list [::t_mmodel::a1 $::t_mmodel::standby 1 -1.0] [::t_mmodel::a1 $::t_mmodel::read 1 -4.9] \
                [::t_mmodel::a1 $::t_mmodel::read 0 -5.1] [::t_mmodel::a1 $::t_mmodel::write 1 2.0]]
    lassign [run::macro_written [run::macro_combinations [dict create runs $runs a1 $a1]]] written left
    list [lmap c $written {list [dict get $c pins] [dict get $c a1]}] [lmap c $left {list [dict get $c pins] [dict get $c a1] [format %.1f [dict get $c worst error_pct]]}]
} -result {{{{csb0 1 csb1 1 web0 1} pass} {{csb0 0 csb1 1 web0 0} pass}} {{{csb0 0 csb1 1 web0 1} miss -5.1}}}

# --- compare macro-a1 -----------------------------------------------------------

test macro_model-2.1 {compare macro-a1: a miss listed in pending passes; the same miss unlisted fails} -body {
    set combos [list [dict create pins $::t_mmodel::read a1 miss] [dict create pins $::t_mmodel::standby a1 pass]]
    set dir [::t_mmodel::checks_dir listed [::t_mmodel::checks $combos $::t_mmodel::pass_array 1]]
    set listed [file join $dir pending]
    util::write_file $listed "brief:macro-a1:csb0=0,csb1=1,web0=1  A1 -5.1% at 1.75 V, 40 C\n"
    set empty [file join $dir empty]
    util::write_file $empty "# nothing\n"
    list [::t_mmodel::a1_verdict $dir $listed] [::t_mmodel::a1_verdict $dir $empty]
} -result {{MACRO-A1 PASS} {MACRO-A1 FAIL}}

test macro_model-2.2 {compare macro-a1: a listed mode that meets A1 fails (its row must go)} -body {
    set combos [list [dict create pins $::t_mmodel::standby a1 pass]]
    set dir [::t_mmodel::checks_dir stale [::t_mmodel::checks $combos $::t_mmodel::pass_array 1]]
    set listed [file join $dir pending]
    util::write_file $listed "brief:macro-a1:csb0=1,csb1=1,web0=1  stale\n"
    ::t_mmodel::a1_verdict $dir $listed
} -result {MACRO-A1 FAIL}

test macro_model-2.3 {compare macro-a1: an array item point that misses fails, though every mode is written} -body {
    set combos [list [dict create pins $::t_mmodel::standby a1 pass]]
    set array [list [dict create pattern alternating state s2 stored 1 vdd_v 1.75 temp_c 40 model_w 0.6e-9 direct_w 1e-9 error_pct -40.0 ok 0]]
    set dir [::t_mmodel::checks_dir array [::t_mmodel::checks $combos $array 1]]
    util::write_file [file join $dir pending] "# nothing\n"
    ::t_mmodel::a1_verdict $dir [file join $dir pending]
} -result {MACRO-A1 FAIL}

test macro_model-2.4 {compare macro-a1: every mode left out fails, even with each listed} -body {
    set combos [list [dict create pins $::t_mmodel::standby a1 miss]]
    set dir [::t_mmodel::checks_dir none [::t_mmodel::checks $combos $::t_mmodel::pass_array 0]]
    util::write_file [file join $dir pending] "brief:macro-a1:csb0=1,csb1=1,web0=1  A1 miss\n"
    ::t_mmodel::a1_verdict $dir [file join $dir pending]
} -result {MACRO-A1 FAIL}

test macro_model-2.5 {compare macro-a1: a checks file without its A1 rows fails naming the key} -body {
    set dir [::t_mmodel::checks_dir garbled {run r1 cell sram}]
    ::t_mmodel::a1_verdict $dir [file join $dir pending]
} -returnCodes error -result {build/macro/tt_025C_1v80/checks.tcl: no corner; rerun bin/skleakmap macro model}

test macro_model-2.6 {compare macro-liberty: a run that wrote no Liberty (every mode left out) fails} -body {
    set combos [list [dict create pins $::t_mmodel::standby a1 miss]]
    set dir [::t_mmodel::checks_dir nolib [::t_mmodel::checks $combos $::t_mmodel::pass_array 0]]
    set here [pwd]
    cd $dir
    set code [catch {run::compare_macro_liberty [dict create kit sky130A corner tt_025C_1v80] {}} msg]
    cd $here
    list $code [string match {*sram.lib*} $msg]
} -result {1 1}

cleanupTests
