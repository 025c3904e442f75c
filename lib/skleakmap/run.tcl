namespace eval run {}

proc run::outdir {verb corner} {
    return [file join build $verb $corner]
}

proc run::library_name {libname corner} {
    return "skleakmap_${libname}__$corner"
}

# The output a cells run switches: the configured list's, or for a list
# named on the command line its own, so that a check of a few cells leaves
# the whole list's library in place.
proc run::cells_output {cfg} {
    if {[dict exists $cfg output]} {
        return [dict get $cfg output]
    }
    set corner [dict get $cfg corner]
    return [expr {[dict exists $cfg named] && [dict get $cfg named] ? "$corner-named" : $corner}]
}

proc run::written_path {cfg {dir ""}} {
    if {$dir eq ""} { set dir [run::outdir cells [run::cells_output $cfg]] }
    return [file join $dir [run::library_name [dict get $cfg library] [dict get $cfg corner]].lib]
}

proc run::candidate_path {cfg {dir ""}} {
    if {$dir eq ""} { set dir [run::outdir cells [run::cells_output $cfg]] }
    return [file join $dir [run::library_name [dict get $cfg library] [dict get $cfg corner]].candidate.lib]
}

# A staged run: body writes in the run folder (its path in the variable
# named by dirVar); the output's link is switched to it only when body
# returns 0. A failed run keeps its folder for its logs until the next run
# of the same output, and the link stays where it was.
proc run::staged {verb name run_id dirVar body} {
    upvar 1 $dirVar dir
    set dir [output::begin $verb $name $run_id]
    set ngspice::run_id $run_id
    puts stderr "skleakmap: run $run_id in $dir"
    set failed [catch {uplevel 1 $body} result options]
    if {$failed || $result ne "" && $result != 0} {
        output::keep
        puts stderr "skleakmap: run $run_id failed; its folder $dir is kept, [file join build $verb $name] is unchanged"
        if {$failed} {
            return -options $options $result
        }
        return $result
    }
    set link [output::commit]
    puts stderr "skleakmap: run $run_id passed; output in $link"
    return 0
}

# CHECKS BEFORE A RUN

proc run::need_tools {tools} {
    foreach tool $tools {
        if {[auto_execok $tool] eq ""} {
            util::fail "$tool is not on PATH (bin/setup installs or checks it)"
        }
    }
}

# Full names of the cells asked for, each refused with its close matches
# when the kit's Liberty lacks it.
proc run::check_cells {cells kit libname views} {
    set known [liberty::cell_names [dict get $views liberty]]
    set searched [util::relative_to_pdk [dict get $views liberty]]
    set libraries [lsort [lmap d [glob -nocomplain -types d -directory [file join [dict get $kit path] libs.ref] *] {file tail $d}]]
    set out {}
    foreach cell $cells {
        if {[regexp {^(.+?)__(.+)$} $cell -> prefix short] && $prefix ne $libname} {
            if {$prefix in $libraries} {
                util::fail "cell '$cell' is in $prefix, not in $libname: a cells run takes one library (config/cells.tcl library)"
            }
            util::fail "cell '$cell' names library '$prefix', which is not in kit [dict get $kit name] on this machine (libraries there: [join $libraries {, }])"
        }
        set full [characterise::full_name $libname $cell]
        if {$full ni $known} {
            set close [util::close_matches $full $known]
            util::fail "cell '$cell' is not in $libname (searched $searched)[expr {[llength $close] ? "; close matches: [join $close {, }]" : ""}]"
        }
        if {$full ni $out} { lappend out $full }
    }
    return $out
}

# THE CELLS RUN

# gmin study at the corner's temperature, each cell at its own gmin, A5 on
# every cell, the candidate Liberty (every decided cell) and the written
# Liberty (the cells that meet A5), and the reports.
proc run::cells {cfg publish} {
    set run_id [util::run_id cells]
    set kit [kit::load [dict get $cfg kit]]
    set corner [kit::corner [dict get $cfg corner]]
    set libname [dict get $cfg library]
    set views [kit::cell_views $kit $libname [dict get $corner name]]
    set header [liberty::header_info [liberty::read_header [dict get $views liberty]]]
    liberty::check_header_corner $header $corner
    set cells [run::check_cells [dict get $cfg cells] $kit $libname $views]
    run::need_tools [concat ngspice [expr {[dict exists $cfg uc2_design] ? "yosys" : ""}]]
    if {[dict exists $cfg uc2_design] && ![file exists [dict get $cfg uc2_design]]} {
        util::fail "UC2 design [dict get $cfg uc2_design] not found"
    }

    set status [run::staged cells [run::cells_output $cfg] $run_id out {
        run::cells_in $cfg $run_id $kit $corner $views $header $cells $out
    }]
    if {$status} {
        return $status
    }
    set out [run::outdir cells [run::cells_output $cfg]]
    if {$publish} {
        run::publish_cells $cfg $corner $out
    }
    return 0
}

proc run::cells_in {cfg run_id kit corner views header cells out} {
    set libname [dict get $cfg library]
    set cells [run::cell_list $cfg $cells $views $out $run_id]
    set views_of_cells [lmap cell $cells {characterise::cell_view $views $cell}]

    # gmin study
    set gmins [dict get $cfg gmin_steps]
    set temp_c [dict get $corner temp_c]
    set pointsets [dict create]
    foreach view $views_of_cells {
        dict set pointsets [dict get $view name] [characterise::points $view [list $temp_c] $gmins]
    }
    set table [characterise::run $kit $corner $views_of_cells $pointsets [file join $out run gmin] $run_id "gmin study decks"]
    set limit [dict get $cfg gmin_settle_pct]
    set choice [characterise::gmin_choice $table $gmins [list $temp_c] $limit]
    if {![dict size [dict get $choice per_cell]]} {
        util::fail "gmin study: no cell settles at any gmin of [join $gmins {, }] at $temp_c C"
    }
    set lines [lmap {cell gmin} [dict get $choice per_cell] {list $cell $gmin}]
    util::write_file [file join $out gmin] "[join $lines \n]\n"

    # Undecided cells are not characterised; compare a5 holds their figures
    # against signoff/pending.
    set lines {}
    dict for {cell worst} [dict get $choice undecided] {
        lassign $worst step_gmin worst_temp shift_pct
        lappend lines [format "%s %s %s %.3f" $cell $step_gmin $worst_temp $shift_pct]
        puts [format "gmin study undecided %-28s moves %.3f%% at %s C from gmin %s to a tenth of it: left out" $cell $shift_pct $worst_temp $step_gmin]
    }
    util::write_file [file join $out gmin_undecided] [expr {[llength $lines] ? "[join $lines \n]\n" : ""}]
    set views_of_cells [lmap view $views_of_cells {
        expr {[dict exists $choice per_cell [dict get $view name]] ? $view : [continue]}
    }]

    # Each cell's figures are the study's own ops at its gmin: every op of a
    # deck starts afresh from the deck's nodesets, so a deck of its own would
    # repeat them.
    set results [dict create]
    foreach view $views_of_cells {
        set cell [dict get $view name]
        set gmin [dict get $choice per_cell $cell]
        dict set results $cell [lmap p [dict get $table $cell] {
            expr {[dict get $p gmin] == $gmin ? $p : [continue]}
        }]
        if {[llength [dict get $results $cell]] != [llength [characterise::states_of $view]]} {
            util::fail "$cell: the gmin study holds [llength [dict get $results $cell]] states at gmin $gmin, the cell [llength [characterise::states_of $view]]"
        }
    }

    # A5 on every characterised cell decides what is written.
    set kit_unit [dict get $header units leakage_power_unit]
    set by_cell [dict create]
    foreach view $views_of_cells {
        set cell [dict get $view name]
        set ours [lmap p [dict get $results $cell] {list [dict get $p when] [dict get $p p_w]}]
        dict set by_cell $cell [compare::a5_errors $cell $ours [dict get $view kit_leakage] $kit_unit]
    }
    set a5_limit [dict get $cfg a5_median_pct]
    set judge [compare::a5_judge $by_cell $a5_limit]

    # Liberty
    set setup [dict create corner_name [dict get $corner name] libname $libname \
                   kit_name [dict get $kit name] vdd_v [dict get $corner vdd_v] \
                   kit_liberty [dict get $views liberty]]
    set lib_cells {}
    foreach view $views_of_cells {
        set cell [dict get $view name]
        set states [lmap p [dict get $results $cell] {
            dict create when [dict get $p when] p_w [dict get $p p_w] related_pg_pin [dict get $view primary]
        }]
        lappend lib_cells [dict create name $cell area [dict get $view area] \
            pg_pins [dict get $view pg_pins] pins [dict get $view pins] ff [dict get $view ff] states $states \
            comment [run::cell_comments $view [dict get $judge per_cell $cell] [dict get $choice per_cell $cell] $corner]]
    }
    set name [run::library_name $libname [dict get $corner name]]
    set common [list \
        "Generated by bin/skleakmap cells (lib/skleakmap/liberty.tcl); do not edit." \
        "Run $run_id; kit [dict get $kit name], $libname, corner [dict get $corner name]: model section [dict get $corner process] of libs.tech/combined, [dict get $corner vdd_v] V, [dict get $corner temp_c] C; each cell at its own ngspice gmin, given in its comment (gmin study)." \
        "Header units, operating_conditions, nom_* and voltage_map are read from [util::relative_to_pdk [dict get $views liberty]]." \
        "Each leakage_power value is the power out of every supply source of the cell (the sum of V x I over its pg_pins) in that input state, from an ngspice op on the kit's netlist; related_pg_pin names the cell's primary power pin."]
    set left [lmap cell [dict get $judge miss] {format "%s (A5 median %.1f%%)" $cell [dict get $judge per_cell $cell]}]
    set written_comment [concat $common [list \
        "Cells: those whose A5 median error is at most $a5_limit%. Left out: [expr {[llength $left] ? [join $left {, }] : {none}}]."]]
    set candidate_comment [concat $common [list \
        "Candidate library: every characterised cell, A5 not applied. Not released; the written library is $name.lib."]]
    liberty::write [run::candidate_path $cfg $out] [dict create name $name header $header \
        comment $candidate_comment cells $lib_cells]
    set written_cells [lmap cell $lib_cells {
        expr {[dict get $cell name] in [dict get $judge pass] ? $cell : [continue]}
    }]
    liberty::write [run::written_path $cfg $out] [dict create name $name header $header \
        comment $written_comment cells $written_cells]

    # reports
    util::write_file [file join $out gmin_study.md] \
        [report::gmin_md $run_id $setup $choice $table $gmins $temp_c $limit]
    set svg_folder a5_[dict get $corner name]
    foreach cell [dict keys $by_cell] {
        util::write_file [file join $out $svg_folder $cell.svg] \
            [compare::a5_svg $cell [dict get $by_cell $cell] $a5_limit $run_id]
    }
    util::write_file [file join $out a5.md] \
        [report::a5_md $run_id $setup $by_cell $judge $a5_limit $svg_folder]

    puts "run $run_id"
    dict for {cell gmin} [dict get $choice per_cell] {
        puts [format "gmin %-28s %s" $cell $gmin]
    }
    puts "gmin smallest [dict get $choice smallest] (signoff runs at it)"
    dict for {cell median} [dict get $judge per_cell] {
        puts [format "A5 %-28s median |error| %6.1f%%  %s" $cell $median \
                  [expr {$cell in [dict get $judge pass] ? "written" : "left out"}]]
    }
    puts "written [file tail [run::written_path $cfg]] ([llength $written_cells] cells)"
    puts "candidate [file tail [run::candidate_path $cfg]] ([llength $lib_cells] cells)"
    return 0
}

# --publish copies from the folder the output's link names.
proc run::publish_cells {cfg corner out} {
    if {[dict exists $cfg named] && [dict get $cfg named]} {
        util::fail "cells --publish publishes the configured cell list only, not a list named on the command line"
    }
    set target [file join [file dirname $out] [output::target $out]]
    set corner_name [dict get $corner name]
    set svg_folder a5_$corner_name
    file mkdir liberty reports
    file copy -force [run::written_path $cfg $target] liberty/
    file copy -force [file join $target gmin_study.md] reports/gmin_study_$corner_name.md
    file copy -force [file join $target a5.md] reports/a5_$corner_name.md
    if {[file exists [file join $target uc2_histogram.md]]} {
        file copy -force [file join $target uc2_histogram.md] reports/uc2_histogram_[dict get $cfg uc2_top].md
    }
    file delete -force reports/$svg_folder
    file copy -force [file join $target $svg_folder] reports/$svg_folder
    puts "published from [file tail $target]: liberty/[file tail [run::written_path $cfg]], reports/gmin_study_$corner_name.md, reports/a5_$corner_name.md, reports/$svg_folder/"
}

# A written cell's comment lines: its gmin and A5 figure, and the rules
# that made its states (a flop's stored value, a three-state output's holds).
proc run::cell_comments {view a5 gmin corner} {
    set out [list \
        [format "ngspice gmin %s, the largest at which a tenfold decrease moves every state by under the gmin study's limit at %s C" $gmin [dict get $corner temp_c]] \
        [format "A5 median |error| against the kit's when groups: %.1f%%" $a5]]
    if {[dict get $view seq] ne ""} {
        lappend out "Stored state: each state's op starts from nodesets of every internal node, taken from a transient that clocks the stored value in (decks/state_set.sp); the state pin and every internal node left at a rail are read back after the op."
    }
    dict for {pin function} [dict get $view tristate] {
        lappend out "Three-state output $pin: where $function disables it, the value is the mean over $pin held at 0 and at VDD by a source, that source's power counted with the supplies'."
    }
    return $out
}

# The cells a cells run characterises: the list asked for, then every kind
# of the UC2 design's Yosys histogram that the list lacks.
proc run::cell_list {cfg cells views out run_id} {
    if {[dict exists $cfg uc2_design]} {
        set design [dict get $cfg uc2_design]
        set top [dict get $cfg uc2_top]
        set histogram [block::histogram $design $top [dict get $views liberty] [file join $out block]]
        util::write_file [file join $out uc2_histogram.md] [block::histogram_md $histogram $design $top $run_id]
        foreach cell [dict keys [dict get $histogram cells]] {
            if {$cell ni $cells} { lappend cells $cell }
        }
    }
    return $cells
}

# Check (1): a written Liberty read back against direct runs.
proc run::compare_liberty {cfg opts} {
    set run_id [util::run_id compare-liberty]
    set kit [kit::load [dict get $cfg kit]]
    set lib [expr {[dict exists $opts lib] ? [dict get $opts lib] : [run::written_path $cfg]}]
    set gmin [run::gmin_of $cfg $opts]
    set tol [dict get $cfg direct_tol_pct]
    set tag [file rootname [file tail $lib]]
    run::need_tools ngspice
    set name [dict get $cfg corner]/liberty_$tag
    set status [run::staged compare $name $run_id out {
        run::compare_liberty_in $run_id $kit $cfg $lib $gmin $tol $out
    }]
    if {!$status && [dict exists $opts publish]} {
        file copy -force [file join [run::outdir compare $name] liberty_$tag.md] reports/liberty_$tag.md
    }
    return $status
}

proc run::compare_liberty_in {run_id kit cfg lib gmin tol out} {
    set tag [file rootname [file tail $lib]]
    set r [compare::liberty_direct $lib $kit [dict get $cfg library] $gmin $tol [file join $out run] $run_id]
    set md [report::direct_md $run_id $lib [run::gmin_text $gmin] $tol $r]
    util::write_file [file join $out liberty_$tag.md] $md
    foreach row [dict get $r rows] {
        puts [format "%s %-28s %-22s Liberty %.5g W  direct %.5g W  %+.4f%%" \
                  [expr {[dict get $row ok] ? "pass" : "FAIL"}] [dict get $row cell] [dict get $row when] \
                  [dict get $row lib_w] [dict get $row direct_w] [dict get $row diff_pct]]
    }
    foreach f [dict get $r fails] { puts "FAIL $f" }
    if {[llength [dict get $r fails]]} {
        puts "LIBERTY-DIRECT FAIL $lib"
        return 1
    }
    if {![llength [dict get $r rows]]} {
        # nothing read back is nothing checked: never a pass
        puts "LIBERTY-DIRECT FAIL $lib: no leakage state to judge ([dict get $r cells] cells)"
        return 1
    }
    puts "LIBERTY-DIRECT PASS $lib: [llength [dict get $r rows]] states"
    return 0
}

# The OpenSTA case check: each state of a written Liberty held by
# set_case_analysis in OpenSTA, its report_power leakage against a direct
# ngspice run of that state (the expected value never comes from the file).
proc run::compare_opensta {cfg opts} {
    set run_id [util::run_id compare-opensta]
    set kit [kit::load [dict get $cfg kit]]
    set lib [expr {[dict exists $opts lib] ? [dict get $opts lib] : [run::written_path $cfg]}]
    set gmin [run::gmin_of $cfg $opts]
    set tol [dict get $cfg direct_tol_pct]
    set tag [file rootname [file tail $lib]]
    run::need_tools {ngspice sta}
    set name [dict get $cfg corner]/opensta_$tag
    set status [run::staged compare $name $run_id out {
        run::compare_opensta_in $run_id $kit $cfg $lib $gmin $tol $out
    }]
    if {!$status && [dict exists $opts publish]} {
        file copy -force [file join [run::outdir compare $name] opensta_$tag.md] reports/opensta_$tag.md
    }
    return $status
}

proc run::compare_opensta_in {run_id kit cfg lib gmin tol out} {
    set tag [file rootname [file tail $lib]]
    set r [compare::liberty_direct $lib $kit [dict get $cfg library] $gmin $tol [file join $out direct] $run_id]
    set rows [dict get $r rows]
    if {![llength $rows]} {
        puts "OPENSTA FAIL $lib: no leakage state to judge ([dict get $r cells] cells)"
        return 1
    }
    set states [lmap row $rows {list [dict get $row cell] [dict get $row when]}]
    set sta [compare::opensta_leakage $lib $states [file join $out sta] $run_id]
    set judged [compare::opensta_judge $rows $sta $tol]
    util::write_file [file join $out opensta_$tag.md] \
        [report::opensta_md $run_id $lib [run::gmin_text $gmin] $tol $judged]
    foreach row [dict get $judged rows] {
        puts [format "%s %-28s %-22s OpenSTA %.5g W  direct %.5g W  %+.4f%%" [expr {[dict get $row ok] ? "pass" : "FAIL"}] \
                  [dict get $row cell] [dict get $row when] [dict get $row sta_w] [dict get $row direct_w] [dict get $row diff_pct]]
    }
    foreach fail [dict get $judged fails] { puts "FAIL $fail" }
    if {[llength [dict get $judged fails]]} {
        puts "OPENSTA FAIL $lib"
        return 1
    }
    puts "OPENSTA PASS $lib: [llength $rows] states"
    return 0
}

# The A5 gate, computed on what is written: each written cell's median and
# the overall median at most the limit; each characterised cell that is not
# written misses the limit and stands in signoff/pending with its figure.
proc run::compare_a5 {cfg opts} {
    set kit [kit::load [dict get $cfg kit]]
    set corner [dict get $cfg corner]
    set libname [dict get $cfg library]
    set views [kit::cell_views $kit $libname $corner]
    set kit_unit [dict get [liberty::header_info [liberty::read_header [dict get $views liberty]]] units leakage_power_unit]
    set limit [dict get $cfg a5_median_pct]
    set pending_path [expr {[dict exists $opts pending] ? [dict get $opts pending] : "signoff/pending"}]
    set pending [run::pending_rows $pending_path]
    set fails {}
    set figures [dict create]
    foreach which {written candidate} path [list [run::written_path $cfg] [run::candidate_path $cfg]] {
        set lib [liberty::load $path]
        set unit [dict get [liberty::header_info $lib] units leakage_power_unit]
        set bycell [dict create]
        foreach cg [liberty::groups $lib cell] {
            set ci [liberty::cell_info $cg]
            set c [dict get $ci name]
            set ours [lmap g [dict get $ci leakage] {
                list [lindex $g 0] [liberty::from_unit [util::real [lindex $g 1] "$path: $c value"] $unit]
            }]
            set kitcell [liberty::cell_info [liberty::read_cell [dict get $views liberty] $c]]
            dict set bycell $c [compare::a5_errors $c $ours [dict get $kitcell leakage] $kit_unit]
        }
        dict set figures $which $bycell
    }
    set written [dict get $figures written]
    set cand [dict get $figures candidate]
    # cells the gmin study left undecided: each must stand in the pending
    # list with its figure
    set und [dict create]
    set ufile [file join [run::outdir cells $corner] gmin_undecided]
    foreach line [split [string trim [util::read_file $ufile]] \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 4} {
            lappend fails "$ufile: garbled line '$line'"
            continue
        }
        lassign $line c g t sh
        dict set und $c $sh
        set key "[dict get $cfg signoff_name]:liberty:$c/$corner/present"
        if {![dict exists $pending $key]} {
            lappend fails [format "%s: the gmin study left it undecided (%.3f%% at %s C) but %s has no row %s" $c $sh $t $pending_path $key]
        } elseif {![regexp {gmin study undecided: ([0-9.]+)%} [dict get $pending $key] -> listed] || abs($listed - $sh) > 0.05} {
            lappend fails "$pending_path row $key does not give 'gmin study undecided: [format %.3f $sh]%'"
        } else {
            puts [format "pass %-28s gmin study undecided (%.3f%%): not characterised, listed in %s" $c $sh $pending_path]
        }
        if {[dict exists $cand $c]} {
            lappend fails "$c is undecided in the gmin study but stands in the candidate library"
        }
    }
    foreach c [dict get $cfg cells] {
        set c [characterise::full_name $libname $c]
        if {![dict exists $cand $c] && ![dict exists $und $c]} {
            lappend fails "$c was not characterised (not in the candidate library)"
        }
    }
    set all {}
    dict for {c rows} $written {
        set m [compare::median_abs_err $rows]
        lappend all {*}$rows
        if {$m > $limit} {
            lappend fails [format "%s is written with A5 median %.1f%%, over %s%%" $c $m $limit]
        } else {
            puts [format "pass %-28s A5 median %.1f%% (written)" $c $m]
        }
    }
    if {[llength $all]} {
        set om [compare::median_abs_err $all]
        if {$om > $limit} {
            lappend fails [format "overall A5 median over the written cells %.1f%%, over %s%%" $om $limit]
        } else {
            puts [format "pass overall A5 median over %d written states %.1f%%" [llength $all] $om]
        }
    }
    dict for {c rows} $cand {
        if {[dict exists $written $c]} continue
        set m [compare::median_abs_err $rows]
        if {$m <= $limit} {
            lappend fails [format "%s meets A5 (median %.1f%%) but is not written" $c $m]
            continue
        }
        set key "[dict get $cfg signoff_name]:liberty:$c/$corner/present"
        if {![dict exists $pending $key]} {
            lappend fails [format "%s is left out (A5 median %.1f%%) but %s has no row %s" $c $m $pending_path $key]
            continue
        }
        set reason [dict get $pending $key]
        if {![regexp {A5 median \|error\| ([0-9.]+)%} $reason -> listed]} {
            lappend fails "$pending_path row $key does not give 'A5 median |error| N%'"
            continue
        }
        if {abs($listed - $m) > 0.5} {
            lappend fails [format "%s row %s lists A5 median %s%%; measured %.1f%%" $pending_path $key $listed $m]
            continue
        }
        puts [format "pass %-28s A5 median %.1f%%: left out and listed in %s" $c $m $pending_path]
    }
    # A gate that judges no written cell has decided nothing, and an
    # undecided gate is never a pass: with every cell left out, A5 fails
    # until a written cell meets it.
    if {![dict size $written]} {
        lappend fails "A5 judged no written cell: [run::written_path $cfg] holds none, so the gate is undecided"
    }
    foreach f $fails { puts "FAIL $f" }
    if {[llength $fails]} {
        puts "A5 FAIL"
        return 1
    }
    puts "A5 PASS: [dict size $written] cells written, [expr {[dict size $cand] - [dict size $written]}] left out and listed"
    return 0
}

# signoff/pending as key -> reason; blank lines and '#' lines skipped.
proc run::pending_rows {path} {
    set rows [dict create]
    set n 0
    foreach line [split [util::read_file $path] \n] {
        incr n
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $t -> key reason]} {
            util::fail "$path:$n: a row needs a key and a reason"
        }
        if {[dict exists $rows $key]} {
            util::fail "$path:$n: key $key listed twice"
        }
        dict set rows $key $reason
    }
    return $rows
}

# Each cell's gmin from the last cells run (its gmin file, cell and gmin a
# line), or the --gmin given for every cell.
proc run::gmin_of {cfg opts} {
    if {[dict exists $opts gmin]} {
        return [util::real [dict get $opts gmin] "--gmin"]
    }
    return [run::cell_gmins [file join [run::outdir cells [dict get $cfg corner]] gmin]]
}

proc run::cell_gmins {path} {
    set gmins [dict create]
    set n 0
    foreach line [split [util::read_file $path] \n] {
        incr n
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 2} {
            util::fail "$path:$n: garbled line '$line' (a cell and its gmin)"
        }
        lassign $line cell gmin
        dict set gmins $cell [util::real $gmin "$path:$n: gmin of $cell"]
    }
    if {![dict size $gmins]} {
        util::fail "$path holds no cell's gmin"
    }
    return $gmins
}

proc run::gmin_text {gmin} {
    if {[llength $gmin] == 1} {
        return "gmin $gmin"
    }
    set values [lsort -real -unique [dict values $gmin]]
    return "each cell at its own gmin ([join $values {, }])"
}

# signoff takes one gmin for the whole library: each signoff configuration's
# [spice] gmin must be the smallest that the study chose for a cell.
proc run::compare_gmin {cfg opts} {
    set gfile [file join [run::outdir cells [dict get $cfg corner]] gmin]
    set smallest [lindex [lsort -real [dict values [run::cell_gmins $gfile]]] 0]
    set files [lsort [glob -nocomplain signoff/[dict get $cfg signoff_name]*.toml]]
    if {![llength $files]} {
        util::fail "no signoff/[dict get $cfg signoff_name]*.toml"
    }
    set fails 0
    foreach f $files {
        set text [util::read_file $f]
        if {![regexp -line {^\s*options\s*=\s*"[^"]*\mgmin\s*=\s*([^\s",]+)} $text -> g]} {
            puts "FAIL $f: no gmin in \[spice\] options"
            incr fails
            continue
        }
        set g [util::real $g "$f gmin"]
        if {abs($g - $smallest) > 1e-9 * $smallest} {
            puts "FAIL $f: gmin $g, the smallest gmin the study chose for a cell is $smallest"
            incr fails
        } else {
            puts "pass $f: gmin $g, the smallest the study chose for a cell"
        }
    }
    return [expr {$fails > 0}]
}

# THE ESTIMATOR'S CHECKS AND THE ESTIMATE VERB
# A3: the polar single integral against the rectangular double integral on
# the fixed case list (limit 0.1%, the specification's); cases with Dmax
# over min(W,H) must be refused.
proc run::compare_a3 {opts} {
    set r [estimator::a3 [estimator::a3_cases]]
    foreach row [dict get $r rows] {
        puts [format "%s W %-7s H %-7s Dmax %-9s D2D %-4s double %.9e polar %.9e %+.2e%%" \
                  [expr {[dict get $row ok] ? "pass" : "FAIL"}] [dict get $row W] [dict get $row H] \
                  [dict get $row Dmax] [dict get $row d2d_share] [dict get $row double] \
                  [dict get $row polar] [dict get $row diff_pct]]
    }
    foreach row [dict get $r refused] {
        puts [format "%s refused: %s" [expr {[dict get $row ok] ? "pass" : "FAIL"}] [dict get $row message]]
    }
    if {![dict get $r pass]} {
        puts "A3 FAIL"
        return 1
    }
    puts "A3 PASS: [llength [dict get $r rows]] cases within 0.1%, [llength [dict get $r refused]] refused"
    return 0
}

# The hand-worked cases of the estimator.
proc run::compare_handworked {opts} {
    set fails 0
    foreach row [estimator::handworked] {
        puts [format "%s %-40s expected %.10g got %.10g" [expr {[dict get $row ok] ? "pass" : "FAIL"}] \
                  [dict get $row name] [dict get $row expected] [dict get $row got]]
        if {![dict get $row ok]} { incr fails }
    }
    if {$fails} {
        puts "HANDWORKED FAIL: $fails cases"
        return 1
    }
    puts "HANDWORKED PASS"
    return 0
}

# bin/skleakmap estimate CONFIG: CONFIG is a Tcl script whose result is the
# estimator's config dict (lib/skleakmap/estimator.tcl, estimator::estimate).
proc run::estimate {path} {
    set config [util::load_config $path]
    if {[catch {estimator::estimate $config} r options]} {
        if {[dict get $options -errorcode] eq "SKLEAKMAP"} {
            util::fail "$path: $r"
        }
        return -options $options $r
    }
    puts [format "n %d sites, W %.4g um, H %.4g um; random gate mu %.6g, sigma %.6g" \
              [dict get $r n] [dict get $r W_um] [dict get $r H_um] [dict get $r mu_xi] [dict get $r sigma_xi]]
    dict for {form f} [dict get $r forms] {
        if {[dict exists $f refused]} {
            puts [format "%-9s refused: %s" $form [dict get $f refused]]
            continue
        }
        puts [format "%-9s mean %.6g  sigma %.6g  (WID %.4g, D2D %.4g%s)  %d us" $form \
                  [dict get $f mean] [dict get $f sigma] [dict get $f wid] [dict get $f d2d] \
                  [expr {[dict exists $f diagonal] ? [format ", diagonal %.4g" [dict get $f diagonal]] : ""}] \
                  [dict get $f us]]
        if {[dict exists $f given_vt_sigma]} {
            puts [format "%-9s sigma given the die-wide threshold %.6g" "" [dict get $f given_vt_sigma]]
        }
    }
    return $r
}

# THE BITCELL PER STORED STATE, NOMINAL AND UNDER VARIATION
# The verb `bitcell`: the gmin check of the bitcell, its per-state leakage
# nominal and under variation (per-cell Monte Carlo, K samples a deck), the
# L sweep and its fitted form, the statistics for the estimator, and the
# report. vcfg: config/variation.tcl.
proc run::bitcell {vcfg publish} {
    set run_id [util::run_id bitcell]
    set kit [kit::load [dict get $vcfg kit]]
    set corner [kit::corner [dict get $vcfg corner]]
    set view [bitcell::view $kit [dict get $vcfg bitcell]]
    run::need_tools ngspice
    set status [run::staged bitcell [dict get $corner name] $run_id out {
        run::bitcell_in $vcfg $run_id $kit $corner $view $out
    }]
    if {!$status && $publish} {
        file mkdir reports
        file copy -force [file join [run::outdir bitcell [dict get $corner name]] bitcell.md] reports/bitcell_[dict get $corner name].md
        puts "published reports/bitcell_[dict get $corner name].md"
    }
    return $status
}

proc run::bitcell_in {vcfg run_id kit corner view out} {
    set lib [dict get $kit model_lib]
    set sub [netlist::subckt [characterise::netlist_of [dict get $view path]] [dict get $view subckt]]
    set families [shift::families $sub]
    set wrappers [shift::wrappers $lib [dict get $corner process] $families]
    set sigmas [statistics::device_sigmas $lib $sub $families]
    # L sigma per family from its first device (the cell's drawn L)
    set sigma_l [dict create]
    set fstats [dict create]
    foreach f $families {
        foreach inst [dict get $sub instances] {
            if {[dict get $inst model] ne $f} continue
            lassign [netlist::instance_wl $inst] w l
            set st [statistics::family $lib $f $w $l]
            dict set fstats $f $st
            dict set sigma_l $f [dict get $st dl_process_sigma_um]
            break
        }
    }
    set ref [lindex $families 0]
    set states [dict keys [bitcell::states $view]]
    set gmin [util::real [dict get $vcfg gmin] gmin]
    set n [dict get $vcfg mc_samples]
    set k [dict get $vcfg mc_copies_per_deck]
    set seed [dict get $vcfg mc_seed]

    # 1. gmin check: each state at gmin and gmin/10 at each temperature.
    set gm {}
    set decks {}
    set gmins [list $gmin [expr {$gmin / 10.0}]]
    foreach t [dict get $vcfg gmin_temps_c] {
        foreach g $gmins gi {0 1} {
            foreach st $states {
                lappend decks [list "g_${st}_t[regsub -- - $t m]_$gi" $st \
                    [list [dict create id k0 subckt [dict get $view subckt]]] "" [dict create temp_c $t gmin $g]]
            }
        }
    }
    set r [bitcell::run $kit $view $corner $gmin $decks [file join $out run gmin] $run_id "bitcell gmin decks"]
    foreach t [dict get $vcfg gmin_temps_c] {
        foreach g $gmins gi {0 1} {
            foreach st $states {
                dict set gm $t $g $st [dict get $r "g_${st}_t[regsub -- - $t m]_$gi" k0]
            }
        }
    }
    set gmin_rows {}
    foreach t [dict get $vcfg gmin_temps_c] {
        foreach st $states {
            set a [dict get $gm $t $gmin $st]
            set b [dict get $gm $t [expr {$gmin / 10.0}] $st]
            set shift [expr {100.0 * abs($a - $b) / $b}]
            lappend gmin_rows [list $t $st $a $b $shift]
            if {$shift >= [dict get $vcfg gmin_settle_pct]} {
                util::fail "bitcell gmin check: state $st at $t C moves [format %.3f $shift]% from gmin $gmin to [expr {$gmin / 10.0}], not under [dict get $vcfg gmin_settle_pct]%"
            }
        }
    }

    # 2. nominal, the L sweep, the L-only Monte Carlo, and at each node of
    # the die-wide threshold the full Monte Carlo and the grid of the
    # conditional mean, the same draws at every node (common random numbers)
    set zs {-3 -2.25 -1.5 -0.75 0 0.75 1.5 2.25 3}
    set sweep [lmap z $zs {
        list [expr {$z * [dict get $sigma_l $ref]}] [dict map {f sd} $sigma_l {expr {$z * $sd}}] \
            [dict create {*}[concat {*}[lmap s $sigmas {list [dict get $s instance] 0.0}]]]
    }]
    set full [bitcell::draws $sigmas $sigma_l $ref $n $seed 1]
    set lonly [bitcell::draws $sigmas $sigma_l $ref $n $seed 0]
    set vtd [bitcell::vt_d2d $fstats]
    lassign [estimator::normal_rule [dict get $vcfg vt_nodes]] vz vw
    set shape_n [dict get $vcfg shape_samples]
    set shape_z [dict get $vcfg shape_z]
    if {$shape_n > $n} {
        util::fail "bitcell: shape_samples $shape_n exceeds mc_samples $n"
    }
    set form [fastform::form $lib [dict get $corner process] $sub]
    set decks {}
    set map [dict create]
    set sets [dict create lonly $lonly]
    foreach z $vz q [lsearch -all $vz *] {
        set shift [bitcell::vt_shift $vtd $z]
        dict set sets v$q [bitcell::with_vt $full $sigmas $shift]
        # the grid: the first shape_n draws' Vt at each dL of shape_z
        set grid {}
        foreach zl $shape_z {
            foreach sample [lrange $full 0 [expr {$shape_n - 1}]] {
                lassign $sample dl_ref dl dv
                lappend grid [list [expr {$zl * [dict get $sigma_l $ref]}] \
                    [dict map {f sd} $sigma_l {expr {$zl * $sd}}] $dv]
            }
        }
        dict set sets g$q [bitcell::with_vt $grid $sigmas $shift]
        # the L sweep at the node without mismatch: the kit's process
        # sampling is compared with it (bin/skleakmap tile)
        dict set sets n$q [bitcell::with_vt $sweep $sigmas $shift]
    }
    # the same draws with the die-wide threshold drawn at random a sample
    # (seed mc_seed + 1): the quadrature's score, not a gate
    set vgen [rng::make [expr {$seed + 1}]]
    dict set sets rv [lmap sample $full {
        lindex [bitcell::with_vt [list $sample] $sigmas [field::vt_draw vgen $vtd]] 0
    }]
    foreach st $states {
        lappend decks [list "nom_$st" $st [list [dict create id k0 subckt [dict get $view subckt]]] ""]
        foreach d [bitcell::sample_decks $view $sub $families $wrappers $sweep [llength $zs] $st sweep] {
            lappend decks $d
            dict set map [lindex $d 0] sweep
        }
        dict for {prefix samples} $sets {
            foreach d [bitcell::fast_decks $form $samples [expr {min($k, [llength $samples])}] $st $prefix] {
                lappend decks $d
                dict set map [lindex $d 0] $prefix
            }
        }
    }
    dict set sets sweep $sweep
    set t0 [clock milliseconds]
    set res [bitcell::run $kit $view $corner $gmin $decks [file join $out run mc] $run_id "bitcell decks"]
    set wall_s [expr {([clock milliseconds] - $t0) / 1000.0}]

    # 3. statistics per state
    set stats [dict create]
    set sl [dict get $sigma_l $ref]
    foreach st $states {
        set nom [dict get $res nom_$st k0]
        set byp [dict create]
        foreach d $decks {
            lassign $d id dst copies
            if {$dst ne $st || ![dict exists $map $id]} continue
            set prefix [dict get $map $id]
            foreach c $copies {
                dict lappend byp $prefix [list [dict get $c sample] [dict get $res $id [dict get $c id]]]
            }
        }
        set pw [dict create]
        dict for {prefix pairs} $byp {
            set samples [dict get $sets $prefix]
            set dls {}
            set ps {}
            foreach pr [lsort -integer -index 0 $pairs] {
                lassign $pr i p
                lappend dls [lindex $samples $i 0]
                lappend ps $p
            }
            dict set pw $prefix [list $dls $ps]
        }
        lassign [dict get $pw sweep] sdl sps
        lassign [fit::quadratic $sdl [lmap p $sps {expr {log($p)}}]] c0 c1 c2 rv
        set fitted [list [expr {exp($c0)}] $c1 $c2]
        set fm [estimator::fitted_moments {*}$fitted 0.0 $sl]
        lassign [dict get $pw lonly] ldl lps
        lassign [fit::mean_sd $lps] lmu lsig
        # each die-wide node: its Monte Carlo and its conditional mean
        set nodes {}
        foreach z $vz w $vw q [lsearch -all $vz *] {
            lassign [dict get $pw v$q] fdl fps
            set full_st [bitcell::mc_stats $fdl $fps]
            lassign [dict get $pw g$q] gdl gps
            set gdls {}
            set gmeans {}
            foreach zl $shape_z j [lsearch -all $shape_z *] {
                lappend gdls [lindex $gdl [expr {$j * $shape_n}]]
                lappend gmeans [lindex [fit::mean_sd [lrange $gps [expr {$j * $shape_n}] [expr {($j + 1) * $shape_n - 1}]]] 0]
            }
            lassign [bitcell::node_cmean $gdls $gmeans $sl [dict get $full_st mu]] cmean shape rms
            lassign [dict get $pw n$q] ndl nps
            lassign [fit::quadratic $ndl [lmap p $nps {expr {log($p)}}]] n0 n1 n2
            lappend nodes [dict create z $z weight $w shift_v [bitcell::vt_shift $vtd $z] \
                sweep_fit [list [expr {exp($n0)}] $n1 $n2] \
                mu_w [dict get $full_st mu] sigma_w [dict get $full_st sigma] cmean $cmean shape $shape \
                shape_rms_ln $rms grid_means_w $gmeans \
                cmean_regression [dict get $full_st cmean] b_se_regression [dict get $full_st b_se] \
                ln_resid_var [dict get $full_st ln_resid_var]]
        }
        lassign [bitcell::mixture [lmap nd $nodes {list [dict get $nd weight] [dict get $nd mu_w] [dict get $nd sigma_w]}]] mu sigma
        set mid [lindex $nodes [expr {[llength $nodes] / 2}]]
        lassign [fit::mean_sd [lindex [dict get $pw rv] 1]] rv_mu rv_sigma
        dict set stats $st [dict create nominal_w $nom fitted $fitted fitted_mean_w [dict get $fm mean] \
            fitted_sigma_w [dict get $fm sigma] lonly_mu_w $lmu lonly_sigma_w $lsig \
            mu_w $mu sigma_w $sigma mm_mu_w [dict get $mid mu_w] mm_sigma_w [dict get $mid sigma_w] \
            random_mu_w $rv_mu random_sigma_w $rv_sigma nodes $nodes n $n]
    }
    set mag [file join [dict get $kit path] libs.ref [dict get $vcfg bitcell library] mag [dict get $vcfg bitcell subckt].mag]
    set size [kit::mag_size $mag]
    set result [dict create run $run_id corner [dict get $corner name] gmin $gmin sigma_l_um $sigma_l \
        ref_family $ref states $stats size $size mag $mag n $n k $k seed $seed wall_s $wall_s \
        decks [llength $decks] gmin_rows $gmin_rows fstats $fstats sigmas $sigmas \
        vt_d2d $vtd shape_samples $shape_n shape_z $shape_z]
    util::write_file [file join $out stats.tcl] \
        "# Generated by bin/skleakmap bitcell (lib/skleakmap/run.tcl), run $run_id; do not edit.\n[list dict create {*}$result]\n"
    util::write_file [file join $out bitcell.md] [report::bitcell_md $result $vcfg]
    foreach st $states {
        set s [dict get $stats $st]
        puts [format "%s nominal %.5g W; MC over the die-wide Vt mu %.5g sigma %.5g W (n %d a node); L-only MC mu %.5g sigma %.5g; fitted form mu %.5g sigma %.5g" \
                  $st [dict get $s nominal_w] [dict get $s mu_w] [dict get $s sigma_w] [dict get $s n] \
                  [dict get $s lonly_mu_w] [dict get $s lonly_sigma_w] [dict get $s fitted_mean_w] [dict get $s fitted_sigma_w]]
    }
    puts "run $run_id: [llength $decks] decks in $wall_s s"
    return 0
}

# The kit's statistics and the shift mechanism: read, proven against second
# simulations and against the kit's own tt_mm and mc sampling; the bitcell
# with zero shifts against the cell as shipped.
proc run::compare_variation {vcfg opts} {
    set run_id [util::run_id compare-variation]
    set kit [kit::load [dict get $vcfg kit]]
    set corner [kit::corner [dict get $vcfg corner]]
    set view [bitcell::view $kit [dict get $vcfg bitcell]]
    set sub [netlist::subckt [characterise::netlist_of [dict get $view path]] [dict get $view subckt]]
    run::need_tools ngspice
    set name [dict get $corner name]/variation
    set status [run::staged compare $name $run_id out {
        run::compare_variation_in $vcfg $kit $corner $view $sub $out
    }]
    if {!$status && [dict exists $opts publish]} {
        file copy -force [file join [run::outdir compare $name] variation.md] reports/variation_[dict get $corner name].md
    }
    return $status
}

proc run::compare_variation_in {vcfg kit corner view sub out} {
    set r [variation::check $kit $corner $sub [file join $out run_variation] \
               [dict create samples [dict get $vcfg check_samples] seed [dict get $vcfg check_seed]]]
    set md [variation::format_check $r]
    set z [variation::cell_zero_check $kit $corner $view $sub [file join $out run_variation_cell]]
    append md [report::zero_shift_md $z $variation::zero_rel_max]
    set fails 0
    dict for {state check} $z {
        if {[dict get $check rel] > $variation::zero_rel_max} {
            puts "FAIL bitcell $state: zero shift differs from the shipped cell by [dict get $check rel]"
            incr fails
        }
    }
    util::write_file [file join $out variation.md] $md
    if {![variation::check_pass $r]} {
        puts "FAIL: a proof or a sampling check of the variation part (see [file join $out variation.md])"
        incr fails
    }
    if {$fails} {
        puts "VARIATION FAIL"
        return 1
    }
    puts "VARIATION PASS ([file join $out variation.md])"
    return 0
}

# The estimator's report: A3, the hand-worked cases and the timing of the
# O(n) sum and of the polar form. The timing is reported, not a gate.
proc run::estimator_report {opts} {
    set run_id [util::run_id compare-estimator]
    set status [run::staged compare estimator $run_id out {
        run::estimator_report_in $run_id $out
    }]
    if {!$status && [dict exists $opts publish]} {
        file copy -force [file join [run::outdir compare estimator] estimator.md] reports/estimator.md
    }
    return $status
}

proc run::estimator_report_in {run_id out} {
    set a3 [estimator::a3 [estimator::a3_cases]]
    set hw [estimator::handworked]
    set tm [estimator::timing]
    set md [report::estimator_md $run_id $a3 $hw $tm]
    util::write_file [file join $out estimator.md] $md
    puts $md
    set ok [expr {[dict get $a3 pass] && [llength [lmap r $hw {if {[dict get $r ok]} continue; set r}]] == 0}]
    puts [expr {$ok ? "ESTIMATOR PASS" : "ESTIMATOR FAIL"}]
    return [expr {!$ok}]
}

# THE TILE MONTE CARLO AGAINST THE ESTIMATOR (A2) AND A1 ON THE TILE
# The verb `tile`: the bitcell tile with the stored pattern, nominal (A1
# against the bitcell's per-state figures) and under variation for each
# Dmax of the config (A2 against the estimator). Needs the statistics of a
# `bin/skleakmap bitcell` run.
proc run::tile {vcfg opts} {
    set run_id [util::run_id tile]
    set kit [kit::load [dict get $vcfg kit]]
    set corner [kit::corner [dict get $vcfg corner]]
    set view [bitcell::view $kit [dict get $vcfg bitcell]]
    foreach k {rows cols samples seed} {
        set $k [expr {[dict exists $opts $k] ? [dict get $opts $k] : [dict get $vcfg tile_$k]}]
        if {![string is integer -strict [set $k]] || [set $k] <= 0} {
            util::fail "tile: --$k [set $k] is not a count above zero"
        }
    }
    set n [expr {$rows * $cols}]
    set sfile [file join [run::outdir bitcell [dict get $corner name]] stats.tcl]
    if {![file exists $sfile]} {
        util::fail "$sfile not found: run bin/skleakmap bitcell first"
    }
    set stats [source $sfile]
    run::need_tools ngspice
    set status [run::staged tile [dict get $corner name] $run_id out {
        run::tile_in $vcfg $run_id $kit $corner $view $rows $cols $samples $seed $stats $out
    }]
    if {!$status && [dict exists $opts publish]} {
        file copy -force [file join [run::outdir tile [dict get $corner name]] tile.md] reports/tile_[dict get $corner name].md
    }
    return $status
}

proc run::tile_in {vcfg run_id kit corner view rows cols samples seed stats out} {
    set n [expr {$rows * $cols}]
    set gmin [dict get $stats gmin]
    set size [dict get $stats size]
    set w [dict get $size width_um]
    set h [dict get $size height_um]
    set sites [field::sites $rows $cols $w $h]
    set pattern [montecarlo::pattern $n $seed]
    set lib [dict get $kit model_lib]
    set sub [netlist::subckt [characterise::netlist_of [dict get $view path]] [dict get $view subckt]]
    set families [shift::families $sub]
    set sigmas [dict get $stats sigmas]
    set sigma_l [dict get $stats sigma_l_um]
    set ref [dict get $stats ref_family]
    set sref [dict get $sigma_l $ref]

    # decks: the nominal tile, then each Dmax's samples
    set decks [list [list nominal [lrepeat $n [dict get $view subckt]] ""]]
    set dmaxes [dict get $vcfg tile_dmax_um]
    set share [dict get $vcfg d2d_share]
    lassign [field::split $sref $share] s_dd s_wd
    # the die-wide threshold: samples stratified on the bitcell's nodes
    set vt_nodes [dict get [lindex [dict values [dict get $stats states]] 0] nodes]
    set counts [montecarlo::allocate [lmap nd $vt_nodes {dict get $nd weight}] $samples 3]
    set node_of {}
    foreach c $counts q [lsearch -all $counts *] {
        lappend node_of {*}[lrepeat $c $q]
    }
    set fam [dict create]
    foreach sg $sigmas {
        dict set fam [dict get $sg instance] [dict get $sg family]
    }
    set vgen [rng::make [expr {$seed + 1}]]
    # Vt draws: one set a sample, shared by every Dmax (paired samples);
    # each device's mismatch plus its family's die-wide shift at the node
    set dvts {}
    for {set s 0} {$s < $samples} {incr s} {
        set shift [dict get [lindex $vt_nodes [lindex $node_of $s]] shift_v]
        set cells {}
        for {set i 0} {$i < $n} {incr i} {
            set dv [dict create]
            foreach sg $sigmas {
                set inst [dict get $sg instance]
                dict set dv $inst [expr {[dict get $sg dvt_mm_sigma_v] * [rng::normal vgen] + [dict get $shift [dict get $fam $inst]]}]
            }
            lappend cells $dv
        }
        lappend dvts $cells
    }
    # The samples' decks in the fast exact form (lib/skleakmap/fastform.tcl:
    # one cell subckt, a resolved card a device, shifts as instance
    # parameters, the kit library replaced by the resolved cards; equal to
    # the wrapper form within 1e-6, tests/fastform.test). The nominal tile
    # above stays the kit's cell as shipped.
    set form [fastform::form $lib [dict get $corner process] $sub]
    set ffdefs [fastform::cell_def $form]
    set t_factor 0
    # the L part of each sample: sum over the cells of the conditional mean
    # of the cell's state at its dL and the sample's node
    set lparts [dict create]
    foreach dmax $dmaxes di [lsearch -all $dmaxes *] {
        set t0 [clock milliseconds]
        set factor [field::factor $sites $dmax]
        incr t_factor [expr {[clock milliseconds] - $t0}]
        set fs [field::samples [expr {$seed + 2}] $samples $factor $s_dd $s_wd]
        set lp {}
        for {set s 0} {$s < $samples} {incr s} {
            set dls [lindex $fs $s 2]
            set q [lindex $node_of $s]
            set cells {}
            set part 0.0
            for {set i 0} {$i < $n} {incr i} {
                set d [lindex $dls $i]
                set z [expr {$d / $sref}]
                set dl [dict map {f sd} $sigma_l {expr {$z * $sd}}]
                lappend cells [fastform::call $form [lindex $dvts $s $i] $dl]
                set st [expr {[lindex $pattern $i] ? "q1" : "q0"}]
                lassign [dict get [lindex [dict get $stats states $st nodes] $q] cmean] a b c
                set part [expr {$part + $a * exp($b * $d + $c * $d * $d)}]
            }
            lappend lp $part
            lappend decks [list "d${di}_s$s" $cells $ffdefs [list fastform::kit_free $form]]
        }
        dict set lparts $di $lp
    }
    set t0 [clock milliseconds]
    set res [montecarlo::run $kit $view $corner $gmin $rows $cols $pattern $decks [file join $out run] $run_id "tile decks"]
    set wall_s [expr {([clock milliseconds] - $t0) / 1000.0}]

    # A1 on the tile: the nominal tile against the bitcell's per-state sum
    set ones [tcl::mathop::+ {*}$pattern]
    set built [expr {$ones * [dict get $stats states q1 nominal_w] + ($n - $ones) * [dict get $stats states q0 nominal_w]}]
    set direct [dict get $res nominal]
    set a1_diff [expr {abs($built - $direct)}]
    set a1_ok [expr {$a1_diff <= max(0.05 * $direct, 10e-12)}]

    # A2 for each Dmax
    set a2 {}
    foreach dmax $dmaxes di [lsearch -all $dmaxes *] {
        set totals [lmap s [lsearch -all [lrepeat $samples x] x] {dict get $res "d${di}_s$s"}]
        set r [montecarlo::a2_of $stats $rows $cols $ones $share $dmax $totals $node_of]
        lassign [montecarlo::slope $totals [dict get $lparts $di] $node_of] beta se
        dict set r slope $beta
        dict set r slope_se $se
        dict set r lparts_w [dict get $lparts $di]
        lappend a2 $r
    }
    # the second simulation: the kit's own process sampling of the cell in
    # each state, and of whole tiles at the first seeds
    set section [dict get $vcfg kit_mc_section]
    lassign [bitcell::kit_mc_fill $lib $section [dict get $corner process] $families] fill filled
    set kseeds {}
    for {set i 0} {$i < [dict get $vcfg kit_mc_samples]} {incr i} {
        lappend kseeds [expr {[dict get $vcfg kit_mc_seed] + $i}]
    }
    set per [dict get $vcfg kit_mc_per_deck]
    set lists {}
    for {set i 0} {$i < [llength $kseeds]} {incr i $per} {
        lappend lists [lrange $kseeds $i [expr {$i + $per - 1}]]
    }
    set t0 [clock milliseconds]
    set kcell [bitcell::kit_mc $kit $view $corner $gmin $section $fill $lists [file join $out run_kit_mc] $run_id {q0 q1}]
    set ktotals [lmap x0 [dict get $kcell q0] x1 [dict get $kcell q1] {expr {($n - $ones) * $x0 + $ones * $x1}}]
    set kit_mc [montecarlo::kit_mc_of $stats $rows $cols $ones $ktotals]
    # whole tiles at the first seeds against the cells' sum at the same seeds
    set tseeds [lrange $kseeds 0 [expr {[dict get $vcfg kit_mc_tiles] - 1}]]
    set tsetup [dict create model_lib [dict get $kit model_lib] section $section vdd_v [dict get $corner vdd_v] \
                    temp_c [dict get $corner temp_c] gmin $gmin run $run_id \
                    title "$rows x $cols tile of [dict get $view subckt], the kit's $section section"]
    lassign [montecarlo::tile_deck $view $rows $cols [lrepeat $n [dict get $view subckt]] $pattern $tsetup ""] ttext tnames
    lassign [deck::resample $ttext $tnames $tseeds $fill] ttext trename
    set tres [ngspice::run_decks [dict create kitmc_tiles $ttext] \
                  [dict create kitmc_tiles [concat {*}[lmap r $trename {dict keys $r}]]] \
                  [ngspice::spiceinit [kit::spinit_lines $kit]] [file join $out run_kit_mc_tiles] "kit process sampling, tiles"]
    set ktiles {}
    foreach r $trename i [lsearch -all $trename *] {
        set vals [dict create {*}[concat {*}[lmap {new old} $r {list $old [dict get $tres kitmc_tiles vals $new]}]]]
        set tile_w [montecarlo::tile_result $view $rows $cols $pattern $vals [dict get $corner vdd_v] [dict get $tres kitmc_tiles where]]
        set built_w [lindex $ktotals $i]
        lappend ktiles [dict create seed [lindex $tseeds $i] direct_w $tile_w built_w $built_w \
            ok [expr {abs($built_w - $tile_w) <= max(0.05 * $tile_w, 10e-12)}]]
    }
    dict set kit_mc tiles $ktiles
    dict set kit_mc filled $filled
    dict set kit_mc section $section
    dict set kit_mc wall_s [expr {([clock milliseconds] - $t0) / 1000.0}]

    set result [dict create run $run_id corner [dict get $corner name] rows $rows cols $cols samples $samples \
        seed $seed ones $ones d2d_share $share sigma_l_um $sref w_um $w h_um $h gmin $gmin \
        a1 [dict create built_w $built direct_w $direct ok $a1_ok] a2 $a2 wall_s $wall_s \
        decks [llength $decks] factor_ms $t_factor bitcell_run [dict get $stats run] \
        node_counts $counts nodes $node_of kit_mc $kit_mc]
    util::write_file [file join $out mc.tcl] \
        "# Generated by bin/skleakmap tile (lib/skleakmap/run.tcl), run $run_id; do not edit.\n[list dict create {*}$result]\n"
    set md [report::tile_md $result]
    util::write_file [file join $out tile.md] $md
    puts [format "A1 tile: built from the bitcell %.6g W, direct %.6g W: %s" $built $direct [expr {$a1_ok ? "pass" : "FAIL"}]]
    set fails [expr {!$a1_ok}]
    foreach r $a2 {
        set j [dict get $r judge]
        puts [format "A2 Dmax %s um: MC mean %.5g W sigma %.5g W (given the die-wide Vt %.5g); estimate mean %.5g sigma %.5g (%.5g); errors %+.2f%% %+.2f%% (%+.2f%%): %s; slope of the total on its L part %.3f +- %.3f" \
                  [dict get $r dmax_um] [dict get $r mc_mean_w] [dict get $r mc_sigma_w] [dict get $r mc_given_w] \
                  [dict get $r estimate forms on mean] [dict get $r estimate forms on sigma] [dict get $r estimate forms on given_vt_sigma] \
                  [dict get $j mean_err_pct] [dict get $j sigma_err_pct] [dict get $j given_err_pct] [expr {[dict get $j ok] ? "pass" : "FAIL"}] \
                  [dict get $r slope] [dict get $r slope_se]]
        if {![dict get $j ok]} { incr fails }
    }
    set kj [dict get $kit_mc judge]
    puts [format "the kit's own process sampling (%d samples): tile mean %.5g W sigma %.5g W; estimate (die-wide Vt and L, no mismatch) mean %.5g sigma %.5g; errors %+.2f%% %+.2f%%: %s" \
              [dict get $kit_mc samples] [dict get $kit_mc mc_mean_w] [dict get $kit_mc mc_sigma_w] \
              [dict get $kit_mc estimate forms on mean] [dict get $kit_mc estimate forms on sigma] \
              [dict get $kj mean_err_pct] [dict get $kj sigma_err_pct] [expr {[dict get $kj ok] ? "pass" : "FAIL"}]]
    if {![dict get $kj ok]} { incr fails }
    foreach t $ktiles {
        puts [format "the kit's process sampling, whole tile at seed %d: %.6g W, from the cells %.6g W: %s" [dict get $t seed] \
                  [dict get $t direct_w] [dict get $t built_w] [expr {[dict get $t ok] ? "pass" : "FAIL"}]]
        if {![dict get $t ok]} { incr fails }
    }
    puts "run $run_id: [llength $decks] decks in $wall_s s"
    if {$fails} {
        puts "TILE FAIL"
        return 1
    }
    puts "TILE PASS"
    return 0
}

# A2 recomputed from the Monte Carlo totals of the last `tile` run and the
# bitcell statistics it used, with the estimator as it is now (so that a
# fault in the estimator shows without a new Monte Carlo).
proc run::compare_a2 {vcfg opts} {
    set cn [dict get $vcfg corner]
    set mfile [file join [run::outdir tile $cn] mc.tcl]
    set sfile [file join [run::outdir bitcell $cn] stats.tcl]
    foreach f [list $mfile $sfile] {
        if {![file exists $f]} {
            util::fail "$f not found: run bin/skleakmap bitcell and bin/skleakmap tile first"
        }
    }
    set mc [source $mfile]
    set stats [source $sfile]
    if {[dict get $stats run] ne [dict get $mc bitcell_run]} {
        util::fail "$mfile was made from bitcell run [dict get $mc bitcell_run], $sfile is run [dict get $stats run]"
    }
    set rows [dict get $mc rows]
    set cols [dict get $mc cols]
    set n [expr {$rows * $cols}]
    set ones [dict get $mc ones]
    set fails 0
    # An estimate the estimator refuses (a negative variance, say) fails
    # its check and is named; the verdict line still follows.
    foreach a [dict get $mc a2] {
        if {[catch {montecarlo::a2_of $stats $rows $cols $ones [dict get $mc d2d_share] [dict get $a dmax_um] [dict get $a totals_w] [dict get $a nodes]} r opts]} {
            if {[dict get $opts -errorcode] ne "SKLEAKMAP"} {
                return -options $opts $r
            }
            puts "FAIL Dmax [dict get $a dmax_um] um: the estimate was refused: $r"
            incr fails
            continue
        }
        set j [dict get $r judge]
        puts [format "%s Dmax %s um: MC mean %.5g sigma %.5g (given the die-wide Vt %.5g); O(n) mean %.5g sigma %.5g (%.5g); errors %+.2f%% %+.2f%% (%+.2f%%)" \
                  [expr {[dict get $j ok] ? "pass" : "FAIL"}] [dict get $a dmax_um] [dict get $r mc_mean_w] \
                  [dict get $r mc_sigma_w] [dict get $r mc_given_w] [dict get $r estimate forms on mean] [dict get $r estimate forms on sigma] \
                  [dict get $r estimate forms on given_vt_sigma] [dict get $j mean_err_pct] [dict get $j sigma_err_pct] [dict get $j given_err_pct]]
        if {![dict get $j ok]} { incr fails }
    }
    if {[catch {montecarlo::kit_mc_of $stats $rows $cols $ones [dict get $mc kit_mc totals_w]} k opts]} {
        if {[dict get $opts -errorcode] ne "SKLEAKMAP"} {
            return -options $opts $k
        }
        puts "FAIL the kit's own process sampling: the estimate was refused: $k"
        incr fails
    } else {
        set j [dict get $k judge]
        puts [format "%s the kit's own process sampling: mean %.5g sigma %.5g; estimate mean %.5g sigma %.5g; errors %+.2f%% %+.2f%%" \
                  [expr {[dict get $j ok] ? "pass" : "FAIL"}] [dict get $k mc_mean_w] [dict get $k mc_sigma_w] \
                  [dict get $k estimate forms on mean] [dict get $k estimate forms on sigma] [dict get $j mean_err_pct] [dict get $j sigma_err_pct]]
        if {![dict get $j ok]} { incr fails }
    }
    if {$fails} {
        puts "A2 FAIL"
        return 1
    }
    puts "A2 PASS (Monte Carlo of run [dict get $mc run])"
    return 0
}

# THE MACRO'S SURVEY AND DIRECT RUNS

# The verb `macro survey`: the SRAM macros installed, the smallest-macro
# rule and its choice, the chosen macro's leaf census and mode pins.
proc run::macro_survey {vcfg opts} {
    set run_id [util::run_id macro-survey]
    set kit [kit::load [dict get $vcfg kit]]
    set corner [dict get $vcfg corner]
    set survey [kit::macro_survey $kit $corner]
    set status [run::staged macro survey/$corner $run_id out {
        macro::survey_stage $run_id $kit $corner $survey $out
    }]
    if {!$status && [dict exists $opts publish]} {
        file mkdir reports
        file copy -force [file join [run::outdir macro survey/$corner] survey.md] reports/macro_survey.md
    }
    return $status
}

# The verb `macro direct`: the macro's gmin study in standby, then its
# direct runs at the chosen gmin (the CI sample, or with full every mode,
# clock and pattern, the drift of standby and its long-time level), and
# the report. Its output is build/macro-direct/CORNER with a lock of its
# own, apart from macro model's build/macro/CORNER, which the macro's
# checks and signoff read.
proc run::macro_direct {vcfg opts} {
    set run_id [util::run_id macro-direct]
    set kit [kit::load [dict get $vcfg kit]]
    set corner [expr {[dict exists $opts corner] ? [dict get $opts corner] : [dict get $vcfg corner]}]
    kit::corner $corner
    set full [dict exists $opts full]
    if {[dict exists $opts publish] && !$full} {
        util::fail "macro direct --publish publishes the full set only: add --full"
    }
    set chosen [kit::smallest_macro [kit::sram_macros $kit $corner]]
    kit::check_sram_corner $chosen $corner
    run::need_tools ngspice
    set status [run::staged macro-direct $corner $run_id out {
        macro::direct_stage $run_id $kit $corner [dict get $chosen name] $full [run::macro_config] $out
    }]
    if {!$status && [dict exists $opts publish]} {
        file mkdir reports
        file copy -force [file join [run::outdir macro-direct $corner] macro_direct.md] reports/macro_direct_$corner.md
    }
    return $status
}

# THE FORM OF A MACRO RUN

# The verb `macro form`. With full, the named run: every form at every
# point of the form check, the report and the data of the CI points. Without
# it, the CI check: the cut form at the CI points against that data.
proc run::macro_form {vcfg opts} {
    set full [dict exists $opts full]
    if {[dict exists $opts publish] && !$full} {
        util::fail "macro form --publish publishes the named run only: add --full"
    }
    if {$full} {
        return [run::macro_form_full $vcfg $opts]
    }

    # A check that cannot run fails with its reason and the last line.
    if {[catch {
        run::macro_form_setup $vcfg $opts macro-form-check
        run::staged macro-form-check $corner $run_id out {
            macro::form_check_stage $run_id $kit $corner $name $mcfg $report $data $out
        }
    } status options]} {
        if {[dict get $options -errorcode] ne "SKLEAKMAP"} {
            puts "MACRO-FORM FAIL"
            return -options $options $status
        }
        puts stderr "skleakmap: $status"
        set status 1
    }
    puts [expr {$status ? "MACRO-FORM FAIL" : "MACRO-FORM PASS"}]
    return $status
}

# The named run of the form, published with --publish.
proc run::macro_form_full {vcfg opts} {
    run::macro_form_setup $vcfg $opts macro-form
    set status [run::staged macro-form $corner $run_id out {
        macro::form_stage $run_id $kit $corner $name $mcfg $out
    }]
    if {!$status && [dict exists $opts publish]} {
        file mkdir reports
        set dir [run::outdir macro-form $corner]
        file copy -force [file join $dir macro_form.md] $report
        file copy -force [file join $dir macro_form.data] $data
    }
    return $status
}

# What both forms of the verb read, set in the caller: run_id mcfg kit
# corner name report data.
proc run::macro_form_setup {vcfg opts verb} {
    upvar 1 run_id run_id mcfg mcfg kit kit corner corner name name report report data data
    set run_id [util::run_id $verb]
    set mcfg [run::macro_config]
    set kit [kit::load [dict get $vcfg kit]]
    set corner [expr {[dict exists $opts corner] ? [dict get $opts corner] : [dict get $vcfg corner]}]
    kit::corner $corner
    set chosen [kit::smallest_macro [kit::sram_macros $kit $corner]]
    kit::check_sram_corner $chosen $corner
    set name [dict get $chosen name]
    run::need_tools ngspice
    set report [file join reports macro_form_$corner.md]
    set data [file join reports macro_form_$corner.data]
}

# THE MACRO'S MODEL AND ITS LIBERTY

proc run::macro_config {} {
    return [util::load_config [file join config macro.tcl] {held_out a1_rel a1_abs_a gmin gmin_run form form_gmin form_gmin_run leaf_gmin leaf_gmin_run}]
}

# The verb `macro model`: the direct runs (gmin study, the set, A1's
# held-out points), the in-situ states, their leaf decks over the bias
# grid, A1, the array item, the breakdown and the candidate Liberty of
# the modes that meet A1, with the figures the Liberty checks read.
proc run::macro_model {vcfg opts} {
    set run_id [util::run_id macro-model]
    set mcfg [run::macro_config]
    set kit [kit::load [dict get $vcfg kit]]
    set corner [expr {[dict exists $opts corner] ? [dict get $opts corner] : [dict get $vcfg corner]}]
    kit::corner $corner
    set full [dict exists $opts full]
    set chosen [kit::smallest_macro [kit::sram_macros $kit $corner]]
    kit::check_sram_corner $chosen $corner
    run::need_tools ngspice
    set name [dict get $chosen name]
    set status [run::staged macro $corner $run_id out {
        macro::model_stage $run_id $kit $corner $name $full $mcfg $out
    }]
    if {$status} {
        return $status
    }
    set dir [run::outdir macro $corner]
    # signoff includes the fast netlist as it is
    set netdir [file join build $corner]
    file mkdir $netdir
    file copy -force [file join $dir $name.sp] [file join $netdir $name.sp]
    if {[dict exists $opts publish]} {
        file mkdir reports liberty
        file copy -force [file join $dir macro_model.md] reports/macro_model_$corner.md
        file copy -force [file join $dir scan_totals.csv] reports/macro_scan_totals_$corner.csv
        file copy -force [file join $dir macro_direct.md] reports/macro_direct_$corner.md
        file copy -force [file join $dir [macro::lib_name $name $corner].candidate.lib] \
            liberty/[macro::lib_name $name $corner].candidate.lib
    }
    return 0
}

# THE MACRO LIBERTY'S CHECKS

# The figures a macro model run left for its checks (checks.tcl in
# build/macro/CORNER), and the Liberty to check: the run's or --lib.
proc run::macro_checks {vcfg opts} {
    set corner [expr {[dict exists $opts corner] ? [dict get $opts corner] : [dict get $vcfg corner]}]
    kit::corner $corner
    set dir [run::outdir macro $corner]
    set path [file join $dir checks.tcl]
    if {![file exists $path]} {
        util::fail "$path not found: run bin/skleakmap macro model first"
    }
    set checks [source $path]
    foreach key {run cell corner liberty written vdd_v a1_rel a1_abs_a direct combinations a1 worst array scan} {
        if {![dict exists $checks $key]} {
            util::fail "$path: no $key; rerun bin/skleakmap macro model"
        }
    }
    set lib [expr {[dict exists $opts lib] ? [dict get $opts lib] : [file join $dir [dict get $checks liberty]]}]
    dict set checks lib $lib
    return $checks
}

# The verb `compare macro-a1`: A1 of the last macro model run
# (insitu::a1_verdict) against signoff/pending or --pending.
proc run::compare_macro_a1 {vcfg opts} {
    set checks [run::macro_checks $vcfg $opts]
    set pending [expr {[dict exists $opts pending] ? [dict get $opts pending] : "signoff/pending"}]
    return [insitu::a1_verdict $checks $pending [run::pending_rows $pending]]
}

# The verb `compare macro-liberty`: the Liberty read back against the
# direct runs of each when, within A1's bound at the corner.
proc run::compare_macro_liberty {vcfg opts} {
    return [macro::liberty_verdict [run::macro_checks $vcfg $opts]]
}

# The verb `compare macro-opensta`: OpenSTA's report_power with every mode
# pin held by set_case_analysis against the direct run of that mode.
proc run::compare_macro_opensta {vcfg opts} {
    set checks [run::macro_checks $vcfg $opts]
    run::need_tools sta
    set run_id [util::run_id compare-macro-opensta]
    set status [run::staged compare macro-opensta/[dict get $checks corner] $run_id dir {
        macro::opensta_verdict $checks $run_id $dir
    }]
    return $status
}

# VERBS OF THE COMMAND LINE

# CONFIG FILES
# Each is read by util::load_config, which refuses a garbled file by line;
# the keys named here are those every run of the file reads.

proc run::cells_config {options} {
    set cfg [util::load_config [file join config cells.tcl] \
        {kit library corner cells gmin_steps gmin_settle_pct a5_median_pct direct_tol_pct signoff_name}]
    foreach key {kit corner} {
        if {[dict exists $options $key]} { dict set cfg $key [dict get $options $key] }
    }
    return $cfg
}

proc run::variation_config {} {
    return [util::load_config [file join config variation.tcl] {kit corner bitcell d2d_share dmax_um}]
}

proc run::verb_cells {options words} {
    set cfg [run::cells_config $options]
    if {[dict exists $options output]} {
        set output [dict get $options output]
        if {![regexp {^[A-Za-z0-9_+-][A-Za-z0-9_.+-]*$} $output] || [string match *.lock $output]} {
            return -code error -errorcode {SKLEAKMAP USAGE} "cells: --output '$output' is not a plain folder name"
        }
        dict set cfg output $output
    }
    if {[llength $words]} {
        # the cells named are the whole list: no UC2 histogram
        dict set cfg cells $words
        dict set cfg named 1
        dict unset cfg uc2_design
    }
    return [run::cells $cfg [dict exists $options publish]]
}

proc run::verb_compare_liberty {options words} {
    return [run::compare_liberty [run::cells_config $options] $options]
}

proc run::verb_compare_opensta {options words} {
    return [run::compare_opensta [run::cells_config $options] $options]
}

proc run::verb_compare_a5 {options words} {
    return [run::compare_a5 [run::cells_config $options] $options]
}

proc run::verb_compare_gmin {options words} {
    return [run::compare_gmin [run::cells_config $options] $options]
}

proc run::verb_compare_yosys {options words} {
    return [run::compare_yosys [run::cells_config $options] $options]
}

proc run::verb_compare_kit_timing {options words} {
    return [run::compare_kit_timing [run::cells_config $options] $options]
}

proc run::verb_compare_a2 {options words} {
    return [run::compare_a2 [run::variation_config] $options]
}

proc run::verb_compare_a3 {options words} {
    return [run::compare_a3 $options]
}

proc run::verb_compare_handworked {options words} {
    return [run::compare_handworked $options]
}

proc run::verb_compare_estimator {options words} {
    return [run::estimator_report $options]
}

proc run::verb_compare_variation {options words} {
    return [run::compare_variation [run::variation_config] $options]
}

proc run::verb_bitcell {options words} {
    return [run::bitcell [run::variation_config] [dict exists $options publish]]
}

proc run::verb_tile {options words} {
    return [run::tile [run::variation_config] $options]
}

proc run::verb_macro_survey {options words} {
    return [run::macro_survey [run::variation_config] $options]
}

proc run::verb_macro_direct {options words} {
    return [run::macro_direct [run::variation_config] $options]
}

proc run::verb_macro_form {options words} {
    return [run::macro_form [run::variation_config] $options]
}

# The verb `macro regions`: the chosen macro's regions from the kit's
# layout, against the netlist's census and beside the last macro model
# run's standby leakage per block.
proc run::macro_regions {vcfg opts} {
    set run_id [util::run_id macro-regions]
    set mcfg [run::macro_config]
    set kit [kit::load [dict get $vcfg kit]]
    set corner [expr {[dict exists $opts corner] ? [dict get $opts corner] : [dict get $vcfg corner]}]
    kit::corner $corner
    set chosen [kit::smallest_macro [kit::sram_macros $kit $corner]]
    set name [dict get $chosen name]
    set status [run::staged macro-regions $corner $run_id out {
        macro::regions_stage $run_id $kit $corner $name $mcfg $out
    }]
    if {!$status && [dict exists $opts publish]} {
        file mkdir reports
        file copy -force [file join [run::outdir macro-regions $corner] macro_regions.md] reports/macro_regions_$corner.md
        puts "published reports/macro_regions_$corner.md"
    }
    return $status
}

proc run::verb_macro_regions {options words} {
    return [run::macro_regions [run::variation_config] $options]
}

# The verb `macro sigma`: the macro's leakage mean and sigma per mode from
# the last macro model run's in-situ states and the layout's regions.
proc run::macro_sigma {vcfg opts} {
    set run_id [util::run_id macro-sigma]
    set mcfg [run::macro_config]
    set kit [kit::load [dict get $vcfg kit]]
    set corner [expr {[dict exists $opts corner] ? [dict get $opts corner] : [dict get $vcfg corner]}]
    kit::corner $corner
    run::need_tools ngspice
    set chosen [kit::smallest_macro [kit::sram_macros $kit $corner]]
    set name [dict get $chosen name]
    set status [run::staged macro-sigma $corner $run_id out {
        macro::sigma_stage $run_id $kit $corner $name $mcfg $vcfg $out
    }]
    if {!$status && [dict exists $opts publish]} {
        file mkdir reports liberty
        set dir [run::outdir macro-sigma $corner]
        file copy -force [file join $dir macro_sigma.md] reports/macro_sigma_$corner.md
        set side [macro::lib_name $name $corner].sigma.json
        file copy -force [file join $dir $side] liberty/$side
        puts "published reports/macro_sigma_$corner.md and liberty/$side"
    }
    return $status
}

proc run::verb_macro_sigma {options words} {
    return [run::macro_sigma [run::variation_config] $options]
}

proc run::verb_macro_model {options words} {
    return [run::macro_model [run::variation_config] $options]
}

proc run::verb_compare_macro_a1 {options words} {
    return [run::compare_macro_a1 [run::variation_config] $options]
}

proc run::verb_compare_macro_liberty {options words} {
    return [run::compare_macro_liberty [run::variation_config] $options]
}

proc run::verb_compare_macro_opensta {options words} {
    return [run::compare_macro_opensta [run::variation_config] $options]
}

proc run::verb_estimate {options words} {
    set path [lindex $words 0]
    if {![file isfile $path]} {
        util::fail "estimate: no config file '$path'"
    }
    run::estimate $path
    return 0
}

# TOOLS READING THE LIBERTY

# Yosys maps designs/mapcheck.v with a Liberty file alone: the written
# library, or the file --lib names.
proc run::compare_yosys {cfg opts} {
    set written [expr {![dict exists $opts lib]}]
    set lib [expr {$written ? [run::written_path $cfg] : [dict get $opts lib]}]
    set tag [file rootname [file tail $lib]]
    run::need_tools yosys
    set status [run::staged compare [dict get $cfg corner]/yosys_$tag [util::run_id compare-yosys] dir {
        run::compare_yosys_in $lib $dir
    }]
    if {!$written} {
        return $status
    }

    # The written library's failure to map may stand in signoff/pending,
    # and a row with nothing failing under it must go.
    set pending_path [expr {[dict exists $opts pending] ? [dict get $opts pending] : "signoff/pending"}]
    set listed [dict exists [run::pending_rows $pending_path] brief:yosys-map]
    if {$status && $listed} {
        puts "YOSYS OPEN $lib: the failure stands in $pending_path as brief:yosys-map"
        return 0
    }
    if {!$status && $listed} {
        puts "FAIL $pending_path lists brief:yosys-map, but the written library maps: remove the row"
        return 1
    }
    return $status
}

proc run::compare_yosys_in {lib dir} {
    set r [compare::yosys_map $lib designs/mapcheck.v mapcheck $dir]
    if {![dict get $r ok]} {
        foreach m [dict get $r reasons] {
            puts "FAIL $m"
        }
        puts "YOSYS FAIL $lib: designs/mapcheck.v does not map: [join [dict get $r reasons] {; }] (log [dict get $r log])"
        return 1
    }
    dict for {c n} [dict get $r cells] {
        puts [format "pass %-28s %d" $c $n]
    }
    puts "YOSYS PASS $lib: designs/mapcheck.v maps to [dict get $r total] cells of [dict size [dict get $r cells]] kinds, no Yosys internal cell left ([dict get $r netlist])"
    return 0
}

# The kit's timing and our leakage in one OpenSTA run, each on a scene of
# its own: the library's first combinational cell, loaded by a second
# instance, its path timed on the kit's scene as with the kit alone, and
# its most distinct state held by set_case_analysis, whose report_power
# leakage on our scene must meet a fresh direct ngspice run of that state
# within direct_tol_pct. The log must hold no warning.
proc run::compare_kit_timing {cfg opts} {
    set run_id [util::run_id compare-kit-timing]
    set kit [kit::load [dict get $cfg kit]]
    set lib [expr {[dict exists $opts lib] ? [dict get $opts lib] : [run::written_path $cfg]}]
    set gmin [run::gmin_of $cfg $opts]
    set tag [file rootname [file tail $lib]]
    run::need_tools {ngspice sta}
    return [run::staged compare [dict get $cfg corner]/kit_timing_$tag $run_id dir {
        run::compare_kit_timing_in $run_id $kit $cfg $lib $gmin $dir
    }]
}

proc run::compare_kit_timing_in {run_id kit cfg lib gmin dir} {
    set tol [dict get $cfg direct_tol_pct]

    set parsed [liberty::load $lib]
    set corner [dict get [liberty::header_info $parsed] operating_conditions name]
    set views [kit::cell_views $kit [dict get $cfg library] $corner]
    set ci [compare::combinational_cell $parsed $lib]
    set cell [dict get $ci name]
    lassign [compare::distinct_state $ci] when

    # the expected value: a direct run of that one state
    set one [compare::state_liberty $lib $cell $when [file join $dir state.lib]]
    set d [compare::liberty_direct $one $kit [dict get $cfg library] $gmin $tol [file join $dir direct] $run_id]
    if {[llength [dict get $d rows]] != 1} {
        puts "KIT-TIMING FAIL $lib: the direct run of $cell $when gave [llength [dict get $d rows]] states, not one"
        return 1
    }
    set direct_w [dict get [lindex [dict get $d rows] 0] direct_w]

    set r [compare::kit_timing [dict get $views liberty] $lib $cell $when [file join $dir sta] $run_id]
    set fails {}
    set warnings [dict get $r warnings]
    if {[llength $warnings]} {
        lappend fails "[llength $warnings] warning or error lines in [dict get $r log], the first: [string trim [lindex $warnings 0]]"
    } else {
        puts "pass [dict get $r log]: no warning or error"
    }
    set a_kit [dict get $r arrival_kit]
    set a_both [dict get $r arrival_both]
    if {!($a_kit > 0) || !($a_kit < Inf) || $a_both != $a_kit} {
        lappend fails "path through u0/[dict get $r pin]: arrival $a_both ns on the kit's scene, $a_kit ns with the kit alone"
    } else {
        puts "pass path through u0/[dict get $r pin] ($cell): arrival $a_both ns on the kit's scene, as with the kit alone"
    }
    if {[dict exists $r leakage_w]} {
        set w [dict get $r leakage_w]
        set diff [expr {100.0 * ($w - $direct_w) / abs($direct_w)}]
        set line [format "%s %s: OpenSTA %.5g W, direct run %.5g W (%+.4f%%, limit %s%%)" $cell $when $w $direct_w $diff $tol]
        if {abs($diff) <= $tol} {
            puts "pass $line"
        } else {
            lappend fails $line
        }
    } else {
        lappend fails "$cell $when: no leakage judged, the log holds warnings"
    }
    foreach f $fails {
        puts "FAIL $f"
    }
    if {[llength $fails]} {
        puts "KIT-TIMING FAIL $lib"
        return 1
    }
    puts "KIT-TIMING PASS $lib: kit arcs and our leakage of $cell $when in one OpenSTA run, no warning"
    return 0
}
