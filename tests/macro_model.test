source [file join [file dirname [info script]] common.tcl]

namespace eval ::t_mmodel {
    proc run {pins clocks pattern corner_w direct_w} {
        dict create label "[join [lmap {k v} $pins {string cat $k = $v}] { }], $clocks, $pattern" \
            mode [dict create pins $pins clocks {clk0 0 clk1 0} pattern $pattern] corner_w $corner_w direct_w $direct_w
    }
    proc a1 {pins ok error_pct} {
        dict create mode [dict create pins $pins clocks {clk0 0 clk1 0} pattern alternating] vdd_v 1.85 temp_c 42 ok $ok error_pct $error_pct \
            model_w [expr {1e-6 * (1 + $error_pct / 100.0)}] direct_w 1e-6
    }
    proc worst {pins error_pct} {
        dict merge [a1 $pins [expr {abs($error_pct) <= 5.0}] $error_pct] {vdd_v 1.93 temp_c -30}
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

    # A scan whose one item is at its worst point.
    proc scan {model_w leaf_w {vdd 1.65}} {
        dict create axis celsius vdds {1.6 1.7} temps {-40 0} points 1 items 1 \
            worst [list [dict create item s1 point p vdd_v $vdd temp_c -30 kind mixed model_w $model_w leaf_w $leaf_w]]
    }
    variable pass_scan [scan 1.02e-9 1e-9]

    # Checks with each combination's A1 at a held-out point and its worst
    # scan point as its status says.
    proc checks {combinations array written {scan ""}} {
        variable pass_scan
        if {$scan eq ""} { set scan $pass_scan }
        set a1 {}
        set worst {}
        foreach c $combinations {
            set ok [expr {[dict get $c a1] ne "miss"}]
            lappend a1 [a1 [dict get $c pins] $ok [expr {$ok ? 1.0 : -5.1}]]
            lappend worst [worst [dict get $c pins] 2.0]
        }
        list run r1 cell sram corner tt_025C_1v80 liberty sram.lib written $written vdd_v 1.8 a1_rel 0.05 a1_abs_a 10e-12 \
            direct {} combinations $combinations a1 $a1 worst $worst array $array scan $scan
    }
    variable pass_array {{pattern alternating state s2 stored 1 vdd_v 1.85 temp_c 42 cells 256 array_cells 8192 model_w 1e-9 direct_w 1e-9 error_pct 0.0 ok 1}}
    proc a1_output {dir pending} {
        set here [pwd]
        cd $dir
        set code [catch {
            set out [::skl::capture {run::compare_macro_a1 [dict create kit sky130A corner tt_025C_1v80] [dict create pending $pending]}]
        } msg]
        cd $here
        if {$code} { return -code error $msg }
        return [string trim $out]
    }
    proc a1_verdict {dir pending} {
        return [lindex [split [a1_output $dir $pending] \n] end]
    }
    proc empty_pending {dir} {
        util::write_file [file join $dir pending] "# nothing\n"
        return [file join $dir pending]
    }
}

# --- combinations of the mode pins -----------------------------------------------

test macro_model-1.1 {combinations: the mean of a combination's runs, its least and greatest run, in both orders} -body {
    set a [::t_mmodel::run $::t_mmodel::standby c0 zero 6.50e-7 6.52e-7]
    set b [::t_mmodel::run $::t_mmodel::standby c0 alternating 6.36e-7 6.35e-7]
    set model [dict create runs [list $a $b] a1 {} worst {}]
    set forward [lindex [run::macro_combinations $model] 0]
    set reverse [lindex [run::macro_combinations [dict create runs [list $b $a] a1 {} worst {}]] 0]
    list [format %.4g [dict get $forward model_w]] [lindex [dict get $forward least] 1] [lindex [dict get $forward greatest] 1] \
        [lindex [dict get $reverse least] 1] [lindex [dict get $reverse greatest] 1] [dict get $forward a1]
} -result {6.43e-07 6.36e-7 6.50e-7 6.36e-7 6.50e-7 {not run}}

test macro_model-1.2 {combinations: a mode that misses A1 at one held-out point is left out; the others are written} -body {
    set runs [list [::t_mmodel::run $::t_mmodel::standby c0 alternating 6.36e-7 6.35e-7] \
                  [::t_mmodel::run $::t_mmodel::read c0 alternating 6.79e-7 6.80e-7] \
                  [::t_mmodel::run $::t_mmodel::write c0 alternating 6.98e-7 6.97e-7]]
    set a1 [list [::t_mmodel::a1 $::t_mmodel::standby 1 -1.0] [::t_mmodel::a1 $::t_mmodel::read 1 -4.9] \
                [::t_mmodel::a1 $::t_mmodel::read 0 -5.1] [::t_mmodel::a1 $::t_mmodel::write 1 2.0]]
    set worst [lmap pins [list $::t_mmodel::standby $::t_mmodel::read $::t_mmodel::write] {::t_mmodel::worst $pins 1.0}]
    lassign [run::macro_written [run::macro_combinations [dict create runs $runs a1 $a1 worst $worst]]] written left
    list [lmap c $written {list [dict get $c pins] [dict get $c a1]}] [lmap c $left {list [dict get $c pins] [dict get $c a1] [format %.1f [dict get $c worst error_pct]]}]
} -result {{{{csb0 1 csb1 1 web0 1} pass} {{csb0 0 csb1 1 web0 0} pass}} {{{csb0 0 csb1 1 web0 1} miss -5.1}}}

test macro_model-1.3 {combinations: a mode that meets A1 at its held-out point but misses at its worst scan point is left out} -body {
    set runs [list [::t_mmodel::run $::t_mmodel::standby c0 alternating 6.36e-7 6.35e-7] \
                  [::t_mmodel::run $::t_mmodel::read c0 alternating 6.79e-7 6.80e-7]]
    set a1 [list [::t_mmodel::a1 $::t_mmodel::standby 1 -1.0] [::t_mmodel::a1 $::t_mmodel::read 1 1.0]]
    set worst [list [::t_mmodel::worst $::t_mmodel::standby 4.9] [::t_mmodel::worst $::t_mmodel::read 5.1]]
    lassign [run::macro_written [run::macro_combinations [dict create runs $runs a1 $a1 worst $worst]]] written left
    list [lmap c $written {dict get $c pins}] [lmap c $left {dict get $c pins}]
} -result {{{csb0 1 csb1 1 web0 1}} {{csb0 0 csb1 1 web0 1}}}

test macro_model-1.4 {combinations: a held-out point without a worst scan point is "not run"} -body {
    set runs [list [::t_mmodel::run $::t_mmodel::standby c0 alternating 6.36e-7 6.35e-7]]
    dict get [lindex [run::macro_combinations [dict create runs $runs a1 [list [::t_mmodel::a1 $::t_mmodel::standby 1 -1.0]] worst {}]] 0] a1
} -result {not run}

test macro_model-1.9 {scan_items: a combination's total is the mean of its runs' counts; each state of a written run is an item at its greatest count, in both orders} -body {
    set a [dict merge [::t_mmodel::run $::t_mmodel::standby c0 zero 1 1] {counts {s1 2 s2 4}}]
    set b [dict merge [::t_mmodel::run $::t_mmodel::standby c0 alternating 1 1] {counts {s1 5 s3 6}}]
    set c [dict merge [::t_mmodel::run $::t_mmodel::read c0 alternating 1 1] {counts {s1 3}}]
    set only {clocks {clk0 0 clk1 0} pattern alternating}
    list [insitu::scan_items [insitu::combinations [list $a $b $c] {}]] [insitu::scan_items [insitu::combinations [list $c $b $a] {}]] \
        [dict keys [insitu::scan_items [insitu::combinations [list $a $b $c] $only]]]
} -result {{{csb0=1 csb1=1 web0=1} {s1 3.5 s2 2.0 s3 3.0} {csb0=0 csb1=1 web0=1} {s1 3.0} s1 {s1 5} s2 {s2 4} s3 {s3 6}} {{csb0=0 csb1=1 web0=1} {s1 3.0} {csb0=1 csb1=1 web0=1} {s1 3.5 s3 3.0 s2 2.0} s1 {s1 5} s2 {s2 4} s3 {s3 6}} {{csb0=1 csb1=1 web0=1} {csb0=0 csb1=1 web0=1} s1 s3}}

# --- the sample of held-out points -------------------------------------------------

test macro_model-1.5 {a1_sample: combination k takes held-out point k modulo 3 by the configured list; --full takes all three} -body {
    set modes [lmap k {0 1 2 3 4 5 6 7} {dict create pins [dict create k $k]}]
    set mcfg [dict create held_out {{1.65 -20} {1.85 42} {1.93 112}} a1_ci_held_out {0 1 2 0 1 2 0 1}]
    list [lmap item [insitu::a1_sample $modes $mcfg 0] {lindex $item 1 0}] [llength [insitu::a1_sample $modes $mcfg 1]]
} -result {{1.65 1.85 1.93 1.65 1.85 1.93 1.65 1.85} 24}

test macro_model-1.6 {a1_sample: the same points on two calls; a list of the wrong length or a bad index fails by name} -body {
    set modes [lmap k {0 1 2} {dict create pins [dict create k $k]}]
    set mcfg [dict create held_out {{1.65 -20} {1.85 42} {1.93 112}} a1_ci_held_out {2 0 1}]
    list [expr {[insitu::a1_sample $modes $mcfg 0] eq [insitu::a1_sample $modes $mcfg 0]}] \
        [catch {insitu::a1_sample $modes [dict set mcfg a1_ci_held_out {0 1}] 0} a] $a \
        [catch {insitu::a1_sample $modes [dict set mcfg a1_ci_held_out {0 1 3}] 0} b] $b
} -result {1 1 {config/macro.tcl: a1_ci_held_out gives 2 held-out points for 3 combinations of the mode pins} 1 {config/macro.tcl: a1_ci_held_out entry '3' is no index of the 3 held-out points}}

# --- the array item at the array's scale -------------------------------------------

test macro_model-1.7 {array_row: a 6% error that the floor hides at the tile's scale misses at the array's, where 5% governs} -body {
    set tile [model::a1 3.18e-11 3.0e-11 1.65 0.05 10e-12]
    set array [insitu::array_row 3.18e-11 3.0e-11 256 8192 1.65 0.05 10e-12]
    list [dict get $tile ok] [dict get $tile limb] [dict get $array ok] [dict get $array limb] [format %.4g [dict get $array direct_w]]
} -result {1 abs 0 rel 9.6e-10}

test macro_model-1.8 {array_row: 4.9% passes at the array's scale; a tile of no cells fails} -body {
    list [dict get [insitu::array_row 3.147e-11 3.0e-11 256 8192 1.65 0.05 10e-12] ok] [catch {insitu::array_row 1 1 0 8192 1.65 0.05 10e-12} msg] $msg
} -result {1 1 {array item: 8192 cells in the array, 0 in the tile}}

# --- compare macro-a1 -----------------------------------------------------------

test macro_model-2.1 {compare macro-a1: a miss listed in pending passes; the same miss unlisted fails} -body {
    set combos [list [dict create pins $::t_mmodel::read a1 miss] [dict create pins $::t_mmodel::standby a1 pass]]
    set dir [::t_mmodel::checks_dir listed [::t_mmodel::checks $combos $::t_mmodel::pass_array 1]]
    set listed [file join $dir pending]
    util::write_file $listed "brief:macro-a1:csb0=0,csb1=1,web0=1  A1 -5.1% at 1.85 V, 42 C\n"
    list [::t_mmodel::a1_verdict $dir $listed] [::t_mmodel::a1_verdict $dir [::t_mmodel::empty_pending $dir]]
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
    set array [list [dict create pattern alternating state s2 stored 1 vdd_v 1.85 temp_c 42 cells 256 array_cells 8192 model_w 0.6e-9 direct_w 1e-9 error_pct -40.0 ok 1]]
    set dir [::t_mmodel::checks_dir array [::t_mmodel::checks $combos $array 1]]
    set out [::t_mmodel::a1_output $dir [::t_mmodel::empty_pending $dir]]
    list [lsearch -inline -all -regexp [split $out \n] {PASS|FAIL$}]
} -result {{{  SCAN PASS} {  A1 PASS} {  ARRAY FAIL} {MACRO-A1 FAIL}}}

test macro_model-2.4 {compare macro-a1: every mode left out fails, even with each listed} -body {
    set combos [list [dict create pins $::t_mmodel::standby a1 miss]]
    set dir [::t_mmodel::checks_dir none [::t_mmodel::checks $combos $::t_mmodel::pass_array 0]]
    util::write_file [file join $dir pending] "brief:macro-a1:csb0=1,csb1=1,web0=1  A1 miss\n"
    ::t_mmodel::a1_verdict $dir [file join $dir pending]
} -result {MACRO-A1 FAIL}

test macro_model-2.5 {compare macro-a1: a checks file holding only run and cell is refused, naming the first key it lacks (corner)} -body {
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

test macro_model-2.7 {compare macro-a1: a scan item just past 5% of its leaf decks fails by name, just inside passes, above and below} -body {
    set combos [list [dict create pins $::t_mmodel::standby a1 pass]]
    set out {}
    foreach model {1.0501e-9 1.0499e-9 0.9499e-9 0.9501e-9} {
        set dir [::t_mmodel::checks_dir scan [::t_mmodel::checks $combos $::t_mmodel::pass_array 1 [::t_mmodel::scan $model 1e-9]]]
        set lines [split [::t_mmodel::a1_output $dir [::t_mmodel::empty_pending $dir]] \n]
        lappend out [string trim [lsearch -inline $lines *SCAN*]]
    }
    set dir [::t_mmodel::checks_dir scan [::t_mmodel::checks $combos $::t_mmodel::pass_array 1 [::t_mmodel::scan 1.0501e-9 1e-9]]]
    lappend out [string trim [lsearch -inline [split [::t_mmodel::a1_output $dir [::t_mmodel::empty_pending $dir]] \n] *MISS*]]
} -result {{SCAN FAIL} {SCAN PASS} {SCAN FAIL} {SCAN PASS} {MISS scan: s1 at 1.65 V, -30 C: model 1.0501e-09 W, leaf decks 1e-09 W, bound 5e-11 W}}

test macro_model-2.8 {compare macro-a1: where the floor of 10 pA x VDD governs a scan item, just past it fails and just inside passes} -body {
    set combos [list [dict create pins $::t_mmodel::standby a1 pass]]
    set out {}
    foreach model {36.51e-12 36.49e-12} {
        set dir [::t_mmodel::checks_dir floor [::t_mmodel::checks $combos $::t_mmodel::pass_array 1 [::t_mmodel::scan $model 20e-12 1.65]]]
        lappend out [string trim [lsearch -inline [split [::t_mmodel::a1_output $dir [::t_mmodel::empty_pending $dir]] \n] *SCAN*]]
    }
    set out
} -result {{SCAN FAIL} {SCAN PASS}}

test macro_model-2.9 {compare macro-a1: a scan that judged fewer items than it holds fails} -body {
    set combos [list [dict create pins $::t_mmodel::standby a1 pass]]
    set scan [dict replace $::t_mmodel::pass_scan items 2]
    set dir [::t_mmodel::checks_dir count [::t_mmodel::checks $combos $::t_mmodel::pass_array 1 $scan]]
    ::t_mmodel::a1_verdict $dir [::t_mmodel::empty_pending $dir]
} -result {MACRO-A1 FAIL}

test macro_model-2.10 {compare macro-a1: a written combination without a worst scan point run fails, naming it} -body {
    set combos [list [dict create pins $::t_mmodel::standby a1 pass]]
    set checks [dict replace [::t_mmodel::checks $combos $::t_mmodel::pass_array 1] worst {}]
    set dir [::t_mmodel::checks_dir noworst $checks]
    set out [::t_mmodel::a1_output $dir [::t_mmodel::empty_pending $dir]]
    list [lindex [split $out \n] end] [string trim [lsearch -inline [split $out \n] *each\ combination*]]
} -result {{MACRO-A1 FAIL} {csb0=1 csb1=1 web0=1: A1 ran at 1 held-out and 0 worst scan points; each combination needs one of each}}

test macro_model-2.11 {compare macro-a1: a combination recorded as passing whose rows miss fails} -body {
    set combos [list [dict create pins $::t_mmodel::standby a1 pass]]
    set checks [dict replace [::t_mmodel::checks $combos $::t_mmodel::pass_array 1] worst [list [::t_mmodel::worst $::t_mmodel::standby 6.0]]]
    set dir [::t_mmodel::checks_dir recorded $checks]
    ::t_mmodel::a1_verdict $dir [::t_mmodel::empty_pending $dir]
} -result {MACRO-A1 FAIL}

test macro_model-2.12 {compare macro-a1: a garbled figure in a row fails by name} -body {
    set combos [list [dict create pins $::t_mmodel::standby a1 pass]]
    set checks [::t_mmodel::checks $combos $::t_mmodel::pass_array 1]
    dict set checks a1 [list [dict replace [lindex [dict get $checks a1] 0] direct_w 1e-6x]]
    set dir [::t_mmodel::checks_dir garbled_row $checks]
    ::t_mmodel::a1_verdict $dir [::t_mmodel::empty_pending $dir]
} -returnCodes error -match glob -result {*'1e-6x' is no number}

# --- the leaf decks' gmin ---------------------------------------------------------

namespace eval ::t_mmodel {
    variable leaf_cfg {leaf_gmin_steps {1e-12 1e-13 1e-14 1e-15 1e-16 1e-17 1e-18 1e-19} leaf_gmin 1e-17 gmin_settle_pct 0.5
        grid_vdd_v {1.6 1.8} grid_temp_c {-40 25} blocks {}}

    # insitu::leaf_gmin with its deck runs replaced: each step's total is
    # the step itself, and the shift between two steps is shifts' entry for
    # the larger. Returns the steps run and the result.
    proc leaf_gmin {mcfg shifts full} {
        set saved {}
        foreach name {run_states leaf_leakage totals worst_shift} {
            rename ::insitu::$name ::t_mmodel::saved_$name
        }
        proc ::insitu::run_states {args} { return [dict create {inv s} {ports {} internal {} count 1}] }
        proc ::insitu::leaf_leakage {ctx states points g dir} { lappend ::t_mmodel::ran $g; return $g }
        proc ::insitu::totals {counts leakage points} { return $leakage }
        proc ::insitu::worst_shift [list a b] "return \[list \[dict get [list $shifts] \$a\] standby p1\]"
        set ::t_mmodel::ran {}
        set code [catch {insitu::leaf_gmin {} $mcfg {} 1e-14 [::tcltest::temporaryDirectory] $full} result]
        foreach name {run_states leaf_leakage totals worst_shift} {
            rename ::insitu::$name {}
            rename ::t_mmodel::saved_$name ::insitu::$name
        }
        return [list $code $::t_mmodel::ran [expr {$code ? $result : [dict get $result gmin]}]]
    }
}

test macro_model-3.1 {leaf gmin steps: CI runs the configured leaf gmin and the next tenfold step; --full every step not above the corner's gmin} -body {
    list [insitu::leaf_gmin_steps $::t_mmodel::leaf_cfg 1e-14 0] [insitu::leaf_gmin_steps $::t_mmodel::leaf_cfg 1e-14 1]
} -result {{1e-17 1e-18} {1e-14 1e-15 1e-16 1e-17 1e-18 1e-19}}

test macro_model-3.2 {leaf gmin steps: a configured leaf gmin that is no step, or the last step with no step after it, fails by name} -body {
    list [catch {insitu::leaf_gmin_steps [dict replace $::t_mmodel::leaf_cfg leaf_gmin 3e-17] 1e-14 0} a] $a \
        [catch {insitu::leaf_gmin_steps [dict replace $::t_mmodel::leaf_cfg leaf_gmin 1e-19] 1e-14 0} b] $b
} -result {1 {config/macro.tcl: leaf_gmin 3e-17 is no step of leaf_gmin_steps not above the corner's gmin (1e-14, 1e-15, 1e-16, 1e-17, 1e-18, 1e-19)} 1 {leaf gmin check at 1e-19: a sample of 2 from 1 items}}

test macro_model-3.3 {leaf gmin in CI: a tenfold step just under the limit keeps the configured gmin; just past it fails naming the step and --full} -body {
    set under [::t_mmodel::leaf_gmin $::t_mmodel::leaf_cfg {1e-17 0.499} 0]
    set past [::t_mmodel::leaf_gmin $::t_mmodel::leaf_cfg {1e-17 0.501} 0]
    list $under [lindex $past 0] [lindex $past 1] [string match {*configured leaf gmin 1e-17 is not settled: a tenfold step moves the standby total by 0.501% at p1*--full*} [lindex $past 2]]
} -result {{0 {1e-17 1e-18} 1e-17} 1 {1e-17 1e-18} 1}

test macro_model-3.4 {leaf gmin with --full: the largest settled step, whichever side the unsettled steps lie} -body {
    set big {1e-14 60.0 1e-15 7.0 1e-16 0.7 1e-17 0.07 1e-18 0.006}
    list [lindex [::t_mmodel::leaf_gmin $::t_mmodel::leaf_cfg $big 1] 2] \
        [lindex [::t_mmodel::leaf_gmin $::t_mmodel::leaf_cfg {1e-14 0.1 1e-15 7.0 1e-16 0.7 1e-17 0.07 1e-18 0.006} 1] 2] \
        [lindex [::t_mmodel::leaf_gmin $::t_mmodel::leaf_cfg {1e-14 9 1e-15 9 1e-16 9 1e-17 9 1e-18 9} 1] 0]
} -result {1e-17 1e-14 1}

cleanupTests
