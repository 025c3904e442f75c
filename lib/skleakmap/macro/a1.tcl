# THE HELD-OUT POINTS

# The held-out points of A1, a list of {mode {vdd temp}}. modes: the
# combinations of the mode pins with the clocks low and the alternating
# pattern, in macro::modes' order. With full every combination takes every
# held-out point; else combination k takes the held-out point that
# a1_ci_held_out gives at k (an index into held_out).
proc insitu::a1_sample {modes mcfg full} {
    set held [dict get $mcfg held_out]
    set out {}
    if {$full} {
        foreach mode $modes {
            foreach point $held {
                lappend out [list $mode $point]
            }
        }
        return $out
    }
    set picks [dict get $mcfg a1_ci_held_out]
    if {[llength $picks] != [llength $modes]} {
        util::fail "config/macro.tcl: a1_ci_held_out gives [llength $picks] held-out points for [llength $modes] combinations of the mode pins"
    }
    foreach mode $modes pick $picks {
        if {![string is integer -strict $pick] || $pick < 0 || $pick >= [llength $held]} {
            util::fail "config/macro.tcl: a1_ci_held_out entry '$pick' is no index of the [llength $held] held-out points"
        }
        lappend out [list $mode [lindex $held $pick]]
    }
    return $out
}

# The A1 runs at the held-out points, at the leaf decks' gmin: a command
# prefix for macro::study. sample: insitu::a1_sample's.
proc insitu::a1_plan {ctx mcfg sample full dir corner_gmin standby} {
    set leaf [insitu::leaf_gmin $ctx $mcfg $standby $corner_gmin $dir $full]
    set gmin [dict get $leaf gmin]
    set out {}
    set k 0
    foreach item $sample {
        lassign $item mode point
        lassign $point vdd temp
        set run [macro::quasi_static a1_[incr k] $mode $gmin]
        dict set run vdd_v $vdd
        dict set run temp_c $temp
        dict set run label "[macro::mode_text $mode], gmin [format %g $gmin], at [format %g $vdd] V, [format %g $temp] C"
        lappend out $run
    }
    return [dict create runs $out info $leaf]
}

# A1 at the held-out points: each A1 run (macro::study's extra) against
# the model of its mode's nominal run. by_text: mode text -> the model's
# run; tables: state id -> table. Returns rows of mode vdd_v temp_c gmin
# run and model::a1's figures.
proc insitu::a1_rows {extra by_text tables mcfg} {
    set a1 {}
    foreach x $extra {
        set text [macro::mode_text [dict get $x mode]]
        if {![dict exists $by_text $text]} {
            util::fail "macro model: A1 run [dict get $x label] has no nominal run of its mode"
        }
        if {[dict exists $x error]} {
            util::fail "macro model: A1 run [dict get $x label] failed: [dict get $x error]"
        }
        set model_w [model::mode_at [dict get $by_text $text counts] $tables [dict get $x vdd_v] [dict get $x temp_c]]
        lappend a1 [dict merge [dict create mode [dict get $x mode] vdd_v [dict get $x vdd_v] temp_c [dict get $x temp_c] \
            gmin [dict get $x gmin] run [dict get $x made_by]] \
            [model::a1 $model_w [dict get $x leakage p_w] [dict get $x vdd_v] [dict get $mcfg a1_rel] [dict get $mcfg a1_abs_a]]]
    }
    return $a1
}

# THE WORST SCAN POINTS

# A whole-macro run of each combination of the mode pins at its worst scan
# point (the scan row of greatest |error|), against the model. combos:
# insitu::combinations'; rows: the kept grid's last scan. Returns rows as
# insitu::a1_rows gives them with scan_error_pct and kind.
proc insitu::worst_scan {ctx combos by_text tables rows gmin mcfg} {
    set greatest [insitu::greatest_error $rows]
    set worst_runs {}
    set k 0
    dict for {pins combo_runs} $combos {
        set item [insitu::pins_text $pins]
        if {![dict exists $greatest $item]} {
            util::fail "macro model: the scan judged no point of $item"
        }
        set row [dict get $greatest $item]
        set mode [dict create pins $pins clocks [dict map {clock level} [dict get [lindex $combo_runs 0] mode clocks] {expr 0}] pattern alternating]
        if {![dict exists $by_text [macro::mode_text $mode]]} {
            util::fail "macro model: no nominal run of [macro::mode_text $mode] for its worst scan point"
        }
        set run [macro::quasi_static worst_[incr k] $mode $gmin]
        dict set run vdd_v [dict get $row vdd_v]
        dict set run temp_c [dict get $row temp_c]
        dict set run label "[macro::mode_text $mode], gmin [format %g $gmin], at [format %g [dict get $row vdd_v]] V, [format %g [dict get $row temp_c]] C, its worst scan point"
        dict set run scan $row
        lappend worst_runs $run
    }
    set worst {}
    foreach x [macro::direct $ctx $worst_runs "whole-macro runs at the worst scan points"] {
        if {[dict exists $x error]} {
            util::fail "macro model: [dict get $x label] failed: [dict get $x error]"
        }
        set model_w [model::mode_at [dict get $by_text [macro::mode_text [dict get $x mode]] counts] $tables [dict get $x vdd_v] [dict get $x temp_c]]
        lappend worst [dict merge [dict create mode [dict get $x mode] vdd_v [dict get $x vdd_v] temp_c [dict get $x temp_c] \
            gmin [dict get $x gmin] run [dict get $x made_by] scan_error_pct [grid::error_pct [dict get $x scan]] kind [dict get $x scan kind]] \
            [model::a1 $model_w [dict get $x leakage p_w] [dict get $x vdd_v] [dict get $mcfg a1_rel] [dict get $mcfg a1_abs_a]]]
    }
    return $worst
}

# THE ARRAY ITEM

# The array item on the standby run of each pattern, judged at the
# array's own scale: the tile decks (insitu::tile_decks) at the held-out
# points against the model of their bitcell state. Returns rows of pattern
# state stored temp_c and insitu::array_row's figures.
proc insitu::array_item {ctx states by_text tables gmin mcfg dir} {
    set standby {}
    foreach pattern {zero alternating} {
        set text [macro::mode_text [macro::standby $ctx $pattern 0]]
        if {![dict exists $by_text $text]} {
            util::fail "macro model: no standby run with the $pattern pattern for the array item"
        }
        lappend standby [dict get $by_text $text]
    }
    lassign [dict get $mcfg array_tile] tile_rows tile_cols
    set cases [insitu::tile_decks $ctx $states $standby $tile_rows $tile_cols [dict get $mcfg held_out] $gmin]
    set texts [dict create]
    set expect [dict create]
    set k 0
    foreach c $cases {
        dict set texts tile[incr k] [dict get $c text]
        dict set expect tile$k [dict get $c names]
    }
    set res [ngspice::run_decks $texts $expect "set ngbehavior=hsa\nset ng_nomodcheck\n" [file join $dir tile] "array item"]
    set bitcell [dict get $ctx kinds bitcell]
    set array_cells [dict create]
    foreach r $standby {
        set n 0
        dict for {id count} [dict get $r counts] {
            if {[dict get $states $id kind] eq $bitcell} { incr n $count }
        }
        dict set array_cells [dict get $r pattern] $n
    }
    set array {}
    set k 0
    foreach c $cases {
        set vals [dict get $res tile[incr k] vals]
        foreach point [dict get $mcfg held_out] {
            lassign $point vdd temp
            set tile_direct [dict get $vals [deck::reading [insitu::point_id $vdd $temp] power tile w]]
            set tile_model [expr {[dict get $c cells] * [model::at [dict get $tables [dict get $c id]] $vdd $temp]}]
            lappend array [dict merge [dict create pattern [dict get $c pattern] state [dict get $c id] \
                stored [insitu::stored $ctx [dict get $states [dict get $c id]]] temp_c $temp] \
                [insitu::array_row $tile_model $tile_direct [dict get $c cells] [dict get $array_cells [dict get $c pattern]] $vdd [dict get $mcfg a1_rel] [dict get $mcfg a1_abs_a]]]
        }
    }
    return $array
}

# The array item: for each data pattern's standby run, each in-situ state
# of the bitcell as a rows x cols tile of the kit's cells wired as in the
# array (bitlines a column, wordlines a row), every port held at its
# in-situ level, run at the held-out points. Returns {id pattern cells
# text names} per case.
proc insitu::tile_decks {ctx states runs rows cols held_out gmin} {
    set bitcell [dict get $ctx kinds bitcell]
    set text [macro::block_text [util::read_file [dict get $ctx netlist]] [dict get $ctx netlist] $bitcell]
    set points [lmap p $held_out {dict create id [insitu::point_id {*}$p] vdd_v [lindex $p 0] temp_c [lindex $p 1]}]
    set out {}
    foreach r $runs {
        dict for {id count} [dict get $r counts] {
            set state [dict get $states $id]
            if {[dict get $state kind] ne $bitcell} continue
            set sources [dict create]
            set counted [dict create]
            set instances {}
            set nodesets [dict create]
            for {set row 0} {$row < $rows} {incr row} {
                for {set col 0} {$col < $cols} {incr col} {
                    set nodes {}
                    foreach port [dict get $state ports] {
                        lassign $port name role share
                        if {$role eq "ground"} {
                            lappend nodes 0
                            continue
                        }
                        switch -glob -- $name {
                            bl* - br* { set node "c${col}_[deck::id $name]" }
                            wl* { set node "r${row}_[deck::id $name]" }
                            default { set node [deck::id $name] }
                        }
                        lappend nodes $node
                        dict set sources $node $share
                        if {$role in {supply counted}} {
                            dict set counted $node 1
                        }
                    }
                    lappend instances [list x${row}_$col $nodes $bitcell]
                    foreach net [dict get $state internal] {
                        lassign $net name share volts
                        dict set nodesets "x${row}_$col.$name" [expr {$volts / [dict get $ctx vdd_v]}]
                    }
                }
            }
            set circuit [dict create title "[dict get $ctx name] array item: $rows x $cols $bitcell in state $id ([dict get $r pattern])" \
                scale [dict get $ctx scale] cards [dict get $ctx cards] subckts $text gmin $gmin \
                sources [lmap {node share} $sources {list $node $share}] instances $instances \
                nodesets $nodesets groups [list [list tile [dict keys $counted]]]]
            lassign [deck::held $circuit $points] deck_text names
            lappend out [dict create id $id pattern [dict get $r pattern] cells [expr {$rows * $cols}] text $deck_text names $names]
        }
    }
    return $out
}

# A1 of the array item at the array's own scale: the tile's model and
# direct figures times the array's bitcell count over the tile's, so that
# the floor of 10 pA x VDD, which is fixed, does not govern where the
# array's total would be judged by 5%.
proc insitu::array_row {tile_model_w tile_direct_w cells array_cells vdd rel abs_a} {
    if {$cells < 1 || $array_cells < 1} {
        util::fail "array item: $array_cells cells in the array, $cells in the tile"
    }
    set scale [expr {double($array_cells) / $cells}]
    return [dict merge [dict create cells $cells array_cells $array_cells vdd_v $vdd tile_model_w $tile_model_w tile_direct_w $tile_direct_w] \
        [model::a1 [expr {$scale * $tile_model_w}] [expr {$scale * $tile_direct_w}] $vdd $rel $abs_a]]
}

# The stored bit of a bitcell state: the level of its data node.
proc insitu::stored {ctx state} {
    set data [string tolower [dict get $ctx kinds latched [dict get $ctx kinds bitcell] data]]
    foreach net [dict get $state internal] {
        lassign $net name share
        if {[string tolower $name] eq $data} {
            return [expr {$share > 0.5 ? 1 : 0}]
        }
    }
    util::fail "bitcell state: no level of its data node $data"
}

# THE VERDICT

# Per combination of the mode pins: the mean of its runs' model at the
# corner and of their direct runs (only: clocks and pattern of the runs
# taken, all when empty), the least and greatest run, and A1: pass, miss,
# or "not run" where this run has no held-out point or no worst scan point
# of the combination. A1 misses when a held-out point or the worst scan
# point misses.
proc run::macro_combinations {model {only {}}} {
    set out {}
    dict for {pins runs} [insitu::combinations [dict get $model runs] $only] {
        set values [dict create]
        foreach r $runs {
            dict set values [dict get $r label] [dict get $r corner_w]
        }
        lassign [model::extremes $values] least least_w greatest greatest_w
        set rows [lmap row [dict get $model a1] {expr {[dict get $row mode pins] eq $pins ? $row : [continue]}}]
        set worst [lmap row [dict get $model worst] {expr {[dict get $row mode pins] eq $pins ? $row : [continue]}}]
        if {![llength $rows] || ![llength $worst]} {
            set a1 "not run"
        } elseif {[llength [lmap row [concat $rows $worst] {expr {[dict get $row ok] ? [continue] : $row}}]]} {
            set a1 miss
        } else {
            set a1 pass
        }
        set model_w [util::mean [dict values $values]]
        set comment [list "The model [expr {[llength $runs] == 1 ? "of one run" : "averaged over [llength $runs] runs"}]: [join [lmap r $runs {macro::setting_text [dict get $r mode]}] {; }]."]
        if {$a1 eq "not run"} {
            lappend comment "A1 was not run on this combination in this run."
        } else {
            set held [run::macro_worst_row $rows]
            lappend comment [format "A1 %s at the quasi-static level: worst error %+.2f%% at %d held-out point(s) (%g V, %g C), %+.2f%% at the worst scan point (%g V, %g C)." $a1 \
                [dict get $held error_pct] [llength $rows] [dict get $held vdd_v] [dict get $held temp_c] \
                [dict get [lindex $worst 0] error_pct] [dict get [lindex $worst 0] vdd_v] [dict get [lindex $worst 0] temp_c]]
        }
        lappend out [dict create pins $pins runs [llength $runs] model_w $model_w \
            direct_w [util::mean [lmap r $runs {dict get $r direct_w}]] least [list $least $least_w] \
            greatest [list $greatest $greatest_w] a1 $a1 worst [run::macro_worst_row $rows] comment $comment]
    }
    return $out
}

# The combinations written to the Liberty and those left out: a
# combination that misses A1 at any held-out point is left out.
proc run::macro_written {combos} {
    set written {}
    set left {}
    foreach c $combos {
        if {[dict get $c a1] eq "miss"} {
            lappend left $c
        } else {
            lappend written $c
        }
    }
    return [list $written $left]
}

# The row of greatest |error| of A1 rows; ties keep the first given.
proc run::macro_worst_row {rows} {
    set worst ""
    foreach row $rows {
        if {$worst eq "" || abs([dict get $row error_pct]) > abs([dict get $worst error_pct])} { set worst $row }
    }
    return $worst
}

# A mode's key in signoff/pending: brief:macro-a1:csb0=0,csb1=1,web0=0.
proc insitu::a1_key {pins} {
    return "brief:macro-a1:[join [lmap {pin level} $pins {string cat $pin = $level}] ,]"
}

# A row judged afresh against A1's bound from its own figures: rel of the
# reference or abs_a x VDD, whichever is larger. Returns {ok error_pct
# bound_w}; a reference not above zero fails.
proc insitu::a1_judge {model_w ref_w vdd rel abs_a what} {
    foreach value [list $model_w $ref_w $vdd] {
        if {![string is double -strict $value]} {
            util::fail "$what: '$value' is no number"
        }
    }
    if {!($ref_w > 0.0)} {
        util::fail "$what: the reference is [format %.4g $ref_w] W, not above zero"
    }
    set bound [expr {max($rel * $ref_w, $abs_a * $vdd)}]
    return [list [expr {abs($model_w - $ref_w) <= $bound}] [expr {100.0 * ($model_w - $ref_w) / $ref_w}] $bound]
}

# A1 of a macro model run, judged afresh from its figures (checks, as
# run::macro_checks reads them) against the pending list (rows of the
# file pending). Each part prints its own verdict:
#   SCAN      every item of the scan (each written combination's total
#             and each of its states) at its worst point, model against
#             leaf decks;
#   A1        every written combination at one held-out point at least,
#             and at its worst scan point, model against the whole macro;
#             a combination that misses is left out of the Liberty and
#             must stand in the pending list, and no listed one passes;
#   ARRAY     the array item at every held-out point, at the array's scale;
# and at least one mode is written. Returns 1 when a part fails.
proc insitu::a1_verdict {checks pending rows} {
    set rel [dict get $checks a1_rel]
    set abs_a [dict get $checks a1_abs_a]
    set fails {}
    puts "A1 of the macro model, run [dict get $checks run]"

    # scan
    set scan [dict get $checks scan]
    foreach key {axis vdds temps points items worst} {
        if {![dict exists $scan $key]} {
            util::fail "checks of run [dict get $checks run]: the scan has no $key; rerun bin/skleakmap macro model"
        }
    }
    set scan_fails 0
    puts "  scan: [dict get $scan points] points, [dict get $scan items] items, [model::axis_text [dict get $scan axis]], VDD {[join [dict get $scan vdds] { }]} V, T {[join [dict get $scan temps] { }]} C"
    if {![llength [dict get $scan worst]] || [llength [dict get $scan worst]] != [dict get $scan items]} {
        lappend fails "the scan judged [llength [dict get $scan worst]] of [dict get $scan items] items"
        incr scan_fails
    }
    foreach row [dict get $scan worst] {
        set what "scan: [expr {[dict exists $row name] ? [dict get $row name] : [dict get $row item]}] at [format %g [dict get $row vdd_v]] V, [format %g [dict get $row temp_c]] C"
        set bound [expr {max($rel * abs([dict get $row leaf_w]), $abs_a * [dict get $row vdd_v])}]
        if {abs([dict get $row model_w] - [dict get $row leaf_w]) > $bound} {
            set line [format "%s: model %.5g W, leaf decks %.5g W, bound %.4g W" $what [dict get $row model_w] [dict get $row leaf_w] $bound]
            puts "  MISS $line"
            lappend fails "the scan misses: $line"
            incr scan_fails
        }
    }
    puts [expr {$scan_fails ? "  SCAN FAIL" : "  SCAN PASS"}]

    # held-out points and worst scan points
    set a1_fails 0
    foreach {part label} {a1 "held-out" worst "worst scan point"} {
        foreach row [dict get $checks $part] {
            set text [format "%-44s %-16s %5g V %6g C" [macro::mode_text [dict get $row mode]] $label [dict get $row vdd_v] [dict get $row temp_c]]
            lassign [insitu::a1_judge [dict get $row model_w] [dict get $row direct_w] [dict get $row vdd_v] $rel $abs_a $text] ok error bound
            puts [format "  %s  model %.5g W  direct %.5g W  %+.3f%%  %s" $text [dict get $row model_w] [dict get $row direct_w] $error [expr {$ok ? "pass" : "MISS"}]]
        }
    }
    foreach c [dict get $checks combinations] {
        set key [insitu::a1_key [dict get $c pins]]
        set held [lmap row [dict get $checks a1] {expr {[dict get $row mode pins] eq [dict get $c pins] ? $row : [continue]}}]
        set worst [lmap row [dict get $checks worst] {expr {[dict get $row mode pins] eq [dict get $c pins] ? $row : [continue]}}]
        set missed 0
        foreach row [concat $held $worst] {
            lassign [insitu::a1_judge [dict get $row model_w] [dict get $row direct_w] [dict get $row vdd_v] $rel $abs_a "A1 of [dict get $c pins]"] ok
            if {!$ok} { set missed 1 }
        }
        if {![llength $held] || ![llength $worst]} {
            lappend fails "[insitu::pins_text [dict get $c pins]]: A1 ran at [llength $held] held-out and [llength $worst] worst scan points; each combination needs one of each"
            incr a1_fails
        } elseif {$missed} {
            if {![dict exists $rows $key]} {
                lappend fails "[insitu::pins_text [dict get $c pins]] misses A1 and is not listed in $pending as $key"
                incr a1_fails
            }
        } elseif {[dict exists $rows $key]} {
            lappend fails "$pending lists $key, which meets A1 in this run: remove the row"
            incr a1_fails
        }
        if {$missed != ([dict get $c a1] eq "miss")} {
            lappend fails "[insitu::pins_text [dict get $c pins]] is recorded as '[dict get $c a1]', its rows say otherwise"
            incr a1_fails
        }
    }
    if {[dict get $checks written] == 0} {
        lappend fails "every mode is left out of the Liberty"
        incr a1_fails
    }
    puts [expr {$a1_fails ? "  A1 FAIL" : "  A1 PASS"}]

    # array item
    set array_fails 0
    foreach row [dict get $checks array] {
        set text [format "array item %-11s %s (stored %d) %5g V %6g C" [dict get $row pattern] [dict get $row state] [dict get $row stored] [dict get $row vdd_v] [dict get $row temp_c]]
        lassign [insitu::a1_judge [dict get $row model_w] [dict get $row direct_w] [dict get $row vdd_v] $rel $abs_a $text] ok error bound
        set limb [expr {$rel * [dict get $row direct_w] >= $abs_a * [dict get $row vdd_v] ? "[format %g [expr {100 * $rel}]]%" : "the 10 pA x VDD floor"}]
        set line [format "%s  at %d cells: model %.5g W  direct %.5g W  %+.3f%%, %s governs" $text [dict get $row array_cells] [dict get $row model_w] [dict get $row direct_w] $error $limb]
        puts "  $line  [expr {$ok ? "pass" : "MISS"}]"
        if {!$ok} {
            lappend fails "the array item misses A1: $line"
            incr array_fails
        }
    }
    if {![llength [dict get $checks array]]} {
        lappend fails "the run has no array item"
        incr array_fails
    }
    puts [expr {$array_fails ? "  ARRAY FAIL" : "  ARRAY PASS"}]

    foreach f $fails {
        puts "  $f"
    }
    puts [expr {[llength $fails] ? "MACRO-A1 FAIL" : "MACRO-A1 PASS"}]
    return [expr {[llength $fails] ? 1 : 0}]
}
