namespace eval insitu {
    # In-situ levels are grouped to this share of VDD.
    variable level_step 1e-3
}

# THE RAW FILE

# Node levels at the last stored point of an ngspice ASCII raw file: name
# (lower case, v() dropped) -> volts. A file without its header lines, with
# fewer values than it declares or with a value that is no number fails.
proc insitu::read_raw {path} {
    if {![file exists $path]} {
        util::fail "in-situ levels: $path not found"
    }
    set lines [split [util::read_file $path] \n]
    set count ""
    set points ""
    set at ""
    set i 0
    foreach line $lines {
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> n]} { set count $n }
        if {[regexp {^No\. Points:\s*(\d+)} $line -> n]} { set points $n }
        if {$line eq "Variables:"} { set at [expr {$i + 1}] }
        if {$line eq "Values:"} { set values_at [expr {$i + 1}]; break }
        incr i
    }
    if {$count eq "" || $points eq "" || $at eq "" || ![info exists values_at]} {
        util::fail "in-situ levels: $path is no ASCII raw file (no variable count, point count, Variables: or Values: line)"
    }
    if {$points < 1} {
        util::fail "in-situ levels: $path holds no point"
    }
    set names {}
    for {set k 0} {$k < $count} {incr k} {
        set fields [split [string trim [lindex $lines [expr {$at + $k}]]] \t]
        if {[llength $fields] != 3 || [lindex $fields 0] != $k} {
            util::fail "in-situ levels: $path: variable line [expr {$at + $k + 1}] does not parse"
        }
        lappend names [list [lindex $fields 1] [lindex $fields 2]]
    }
    set values {}
    foreach line [lrange $lines $values_at end] {
        if {[string trim $line] ne ""} {
            lappend values $line
        }
    }
    if {[llength $values] != $points * $count} {
        util::fail "in-situ levels: $path holds [llength $values] values, not $points points of $count"
    }
    set first [expr {($points - 1) * $count}]
    set out [dict create]
    for {set k 0} {$k < $count} {incr k} {
        set fields [string trim [lindex $values [expr {$first + $k}]]]
        set value [lindex $fields end]
        if {$k == 0 && [llength $fields] != 2 || $k > 0 && [llength $fields] != 1 || ![string is double -strict $value]} {
            util::fail "in-situ levels: $path: value [expr {$k + 1}] of the last point does not parse"
        }
        lassign [lindex $names $k] name type
        if {$type ne "voltage"} continue
        regexp {^v\((.*)\)$} $name -> name
        dict set out [string tolower $name] $value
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
        foreach net [dict get $state internal] {
            lassign $net name share volts
            dict set nodesets "x$id.$name" $volts
        }
        lappend groups [list $id $counted]
    }
    set circuit [dict create title "[dict get $ctx name] leaf $kind, [llength $states] in-situ states" \
        scale [dict get $ctx scale] cards [dict get $ctx cards] subckts [insitu::kind_text $ctx $kind] \
        gmin $gmin sources $sources instances $instances nodesets $nodesets groups $groups]
    return [deck::held $circuit $points]
}

# A bias point's id: v1p80_t25, v1p65_tn20.
proc insitu::point_id {vdd temp} {
    set v [string map {. p} [format %.2f $vdd]]
    set t [expr {$temp < 0 ? "n[expr {-round($temp)}]" : round($temp)}]
    return "v${v}_t$t"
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

# THE MODEL OF A STUDY

# A mode of the study from a configured dict of mode pins, with the
# clocks low and the alternating pattern.
proc insitu::config_mode {ctx pins} {
    set mode_pins [dict get $ctx pins mode_pins]
    foreach p [dict keys $pins] {
        if {$p ni $mode_pins} {
            util::fail "macro model: the configured mode names $p, which is no mode pin of [dict get $ctx name] ([join $mode_pins {, }])"
        }
    }
    set mode [dict create pins [dict create] clocks [dict create] pattern alternating]
    foreach p $mode_pins {
        if {![dict exists $pins $p]} {
            util::fail "macro model: the configured mode [list $pins] gives no level for $p"
        }
        dict set mode pins $p [dict get $pins $p]
    }
    foreach p [dict get $ctx pins clocks] {
        dict set mode clocks $p 0
    }
    return $mode
}

# The in-situ states of one direct run: insitu::group of its instances.
proc insitu::run_states {ctx run rules} {
    if {[dict exists $run error]} {
        util::fail "macro model: the run [dict get $run label] failed, so its in-situ states are not known: [dict get $run error]"
    }
    set volts [insitu::read_raw [dict get $run raw]]
    return [insitu::group [insitu::instances $ctx [dict get $run plan] $volts $rules]]
}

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

# The leaf decks' gmin: the largest step whose tenfold decrease moves the
# composed standby total by under gmin_settle_pct at every grid point. At
# -40 C the macro's own gmin at the corner adds tens of percent, because
# the leakage falls a hundredfold while gmin's current does not.
proc insitu::leaf_gmin {ctx mcfg standby corner_gmin dir} {
    set states [dict create]
    set counts [dict create]
    set k 0
    dict for {key g} [insitu::run_states $ctx $standby [dict get $mcfg blocks]] {
        set id s[incr k]
        dict set states $id [dict create kind [lindex $key 0] ports [dict get $g ports] internal [dict get $g internal]]
        dict set counts $id [dict get $g count]
    }
    set points [insitu::points [dict get $mcfg grid_vdd_v] [dict get $mcfg grid_temp_c]]
    set steps [lmap g [dict get $mcfg leaf_gmin_steps] {expr {$g <= $corner_gmin * (1 + 1e-9) ? $g : [continue]}}]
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
        util::fail "macro model: no tenfold step of the leaf gmins [join $steps {, }] moves the standby total by under [dict get $mcfg gmin_settle_pct]% at every grid point"
    }
    return [dict create gmin $chosen rows $rows]
}

# The A1 runs at the held-out points, at the leaf decks' gmin: a command
# prefix for macro::study. modes: the modes checked.
proc insitu::a1_plan {ctx mcfg modes dir corner_gmin standby} {
    set leaf [insitu::leaf_gmin $ctx $mcfg $standby $corner_gmin $dir]
    set gmin [dict get $leaf gmin]
    set out {}
    set k 0
    foreach mode $modes {
        foreach point [dict get $mcfg held_out] {
            lassign $point vdd temp
            set run [macro::quasi_static a1_[incr k] $mode $gmin]
            dict set run vdd_v $vdd
            dict set run temp_c $temp
            dict set run label "[macro::mode_text $mode], gmin [format %g $gmin], at [format %g $vdd] V, [format %g $temp] C"
            lappend out $run
        }
    }
    return [dict create runs $out info $leaf]
}

# The leaf decks of every in-situ state over the grid, run through the
# pool. states: id -> state. Returns id -> point id -> W.
proc insitu::leaf_leakage {ctx states points gmin dir} {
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
    set res [ngspice::run_decks $texts $expect $spinit $dir "leaf decks"]
    set out [dict create]
    dict for {deck_id r} $res {
        dict for {name value} [dict get $r vals] {
            if {![regexp {^(v[0-9p]+_tn?[0-9]+)_power_(s[0-9]+)_w$} $name -> point id]} {
                util::fail "leaf deck $deck_id: reading $name is no state's power"
            }
            dict set out $id $point $value
        }
    }
    return $out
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
                        dict set nodesets "x${row}_$col.$name" $volts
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

# The model of a study (macro::study with its in-situ runs and the A1
# runs as extra): the in-situ states of every run, their leakage over the
# grid, each run's table, A1 at the held-out points and the array item.
# Returns a dict: states (id -> state), leakage (id -> point -> W),
# runs (per nominal run: label mode direct_w counts blocks table
# corner_w breakdown), a1 (rows), array (rows), corner (point id).
proc insitu::build {ctx study mcfg dir} {
    set rules [dict get $mcfg blocks]
    set vdds [dict get $mcfg grid_vdd_v]
    set temps [dict get $mcfg grid_temp_c]
    set gmin [dict get $study extra_info gmin]
    set corner [insitu::point_id [dict get $ctx vdd_v] [dict get $ctx temp_c]]
    if {[lsearch -exact -real $vdds [dict get $ctx vdd_v]] < 0 || [lsearch -exact -real $temps [dict get $ctx temp_c]] < 0} {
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
        lappend runs [dict create label [dict get $r label] mode [dict get $r mode] pattern [dict get $r mode pattern] \
            direct_w [dict get $r leakage p_w] counts $counts blocks $blocks run [dict get $r made_by]]
    }

    # leaf decks over the grid
    set points [insitu::points $vdds $temps]
    set leakage [insitu::leaf_leakage $ctx $states $points $gmin [file join $dir leaf]]

    # every mode settled at the leaf gmin, as standby was
    set finer [insitu::leaf_leakage $ctx $states $points [expr {$gmin / 10.0}] [file join $dir leaf_finer]]
    set counts [dict create]
    foreach r $runs {
        dict set counts [dict get $r label] [dict get $r counts]
    }
    set settle [insitu::worst_shift [insitu::totals $counts $leakage $points] [insitu::totals $counts $finer $points]]
    lassign $settle shift mode point_id
    if {$shift >= [dict get $mcfg gmin_settle_pct]} {
        util::fail "macro model: at the leaf gmin [format %g $gmin] the total of $mode moves [format %.3f $shift]% at $point_id for a tenfold smaller gmin, over the limit [dict get $mcfg gmin_settle_pct]%"
    }

    # tables and the corner's breakdown
    set point_id [list insitu::point_id]
    set tables [model::state_tables $vdds $temps $leakage $point_id]
    set runs [lmap r $runs {
        set table [model::mode_table $vdds $temps [dict get $r counts] $leakage $point_id]
        dict set r table $table
        dict set r corner_w [model::at_grid $table [dict get $ctx vdd_v] [dict get $ctx temp_c]]
        dict set r breakdown [model::breakdown [dict get $r blocks] $leakage $corner]
        set sum [tcl::mathop::+ 0.0 {*}[dict values [dict get $r breakdown]]]
        if {abs($sum - [dict get $r corner_w]) > 1e-9 * abs([dict get $r corner_w])} {
            util::fail "macro model: the blocks of [dict get $r label] sum to $sum W, the model to [dict get $r corner_w] W"
        }
        set r
    }]

    # A1 at the held-out points
    set a1 {}
    foreach x [dict get $study extra] {
        set text [macro::mode_text [dict get $x mode]]
        set nominal [lsearch -exact [lmap r $runs {macro::mode_text [dict get $r mode]}] $text]
        if {$nominal < 0} {
            util::fail "macro model: A1 run [dict get $x label] has no nominal run of its mode"
        }
        set row [dict create mode [dict get $x mode] vdd_v [dict get $x vdd_v] temp_c [dict get $x temp_c] run [dict get $x made_by]]
        if {[dict exists $x error]} {
            util::fail "macro model: A1 run [dict get $x label] failed: [dict get $x error]"
        }
        set model_w [model::mode_at [dict get [lindex $runs $nominal] counts] $tables [dict get $x vdd_v] [dict get $x temp_c]]
        lappend a1 [dict merge $row [model::a1 $model_w [dict get $x leakage p_w] [dict get $x vdd_v] \
            [dict get $mcfg a1_rel] [dict get $mcfg a1_abs_a]]]
    }

    # the array item on the standby run of each pattern
    set standby {}
    foreach pattern {zero alternating} {
        set text [macro::mode_text [macro::standby $ctx $pattern 0]]
        set i [lsearch -exact [lmap r $runs {macro::mode_text [dict get $r mode]}] $text]
        if {$i < 0} {
            util::fail "macro model: no standby run with the $pattern pattern for the array item"
        }
        lappend standby [lindex $runs $i]
    }
    lassign [dict get $mcfg array_tile] rows cols
    set cases [insitu::tile_decks $ctx $states $standby $rows $cols [dict get $mcfg held_out] $gmin]
    set texts [dict create]
    set expect [dict create]
    set k 0
    foreach c $cases {
        dict set texts tile[incr k] [dict get $c text]
        dict set expect tile$k [dict get $c names]
    }
    set res [ngspice::run_decks $texts $expect "set ngbehavior=hsa\nset ng_nomodcheck\n" [file join $dir tile] "array item"]
    set array {}
    set k 0
    foreach c $cases {
        set vals [dict get $res tile[incr k] vals]
        foreach point [dict get $mcfg held_out] {
            lassign $point vdd temp
            set direct_w [dict get $vals [deck::reading [insitu::point_id $vdd $temp] power tile w]]
            set model_w [expr {[dict get $c cells] * [model::at [dict get $tables [dict get $c id]] $vdd $temp]}]
            lappend array [dict merge [dict create pattern [dict get $c pattern] state [dict get $c id] \
                stored [insitu::stored $ctx [dict get $states [dict get $c id]]] cells [dict get $c cells] vdd_v $vdd temp_c $temp] \
                [model::a1 $model_w $direct_w $vdd [dict get $mcfg a1_rel] [dict get $mcfg a1_abs_a]]]
        }
    }
    # interpolation scan: standby's states run at points between the grid's
    set scan_points {}
    foreach vdd [dict get $mcfg scan_vdd_v] {
        for {set temp [lindex $temps 0]} {$temp <= [lindex $temps end]} {incr temp [dict get $mcfg scan_step_c]} {
            if {[lsearch -exact -real $temps $temp] >= 0} continue
            lappend scan_points [dict create id [insitu::point_id $vdd $temp] vdd_v $vdd temp_c $temp]
        }
    }
    foreach point [dict get $mcfg held_out] {
        lassign $point vdd temp
        set id [insitu::point_id $vdd $temp]
        set i [lsearch -exact [lmap p $scan_points {dict get $p id}] $id]
        if {$i >= 0} {
            lset scan_points $i [dict merge [lindex $scan_points $i] {held_out 1}]
        } else {
            lappend scan_points [dict create id $id vdd_v $vdd temp_c $temp held_out 1]
        }
    }
    set plan_temps [dict get $mcfg plan_temp_c]
    set plan_tables [model::state_tables $vdds $plan_temps $leakage $point_id]
    set scanned [lindex $standby 1]
    set scan_states [dict filter $states script {id state} {dict exists $scanned counts $id}]
    set scan_leakage [insitu::leaf_leakage $ctx $scan_states $scan_points $gmin [file join $dir scan]]
    set scan {}
    foreach point $scan_points {
        set sum 0.0
        dict for {id count} [dict get $scanned counts] {
            set sum [expr {$sum + $count * [dict get $scan_leakage $id [dict get $point id]]}]
        }
        set model_w [model::mode_at [dict get $scanned counts] $tables [dict get $point vdd_v] [dict get $point temp_c]]
        set plan_w [model::mode_at [dict get $scanned counts] $plan_tables [dict get $point vdd_v] [dict get $point temp_c]]
        lappend scan [dict create vdd_v [dict get $point vdd_v] temp_c [dict get $point temp_c] model_w $model_w leaf_w $sum \
            error_pct [expr {100.0 * ($model_w - $sum) / $sum}] plan_error_pct [expr {100.0 * ($plan_w - $sum) / $sum}] \
            held_out [expr {[dict exists $point held_out] ? 1 : 0}]]
    }

    return [dict create states $states leakage $leakage runs $runs a1 $a1 array $array corner $corner scan $scan scan_run [dict get $scanned label] \
        gmin $gmin gmin_rows [dict get $study extra_info rows] settle $settle]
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
