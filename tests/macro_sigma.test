source [file join [file dirname [info script]] common.tcl]

namespace eval ::t_sig {
    # A leaf kind as the fast netlist writes it: two M elements on two
    # geometry cards, the second with a delvto of its own, and a resistor.
    variable text [join {
        ".subckt pinv_t A Z vdd gnd"
        "mxp Z A vdd vdd skl_fg_tt_g1 w=1.12 l=0.15 mult=1"
        "mxn Z A gnd gnd skl_fg_tt_g2 w=0.74 l=0.15 delvto=0.01 mult=1"
        "r1 Z gnd 1e12"
        ".ends pinv_t"
    } \n]
    variable geometry_of {skl_fg_tt_g1 g1 skl_fg_tt_g2 g2}

    # Made-up regions: block a in two regions (3 and 1 inv placed), block
    # b drawn flat.
    variable regions [dict create \
        a|x [dict create block a box {0 0 4 2} leaves 3 kinds {pinv_t 3} flat 0] \
        a|y [dict create block a box {5 0 6 2} leaves 1 kinds {pinv_t 1} flat 0] \
        b|z [dict create block b box {0 3 6 5} leaves 0 kinds {} flat 1]]
    variable kinds_of {s1 pinv_t s2 pinv_t s3 pnand_t}
}

# THE VARIANT OF A LEAF KIND

test macro_sigma-1.1 {variant: renamed, each M element on its node card with its own delvto, one it had added to, other lines as written} -body {
    set v [sigma::variant $::t_sig::text skl_v_c1 {mxp -0.02 mxn 0.005} l2 $::t_sig::geometry_of]
    split [string trim $v] \n
} -result {{.subckt skl_v_c1 A Z vdd gnd} {mxp Z A vdd vdd skl_fg_tt_g1_l2 w=1.12 l=0.15 mult=1 delvto=-0.02} {mxn Z A gnd gnd skl_fg_tt_g2_l2 w=0.74 l=0.15 mult=1 delvto=0.015} {r1 Z gnd 1e12} {.ends skl_v_c1}}

test macro_sigma-1.2 {variant: the unshifted copy keeps its card} -body {
    set v [sigma::variant $::t_sig::text skl_v_c0 {mxp 0 mxn 0} "" $::t_sig::geometry_of]
    lindex [split $v \n] 1
} -result {mxp Z A vdd vdd skl_fg_tt_g1 w=1.12 l=0.15 mult=1 delvto=0}

test macro_sigma-1.3 {variant: a device without a shift, a shift for no device, a card that is no geometry's, all fail} -body {
    list [catch {sigma::variant $::t_sig::text v {mxp 0} "" $::t_sig::geometry_of} m1] [string match {*no vth0 shift for mxn*} $m1] \
        [catch {sigma::variant $::t_sig::text v {mxp 0 mxn 0 mxq 0} "" $::t_sig::geometry_of} m2] [string match {*given for mxq*} $m2] \
        [catch {sigma::variant $::t_sig::text v {mxp 0 mxn 0} "" {skl_fg_tt_g1 g1}} m3] [string match {*skl_fg_tt_g2, which is no geometry card*} $m3]
} -result {1 1 1 1 1 1}

test macro_sigma-1.4 {shifted card: lint less half the Leff shift (hand: 1e-8 m - 0.5 x 1e-6 x 0.003 um = 8.5e-9 m); a card without lint fails} -body {
    set card [sigma::shifted_card c_l1 nmos {vth0 0.45 lint 1e-8 toxe 4.1e-9} 0.003 1e-6]
    regexp {lint=(\S+)} $card -> lint
    list [format %.6e $lint] [string match {.model c_l1 nmos*} $card] [string match *vth0=0.45* $card] \
        [catch {sigma::shifted_card c nmos {vth0 0.45} 0.003 1e-6} m] [string match {*has no lint*} $m]
} -result {8.500000e-09 1 1 1 1}

# THE DRAWS

test macro_sigma-2.1 {die-wide shift: b z + a z^2 summed over the terms (hand: 0.004 x 1.5 + 0.001 x 2.25 = 0.00825 V); a second variable fails} -body {
    set terms [list [dict create var sw_a b 0.004 a 0.001] [dict create var sw_a b 0.0 a 0.0]]
    list [format %.6g [sigma::vt_shift $terms sw_a 1.5]] [format %.6g [sigma::vt_shift {} sw_a 2.0]] \
        [catch {sigma::vt_shift [list [dict create var sw_b b 1 a 0]] sw_a 1.0} m] [string match {*one process variable*} $m]
} -result {0.00825 0 1 1}

test macro_sigma-2.2 {the process variable of a kind's devices: none, one, two refused} -body {
    set t1 [dict create m1 [list 0.01 0.003 {}] m2 [list 0.01 0.003 [list [dict create var sw_a b 0.004 a 0]]]]
    set t2 [dict create m1 [list 0.01 0.003 [list [dict create var sw_b b 0.004 a 0]]] m2 [list 0.01 0.003 [list [dict create var sw_a b 0.004 a 0]]]]
    list [sigma::vt_variable [dict create m1 {0.01 0.003 {}}]] [sigma::vt_variable $t1] [catch {sigma::vt_variable $t2}]
} -result {{} sw_a 1}

test macro_sigma-2.3 {copies: a zero copy a state, then node x node x draw, the same draws at every L node; a die-wide node adds its shift} -body {
    set table [dict create mxp {0.02 0.003 {}} mxn [list 0.01 0.003 [list [dict create var sw_a b 0.004 a 0.0]]]]
    set draws [dict create s1 [list {mxp 1.0 mxn -2.0} {mxp 0.5 mxn 0.0}]]
    set copies [sigma::kind_copies {s1} $table $draws {{-1.0 1.0} {0.5 0.5}} {{-1.0 0.0 1.0} {0.25 0.5 0.25}} sw_a]
    set zero [lindex $copies 0]
    set c2 [lindex $copies 1]
    set c4 [lindex $copies 3]
    set c8 [lindex $copies 7]
    list [llength $copies] [dict get $zero shifts] [dict get $zero card_node] \
        [dict get $c2 node_v] [dict get $c2 node_l] [dict get $c2 draw] [dict get $c2 card_node] [dict get $c2 shifts] \
        [dict get $c4 node_l] [dict get $c4 shifts] [dict get $c8 node_v] [dict get $c8 shifts]
} -result {13 {mxp 0.0 mxn 0.0} {} 0 0 0 l0 {mxp 0.02 mxn -0.024} 1 {mxp 0.02 mxn -0.024} 1 {mxp 0.02 mxn -0.016}}

# THE STATISTICS OF A STATE

test macro_sigma-3.1 {state statistics against a hand calculation: node means A exp(b dL), two draws m (1 -+ d) at each node} -body {
    # mean = A exp(b^2 s^2 / 2); var = (1 + 2 d^2) A^2 exp(2 b^2 s^2) - mean^2
    # (the draws' sample sd at a node is m d sqrt(2))
    lassign [estimator::normal_rule 5] zs ws
    set A 2e-12
    set b -100.0
    set s 0.003
    set d 0.1
    set powers [lmap z $zs {
        set m [expr {$A * exp($b * $z * $s)}]
        list [expr {$m * (1 - $d)}] [expr {$m * (1 + $d)}]
    }]
    set st [sigma::state_stats $powers $zs $ws $s]
    set mean [expr {$A * exp($b * $b * $s * $s / 2.0)}]
    set var [expr {(1 + 2 * $d * $d) * $A * $A * exp(2 * $b * $b * $s * $s) - $mean * $mean}]
    lassign [dict get $st cmean] ca cb cc
    list [expr {abs([dict get $st mu] / $mean - 1) < 1e-6}] [expr {abs([dict get $st sigma] / sqrt($var) - 1) < 1e-6}] \
        [expr {abs($cb / $b - 1) < 1e-9}] [expr {abs($cc) < 1e-6}] [expr {abs($ca / $A - 1) < 1e-6}]
} -result {1 1 1 1 1}

test macro_sigma-3.2 {state statistics: a power not above zero, a missing node, garbled text, all fail} -body {
    lassign [estimator::normal_rule 5] zs ws
    set ok [lmap z $zs {list 1e-12 2e-12}]
    list [catch {sigma::state_stats [lreplace $ok 2 2 {1e-12 0}] $zs $ws 0.003} m1] [string match {*not above zero*} $m1] \
        [catch {sigma::state_stats [lrange $ok 0 3] $zs $ws 0.003} m2] [string match {*4 node lists for 5 nodes*} $m2] \
        [catch {sigma::state_stats [lreplace $ok 1 1 {1e-12 x}] $zs $ws 0.003}]
} -result {1 1 1 1 1}

test macro_sigma-3.3 {unshifted copies against the model: a mode's total just under the limit passes, just past it fails in either direction; a state's difference is relative; a missing power fails} -body {
    set lim $sigma::zero_rel_max
    # two states, 3 and 1 leaves: the model's total 3e-12 + 4e-12 = 7e-12 W
    set blocks {s1 {a 2 b 1} s2 {a 1}}
    set stats {s1 {nominal_w 1e-12 zero_w 1e-12} s2 {nominal_w 4e-12}}
    set under [dict set stats s2 zero_w [expr {4e-12 + 0.99 * $lim * 7e-12}]]
    set over [dict set stats s2 zero_w [expr {4e-12 + 1.01 * $lim * 7e-12}]]
    set below [dict set stats s2 zero_w [expr {4e-12 - 1.01 * $lim * 7e-12}]]
    list [skl::near [sigma::mode_zero_check m $blocks $under] [expr {0.99 * $lim}] 1e-9] \
        [catch {sigma::mode_zero_check m $blocks $over} m1] [string match {*mode m: the unshifted copies total*limit*} $m1] \
        [catch {sigma::mode_zero_check m $blocks $below}] \
        [catch {sigma::mode_zero_check m {s3 {a 1}} $under} m3] [string match {*state s3 has no statistics} $m3] \
        [skl::near [sigma::zero_check s1 k 1.5e-12 1e-12] 0.5 1e-12] \
        [catch {sigma::zero_check s1 k {} 1e-12} m2] [string match {*unshifted copy's power '' is negative or no number*} $m2]
} -result {1 1 1 1 1 1 1 1 1}

test macro_sigma-3.5 {the mean's standard error (hand: two L nodes at weights 1/4 and 3/4, three draws: y = 1.75, 2.75, 3.75 pW, sd 1 pW, se 1/sqrt(3) pW); a mode's from its states in quadrature (hand: 2 x 3 and 1 x 4 give 7.2111); a missing node or unequal draws fail} -body {
    set by [dict create {0 0} {1e-12 2e-12 3e-12} {0 1} {2e-12 3e-12 4e-12}]
    set se [sigma::mean_se $by {1.0} {0.25 0.75}]
    set mode [sigma::mode_mean_se m {s1 {a 1 b 1} s2 {a 1}} {s1 {mu_se_w 3.0} s2 {mu_se_w 4.0}}]
    list [skl::near $se [expr {1e-12 / sqrt(3.0)}] 1e-12] [skl::near $mode [expr {sqrt(52.0)}] 1e-12] \
        [catch {sigma::mean_se $by {0.5 0.5} {0.25 0.75}} m1] [string match {*no powers at die-wide node 1, L node 0} $m1] \
        [catch {sigma::mean_se [dict create {0 0} {1e-12 2e-12} {0 1} {1e-12}] {1.0} {0.5 0.5}} m2] [string match {*1 draws at die-wide node 0, L node 1, 2 at the first} $m2] \
        [catch {sigma::mode_mean_se m {s9 {a 1}} {s1 {mu_se_w 3.0}}} m3] [string match {*state s9 has no standard error*} $m3]
} -result {1 1 1 1 1 1 1 1}

test macro_sigma-3.4 {a state that leaks nothing: both zero gives 0, one zero fails in either order; a shifted copy above zero fails; its statistics are zero and it enters a region as a kind with no form} -body {
    lassign [estimator::normal_rule 3] zs ws
    set st [sigma::leakless s9 dummy {{0.0 -0.0} {0.0 0.0}} [list $zs $ws]]
    set regions [dict create r [dict create block array box {0 0 10 10} n 4 states {s1 2.0 s9 2.0}]]
    set stats [dict create s1 {mu 1e-12 sigma 1e-13 cmean {1e-12 -50 100}} s9 [lindex [dict get $st nodes] 1]]
    set config [sigma::regions_config $regions $stats {0 0 10 10} 0.003 0.5 100.0]
    list [sigma::zero_check s9 dummy -0.0 0.0] \
        [catch {sigma::zero_check s9 dummy 0.0 1e-15} m1] [string match {*one of them is zero} $m1] \
        [catch {sigma::zero_check s9 dummy 1e-15 0.0}] \
        [catch {sigma::leakless s9 dummy {{0.0 1e-18}} [list $zs $ws]} m2] [string match {*reads zero unshifted but '1e-18' W*} $m2] \
        [dict get $st mu_w] [llength [dict get $st nodes]] [dict get $config regions r kinds s9] \
        [skl::near [dict get [estimator::regions_estimate $config] mean] [expr {4 * 0.5 * 1e-12}] 1e-9]
} -result {0.0 1 1 1 1 1 0.0 3 {alpha 0.5 mu 0 sigma 0} 1}

# THE REGIONS OF A MODE

test macro_sigma-4.1 {mode regions: placed leaves take their block's states in the run's proportions, the unplaced go to the flat region} -body {
    set run {s1 {a 3} s2 {a 1} s3 {b 2}}
    set m [sigma::mode_regions $::t_sig::regions $run $::t_sig::kinds_of]
    list [dict get $m a|x n] [dict get $m a|x states] [dict get $m a|y n] [dict get $m a|y states] \
        [dict get $m b|z n] [dict get $m b|z states]
} -result {3 {s1 2.25 s2 0.75} 1 {s1 0.75 s2 0.25} 2 {s3 2.0}}

test macro_sigma-4.2 {mode regions: a block's unplaced leaves with no flat region of its own go to the macro's one flat region; with two such regions they fail; more placed than run fails} -body {
    set more {s1 {a 5} s3 {b 2}}
    set fewer {s1 {a 2} s3 {b 2}}
    set m [sigma::mode_regions $::t_sig::regions $more $::t_sig::kinds_of]
    set two [dict merge $::t_sig::regions [dict create c|w [dict create block c box {0 6 6 7} leaves 0 kinds {} flat 1]]]
    list [dict get $m b|z n] [dict get $m b|z states] \
        [catch {sigma::mode_regions $two $more $::t_sig::kinds_of} m1] [string match {*1 of pinv_t in a are not placed*0 flat regions and the macro 2, not one} $m1] \
        [catch {sigma::mode_regions $::t_sig::regions $fewer $::t_sig::kinds_of} m2] [string match {*places 4 of pinv_t in a, the run 2*} $m2] \
        [catch {sigma::mode_regions $::t_sig::regions {s9 {a 1}} $::t_sig::kinds_of} m3] [string match {*s9 has no kind*} $m3]
} -result {3 {s1 1.0 s3 2.0} 1 1 1 1 1 1}

test macro_sigma-4.3 {regions config: alphas are the states' shares of the region; a state without statistics fails} -body {
    set m [sigma::mode_regions $::t_sig::regions {s1 {a 3} s2 {a 1} s3 {b 2}} $::t_sig::kinds_of]
    set stats [dict create s1 {mu 1e-12 sigma 2e-13 cmean {1e-12 -100 0}} s2 {mu 3e-12 sigma 4e-13 cmean {3e-12 -90 0}} \
        s3 {mu 5e-12 sigma 1e-12 cmean {5e-12 -80 0}}]
    set c [sigma::regions_config $m $stats {0 0 6 5} 0.003 0.5 100.0]
    list [dict get $c regions a|x kinds s1 alpha] [dict get $c regions a|x kinds s2 alpha] [dict get $c regions b|z n] \
        [catch {sigma::regions_config $m [dict remove $stats s3] {0 0 6 5} 0.003 0.5 100.0} msg] [string match {*s3 has no statistics*} $msg]
} -result {0.75 0.25 2 1 1}

test macro_sigma-4.4 {regions config to estimate: the mean is the sum of n alpha mu (hand: 3 x 1.5e-12 + 1 x 1.5e-12 + 2 x 5e-12 = 1.6e-11)} -body {
    set m [sigma::mode_regions $::t_sig::regions {s1 {a 3} s2 {a 1} s3 {b 2}} $::t_sig::kinds_of]
    set stats [dict create s1 {mu 1e-12 sigma 2e-13 cmean {1e-12 -100 0}} s2 {mu 3e-12 sigma 4e-13 cmean {3e-12 -90 0}} \
        s3 {mu 5e-12 sigma 1e-12 cmean {5e-12 -80 0}}]
    set e [estimator::regions_estimate [sigma::regions_config $m $stats {0 0 6 5} 0.003 0.5 100.0]]
    list [format %.4g [dict get $e mean]] [expr {[dict get $e var] > 0}]
} -result {1.6e-11 1}

# THE DIE-WIDE MIXTURE

test macro_sigma-5.1 {mixture over die-wide nodes (hand: means 1 and 3 at weights 1/2: mean 2, the spread of means 1 goes to D2D)} -body {
    set e1 {mean 1.0 d2d 0.5 wid 0.25 diagonal 0.1}
    set e2 {mean 3.0 d2d 1.5 wid 0.75 diagonal 0.3}
    set m [sigma::mixture [list [list 0.5 $e1] [list 0.5 $e2]]]
    set swapped [sigma::mixture [list [list 0.5 $e2] [list 0.5 $e1]]]
    list [dict get $m mean] [dict get $m d2d] [dict get $m wid] [format %.6g [dict get $m diagonal]] [format %.6g [dict get $m var]] \
        [expr {[dict get $swapped var] == [dict get $m var]}] [catch {sigma::mixture [list [list 0.5 $e1]]} msg] [string match {*sum to 0.5*} $msg]
} -result {2.0 2.0 0.5 0.2 2.7 1 1 1}

# THE SIDE FILE

test macro_sigma-6.1 {side file: JSON that reads back, per mode mean, sigma and its parts, the regions} -body {
    package require json
    set r [dict create run macro-sigma-test model_run macro-model-test name sram_t corner tt_025C_1v80 \
        width_um 100.0 height_um 50.0 dmax_um 100.0 d2d_share 0.5 sigma_l_um 0.003 sigma_ref_family nfet_t \
        modes [list [dict create label standby pins {csb0 1 csb1 1} nominal_w 6.6e-7 mean_w 7.0e-7 mean_se_w 1e-9 sigma_w 5e-8 \
            d2d_var 1.6e-15 wid_var 4e-16 diagonal_var 5e-18 n 9000 \
            regions [dict create array|bank [dict create block array box {1 2 3 4} n 8192 mean_w 2.4e-9 sigma_w 1e-10]]]]]
    set d [json::json2dict [sigma::side_file $r]]
    set m [lindex [dict get $d modes] 0]
    list [dict get $d cell] [dict get $d W_um] [dict get $d Dmax_um] [dict get $m mode] [dict get $m mean_w] [dict get $m sigma_w] \
        [dict get $m d2d_sigma_w] [lindex [dict get $m pins] 0] [dict get [lindex [dict get $m regions] 0] n]
} -result {sram_t 100.000 100 standby 7e-07 5e-08 4e-08 {pin csb0 level 1} 8192}

test macro_sigma-6.2 {side file reader: the written file reads back; a missing field, a garbled number, text that is no JSON, a sigma unlike its parts and a missing file fail, naming them} -body {
    set dir [makeDirectory side_file]
    set r [dict create run macro-sigma-test model_run macro-model-test name sram_t corner tt_025C_1v80 \
        width_um 100.0 height_um 50.0 dmax_um 100.0 d2d_share 0.5 sigma_l_um 0.003 sigma_ref_family nfet_t \
        modes [list [dict create label standby pins {csb0 1 csb1 1} nominal_w 6.6e-7 mean_w 7.0e-7 mean_se_w 1e-9 sigma_w 5e-8 \
            d2d_var 1.6e-15 wid_var 9e-16 diagonal_var 0.0 n 9000 \
            regions [dict create array|bank [dict create block array box {1 2 3 4} n 8192 mean_w 2.4e-9 sigma_w 1e-10]]]]]
    set good [sigma::side_file $r]
    set out {}
    util::write_file $dir/good.json $good
    lappend out [dict get [lindex [dict get [sigma::read_side $dir/good.json] modes] 0] sigma_w]
    foreach {name text pattern} [list \
        missing [regsub {"mean_w" *: *[^,]*,} $good {}] {*mode standby: no field mean_w} \
        nose [regsub {"mean_se_w" *: *[^,]*,} $good {}] {*mode standby: no field mean_se_w} \
        garbled [regsub {"sigma_w" *: *[^,]*,} $good {"sigma_w": "x",}] {*sigma_w 'x' is not a number*} \
        nojson [string range $good 0 40] {*not a JSON object} \
        parts [regsub {"d2d_sigma_w" *: *[^,]*,} $good {"d2d_sigma_w": 2e-08,}] {*not the root sum of squares*} \
        top [regsub {"Dmax_um" *: *[^,]*,} $good {}] {*no field Dmax_um}] {
        util::write_file $dir/$name.json $text
        lappend out [catch {sigma::read_side $dir/$name.json} m] [string match $pattern $m]
    }
    lappend out [catch {sigma::read_side $dir/none.json} m] [string match {*none.json not found} $m]
    file delete -force $dir
    set out
} -result {5e-08 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

# THE LEAVES AT THEIR OWN POSITIONS

test macro_sigma-7.1 {leaves variance by pairs.py's sums equals estimator::leaves_variance leaf by leaf (two regions, unequal kinds, leaves spread unevenly, one region partly unplaced)} -body {
    set ka {inv {alpha 0.6 fitted {2.0e-11 -0.25 0.010}} nand {alpha 0.4 fitted {8.0e-12 -0.35 0.015}}}
    set kb {dff {alpha 1.0 fitted {5.0e-11 -0.18 0.006}}}
    set pa {{0.5 0.5} {3.0 1.0} {7.5 2.0} {11.0 9.5} {2.0 8.0} {6.0 6.0}}
    set points [dict create {a x} [sigma::region_points $pa 9 {0 0 12 10}] {b y} [sigma::region_points {{15 4}} 5 {14 3 26 9}]]
    set config [dict create outline {0 0 30 12} mu_L 0.0 sigma_L 1.5 d2d_share 0.5 Dmax_um 10.0 regions [dict create \
        {a x} [dict create box {0 0 12 10} n 9 kinds $ka] {b y} [dict create box {14 3 26 9} n 5 kinds $kb]]]
    set pairs [sigma::leaf_pairs $points [list 10.0 0.5 0.5 [expr {0.5 / $estimator::table_intervals}] $estimator::table_intervals]]
    set var [sigma::leaves_var $config $pairs]
    # leaf by leaf
    set leaves {}
    foreach p [dict get $points {a x}] { lappend leaves [list {*}$p A] }
    foreach p [dict get $points {b y}] { lappend leaves [list {*}$p B] }
    set kinds [dict create]
    foreach {name k} [list A $ka B $kb] {
        lassign [estimator::parse_kinds $k 0.0 1.5 test] terms rg
        dict set kinds $name [dict create terms $terms sigma2 [dict get [estimator::rg_moments $rg] sigma2]]
    }
    set exact [estimator::leaves_variance $leaves $kinds 0.0 1.5 0.5 10.0]
    list [llength [dict get $points {a x}]] [dict size $pairs] [lindex [dict get $pairs [list {a x} {a x}]] 0] \
        [lindex [dict get $pairs [list {a x} {b y}]] 0] [skl::near $var $exact 1e-6]
} -result {9 3 36 45 1}

test macro_sigma-7.2 {region points: the unplaced on an even grid inside the box; more placed than leaves fails} -body {
    set pts [sigma::region_points {{1 1}} 5 {0 0 4 2}]
    set inside 1
    foreach p $pts {
        lassign $p x y
        if {$x <= 0 || $x >= 4 || $y <= 0 || $y >= 2} { set inside 0 }
    }
    list [llength $pts] [lindex $pts 1] $inside [catch {sigma::region_points {{1 1} {2 2}} 1 {0 0 4 2}} m] [string match {*1 leaves, 2 placed*} $m]
} -result {5 {0.6666666666666666 0.5} 1 1 1}

test macro_sigma-7.3 {pair lines: a short line, an unknown region, a missing pair, an unparsed line, a line after the end, all fail} -body {
    set m [join [lrepeat 4 1.0] { }]
    set ok "pair r0 r0 1 $m\npair r0 r1 2 $m\npair r1 r1 0 $m\nend 3"
    set cases [list [string map {"1 1.0 1.0 1.0 1.0\npair r0 r1" "1 1.0 1.0\npair r0 r1"} $ok] \
        [string map {"pair r0 r1" "pair r0 r9"} $ok] "pair r0 r0 1 $m\nend 1" "$ok\n" "pair r0 r0 1 $m\nwarning: x\n[string range $ok [string first "pair r0 r1" $ok] end]" "$ok\nend 3"]
    set out [dict size [sigma::parse_pairs $ok {r0 r1} 1]]
    foreach text [lreplace $cases 3 3] {
        lappend out [catch {sigma::parse_pairs $text {r0 r1} 1}]
    }
    set out
} -result {3 1 1 1 1 1}

test macro_sigma-7.4 {pairs.py refuses input with no grid line and a garbled line, naming it} -body {
    list [catch {exec [regions::python] [file join $regions::here pairs.py] << "leaf r0 1 1\n" 2>@1} m1] [string match {*no grid line*} $m1] \
        [catch {exec [regions::python] [file join $regions::here pairs.py] << "grid 10 0.5 0.5 0.1 5\nleaf r0 1\n" 2>@1} m2] [string match {*line 2: 'leaf r0 1' is no grid or leaf line*} $m2]
} -result {1 1 1 1}

# THE FIELD MONTE CARLO

test macro_sigma-8.1 {field Monte Carlo against a hand calculation: two leaves 50 um apart, one lognormal form (hand: Var = a^2 e^(b^2 s^2) [2 (e^(b^2 s^2) - 1) + 2 (e^(b^2 s^2 rho) - 1)], rho = 0.5 + 0.5 rho_wd(50 of 100) = 0.65625); a region that leaks nothing adds nothing} -body {
    set kinds [dict create s1 {alpha 1.0 mu 0 sigma 0 fitted {2.0 0.5 0.0}}]
    set config [dict create sigma_L 1.0 d2d_share 0.5 Dmax_um 100.0 regions [dict create \
        a [dict create kinds $kinds] z [dict create kinds {s9 {alpha 1.0 mu 0 sigma 0}}]]]
    set mc [sigma::field_mc $config {a {{0 0} {50 0}} z {{10 10}}} 20261224 40000 24]
    set e [expr {exp(0.25)}]
    set hand [expr {4.0 * $e * (2.0 * ($e - 1.0) + 2.0 * (exp(0.25 * 0.65625) - 1.0))}]
    list [skl::near [dict get $mc var] $hand 0.01] [skl::near [dict get $mc mean] [expr {2 * 2.0 * exp(0.125)}] 0.005] \
        [dict get $mc samples] [dict get $mc nugget]
} -result {1 1 40000 0}

test macro_sigma-8.3 {field Monte Carlo: two leaves at one place make a singular matrix, which factors with a nugget, and the variance is the hand one at rho 1 (hand: 4 a^2 e^(b^2 s^2) (e^(b^2 s^2) - 1))} -body {
    set config [dict create sigma_L 1.0 d2d_share 0.5 Dmax_um 100.0 regions [dict create \
        a [dict create kinds {s1 {alpha 1.0 mu 0 sigma 0 fitted {2.0 0.5 0.0}}}]]]
    set mc [sigma::field_mc $config {a {{5 5} {5 5}}} 7 40000 12]
    set e [expr {exp(0.25)}]
    list [skl::near [dict get $mc var] [expr {4.0 * 4.0 * $e * ($e - 1.0)}] 0.01] [expr {[dict get $mc nugget] > 0 && [dict get $mc nugget] <= 1e-6}]
} -result {1 1}

test macro_sigma-8.2 {field Monte Carlo: garbled input and garbled output fail, naming the line} -body {
    set script [file join $regions::here field_mc.py]
    list [catch {exec [regions::python] $script << "field 1 0.5 100 1 10 3\nleaf a x 0\n"} m1] [string match {*line 2: 'x' is no number*} $m1] \
        [catch {exec [regions::python] $script << "leaf a 0 0\n"} m2] [string match {*no field line*} $m2] \
        [catch {exec [regions::python] $script << "field 1 0.5 100 1 10 3\nterm a 1 -2 0 0\nleaf a 0 0\n"} m3] [string match {*line 2: term a 1 -2 0 0 is out of range*} $m3] \
        [catch {sigma::parse_field_mc "mc 10 1 2 3\nend"} m4] [string match {*unparsed line*} $m4] \
        [catch {sigma::parse_field_mc "mc 10 1 2 3 x\nend"} m5] [string match {*a number of*} $m5] \
        [catch {sigma::parse_field_mc "mc 10 1 2 3 0"} m6] [string match {*1 lines, not an mc line and an end line*} $m6] \
        [catch {sigma::field_mc [dict create sigma_L 1.0 d2d_share 0.5 Dmax_um 100.0 regions {a {kinds {}}}] {} 1 10 3} m7] [string match {*region a has no leaf places} $m7]
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1}

cleanupTests
