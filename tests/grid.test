source [file join [file dirname [info script]] common.tcl]

namespace eval ::t_grid {
    variable vdds {1.60 1.70 1.80 1.90 1.95}
    variable temps {-40 0 25 60 100 125}
    variable held {{1.65 -20} {1.85 42} {1.93 112}}

    # A grid rule setting on the plan's grid with one state, s1.
    proc cfg {args} {
        variable vdds
        variable temps
        variable held
        dict merge [dict create vdds $vdds temps $temps temp_axis celsius held_out $held \
            scan_vdd_v {1.65 1.75 1.93} scan_step_c 5 finest_vdd_v 0.0125 finest_temp_c 5 \
            step_vdd_v 1e-4 step_temp_c 0.01 rel 0.05 abs_a 10e-12 items {s1 {s1 1}} \
            point_id insitu::point_id] [dict create {*}$args]
    }

    # The leaf decks of a made-up state: ln(leakage) from a Tcl expression
    # of v and t. Counts the points asked for.
    variable asked 0
    proc leaf {body points} {
        variable asked
        incr asked [llength $points]
        set out [dict create]
        foreach point $points {
            set v [dict get $point vdd_v]
            set t [dict get $point temp_c]
            dict set out s1 [dict get $point id] [expr {exp([apply [list {v t} [list expr $body]] $v $t])}]
        }
        return $out
    }
}

# --- new points ------------------------------------------------------------------

test grid-1.1 {split: 1.60 to 1.70 V around the held-out 1.65 V takes the lower third, a quarter of its new interval from 1.65} -body {
    lassign [grid::split 1.60 1.70 {1.65 1.85 1.93} 1e-4 VDD] point rule
    list $point $rule [grid::crowded [list 1.60 $point 1.70] 1.65]
} -result {1.6333 third {}}

test grid-1.2 {split: 1.90 to 1.95 V around 1.93 V: the midpoint 1.925 sits beside it, so the third away from it} -body {
    list [grid::crowded {1.90 1.925 1.95} 1.93] [grid::split 1.90 1.95 {1.65 1.85 1.93} 1e-4 VDD]
} -result {1.93 {1.9167 third}}

test grid-1.3 {split: 100 to 125 C around 112 C: 112.5 sits beside it, so 116.67, the third on the far side} -body {
    list [grid::crowded {100 112.5 125} 112] [grid::split 100 125 {-20 42 112} 0.01 temperature]
} -result {112 {116.67 third}}

test grid-1.4 {split: -40 to 0 C, whose midpoint is the held-out -20 C, takes -26.67; 0 to 25 C its midpoint} -body {
    list [grid::split -40 0 {-20 42 112} 0.01 temperature] [grid::split 0 25 {-20 42 112} 0.01 temperature]
} -result {{-26.67 third} {12.5 midpoint}}

test grid-1.5 {split: no new point is a held-out value or beside one, in either axis} -body {
    set bad {}
    foreach {lo hi held step} {1.60 1.70 {1.65 1.85 1.93} 1e-4 1.80 1.90 {1.65 1.85 1.93} 1e-4 1.90 1.95 {1.65 1.85 1.93} 1e-4
                              -40 0 {-20 42 112} 0.01 25 60 {-20 42 112} 0.01 100 125 {-20 42 112} 0.01} {
        lassign [grid::split $lo $hi $held $step x] point
        if {$point in $held || [llength [grid::crowded [list $lo $point $hi] $held]]} { lappend bad $lo-$hi:$point }
    }
    set bad
} -result {}

test grid-1.6 {crowded: a held-out value just inside a quarter is crowded, one just outside is not} -body {
    list [grid::crowded {0 10} 2.4999] [grid::crowded {0 10} 2.5] [grid::crowded {0 10} 7.5001] [grid::crowded {0 10} 5] [grid::crowded {0 10} 0]
} -result {2.4999 {} 7.5001 {} 0}

test grid-1.7 {split: an interval with held-out values at both thirds fails by name} -body {
    grid::split 0 9 {3 4.5 6} 0.01 temperature
} -returnCodes error -result {grid rule: temperature 0 to 9: the midpoint and a third both leave held-out 3 beside a grid value}

test grid-1.8 {fine_enough: pieces of exactly the finest spacing may be made, a hair under may not} -body {
    list [grid::fine_enough 0 10 5 5] [grid::fine_enough 0 10 4.999 5] [grid::fine_enough 1.90 1.95 1.9167 0.0125] [grid::fine_enough 1.90 1.95 1.9167 0.02]
} -result {1 0 1 0}

test grid-1.9 {point_id: a point the rule makes keeps its digits, and its readings are lower-case names} -body {
    set ids [lmap {v t} {1.8 25 1.65 -20 1.6333 -26.67 1.9167 116.67 1.60 -0.5} {insitu::point_id $v $t}]
    list $ids [lmap id $ids {deck::check_id [deck::reading $id power s12 w] reading}]
} -result {{v1p80_t25 v1p65_tn20 v1p6333_tn26p67 v1p9167_t116p67 v1p60_tn0p5} {{} {} {} {} {}}}

# --- the scan's points -----------------------------------------------------------

test grid-2.1 {scan_points: three kinds, every 5 C off the grid's temperatures, the held-out point left out} -body {
    set points [grid::scan_points {1.6 1.7} {-40 0 25} {1.65} 5 {{1.65 -20}} insitu::point_id]
    set kinds [dict create]
    foreach p $points { dict incr kinds [dict get $p kind] }
    list [dict get $kinds mixed] [dict get $kinds temp] [dict get $kinds vdd] \
        [lsearch -exact [lmap p $points {dict get $p id}] v1p65_tn20] [lindex [lmap p $points {dict get $p id}] 0]
} -result {10 22 3 -1 v1p65_tn35}

test grid-2.2 {scan_vdds: a VDD interval with no scan VDD is scanned at its midpoint; one the grid has come to hold is dropped} -body {
    list [grid::scan_vdds {1.60 1.70 1.80 1.90 1.95} {1.65 1.75 1.93} 1e-4] \
        [grid::scan_vdds {1.60 1.70 1.75 1.80 1.90 1.95} {1.65 1.75 1.93} 1e-4]
} -result {{1.65 1.75 1.85 1.93} {1.65 1.725 1.775 1.85 1.93}}

test grid-2.3 {scan_vdds: a scan VDD outside the grid fails by name} -body {
    grid::scan_vdds {1.6 1.7} {1.75} 1e-4
} -returnCodes error -result {scan: the scan VDD 1.75 V lies outside the grid (1.6 to 1.7 V)}

# --- judging a scan point --------------------------------------------------------

test grid-3.1 {judge: a model just past 5% of its leaf value misses and just inside passes, above and below} -body {
    set out {}
    foreach model {1.0499e-6 1.0501e-6 0.9501e-6 0.9499e-6} {
        set table [model::table {1.6 1.8} {0 50} [list [list $model $model] [list $model $model]]]
        set point [dict create id p vdd_v 1.7 temp_c 25 kind mixed]
        set row [lindex [grid::judge {s1 {s1 1}} [dict create s1 $table] {s1 {p 1e-6}} [list $point] 0.05 10e-12] 0]
        lappend out [dict get $row ok] [dict get $row limb]
    }
    set out
} -result {1 rel 0 rel 1 rel 0 rel}

test grid-3.2 {judge: below 200 pA the floor of 10 pA x VDD governs; just past it misses, just inside passes} -body {
    set table [model::table {1.6 1.8} {0 50} {{50e-12 50e-12} {50e-12 50e-12}}]
    set out {}
    foreach leaf {32.99e-12 33.01e-12} {
        set point [dict create id p vdd_v 1.7 temp_c 25 kind temp]
        set row [lindex [grid::judge {s1 {s1 1}} [dict create s1 $table] [dict create s1 [dict create p $leaf]] [list $point] 0.05 10e-12] 0]
        lappend out [dict get $row ok] [dict get $row limb]
    }
    set out
} -result {0 abs 1 abs}

test grid-3.3 {judge: a combination's total is the sum of count x each state, model and leaf alike} -body {
    set a [model::table {1.6 1.8} {0 50} {{1e-9 1e-9} {1e-9 1e-9}}]
    set b [model::table {1.6 1.8} {0 50} {{2e-9 2e-9} {2e-9 2e-9}}]
    set point [dict create id p vdd_v 1.7 temp_c 25 kind mixed]
    set row [lindex [grid::judge {total {a 3 b 5}} [dict create a $a b $b] {a {p 1.1e-9} b {p 2e-9}} [list $point] 0.05 10e-12] 0]
    list [format %.4g [dict get $row model_w]] [format %.4g [dict get $row leaf_w]] [format %.3f [grid::error_pct $row]]
} -result {1.3e-08 1.33e-08 -2.256}

test grid-3.4 {judge: a state without a leaf value at a scan point fails by name} -body {
    set table [model::table {1.6 1.8} {0 50} {{1e-9 1e-9} {1e-9 1e-9}}]
    grid::judge {s1 {s1 1}} [dict create s1 $table] {s1 {q 1e-9}} [list [dict create id p vdd_v 1.7 temp_c 25 kind mixed]] 0.05 10e-12
} -returnCodes error -result {scan: state s1 has no leaf value at p}

# --- greatest and least picks ----------------------------------------------------

test grid-4.1 {worst: the row of greatest ratio per item, on unequal rows in both orders} -body {
    set rows [list [dict create item a point p1 ratio 0.4] [dict create item a point p2 ratio 0.9] [dict create item b point p3 ratio 0.2]]
    set forward [grid::worst $rows]
    set reverse [grid::worst [lreverse $rows]]
    list [dict get $forward a point] [dict get $reverse a point] [dict get $forward b point]
} -result {p2 p2 p3}

test grid-4.2 {greatest_error: the worst scan point of a total is its greatest |error|, negative or positive, in both orders} -body {
    set rows [list [dict create item t point p1 model_w 1.03 leaf_w 1.0] [dict create item t point p2 model_w 0.95 leaf_w 1.0] \
                  [dict create item t point p3 model_w 1.04 leaf_w 1.0]]
    list [dict get [insitu::greatest_error $rows] t point] [dict get [insitu::greatest_error [lreverse $rows]] t point]
} -result {p2 p2}

test grid-4.3 {pick_axis: the axis that meets the bound with fewer grid points, in both orders; a miss loses to a pass} -body {
    set few [dict create vdds {1 2} temps {1 2 3} passes {x x} failed {}]
    set many [dict create vdds {1 2} temps {1 2 3 4} passes {x} failed {}]
    set missed [dict create vdds {1 2} temps {1 2} passes {x} failed {{item s1}}]
    list [insitu::pick_axis [dict create celsius $few inverse_kelvin $many]] \
        [insitu::pick_axis [dict create inverse_kelvin $few celsius $many]] \
        [insitu::pick_axis [dict create celsius $many inverse_kelvin $few]] \
        [insitu::pick_axis [dict create celsius $missed inverse_kelvin $many]]
} -result {celsius inverse_kelvin inverse_kelvin inverse_kelvin}

test grid-4.4 {macro_worst_row: the held-out row of greatest |error|, in both orders} -body {
    set rows [list [dict create error_pct 1.2 at a] [dict create error_pct -3.4 at b] [dict create error_pct 2.0 at c]]
    list [dict get [run::macro_worst_row $rows] at] [dict get [run::macro_worst_row [lreverse $rows]] at]
} -result {b b}

# --- the axis of a miss ----------------------------------------------------------

test grid-5.1 {axes: a miss at a grid VDD is the temperature interval's, at a grid temperature the VDD interval's} -body {
    set rows [list [dict create item s1 point a vdd_v 1.7 temp_c -30 kind temp ratio 1.2 ok 0] \
                  [dict create item s1 point b vdd_v 1.75 temp_c 60 kind vdd ratio 1.1 ok 0]]
    lsort [dict keys [grid::axes $rows {1.6 1.7 1.8 1.9 1.95} {-40 0 25 60 100 125}]]
} -result {{temp 0} {vdd 1}}

test grid-5.2 {axes: a miss at a mixed point goes to the axis whose own points come nearer their bound, in both orders} -body {
    set mixed [dict create item s1 point m vdd_v 1.75 temp_c 40 kind mixed ratio 1.3 ok 0]
    set along_temp [list [dict create item s1 point a vdd_v 1.7 temp_c 40 kind temp ratio 0.8 ok 1] \
                        [dict create item s1 point b vdd_v 1.8 temp_c 40 kind temp ratio 0.6 ok 1]]
    set along_vdd [list [dict create item s1 point c vdd_v 1.75 temp_c 25 kind vdd ratio 0.3 ok 1] \
                       [dict create item s1 point d vdd_v 1.75 temp_c 60 kind vdd ratio 0.9 ok 1]]
    set grid_vdds {1.6 1.7 1.8 1.9 1.95}
    set grid_temps {-40 0 25 60 100 125}
    list [dict keys [grid::axes [concat [list $mixed] $along_temp $along_vdd] $grid_vdds $grid_temps]] \
        [dict keys [grid::axes [lreverse [concat [list $mixed] $along_temp $along_vdd]] $grid_vdds $grid_temps]] \
        [dict keys [grid::axes [concat [list $mixed] [lrange $along_vdd 0 0] $along_temp] $grid_vdds $grid_temps]]
} -result {{{vdd 1}} {{vdd 1}} {{temp 2}}}

# --- the rule ----------------------------------------------------------------------

test grid-6.1 {choose: ln(leakage) bilinear in v and t is met on the plan's grid; nothing is added} -body {
    set choice [grid::choose [::t_grid::cfg] {::t_grid::leaf {-20.0 + 3.0 * $v + 0.05 * $t + 0.01 * $v * $t}}]
    list [dict get $choice vdds] [dict get $choice temps] [llength [dict get $choice passes]] [dict get $choice failed]
} -result {{1.60 1.70 1.80 1.90 1.95} {-40 0 25 60 100 125} 1 {}}

test grid-6.2 {choose: a bend in T over 25 to 60 C is met after one split there and the rule stops; 42 C being held out, the split is the third 48.33} -body {
    # ln(leakage) bends by 0.08 at most: 7.5% off the chord at 40 C, 3.3%
    # off the chords of 25 to 48.33 C and 48.33 to 60 C.
    set body {-20.0 + 3.0 * $v + 0.05 * $t + ($t > 25 && $t < 60 ? 0.08 * (1 - (($t - 42.5) / 17.5) ** 2) : 0)}
    set choice [grid::choose [::t_grid::cfg] [list ::t_grid::leaf $body]]
    list [dict get $choice temps] [dict get $choice vdds] [lmap p [dict get $choice passes] {dict get $p splits}] [dict get $choice failed]
} -result {{-40 0 25 48.33 60 100 125} {1.60 1.70 1.80 1.90 1.95} {{{temp 25 60 48.33 third}} {}} {}}

test grid-6.3 {choose: a bend in VDD over 1.70 to 1.80 V is met after one split on the VDD axis, at its midpoint 1.75 V} -body {
    # a bend of 0.1 in ln(leakage): 10% off the chord at 1.75 V, 2.5% off
    # the chords of the halves, which the rule scans at 1.725 and 1.775 V
    set body {-20.0 + 0.05 * $t + 3.0 * $v + ($v > 1.70 && $v < 1.80 ? 0.1 * (1 - (($v - 1.75) / 0.05) ** 2) : 0)}
    set choice [grid::choose [::t_grid::cfg] [list ::t_grid::leaf $body]]
    list [dict get $choice vdds] [dict get $choice temps] [lmap p [dict get $choice passes] {dict get $p splits}] [dict get $choice failed]
} -result {{1.60 1.70 1.75 1.80 1.90 1.95} {-40 0 25 60 100 125} {{{vdd 1.70 1.80 1.75 midpoint}} {}} {}}

test grid-6.4 {choose: a step at -33 C that no split can follow still misses at the finest spacing, named with its error; -20 C is never added} -body {
    set body {-20.0 + 3.0 * $v + 0.05 * $t + ($t > -33 ? 0.0 : 0.3)}
    set choice [grid::choose [::t_grid::cfg] [list ::t_grid::leaf $body]]
    set failed [dict get $choice failed]
    list [llength $failed] [lsort -unique [lmap row $failed {dict get $row temp_c}]] [expr {-20 in [dict get $choice temps]}] \
        [lrange [dict get $choice temps] 0 3] [lmap p [dict get $choice passes] {dict get $p splits}] [lindex [grid::failures $failed] 0]
} -result {9 -30 0 {-40 -33.34 -26.67 0} {{{temp -40 0 -26.67 third}} {{temp -40 -26.67 -33.34 midpoint}} {}} {s1 at 1.65 V, -30 C: model 7.542e-08 W, leaf decks 6.493e-08 W (+16.16%), bound 3.246e-09 W}}

test grid-6.5 {choose: the 1/T axis on the same leaf values asks only for points the first axis did not run} -body {
    set ::t_grid::asked 0
    set body {-20.0 + 3.0 * $v + 0.05 * $t + ($t > -33 ? 0.0 : 0.3)}
    set first [grid::choose [::t_grid::cfg] [list ::t_grid::leaf $body]]
    set before [dict size [dict get $first known s1]]
    set ::t_grid::asked 0
    set second [grid::choose [::t_grid::cfg temp_axis inverse_kelvin] [list ::t_grid::leaf $body] [dict get $first known]]
    list [expr {[llength [dict get $second failed]] > 0}] [expr {$::t_grid::asked == [dict size [dict get $second known s1]] - $before}]
} -result {1 1}

test grid-6.6 {choose: a start grid with a held-out value beside a grid value fails by name} -body {
    grid::choose [::t_grid::cfg held_out {{1.65 -20} {1.94 112}}] {::t_grid::leaf 0}
} -returnCodes error -result {grid rule: the start grid's VDDs 1.60, 1.70, 1.80, 1.90, 1.95 leave held-out 1.94 beside a grid value}

# --- the report ---------------------------------------------------------------------

namespace eval ::t_grid {
    # A model as insitu::build gives it, from the rule on a made-up state
    # whose ln(leakage) bends over 25 to 60 C, for both axes.
    proc model {} {
        set body {-20.0 + 3.0 * $v + 0.05 * $t + ($t > 25 && $t < 60 ? 0.08 * (1 - (($t - 42.5) / 17.5) ** 2) : 0)}
        set items {{csb0=1} {s1 2} s1 {s1 2}}
        set choices [dict create]
        set known {}
        foreach axis {celsius inverse_kelvin} {
            set choice [grid::choose [cfg temp_axis $axis items $items] [list ::t_grid::leaf $body] $known]
            set known [dict get $choice known]
            dict set choices $axis [dict remove $choice known]
        }
        set axis [insitu::pick_axis $choices]
        set spent [list [dict create label "leaf decks of the grid rule, call 1" decks 1 points 300 core_s 12.5]]
        dict create states {s1 {kind pinv}} runs {} a1 {} worst {} array {} corner v1p80_t25 gmin 1e-17 gmin_rows {} \
            grid [dict create axis $axis vdds [dict get $choices $axis vdds] temps [dict get $choices $axis temps] \
                choices $choices spent $spent items $items] \
            scan [dict get $choices $axis rows] combos {{csb0 1}}
    }
    variable mcfg [dict create grid_vdd_v {1.60 1.70 1.80 1.90 1.95} grid_temp_c {-40 0 25 60 100 125} \
        held_out {{1.65 -20} {1.85 42} {1.93 112}} retired_held_out {{1.75 40}} scan_vdd_v {1.65 1.75 1.93} \
        scan_step_c 5 finest_vdd_v 0.0125 finest_temp_c 5 step_vdd_v 1e-4 a1_rel 0.05]
}

test grid-7.1 {grid_md: the passes of both axes, the axis kept and why, each held-out value's place in its final interval, the cost} -body {
    set lines [report::grid_md [::t_grid::model] $::t_grid::mcfg]
    list [lsearch -inline $lines {Kept:*}] [lsearch -inline $lines {| 1.85 | 42 |*}] [lsearch -inline $lines {| all |*}] \
        [llength [lsearch -all $lines {| 2 |*}]]
} -result {{Kept: ln(leakage) bilinear in VDD and T, because both meet the bound, it with 35 grid points against 40.} {| 1.85 | 42 | 1.80 to 1.90 | 0.500 | 25 to 48.33 | 0.729 |} {| all | 1 | | 12.5 |} 2}

test grid-7.2 {scan_md and scan_totals_csv: each written combination's worst point and its total at every scan point} -body {
    set model [::t_grid::model]
    set lines [report::scan_md $model $::t_grid::mcfg tt_025C_1v80]
    set csv [split [string trim [report::scan_totals_csv $model r1]] \n]
    list [lsearch -inline $lines {| csb0=1 |*}] [string match {# Generated by bin/skleakmap macro model*run r1*} [lindex $csv 0]] \
        [expr {[llength $csv] - 2 == [llength [lsearch -all [lmap row [dict get $model scan] {dict get $row item}] csb0=1]]}]
} -result {{| csb0=1 | -3.422% | 1.85 | 35 | mixed | pass |} 1 1}

cleanupTests
