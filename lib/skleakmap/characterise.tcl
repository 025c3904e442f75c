namespace eval characterise {
    variable netlists [dict create]
}

proc characterise::full_name {libname cell} {
    if {[string match ${libname}__* $cell]} {
        return $cell
    }
    return ${libname}__$cell
}

proc characterise::netlist_of {path} {
    variable netlists
    if {![dict exists $netlists $path]} {
        dict set netlists $path [netlist::load $path]
    }
    return [dict get $netlists $path]
}

# The form a cell's decks run it in: fast, its subckt in the fast exact
# form per geometry (fastform::cell_netlist) in a netlist placed beside
# the deck, the resolved cards in place of the kit library's .lib line;
# or kit, the .lib line and the kit's netlist as shipped, the reference
# of the fast form's test. Returns {view models files}: the view with the
# netlist the deck includes, the lines in place of the .lib line, and the
# files the runner places beside the deck.
proc characterise::cell_form {kit corner view form} {
    set lib [dict get $kit model_lib]
    set section [dict get $corner process]
    switch -- $form {
        kit {
            return [list $view ".lib \"$lib\" $section" {}]
        }
        fast {
            set cell [fastform::cell_netlist $lib $section [dict get $view netlist] [dict get $view name]]
            set file [dict get $cell file]
            return [list [dict replace $view netlist $file] [dict get $cell models] \
                [dict create $file [list text [dict get $cell netlist]]]]
        }
    }
    util::fail "cell deck form '$form' is not fast or kit"
}

# A cell as the deck and the writer need it, read from the kit's views:
# ports (SPICE order), supplies (pg_pin -> volts from the Liberty's
# voltage_map), inputs and outputs (Liberty order), functions, pg_pins and
# pins (for the writer), area (LEF), the kit's own leakage groups.
proc characterise::cell_view {views cell} {
    set nl [characterise::netlist_of [dict get $views spice]]
    set ports [dict get [netlist::subckt $nl $cell] ports]
    set info [liberty::cell_info [liberty::read_cell [dict get $views liberty] $cell]]
    set header [liberty::header_info [liberty::read_header [dict get $views liberty]]]
    set vmap [dict get $header voltage_map]
    set supplies [dict create]
    set primary ""
    dict for {pg attrs} [dict get $info pg_pins] {
        if {![dict exists $attrs voltage_name]} {
            util::fail "[dict get $views liberty]: $cell pg_pin $pg has no voltage_name"
        }
        set vn [dict get $attrs voltage_name]
        if {![dict exists $vmap $vn]} {
            util::fail "[dict get $views liberty]: $cell pg_pin $pg names voltage $vn, which voltage_map lacks"
        }
        dict set supplies $pg [dict get $vmap $vn]
        if {[dict exists $attrs pg_type] && [dict get $attrs pg_type] eq "primary_power"} {
            if {$primary ne ""} {
                util::fail "$cell has two primary_power pg_pins ($primary, $pg)"
            }
            set primary $pg
        }
    }
    if {$primary eq ""} {
        util::fail "$cell has no primary_power pg_pin"
    }
    set inputs {}
    set outputs {}
    set functions [dict create]
    set tristate [dict create]
    dict for {pin attrs} [dict get $info pins] {
        switch -- [dict get $attrs direction] {
            input { lappend inputs $pin }
            output {
                lappend outputs $pin
                if {[dict exists $attrs three_state]} {
                    dict set tristate $pin [dict get $attrs three_state]
                }
                if {![dict exists $attrs function]} {
                    util::fail "$cell: output $pin has no function"
                }
                dict set functions $pin [dict get $attrs function]
            }
            default {
                util::fail "$cell: pin $pin is [dict get $attrs direction]; only input and output pins are handled"
            }
        }
    }
    # A flop: one ff group whose state variable an output's function names.
    # Its stored value is part of each state; decks set it (stored_nodesets).
    if {[llength [dict get $info other_state]]} {
        util::fail "$cell has [join [dict get $info other_state] {, }] groups; only cells with one ff group are built"
    }
    set seq ""
    set names $inputs
    if {[llength [dict get $info ff]] > 1} {
        util::fail "$cell has [llength [dict get $info ff]] ff groups; only one is built"
    }
    if {[llength [dict get $info ff]] == 1} {
        set seq [characterise::ff_view $cell [lindex [dict get $info ff] 0] $inputs $outputs $functions]
        lappend names [dict get $seq var] [dict get $seq var_n]
    }
    dict for {pin f} $tristate {
        foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_\[\]]*} $f] {
            if {$name ni $inputs} {
                util::fail "$cell: output $pin three_state '$f' names $name, which is no input pin"
            }
        }
    }
    dict for {pin f} $functions {
        foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_\[\]]*} $f] {
            if {$name ni $names} {
                util::fail "$cell: output $pin function '$f' names $name, which is no input pin or state variable"
            }
        }
    }
    # The views must agree on the pins: SPICE ports against Liberty pins.
    set lib_pins [lsort [concat [dict keys [dict get $info pg_pins]] [dict keys [dict get $info pins]]]]
    if {[lsort $ports] ne $lib_pins} {
        util::fail "$cell: SPICE ports ([join [lsort $ports] { }]) differ from Liberty pins ([join $lib_pins { }])"
    }
    set size [kit::lef_size [dict get $views lef] $cell]
    return [dict create name $cell ports $ports supplies $supplies primary $primary \
                inputs $inputs outputs $outputs functions $functions \
                pg_pins [dict get $info pg_pins] pins [dict get $info pins] \
                seq $seq ff [dict get $info ff] tristate $tristate \
                area [dict get $size area_um2] netlist [dict get $views spice] \
                kit_leakage [dict get $info leakage] kit_area [dict get $info area]]
}

# The stored state of a flop as the decks need it: the clock pin and the
# level that makes clocked_on true (its active edge goes to that level), the
# next_state, clear and preset functions, and the output pin that shows the
# state (state_pin; polarity 1 when its function is the variable itself, 0
# when it is the inverted one). The kit's when strings name that pin.
proc characterise::ff_view {cell f inputs outputs functions} {
    foreach k {clocked_on next_state} {
        if {![dict exists $f $k]} {
            util::fail "$cell: its ff group (line [dict get $f line]) has no $k"
        }
    }
    set co [dict get $f clocked_on]
    if {[regexp {^\s*!\s*\(?\s*([A-Za-z_][A-Za-z0-9_]*)\s*\)?\s*$} $co -> clk]} {
        set active 0
    } elseif {[regexp {^\s*\(?\s*([A-Za-z_][A-Za-z0-9_]*)\s*\)?\s*('?)\s*$} $co -> clk prime]} {
        set active [expr {$prime eq "" ? 1 : 0}]
    } else {
        util::fail "$cell: clocked_on '$co' is not one pin or one negated pin"
    }
    if {$clk ni $inputs} {
        util::fail "$cell: clocked_on '$co' names $clk, which is no input pin"
    }
    set var [dict get $f var]
    set var_n [dict get $f var_n]
    set state_pin ""
    foreach pin $outputs {
        set fn [string trim [string map {( "" ) ""} [dict get $functions $pin]]]
        if {$fn eq $var} {
            set state_pin $pin
            set polarity 1
            break
        }
        if {$fn eq $var_n} {
            set state_pin $pin
            set polarity 0
            break
        }
    }
    if {$state_pin eq ""} {
        util::fail "$cell: no output's function is $var or $var_n, so no pin shows the stored state"
    }
    set out [dict create var $var var_n $var_n clock $clk clock_active $active \
                 next_state [dict get $f next_state] state_pin $state_pin polarity $polarity]
    foreach k {clear preset clear_preset_var1 clear_preset_var2} {
        if {[dict exists $f $k]} { dict set out $k [dict get $f $k] }
    }
    return $out
}

# The stored values a flop can hold under an input vector: both, unless
# clear or preset is active, which force it.
proc characterise::stored_values {seq vec} {
    set clr [expr {[dict exists $seq clear] ? [states::eval_function [dict get $seq clear] $vec] : 0}]
    set pre [expr {[dict exists $seq preset] ? [states::eval_function [dict get $seq preset] $vec] : 0}]
    if {$clr && $pre} {
        if {![dict exists $seq clear_preset_var1]} {
            util::fail "clear and preset both active under [states::key $vec] and no clear_preset_var1"
        }
        set v [dict get $seq clear_preset_var1]
        switch -- $v {
            L { return 0 }
            H { return 1 }
            default { util::fail "clear_preset_var1 '$v' is not L or H" }
        }
    }
    if {$clr} { return 0 }
    if {$pre} { return 1 }
    return {0 1}
}

# The states of a cell: each input vector, and for a flop each stored value
# it can hold. A state is a dict vec (the pins its when names, a flop's
# state pin among them), when, and for a flop iq (the stored variable).
proc characterise::states_of {view} {
    set inputs [dict get $view inputs]
    set seq [expr {[dict exists $view seq] ? [dict get $view seq] : ""}]
    set out {}
    foreach vec [states::vectors $inputs] {
        if {$seq eq ""} {
            lappend out [dict create vec $vec when [states::when $vec $inputs]]
            continue
        }
        set sp [dict get $seq state_pin]
        foreach iq [characterise::stored_values $seq $vec] {
            set v $vec
            dict set v $sp [expr {[dict get $seq polarity] ? $iq : !$iq}]
            lappend out [dict create vec $v iq $iq when [states::when $v [concat $inputs [list $sp]]]]
        }
    }
    return $out
}

# The three-state outputs a state disables (its three_state function true).
proc characterise::disabled {view vec} {
    set out {}
    if {![dict exists $view tristate]} { return $out }
    dict for {pin f} [dict get $view tristate] {
        if {[states::eval_function $f $vec]} { lappend out $pin }
    }
    return $out
}

# Points of a deck: every state at each temperature and gmin given.
# Ids: p<n>. Each point keeps its state's when string and vector. A state
# that disables a three-state output is measured with the output held at
# 0 and at VDD by a source (points p<n>h0, p<n>h1, ... with holds, pin ->
# 0|1, and state_id p<n>); run gives the state the mean of its holds, the
# holding source's power counted. A floating output is never measured,
# because the leakage of such a state depends on how its output is biased.
proc characterise::points {view temps gmins} {
    set out {}
    set n 0
    foreach t $temps {
        foreach g $gmins {
            foreach st [characterise::states_of $view] {
                set base [dict merge $st [dict create id p$n temp_c $t gmin $g]]
                set off [characterise::disabled $view [dict get $st vec]]
                if {![llength $off]} {
                    lappend out $base
                } else {
                    set h 0
                    foreach lv [states::vectors $off] {
                        lappend out [dict merge $base [dict create id p${n}h$h state_id p$n holds $lv]]
                        incr h
                    }
                }
                incr n
            }
        }
    }
    return $out
}

# The internal nodes of a cell's subckt (every node of its devices that is
# no port), sorted.
proc characterise::internal_nodes {view} {
    set sub [netlist::subckt [characterise::netlist_of [dict get $view netlist]] [dict get $view name]]
    set ports [lmap p [dict get $sub ports] {string tolower $p}]
    set nodes [dict create]
    foreach inst [dict get $sub instances] {
        foreach n [dict get $inst nodes] {
            if {[string tolower $n] ni $ports && [string tolower $n] ne "0"} {
                dict set nodes $n 1
            }
        }
    }
    return [lsort [dict keys $nodes]]
}

# Input levels that store iq in a flop: the first vector (binary order)
# over the inputs other than the clock whose next_state is iq with clear
# and preset inactive.
proc characterise::setting_vector {view iq} {
    set seq [dict get $view seq]
    set clk [dict get $seq clock]
    set data [lmap p [dict get $view inputs] {expr {$p eq $clk ? [continue] : $p}}]
    foreach vec [states::vectors $data] {
        set full $vec
        dict set full $clk [expr {![dict get $seq clock_active]}]
        if {[characterise::stored_values $seq $full] ne {0 1}} continue
        if {[states::eval_function [dict get $seq next_state] $full] == $iq} {
            return $vec
        }
    }
    util::fail "[dict get $view name]: no input vector makes next_state [dict get $seq next_state] equal $iq"
}

# Pass one for flops: one transient deck per cell that clocks each stored
# state in (deck::state_set). The state pin must then show the stored
# value. form: fast or kit (characterise::cell_form). Returns state key
# -> node -> volts, the nodesets of that state's op.
proc characterise::stored_nodesets {kit corner views rundir run_id {form fast}} {
    set vdd [dict get $corner vdd_v]
    set texts [dict create]
    set expect [dict create]
    set files [dict create]
    set plan [dict create]
    set setup [dict create temp_c [dict get $corner temp_c] vdd_v $vdd run $run_id]
    foreach view $views {
        set cell [dict get $view name]
        lassign [characterise::cell_form $kit $corner $view $form] deck_view models placed
        dict set setup models $models
        set seq [dict get $view seq]
        set clock [dict get $seq clock]
        set nodes [characterise::internal_nodes $view]
        set flop [dict create clock $clock active [dict get $seq clock_active] \
                      state_pin [dict get $seq state_pin] nodes $nodes]

        # one state per stored value and input vector
        set states {}
        set keys {}
        foreach state [characterise::states_of $view] {
            set key [states::key [dict get $state vec]]
            if {$key in $keys} continue
            lappend keys $key
            set id s[llength $states]
            set setting [characterise::setting_vector $view [dict get $state iq]]
            lappend states [dict create id $id when [dict get $state when] \
                                levels [dict get $state vec] setting $setting]
            dict set plan $cell $key [dict create id $id state $state]
        }

        dict set setup title "$cell: stored states set by its clock, [llength $states] states"
        lassign [deck::state_set $deck_view $flop $states $setup] text names
        dict set texts ${cell}__set $text
        dict set expect ${cell}__set $names
        dict set files ${cell}__set $placed
        dict set plan $cell nodes $nodes
    }
    set spinit [ngspice::spiceinit [kit::spinit_lines $kit]]
    set results [ngspice::run_decks $texts $expect $spinit $rundir "stored-state decks" $files]

    # the state pin at its stored value, every node's level
    set out [dict create]
    foreach view $views {
        set cell [dict get $view name]
        set result [dict get $results ${cell}__set]
        set vals [dict get $result vals]
        set nodes [dict get $plan $cell nodes]
        set pin [dict get $view seq state_pin]
        dict for {key entry} [dict get $plan $cell] {
            if {$key eq "nodes"} continue
            set id [dict get $entry id]
            set state [dict get $entry state]
            set want [dict get $state vec $pin]
            set volts [dict get $vals [deck::reading $id vout $pin v]]
            if {abs($volts - $want * $vdd) > 0.1 * $vdd} {
                util::fail "[dict get $result where]: $cell state [dict get $state when]: after its clock the state pin $pin is at [format %.4g $volts] V, not at the level of $want"
            }
            set levels [dict create]
            set index 0
            foreach node $nodes {
                dict set levels $node [dict get $vals [deck::reading $id vnode $index v]]
                incr index
            }
            dict set out $cell $key $levels
        }
    }
    return $out
}

# Run each cell's points in decks of at most per_deck points (so that a
# cell with many states spreads over the workers); a flop's points go into
# one deck per stored state, whose nodesets come from its stored-state deck
# (stored_nodesets) and whose internal nodes are read back after each op.
# form: fast or kit (characterise::cell_form), for every deck of the call.
# Returns cell -> list of point results (the point dict plus p_w, isup,
# iin, vout).
proc characterise::run {kit corner views pointsets rundir run_id label {per_deck 96} {form fast}} {
    if {$per_deck < 1} {
        util::fail "characterise: $per_deck points a deck"
    }
    set setup [dict create vdd_v [dict get $corner vdd_v] run $run_id]
    set seqviews [lmap v $views {expr {[dict get $v seq] eq "" ? [continue] : $v}}]
    set stored [dict create]
    if {[llength $seqviews]} {
        set stored [characterise::stored_nodesets $kit $corner $seqviews [file join $rundir stored] $run_id $form]
    }
    set spinit [ngspice::spiceinit [kit::spinit_lines $kit]]
    set texts [dict create]
    set expect [dict create]
    set files [dict create]
    set decks [dict create]
    set expect_nodes [dict create]
    foreach view $views {
        set cell [dict get $view name]
        lassign [characterise::cell_form $kit $corner $view $form] deck_view models placed
        dict set setup models $models

        # points that share a deck: all of them, or those of one stored state
        set groups [dict create]
        foreach point [dict get $pointsets $cell] {
            set stored_key [expr {[dict get $view seq] eq "" ? "all" : [states::key [dict get $point vec]]}]
            set held [expr {[dict exists $point holds] ? [lsort [dict keys [dict get $point holds]]] : {}}]
            dict lappend groups [list $stored_key $held] $point
        }

        set part 0
        dict for {group points} $groups {
            lassign $group stored_key held
            set deck_setup $setup
            dict set deck_setup held $held
            if {$stored_key ne "all"} {
                set levels [dict get $stored $cell $stored_key]
                set nodes [dict keys $levels]
                dict set deck_setup nodesets $levels
                dict set deck_setup readback $nodes

                # the rail each node sat at after the state was clocked in
                set vdd [dict get $corner vdd_v]
                set rails [dict create]
                set index 0
                foreach node $nodes {
                    set volts [dict get $levels $node]
                    if {abs($volts) <= 0.1 * $vdd} {
                        dict set rails $index [list $node 0]
                    } elseif {abs($volts - $vdd) <= 0.1 * $vdd} {
                        dict set rails $index [list $node 1]
                    }
                    incr index
                }
                foreach point $points {
                    dict set expect_nodes $cell [dict get $point id] $rails
                }
            }

            set count [llength $points]
            set chunks [expr {max(1, ($count + $per_deck - 1) / $per_deck)}]
            for {set k 0} {$k < $chunks} {incr k} {
                set chunk [lrange $points [expr {$k * $per_deck}] [expr {($k + 1) * $per_deck - 1}]]
                set id [expr {[dict size $groups] == 1 && $chunks == 1 ? $cell : "${cell}__part$part"}]
                incr part
                dict set deck_setup title "$cell, [llength $chunk] of [llength [dict get $pointsets $cell]] points"
                lassign [deck::leakage $deck_view $chunk $deck_setup] text names
                dict set texts $id $text
                dict set expect $id $names
                dict set files $id $placed
                dict lappend decks $cell $id
            }
        }
    }

    set results [ngspice::run_decks $texts $expect $spinit $rundir $label $files]
    set out [dict create]
    foreach view $views {
        set cell [dict get $view name]
        set vals [dict create]
        set where [dict create]
        foreach id [dict get $decks $cell] {
            set r [dict get $results $id]
            set vals [dict merge $vals [dict get $r vals]]
            foreach name [dict keys [dict get $r vals]] {
                dict set where [lindex [split $name _] 0] [dict get $r where]
            }
        }
        set list {}
        foreach p [dict get $pointsets $cell] {
            set k [dict get $p id]
            set rails [expr {[dict exists $expect_nodes $cell $k] ? [dict get $expect_nodes $cell $k] : {}}]
            lappend list [characterise::point_result $view $p $vals $corner [dict get $where $k] $rails]
        }
        dict set out $cell [characterise::merge_holds $list]
    }
    return $out
}

# A state measured with its disabled outputs at each rail in turn gets
# the mean of those holds' power; the holds stay in the result
# (hold_results). Other points pass as they are; the order of the states
# is kept.
proc characterise::merge_holds {list} {
    set out {}
    set byid [dict create]
    set order {}
    foreach r $list {
        if {![dict exists $r state_id]} {
            lappend order [list one $r]
            continue
        }
        set sid [dict get $r state_id]
        if {![dict exists $byid $sid]} {
            lappend order [list held $sid]
        }
        dict lappend byid $sid $r
    }
    foreach o $order {
        lassign $o kind x
        if {$kind eq "one"} {
            lappend out $x
            continue
        }
        set hs [dict get $byid $x]
        set m [dict merge [lindex $hs 0] [dict create id $x p_w [util::mean [lmap h $hs {dict get $h p_w}]] \
                   hold_results $hs]]
        lappend out [dict remove $m state_id holds]
    }
    return $out
}

# The figures of one point from the printed values; each output is checked
# against the rail its Liberty function gives (within 10% of VDD), with a
# flop's stored value in its state variable; rails (index -> {node 0|1}):
# a flop's internal nodes that must sit at the rail where its stored-state
# deck left them, or the op landed in another state.
proc characterise::point_result {view p vals corner where {rails {}}} {
    set k [dict get $p id]
    set vdd [dict get $corner vdd_v]
    set p_w 0.0
    set isup [dict create]
    dict for {pin v} [dict get $view supplies] {
        set i [dict get $vals [deck::reading $k isup $pin a]]
        dict set isup $pin $i
        set p_w [expr {$p_w + $v * $i}]
    }
    set iin [dict create]
    foreach pin [dict get $view inputs] {
        dict set iin $pin [dict get $vals [deck::reading $k iin $pin a]]
    }
    set fvec [dict get $p vec]
    set seq [dict get $view seq]
    if {$seq ne ""} {
        dict set fvec [dict get $seq var] [dict get $p iq]
        dict set fvec [dict get $seq var_n] [expr {![dict get $p iq]}]
    }
    # An output a source holds at a rail: that source's power counts with
    # the supplies'; the output must be off (a driver fighting the hold
    # draws far more than 1 uA; leakage is pA to nA).
    set holds [expr {[dict exists $p holds] ? [dict get $p holds] : {}}]
    set ihold [dict create]
    foreach pin [characterise::disabled $view [dict get $p vec]] {
        if {![dict exists $holds $pin]} {
            util::fail "$where: [dict get $view name] state [dict get $p when]: three-state output $pin is disabled and not held at a rail; a floating output is not measured"
        }
    }
    dict for {pin lv} $holds {
        if {$pin ni [characterise::disabled $view [dict get $p vec]]} {
            util::fail "$where: [dict get $view name] state [dict get $p when]: output $pin is held but not disabled"
        }
        set i [dict get $vals [deck::reading $k ihold $pin a]]
        if {abs($i) > 1e-6} {
            util::fail "$where: [dict get $view name] state [dict get $p when]: the source holding $pin at [expr {$lv ? {VDD} : 0}] carries [format %.4g $i] A, more than 1 uA: the output is not off"
        }
        set p_w [expr {$p_w + $lv * $vdd * $i}]
        dict set ihold $pin $i
    }
    set vout [dict create]
    foreach pin [dict get $view outputs] {
        set v [dict get $vals [deck::reading $k vout $pin v]]
        dict set vout $pin $v
        if {[dict exists $holds $pin]} continue
        set want [states::eval_function [dict get $view functions $pin] $fvec]
        if {abs($v - $want * $vdd) > 0.1 * $vdd} {
            util::fail "$where: [dict get $view name] state [dict get $p when] at [dict get $p temp_c] C: output $pin is at [format %.4g $v] V, its function gives $want"
        }
    }
    dict for {j nr} $rails {
        lassign $nr node want
        set v [dict get $vals [deck::reading $k vnode $j v]]
        if {abs($v - $want * $vdd) > 0.1 * $vdd} {
            util::fail "$where: [dict get $view name] state [dict get $p when] at [dict get $p temp_c] C: internal node $node is at [format %.4g $v] V after the op, its stored-state deck left it at the level of $want: the op landed in another state"
        }
    }
    if {!($p_w > 0.0)} {
        util::fail "$where: [dict get $view name] state [dict get $p when]: supply power [format %.4g $p_w] W is not above zero"
    }
    return [dict merge $p [dict create p_w $p_w isup $isup iin $iin vout $vout ihold $ihold]]
}

# GMIN STUDY

# Each cell's gmin from its own points (cell -> point results over temps x
# gmins x states): the largest gmin at which a tenfold decrease moves every
# state by under limit_pct at every temperature given. A cell settling at no
# step is undecided, with its worst shift at the last step. Returns per_cell
# (cell -> gmin, settled cells), undecided (cell -> {gmin temp_c shift_pct}),
# shifts (cell -> temp -> gmin -> largest shift) and smallest (the least
# gmin of per_cell, "" when no cell settles).
proc characterise::gmin_choice {table gmins temps limit_pct} {
    set sorted [lsort -real -decreasing $gmins]
    if {$sorted ne $gmins} {
        util::fail "gmin study: the gmin list must run from largest to smallest"
    }
    if {[llength $gmins] < 2} {
        util::fail "gmin study: [llength $gmins] gmin steps, at least 2 are needed"
    }
    for {set i 0} {$i < [llength $gmins] - 1} {incr i} {
        if {abs([lindex $gmins $i] / [lindex $gmins [expr {$i+1}]] - 10.0) > 1e-6} {
            util::fail "gmin study: [lindex $gmins $i] to [lindex $gmins [expr {$i+1}]] is not a tenfold step"
        }
    }
    set shifts [dict create]
    set per_cell [dict create]
    set undecided [dict create]
    dict for {cell points} $table {
        set by_key [dict create]
        foreach p $points {
            set key [list [dict get $p temp_c] [dict get $p gmin] [states::key [dict get $p vec]]]
            dict set by_key $key [dict get $p p_w]
        }
        set chosen ""
        set last ""
        for {set i 0} {$i < [llength $gmins] - 1} {incr i} {
            set step_gmin [lindex $gmins $i]
            set tenth [lindex $gmins [expr {$i + 1}]]
            set worst_step ""
            foreach temp_c $temps {
                set worst 0.0
                set n 0
                dict for {key power} $by_key {
                    lassign $key key_temp key_gmin state
                    if {$key_temp != $temp_c || $key_gmin != $step_gmin} continue
                    set smaller [list $key_temp $tenth $state]
                    if {![dict exists $by_key $smaller]} {
                        util::fail "gmin study: $cell has no point at $temp_c C, gmin $tenth, state $state"
                    }
                    set power_tenth [dict get $by_key $smaller]
                    set worst [expr {max($worst, 100.0 * abs($power - $power_tenth) / abs($power_tenth))}]
                    incr n
                }
                if {$n == 0} {
                    util::fail "gmin study: $cell has no point at $temp_c C, gmin $step_gmin"
                }
                dict set shifts $cell $temp_c $step_gmin $worst
                if {$worst_step eq "" || $worst > [lindex $worst_step 2]} {
                    set worst_step [list $step_gmin $temp_c $worst]
                }
            }
            if {$chosen eq "" && [lindex $worst_step 2] < $limit_pct} {
                set chosen $step_gmin
            }
            set last $worst_step
        }
        if {$chosen eq ""} {
            dict set undecided $cell $last
        } else {
            dict set per_cell $cell $chosen
        }
    }
    set smallest [expr {[dict size $per_cell] ? [lindex [lsort -real [dict values $per_cell]] 0] : ""}]
    return [dict create per_cell $per_cell undecided $undecided shifts $shifts smallest $smallest]
}
