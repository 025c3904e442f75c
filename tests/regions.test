source [file join [file dirname [info script]] common.tcl]

namespace eval ::t_reg {
    # Two regions of unequal leakage: a, 12 x 10 sites of 1 x 1 um, two
    # kinds; b, 8 x 6 sites of 1.5 x 1 um, 2 um to the right of a, one kind
    # of 2.5 times a's mean leakage.
    variable ka {inv {alpha 0.6 fitted {2.0e-11 -0.25 0.010}} nand {alpha 0.4 fitted {8.0e-12 -0.35 0.015}}}
    variable kb {dff {alpha 1.0 fitted {5.0e-11 -0.18 0.006}}}
    variable a [dict create box {0 0 12 10} n 120 kinds $ka]
    variable b [dict create box {14 3 26 9} n 48 kinds $kb]

    proc config {regions {dmax 10.0} {share 0.5}} {
        return [dict create outline {0 0 30 12} regions $regions sigma_L 1.5 d2d_share $share Dmax_um $dmax]
    }

    # The leaves of a and b at their sites, and their kinds as
    # estimator::leaves_variance takes them.
    proc leaves {} {
        set out {}
        for {set i 0} {$i < 10} {incr i} {
            for {set j 0} {$j < 12} {incr j} { lappend out [list [expr {$j + 0.5}] [expr {$i + 0.5}] A] }
        }
        for {set i 0} {$i < 6} {incr i} {
            for {set j 0} {$j < 8} {incr j} { lappend out [list [expr {14 + 1.5 * ($j + 0.5)}] [expr {3 + $i + 0.5}] B] }
        }
        return $out
    }
    proc kinds {} {
        variable ka
        variable kb
        set out [dict create]
        foreach {name k} [list A $ka B $kb] {
            lassign [estimator::parse_kinds $k 0.0 1.5 test] terms rg
            dict set out $name [dict create terms $terms sigma2 [dict get [estimator::rg_moments $rg] sigma2]]
        }
        return $out
    }
}

# THE ESTIMATE BY REGIONS

test regions-1.1 {one region gives the double integral's variance and, with its diagonal, the O(n) sum's} -body {
    set kinds [estimator::check_kinds]
    set e [estimator::estimate [dict create sites {rows 40 cols 60 pitch_um {1.0 2.0}} kinds $kinds sigma_L 1.5 d2d_share 0.5 Dmax_um 30.0]]
    set r [estimator::regions_estimate [dict create outline {0 0 100 100} \
        regions [dict create a [dict create box {10 10 70 90} n 2400 kinds $kinds]] sigma_L 1.5 d2d_share 0.5 Dmax_um 30.0]]
    list [skl::near [expr {[dict get $r d2d] + [dict get $r wid]}] [dict get $e forms double var] 1e-9] \
        [skl::near [dict get $r var] [dict get $e forms on var] 1e-3] \
        [skl::near [dict get $r mean] [dict get $e mean] 1e-12]
} -result {1 1 1}

test regions-1.2 {two regions of unequal leakage give the same variance in either order, within 0.5% of the leaves at their sites} -body {
    set ab [estimator::regions_estimate [::t_reg::config [dict create a $::t_reg::a b $::t_reg::b]]]
    set ba [estimator::regions_estimate [::t_reg::config [dict create b $::t_reg::b a $::t_reg::a]]]
    set exact [estimator::leaves_variance [::t_reg::leaves] [::t_reg::kinds] 0.0 1.5 0.5 10.0]
    list [skl::near [dict get $ab var] [dict get $ba var] 1e-12] \
        [skl::near [lindex [dict get $ab pairs] 0 2] [lindex [dict get $ba pairs] 0 2] 1e-12] \
        [expr {[lindex [dict get $ab pairs] 0 2] > 0}] \
        [skl::near [dict get $ab var] $exact 5e-3]
} -result {1 1 1 1}

test regions-1.3 {all of the variance die to die: the closed-form moment of the summed leakage at one common dL} -body {
    # share 1: every site takes the same dL, so Var T = Var(sum n_r Xbar_r(dL)),
    # by estimator::fitted_cross_moment at rho 1 over every pair of kinds
    set r [estimator::regions_estimate [::t_reg::config [dict create a $::t_reg::a b $::t_reg::b] 10.0 1.0]]
    set forms {}
    foreach {n kinds} [list 120 $::t_reg::ka 48 $::t_reg::kb] {
        dict for {name k} $kinds { lappend forms [list [expr {$n * [dict get $k alpha]}] [dict get $k fitted]] }
    }
    set m2 0.0
    set m1 0.0
    foreach f $forms {
        lassign $f wf ff
        set m1 [expr {$m1 + $wf * [dict get [estimator::fitted_moments {*}$ff 0.0 1.5] mean]}]
        foreach g $forms {
            lassign $g wg fg
            set m2 [expr {$m2 + $wf * $wg * [estimator::fitted_cross_moment $ff $fg 0.0 1.5 1.0]}]
        }
    }
    list [skl::near [expr {[dict get $r d2d] + [dict get $r wid]}] [expr {$m2 - $m1 * $m1}] 1e-6] \
        [skl::near [dict get $r mean] $m1 1e-9]
} -result {1 1}

test regions-1.5 {a kind that leaks nothing: half the leaves of it give half the mean, a quarter of the covariance and the mixture's own diagonal (hand)} -body {
    set f {2.0e-11 -0.25 0.010}
    set full [estimator::regions_estimate [::t_reg::config [dict create a [dict create box {0 0 12 10} n 120 kinds [dict create inv [dict create alpha 1.0 fitted $f]]]]]]
    set half [estimator::regions_estimate [::t_reg::config [dict create a [dict create box {0 0 12 10} n 120 \
        kinds [dict create inv [dict create alpha 0.5 fitted $f] off {alpha 0.5 mu 0 sigma 0}]]]]]
    set mu_f [expr {[dict get $full mean] / 120.0}]
    set s2_f [expr {[dict get [estimator::fitted_moments {*}$f 0.0 1.5] sigma] ** 2}]
    set c1 [expr {$s2_f - [dict get $full diagonal] / 120.0}]
    set diag [expr {120 * (0.5 * ($s2_f + $mu_f * $mu_f) - 0.25 * $mu_f * $mu_f - 0.25 * $c1)}]
    list [skl::near [dict get $half mean] [expr {0.5 * [dict get $full mean]}] 1e-12] \
        [skl::near [dict get $half d2d] [expr {0.25 * [dict get $full d2d]}] 1e-12] \
        [skl::near [dict get $half wid] [expr {0.25 * [dict get $full wid]}] 1e-12] \
        [skl::near [dict get $half diagonal] $diag 1e-9]
} -result {1 1 1 1}

test regions-1.6 {a kind with neither form is refused unless it leaks nothing: mu 1e-12 or a garbled sigma fails, naming the kind} -body {
    set bad {}
    foreach k [list {alpha 0.5 mu 1e-12 sigma 0} {alpha 0.5 mu 0 sigma x} {alpha 0.5 mu 0}] {
        set kinds [dict create inv {alpha 0.5 fitted {2.0e-11 -0.25 0.010}} off $k]
        lappend bad [catch {estimator::regions_estimate [::t_reg::config [dict create a [dict create box {0 0 12 10} n 120 kinds $kinds]]]} m] \
            [string match {*kind off: give one of*or mu 0 and sigma 0 for a kind that leaks nothing} $m]
    }
    set bad
} -result {1 1 1 1 1 1}

test regions-1.4 {a field Monte Carlo at the leaves' own positions agrees with the leaf-by-leaf sum within three standard errors} -body {
    set kinds [::t_reg::kinds]
    set mc [montecarlo::leaves_field [::t_reg::leaves] $kinds 1.5 0.5 10.0 7 400]
    set exact [estimator::leaves_variance [::t_reg::leaves] $kinds 0.0 1.5 0.5 10.0]
    # the field carries no per-leaf part: take it off the exact sum
    set own [dict create]
    dict for {k d} $kinds {
        dict set own $k [expr {[dict get $d sigma2] - [estimator::c_pair [dict get $d terms] [dict get $d terms] 0.0 1.5 1.0]}]
    }
    set diag 0.0
    foreach leaf [::t_reg::leaves] {
        set diag [expr {$diag + [dict get $own [lindex $leaf 2]]}]
    }
    set field [expr {$exact - $diag}]
    list [expr {abs([dict get $mc var] - $field) <= 3.0 * [dict get $mc se_var]}] [dict get $mc samples]
} -result {1 400}

# THE 2% LIMIT

test regions-2.1 {regions judge: just inside and just past the limit, above and below} -body {
    list [lindex [estimator::regions_judge 1.0199 1.0] 0] [lindex [estimator::regions_judge 1.0201 1.0] 0] \
        [lindex [estimator::regions_judge 0.9801 1.0] 0] [lindex [estimator::regions_judge 0.9799 1.0] 0] \
        [lindex [estimator::regions_judge 1.0 1.0201] 0]
} -result {1 0 1 0 1}

test regions-2.2 {regions judge: a variance that is not a positive number fails} -body {
    estimator::regions_judge 1.0 0.0
} -returnCodes error -errorCode SKLEAKMAP -result {regions judge: leaves variance '0.0' is not positive}

# REFUSALS

test regions-3.1 {a region outside the outline is refused, naming it} -body {
    set b $::t_reg::b
    dict set b box {14 3 31 9}
    estimator::regions_estimate [::t_reg::config [dict create a $::t_reg::a b $b]]
} -returnCodes error -errorCode SKLEAKMAP -result {regions config: region b: box {14.0 3.0 31.0 9.0} lies outside the outline {0.0 0.0 30.0 12.0}}

test regions-3.2 {a garbled box, a missing n and an unknown key are refused} -body {
    set out {}
    foreach {key value} {box {14 3 26} n {} kinds_ {}} {
        set b $::t_reg::b
        if {$value eq "" && $key eq "n"} { dict unset b n } elseif {$key eq "kinds_"} { dict set b kinds_ 1 } else { dict set b $key $value }
        catch {estimator::regions_estimate [::t_reg::config [dict create a $::t_reg::a b $b]]} r
        lappend out $r
    }
    join $out \n
} -result {regions config: region b: box '14 3 26' needs four numbers x0 y0 x1 y1
regions config: region b: key 'n' is missing
regions config: region b: unknown key 'kinds_'}

test regions-3.3 {the field Monte Carlo refuses a leaf of an unknown kind} -body {
    montecarlo::leaves_field {{0 0 A} {1 0 C}} [::t_reg::kinds] 1.5 0.5 10.0 7 10
} -returnCodes error -errorCode SKLEAKMAP -result {leaves field Monte Carlo: leaf 2 names kind 'C', which has no terms}

# THE FAST FORMS OF THE PAIR TERMS

test regions-4.1 {pair moments: the excess of a table from the pair's interval moments equals pair_excess, unequal boxes in both orders; boxes beyond Dmax give 0} -body {
    lassign [estimator::parse_kinds $::t_reg::ka 0.0 1.5 test] ta
    lassign [estimator::parse_kinds $::t_reg::kb 0.0 1.5 test] tb
    set table [estimator::c_pair_table $ta $tb 0.0 1.5 0.5]
    set k [expr {[llength [dict get $table values]] - 1}]
    set out {}
    foreach {r s} {{0 0 12 10} {14 3 26 9} {14 3 26 9} {0 0 12 10} {0 0 12 10} {0 0 12 10}} {
        set direct [estimator::pair_excess $r $s $table 10.0 0.5]
        set pm [estimator::pair_moments $r $s 10.0 0.5 [dict get $table x0] [dict get $table h] $k]
        lappend out [skl::near [estimator::moments_excess $pm $table 0.5] $direct 1e-9]
    }
    lappend out [estimator::pair_moments {0 0 1 1} {50 50 51 51} 10.0 0.5 0.5 [expr {0.5 / 32}] 32] \
        [estimator::moments_excess {} $table 0.5]
} -result {1 1 1 {} 0.0}

test regions-4.2 {closed-form C(rho) table of fitted mixtures against c_pair_table's quadrature, every grid value; a cmean term gives none} -body {
    lassign [estimator::parse_kinds $::t_reg::ka 0.0 1.5 test] ta
    lassign [estimator::parse_kinds $::t_reg::kb 0.0 1.5 test] tb
    array unset ::t_reg::fitted
    array set ::t_reg::fitted {}
    set closed [estimator::fitted_pair_table $ta $tb 0.0 1.5 0.5 32 ::t_reg::fitted]
    set quad [estimator::c_pair_table $ta $tb 0.0 1.5 0.5]
    set worst 0.0
    foreach a [dict get $closed values] b [dict get $quad values] {
        set worst [expr {max($worst, abs($a - $b) / abs($b))}]
    }
    set one [estimator::fitted_pair_table $ta $tb 0.0 1.5 1.0 32 ::t_reg::fitted]
    list [expr {$worst < 1e-6}] [dict get $closed x0] [llength [dict get $closed values]] [llength [dict get $one values]] \
        [estimator::fitted_pair_table [list {1.0 cmean {list}}] $tb 0.0 1.5 0.5 32 ::t_reg::fitted]
} -result {1 0.5 33 1 {}}

cleanupTests
