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
    set texts [dict create]
    set expect [dict create]
    set files [dict create]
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
            # at 0 and at VDD, the holding source's power counted, as the
            # characteriser measures it.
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

        lassign [characterise::cell_form $kit $corner $view fast] deck_view models placed
        dict for {deck_id points} $deck_points {
            set setup [dict merge [dict get $deck_setups $deck_id] [dict create \
                title "$cell: the states of [file tail $libpath]" run $run_id models $models \
                vdd_v $vdd gmin [compare::cell_gmin $gmin $cell] temp_c $temp]]
            lassign [deck::direct $deck_view $points $setup] deck names
            dict set texts $deck_id $deck
            dict set expect $deck_id $names
            dict set files $deck_id $placed
        }
        dict set plan $cell [dict create states $states \
                                 cell_leakage [liberty::attr $cg cell_leakage_power ""]]
    }
    set results [ngspice::run_decks $texts $expect $spinit $rundir "direct decks" $files]
    set rows {}
    dict for {cell p} $plan {
        set vals [dict create]
        foreach id [lsort -unique [lmap s [dict get $p states] {lindex $s 3}]] {
            set vals [dict merge $vals [dict get $results $id vals]]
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

# TOOLS READING THE LIBERTY

# What a library offers a mapper: its cells, its flops (an ff group), its
# inverters and its two-input AND, NAND, OR and NOR gates (one output, no
# three_state, the function's truth table).
proc compare::map_kinds {lib} {
    set cells {}
    set flops {}
    set inverters {}
    set gates2 {}
    foreach cg [liberty::groups $lib cell] {
        set ci [liberty::cell_info $cg]
        set name [dict get $ci name]
        lappend cells $name
        if {[llength [dict get $ci ff]]} {
            lappend flops $name
            continue
        }
        set ins {}
        set outs {}
        dict for {pin attrs} [dict get $ci pins] {
            switch -- [dict get $attrs direction] {
                input { lappend ins $pin }
                output { lappend outs $pin }
            }
        }
        if {[llength $ins] ni {1 2} || [llength $outs] != 1} continue
        set attrs [dict get $ci pins [lindex $outs 0]]
        if {![dict exists $attrs function] || [dict exists $attrs three_state]} continue
        set table [lmap vec [states::vectors $ins] {states::eval_function [dict get $attrs function] $vec}]
        switch -- $table {
            {1 0} { lappend inverters $name }
            {0 0 0 1} - {1 1 1 0} - {0 1 1 1} - {1 0 0 0} { lappend gates2 $name }
        }
    }
    return [dict create cells $cells flops $flops inverters $inverters gates2 $gates2]
}

# Yosys maps design (top module top) with the Liberty file libpath alone
# (synth/map_check.ys): dfflibmap where the library has a flop, abc with an
# area-only script, then no Yosys internal cell may be left. Returns a dict:
# ok, reasons (why it failed: Yosys's error and what the library lacks),
# kinds (map_kinds), and on a pass cells, total, area, netlist. Yosys's exit
# and its report decide; a crash or a report that does not parse is a fail.
proc compare::yosys_map {libpath design top dir} {
    foreach {what path} [list liberty $libpath design $design] {
        if {![file exists $path]} {
            util::fail "yosys map: $what file not found: $path"
        }
    }
    if {[auto_execok yosys] eq ""} {
        util::fail "yosys map: yosys is not on PATH"
    }
    set kinds [compare::map_kinds [liberty::load $libpath]]
    if {![llength [dict get $kinds cells]]} {
        util::fail "yosys map: $libpath has no cell"
    }
    file mkdir $dir
    set lib [file normalize $libpath]
    set json [file join $dir stat.json]
    set netlist [file join $dir $top.mapped.v]
    set log [file join $dir yosys.log]
    file delete -force $json $netlist $log
    set dff [expr {[llength [dict get $kinds flops]] ? "dfflibmap -liberty $lib" : "# no ff group in the library: dfflibmap left out"}]
    set script [deck::fill [util::read_file [file join $::deck::dir .. synth map_check.ys]] [list \
        @DESIGN@ [file normalize $design] @TOP@ $top @LIBERTY@ $lib @DFFLIBMAP@ $dff \
        @JSON@ $json @NETLIST@ $netlist]]
    set ys [file join $dir map_check.ys]
    util::write_file $ys $script
    # ABC leaves its yosys-abc-* folders under TMPDIR when it fails, so
    # TMPDIR is a folder of the run's own; an empty one is removed after.
    set tmp [file normalize [file join $dir tmp]]
    file mkdir $tmp
    set status 0
    if {[catch {exec env TMPDIR=$tmp TERM=xterm yosys -q -l $log -s $ys 2>@1} out opts]} {
        lassign [dict get $opts -errorcode] code pid detail
        set status [switch -- $code CHILDSTATUS {set detail} CHILDKILLED {string cat "killed by " $detail} default {set code}]
    }
    if {![llength [glob -nocomplain -directory $tmp *]]} {
        file delete $tmp
    }
    set reasons {}
    if {$status ne "0"} {
        set text [expr {[file exists $log] ? [util::read_file $log] : $out}]
        set err [lsearch -inline -regexp [split "$text\n$out" \n] {^ERROR:}]
        lappend reasons [expr {$err ne "" ? "Yosys stops with '[string trim $err]'" : "Yosys exits with status $status and prints no ERROR line"}]
    } elseif {[catch {block::parse_stat [util::read_file $json] $top $json} stat]} {
        lappend reasons "Yosys's stat report does not parse: $stat"
    } elseif {![file exists $netlist]} {
        lappend reasons "Yosys wrote no mapped netlist $netlist"
    }
    if {[llength $reasons]} {
        set lacks {}
        if {![llength [dict get $kinds inverters]]} {
            lappend lacks "no inverter"
        }
        if {![llength [dict get $kinds gates2]]} {
            lappend lacks "no two-input gate"
        }
        if {[llength $lacks]} {
            lappend reasons "the library ([llength [dict get $kinds cells]] cells) has [join $lacks { and }], and ABC's amap needs an inverter and a two-input AND, NAND, OR or NOR gate"
        }
        if {![llength [dict get $kinds flops]]} {
            lappend reasons "it has no flop (no ff group), so no flop of the design can be mapped"
        }
        return [dict create ok 0 reasons $reasons kinds $kinds log $log]
    }
    return [dict merge $stat [dict create ok 1 reasons {} kinds $kinds netlist $netlist log $log]]
}

# The state of a cell that differs most from its other states (largest
# least relative distance), so that OpenSTA picking a wrong state shows.
# Returns {when value related}.
proc compare::distinct_state {ci} {
    set groups [lmap g [dict get $ci leakage] {expr {[lindex $g 0] ne "" ? $g : [continue]}}]
    if {![llength $groups]} {
        util::fail "[dict get $ci name]: no leakage_power group with a when"
    }
    set best [lindex $groups 0]
    set best_d -1
    foreach g $groups {
        set v [util::real [lindex $g 1] "[dict get $ci name] [lindex $g 0]"]
        set d Inf
        foreach h $groups {
            if {$h eq $g} continue
            set w [util::real [lindex $h 1] "[dict get $ci name] [lindex $h 0]"]
            set d [expr {min($d, abs($v - $w) / max(abs($v), abs($w), 1e-300))}]
        }
        if {$d > $best_d} {
            set best $g
            set best_d $d
        }
    }
    return [lrange $best 0 2]
}

# The first cell of a library that OpenSTA can time through with no clock:
# no ff group and no three-state output. Returns its cell_info.
proc compare::combinational_cell {lib where} {
    foreach cg [liberty::groups $lib cell] {
        set ci [liberty::cell_info $cg]
        if {[llength [dict get $ci ff]]} continue
        set three [lmap {p a} [dict get $ci pins] {expr {[dict exists $a three_state] ? $p : [continue]}}]
        if {![llength $three]} {
            return $ci
        }
    }
    util::fail "$where has no cell without an ff group or a three-state output"
}

# A Liberty of one cell and one of its states, from a written file, for the
# direct run of that state (compare::liberty_direct).
proc compare::state_liberty {libpath cell when path} {
    set lib [liberty::load $libpath]
    set header [liberty::header_info $lib]
    set unit [dict get $header units leakage_power_unit]
    foreach cg [liberty::groups $lib cell] {
        set ci [liberty::cell_info $cg]
        if {[dict get $ci name] ne $cell} continue
        set key [states::key [states::parse_when $when]]
        foreach g [dict get $ci leakage] {
            lassign $g w value related
            if {$w eq "" || [states::key [states::parse_when $w]] ne $key} continue
            set state [dict create when $w p_w [liberty::from_unit [util::real $value "$libpath $cell $w"] $unit] related_pg_pin $related]
            liberty::write $path [dict create name [dict get $header name] header $header \
                comment [list "One state of $cell from $libpath, for its direct run."] \
                cells [list [dict create name $cell area [dict get $ci area] pg_pins [dict get $ci pg_pins] \
                    pins [dict get $ci pins] ff [dict get $ci ff] states [list $state] comment {}]]]
            return $path
        }
        util::fail "$libpath: $cell has no state $when"
    }
    util::fail "$libpath: no cell $cell"
}

# OpenSTA with the kit's Liberty and ours in one run (sta/kit_timing.tcl),
# the kit's on scene timing and ours on scene leakage: instance u0 of cell
# drives an input of a second instance u1 (so that the path sees a pin
# capacitance), the unconstrained path through u0's output is reported on
# the timing scene, then the state when of u0 is held by set_case_analysis
# and report_power gives its leakage on the leakage scene. A second run with
# the kit's Liberty alone gives the reference path. Returns a dict: warnings
# (every log line with a warning or an error), arrival_kit (kit alone) and
# arrival_both (ns), path (u0's line of the report), leakage_w (only when
# there is no warning), log. A missing sta or file, a crash, or a report
# that does not parse, fails.
proc compare::kit_timing {kitlib libpath cell when dir run_id} {
    foreach {what path} [list "kit Liberty" $kitlib Liberty $libpath] {
        if {![file exists $path]} {
            util::fail "kit timing: $what file not found: $path"
        }
    }
    if {[auto_execok sta] eq ""} {
        util::fail "kit timing: sta (OpenSTA) is not on PATH"
    }
    set ci ""
    foreach cg [liberty::groups [liberty::load $libpath] cell] {
        if {[lindex [dict get $cg args] 0] eq $cell} {
            set ci [liberty::cell_info $cg]
        }
    }
    if {$ci eq ""} {
        util::fail "kit timing: $libpath has no cell $cell"
    }
    set inputs [lmap {p a} [dict get $ci pins] {expr {[dict get $a direction] eq "input" ? $p : [continue]}}]
    set outputs [lmap {p a} [dict get $ci pins] {expr {[dict get $a direction] eq "input" ? [continue] : $p}}]
    if {![llength $inputs] || ![llength $outputs]} {
        util::fail "kit timing: $cell needs an input and an output pin"
    }
    set out_pin [lindex $outputs 0]
    file mkdir $dir

    # u0 under test, u1 its load
    set ports {}
    set decls {}
    set insts {}
    foreach u {u0 u1} {
        set conns {}
        dict for {pin attrs} [dict get $ci pins] {
            set is_in [expr {[dict get $attrs direction] eq "input"}]
            if {$u eq "u1" && $pin eq [lindex $inputs 0]} {
                lappend conns ".$pin\(n0\)"
                continue
            }
            if {$u eq "u0" && $pin eq $out_pin} {
                set port n0
                lappend decls "  output n0;"
            } else {
                set port "${u}_[deck::id $pin]"
                lappend decls "  [expr {$is_in ? "input" : "output"}] $port;"
            }
            lappend ports $port
            lappend conns ".$pin\($port\)"
        }
        lappend insts "  $cell $u ([join $conns {, }]);"
    }
    set top skleakmap_kit_timing
    set vpath [file join $dir loaded.v]
    util::write_file $vpath "[join [list "module $top ([join $ports {, }]);" {*}$decls {*}$insts endmodule] \n]\n"

    set cases {}
    dict for {pin lv} [states::parse_when $when] {
        if {![dict exists $ci pins $pin]} {
            util::fail "kit timing: $cell when '$when' names $pin, which is no pin of the cell"
        }
        if {[dict get $ci pins $pin direction] ne "input"} {
            util::fail "kit timing: $cell when '$when' holds $pin, which is no input"
        }
        lappend cases "set_case_analysis $lv \[get_ports u0_[deck::id $pin]\]"
    }
    set both [deck::fill [util::read_file [file join $::deck::dir .. sta kit_timing.tcl]] [list \
        @RUN@ $run_id @KIT_LIBERTY@ [file normalize $kitlib] @LIBERTY@ [file normalize $libpath] \
        @VERILOG@ $vpath @TOP@ $top @PIN@ u0/$out_pin @CASES@ [join $cases \n]]]
    set alone [join [list "read_liberty [file normalize $kitlib]" "read_verilog $vpath" "link_design $top" \
        "puts \"skleakmap path\"" "report_checks -through \[get_pins u0/$out_pin\] -unconstrained -digits 6"] \n]
    set log [file join $dir sta.log]
    set out [compare::sta_run [util::write_file [file join $dir kit_timing.tcl] $both] $log]
    set ref [compare::sta_run [util::write_file [file join $dir kit_alone.tcl] "$alone\n"] [file join $dir kit_alone.log]]

    set warnings [lsearch -all -inline -regexp -nocase [concat [split $out \n] [split $ref \n]] {warning|error}]
    set r [dict create warnings $warnings pin $out_pin log $log]
    foreach {key text where} [list kit $ref [file join $dir kit_alone.log] both $out $log] {
        lassign [compare::sta_path $text $cell u0/$out_pin $where] arrival line
        dict set r arrival_$key $arrival
        dict set r path $line
    }
    if {![llength $warnings]} {
        dict set r leakage_w [lindex [compare::opensta_parse $out 1 $log] 0]
    }
    return $r
}

# OpenSTA on a script; its output, also written to log. A crash or a
# non-zero exit fails.
proc compare::sta_run {script log} {
    if {[catch {exec sta -no_init -no_splash -exit $script 2>@1} out]} {
        util::fail "kit timing: sta failed on $script: [string range $out 0 600]"
    }
    util::write_file $log $out
    return $out
}

# The arrival (ns) and the instance's line of the path OpenSTA printed
# after "skleakmap path" through pin (u0/Y) of cell.
proc compare::sta_path {text cell pin where} {
    set on 0
    set line ""
    foreach l [split $text \n] {
        if {[string trim $l] eq "skleakmap path"} {
            set on 1
            continue
        }
        if {!$on} continue
        if {[regexp {^skleakmap } [string trim $l]]} break
        if {[regexp {^\s*\S+\s+\S+\s+[v^]\s+(\S+) \((\S+)\)\s*$} $l -> p c] && $p eq $pin && $c eq $cell} {
            set line [string trim $l]
        }
        if {[regexp {^\s*(\S+)\s+data arrival time\s*$} $l -> t]} {
            if {$line eq ""} {
                util::fail "$where: the path does not pass $pin ($cell)"
            }
            return [list [util::real $t "$where: arrival"] $line]
        }
    }
    util::fail "$where: no path through $pin"
}
