namespace eval macro {
    # The form check: the cut form's supply currents within form_rel of
    # the present form's and its read-back nodes within form_node_v.
    variable form_rel 1e-3
    variable form_node_v 1e-3
    # CI checks the first points of macro::form_points.
    variable form_ci_points 2
    # Largest steps the named run also tries at its coldest standby point.
    variable form_step_scan {2e-9 1e-9 5e-10}
}

# THE POINTS AND RUNS

# A run of the form check: quasi-static at a temperature, in one form.
proc macro::form_run {id mode gmin temp_c form method insitu} {
    set run [macro::quasi_static $id $mode $gmin]
    dict set run temp_c $temp_c
    dict set run form $form
    dict set run method $method
    dict set run insitu $insitu
    dict set run label "[macro::mode_text $mode], gmin [format %g $gmin], [format %g $temp_c] C, $form form[expr {$method eq "gear" ? ", gear" : ""}][expr {$insitu ? ", in-situ" : ""}]"
    return $run
}

# The temperatures of the form check: the coldest and hottest of the grid.
proc macro::form_temps {mcfg} {
    set temps [lsort -real [dict get $mcfg grid_temp_c]]
    return [list [lindex $temps 0] [lindex $temps end]]
}

# The points of the form check: the CI modes at each temperature, standby
# first because the CI check takes the first points. Each a dict: id mode
# temp_c.
proc macro::form_points {ctx temps} {
    set standby [macro::standby $ctx alternating 0]
    set modes [macro::ci_modes $ctx]
    set at [lsearch -exact $modes $standby]
    if {$at < 0} {
        util::fail "[dict get $ctx name]: standby is no CI mode"
    }
    set modes [concat [list $standby] [lreplace $modes $at $at]]
    set out {}
    set k 0
    foreach mode $modes {
        incr k
        foreach t $temps {
            lappend out [dict create id [format m%02d_%s $k [string map {- n} [format %g $t]]] mode $mode temp_c $t]
        }
    }
    return $out
}

# The forms the named run compares with the present form, and the cut
# form as configured: {name form method insitu}.
proc macro::form_variants {} {
    set method [dict get $macro::forms cut method]
    set other [expr {$method eq "gear" ? "trap" : "gear"}]
    return [list {present present trap 1} [list cut cut $method 1] [list $other cut $other 1] [list plain cut $method 0]]
}

# COMPARISONS

# One form's run against the present form's at a point: supply (by KCL)
# and ground currents at each read time, the vdd readings' difference
# beside them, KCL, the greatest read-back and all-node differences with
# their node, and ngspice's cost figures. present,
# other: macro::direct results; levels: each run's node levels at its
# last point (insitu::read_raw), {} for a run that wrote none.
proc macro::form_compare {present other present_levels other_levels} {
    foreach r [list $present $other] {
        if {[dict exists $r error]} {
            util::fail "form check: run [dict get $r label] failed: [dict get $r error]"
        }
    }
    set p [dict get $present leakage]
    set o [dict get $other leakage]

    # currents at each read time
    set currents {}
    set worst_rel 0.0
    set read_rel 0.0
    dict for {tag sums} [dict get $p at] {
        foreach role {supply ground} {
            set a [dict get $sums $role]
            set b [dict get $o at $tag $role]
            set rel [expr {abs($b - $a) / abs($a)}]
            lappend currents [list $tag $role $a $b $rel]
            set worst_rel [expr {max($worst_rel, $rel)}]
        }
        set a [dict get $sums vdd_read]
        set read_rel [expr {max($read_rel, abs([dict get $o at $tag vdd_read] - $a) / abs($a))}]
    }

    # read-back nodes
    set tag [deck::time_tag [lindex [dict get $present times_s] end]]
    set node_worst {0.0 ""}
    set index 0
    foreach check [dict get $present plan checks] {
        set name [deck::reading $tag vnode $index v]
        set diff [expr {abs([dict get $other values $name] - [dict get $present values $name])}]
        if {$diff >= [lindex $node_worst 0]} {
            set node_worst [list $diff [lindex $check 0]]
        }
        incr index
    }

    # every node
    set all_worst {}
    if {[dict size $present_levels] && [dict size $other_levels]} {
        if {[lsort [dict keys $present_levels]] ne [lsort [dict keys $other_levels]]} {
            util::fail "form check: [dict get $other label] wrote other nodes than the present form"
        }
        set all_worst {0.0 ""}
        dict for {node v} $present_levels {
            set diff [expr {abs([dict get $other_levels $node] - $v)}]
            if {$diff >= [lindex $all_worst 0]} {
                set all_worst [list $diff $node]
            }
        }
        lappend all_worst [dict size $present_levels]
    }
    return [dict create currents $currents current_rel $worst_rel read_rel $read_rel \
        supply [list [dict get $p i_supply_a] [dict get $o i_supply_a]] ground [list [dict get $p i_ground_a] [dict get $o i_ground_a]] \
        vdd_read [list [dict get $p i_vdd_read_a] [dict get $o i_vdd_read_a]] \
        kcl [list [dict get $p kcl_a] [dict get $o kcl_a]] node $node_worst nodes [llength [dict get $present plan checks]] all $all_worst \
        usage [list [dict get $present usage] [dict get $other usage]]]
}

# The in-situ states of two runs of one mode (insitu::instances of each):
# whether they group the instances alike (each state of one pairs with
# exactly one of the other) and the greatest difference of a port or
# internal level (share of VDD) with its instance and net. Returns a dict:
# same states ({count here} {count there}) split (instances in states that
# do not pair) level ({share instance net}).
proc macro::compare_states {here there} {
    set other [dict create]
    foreach inst $there {
        dict set other [join [dict get $inst path] .] $inst
    }
    set key {inst {
        list [dict get $inst kind] [dict get $inst ports] [lmap n [dict get $inst internal] {lrange $n 0 1}]
    }}
    set forward [dict create]
    set backward [dict create]
    set worst {0.0 "" ""}
    foreach inst $here {
        set path [join [dict get $inst path] .]
        if {![dict exists $other $path]} {
            util::fail "in-situ states: instance $path is in one run only"
        }
        set twin [dict get $other $path]
        set a [apply $key $inst]
        set b [apply $key $twin]
        dict set forward $a $b 1
        dict set backward $b $a 1
        foreach level [dict get $inst ports] twin_level [dict get $twin ports] {
            set diff [expr {abs([lindex $level 2] - [lindex $twin_level 2])}]
            if {$diff > [lindex $worst 0]} { set worst [list $diff $path [lindex $level 0]] }
        }
        foreach level [dict get $inst internal] twin_level [dict get $twin internal] {
            set diff [expr {abs([lindex $level 1] - [lindex $twin_level 1])}]
            if {$diff > [lindex $worst 0]} { set worst [list $diff $path [lindex $level 0]] }
        }
    }
    if {[llength $here] != [llength $there]} {
        util::fail "in-situ states: [llength $here] instances against [llength $there]"
    }
    set split 0
    foreach inst $here {
        set a [apply $key $inst]
        set b [apply $key [dict get $other [join [dict get $inst path] .]]]
        if {[dict size [dict get $forward $a]] > 1 || [dict size [dict get $backward $b]] > 1} {
            incr split
        }
    }
    return [dict create same [expr {$split == 0}] states [list [dict size $forward] [dict size $backward]] split $split level $worst]
}

# The in-situ states of the cut form at each point's temperature against
# those of the same mode at 25 C, at the form check's gmin and at the
# configured gmin. Returns a list of dicts: point gmin same (0|1) states
# ({count at T} {count at 25 C}) level ({share difference, instance, net})
# split (instances whose group pairing differs).
proc macro::form_states {ctx mcfg points results state_runs gmin} {
    set rules [dict get $mcfg blocks]
    set cut [lindex [macro::form_variants] 1 0]
    set reference [dict create]
    foreach run $state_runs {
        set r [dict get $results [dict get $run id]]
        if {[dict exists $r error]} {
            util::fail "form check: run [dict get $r label] failed: [dict get $r error]"
        }
        dict set reference [list [macro::mode_text [dict get $r mode]] [dict get $r gmin]] \
            [insitu::instances $ctx [dict get $r plan] [insitu::read_raw [dict get $r raw]] $rules]
    }
    set out {}
    foreach point $points {
        set r [dict get $results [dict get $point id]_$cut]
        if {[dict exists $r error]} {
            util::fail "form check: run [dict get $r label] failed: [dict get $r error]"
        }
        set here [insitu::instances $ctx [dict get $r plan] [insitu::read_raw [dict get $r raw]] $rules]
        foreach g [list $gmin [dict get $ctx gmin]] {
            set there [dict get $reference [list [macro::mode_text [dict get $point mode]] $g]]
            lappend out [dict merge [dict create point $point gmin $g] [macro::compare_states $here $there]]
        }
    }
    return $out
}

# THE NAMED RUN

# The named run's stage: every form at every point of the form check,
# the in-situ states at the corner temperatures and the step scan, the
# report (macro_form.md in out) and the data of the CI points
# (macro_form.data in out).
proc macro::form_stage {run_id kit corner name mcfg out} {
    set ctx [macro::context $kit $corner $name [file join $out netlist]]
    dict set ctx run $run_id
    set ctx [macro::configured $ctx $mcfg]
    set gmin [dict get $mcfg form_gmin]
    set points [macro::form_points $ctx [macro::form_temps $mcfg]]
    set variants [macro::form_variants]
    set cut_method [dict get $macro::forms cut method]

    # every form at every point, the present form first because it is the
    # longest; the cut form at 25 C for the states
    set runs {}
    foreach variant $variants {
        lassign $variant key form method insitu
        foreach point $points {
            lappend runs [macro::form_run [dict get $point id]_$key [dict get $point mode] $gmin [dict get $point temp_c] $form $method $insitu]
        }
    }
    set k 0
    set state_runs {}
    foreach mode [macro::ci_modes $ctx] {
        incr k
        foreach g [list $gmin [dict get $ctx gmin]] {
            set run [macro::form_run [format s%02d_%g $k $g] $mode $g [dict get $ctx temp_c] cut $cut_method 1]
            lappend runs $run
            lappend state_runs $run
        }
    }
    set first [lindex $points 0]
    foreach step $macro::form_step_scan {
        set run [macro::form_run scan_$step [dict get $first mode] $gmin [dict get $first temp_c] cut $cut_method 1]
        dict set run step_s $step
        dict set run label "[dict get $run label], step $step"
        lappend runs $run
    }
    set results [dict create]
    foreach r [macro::direct $ctx $runs "macro form check"] {
        dict set results [dict get $r id] $r
    }
    set scan [list [list [dict get $macro::forms present step_s] [dict get $results [dict get $first id]_present]] \
        [list [dict get $macro::forms cut step_s] [dict get $results [dict get $first id]_cut]]]
    foreach step $macro::form_step_scan {
        set r [dict get $results scan_$step]
        if {[dict exists $r error]} {
            util::fail "form check: run [dict get $r label] failed: [dict get $r error]"
        }
        lappend scan [list $step $r]
    }
    set scan [lsort -real -index 0 $scan]

    # each form against the present form
    set rows {}
    foreach point $points {
        set id [dict get $point id]
        set present [dict get $results ${id}_present]
        if {[dict exists $present error]} {
            util::fail "form check: run [dict get $present label] failed: [dict get $present error]"
        }
        set present_levels [insitu::read_raw [dict get $present raw]]
        foreach variant [lrange $variants 1 end] {
            lassign $variant key form method insitu
            set other [dict get $results ${id}_$key]
            set levels [expr {$insitu && ![dict exists $other error] ? [insitu::read_raw [dict get $other raw]] : {}}]
            lappend rows [dict merge [dict create point $point key $key form $form method $method insitu $insitu] \
                [macro::form_compare $present $other $present_levels $levels]]
        }
        lappend rows [dict create point $point key present usage [list [dict get $present usage] [dict get $present usage]] \
            supply [list [dict get $present leakage i_supply_a] {}] ground [list [dict get $present leakage i_ground_a] {}] \
            vdd_read [list [dict get $present leakage i_vdd_read_a] {}] kcl [list [dict get $present leakage kcl_a] {}]]
    }
    set data_points [macro::form_data_points $ctx [util::fixed_sample $points $macro::form_ci_points "form check CI points"] $results $gmin]

    # the in-situ states at 25 C against those at the coldest and hottest
    set states [macro::form_states $ctx $mcfg $points $results $state_runs $gmin]

    set header "Generated by bin/skleakmap macro form --full (lib/skleakmap/macro/form.tcl) in run $run_id: the present form's readings at the CI points of the form check (supply by KCL, ground and the vdd reading)."
    util::write_file [file join $out macro_form.data] [macro::form_data_text $header $run_id $data_points]
    set md [macro::form_report_md $ctx $mcfg $run_id $points $rows $states $data_points $results $scan]
    util::write_file [file join $out macro_form.md] $md
    puts $md
    return 0
}

# The hash that ties a point to its present-form deck: sha256 of the deck
# text less its title and comment lines.
proc macro::deck_sha {text} {
    set kept [lmap line [split $text \n] {expr {[string match {\**} $line] ? [continue] : $line}}]
    return [lindex [exec sha256sum << [join $kept \n]] 0]
}

# The hash of the netlist a context's decks include, for the form data.
proc macro::netlist_sha {ctx} {
    return [lindex [exec sha256sum [dict get $ctx netlist]] 0]
}

# The data of the CI points: per point its present-form run's supply (by
# KCL), ground and vdd reading currents at each read time and its
# read-back node levels, with
# the hashes of its deck (macro::deck_sha) and netlist. points: list of
# dicts id temp_c gmin deck_sha netlist_sha run (macro::direct's result).
proc macro::form_data_text {header run_id points} {
    set out [list "# $header" "run $run_id"]
    foreach point $points {
        set id [dict get $point id]
        set r [dict get $point run]
        lappend out "point $id [format %g [dict get $point temp_c]] [format %g [dict get $point gmin]] [dict get $point deck_sha] [dict get $point netlist_sha]"
        dict for {tag sums} [dict get $r leakage at] {
            foreach role {supply ground vdd_read} {
                lappend out "current $id $role $tag [format %.15g [dict get $sums $role]]"
            }
        }
        set tag [deck::time_tag [lindex [dict get $r times_s] end]]
        set index 0
        foreach check [dict get $r plan checks] {
            lappend out "node $id [lindex $check 0] [format %.15g [dict get $r values [deck::reading $tag vnode $index v]]]"
            incr index
        }
    }
    return "[join $out \n]\n"
}

# The CI points of a named run for its data: each point's present-form
# run (id <point>_present in results) with the hashes of its deck and
# netlist.
proc macro::form_data_points {ctx points results gmin} {
    set netlist_sha [macro::netlist_sha $ctx]
    set out {}
    foreach point $points {
        set id [dict get $point id]
        set present [dict get $results ${id}_present]
        if {[dict exists $present error]} {
            util::fail "form check: run [dict get $present label] failed: [dict get $present error]"
        }
        set run [macro::form_run $id [dict get $point mode] $gmin [dict get $point temp_c] present trap 1]
        set text [dict get [macro::deck $ctx [dict get $present plan] $run] text]
        lappend out [dict create id $id temp_c [dict get $point temp_c] gmin $gmin run $present \
            deck_sha [macro::deck_sha $text] netlist_sha $netlist_sha]
    }
    return $out
}

# THE CI CHECK

# The CI check's stage: the cut form at the first points of the form
# check against the present form's readings in the named run's data
# (form_check.txt in out). A deck or netlist that no longer hashes as the
# data says makes the named run stale and fails the check. Returns 1 when
# a point fails.
proc macro::form_check_stage {run_id kit corner name mcfg report data out} {
    set expected [macro::form_data_read $data]
    if {![file exists $report]} {
        util::fail "form check: $report not found; run bin/skleakmap macro form --full --publish"
    }
    set first [lindex [split [util::read_file $report] \n] 0]
    if {![string match "*in run [dict get $expected run]. -->" $first]} {
        util::fail "form check: the first line of $report does not name run [dict get $expected run], which $data names"
    }
    set ctx [macro::context $kit $corner $name [file join $out netlist]]
    dict set ctx run $run_id
    set ctx [macro::configured $ctx $mcfg]
    lassign [macro::form_check $ctx $mcfg $expected $data] failed lines
    util::write_file [file join $out form_check.txt] "[join $lines \n]\n"
    puts "Form check against run [dict get $expected run]"
    puts [join $lines \n]
    return $failed
}

# The CI check: the cut form at the first form_ci_points points against
# the named run's data (macro::form_data_read; where names its file). A
# point whose present-form deck or netlist no longer hashes as the data
# says fails, because the named run is then stale. Returns {failed lines}.
proc macro::form_check {ctx mcfg expected where} {
    variable forms
    variable form_ci_points
    set gmin [dict get $mcfg form_gmin]
    set points [util::fixed_sample [macro::form_points $ctx [macro::form_temps $mcfg]] $form_ci_points "form check CI points"]
    set named [dict get $expected run]

    # the named run still stands for these decks
    set netlist_sha [macro::netlist_sha $ctx]
    set runs {}
    foreach point $points {
        set id [dict get $point id]
        if {![dict exists $expected points $id]} {
            util::fail "form check: $where holds no point $id"
        }
        set want [dict get $expected points $id]
        if {[dict get $want temp_c] != [dict get $point temp_c] || [dict get $want gmin] != $gmin} {
            util::fail "form check: point $id of $where is at [dict get $want temp_c] C and gmin [dict get $want gmin], the check at [dict get $point temp_c] C and gmin $gmin: repeat bin/skleakmap macro form --full"
        }
        set plan [macro::plan $ctx [dict get $point mode]]
        set present [macro::deck $ctx $plan [macro::form_run $id [dict get $point mode] $gmin [dict get $point temp_c] present trap 1]]
        if {[macro::deck_sha [dict get $present text]] ne [dict get $want deck_sha]} {
            util::fail "form check: the present-form deck of point $id has changed since run $named: repeat bin/skleakmap macro form --full"
        }
        if {$netlist_sha ne [dict get $want netlist_sha]} {
            util::fail "form check: the netlist of point $id has changed since run $named: repeat bin/skleakmap macro form --full"
        }
        lappend runs [macro::form_run ${id}_cut [dict get $point mode] $gmin [dict get $point temp_c] cut [dict get $forms cut method] 1]
    }

    # the cut form against the data
    set failed 0
    set lines {}
    foreach point $points r [macro::direct $ctx $runs "macro form check"] {
        set verdict [macro::form_judge [dict get $expected points [dict get $point id]] $r]
        set line "[dict get $point id] [macro::form_point_text $point]: [expr {[dict get $verdict pass] ? "pass" : "FAIL"}]"
        if {[llength [dict get $verdict current]]} {
            lassign [dict get $verdict current] rel tag role
            lassign [dict get $verdict node] volts node
            append line ", worst current [format %.3g%% [expr {100.0 * $rel}]] ($role at $tag), worst node [format %.3g $volts] V ($node)"
            lassign [dict get $verdict read] read_rel read_tag
            append line ", vdd reading [format %.3g%% [expr {100.0 * $read_rel}]] at $read_tag (not judged)"
        }
        lappend lines $line
        foreach f [dict get $verdict fails] {
            lappend lines "  $f"
        }
        if {![dict get $verdict pass]} {
            set failed 1
        }
    }
    return [list $failed $lines]
}

# The data of the CI points read back: a dict of run and points (id ->
# temp_c gmin deck_sha netlist_sha currents (tag -> role -> A) nodes (name
# -> V)). A missing file, a line that does not parse, a value that is no
# number or a point without its currents or nodes fails.
proc macro::form_data_read {path} {
    if {![file exists $path]} {
        util::fail "form check: $path not found; run bin/skleakmap macro form --full --publish"
    }
    set run ""
    set points [dict create]
    set n 0
    foreach line [split [util::read_file $path] \n] {
        incr n
        set where "form check: $path:$n"
        if {[string trim $line] eq "" || [string match #* $line]} continue
        set words [split $line " "]
        switch -- [lindex $words 0] {
            run {
                if {[llength $words] != 2 || $run ne ""} {
                    util::fail "$where: the run line does not parse"
                }
                set run [lindex $words 1]
            }
            point {
                if {[llength $words] != 6 || [dict exists $points [lindex $words 1]]} {
                    util::fail "$where: the point line does not parse"
                }
                lassign $words - id temp gmin deck_sha netlist_sha
                foreach sha [list $deck_sha $netlist_sha] {
                    if {![regexp {^[0-9a-f]{64}$} $sha]} {
                        util::fail "$where: '$sha' is no sha256"
                    }
                }
                dict set points $id [dict create temp_c [util::real $temp $where] gmin [util::real $gmin $where] \
                    deck_sha $deck_sha netlist_sha $netlist_sha currents {} nodes {}]
            }
            current {
                if {[llength $words] != 5 || ![dict exists $points [lindex $words 1]] || [lindex $words 2] ni {supply ground vdd_read}} {
                    util::fail "$where: the current line does not parse"
                }
                lassign $words - id role tag value
                dict set points $id currents $tag $role [util::real $value $where]
            }
            node {
                if {[llength $words] != 4 || ![dict exists $points [lindex $words 1]]} {
                    util::fail "$where: the node line does not parse"
                }
                lassign $words - id node value
                dict set points $id nodes $node [util::real $value $where]
            }
            default {
                util::fail "$where: the line does not parse"
            }
        }
    }
    if {$run eq ""} {
        util::fail "form check: $path names no run"
    }
    if {![dict size $points]} {
        util::fail "form check: $path holds no point"
    }
    dict for {id point} $points {
        if {![dict size [dict get $point currents]] || ![dict size [dict get $point nodes]]} {
            util::fail "form check: $path: point $id has no currents or no nodes"
        }
        dict for {tag roles} [dict get $point currents] {
            if {[lsort [dict keys $roles]] ne {ground supply vdd_read}} {
                util::fail "form check: $path: point $id at $tag lacks its supply, ground or vdd reading"
            }
        }
    }
    return [dict create run $run points $points]
}

# A cut-form run against the data of its point: every supply (by KCL) and
# ground current within form_rel and every read-back node within
# form_node_v; the vdd reading's difference is reported, not judged.
# Returns a dict: pass current (worst {rel tag role}) read (worst {rel
# tag}) node (worst {volts name}) and fails (lines).
proc macro::form_judge {expected run} {
    variable form_rel
    variable form_node_v
    if {[dict exists $run error]} {
        return [dict create pass 0 fails [list "run [dict get $run label] failed: [dict get $run error]"] current {} read {} node {}]
    }
    set fails {}
    set worst_current {0.0 "" ""}
    set worst_read {0.0 ""}
    dict for {tag roles} [dict get $expected currents] {
        if {![dict exists $run leakage at $tag]} {
            lappend fails "no reading at $tag"
            continue
        }
        dict for {role want} $roles {
            set got [dict get $run leakage at $tag $role]
            set rel [expr {abs($got - $want) / abs($want)}]
            if {$role eq "vdd_read"} {
                if {$rel >= [lindex $worst_read 0]} {
                    set worst_read [list $rel $tag]
                }
                continue
            }
            if {$rel >= [lindex $worst_current 0]} {
                set worst_current [list $rel $tag $role]
            }
            if {!($rel <= $form_rel)} {
                lappend fails "$role current at $tag [format %.6g $got] A against [format %.6g $want] A ([format %.3g $rel], limit [format %g $form_rel])"
            }
        }
    }
    set tag [deck::time_tag [lindex [dict get $run times_s] end]]
    set got [dict create]
    set index 0
    foreach check [dict get $run plan checks] {
        dict set got [lindex $check 0] [dict get $run values [deck::reading $tag vnode $index v]]
        incr index
    }
    set worst_node {0.0 ""}
    dict for {node want} [dict get $expected nodes] {
        if {![dict exists $got $node]} {
            lappend fails "node $node is not read back"
            continue
        }
        set diff [expr {abs([dict get $got $node] - $want)}]
        if {$diff >= [lindex $worst_node 0]} {
            set worst_node [list $diff $node]
        }
        if {!($diff <= $form_node_v)} {
            lappend fails "node $node at [format %.6g [dict get $got $node]] V against [format %.6g $want] V (limit [format %g $form_node_v] V)"
        }
    }
    if {[dict size $got] != [dict size [dict get $expected nodes]]} {
        lappend fails "[dict size $got] nodes read back, [dict size [dict get $expected nodes]] in the data"
    }
    return [dict create pass [expr {![llength $fails]}] fails $fails current $worst_current read $worst_read node $worst_node]
}

# REPORT

# The report of the named form run in Markdown. rows: macro::form_compare
# results with point key form method insitu, and per point one row of key
# present; states: macro::form_states; data_points: the CI points;
# scan: {step result} of the coldest standby point, the present form first.
proc macro::form_report_md {ctx mcfg run_id points rows states data_points results scan} {
    variable forms
    variable form_rel
    variable form_node_v
    set gmin [dict get $mcfg form_gmin]
    set temps [lsort -unique -real [lmap p $points {dict get $p temp_c}]]
    set cut_method [dict get $forms cut method]
    set out [list "<!-- Generated by bin/skleakmap macro form --full (lib/skleakmap/macro/form.tcl) in run $run_id. -->" \
        "# Cut form of the whole-macro run" ""]
    lappend out "A whole-macro run holds every storage node and floating net until the release at [format %g $macro::release_s] s and reads the supply currents at [join [lmap t $macro::settle_s {format %g $t}] { and }] s of a transient to [format %g $macro::stop_s] s (reports/macro_direct_[dict get $ctx corner].md). The present form limits the internal step to [format %g [dict get $forms present step_s]] s, and an in-situ run saves every node and prints every reading from the saved vectors. The cut form limits the step to [format %g [dict get $forms cut step_s]] s with the [expr {$cut_method eq "gear" ? "gear" : "trapezoidal"}] method. Its in-situ run saves every node into insitu.raw and takes every reading from that file, and any other run saves only the vectors it reads (plain below). KLU is the solver in both forms." ""
    lappend out "We ran both forms on the [llength [macro::ci_modes $ctx]] modes of the CI sample at [join [lmap t $temps {format "%g C" $t}] { and }], the coldest and hottest temperatures of the bias grid, at gmin [format %g $gmin] (the leaf decks' gmin of run [dict get $mcfg form_gmin_run], which the A1 runs take). The present form and the cut form both ran in-situ, so every node is compared. The other integration method ran on the cut form as a trial. A form passes a point when its supply and ground currents at every read time are within [format %g [expr {100.0 * $form_rel}]]% of the present form's and every read-back node is within [format %g [expr {1000.0 * $form_node_v}]] mV." ""
    lappend out "The supply current is taken by KCL, as the current returned by ground less what the pins and hold rails deliver (macro::leakage). The vdd source's own reading is given beside it and is not judged, because at cold points it moves with the largest step while the ground current does not (the step scan below and that of run macro-form-20261224T034926Z-vm). The difference between the two is the KCL residual." ""

    set makers [dict create]
    dict for {id r} $results {
        dict incr makers [dict get $r made_by]
    }
    lappend out "Its runs were made by [join [lmap {m n} $makers {string cat "run " $m " ($n)"}] {, }]; a run made before this one was read from its kept folder." ""

    # verdict by form and temperature
    lappend out "## Result" ""
    lappend out "| form | T (C) | points | within the limits | worst supply difference | worst ground difference | worst vdd reading difference (not judged) | worst read-back node | worst node of all | KCL of the form (A) |" \
        "|---|---:|---:|---:|---:|---:|---:|---|---|---|"
    set verdict [dict create]
    set misses [dict create]
    set keys [lsort -unique [lmap r $rows {expr {[dict get $r key] eq "present" ? [continue] : [dict get $r key]}}]]
    foreach key [concat present $keys] {
        foreach t $temps {
            set mine [lmap r $rows {expr {[dict get $r key] eq $key && [dict get $r point temp_c] == $t ? $r : [continue]}}]
            set side [expr {$key eq "present" ? 0 : 1}]
            set kcl [lmap r $mine {lindex [dict get $r kcl] $side}]
            set kcl_text "[format %.2g [tcl::mathfunc::min {*}$kcl]] to [format %.2g [tcl::mathfunc::max {*}$kcl]]"
            if {$key eq "present"} {
                lappend out "| [macro::form_name [lindex $mine 0]] | [format %g $t] | [llength $mine] | | | | | | | $kcl_text |"
                continue
            }
            set pass 0
            set worst [dict create supply 0.0 ground 0.0 read 0.0]
            set worst_node {0.0 ""}
            set worst_all {0.0 ""}
            foreach r $mine {
                if {[dict get $r current_rel] <= $form_rel && [lindex [dict get $r node] 0] <= $form_node_v} {
                    incr pass
                } else {
                    dict lappend misses $key [macro::form_point_text [dict get $r point]]
                }
                foreach item [dict get $r currents] {
                    lassign $item tag role a b rel
                    dict set worst $role [expr {max([dict get $worst $role], $rel)}]
                }
                dict set worst read [expr {max([dict get $worst read], [dict get $r read_rel])}]
                if {[lindex [dict get $r node] 0] >= [lindex $worst_node 0]} { set worst_node [dict get $r node] }
                if {[llength [dict get $r all]] && [lindex [dict get $r all] 0] >= [lindex $worst_all 0]} { set worst_all [lrange [dict get $r all] 0 1] }
            }
            if {$pass != [llength $mine]} {
                dict set verdict $key 0
            } elseif {![dict exists $verdict $key]} {
                dict set verdict $key 1
            }
            lappend out "| [macro::form_name [lindex $mine 0]] | [format %g $t] | [llength $mine] | $pass | [format %.3g%% [expr {100.0 * [dict get $worst supply]}]] | [format %.3g%% [expr {100.0 * [dict get $worst ground]}]] | [format %.3g%% [expr {100.0 * [dict get $worst read]}]] | [format %.3g [lindex $worst_node 0]] V, [lindex $worst_node 1] | [expr {[lindex $worst_all 1] eq "" ? "not saved" : "[format %.3g [lindex $worst_all 0]] V, [lindex $worst_all 1]"}] | $kcl_text |"
        }
    }
    lappend out ""
    foreach key $keys {
        set first [lindex [lmap r $rows {expr {[dict get $r key] eq $key ? $r : [continue]}}] 0]
        if {[dict get $verdict $key]} {
            lappend out "- [macro::form_name $first]: within the limits at every point."
        } else {
            set by_temp [lmap t $temps {
                set n [llength [lmap r $rows {expr {[dict get $r key] eq $key && [dict get $r point temp_c] == $t && [macro::form_point_text [dict get $r point]] in [dict get $misses $key] ? $r : [continue]}}]]
                string cat $n " at " [format %g $t] " C"
            }]
            lappend out "- [macro::form_name $first]: misses at [llength [dict get $misses $key]] of [llength [lmap r $rows {expr {[dict get $r key] eq $key ? $r : [continue]}}]] points ([join $by_temp {, }])."
        }
    }
    lappend out ""
    if {[dict get $verdict cut]} {
        lappend out "The cut form is within the limits at every point, so every whole-macro run may take it (config/macro.tcl, form)." ""
    } else {
        lappend out "The cut form misses, so whole-macro runs keep the present form (config/macro.tcl, form). The other method is kept only when every reading is within the limits, and it [expr {[dict get $verdict [lindex $keys [lsearch -not -exact $keys cut]]] ? "is" : "is not"}]." ""
    }

    # cost
    lappend out "## Cost of a run" "" "ngspice's own figures (rusage): parse is the netlist's load, expansion and parse, set-up the analysis less its transient part, solve the transient, after the time from the end of the analysis to the end of the run (raw file and readings), run the whole run. Parse, set-up and solve are CPU seconds and after and run elapsed seconds, with one thread a run and at most four runs at once on this machine's 8 cores." ""
    lappend out "| form | runs | time points | iterations | parse (s) | set-up (s) | solve (s) | after (s) | run (s) | peak (MB) |" "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|"
    set groups [dict create "present form, trapezoidal, in-situ" {}]
    foreach r $rows {
        set usage [lindex [dict get $r usage] 1]
        dict lappend groups [macro::form_name $r] $usage
    }
    dict for {name list} $groups {
        set cells {}
        foreach key {timepoints iterations parse_s setup_s transient_s after_s elapsed_s max_mb} {
            set values [lmap u $list {
                expr {$key eq "setup_s" ? [dict get $u analysis_s] - [dict get $u transient_s] : [dict get $u $key]}
            }]
            lappend cells [macro::form_range $values [expr {$key in {timepoints iterations} ? "%.0f" : "%.1f"}]]
        }
        lappend out "| $name | [llength $list] | [join $cells { | }] |"
    }
    lappend out "" "Each cell is the mean over the runs with the least and the greatest in parentheses." ""

    # per run
    foreach key [dict keys $verdict] {
        set mine [lmap r $rows {expr {[dict get $r key] eq $key ? $r : [continue]}}]
        lappend out "## [string totitle [macro::form_name [lindex $mine 0]] 0 0] against the present form" ""
        lappend out "Supply current (by KCL) at [format %g [lindex $macro::settle_s end]] s in each form, the greatest difference of a supply or ground current at any read time, the ground current, the vdd reading and the KCL residual (every source's current summed) of each, the greatest difference of a read-back node and of any node at [format %g $macro::stop_s] s, with the node." ""
        lappend out "| mode | T (C) | supply present (A) | supply here (A) | worst current difference | ground present (A) | ground here (A) | vdd reading present (A) | vdd reading here (A) | KCL present (A) | KCL here (A) | read-back node | all nodes | time points | iterations | run (s) |" \
            "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---:|---:|---:|"
        foreach r $mine {
            set point [dict get $r point]
            lassign [dict get $r supply] sp sh
            lassign [dict get $r ground] gp gh
            lassign [dict get $r vdd_read] vp vh
            lassign [dict get $r kcl] kp kh
            set usage [lindex [dict get $r usage] 1]
            set all [dict get $r all]
            lappend out "| [macro::mode_text [dict get $point mode]] | [format %g [dict get $point temp_c]] | [format %.7g $sp] | [format %.7g $sh] | [format %.3g%% [expr {100.0 * [dict get $r current_rel]}]] | [format %.7g $gp] | [format %.7g $gh] | [format %.7g $vp] | [format %.7g $vh] | [format %.3g $kp] | [format %.3g $kh] | [format %.3g [lindex [dict get $r node] 0]] V, [lindex [dict get $r node] 1] | [expr {[llength $all] ? "[format %.3g [lindex $all 0]] V, [lindex $all 1]" : "not saved"}] | [dict get $usage timepoints] | [dict get $usage iterations] | [dict get $usage elapsed_s] |"
        }
        lappend out ""
    }
    lappend out "## Present form" "" "| mode | T (C) | supply (A) | ground (A) | vdd reading (A) | KCL (A) | time points | iterations | run (s) |" "|---|---:|---:|---:|---:|---:|---:|---:|---:|"
    foreach r $rows {
        if {[dict get $r key] ne "present"} continue
        set point [dict get $r point]
        set usage [lindex [dict get $r usage] 0]
        lappend out "| [macro::mode_text [dict get $point mode]] | [format %g [dict get $point temp_c]] | [format %.7g [lindex [dict get $r supply] 0]] | [format %.7g [lindex [dict get $r ground] 0]] | [format %.7g [lindex [dict get $r vdd_read] 0]] | [format %.3g [lindex [dict get $r kcl] 0]] | [dict get $usage timepoints] | [dict get $usage iterations] | [dict get $usage elapsed_s] |"
    }
    lappend out ""

    # states
    lappend out "## In-situ states at the corner temperatures" "" "The states of every leaf instance (insitu::run_states) from the cut form's runs at the coldest and hottest temperatures against those of the same mode at [format %g [dict get $ctx temp_c]] C, the cut form at gmin [format %g $gmin] and at the configured gmin [format %g [dict get $ctx gmin]]. The states are the same when each state at one temperature holds exactly the instances of one state at the other. Levels are shares of VDD, rounded to $insitu::level_step." ""
    lappend out "| mode | T (C) | gmin at [format %g [dict get $ctx temp_c]] C | states at T | states at [format %g [dict get $ctx temp_c]] C | same groups | instances regrouped | greatest level difference |" "|---|---:|---:|---:|---:|---|---:|---|"
    set same_all 1
    set level_all 1
    foreach row $states {
        set point [dict get $row point]
        lassign [dict get $row states] here there
        lassign [dict get $row level] diff inst net
        if {![dict get $row same]} { set same_all 0 }
        if {$diff > $insitu::level_step + 1e-9} { set level_all 0 }
        lappend out "| [macro::mode_text [dict get $point mode]] | [format %g [dict get $point temp_c]] | [format %g [dict get $row gmin]] | $here | $there | [expr {[dict get $row same] ? "yes" : "no"}] | [dict get $row split] | [format %.3f $diff][expr {$inst eq "" ? "" : " ($inst $net)"}] |"
    }
    set corner_c [format %g [dict get $ctx temp_c]]
    if {$same_all && $level_all} {
        lappend out "" "At every point the states group alike and every level is within $insitu::level_step of VDD of its level at $corner_c C, so the states can be taken once at the corner." ""
    } else {
        set grouping [expr {$same_all ? "group alike" : "do not group alike at every point"}]
        set levels [expr {$level_all ? "every level is" : "not every level is"}]
        lappend out "" "The states at the corner temperatures $grouping and $levels within $insitu::level_step of VDD of its level at $corner_c C, so the states cannot be taken once at the corner for these temperatures." ""
    }

    # step scan
    if {[llength $scan]} {
        lappend out "## Largest step at the coldest point" "" "Standby at [format %g [lindex $temps 0]] C in the cut form's method and in-situ, at other largest steps, against the present form's run of the same point." ""
        lappend out "| largest step (s) | time points | supply (A) | ground (A) | vdd reading (A) | KCL (A) | supply against present | ground against present | vdd reading against present | run (s) |" "|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|"
        set present [lindex $scan 0 1]
        foreach item $scan {
            lassign $item step r
            set l [dict get $r leakage]
            set p [dict get $present leakage]
            set against [lmap key {i_supply_a i_ground_a i_vdd_read_a} {
                format %+.3g%% [expr {100.0 * ([dict get $l $key] / [dict get $p $key] - 1.0)}]
            }]
            lappend out "| [format %g $step] | [dict get $r usage timepoints] | [format %.7g [dict get $l i_supply_a]] | [format %.7g [dict get $l i_ground_a]] | [format %.7g [dict get $l i_vdd_read_a]] | [format %.3g [dict get $l kcl_a]] | [join $against { | }] | [dict get $r usage elapsed_s] |"
        }
        lappend out ""
    }

    # CI data
    lappend out "## CI check" "" "CI runs the cut form at the first [llength $data_points] points (bin/skleakmap macro form) and compares it with the present form's readings of this run, kept in macro_form_[dict get $ctx corner].data beside this report. The check fails when the present form's deck (its text less the title and comment lines) or the netlist it includes no longer hashes as below, because this run is then stale and must be repeated." ""
    lappend out "| point | mode | T (C) | deck sha256 | netlist sha256 |" "|---|---|---:|---|---|"
    foreach d $data_points {
        set r [dict get $d run]
        lappend out "| [dict get $d id] | [macro::mode_text [dict get $r mode]] | [format %g [dict get $d temp_c]] | [dict get $d deck_sha] | [dict get $d netlist_sha] |"
    }
    lappend out ""
    return "[join $out \n]\n"
}

proc macro::form_point_text {point} {
    return "[macro::mode_text [dict get $point mode]], [format %g [dict get $point temp_c]] C"
}

# A form as the report names it: cut form, trapezoidal, in-situ.
proc macro::form_name {row} {
    if {[dict get $row key] eq "present"} {
        return "present form, trapezoidal, in-situ"
    }
    return "[dict get $row form] form, [expr {[dict get $row method] eq "gear" ? "gear" : "trapezoidal"}], [expr {[dict get $row insitu] ? "in-situ" : "plain"}]"
}

# The mean of values with the least and greatest: 41 (41 to 43).
proc macro::form_range {values fmt} {
    set values [lmap v $values {expr {$v eq "" ? [continue] : $v}}]
    if {![llength $values]} {
        return "not reported"
    }
    set sorted [lsort -real $values]
    return "[format $fmt [expr {[util::mean $values]}]] ([format $fmt [lindex $sorted 0]] to [format $fmt [lindex $sorted end]])"
}
