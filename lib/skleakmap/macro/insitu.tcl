namespace eval insitu {
    # In-situ levels are grouped to this share of VDD.
    variable level_step 1e-3
    # A leaf's internal net within rail_share of VDD of a rail in its run
    # is read back in its held deck; readback_share of VDD, summed over a
    # state's such nets, is the most they may move. A latch that settles
    # in its other state moves two of them by nearly VDD, while the
    # floating nets of a dummy cell rise by tens of mV when hot, as their
    # leakage balances.
    variable rail_share 0.02
    variable readback_share 0.5
    # the leaf decks' cost, one row a call
    variable spent {}
}

# THE RAW FILE

# Node levels at the last stored point of an ngspice ASCII raw file: name
# (lower case, v() dropped) -> volts.
proc insitu::read_raw {path} {
    set out [dict create]
    dict for {name value} [dict get [insitu::raw_values $path end] end] {
        if {$name ne "time" && ![string match i(*) $name]} {
            dict set out $name $value
        }
    }
    return $out
}

# The values of an ngspice ASCII raw file at some of its stored points.
# points: indices, end for the last. Returns point -> name -> value, where
# a voltage is named by its node (lower case, v() dropped), a branch
# current as i(source) and the time as time. A file without its header
# lines, with fewer values than it declares, with a point it does not hold
# or with a value that is no number fails.
proc insitu::raw_values {path points} {
    if {![file exists $path]} {
        util::fail "in-situ levels: $path not found"
    }
    set lines [split [util::read_file $path] \n]
    set count ""
    set stored ""
    set at ""
    set i 0
    foreach line $lines {
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> n]} { set count $n }
        if {[regexp {^No\. Points:\s*(\d+)} $line -> n]} { set stored $n }
        if {$line eq "Variables:"} { set at [expr {$i + 1}] }
        if {$line eq "Values:"} { set values_at [expr {$i + 1}]; break }
        incr i
    }
    if {$count eq "" || $stored eq "" || $at eq "" || ![info exists values_at]} {
        util::fail "in-situ levels: $path is no ASCII raw file (no variable count, point count, Variables: or Values: line)"
    }
    if {$stored < 1} {
        util::fail "in-situ levels: $path holds no point"
    }

    # variable names
    set names {}
    for {set k 0} {$k < $count} {incr k} {
        set fields [split [string trim [lindex $lines [expr {$at + $k}]]] \t]
        if {[llength $fields] != 3 || [lindex $fields 0] != $k} {
            util::fail "in-situ levels: $path: variable line [expr {$at + $k + 1}] does not parse"
        }
        lassign $fields index name type
        set name [string tolower $name]
        switch -- $type {
            voltage { regexp {^v\((.*)\)$} $name -> name }
            current {
                if {![regexp {^i\((.*)\)$} $name -> source] && ![regexp {^(.*)#branch$} $name -> source]} {
                    util::fail "in-situ levels: $path: current $name names no source"
                }
                set name i($source)
            }
            time { set name time }
        }
        lappend names $name
    }

    # values of the points asked for
    set values {}
    foreach line [lrange $lines $values_at end] {
        if {[string trim $line] ne ""} {
            lappend values $line
        }
    }
    if {[llength $values] != $stored * $count} {
        util::fail "in-situ levels: $path holds [llength $values] values, not $stored points of $count"
    }
    set out [dict create]
    foreach point $points {
        set p [expr {$point eq "end" ? $stored - 1 : $point}]
        if {![string is integer -strict $p] || $p < 0 || $p >= $stored} {
            util::fail "in-situ levels: $path holds no point $point ($stored stored)"
        }
        set first [expr {$p * $count}]
        set level [dict create]
        for {set k 0} {$k < $count} {incr k} {
            set fields [string trim [lindex $values [expr {$first + $k}]]]
            set value [lindex $fields end]
            if {$k == 0 && ([llength $fields] != 2 || [lindex $fields 0] != $p) || $k > 0 && [llength $fields] != 1 || ![string is double -strict $value]} {
                util::fail "in-situ levels: $path: value [expr {$k + 1}] of [expr {$point eq "end" ? "the last point" : "point $p"}] does not parse"
            }
            dict set level [lindex $names $k] $value
        }
        dict set out $point $level
    }
    return $out
}

# THE STATES OF THE LEAF INSTANCES

# The block of a leaf instance: by its kind's role (bitcell, variant, flop)
# or by the first rule whose pattern matches a subckt of its hierarchy,
# innermost first. rules: list of {block role_or_patterns}; chain: the
# subckts from the macro down to the instance's kind.
proc insitu::block {kinds kind chain rules} {
    foreach rule $rules {
        lassign $rule block match
        switch -- $match {
            bitcell { if {$kind eq [dict get $kinds bitcell]} { return $block } }
            variant { if {[dict exists $kinds variants $kind]} { return $block } }
            flop { if {$kind in [dict get $kinds flop]} { return $block } }
            default {
                foreach subckt [lreverse $chain] {
                    foreach pattern $match {
                        if {[string match $pattern $subckt]} { return $block }
                    }
                }
            }
        }
    }
    util::fail "leaf $kind under [join $chain { > }] matches no block rule"
}

# The subckts from top down an instance path.
proc insitu::chain {nl top path} {
    set sub [string tolower $top]
    set out {}
    foreach name $path {
        set found ""
        foreach inst [dict get [netlist::subckt $nl $sub] instances] {
            if {[string tolower [dict get $inst name]] eq $name} {
                set found [string tolower [dict get $inst model]]
                break
            }
        }
        if {$found eq ""} {
            util::fail "no instance $name in $sub"
        }
        lappend out $found
        set sub $found
    }
    return $out
}

# A level as its share of VDD, rounded to level_step.
proc insitu::share {volts vdd} {
    variable level_step
    return [format %.3f [expr {round($volts / $vdd / $level_step) * $level_step}]]
}

# Every leaf instance of a mode in its in-situ state. plan: macro::plan's
# for the mode; volts: node levels of its nominal run (insitu::read_raw).
# Each port is one of
#   supply    the power rail: a source, counted
#   ground    the ground rail: node 0
#   pin       a net the macro's own pins drive: a source, not counted,
#             because the macro's leakage is its supply's alone
#   floating  a net held floating at the release: a source, not counted,
#             because its charge and not the supply feeds it
#   counted   any other net: a source, counted (the V x I of every leaf
#             on a net sums to zero there by KCL)
# Returns a list of dicts: kind path block ports ({port role share}) and
# internal ({net share volts}).
proc insitu::instances {ctx plan volts rules} {
    set flat [dict get $ctx flat]
    set names [dict get $flat names]
    set nl [dict get $ctx nl]
    set vdd [dict get $ctx vdd_v]
    set power [macro::net $ctx [dict get $ctx pins power]]
    set grounds [list [macro::net $ctx $macro::ground_net] [macro::net $ctx 0]]
    set pins [dict create]
    dict for {pin level} [dict get $plan sources] {
        dict set pins [macro::net $ctx $pin] 1
    }
    set chains [dict create]
    set out {}
    dict for {kind insts} [dict get $flat leaves] {
        set ports [lmap p [dict get [netlist::subckt $nl $kind] ports] {string tolower $p}]
        foreach inst $insts {
            lassign $inst path nets
            set parent [lrange $path 0 end-1]
            if {![dict exists $chains $parent]} {
                dict set chains $parent [insitu::chain $nl [dict get $ctx top] $parent]
            }
            set block [insitu::block [dict get $ctx kinds] $kind [concat [dict get $chains $parent] [list $kind]] $rules]
            set port_levels {}
            foreach port $ports {
                set id [dict get $nets $port]
                if {$id == $power} {
                    set role supply
                    set v $vdd
                } elseif {$id in $grounds} {
                    set role ground
                    set v 0.0
                } else {
                    set v [insitu::level $volts [lindex $names $id] $path]
                    if {[dict exists $pins $id]} {
                        set role pin
                    } elseif {[dict exists $plan roles $id] && [lindex [dict get $plan roles $id] 0] eq "floating"} {
                        set role floating
                    } else {
                        set role counted
                    }
                }
                lappend port_levels [list $port $role [insitu::share $v $vdd]]
            }
            set internal {}
            foreach net [lsort [dict keys $nets]] {
                if {$net in $ports} continue
                set v [insitu::level $volts [lindex $names [dict get $nets $net]] $path]
                lappend internal [list $net [insitu::share $v $vdd] $v]
            }
            lappend out [dict create kind $kind path $path block $block ports $port_levels internal $internal]
        }
    }
    return $out
}

proc insitu::level {volts name path} {
    if {![dict exists $volts $name]} {
        util::fail "in-situ levels: the run wrote no level of $name (leaf [join $path .])"
    }
    return [dict get $volts $name]
}

# Instances with the same kind, port roles and levels and internal levels
# are one state. Returns a dict: {kind key} -> dict of count, blocks
# (block -> count), ports, internal (the first instance's levels).
proc insitu::group {instances} {
    set out [dict create]
    foreach inst $instances {
        set key [list [dict get $inst ports] [lmap n [dict get $inst internal] {lrange $n 0 1}]]
        set id [list [dict get $inst kind] $key]
        if {![dict exists $out $id]} {
            dict set out $id [dict create count 0 blocks [dict create] \
                ports [dict get $inst ports] internal [dict get $inst internal]]
        }
        dict with out $id {
            incr count
            dict incr blocks [dict get $inst block]
        }
    }
    return $out
}

# The in-situ states of one direct run: insitu::group of its instances.
proc insitu::run_states {ctx run rules} {
    if {[dict exists $run error]} {
        util::fail "macro model: the run [dict get $run label] failed, so its in-situ states are not known: [dict get $run error]"
    }
    set volts [insitu::read_raw [dict get $run raw]]
    return [insitu::group [insitu::instances $ctx [dict get $run plan] $volts $rules]]
}

# THE LEAF DECKS

# The subckt text of one leaf kind as the fast netlist defines it: the
# bitcell and every other kind the characteriser emits into its decks.
proc insitu::kind_text {ctx kind} {
    set text [util::read_file [dict get $ctx netlist]]
    return [macro::block_text $text [dict get $ctx netlist] $kind]
}

# The held-port deck of one kind's states over the bias points. states:
# list of {id state} (state as insitu::group gives it). Returns {text
# names} with one power reading per state and point.
proc insitu::kind_deck {ctx kind states points gmin} {
    set sources {}
    set instances {}
    set nodesets [dict create]
    set rails [dict create]
    set groups {}
    foreach item $states {
        lassign $item id state
        set nodes {}
        set counted {}
        foreach port [dict get $state ports] {
            lassign $port name role share
            if {$role eq "ground"} {
                lappend nodes 0
                continue
            }
            set node "${id}_[deck::id $name]"
            lappend nodes $node
            lappend sources [list $node $share]
            if {$role in {supply counted}} {
                lappend counted $node
            }
        }
        lappend instances [list x$id $nodes $kind]
        set at_rails {}
        foreach net [dict get $state internal] {
            lassign $net name share volts
            dict set nodesets "x$id.$name" [expr {$volts / [dict get $ctx vdd_v]}]
            set rail [insitu::rail $share]
            if {$rail ne ""} {
                lappend at_rails [list "x$id.$name" $rail]
            }
        }
        if {[llength $at_rails]} {
            dict set rails $id $at_rails
        }
        lappend groups [list $id $counted]
    }
    set circuit [dict create title "[dict get $ctx name] leaf $kind, [llength $states] in-situ states" \
        scale [dict get $ctx scale] cards [dict get $ctx cards] subckts [insitu::kind_text $ctx $kind] \
        gmin $gmin sources $sources instances $instances nodesets $nodesets groups $groups rails $rails]
    return [deck::held $circuit $points]
}

# The rail an internal net sat at in its run (0 or 1, a share of VDD), or
# "" for a net between the rails, which is not read back.
proc insitu::rail {share} {
    variable rail_share
    if {$share <= $rail_share} {
        return 0
    }
    if {$share >= 1.0 - $rail_share} {
        return 1
    }
    return ""
}

# A held deck's op that leaves a net it started at a rail more than
# readback_share of VDD away (summed over the state's rail nets) has
# settled in another state than the run's, and fails.
proc insitu::check_rails {deck_id rails vdds} {
    variable readback_share
    dict for {key distance} $rails {
        lassign $key point id
        set limit [expr {$readback_share * [dict get $vdds $point]}]
        if {$distance > $limit} {
            util::fail "leaf deck $deck_id: state $id at $point left its in-situ state: its internal nets that sat at a rail are [format %.3g $distance] V from it in sum, over [format %.3g $limit] V ([format %g $readback_share] of VDD)"
        }
    }
}

# A bias point's id: v1p80_t25, v1p65_tn20; a point the grid rule made
# keeps its digits (v1p6333_tn26p67).
proc insitu::point_id {vdd temp} {
    set v [format %.2f $vdd]
    if {abs($v - $vdd) > 1e-9} {
        set v [string trimright [format %.6f $vdd] 0]
    }
    set t [string trimright [string trimright [format %.6f [expr {abs($temp)}]] 0] .]
    return "v[string map {. p} $v]_t[expr {$temp < 0 ? "n" : ""}][string map {. p} $t]"
}

proc insitu::points {vdds temps} {
    set out {}
    foreach v $vdds {
        foreach t $temps {
            lappend out [dict create id [insitu::point_id $v $t] vdd_v $v temp_c $t]
        }
    }
    return $out
}

# The leaf decks of every in-situ state over the grid, run through the
# pool. states: id -> state. Returns id -> point id -> W. Each call adds
# a row to spent: label decks points core_s (the decks' summed wall
# times, "" where the runner gives none).
proc insitu::leaf_leakage {ctx states points gmin dir {label "leaf decks"}} {
    variable spent
    set bykind [dict create]
    dict for {id state} $states {
        dict lappend bykind [dict get $state kind] [list $id $state]
    }
    set texts [dict create]
    set expect [dict create]
    dict for {kind items} $bykind {
        lassign [insitu::kind_deck $ctx $kind $items $points $gmin] text names
        set deck_id [deck::id $kind]
        dict set texts $deck_id $text
        dict set expect $deck_id $names
    }
    set spinit "set ngbehavior=hsa\nset ng_nomodcheck\n"
    set res [ngspice::run_decks $texts $expect $spinit $dir $label]
    set vdds [dict create]
    foreach point $points {
        dict set vdds [dict get $point id] [dict get $point vdd_v]
    }
    set out [dict create]
    set core_s 0.0
    dict for {deck_id r} $res {
        set rails [dict create]
        dict for {name value} [dict get $r vals] {
            if {[regexp {^(v[0-9p]+_tn?[0-9p]+)_rail_(s[0-9]+)_v$} $name -> point id]} {
                dict set rails [list $point $id] $value
                continue
            }
            if {![regexp {^(v[0-9p]+_tn?[0-9p]+)_power_(s[0-9]+)_w$} $name -> point id]} {
                util::fail "leaf deck $deck_id: reading $name is no state's power"
            }
            dict set out $id $point $value
        }
        insitu::check_rails $deck_id $rails $vdds
        if {$core_s ne "" && [dict exists $r wall_s]} {
            set core_s [expr {$core_s + [dict get $r wall_s]}]
        } else {
            set core_s ""
        }
    }
    lappend spent [dict create label $label decks [dict size $texts] points [llength $points] core_s $core_s]
    return $out
}

# One scan of the grid rule: every state at the points it lacks, in a
# folder of its own.
proc insitu::leaf_pass {ctx states gmin dir points} {
    variable spent
    set n [expr {[llength $spent] + 1}]
    return [insitu::leaf_leakage $ctx $states $points $gmin [file join $dir pass$n] "leaf decks of the grid rule, call $n"]
}

# THE LEAF GMIN

# Each mode's composed total at every grid point, from the leaf decks at
# one gmin. groups: mode -> {state id -> count}. Returns mode -> point -> W.
proc insitu::totals {groups leakage points} {
    set out [dict create]
    dict for {mode counts} $groups {
        foreach point $points {
            set sum 0.0
            dict for {id count} $counts {
                set sum [expr {$sum + $count * [dict get $leakage $id [dict get $point id]]}]
            }
            dict set out $mode [dict get $point id] $sum
        }
    }
    return $out
}

# The largest shift of any mode's total at any point between two gmins:
# {shift_pct mode point}.
proc insitu::worst_shift {totals next} {
    set worst {-1 {} {}}
    dict for {mode values} $totals {
        dict for {point w} $values {
            set shift [expr {100.0 * abs($w - [dict get $next $mode $point]) / abs([dict get $next $mode $point])}]
            if {$shift > [lindex $worst 0]} {
                set worst [list $shift $mode $point]
            }
        }
    }
    return $worst
}

# The leaf decks' gmin: with full the whole study, the largest step whose
# tenfold decrease moves the composed standby total by under
# gmin_settle_pct at every grid point; else the configured leaf_gmin and
# the next tenfold step, which must move it by under gmin_settle_pct. At
# -40 C the macro's own gmin at the corner adds tens of percent, because
# the leakage falls a hundredfold while gmin's current does not.
proc insitu::leaf_gmin {ctx mcfg standby corner_gmin dir {full 1}} {
    set states [dict create]
    set counts [dict create]
    set k 0
    dict for {key g} [insitu::run_states $ctx $standby [dict get $mcfg blocks]] {
        set id s[incr k]
        dict set states $id [dict create kind [lindex $key 0] ports [dict get $g ports] internal [dict get $g internal]]
        dict set counts $id [dict get $g count]
    }
    set points [insitu::points [dict get $mcfg grid_vdd_v] [dict get $mcfg grid_temp_c]]
    set steps [insitu::leaf_gmin_steps $mcfg $corner_gmin $full]
    set totals [dict create]
    foreach g $steps {
        set leakage [insitu::leaf_leakage $ctx $states $points $g [file join $dir leaf_gmin [format %g $g]]]
        dict set totals $g [insitu::totals [dict create standby $counts] $leakage $points]
    }
    set rows {}
    set chosen ""
    for {set i 0} {$i < [llength $steps] - 1} {incr i} {
        set g [lindex $steps $i]
        lassign [insitu::worst_shift [dict get $totals $g] [dict get $totals [lindex $steps $i+1]]] shift mode point
        lappend rows [list $g $shift $point]
        if {$chosen eq "" && $shift < [dict get $mcfg gmin_settle_pct]} {
            set chosen $g
        }
    }
    if {$chosen eq ""} {
        if {$full} {
            util::fail "macro model: no tenfold step of the leaf gmins [join $steps {, }] moves the standby total by under [dict get $mcfg gmin_settle_pct]% at every grid point"
        }
        lassign [lindex $rows 0] g shift point
        util::fail "macro model: the configured leaf gmin $g is not settled: a tenfold step moves the standby total by [format %.3f $shift]% at $point, over the [dict get $mcfg gmin_settle_pct]% limit; run bin/skleakmap macro model --full for the whole leaf gmin study"
    }
    return [dict create gmin $chosen rows $rows full $full]
}

# The steps of the leaf gmin study: with full every step of
# leaf_gmin_steps not above the corner's gmin, else the configured
# leaf_gmin and the next tenfold step.
proc insitu::leaf_gmin_steps {mcfg corner_gmin full} {
    set steps [lmap g [dict get $mcfg leaf_gmin_steps] {expr {$g <= $corner_gmin * (1 + 1e-9) ? $g : [continue]}}]
    if {$full} {
        return $steps
    }
    set at [lsearch -exact -real $steps [dict get $mcfg leaf_gmin]]
    if {$at < 0} {
        util::fail "config/macro.tcl: leaf_gmin [dict get $mcfg leaf_gmin] is no step of leaf_gmin_steps not above the corner's gmin ([join $steps {, }])"
    }
    return [util::fixed_sample [lrange $steps $at end] 2 "leaf gmin check at [dict get $mcfg leaf_gmin]"]
}
