# THE GRID AND ITS SCAN

# The runs of each combination of the mode pins that is written: pins ->
# list of runs. only: the clocks and pattern of the runs written (every
# run when empty).
proc insitu::combinations {runs only} {
    set out [dict create]
    foreach r $runs {
        if {[llength $only] && ([dict get $r mode clocks] ne [dict get $only clocks] || [dict get $r mode pattern] ne [dict get $only pattern])} continue
        dict lappend out [dict get $r mode pins] $r
    }
    return $out
}

# The mode pins as a short text: "csb0=1 csb1=1 web0=1".
proc insitu::pins_text {pins} {
    return [join [lmap {pin level} $pins {string cat $pin = $level}] " "]
}

# The scan's items: each written combination's total (the mean over its
# runs of count x each state) and each of their states at its greatest
# count in a written run. A state is judged at its count, as the array
# item is, because alone a bitcell leaks well under the floor of
# 10 pA x VDD, which would pass any error of its interpolation.
# combos: insitu::combinations'.
proc insitu::scan_items {combos} {
    set items [dict create]
    set states [dict create]
    dict for {pins runs} $combos {
        set counts [dict create]
        foreach r $runs {
            dict for {id count} [dict get $r counts] {
                if {![dict exists $states $id] || $count > [dict get $states $id]} {
                    dict set states $id $count
                }
                if {![dict exists $counts $id]} { dict set counts $id 0.0 }
                dict set counts $id [expr {[dict get $counts $id] + double($count) / [llength $runs]}]
            }
        }
        dict set items [insitu::pins_text $pins] $counts
    }
    foreach id [lsort -dictionary [dict keys $states]] {
        dict set items $id [dict create $id [dict get $states $id]]
    }
    return $items
}

# The temperature axis kept: of those whose grid meets the scan, the one
# with fewer grid points (then fewer passes, then celsius); when neither
# meets it, the one with fewer missed rows. choices: axis -> grid::choose's.
proc insitu::pick_axis {choices} {
    set best ""
    foreach axis {celsius inverse_kelvin} {
        if {![dict exists $choices $axis]} continue
        set c [dict get $choices $axis]
        set key [list [expr {[llength [dict get $c failed]] ? 1 : 0}] [llength [dict get $c failed]] \
            [expr {[llength [dict get $c vdds]] * [llength [dict get $c temps]]}] [llength [dict get $c passes]]]
        if {$best eq "" || [insitu::before $key $best_key]} {
            set best $axis
            set best_key $key
        }
    }
    if {$best eq ""} {
        util::fail "grid rule: no temperature axis was tried"
    }
    return $best
}

# Whether one list of numbers sorts before another, element by element.
proc insitu::before {a b} {
    foreach x $a y $b {
        if {$x < $y} { return 1 }
        if {$x > $y} { return 0 }
    }
    return 0
}

# The row of greatest |error| among the rows of each item, error being the
# model against the leaf value in percent; ties keep the first given.
proc insitu::greatest_error {rows} {
    set out [dict create]
    foreach row $rows {
        set error [grid::error_pct $row]
        if {$error eq ""} continue
        set item [dict get $row item]
        if {![dict exists $out $item] || abs($error) > abs([grid::error_pct [dict get $out $item]])} {
            dict set out $item $row
        }
    }
    return $out
}

# THE MODEL OF A STUDY

# The model of a study (macro::study with its in-situ runs and the A1
# runs as extra): the in-situ states of every run; the grid of each
# temperature axis by the rule (grid::choose) and the axis kept; each
# run's table; A1 at the held-out points; a whole-macro run of each
# written combination at its worst scan point; the array item. only: the
# clocks and pattern of the runs written. Returns a dict: states runs a1
# worst array corner gmin gmin_rows settle grid (axis vdds temps choices
# spent) scan (rows of the kept grid's last scan).
proc insitu::build {ctx study mcfg dir only} {
    variable spent
    set spent {}
    set rules [dict get $mcfg blocks]
    set gmin [dict get $study extra_info gmin]
    set corner [insitu::point_id [dict get $ctx vdd_v] [dict get $ctx temp_c]]
    if {[lsearch -exact -real [dict get $mcfg grid_vdd_v] [dict get $ctx vdd_v]] < 0 || [lsearch -exact -real [dict get $mcfg grid_temp_c] [dict get $ctx temp_c]] < 0} {
        util::fail "macro model: the corner [dict get $ctx corner] is no point of the bias grid"
    }

    # in-situ states of every nominal run
    set ids [dict create]
    set states [dict create]
    set runs {}
    foreach r [dict get $study runs] {
        set groups [insitu::run_states $ctx $r $rules]
        set counts [dict create]
        set blocks [dict create]
        dict for {key g} $groups {
            if {![dict exists $ids $key]} {
                set id s[expr {[dict size $ids] + 1}]
                dict set ids $key $id
                dict set states $id [dict create kind [lindex $key 0] ports [dict get $g ports] internal [dict get $g internal]]
            }
            set id [dict get $ids $key]
            dict set counts $id [dict get $g count]
            dict set blocks $id [dict get $g blocks]
        }
        lappend runs [dict create label [macro::mode_text [dict get $r mode]] mode [dict get $r mode] pattern [dict get $r mode pattern] \
            direct_w [dict get $r leakage p_w] direct_gmin [dict get $r gmin] counts $counts blocks $blocks run [dict get $r made_by]]
    }
    set combos [insitu::combinations $runs $only]
    if {![dict size $combos]} {
        util::fail "macro model: no run has the clocks and pattern written ([macro::setting_text [dict merge {pins {}} $only]])"
    }
    set items [insitu::scan_items $combos]

    # the grid of each temperature axis
    set point_id [list insitu::point_id]
    set known [dict create]
    set choices [dict create]
    foreach axis {celsius inverse_kelvin} {
        set cfg [dict create vdds [dict get $mcfg grid_vdd_v] temps [dict get $mcfg grid_temp_c] temp_axis $axis \
            held_out [dict get $mcfg held_out] scan_vdd_v [dict get $mcfg scan_vdd_v] scan_step_c [dict get $mcfg scan_step_c] \
            finest_vdd_v [dict get $mcfg finest_vdd_v] finest_temp_c [dict get $mcfg finest_temp_c] \
            step_vdd_v [dict get $mcfg step_vdd_v] step_temp_c [dict get $mcfg step_temp_c] \
            rel [dict get $mcfg a1_rel] abs_a [dict get $mcfg a1_abs_a] items $items point_id $point_id]
        set first [llength $spent]
        set choice [grid::choose $cfg [list insitu::leaf_pass $ctx $states $gmin [file join $dir leaf]] $known]
        set known [dict get $choice known]
        dict set choices $axis [dict merge [dict remove $choice known] [dict create calls [lrange $spent $first end]]]
    }
    set axis [insitu::pick_axis $choices]
    set choice [dict get $choices $axis]
    set vdds [dict get $choice vdds]
    set temps [dict get $choice temps]
    set points [insitu::points $vdds $temps]

    # every mode settled at the leaf gmin over the grid kept
    set finer [insitu::leaf_leakage $ctx $states $points [expr {$gmin / 10.0}] [file join $dir leaf_finer] "leaf decks at a tenfold smaller gmin"]
    set counts [dict create]
    foreach r $runs {
        dict set counts [dict get $r label] [dict get $r counts]
    }
    set settle [insitu::worst_shift [insitu::totals $counts $known $points] [insitu::totals $counts $finer $points]]
    lassign $settle shift mode worst_point
    if {$shift >= [dict get $mcfg gmin_settle_pct]} {
        util::fail "macro model: at the leaf gmin [format %g $gmin] the total of $mode moves [format %.3f $shift]% at $worst_point for a tenfold smaller gmin, over the limit [dict get $mcfg gmin_settle_pct]%"
    }

    # tables and the corner's breakdown
    set tables [model::state_tables $vdds $temps $known $point_id $axis]
    set runs [lmap r $runs {
        set table [model::mode_table $vdds $temps [dict get $r counts] $known $point_id $axis]
        dict set r table $table
        dict set r corner_w [model::at_grid $table [dict get $ctx vdd_v] [dict get $ctx temp_c]]
        dict set r breakdown [model::breakdown [dict get $r blocks] $known $corner]
        set sum [tcl::mathop::+ 0.0 {*}[dict values [dict get $r breakdown]]]
        if {abs($sum - [dict get $r corner_w]) > 1e-9 * abs([dict get $r corner_w])} {
            util::fail "macro model: the blocks of [dict get $r label] sum to $sum W, the model to [dict get $r corner_w] W"
        }
        set r
    }]
    set by_text [dict create]
    foreach r $runs {
        dict set by_text [dict get $r label] $r
    }

    # A1 at the held-out points and the worst scan points, the array item
    set a1 [insitu::a1_rows [dict get $study extra] $by_text $tables $mcfg]
    set rows [dict get $choice rows]
    set worst [insitu::worst_scan $ctx $combos $by_text $tables $rows $gmin $mcfg]
    set array [insitu::array_item $ctx $states $by_text $tables $gmin $mcfg $dir]

    set state_w [dict map {id by_point} $known {dict get $by_point $corner}]
    return [dict create states $states state_w $state_w runs $runs a1 $a1 worst $worst array $array corner $corner \
        gmin $gmin gmin_rows [dict get $study extra_info rows] settle $settle \
        grid [dict create axis $axis vdds $vdds temps $temps choices $choices spent $spent items $items] \
        scan $rows combos [dict keys $combos]]
}

# The model stage: the direct runs (gmin study, the set, A1's held-out
# points) with their report (macro_direct.md in out), the model
# (insitu::build), the candidate Liberty of the combinations that meet
# A1, the fast netlist signoff includes (NAME.sp), the figures the
# Liberty checks read (checks.tcl), the scan totals and the report
# (macro_model.md).
proc macro::model_stage {run_id kit corner name full mcfg out} {
    set ctx [macro::context $kit $corner $name [file join $out netlist]]
    dict set ctx run $run_id
    set ctx [macro::configured $ctx $mcfg]
    set combinations [lmap m [macro::modes $ctx alternating] {
        expr {[lsort -unique [dict values [dict get $m clocks]]] eq "0" ? $m : [continue]}
    }]
    set sample [insitu::a1_sample $combinations $mcfg $full]
    set study [macro::study $ctx $full [list insitu::a1_plan $ctx $mcfg $sample $full $out] 0]
    dict set study run $run_id
    dict set study verb "macro model"
    util::write_file [file join $out macro_direct.md] [macro::report_md $ctx $study]

    # the sample writes every combination at one clock combination and
    # pattern, the whole set the mean over every clock and pattern
    set only [expr {$full ? {} : [dict remove [lindex $combinations 0] pins]}]
    set model [insitu::build $ctx $study $mcfg $out $only]
    set combos [run::macro_combinations $model $only]
    lassign [run::macro_written $combos] written left

    # the candidate Liberty
    set lib_path [file join $out [macro::lib_name $name $corner].candidate.lib]
    set modes [macro::write_candidate $lib_path $kit $ctx $model $written $full $run_id]

    # the netlist signoff includes, its ground net named gnd again as shipped
    set fast [macro::rename_net [util::read_file [dict get $ctx netlist]] $macro::ground_net [dict get $ctx pins ground] [dict get $ctx netlist]]
    util::write_file [file join $out $name.sp] "* $name in the fast exact form, written by bin/skleakmap macro model in run $run_id\n.option scale=[format %.15g [dict get $ctx scale]]\n[dict get $ctx cards]\n$fast"

    # the figures the checks read
    set scan [dict create axis [dict get $model grid axis] vdds [dict get $model grid vdds] temps [dict get $model grid temps] \
        points [llength [lsort -unique [lmap row [dict get $model scan] {dict get $row point}]]] items [dict size [dict get $model grid items]] \
        worst [lmap row [dict values [grid::worst [dict get $model scan]]] {
            set item [dict get $row item]
            dict set row name [expr {[dict exists $model states $item] ? \
                "state $item ([dict get $model states $item kind]) x [dict get $model grid items $item $item]" : "the total of $item"}]
        }]]
    util::write_file [file join $out checks.tcl] "[list dict create run $run_id cell $name corner $corner \
        liberty [file tail $lib_path] written [llength $modes] vdd_v [dict get $ctx vdd_v] \
        a1_rel [dict get $mcfg a1_rel] a1_abs_a [dict get $mcfg a1_abs_a] \
        direct [lmap c $combos {list [dict get $c pins] [dict get $c direct_w]}] \
        combinations [lmap c $combos {dict remove $c comment}] a1 [dict get $model a1] worst [dict get $model worst] \
        array [dict get $model array] scan $scan \
        breakdown [lmap r [dict get $model runs] {list [dict get $r label] [dict get $r breakdown]}]]\n"
    # the in-situ states at the corner, for bin/skleakmap macro sigma
    util::write_file [file join $out states.tcl] "# Generated by bin/skleakmap macro model (lib/skleakmap/macro/model.tcl), run $run_id; do not edit.\n[list dict create \
        run $run_id cell $name corner $corner vdd_v [dict get $ctx vdd_v] temp_c [dict get $ctx temp_c] gmin [dict get $model gmin] \
        states [dict get $model states] state_w [dict get $model state_w] \
        runs [lmap r [dict get $model runs] {dict create label [dict get $r label] pins [dict get $r mode pins] clocks [dict get $r mode clocks] pattern [dict get $r pattern] blocks [dict get $r blocks] corner_w [dict get $r corner_w]}]]\n"
    util::write_file [file join $out scan_totals.csv] [report::scan_totals_csv $model $run_id]
    set md [report::macro_model_md $ctx $study $model $combos $mcfg $run_id $full]
    util::write_file [file join $out macro_model.md] $md
    puts $md
    return 0
}
