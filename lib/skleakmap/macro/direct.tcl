namespace eval macro {
    # A read-back node may sit at most this fraction of VDD off its rail.
    variable rail_frac 0.1
    # Hold switches and their release.
    variable switch_model {vt=0.9 vh=0 ron=10 roff=1e15}
    variable release_s 1e-9
    variable release_edge_s 1e-11
    # Forms of a quasi-static run: the largest internal step and the
    # integration method. The present form is kept buildable for the form
    # check; every run takes the form its context names.
    variable forms {
        present {step_s 1e-10 method trap}
        cut {step_s 1e-8 method trap}
    }
    # The readings stay clear of the run's end: the step that lands on the
    # stop time reads a current a few percent off at -20 C.
    variable stop_s 70e-9
    # The supply currents at these times must agree within settle_rel.
    variable settle_s {40e-9 60e-9}
    variable settle_rel 1e-3
    # Bitcells read back: every n/count-th and the last (two nodes each).
    variable sample_cells 128
    variable options {klu noinit noopiter}
    # The macro's own gmin study: tenfold steps, the largest gmin whose
    # tenfold decrease moves the standby total by under settle_pct.
    variable gmin_steps {1e-12 1e-13 1e-14 1e-15 1e-16 1e-17}
    variable gmin_settle_pct 0.5
    # Drift of the quasi-static standby level, and the long-time level that
    # floating nets reach by their own leakage, at the study's gmin.
    variable drift_stop_s 100e-6
    variable long_stop_s 10.0
    variable long_times_s {5.0 10.0}
    variable long_settle_rel 1e-3
    variable long_unique_pct 0.5
    # Nets of the control logic read back in every run, by local name.
    variable control_nets {cs cs_bar we we_bar}
    # One ngspice run of the whole macro, for the pool's worker count.
    variable run_mb 800
}

# THE PLAN OF A MODE

# The plan of one mode: what each net is held at and what is read back.
#   1. rails and input pins are sources; every bitcell's storage nodes are
#      held at the pattern's bit;
#   2. each flop's data and clock levels from the netlist at switch level,
#      its storage nodes at the levels those give (macro::flop_levels);
#   3. with every storage node held, the levels of every net; a net in
#      conflict or undecided fails the plan; a net that no device drives is
#      floating and held at VDD (ground for a net only gates touch); a
#      latch the mode closes (levels::group_eval) is held at what it sensed;
#   4. read-back: every flop's storage nodes, the control nets and a
#      sample of bitcells.
# Returns a dict: sources (pin levels), holds (net -> level), roles
# (net -> role, kind), checks ({name node want what}), held (summary
# rows {role kind count}), floating (names).
proc macro::plan {ctx mode} {
    variable ground_net
    variable control_nets
    variable sample_cells
    set flat [dict get $ctx flat]
    set names [dict get $flat names]
    set kinds [dict get $ctx kinds]
    set pinlv [macro::pin_levels $ctx $mode]
    set sources [macro::rails $ctx]
    dict for {p v} $pinlv {
        dict set sources [macro::net $ctx $p] $v
    }
    set holds [dict create]
    set roles [dict create]
    set checks {}

    # bitcells at the pattern
    set bitcell [dict get $kinds bitcell]
    set cells {}
    if {$bitcell ne ""} {
        set data [dict get $kinds latched $bitcell data]
        set nodes [lindex [dict get $kinds latched $bitcell latches] 0]
        set wpr [dict get $ctx words_per_row]
        set cells [dict get $flat leaves $bitcell]
    }
    set sample [macro::sample_cells [llength $cells] $sample_cells]
    set i 0
    foreach cell $cells {
        lassign $cell path nets
        lassign [macro::cell_place $path] row col
        set bit [macro::pattern_bit [dict get $mode pattern] $col $wpr]
        foreach n $nodes {
            set id [dict get $nets $n]
            set v [expr {$n eq $data ? $bit : !$bit}]
            dict set sources $id $v
            dict set holds $id $v
            dict set roles $id [list storage $bitcell]
        }
        if {$i in $sample} {
            foreach n $nodes {
                set id [dict get $nets $n]
                lappend checks [list [lindex $names $id] [dict get $holds $id] "bitcell [join $path .] node $n, stored $bit"]
            }
        }
        incr i
    }

    # flops from their data and clock levels
    set first [levels::evaluate $flat $sources]
    set cache [dict create]
    foreach kind [dict get $kinds flop] {
        set ports [dict get $kinds latched $kind ports]
        foreach inst [dict get $flat leaves $kind] {
            lassign $inst path nets
            set lv {}
            foreach p [list [dict get $ports data] [dict get $ports clock]] {
                set v [lindex [dict get $first values] [dict get $nets $p]]
                if {$v == 2} {
                    util::fail "[dict get $ctx name] in mode [macro::mode_text $mode]: flop [join $path .] has its $p at no decided level ([lindex $names [dict get $nets $p]])"
                }
                lappend lv $v
            }
            if {![dict exists $cache $kind $lv]} {
                dict set cache $kind $lv [macro::flop_levels $ctx $kind {*}$lv]
            }
            dict for {n v} [dict get $cache $kind $lv] {
                set id [dict get $nets $n]
                dict set sources $id $v
                dict set holds $id $v
                dict set roles $id [list storage $kind]
                if {[macro::printable [lindex $names $id]]} {
                    lappend checks [list [lindex $names $id] $v "flop [join $path .] node $n (data [lindex $lv 0], clock [lindex $lv 1])"]
                }
            }
        }
    }

    # every net with the storage held
    set r [levels::evaluate $flat $sources {hold 1 idle 0 assume 1}]
    set bad [dict create]
    foreach name $names s [dict get $r state] {
        if {$s in {conflict unknown}} { dict lappend bad $s $name }
    }
    dict for {s list} $bad {
        util::fail "[dict get $ctx name] in mode [macro::mode_text $mode]: [llength $list] nets $s, such as [join [lrange $list 0 4] {, }]"
    }
    set lines [dict create]
    foreach kind [concat [expr {$bitcell eq "" ? {} : [list $bitcell]}] [dict keys [dict get $kinds variants]]] {
        foreach inst [dict get $flat leaves $kind] {
            foreach port [lmap p [dict get [netlist::subckt [dict get $ctx nl] $kind] ports] {string tolower $p}] {
                dict set lines [dict get [lindex $inst 1] $port] 1
            }
        }
    }
    set keep [macro::floating_held $r $lines]

    set floating {}
    set free 0
    set i 0
    foreach name $names s [dict get $r state] v [dict get $r values] {
        if {$s eq "bistable"} {
            # a latch the mode closes (a sense amplifier enabled): held at
            # the level it sensed, as a storage node
            dict set holds $i $v
            dict set roles $i [list storage [macro::owner $ctx $name]]
            if {[macro::printable $name]} {
                lappend checks [list $name $v "latched net $name"]
            }
        } elseif {$s eq "floating"} {
            if {[dict exists $keep $i]} {
                dict set holds $i $v
                dict set roles $i [list floating [macro::owner $ctx $name]]
                lappend floating $name
            } else {
                incr free
            }
        }
        incr i
    }

    # the control nets, at the levels the netlist gives them
    set found 0
    foreach name $names v [dict get $r values] s [dict get $r state] {
        set local [lindex [split $name .] end]
        if {$local ni $control_nets || $s ne "driven"} continue
        lappend checks [list $name $v "control net $name"]
        incr found
    }
    if {!$found} {
        util::fail "[dict get $ctx name]: no driven net named [join $control_nets {, }]; the mode cannot be read back"
    }

    set held [dict create]
    dict for {id role} $roles {
        dict incr held [concat $role [list [expr {[dict get $holds $id] ? "VDD" : "ground"}]]]
    }
    return [dict create sources $pinlv holds $holds roles $roles checks $checks \
        held [lmap {role n} $held {list {*}$role $n}] floating $floating free $free]
}

# The floating nets a run holds: each set of nets joined by conducting
# devices that holds a net gating a device (its level decides that device)
# or a net in lines (bitlines, whose precharged level defines the standby
# figure). A set that does neither (the node between two off devices of a
# stack) is left to the run's own operating point, where leakage alone
# sets it. result: levels::evaluate's. Returns net index -> 1.
proc macro::floating_held {result lines} {
    set roots [dict get $result roots]
    set fanout [dict get $result fanout]
    set held_roots [dict create]
    set i 0
    foreach s [dict get $result state] {
        if {$s eq "floating" && ([dict exists $fanout $i] || [dict exists $lines $i])} {
            dict set held_roots [lindex $roots $i] 1
        }
        incr i
    }
    set out [dict create]
    set i 0
    foreach s [dict get $result state] root $roots {
        if {$s eq "floating" && [dict exists $held_roots $root]} {
            dict set out $i 1
        }
        incr i
    }
    return $out
}

# Can ngspice's control language name a node in v()? Bus brackets and '#'
# cannot be written there.
proc macro::printable {name} {
    return [regexp {^[a-z0-9_.]+$} $name]
}

# The subckt that owns a net of the flat netlist: the kind of the instance
# whose local net it is (top for the macro's own nets).
proc macro::owner {ctx name} {
    variable top_inst
    set parts [split $name .]
    if {[llength $parts] == 1} {
        return [dict get $ctx top]
    }
    set sub [dict get $ctx top]
    set nl [dict get $ctx nl]
    foreach inst [lrange $parts 1 end-1] {
        set found ""
        foreach i [dict get [netlist::subckt $nl $sub] instances] {
            if {[string tolower [dict get $i name]] eq $inst} {
                set found [string tolower [dict get $i model]]
                break
            }
        }
        if {$found eq ""} {
            util::fail "[dict get $ctx name]: net $name: no instance $inst in $sub"
        }
        set sub $found
    }
    return $sub
}

# Indices of the read-back sample of n cells: every step-th and the last.
proc macro::sample_cells {n count} {
    if {$n == 0} { return {} }
    set step [expr {max(1, $n / max(1, $count))}]
    set out {}
    for {set i 0} {$i < $n} {incr i $step} { lappend out $i }
    if {[lindex $out end] != $n - 1} { lappend out [expr {$n - 1}] }
    return $out
}

# THE DECK

# The deck of one mode. run: a dict of
#   gmin         the run's gmin
#   stop_s       the transient's end
#   times_s      the times the supply currents are read
#   float_level  the level floating nets are held at (1 for the
#                precharged level; 0 for the other start of the long run)
#   wrong        net name -> level: holds that disagree with the plan (a
#                test of the read-back)
#   vdd_v temp_c the bias point, when not the corner's
#   insitu       1: every node's level is written for the in-situ states
#   form         present or cut, when not the context's form
#   method       trap or gear, when not the form's
#   step_s       the largest internal step, when not the form's
# Returns deck::macro's dict with checks ({reading want what}) and
# currents (tag -> {reading role}, role supply, ground, pin or hold).
proc macro::deck {ctx plan run} {
    variable top_inst
    variable ground_net
    variable switch_model
    variable release_s
    variable release_edge_s
    variable options
    set vdd [macro::run_vdd $ctx $run]
    set form [macro::run_form $ctx $run]
    set names [dict get $ctx flat names]
    set wrong [expr {[dict exists $run wrong] ? [dict get $run wrong] : {}}]

    # sources: the pins and ground
    set power [dict get $ctx pins power]
    set ground [dict get $ctx pins ground]
    set sources {}
    set roles [dict create]
    dict for {pin level} [dict get $plan sources] {
        if {$pin eq $power} {
            lappend sources [list sup $pin $pin [deck::rail $level $vdd]]
            dict set roles sup $pin supply
        } else {
            lappend sources [list in $pin $pin [deck::rail $level $vdd]]
            dict set roles in $pin pin
        }
    }
    lappend sources [list sup $ground $ground_net 0.0]
    dict set roles sup $ground ground

    # held nets and their levels
    set holds {}
    set float [dict get $run float_level]
    dict for {id level} [dict get $plan holds] {
        set name [lindex $names $id]
        if {[lindex [dict get $plan roles $id] 0] eq "floating" && $level == 1} {
            set level $float
        }
        if {[dict exists $wrong $name]} {
            set level [dict get $wrong $name]
        }
        lappend holds $name $level
    }
    foreach name [dict keys $wrong] {
        if {![dict exists [dict get $ctx flat index] $name] || ![dict exists [dict get $plan holds] [dict get $ctx flat index $name]]} {
            util::fail "a wrong hold on $name, which the plan does not hold"
        }
    }

    set ports [dict get [netlist::subckt [dict get $ctx nl] [dict get $ctx top]] ports]
    set circuit [dict create scale [dict get $ctx scale] cards [dict get $ctx cards] \
        netlist [file tail [dict get $ctx netlist]] options $options vdd_v $vdd \
        instance "$top_inst [join $ports { }] [dict get $ctx top]" sources $sources holds $holds \
        hold [dict create model $switch_model release_s $release_s edge_s $release_edge_s]]
    set settings [dict create title "[dict get $ctx name] [dict get $run label]" gmin [dict get $run gmin] \
        temp_c [macro::run_temp $ctx $run] insitu [deck::optional $run insitu 0] form [dict get $form name] \
        step_s [dict get $form step_s] method [dict get $form method] \
        stop_s [dict get $run stop_s] times_s [dict get $run times_s]]
    set deck [deck::macro $circuit $settings [lmap check [dict get $plan checks] {lindex $check 0}]]

    # each reading's role and each read-back's rail
    set currents [dict create]
    dict for {tag readings} [dict get $deck currents] {
        dict set currents $tag {}
        foreach reading $readings {
            lassign $reading name kind pin
            dict lappend currents $tag $name [expr {$kind eq "hold" ? "hold" : [dict get $roles $kind $pin]}]
        }
    }
    set checks [lmap check [dict get $plan checks] name [dict get $deck readback] {
        lassign $check node want what
        list $name $want $what
    }]
    return [dict merge $deck [dict create currents $currents checks $checks vdd_v $vdd]]
}

# The form of a run: its own where given, else the context's, with the
# step and method the run names over the form's. Returns a dict: name
# step_s method.
proc macro::run_form {ctx run} {
    variable forms
    if {[dict exists $run form]} {
        set name [dict get $run form]
    } elseif {[dict exists $ctx form]} {
        set name [dict get $ctx form]
    } else {
        util::fail "[dict get $ctx name]: run [dict get $run id] names no form and its context none either"
    }
    if {![dict exists $forms $name]} {
        util::fail "[dict get $ctx name]: form '$name' is none of [join [dict keys $forms] {, }]"
    }
    set out [dict merge [dict create name $name] [dict get $forms $name]]
    foreach key {step_s method} {
        if {[dict exists $run $key]} {
            dict set out $key [dict get $run $key]
        }
    }
    return $out
}

# The context with the configured form and gmin of config/macro.tcl.
proc macro::configured {ctx mcfg} {
    variable forms
    foreach key {form gmin gmin_run} {
        if {![dict exists $mcfg $key]} {
            util::fail "config/macro.tcl gives no $key"
        }
    }
    set form [dict get $mcfg form]
    if {![dict exists $forms $form]} {
        util::fail "config/macro.tcl: form '$form' is none of [join [dict keys $forms] {, }]"
    }
    set gmin [util::real [dict get $mcfg gmin] "config/macro.tcl: gmin"]
    if {!($gmin > 0.0)} {
        util::fail "config/macro.tcl: gmin $gmin is not above zero"
    }
    return [dict merge $ctx [dict create form $form gmin $gmin gmin_run [dict get $mcfg gmin_run]]]
}

# The bias point of a run: its own where given, else the corner's.
proc macro::run_vdd {ctx run} {
    return [expr {[dict exists $run vdd_v] ? [dict get $run vdd_v] : [dict get $ctx vdd_v]}]
}

proc macro::run_temp {ctx run} {
    return [expr {[dict exists $run temp_c] ? [dict get $run temp_c] : [dict get $ctx temp_c]}]
}

# THE RESULT

# The read-back of a run: every check {name want what} against its rail
# (want 1: VDD, 0: ground) within rail_frac of VDD; the first miss fails
# the run. Returns the number of nodes checked.
proc macro::readback {checks vals vdd where} {
    variable rail_frac
    foreach c $checks {
        lassign $c nm want what
        set v [dict get $vals $nm]
        if {abs($v - $want * $vdd) > $rail_frac * $vdd} {
            util::fail "$where: read-back: $what is at [format %.4g $v] V, the mode wants [expr {$want ? $vdd : 0}] V"
        }
    }
    return [llength $checks]
}

# The settle check: a current read at two times must agree within rel of
# the later one. Returns the ratio |late - early| / |late|.
proc macro::settled {early late rel what} {
    if {$late == 0.0} {
        util::fail "$what: the current is 0 A at the later time; no settle ratio"
    }
    set ratio [expr {abs($late - $early) / abs($late)}]
    if {$ratio > $rel} {
        util::fail "$what: [format %.6g $early] A and [format %.6g $late] A differ by [format %.3g $ratio] of the later, over the limit [format %g $rel]"
    }
    return $ratio
}

# Leakage of a run from its currents at each time, summed per source role.
# The supply current is taken by KCL, as the current ground returns less
# what the pins and hold rails deliver, and the vdd source's own reading is
# kept beside it (vdd_read) with the KCL residual (every source's current
# summed). At cold points the vdd reading moves with the largest step and
# the ground current does not (run macro-form-20261224T034926Z-vm, step
# scan of standby at -40 C: 2.22 to 2.56 nA against 2.5005 to 2.5009 nA).
# The supply current must settle between the first and the last time
# (settle_rel, or rel when given; rel none reports the change and judges
# nothing, for a drift run).
proc macro::leakage {ctx deck vals {rel ""}} {
    variable settle_rel
    if {$rel eq ""} { set rel $settle_rel }
    set vdd [dict get [expr {[dict exists $deck vdd_v] ? $deck : $ctx}] vdd_v]
    set out [dict create]
    foreach tag [dict get $deck tags] {
        set sum [dict create supply 0.0 ground 0.0 pin 0.0 hold 0.0]
        set roles {}
        foreach {name role} [dict get $deck currents $tag] {
            dict set sum $role [expr {[dict get $sum $role] + [dict get $vals $name]}]
            lappend roles $role
        }
        foreach role {supply ground} {
            if {$role ni $roles} {
                util::fail "leakage: no $role current is read at $tag"
            }
        }
        set read [dict get $sum supply]
        set others [expr {[dict get $sum ground] + [dict get $sum pin] + [dict get $sum hold]}]
        dict set sum vdd_read $read
        dict set sum supply [expr {-$others}]
        dict set sum kcl [expr {$read + $others}]
        dict set out $tag $sum
    }

    # settle and sign of the supply
    set first [lindex [dict get $deck tags] 0]
    set last [lindex [dict get $deck tags] end]
    set late [dict get $out $last]
    set i_out [dict get $late supply]
    if {!($i_out > 0.0)} {
        util::fail "leakage: the supply gives [format %.4g $i_out] A, not above zero"
    }
    set early [dict get $out $first supply]
    if {$rel eq "none"} {
        set ratio [expr {abs($i_out - $early) / $i_out}]
    } else {
        set ratio [macro::settled $early $i_out $rel "supply current at $first and $last"]
    }
    return [dict create at $out i_supply_a $i_out p_w [expr {$vdd * $i_out}] settle $ratio \
        i_vdd_read_a [dict get $late vdd_read] i_ground_a [expr {-[dict get $late ground]}] \
        i_pins_a [dict get $late pin] i_holds_a [dict get $late hold] kcl_a [dict get $late kcl] \
        ground_rel [expr {abs(-[dict get $late ground] - $i_out) / $i_out}] \
        read_rel [expr {abs([dict get $late vdd_read] - $i_out) / $i_out}]]
}

# ngspice's own figures from its output (rusage): the netlist's load,
# expansion and parse (parse_s), the analysis (analysis_s) and its
# transient part (transient_s), in CPU seconds; the time after the
# analysis (after_s: raw file and readings) and the whole run (elapsed_s),
# as ngspice's elapsed times; the largest program size (MB), iterations
# and time points.
proc macro::usage {output} {
    set out [dict create parse_s "" analysis_s "" transient_s "" after_s "" elapsed_s "" max_mb "" iterations "" timepoints "" stepping {}]
    set parse {}
    foreach line [split $output \n] {
        if {[regexp -nocase {Note: Starting (.*stepping)} $line -> what]} { dict lappend out stepping [string trim $what] }
        if {[regexp {^Netlist (loading|parsing) time = (\S+)} $line -> what t]} { lappend parse $t }
        if {[regexp {^Subckt and Param expansion time = (\S+)} $line -> t]} { lappend parse $t }
        if {[regexp {Total analysis time \(seconds\) = (\S+)} $line -> t]} { dict set out analysis_s $t }
        if {[regexp {^Transient analysis time = (\S+)} $line -> t]} { dict set out transient_s $t }
        if {[regexp {^Transient timepoints = (\d+)} $line -> n]} { dict set out timepoints $n }
        if {[regexp {^elapsed time since last call \(seconds\) = (\S+)} $line -> t]} { dict set out after_s $t }
        if {[regexp {^Total elapsed time \(seconds\) = (\S+)} $line -> t]} { dict set out elapsed_s $t }
        if {[regexp {Maximum ngspice program size =\s*(\S+) MB} $line -> m]} { dict set out max_mb $m }
        if {[regexp {Total iterations = (\d+)} $line -> n]} { dict set out iterations $n }
    }
    if {[llength $parse] == 3} {
        dict set out parse_s [tcl::mathop::+ {*}$parse]
    }
    return $out
}

# RUNS

# The runs of a list of modes at one setting, through the deck runner: a
# run made before with the same deck and netlist (a mode repeated across
# studies, a fault build that leaves both as they are) comes from the run
# cache. runs: list of dicts with id, mode and the deck's run settings
# (gmin stop_s times_s float_level label, wrong). Each result: the run's
# dict with mode, plan summary, leakage, checked, usage, wall_s, cached,
# made_by (the run id that made it), deck (path), raw (the kept in-situ
# levels) and, for a run that fails, error instead of the figures.
proc macro::direct {ctx runs label} {
    variable run_mb
    set netlist [dict get $ctx netlist]
    set decks {}
    set info [dict create]
    set plans [dict create]
    foreach r $runs {
        set key [list [dict get $r mode]]
        if {![dict exists $plans $key]} {
            dict set plans $key [macro::plan $ctx [dict get $r mode]]
        }
        set plan [dict get $plans $key]
        set d [macro::deck $ctx $plan $r]
        lappend decks [dict create id [dict get $r id] text [dict get $d text] names [dict get $d names] \
            files [dict create [file tail $netlist] [list copy $netlist]] \
            keep [expr {[dict get $d insitu] ? {insitu.raw} : {}}]]
        dict set info [dict get $r id] [dict create plan $plan deck $d]
    }
    set settings [dict create label $label rundir [file join [file dirname $netlist] runs] \
        spinit "set ngbehavior=hsa\nset ng_nomodcheck\n" mb $run_mb]
    if {[dict exists $ctx run]} {
        dict set settings run [dict get $ctx run]
    }
    set res [ngspice::run $decks $settings]
    set out {}
    foreach r $runs {
        set id [dict get $r id]
        set d [dict get $info $id deck]
        set plan [dict get $info $id plan]
        set x [dict get $res $id]
        set where [dict get $x deck]
        set one [dict merge $r [dict create plan $plan held [dict get $plan held] floating [llength [dict get $plan floating]] \
            switches [dict get $d switches] deck $where wall_s [dict get $x wall_s] cached [dict get $x cached] made_by [dict get $x run] \
            usage [macro::usage [dict get $x output]]]]
        if {[dict exists $x error]} {
            dict set one error [dict get $x error]
            lappend out $one
            continue
        }
        if {[catch {
            set vals [dict get $x vals]
            if {[dict get $d insitu]} {
                set raw [dict get $x kept insitu.raw]
                dict set one raw $raw
                set vals [dict merge $vals [macro::raw_readings $raw [dict get $d raw]]]
            }
            set rel [expr {[dict exists $r settle_rel] ? [dict get $r settle_rel] : ""}]
            dict set one leakage [macro::leakage $ctx $d $vals $rel]
            dict set one checked [macro::readback [dict get $d checks] $vals [dict get $d vdd_v] $where]
            dict set one form [dict get $d form]
            dict set one values $vals
        } msg opts]} {
            if {[dict get $opts -errorcode] ne "SKLEAKMAP"} {
                return -options $opts $msg
            }
            dict set one error $msg
        }
        lappend out $one
    }
    return $out
}

# Readings taken from a run's raw file: reads is deck::macro's raw list
# ({reading vector point time scale}). A point stored at another time than
# the reading's fails. Returns reading -> value.
proc macro::raw_readings {path reads} {
    if {![llength $reads]} {
        return {}
    }
    set points [lsort -unique -integer [lmap read $reads {lindex $read 2}]]
    set table [insitu::raw_values $path $points]
    set out [dict create]
    foreach read $reads {
        lassign $read reading vector point time scale
        set values [dict get $table $point]
        set at [dict get $values time]
        if {abs($at - $time) > 1e-6 * $time} {
            util::fail "$path: point $point is stored at $at s, not at the read time $time s"
        }
        if {![dict exists $values $vector]} {
            util::fail "$path: no vector $vector for $reading"
        }
        dict set out $reading [expr {$scale * [dict get $values $vector]}]
    }
    return $out
}

# A quasi-static run that writes every node's level. Its deck does not
# depend on its id, so a gmin run and the set's run of the same mode and
# gmin are one deck.
proc macro::insitu_run {id mode gmin} {
    return [dict merge [macro::quasi_static $id $mode $gmin] {insitu 1}]
}

# The settings of a quasi-static run at a gmin.
proc macro::quasi_static {id mode gmin} {
    variable stop_s
    variable settle_s
    return [dict create id $id mode $mode gmin $gmin stop_s $stop_s times_s $settle_s float_level 1 \
        label "[macro::mode_text $mode], gmin [format %g $gmin]"]
}

# STUDIES

# The gmins a study runs in standby: with full every step of the study,
# else the context's configured gmin and the next tenfold step.
proc macro::study_gmins {ctx full} {
    variable gmin_steps
    if {$full} {
        return $gmin_steps
    }
    if {![dict exists $ctx gmin]} {
        util::fail "[dict get $ctx name]: no configured gmin for the CI gmin check"
    }
    set at [lsearch -exact -real $gmin_steps [dict get $ctx gmin]]
    if {$at < 0} {
        util::fail "[dict get $ctx name]: the configured gmin [dict get $ctx gmin] is no step of the gmin study ([join $gmin_steps {, }])"
    }
    return [util::fixed_sample [lrange $gmin_steps $at end] 2 "macro gmin check at [dict get $ctx gmin]"]
}

# The gmin choice: the largest gmin whose tenfold decrease moves the total
# by under limit_pct. totals: gmin -> supply current, for tenfold steps.
# Returns {gmin shift_pct} or fails when no step settles.
proc macro::gmin_choice {totals limit_pct} {
    set gmins [lsort -real -decreasing [dict keys $totals]]
    for {set i 0} {$i < [llength $gmins] - 1} {incr i} {
        set g [lindex $gmins $i]
        set next [lindex $gmins $i+1]
        if {abs($next * 10.0 - $g) > 1e-6 * $g} {
            util::fail "gmin study: $g and $next are no tenfold step"
        }
        set a [dict get $totals $g]
        set b [dict get $totals $next]
        set shift [expr {100.0 * abs($a - $b) / abs($b)}]
        if {$shift < $limit_pct} {
            return [list $g $shift]
        }
    }
    util::fail "gmin study: no tenfold step of [join $gmins {, }] moves the total by under $limit_pct%"
}

# Per combination of mode pins, over its clocks and patterns: the mean,
# the least and the greatest, with the run that gave each. results: runs
# with leakage. Returns a list of dicts: pins runs mean least greatest
# (each {value clocks pattern}).
proc macro::by_mode_pins {results} {
    set groups [dict create]
    foreach r $results {
        if {[dict exists $r error]} continue
        dict lappend groups [dict get $r mode pins] $r
    }
    set out {}
    dict for {pins runs} $groups {
        set values [lmap r $runs {dict get $r leakage p_w}]
        set least [lindex $runs 0]
        set greatest [lindex $runs 0]
        foreach r [lrange $runs 1 end] {
            if {[dict get $r leakage p_w] < [dict get $least leakage p_w]} { set least $r }
            if {[dict get $r leakage p_w] > [dict get $greatest leakage p_w]} { set greatest $r }
        }
        set pick {r {list [dict get $r leakage p_w] [dict get $r mode clocks] [dict get $r mode pattern]}}
        lappend out [dict create pins $pins runs [llength $runs] mean [util::mean $values] \
            least [apply $pick $least] greatest [apply $pick $greatest]]
    }
    return $out
}

# The direct runs of a macro at a corner, in its context's form. The gmin
# runs in standby: with full the whole study and its choice, else the
# context's configured gmin and the next tenfold step, which must move the
# standby total by under gmin_settle_pct. At that gmin the runs of the CI
# sample (macro::ci_modes) or with full of every mode, and with full the
# drift of standby to drift_stop_s and its long-time level from two starts
# of the floating nets (VDD and ground). The gmin runs and the set write
# every node's level (insitu), so the set's standby run is the chosen gmin
# run's deck. extra: a command prefix that, given the chosen gmin, returns
# more runs to make beside the set (the held-out points of A1); long 0
# leaves out the drift and long-time runs. Returns a dict: gmin_runs
# choice gmin configured runs by_pins drift long full extra.
proc macro::study {ctx full {extra {}} {long 1}} {
    variable gmin_settle_pct
    variable drift_stop_s
    variable long_stop_s
    variable long_times_s
    variable long_settle_rel
    set standby [macro::standby $ctx alternating 0]

    # gmin study
    set runs [lmap g [macro::study_gmins $ctx $full] {macro::insitu_run gmin[format %g $g] $standby $g}]
    set gruns [macro::direct $ctx $runs "macro gmin study"]
    set totals [dict create]
    foreach r $gruns {
        if {[dict exists $r error]} {
            util::fail "[dict get $ctx name]: gmin study run at gmin [dict get $r gmin] failed: [dict get $r error]"
        }
        dict set totals [dict get $r gmin] [dict get $r leakage i_supply_a]
    }
    lassign [macro::gmin_choice $totals $gmin_settle_pct] gmin shift

    # the set at the chosen gmin
    set modes [expr {$full ? [macro::mode_order $ctx] : [macro::ci_modes $ctx]}]
    set k 0
    set runs [lmap m $modes {macro::insitu_run mode[incr k] $m $gmin}]
    set more {}
    set extra_info {}
    if {[llength $extra]} {
        set standby_run [lindex $gruns [lsearch -exact -real [lmap r $gruns {dict get $r gmin}] $gmin]]
        set got [{*}$extra $gmin $standby_run]
        set more [dict get $got runs]
        set extra_info [dict get $got info]
    }
    set all [macro::direct $ctx [concat $runs $more] "macro direct runs"]
    set results [lrange $all 0 [llength $runs]-1]
    set extra_results [lrange $all [llength $runs] end]

    set drift {}
    set long_runs {}
    if {$full && $long} {
        set d [macro::quasi_static drift $standby $gmin]
        dict set d stop_s $drift_stop_s
        dict set d step_s [expr {$drift_stop_s / 1000.0}]
        dict set d times_s [list [expr {$drift_stop_s / 100.0}] $drift_stop_s]
        dict set d settle_rel none
        dict set d label "[dict get $d label], to [format %g $drift_stop_s] s"
        set l1 [dict merge [macro::quasi_static long_vdd $standby $gmin] [dict create stop_s $long_stop_s \
            step_s [expr {$long_stop_s / 1000.0}] times_s $long_times_s settle_rel $long_settle_rel]]
        set l0 [dict merge $l1 [dict create id long_ground float_level 0]]
        dict set l1 label "[dict get $l1 label], floating nets from VDD, to [format %g $long_stop_s] s"
        dict set l0 label "[dict get $l0 label], floating nets from ground, to [format %g $long_stop_s] s"
        lassign [macro::direct $ctx [list $d $l1 $l0] "macro drift and long-time runs"] drift l1r l0r
        set long_runs [list $l1r $l0r]
    }
    return [dict create gmin_runs $gruns choice [list $gmin $shift] gmin $gmin configured [expr {$full ? "" : $gmin}] runs $results \
        by_pins [macro::by_mode_pins $results] drift $drift long $long_runs full $full extra $extra_results extra_info $extra_info]
}

# REPORT

# Every run of a study, in the order of the report.
proc macro::listed_runs {study} {
    set out [concat [dict get $study gmin_runs] [dict get $study runs]]
    if {[dict exists $study extra]} {
        lappend out {*}[dict get $study extra]
    }
    if {[llength [dict get $study long]]} {
        lappend out [dict get $study drift] {*}[dict get $study long]
    }
    return $out
}

proc macro::si {x unit} {
    return "[format %.4g $x] $unit"
}

# The report of a study (macro::study) in Markdown.
proc macro::report_md {ctx study} {
    variable gmin_settle_pct
    variable settle_rel
    variable settle_s
    variable release_s
    variable stop_s
    variable switch_model
    variable long_unique_pct
    set name [dict get $ctx name]
    set kinds [dict get $ctx kinds]
    set pins [dict get $ctx pins]
    set gmin [dict get $study gmin]
    set rel [util::relative_to_pdk [dict get $ctx spice]]
    set verb [expr {[dict exists $study verb] ? [dict get $study verb] : "macro direct"}]
    set out [list "<!-- Generated by bin/skleakmap $verb[expr {[dict get $study full] ? " --full" : ""}] (lib/skleakmap/macro/direct.tcl) in run [dict get $study run]. -->" \
        "# Direct runs of $name by hold and release" ""]
    lappend out "The macro is the kit's netlist ($rel), hierarchy unchanged, its device calls in the fast exact form ([dict get $ctx geometries] geometries) and its ground net [dict get $pins ground] renamed so that a source measures it. Each run is one transient deck at [dict get $ctx corner] ([format %g [dict get $ctx vdd_v]] V, [format %g [dict get $ctx temp_c]] C). Every storage node of the bitcells and flops is tied by a switch ($switch_model) to a hold source at its intended level, and every net that no device drives in the mode and that gates a device or is a bitline is tied to VDD (a net that only gates devices, with no channel of its own, to ground). The switches open at [format %g $release_s] s and the run goes on to [format %g $stop_s] s in the [dict get $ctx form] form, its internal step at most [format %g [dict get $macro::forms [dict get $ctx form] step_s]] s (reports/macro_form_[dict get $ctx corner].md). The supply current is read at [join [lmap t $settle_s {format %g $t}] { and }] s and must agree within [format %g $settle_rel]; every flop, the control nets [join $macro::control_nets {, }] and a sample of bitcells are read back at the end. The leakage so defined is quasi-static standby after a precharge." ""
    set makers [dict create]
    foreach r [macro::listed_runs $study] {
        dict incr makers [dict get $r made_by]
    }
    lappend out "Its runs were made by [join [lmap {m n} $makers {string cat "run " $m " ($n)"}] {, }]; a run made before this one was read from its kept folder." ""
    lappend out {*}[macro::names_md $ctx]
    lappend out ""
    lappend out "Modes: every combination of the mode pins, each clock static at 0 and at 1, data patterns zero and alternating (data bit b stores b mod 2 in every word). Address pins are at 0 (word 0), din carries the pattern's word, every wmask bit is 1, so a write in the mode writes the word it already holds." ""

    # gmin study
    lappend out "## gmin study" "" "Standby ([macro::mode_text [dict get [lindex [dict get $study gmin_runs] 0] mode]]), tenfold steps; the chosen gmin is the largest whose tenfold decrease moves the supply current by under $gmin_settle_pct%." ""
    lappend out "| gmin | supply current | change to the next step |" "|---:|---:|---:|"
    set grs [dict get $study gmin_runs]
    for {set i 0} {$i < [llength $grs]} {incr i} {
        set r [lindex $grs $i]
        set a [dict get $r leakage i_supply_a]
        set next [expr {$i + 1 < [llength $grs] ? [dict get [lindex $grs $i+1] leakage i_supply_a] : ""}]
        set change [expr {$next eq "" ? "" : [format %.3f%% [expr {100.0 * abs($a - $next) / abs($next)}]]}]
        lappend out "| [format %g [dict get $r gmin]] | [macro::si $a A] | $change |"
    }
    if {[dict exists $study configured] && [dict get $study configured] ne ""} {
        lappend out "" "Configured: gmin [format %g $gmin], the choice of the whole study in run [dict get $ctx gmin_run] (config/macro.tcl). It moves the standby total by [format %.3f [lindex [dict get $study choice] 1]]% for a tenfold smaller gmin, under the $gmin_settle_pct% limit." ""
    } else {
        lappend out "" "Chosen: gmin [format %g $gmin] ([format %.3f [lindex [dict get $study choice] 1]]% to the next step)." ""
    }

    # held set
    set first [lindex [dict get $study gmin_runs] 0]
    lappend out "## Held set" "" "In standby ([macro::mode_text [dict get $first mode]]), by role and the subckt that owns the net; every run's count of floating nets held is in the table of runs. A latch that a mode closes (an enabled sense amplifier) is held as storage at the level it sensed." ""
    lappend out "| role | kind | held at | nets |" "|---|---|---|---:|"
    foreach row [dict get $first held] {
        lassign $row role kind level n
        lappend out "| $role | $kind | $level | $n |"
    }
    lappend out ""

    # per mode pins
    lappend out "## Per combination of mode pins" "" "Mean over the runs of each combination (clocks and patterns), with the least and the greatest and the run that gave each." ""
    lappend out "| [join [dict get $pins mode_pins] { | }] | runs | mean | least | greatest |" "|[string repeat ---| [llength [dict get $pins mode_pins]]]---:|---:|---|---|"
    foreach g [dict get $study by_pins] {
        set cells [lmap p [dict get $pins mode_pins] {dict get $g pins $p}]
        set show {x {
            lassign $x v clocks pattern
            return "[macro::si $v W] ([join [lmap {k c} $clocks {string cat $k = $c}] { }], $pattern)"
        }}
        lappend out "| [join $cells { | }] | [dict get $g runs] | [macro::si [dict get $g mean] W] | [apply $show [dict get $g least]] | [apply $show [dict get $g greatest]] |"
    }
    lappend out ""

    # every run
    lappend out "## Runs" "" "Currents out of each source at the last reading, with pins and holds summed. The supply current is taken by KCL, as the current returned by ground less what the pins and holds deliver, and the power and settle check use it. The vdd source's own reading is given beside it, because at cold points it moves with the largest step while the ground current does not (reports/macro_form_[dict get $ctx corner].md). KCL is the sum of every source's current, the vdd reading less the supply current." ""
    lappend out "| mode | supply (A) | ground (A) | vdd reading (A) | pins (A) | holds (A) | KCL (A) | power (W) | floating held | settle | read back | wall (s) | peak (MB) |" \
        "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|"
    foreach r [macro::listed_runs $study] {
        set wall [dict get $r wall_s][expr {[dict get $r cached] ? " (earlier)" : ""}]
        if {[dict exists $r error]} {
            lappend out "| [dict get $r label] | failed: [dict get $r error] ||||||||||| $wall | [dict get $r usage max_mb] |"
            continue
        }
        set l [dict get $r leakage]
        lappend out "| [dict get $r label] | [format %.6g [dict get $l i_supply_a]] | [format %.6g [dict get $l i_ground_a]] | [format %.6g [dict get $l i_vdd_read_a]] | [format %.3g [dict get $l i_pins_a]] | [format %.3g [dict get $l i_holds_a]] | [format %.3g [dict get $l kcl_a]] | [format %.5g [dict get $l p_w]] | [dict get $r floating] | [format %.2g [dict get $l settle]] | [dict get $r checked] | $wall | [dict get $r usage max_mb] |"
    }
    lappend out ""

    if {[llength [dict get $study long]]} {
        set quasi [lindex [dict get $study gmin_runs] [lsearch -real [lmap r [dict get $study gmin_runs] {dict get $r gmin}] $gmin]]
        set q_a [dict get $quasi leakage i_supply_a]
        set d [dict get $study drift]
        lappend out "## Two definitions of standby" ""
        if {[dict exists $d error]} {
            lappend out "The drift run failed: [dict get $d error]" ""
        } else {
            set late [dict get $d leakage i_supply_a]
            lappend out "Drift: standby at gmin [format %g $gmin] run on to [format %g [dict get $d stop_s]] s draws [macro::si $late A], [format %+.3f [expr {100.0 * ($late - $q_a) / $q_a}]]% from the quasi-static [macro::si $q_a A] at [format %g [lindex $settle_s end]] s." ""
        }
        lappend out "| definition | floating nets start at | supply current | against quasi-static | settle |" "|---|---|---:|---:|---:|"
        lappend out "| quasi-static after a precharge | VDD, held to [format %g $release_s] s | [macro::si $q_a A] | | [format %.2g [dict get $quasi leakage settle]] |"
        set longs {}
        foreach r [dict get $study long] {
            set from [expr {[dict get $r float_level] ? "VDD" : "ground"}]
            if {[dict exists $r error]} {
                lappend out "| long-time level, to [format %g [dict get $r stop_s]] s | $from | failed: [dict get $r error] | | |"
            } else {
                set a [dict get $r leakage i_supply_a]
                lappend longs $a
                lappend out "| long-time level, to [format %g [dict get $r stop_s]] s | $from | [macro::si $a A] | [format %.3g [expr {$a / $q_a}]] times | [format %.2g [dict get $r leakage settle]] |"
            }
        }
        lappend out ""
        if {[llength $longs] == 2} {
            lassign $longs a b
            set spread [expr {100.0 * abs($a - $b) / abs($b)}]
            if {$spread < $long_unique_pct} {
                lappend out "The two starts reach the same long-time level within [format %.3f $spread]% (limit $long_unique_pct%): its solution is unique here."
            } else {
                lappend out "The two starts end [format %.3f $spread]% apart (limit $long_unique_pct%): the long-time level is not unique, and it is reported, not used."
            }
        } else {
            lappend out "The long-time level was not measured from both starts, so its uniqueness is not decided."
        }
        lappend out "" "The macro Liberty carries the quasi-static level, which a deselected macro leaves within milliseconds: a deselected port's precharge does not run, so its replica bit line floats and settles by leakage, and the drift run above ends before it moves. The long-time runs take the gmin of the quasi-static study, which no gmin study chose for them, so their level is not known to be settled in gmin; they are reported, not used." ""
    }
    return "[join $out \n]\n"
}

# The direct stage: the study (macro::study) of the macro name in its
# configured form, its report (macro_direct.md in out). Returns 1 when a
# run of the set failed.
proc macro::direct_stage {run_id kit corner name full mcfg out} {
    set ctx [macro::context $kit $corner $name [file join $out netlist]]
    dict set ctx run $run_id
    set ctx [macro::configured $ctx $mcfg]
    set study [macro::study $ctx $full]
    dict set study run $run_id
    set md [macro::report_md $ctx $study]
    util::write_file [file join $out macro_direct.md] $md
    puts $md
    set failed [lmap r [dict get $study runs] {expr {[dict exists $r error] ? $r : [continue]}}]
    foreach r $failed {
        puts stderr "skleakmap: macro direct: [dict get $r label]: [dict get $r error]"
    }
    return [expr {[llength $failed] ? 1 : 0}]
}
