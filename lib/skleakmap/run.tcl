# run.tcl - the verbs of bin/skleakmap: what runs in which order and where
# its outputs land. The figures are made by the parts; this file only
# passes them along.

namespace eval run {}

proc run::outdir {verb corner} {
    return [file join build $verb $corner]
}

proc run::library_name {libname corner} {
    return "skleakmap_${libname}__$corner"
}

proc run::written_path {cfg} {
    set c [dict get $cfg corner]
    return [file join [run::outdir cells $c] [run::library_name [dict get $cfg library] $c].lib]
}

proc run::candidate_path {cfg} {
    set c [dict get $cfg corner]
    return [file join [run::outdir cells $c] [run::library_name [dict get $cfg library] $c].candidate.lib]
}

# The verb `cells`: gmin study, characterisation at the chosen gmin, A5 on
# every cell, the candidate Liberty (every cell) and the written Liberty
# (the cells that meet A5), and the reports.
proc run::cells {cfg publish} {
    set run_id [util::run_id cells]
    set kit [kit::load [dict get $cfg kit]]
    set corner [kit::corner [dict get $cfg corner]]
    set libname [dict get $cfg library]
    set views [kit::cell_views $kit $libname [dict get $corner name]]
    set header [liberty::header_info [liberty::read_header [dict get $views liberty]]]
    liberty::check_header_corner $header $corner
    set out [run::outdir cells [dict get $corner name]]
    file delete -force $out
    file mkdir $out
    puts stderr "skleakmap: run $run_id, output in $out"

    set cells [run::cell_list $cfg $views $out $run_id]
    set cv {}
    foreach c $cells { lappend cv [characterise::cell_view $views $c] }

    # gmin study
    set gmins [dict get $cfg gmin_steps]
    set temps [dict get $cfg gmin_temps_c]
    set ps [dict create]
    foreach v $cv {
        dict set ps [dict get $v name] [characterise::points $v $temps $gmins]
    }
    set table [characterise::run $kit $corner $cv $ps [file join $out run gmin] $run_id "gmin study decks"]
    set limit [dict get $cfg gmin_settle_pct]
    set choice [characterise::gmin_choice $table $gmins $temps $limit]
    set gmin [dict get $choice gmin]
    util::write_file [file join $out gmin] "$gmin\n"
    # Cells the study leaves undecided are not characterised; their figures
    # go to a file that compare a5 holds against signoff/pending.
    set und [dict get $choice undecided]
    set lines {}
    dict for {c w} $und {
        lassign $w g t sh
        lappend lines [format "%s %s %s %.3f" $c $g $t $sh]
        puts [format "gmin study undecided %-28s moves %.3f%% at %s C from gmin %s to a tenth of it: left out" $c $sh $t $g]
    }
    util::write_file [file join $out gmin_undecided] [expr {[llength $lines] ? "[join $lines \n]\n" : ""}]
    set cv [lmap v $cv {expr {[dict exists $und [dict get $v name]] ? [continue] : $v}}]

    # characterisation at the corner and the chosen gmin: the study's own
    # ops at that temperature and gmin where the study ran it (each op of a
    # deck starts afresh from the deck's nodesets, so a deck of its own
    # would repeat them), else decks of their own
    set tc [dict get $corner temp_c]
    set res [dict create]
    if {[lsearch -real $temps $tc] >= 0} {
        foreach v $cv {
            set c [dict get $v name]
            dict set res $c [lmap p [dict get $table $c] {
                expr {[dict get $p temp_c] == $tc && [dict get $p gmin] == $gmin ? $p : [continue]}
            }]
            if {[llength [dict get $res $c]] != [llength [characterise::states_of $v]]} {
                util::fail "$c: the gmin study holds [llength [dict get $res $c]] states at $tc C and gmin $gmin, the cell [llength [characterise::states_of $v]]"
            }
        }
    } else {
        set ps [dict create]
        foreach v $cv {
            dict set ps [dict get $v name] [characterise::points $v [list $tc] [list $gmin]]
        }
        set res [characterise::run $kit $corner $cv $ps [file join $out run cells] $run_id "cell decks"]
    }

    # A5 on every characterised cell decides what is written.
    set kit_unit [dict get $header units leakage_power_unit]
    set bycell [dict create]
    foreach v $cv {
        set c [dict get $v name]
        set ours [lmap p [dict get $res $c] {list [dict get $p when] [dict get $p p_w]}]
        dict set bycell $c [compare::a5_errors $c $ours [dict get $v kit_leakage] $kit_unit]
    }
    set a5_limit [dict get $cfg a5_median_pct]
    set judge [compare::a5_judge $bycell $a5_limit]

    set setup [dict create corner_name [dict get $corner name] libname $libname \
                   kit_name [dict get $kit name] vdd_v [dict get $corner vdd_v] gmin $gmin \
                   kit_liberty [dict get $views liberty]]
    set lib_cells {}
    foreach v $cv {
        set c [dict get $v name]
        set states [lmap p [dict get $res $c] {
            dict create when [dict get $p when] p_w [dict get $p p_w] related_pg_pin [dict get $v primary]
        }]
        lappend lib_cells [dict create name $c area [dict get $v area] \
            pg_pins [dict get $v pg_pins] pins [dict get $v pins] ff [dict get $v ff] states $states \
            comment [run::cell_comments $v [dict get $judge per_cell $c]]]
    }
    set name [run::library_name $libname [dict get $corner name]]
    set common [list \
        "Generated by bin/skleakmap cells (lib/skleakmap/liberty.tcl); do not edit." \
        "Run $run_id; kit [dict get $kit name], $libname, corner [dict get $corner name]: model section [dict get $corner process] of libs.tech/combined, [dict get $corner vdd_v] V, [dict get $corner temp_c] C; ngspice gmin $gmin (from the gmin study)." \
        "Header units, operating_conditions, nom_* and voltage_map are read from [dict get $views liberty]." \
        "Each leakage_power value is the power out of every supply source of the cell (the sum of V x I over its pg_pins) in that input state, from an ngspice op on the kit's netlist; related_pg_pin names the cell's primary power pin."]
    set left [lmap c [dict get $judge miss] {format "%s (A5 median %.1f%%)" $c [dict get $judge per_cell $c]}]
    set written_comment [concat $common [list \
        "Cells: those whose A5 median error is at most $a5_limit%. Left out: [expr {[llength $left] ? [join $left {, }] : {none}}]."]]
    set cand_comment [concat $common [list \
        "Candidate library: every characterised cell, A5 not applied. Not released; the written library is $name.lib."]]
    liberty::write [run::candidate_path $cfg] [dict create name $name header $header \
        comment $cand_comment cells $lib_cells]
    set written_cells [lmap c $lib_cells {
        if {[dict get $c name] ni [dict get $judge pass]} continue
        set c
    }]
    liberty::write [run::written_path $cfg] [dict create name $name header $header \
        comment $written_comment cells $written_cells]

    # reports
    util::write_file [file join $out gmin_study.md] \
        [report::gmin_md $run_id $setup $choice $table $gmins $temps $limit]
    set svgrel a5_[dict get $corner name]
    foreach c [dict keys $bycell] {
        util::write_file [file join $out $svgrel $c.svg] \
            [compare::a5_svg $c [dict get $bycell $c] $a5_limit $run_id]
    }
    util::write_file [file join $out a5.md] \
        [report::a5_md $run_id $setup $bycell $judge $a5_limit $svgrel]

    puts "run $run_id"
    puts "gmin $gmin"
    dict for {c m} [dict get $judge per_cell] {
        puts [format "A5 %-28s median |error| %6.1f%%  %s" $c $m \
                  [expr {$c in [dict get $judge pass] ? "written" : "left out"}]]
    }
    puts "written [run::written_path $cfg] ([llength $written_cells] cells)"
    puts "candidate [run::candidate_path $cfg] ([llength $lib_cells] cells)"
    if {$publish} {
        set cn [dict get $corner name]
        file mkdir liberty reports
        file copy -force [run::written_path $cfg] liberty/
        file copy -force [file join $out gmin_study.md] reports/gmin_study_$cn.md
        file copy -force [file join $out a5.md] reports/a5_$cn.md
        if {[file exists [file join $out uc2_histogram.md]]} {
            file copy -force [file join $out uc2_histogram.md] reports/uc2_histogram_[dict get $cfg uc2_top].md
        }
        file delete -force reports/$svgrel
        file copy -force [file join $out $svgrel] reports/$svgrel
        puts "published liberty/[file tail [run::written_path $cfg]], reports/gmin_study_$cn.md, reports/a5_$cn.md, reports/$svgrel/"
    }
}

# The comment lines of a written cell: its A5 figure and the rules that
# made its states (a flop's stored value, a three-state output's holds).
proc run::cell_comments {view a5} {
    set out [list [format "A5 median |error| against the kit's when groups: %.1f%%" $a5]]
    if {[dict get $view seq] ne ""} {
        lappend out "Stored state: each state's op starts from nodesets of every internal node, taken from a transient that clocks the stored value in (decks/state_set.sp); the state pin and every internal node left at a rail are read back after the op."
    }
    dict for {pin f} [dict get $view tristate] {
        lappend out "Three-state output $pin: where $f disables it, the value is the mean over $pin held at 0 and at VDD by a source, that source's power counted with the supplies'."
    }
    return $out
}

# The cells a cells run characterises: the brief's list (cfg cells), then
# every kind of the UC2 design's Yosys histogram that the list lacks.
proc run::cell_list {cfg views out run_id} {
    set libname [dict get $cfg library]
    set cells [lmap c [dict get $cfg cells] {characterise::full_name $libname $c}]
    if {[dict exists $cfg uc2_design]} {
        set design [dict get $cfg uc2_design]
        set top [dict get $cfg uc2_top]
        set h [block::histogram $design $top [dict get $views liberty] [file join $out block]]
        util::write_file [file join $out uc2_histogram.md] [block::histogram_md $h $design $top $run_id]
        foreach c [dict keys [dict get $h cells]] {
            if {$c ni $cells} { lappend cells $c }
        }
    }
    return $cells
}

# Check (1): a written Liberty read back against direct runs.
proc run::compare_liberty {cfg opts} {
    set run_id [util::run_id compare-liberty]
    set kit [kit::load [dict get $cfg kit]]
    set lib [expr {[dict exists $opts lib] ? [dict get $opts lib] : [run::written_path $cfg]}]
    if {[dict exists $opts gmin]} {
        set gmin [dict get $opts gmin]
    } else {
        set gfile [file join [run::outdir cells [dict get $cfg corner]] gmin]
        set gmin [string trim [util::read_file $gfile]]
    }
    set gmin [util::real $gmin "gmin"]
    set tol [dict get $cfg direct_tol_pct]
    set out [run::outdir compare [dict get $cfg corner]]
    set tag [file rootname [file tail $lib]]
    file delete -force [file join $out run_$tag]
    set r [compare::liberty_direct $lib $kit [dict get $cfg library] $gmin $tol [file join $out run_$tag] $run_id]
    set md [report::direct_md $run_id $lib $gmin $tol $r]
    util::write_file [file join $out liberty_$tag.md] $md
    foreach row [dict get $r rows] {
        puts [format "%s %-28s %-22s Liberty %.5g W  direct %.5g W  %+.4f%%" \
                  [expr {[dict get $row ok] ? "pass" : "FAIL"}] [dict get $row cell] [dict get $row when] \
                  [dict get $row lib_w] [dict get $row direct_w] [dict get $row diff_pct]]
    }
    foreach f [dict get $r fails] { puts "FAIL $f" }
    if {[dict exists $opts publish]} {
        file copy -force [file join $out liberty_$tag.md] reports/liberty_$tag.md
    }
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
# ngspice run of that state (compare::liberty_direct's decks; the expected
# value never comes from the file), within direct_tol_pct.
proc run::compare_opensta {cfg opts} {
    set run_id [util::run_id compare-opensta]
    set kit [kit::load [dict get $cfg kit]]
    set lib [expr {[dict exists $opts lib] ? [dict get $opts lib] : [run::written_path $cfg]}]
    if {[dict exists $opts gmin]} {
        set gmin [dict get $opts gmin]
    } else {
        set gmin [string trim [util::read_file [file join [run::outdir cells [dict get $cfg corner]] gmin]]]
    }
    set gmin [util::real $gmin "gmin"]
    set tol [dict get $cfg direct_tol_pct]
    set out [run::outdir compare [dict get $cfg corner]]
    set tag [file rootname [file tail $lib]]
    file delete -force [file join $out opensta_$tag]
    set r [compare::liberty_direct $lib $kit [dict get $cfg library] $gmin $tol [file join $out opensta_$tag direct] $run_id]
    set rows [dict get $r rows]
    if {![llength $rows]} {
        puts "OPENSTA FAIL $lib: no leakage state to judge ([dict get $r cells] cells)"
        return 1
    }
    set states [lmap row $rows {list [dict get $row cell] [dict get $row when]}]
    set sta [compare::opensta_leakage $lib $states [file join $out opensta_$tag sta] $run_id]
    set fails {}
    set md [list "# [file tail $lib] in OpenSTA against direct ngspice runs" "" \
        "Generated by \`bin/skleakmap compare opensta\` (lib/skleakmap/run.tcl, compare.tcl; sta/leakage_cases.tcl) in run \`$run_id\`. OpenSTA reads the file and a netlist with one instance of each cell; each state is held by set_case_analysis and report_power gives the instance's leakage. The expected value is a fresh ngspice run of the state (decks/direct.sp, gmin $gmin). Limit (the project's own, as for the read-back): $tol%." "" \
        "| cell | state | OpenSTA (pW) | direct (pW) | difference |" "|---|---|---:|---:|---:|"]
    foreach row $rows w $sta {
        set d [dict get $row direct_w]
        set diff [expr {100.0 * ($w - $d) / abs($d)}]
        set ok [expr {abs($diff) <= $tol}]
        lappend md [format "| %s | %s | %s | %s | %+.4f%% |" [dict get $row cell] [dict get $row when] [report::pw $w] [report::pw $d] $diff]
        puts [format "%s %-28s %-22s OpenSTA %.5g W  direct %.5g W  %+.4f%%" [expr {$ok ? "pass" : "FAIL"}] \
                  [dict get $row cell] [dict get $row when] $w $d $diff]
        if {!$ok} {
            lappend fails [format "%s %s: OpenSTA %.5g W, direct run %.5g W (%+.3f%%, limit %s%%)" [dict get $row cell] [dict get $row when] $w $d $diff $tol]
        }
    }
    lappend md ""
    if {[llength $fails]} {
        lappend md "Failed:" {*}[lmap f $fails {string cat "- " $f}]
    } else {
        lappend md "Every state within $tol%."
    }
    util::write_file [file join $out opensta_$tag.md] "[join $md \n]\n"
    if {[dict exists $opts publish]} {
        file copy -force [file join $out opensta_$tag.md] reports/opensta_$tag.md
    }
    foreach f $fails { puts "FAIL $f" }
    if {[llength $fails]} {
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
    # until a written cell meets it (issue 7, case 5, on A4; the same holds
    # for A5).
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

# The gmin of the study's run against the gmin of each signoff
# configuration's [spice] options: signoff must simulate at the same gmin.
proc run::compare_gmin {cfg opts} {
    set gfile [file join [run::outdir cells [dict get $cfg corner]] gmin]
    set gmin [util::real [string trim [util::read_file $gfile]] "$gfile"]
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
        if {abs($g - $gmin) > 1e-9 * $gmin} {
            puts "FAIL $f: gmin $g, the study chose $gmin"
            incr fails
        } else {
            puts "pass $f: gmin $g, as the study chose"
        }
    }
    return [expr {$fails > 0}]
}

# --- the estimator's checks and the estimate verb ---------------------------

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
    set config [uplevel #0 [list source $path]]
    set r [estimator::estimate $config]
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
    }
    return $r
}

# --- the bitcell per stored state, nominal and under variation ----------------

# The verb `bitcell`: the gmin check of the bitcell, its per-state leakage
# nominal and under variation (per-cell Monte Carlo, K samples a deck), the
# L sweep and its fitted form, the statistics for the estimator, and the
# report. vcfg: config/variation.tcl.
proc run::bitcell {vcfg publish} {
    set run_id [util::run_id bitcell]
    set kit [kit::load [dict get $vcfg kit]]
    set corner [kit::corner [dict get $vcfg corner]]
    set view [bitcell::view $kit [dict get $vcfg bitcell]]
    set out [run::outdir bitcell [dict get $corner name]]
    file delete -force $out
    file mkdir $out
    puts stderr "skleakmap: run $run_id, output in $out"
    set lib [dict get $kit model_lib]
    set sub [netlist::subckt [characterise::netlist_of [dict get $view path]] [dict get $view subckt]]
    set families [variation::cell_families $sub]
    set wrappers [variation::wrapper_library $lib [dict get $corner process] $families]
    set sigmas [variation::device_sigmas $lib $sub $families]
    # L sigma per family from its first device (the cell's drawn L)
    set sigma_l [dict create]
    set fstats [dict create]
    foreach f $families {
        foreach inst [dict get $sub instances] {
            if {[dict get $inst model] ne $f} continue
            lassign [variation::instance_wl $inst] w l
            set st [variation::family_stats $lib $f $w $l]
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

    # 2. nominal, the L sweep, the L-only and the full Monte Carlo.
    set zs {-3 -2.25 -1.5 -0.75 0 0.75 1.5 2.25 3}
    set sweep [lmap z $zs {
        list [expr {$z * [dict get $sigma_l $ref]}] [dict map {f sd} $sigma_l {expr {$z * $sd}}] \
            [dict create {*}[concat {*}[lmap s $sigmas {list [dict get $s instance] 0.0}]]]
    }]
    set full [bitcell::draws $sigmas $sigma_l $ref $n $seed 1]
    set lonly [bitcell::draws $sigmas $sigma_l $ref $n $seed 0]
    set decks {}
    set map [dict create]
    foreach st $states {
        set nom [list "nom_$st" $st [list [dict create id k0 subckt [dict get $view subckt]]] ""]
        lappend decks $nom
        foreach {prefix samples kk} [list sweep $sweep [llength $zs] full $full $k lonly $lonly $k] {
            foreach d [bitcell::sample_decks $view $sub $families $wrappers $samples $kk $st $prefix] {
                lappend decks $d
                dict set map [lindex $d 0] $prefix
            }
        }
    }
    set t0 [clock milliseconds]
    set res [bitcell::run $kit $view $corner $gmin $decks [file join $out run mc] $run_id "bitcell decks"]
    set wall_s [expr {([clock milliseconds] - $t0) / 1000.0}]

    # 3. statistics per state
    set stats [dict create]
    foreach st $states {
        set nom [dict get $res nom_$st k0]
        set byp [dict create sweep {} full {} lonly {}]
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
            set samples [dict get [dict create sweep $sweep full $full lonly $lonly] $prefix]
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
        set sl [dict get $sigma_l $ref]
        set fm [estimator::fitted_moments {*}$fitted 0.0 $sl]
        lassign [dict get $pw full] fdl fps
        lassign [dict get $pw lonly] ldl lps
        set full_st [bitcell::mc_stats $fdl $fps]
        lassign [fit::mean_sd $lps] lmu lsig
        dict set stats $st [dict create nominal_w $nom fitted $fitted fitted_mean_w [dict get $fm mean] \
            fitted_sigma_w [dict get $fm sigma] lonly_mu_w $lmu lonly_sigma_w $lsig \
            mu_w [dict get $full_st mu] sigma_w [dict get $full_st sigma] \
            cmean [bitcell::cmean_from_sweep $fitted [dict get $fm mean] [dict get $full_st mu]] \
            cmean_regression [dict get $full_st cmean] b_se_regression [dict get $full_st b_se] \
            ln_resid_var [dict get $full_st ln_resid_var] n [dict get $full_st n]]
    }
    set mag [file join [dict get $kit path] libs.ref [dict get $vcfg bitcell library] mag [dict get $vcfg bitcell subckt].mag]
    set size [kit::mag_size $mag]
    set result [dict create run $run_id corner [dict get $corner name] gmin $gmin sigma_l_um $sigma_l \
        ref_family $ref states $stats size $size mag $mag n $n k $k seed $seed wall_s $wall_s \
        decks [llength $decks] gmin_rows $gmin_rows fstats $fstats sigmas $sigmas]
    util::write_file [file join $out stats.tcl] \
        "# Generated by bin/skleakmap bitcell (lib/skleakmap/run.tcl), run $run_id; do not edit.\n[list dict create {*}$result]\n"
    util::write_file [file join $out bitcell.md] [report::bitcell_md $result $vcfg]
    foreach st $states {
        set s [dict get $stats $st]
        puts [format "%s nominal %.5g W; MC mu %.5g sigma %.5g W (n %d); L-only MC mu %.5g sigma %.5g; fitted form mu %.5g sigma %.5g" \
                  $st [dict get $s nominal_w] [dict get $s mu_w] [dict get $s sigma_w] [dict get $s n] \
                  [dict get $s lonly_mu_w] [dict get $s lonly_sigma_w] [dict get $s fitted_mean_w] [dict get $s fitted_sigma_w]]
    }
    puts "run $run_id: [llength $decks] decks in $wall_s s"
    if {$publish} {
        file mkdir reports
        file copy -force [file join $out bitcell.md] reports/bitcell_[dict get $corner name].md
        puts "published reports/bitcell_[dict get $corner name].md"
    }
}

# The kit's statistics and the shift mechanism: read, proven against second
# simulations and against the kit's own tt_mm and mc sampling; the bitcell
# with zero shifts against the cell as shipped.
proc run::compare_variation {vcfg opts} {
    set kit [kit::load [dict get $vcfg kit]]
    set corner [kit::corner [dict get $vcfg corner]]
    set view [bitcell::view $kit [dict get $vcfg bitcell]]
    set sub [netlist::subckt [characterise::netlist_of [dict get $view path]] [dict get $view subckt]]
    set out [run::outdir compare [dict get $corner name]]
    file delete -force [file join $out run_variation]
    set r [variation::check $kit $corner $sub [file join $out run_variation] \
               [dict create samples [dict get $vcfg check_samples] seed [dict get $vcfg check_seed]]]
    set md [variation::format_check $r]
    set z [variation::cell_zero_check $kit $corner $view $sub [file join $out run_variation_cell]]
    set fails 0
    append md "\n## The bitcell with zero shifts\n\nEach stored state: the shipped cell, the shifted copy with every shift zero and with dVt scaled by 1 (one draw) in one deck (gmin 1e-15); the zero copy must give the shipped cell's power (relative difference at most [set variation::zero_rel_max]).\n\n| state | shipped (pW) | zero shift (pW) | relative difference | one draw (pW) |\n|---|---:|---:|---:|---:|\n"
    dict for {st v} $z {
        append md [format "| %s | %.6g | %.6g | %.2e | %.6g |\n" $st [expr {1e12 * [dict get $v kit_w]}] \
                       [expr {1e12 * [dict get $v zero_w]}] [dict get $v rel] [expr {1e12 * [dict get $v shifted_w]}]]
        if {[dict get $v rel] > $variation::zero_rel_max} {
            puts "FAIL bitcell $st: zero shift differs from the shipped cell by [dict get $v rel]"
            incr fails
        }
    }
    util::write_file [file join $out variation.md] $md
    if {[dict exists $opts publish]} {
        file copy -force [file join $out variation.md] reports/variation_[dict get $corner name].md
    }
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
# O(n) sum (n = 10^5, budget 1 s, the specification's) and of the polar
# form (n = 10^9). The timing is reported, not a gate (limits are by count).
proc run::estimator_report {opts} {
    set run_id [util::run_id compare-estimator]
    set a3 [estimator::a3 [estimator::a3_cases]]
    set hw [estimator::handworked]
    set tm [estimator::timing]
    set o {}
    lappend o "# The random-gate estimator: A3, hand-worked cases, timing" ""
    lappend o "Generated by `bin/skleakmap compare estimator` (lib/skleakmap/run.tcl) in run `$run_id`; lib/skleakmap/estimator.tcl, pure Tcl." ""
    lappend o "## A3: polar single integral against the rectangular double integral (limit 0.1%)" ""
    lappend o "| W (um) | H (um) | Dmax (um) | D2D share | double | polar | difference | verdict |" "|---:|---:|---:|---:|---:|---:|---:|---|"
    foreach r [dict get $a3 rows] {
        lappend o [format "| %s | %s | %s | %s | %.9e | %.9e | %+.2e%% | %s |" [dict get $r W] [dict get $r H] [dict get $r Dmax] \
            [dict get $r d2d_share] [dict get $r double] [dict get $r polar] [dict get $r diff_pct] [expr {[dict get $r ok] ? "pass" : "FAIL"}]]
    }
    lappend o "" "Refused, as they must be (Dmax over min(W,H)):" ""
    foreach r [dict get $a3 refused] {
        lappend o "- [dict get $r message] ([expr {[dict get $r ok] ? "pass" : "FAIL"}])"
    }
    lappend o "" "## Hand-worked cases" "" "| case | expected | got | verdict |" "|---|---:|---:|---|"
    foreach r $hw {
        lappend o [format "| %s | %.10g | %.10g | %s |" [dict get $r name] [dict get $r expected] [dict get $r got] [expr {[dict get $r ok] ? "pass" : "FAIL"}]]
    }
    lappend o "" "## Timing (this machine, one Tcl thread)" ""
    lappend o [format "- O(n) sum, n = %d: %.3f s (every offset interpolated: %.3f s); budget %.1f s." \
        [dict get $tm on_n] [expr {[dict get $tm on_us] / 1e6}] [expr {[dict get $tm on_worst_us] / 1e6}] [expr {[dict get $tm on_budget_us] / 1e6}]]
    lappend o [format "- Polar form, n = %d: %.4f s." [dict get $tm polar_n] [expr {[dict get $tm polar_us] / 1e6}]]
    lappend o [format "- C(rho) table, once a run: %.3f s." [expr {[dict get $tm table_us] / 1e6}]]
    set md "[join $o \n]\n"
    set out [run::outdir compare estimator]
    util::write_file [file join $out estimator.md] $md
    if {[dict exists $opts publish]} {
        file copy -force [file join $out estimator.md] reports/estimator.md
    }
    puts $md
    set ok [expr {[dict get $a3 pass] && [llength [lmap r $hw {if {[dict get $r ok]} continue; set r}]] == 0}]
    puts [expr {$ok ? "ESTIMATOR PASS" : "ESTIMATOR FAIL"}]
    return [expr {!$ok}]
}

# --- the tile Monte Carlo against the estimator (A2) and A1 on the tile -------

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
    set out [run::outdir tile [dict get $corner name]]
    file delete -force $out
    file mkdir $out
    puts stderr "skleakmap: run $run_id, output in $out"
    set gmin [dict get $stats gmin]
    set size [dict get $stats size]
    set w [dict get $size width_um]
    set h [dict get $size height_um]
    set sites [field::sites $rows $cols $w $h]
    set pattern [montecarlo::pattern $n $seed]
    set lib [dict get $kit model_lib]
    set sub [netlist::subckt [characterise::netlist_of [dict get $view path]] [dict get $view subckt]]
    set families [variation::cell_families $sub]
    set sigmas [dict get $stats sigmas]
    set sigma_l [dict get $stats sigma_l_um]
    set ref [dict get $stats ref_family]
    set sref [dict get $sigma_l $ref]

    # decks: the nominal tile, then each Dmax's samples
    set decks [list [list nominal [lrepeat $n [dict get $view subckt]] ""]]
    set dmaxes [dict get $vcfg tile_dmax_um]
    set share [dict get $vcfg d2d_share]
    lassign [field::split $sref $share] s_dd s_wd
    set vgen [rng::make [expr {$seed + 1}]]
    # Vt draws: one set a sample, shared by every Dmax (paired samples)
    set dvts {}
    for {set s 0} {$s < $samples} {incr s} {
        set cells {}
        for {set i 0} {$i < $n} {incr i} {
            set dv [dict create]
            foreach sg $sigmas {
                dict set dv [dict get $sg instance] [expr {[dict get $sg dvt_mm_sigma_v] * [rng::normal vgen]}]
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
    foreach dmax $dmaxes di [lsearch -all $dmaxes *] {
        set t0 [clock milliseconds]
        set factor [field::factor $sites $dmax]
        incr t_factor [expr {[clock milliseconds] - $t0}]
        set fs [field::samples [expr {$seed + 2}] $samples $factor $s_dd $s_wd]
        for {set s 0} {$s < $samples} {incr s} {
            set dls [lindex $fs $s 2]
            set cells {}
            for {set i 0} {$i < $n} {incr i} {
                set z [expr {[lindex $dls $i] / $sref}]
                set dl [dict map {f sd} $sigma_l {expr {$z * $sd}}]
                lappend cells [fastform::call $form [lindex $dvts $s $i] $dl]
            }
            lappend decks [list "d${di}_s$s" $cells $ffdefs [list fastform::kit_free $form]]
        }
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
        lappend a2 [run::a2_of $stats $rows $cols $ones $share $dmax $totals]
    }
    set result [dict create run $run_id corner [dict get $corner name] rows $rows cols $cols samples $samples \
        seed $seed ones $ones d2d_share $share sigma_l_um $sref w_um $w h_um $h gmin $gmin \
        a1 [dict create built_w $built direct_w $direct ok $a1_ok] a2 $a2 wall_s $wall_s \
        decks [llength $decks] factor_ms $t_factor bitcell_run [dict get $stats run]]
    util::write_file [file join $out mc.tcl] \
        "# Generated by bin/skleakmap tile (lib/skleakmap/run.tcl), run $run_id; do not edit.\n[list dict create {*}$result]\n"
    set md [report::tile_md $result]
    util::write_file [file join $out tile.md] $md
    if {[dict exists $opts publish]} {
        file copy -force [file join $out tile.md] reports/tile_[dict get $corner name].md
    }
    puts [format "A1 tile: built from the bitcell %.6g W, direct %.6g W: %s" $built $direct [expr {$a1_ok ? "pass" : "FAIL"}]]
    set fails [expr {!$a1_ok}]
    foreach r $a2 {
        set j [dict get $r judge]
        puts [format "A2 Dmax %s um: MC mean %.5g W sigma %.5g W; estimate mean %.5g sigma %.5g; errors %+.2f%% %+.2f%%: %s" \
                  [dict get $r dmax_um] [dict get $r mc_mean_w] [dict get $r mc_sigma_w] \
                  [dict get $r estimate forms on mean] [dict get $r estimate forms on sigma] \
                  [dict get $j mean_err_pct] [dict get $j sigma_err_pct] [expr {[dict get $j ok] ? "pass" : "FAIL"}]]
        if {![dict get $j ok]} { incr fails }
    }
    puts "run $run_id: [llength $decks] decks in $wall_s s"
    if {$fails} {
        puts "TILE FAIL"
        return 1
    }
    puts "TILE PASS"
    return 0
}

# A2 of one Dmax: the Monte Carlo totals against the O(n) estimate of the
# tile with the pattern's state mix (ones: cells storing Q = 1).
proc run::a2_of {stats rows cols ones share dmax totals} {
    set n [expr {$rows * $cols}]
    lassign [fit::mean_sd $totals] mm ms
    set cfg [report::tile_config $stats $rows $cols $share $dmax]
    dict set cfg kinds q0 alpha [expr {double($n - $ones) / $n}]
    dict set cfg kinds q1 alpha [expr {double($ones) / $n}]
    set e [estimator::estimate $cfg]
    set j [montecarlo::a2_judge $mm $ms [dict get $e forms on mean] [dict get $e forms on sigma]]
    return [dict create dmax_um $dmax mc_mean_w $mm mc_sigma_w $ms totals_w $totals estimate $e judge $j]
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
    foreach a [dict get $mc a2] {
        set r [run::a2_of $stats $rows $cols $ones [dict get $mc d2d_share] [dict get $a dmax_um] [dict get $a totals_w]]
        set j [dict get $r judge]
        puts [format "%s Dmax %s um: MC mean %.5g sigma %.5g; O(n) mean %.5g sigma %.5g; errors %+.2f%% %+.2f%%" \
                  [expr {[dict get $j ok] ? "pass" : "FAIL"}] [dict get $a dmax_um] [dict get $r mc_mean_w] \
                  [dict get $r mc_sigma_w] [dict get $r estimate forms on mean] [dict get $r estimate forms on sigma] \
                  [dict get $j mean_err_pct] [dict get $j sigma_err_pct]]
        if {![dict get $j ok]} { incr fails }
    }
    if {$fails} {
        puts "A2 FAIL"
        return 1
    }
    puts "A2 PASS (Monte Carlo of run [dict get $mc run])"
    return 0
}

# The verb `macro survey`: the SRAM macros installed, the smallest-macro
# rule and its choice, the chosen macro's leaf census and mode pins.
proc run::macro_survey {vcfg opts} {
    set run_id [util::run_id macro-survey]
    set kit [kit::load [dict get $vcfg kit]]
    set survey [kit::macro_survey $kit [dict get $vcfg corner]]
    set name [dict get $survey chosen name]
    set ctx [macro::context $kit [dict get $vcfg corner] $name [file join [run::outdir macro [dict get $vcfg corner]] netlist]]
    set md "<!-- Generated by bin/skleakmap macro survey (lib/skleakmap/kit.tcl, lib/skleakmap/macro.tcl) in run $run_id. -->\n[kit::macro_report $survey]\n[join [macro::names_md $ctx] \n]\n"
    set out [run::outdir macro [dict get $vcfg corner]]
    util::write_file [file join $out survey.md] $md
    if {[dict exists $opts publish]} {
        file mkdir reports
        file copy -force [file join $out survey.md] reports/macro_survey.md
    }
    puts $md
    return 0
}

# The verb `macro direct`: the macro's gmin study in standby, then its
# direct runs at the chosen gmin (the CI sample, or with full every mode,
# clock and pattern, the drift of standby and its long-time level), and
# the report.
proc run::macro_direct {vcfg opts} {
    set run_id [util::run_id macro-direct]
    set kit [kit::load [dict get $vcfg kit]]
    set corner [expr {[dict exists $opts corner] ? [dict get $opts corner] : [dict get $vcfg corner]}]
    kit::corner $corner
    set chosen [kit::smallest_macro [kit::sram_macros $kit $corner]]
    set name [dict get $chosen name]
    set out [run::outdir macro $corner]
    file mkdir $out
    puts stderr "skleakmap: run $run_id, output in $out"
    set ctx [macro::context $kit $corner $name [file join $out netlist]]
    dict set ctx run $run_id
    set full [dict exists $opts full]
    set study [macro::study $ctx $full]
    dict set study run $run_id
    set md [macro::report_md $ctx $study]
    util::write_file [file join $out macro_direct.md] $md
    if {[dict exists $opts publish]} {
        if {!$full} {
            util::fail "macro direct --publish publishes the full set only: add --full"
        }
        file mkdir reports
        file copy -force [file join $out macro_direct.md] reports/macro_direct_$corner.md
    }
    puts $md
    set failed [lmap r [dict get $study runs] {expr {[dict exists $r error] ? $r : [continue]}}]
    foreach r $failed {
        puts stderr "skleakmap: macro direct: [dict get $r label]: [dict get $r error]"
    }
    return [expr {[llength $failed] ? 1 : 0}]
}

# TOOLS READING THE LIBERTY

# Yosys maps designs/mapcheck.v with a Liberty file alone: the written
# library, or the file --lib names.
proc run::compare_yosys {cfg opts} {
    set lib [expr {[dict exists $opts lib] ? [dict get $opts lib] : [run::written_path $cfg]}]
    set tag [file rootname [file tail $lib]]
    set dir [file join [run::outdir compare [dict get $cfg corner]] yosys_$tag]
    file delete -force $dir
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
    if {[dict exists $opts gmin]} {
        set gmin [dict get $opts gmin]
    } else {
        set gmin [string trim [util::read_file [file join [run::outdir cells [dict get $cfg corner]] gmin]]]
    }
    set gmin [util::real $gmin "gmin"]
    set tol [dict get $cfg direct_tol_pct]
    set tag [file rootname [file tail $lib]]
    set dir [file join [run::outdir compare [dict get $cfg corner]] kit_timing_$tag]
    file delete -force $dir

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
