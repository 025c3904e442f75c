namespace eval compare {}

# A5
# Per-state error of our figures against the kit's `when` groups of a cell.
# ours: list of {when p_w}; kit: list of {when value related line} in the
# kit header's unit kit_unit. Returns a list of dicts when ours_w kit_w
# err_pct, in the kit's order; every kit state must have our figure.
proc compare::a5_errors {cell ours kit kit_unit} {
    set mine [dict create]
    foreach o $ours {
        lassign $o when p_w
        dict set mine [states::key [states::parse_when $when]] $p_w
    }
    set out {}
    foreach k $kit {
        lassign $k when value
        if {$when eq ""} continue
        set key [states::key [states::parse_when $when]]
        if {![dict exists $mine $key]} {
            util::fail "A5: $cell has no figure for the kit's state $when"
        }
        set kit_w [liberty::from_unit [util::real $value "A5: $cell kit value of $when"] $kit_unit]
        if {!($kit_w > 0)} {
            util::fail "A5: $cell kit value of $when is $value, not above zero"
        }
        set ours_w [dict get $mine $key]
        lappend out [dict create when $when ours_w $ours_w kit_w $kit_w \
                         err_pct [expr {100.0 * ($ours_w - $kit_w) / $kit_w}]]
    }
    if {![llength $out]} {
        util::fail "A5: the kit has no when groups for $cell"
    }
    if {[llength $out] != [dict size $mine]} {
        util::fail "A5: $cell has [dict size $mine] states, the kit [llength $out]"
    }
    return $out
}

proc compare::median_abs_err {rows} {
    return [util::median [lmap r $rows {expr {abs([dict get $r err_pct])}}]]
}

# Which cells pass: cell -> rows; returns dict with per_cell (cell ->
# median), pass (list), miss (list) and overall (median over the states of
# the passing cells, or "" when none passes).
proc compare::a5_judge {bycell limit_pct} {
    set per [dict create]
    set pass {}
    set miss {}
    set all {}
    dict for {cell rows} $bycell {
        set m [compare::median_abs_err $rows]
        dict set per $cell $m
        if {$m <= $limit_pct} {
            lappend pass $cell
            lappend all {*}$rows
        } else {
            lappend miss $cell
        }
    }
    set overall [expr {[llength $all] ? [compare::median_abs_err $all] : ""}]
    set everything {}
    dict for {cell rows} $bycell { lappend everything {*}$rows }
    set overall_all [expr {[llength $everything] ? [compare::median_abs_err $everything] : ""}]
    return [dict create per_cell $per pass $pass miss $miss overall $overall \
                overall_all $overall_all]
}

# An SVG histogram of a cell's per-state errors, bins of 10 points, with the
# limit marked on both sides.
proc compare::a5_svg {cell rows limit_pct run_id} {
    set errs [lmap r $rows {dict get $r err_pct}]
    set lo [expr {min(-$limit_pct, floor([tcl::mathfunc::min {*}$errs] / 10.0) * 10)}]
    set hi [expr {max($limit_pct, ceil([tcl::mathfunc::max {*}$errs] / 10.0) * 10)}]
    if {$hi == $lo} { set hi [expr {$lo + 10}] }
    set nb [expr {int(round(($hi - $lo) / 10.0))}]
    for {set i 0} {$i < $nb} {incr i} { set count($i) 0 }
    foreach e $errs {
        set b [expr {min($nb - 1, int(floor(($e - $lo) / 10.0)))}]
        incr count($b)
    }
    set maxc 1
    for {set i 0} {$i < $nb} {incr i} { set maxc [expr {max($maxc, $count($i))}] }
    set W 560; set H 260; set x0 50; set y0 210; set pw 490; set ph 170
    set sx [expr {double($pw) / ($hi - $lo)}]
    set out {}
    lappend out "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$W\" height=\"$H\" font-family=\"sans-serif\" font-size=\"11\">"
    lappend out "<title>A5 per-state leakage error of $cell against the kit's when groups ($run_id)</title>"
    lappend out "<rect width=\"$W\" height=\"$H\" fill=\"white\"/>"
    lappend out "<text x=\"$x0\" y=\"18\" font-size=\"13\">$cell: error of each state against the kit (%), [llength $errs] states</text>"
    for {set i 0} {$i < $nb} {incr i} {
        set bx [expr {$x0 + $i * 10 * $sx}]
        set bh [expr {double($ph) * $count($i) / $maxc}]
        if {$count($i)} {
            lappend out [format {<rect x="%.1f" y="%.1f" width="%.1f" height="%.1f" fill="#4a7ab5" stroke="#223"/>} $bx [expr {$y0 - $bh}] [expr {10 * $sx}] $bh]
            lappend out [format {<text x="%.1f" y="%.1f" text-anchor="middle">%d</text>} [expr {$bx + 5 * $sx}] [expr {$y0 - $bh - 3}] $count($i)]
        }
    }
    lappend out "<line x1=\"$x0\" y1=\"$y0\" x2=\"[expr {$x0 + $pw}]\" y2=\"$y0\" stroke=\"black\"/>"
    set step [expr {($hi - $lo) > 200 ? 50 : (($hi - $lo) > 80 ? 20 : 10)}]
    for {set v [expr {int(ceil($lo / $step) * $step)}]} {$v <= $hi} {incr v $step} {
        set x [expr {$x0 + ($v - $lo) * $sx}]
        lappend out [format {<line x1="%.1f" y1="%d" x2="%.1f" y2="%d" stroke="black"/>} $x $y0 $x [expr {$y0 + 4}]]
        lappend out [format {<text x="%.1f" y="%d" text-anchor="middle">%d</text>} $x [expr {$y0 + 16}] $v]
    }
    foreach v [list -$limit_pct $limit_pct] {
        set x [expr {$x0 + ($v - $lo) * $sx}]
        lappend out [format {<line x1="%.1f" y1="%d" x2="%.1f" y2="%d" stroke="#c33" stroke-dasharray="4 3"/>} $x [expr {$y0 - $ph - 5}] $x $y0]
    }
    set m [compare::median_abs_err $rows]
    lappend out [format {<text x="%d" y="%d">median |error| %.1f%% (limit %s%%, dashed)</text>} $x0 [expr {$y0 + 34}] $m $limit_pct]
    lappend out "</svg>"
    return "[join $out \n]\n"
}

# THE LIBERTY AGAINST DIRECT RUNS
# Read a written Liberty back and simulate each of its states afresh.
# Settings that are not figures come from the caller: kit, model section
# (from the file's operating_conditions name), gmin (one for every cell, or
# cell -> gmin), run folder.
# Returns a dict: rows (cell when lib_w direct_w diff_pct ok), fails (list of
# messages), corner.
proc compare::liberty_direct {libpath kit libname gmin tol_pct rundir run_id} {
    foreach cg [liberty::groups [liberty::load $libpath] cell] {
        compare::cell_gmin $gmin [lindex [dict get $cg args] 0]
    }
    set lib [liberty::load $libpath]
    set h [liberty::header_info $lib]
    set unit [dict get $h units leakage_power_unit]
    set corner [kit::corner [dict get $h operating_conditions name]]
    set vdd [dict get $h nom nom_voltage]
    set temp [dict get $h nom nom_temperature]
    set views [kit::cell_views $kit $libname [dict get $corner name]]
    set nl [netlist::load [dict get $views spice]]
    set spinit [ngspice::spiceinit [kit::spinit_lines $kit]]
    set jobs {}
    set plan [dict create]
    set fails {}
    set cells [liberty::groups $lib cell]
    if {![llength $cells]} {
        return [dict create rows {} fails {} corner $corner cells 0]
    }
    # A flop's stored value is set as the characteriser sets it (its
    # stored-state deck gives the nodesets); the figures are simulated here.
    set seqviews {}
    foreach cg $cells {
        set ci [liberty::cell_info $cg]
        if {[llength [dict get $ci ff]]} {
            lappend seqviews [characterise::cell_view $views [dict get $ci name]]
        }
    }
    set stored [dict create]
    if {[llength $seqviews]} {
        set stored [characterise::stored_nodesets $kit $corner $seqviews [file join $rundir stored] $run_id]
    }
    foreach cg $cells {
        set ci [liberty::cell_info $cg]
        set cell [dict get $ci name]

        # the cell as the file gives it
        set supplies [dict create]
        dict for {pg attrs} [dict get $ci pg_pins] {
            dict set supplies $pg [dict get $h voltage_map [dict get $attrs voltage_name]]
        }
        set inputs {}
        set tristate [dict create]
        dict for {pin attrs} [dict get $ci pins] {
            if {[dict get $attrs direction] eq "input"} {
                lappend inputs $pin
            }
            if {[dict exists $attrs three_state]} {
                dict set tristate $pin [dict get $attrs three_state]
            }
        }
        set view [dict create name $cell ports [dict get [netlist::subckt $nl $cell] ports] \
                      supplies $supplies inputs $inputs outputs {} netlist [dict get $views spice]]
        set is_seq [llength [dict get $ci ff]]

        # the points of each state, grouped into decks
        set deck_points [dict create]
        set deck_setups [dict create]
        set k 0
        set states {}
        foreach g [dict get $ci leakage] {
            lassign $g when value related line
            if {$when eq ""} {
                lappend fails "$cell: a leakage_power group at line $line has no when"
                continue
            }
            set vec [states::parse_when $when]
            foreach pin $inputs {
                if {![dict exists $vec $pin]} {
                    util::fail "$libpath:$line: $cell when '$when' sets no level for input $pin"
                }
            }
            # A disabled three-state output: the mean over the output held
            # at 0 and at VDD, the holding source's power counted (the
            # characteriser's rule, issue 7 case 2).
            set off [lmap {pin f} $tristate {expr {[states::eval_function $f $vec] ? $pin : [continue]}}]
            set points {}
            if {[llength $off]} {
                set hold 0
                foreach levels [states::vectors $off] {
                    lappend points [dict create id st${k}h$hold vec $vec holds $levels]
                    incr hold
                }
                set deck_id ${cell}__held_[join [lmap pin $off {deck::id $pin}] _]
            } else {
                lappend points [dict create id st$k vec $vec]
                set deck_id $cell
            }
            set nodesets {}
            if {$is_seq} {
                set key [states::key $vec]
                if {![dict exists $stored $cell $key]} {
                    util::fail "$libpath:$line: $cell when '$when' is no state the cell can hold"
                }
                set nodesets [dict get $stored $cell $key]
                set deck_id ${cell}__st$k
            }
            dict lappend deck_points $deck_id {*}$points
            dict set deck_setups $deck_id [dict create held $off nodesets $nodesets]
            set terms [lmap point $points {deck::reading [dict get $point id] power "" w}]
            # the state's direct figure is the mean of its terms (one, or
            # one per hold of its disabled outputs)
            lappend states [list $when [liberty::from_unit [util::real $value "$libpath:$line: value"] $unit] $terms $deck_id]
            incr k
        }
        if {![llength $states]} {
            lappend fails "$cell: no leakage_power group with a when"
            continue
        }

        dict for {deck_id points} $deck_points {
            set setup [dict merge [dict get $deck_setups $deck_id] [dict create \
                title "$cell: the states of [file tail $libpath]" run $run_id \
                model_lib [dict get $kit model_lib] section [dict get $corner process] \
                vdd_v $vdd gmin [compare::cell_gmin $gmin $cell] temp_c $temp]]
            lassign [deck::direct $view $points $setup] deck
            lappend jobs [dict create id $deck_id argv [ngspice::argv $deck_id.sp] \
                              files [dict create .spiceinit $spinit $deck_id.sp $deck]]
        }
        dict set plan $cell [dict create states $states \
                                 cell_leakage [liberty::attr $cg cell_leakage_power ""]]
    }
    set results [pool::run $jobs [pool::workers] $rundir "direct decks"]
    set rows {}
    dict for {cell p} $plan {
        set vals [dict create]
        set ids [lsort -unique [lmap s [dict get $p states] {lindex $s 3}]]
        foreach id $ids {
            set r [dict get $results $id]
            set want [concat {*}[lmap s [dict get $p states] {expr {[lindex $s 3] eq $id ? [lindex $s 2] : [continue]}}]]
            set vals [dict merge $vals [ngspice::parse [dict get $r output] [dict get $r exit] $want "[dict get $r dir]/$id.sp"]]
        }
        set lib_values {}
        foreach s [dict get $p states] {
            lassign $s when lib_w terms
            set direct_w [util::mean [lmap t $terms {dict get $vals $t}]]
            set diff [expr {100.0 * ($lib_w - $direct_w) / abs($direct_w)}]
            set ok [expr {abs($diff) <= $tol_pct}]
            lappend rows [dict create cell $cell when $when lib_w $lib_w direct_w $direct_w diff_pct $diff ok $ok]
            if {!$ok} {
                lappend fails [format "%s %s: Liberty %.5g W, direct run %.5g W (%+.3f%%, limit %s%%)" $cell $when $lib_w $direct_w $diff $tol_pct]
            }
            lappend lib_values $lib_w
        }
        # cell_leakage_power is written as the mean of the states.
        set cl [dict get $p cell_leakage]
        if {$cl eq ""} {
            lappend fails "$cell: no cell_leakage_power"
        } else {
            set cl_w [liberty::from_unit $cl $unit]
            set mean [util::mean $lib_values]
            if {abs($cl_w - $mean) > 1e-6 * abs($mean) + 1e-24} {
                lappend fails [format "%s: cell_leakage_power %.6g W is not the mean of its states, %.6g W" $cell $cl_w $mean]
            }
        }
    }
    return [dict create rows $rows fails $fails corner $corner cells [llength $cells] unit $unit]
}

# OPENSTA CASE CHECK
# OpenSTA's leakage of every state of a Liberty file: one instance per
# cell in a generated netlist, each state's pins held by set_case_analysis
# (inputs at the module's ports; a flop's state pin at the instance's pin),
# report_power -instances. states: list of {cell when}. Returns a list of
# watts in the order of states. A missing sta, a case whose report OpenSTA
# did not print, or a line it printed that does not parse, fails.
proc compare::opensta_leakage {libpath states dir run_id} {
    if {[auto_execok sta] eq ""} {
        util::fail "opensta: sta (OpenSTA) is not on PATH"
    }
    file mkdir $dir
    set lib [liberty::load $libpath]
    set cells [dict create]
    foreach cg [liberty::groups $lib cell] {
        set ci [liberty::cell_info $cg]
        dict set cells [dict get $ci name] $ci
    }
    # the netlist: ports u<k>_<pin> for every signal pin of instance u<k>
    set ports {}
    set decls {}
    set insts {}
    set inst_of [dict create]
    set k 0
    dict for {cell ci} $cells {
        set conns {}
        dict for {pin attrs} [dict get $ci pins] {
            set port "u${k}_[deck::id $pin]"
            lappend ports $port
            lappend decls "  [expr {[dict get $attrs direction] eq "input" ? "input" : "output"}] $port;"
            lappend conns [format ".%s(%s)" $pin $port]
        }
        lappend insts "  $cell u$k ([join $conns {, }]);"
        dict set inst_of $cell u$k
        incr k
    }
    set top skleakmap_cases
    set v [list "// skleakmap OpenSTA case check netlist (lib/skleakmap/compare.tcl), run $run_id" \
        "module $top ([join $ports {, }]);" {*}$decls {*}$insts "endmodule"]
    set vpath [file join $dir cases.v]
    util::write_file $vpath "[join $v \n]\n"
    set body {}
    set i 0
    foreach st $states {
        lassign $st cell when
        if {![dict exists $inst_of $cell]} {
            util::fail "opensta: $libpath has no cell $cell"
        }
        set u [dict get $inst_of $cell]
        set ci [dict get $cells $cell]
        set held {}
        dict for {pin lv} [states::parse_when $when] {
            if {![dict exists $ci pins $pin]} {
                util::fail "opensta: $cell when '$when' names $pin, which is no pin of the cell"
            }
            if {[dict get $ci pins $pin direction] eq "input"} {
                lappend held "get_ports ${u}_[deck::id $pin]"
            } else {
                lappend held "get_pins $u/$pin"
            }
            lappend body "set_case_analysis $lv \[[lindex $held end]\]"
        }
        lappend body "puts \"skleakmap case $i\""
        lappend body "report_power -instances \[get_cells $u\] -digits 10"
        # released before the next case
        foreach h $held {
            lappend body "unset_case_analysis \[$h\]"
        }
        incr i
    }
    set script [deck::fill [util::read_file [file join $::deck::dir .. sta leakage_cases.tcl]] [list \
        @TITLE@ "[llength $states] states of [file tail $libpath]" @RUN@ $run_id \
        @LIBERTY@ [file normalize $libpath] @VERILOG@ $vpath @TOP@ $top @CASES@ [join $body \n]]]
    set spath [file join $dir cases.tcl]
    util::write_file $spath $script
    if {[catch {exec sta -no_init -no_splash -exit $spath 2>@1} out]} {
        util::fail "opensta: sta failed on $spath: [string range $out 0 600]"
    }
    util::write_file [file join $dir sta.log] $out
    return [compare::opensta_parse $out [llength $states] [file join $dir sta.log]]
}

# The leakage of each case from OpenSTA's output: after each line
# "skleakmap case I" the instance row of report_power (four numbers and
# the instance's name). Every case must appear once with a number.
proc compare::opensta_parse {out n where} {
    set vals [dict create]
    set cur ""
    set ln 0
    foreach line [split $out \n] {
        incr ln
        if {[regexp {^skleakmap case (\d+)$} [string trim $line] -> c]} {
            if {[dict exists $vals $c]} {
                util::fail "$where:$ln: case $c printed twice"
            }
            set cur $c
            continue
        }
        if {[regexp -nocase {^\s*(error|warning)} $line]} {
            util::fail "$where:$ln: OpenSTA: [string trim $line]"
        }
        if {$cur ne "" && [regexp {^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(u\d+)\s*$} $line -> pi ps pl pt inst]} {
            dict set vals $cur [util::real $pl "$where:$ln: leakage"]
            set cur ""
        }
    }
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        if {![dict exists $vals $i]} {
            util::fail "$where: OpenSTA printed no leakage for case $i"
        }
        lappend out [dict get $vals $i]
    }
    return $out
}

# The gmin a cell runs at: one for every cell, or its own from cell -> gmin.
proc compare::cell_gmin {gmin cell} {
    if {[llength $gmin] == 1} {
        return $gmin
    }
    if {![dict exists $gmin $cell]} {
        util::fail "no gmin for $cell: the gmin study of the cells run did not decide it"
    }
    return [dict get $gmin $cell]
}

# OpenSTA's leakage of each state against its direct run, within tol_pct.
proc compare::opensta_judge {rows sta_values tol_pct} {
    if {[llength $rows] != [llength $sta_values]} {
        util::fail "OpenSTA gave [llength $sta_values] values for [llength $rows] states"
    }
    set judged {}
    set fails {}
    foreach row $rows sta_w $sta_values {
        set direct_w [dict get $row direct_w]
        set diff [expr {100.0 * ($sta_w - $direct_w) / abs($direct_w)}]
        set ok [expr {abs($diff) <= $tol_pct}]
        lappend judged [dict create cell [dict get $row cell] when [dict get $row when] \
                            sta_w $sta_w direct_w $direct_w diff_pct $diff ok $ok]
        if {!$ok} {
            lappend fails [format "%s %s: OpenSTA %.5g W, direct run %.5g W (%+.3f%%, limit %s%%)" \
                               [dict get $row cell] [dict get $row when] $sta_w $direct_w $diff $tol_pct]
        }
    }
    return [dict create rows $judged fails $fails]
}
