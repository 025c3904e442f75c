# characterise.tcl - per-state supply leakage of kit cells from the project's
# own ngspice runs, and the gmin study that fixes the gmin they run at.
#
# Leakage of a state is the current out of every supply source times its
# voltage, summed over the cell's pg_pins, in watts; the Liberty writer is
# the one place that converts it to the header's unit.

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
    dict for {pin attrs} [dict get $info pins] {
        switch -- [dict get $attrs direction] {
            input { lappend inputs $pin }
            output {
                lappend outputs $pin
                if {[dict exists $attrs three_state]} {
                    util::fail "$cell: output $pin is three-state; the hold-at-each-rail rule is not built yet"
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
    # A function over anything but the input pins (a flop's IQ) belongs to a
    # cell with stored state, which needs one deck per stored state.
    dict for {pin f} $functions {
        foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_\[\]]*} $f] {
            if {$name ni $inputs} {
                util::fail "$cell: output $pin function '$f' names $name, which is no input pin; cells with stored state are not built yet"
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
                area [dict get $size area_um2] netlist [dict get $views spice] \
                kit_leakage [dict get $info leakage] kit_area [dict get $info area]]
}

# Points of a deck: every input state at each temperature and gmin given.
# Ids: p<n>. Each point keeps its state's when string and vector.
proc characterise::points {view temps gmins} {
    set out {}
    set n 0
    foreach t $temps {
        foreach g $gmins {
            foreach vec [states::vectors [dict get $view inputs]] {
                lappend out [dict create id p$n vec $vec temp_c $t gmin $g \
                                 when [states::when $vec [dict get $view inputs]]]
                incr n
            }
        }
    }
    return $out
}

# Run one deck per cell over its points; returns cell -> list of point
# results (the point dict plus p_w, isup, iin, vout).
proc characterise::run {kit corner views pointsets rundir run_id label} {
    set setup [dict create model_lib [dict get $kit model_lib] \
                   section [dict get $corner process] vdd_v [dict get $corner vdd_v] \
                   run $run_id]
    set spinit [ngspice::spiceinit [kit::spinit_lines $kit]]
    set texts [dict create]
    set expect [dict create]
    foreach view $views {
        set cell [dict get $view name]
        dict set setup title "$cell, [llength [dict get $pointsets $cell]] points"
        lassign [deck::leakage $view [dict get $pointsets $cell] $setup] text names
        dict set texts $cell $text
        dict set expect $cell $names
    }
    set results [ngspice::run_decks $texts $expect $spinit $rundir $label]
    set out [dict create]
    foreach view $views {
        set cell [dict get $view name]
        set vals [dict get $results $cell vals]
        set where [dict get $results $cell where]
        set list {}
        foreach p [dict get $pointsets $cell] {
            lappend list [characterise::point_result $view $p $vals $corner $where]
        }
        dict set out $cell $list
    }
    return $out
}

# The figures of one point from the printed values; each output is checked
# against the rail its Liberty function gives (within 10% of VDD).
proc characterise::point_result {view p vals corner where} {
    set k [dict get $p id]
    set vdd [dict get $corner vdd_v]
    set p_w 0.0
    set isup [dict create]
    dict for {pin v} [dict get $view supplies] {
        set i [dict get $vals "${k}_isup_[deck::id $pin]_a"]
        dict set isup $pin $i
        set p_w [expr {$p_w + $v * $i}]
    }
    set iin [dict create]
    foreach pin [dict get $view inputs] {
        dict set iin $pin [dict get $vals "${k}_iin_[deck::id $pin]_a"]
    }
    set vout [dict create]
    foreach pin [dict get $view outputs] {
        set v [dict get $vals "${k}_vout_[deck::id $pin]_v"]
        dict set vout $pin $v
        set want [states::eval_function [dict get $view functions $pin] [dict get $p vec]]
        if {abs($v - $want * $vdd) > 0.1 * $vdd} {
            util::fail "$where: [dict get $view name] state [dict get $p when] at [dict get $p temp_c] C: output $pin is at [format %.4g $v] V, its function gives $want"
        }
    }
    if {!($p_w > 0.0)} {
        util::fail "$where: [dict get $view name] state [dict get $p when]: supply power [format %.4g $p_w] W is not above zero"
    }
    return [dict merge $p [dict create p_w $p_w isup $isup iin $iin vout $vout]]
}

# The gmin study. table: cell -> list of point results over temps x gmins x
# states. For each gmin of the list but the last: the largest shift, over
# every cell, temperature and state, when gmin is made ten times smaller.
# The chosen gmin is the largest whose shift is under limit_pct for every
# cell; per cell too. Returns a dict: gmin, per_cell (cell -> gmin), shifts
# (cell -> temp -> gmin -> max shift pct).
proc characterise::gmin_choice {table gmins temps limit_pct} {
    set sorted [lsort -real -decreasing $gmins]
    if {$sorted ne $gmins} {
        util::fail "gmin study: the gmin list must run from largest to smallest"
    }
    for {set i 0} {$i < [llength $gmins] - 1} {incr i} {
        if {abs([lindex $gmins $i] / [lindex $gmins [expr {$i+1}]] - 10.0) > 1e-6} {
            util::fail "gmin study: [lindex $gmins $i] to [lindex $gmins [expr {$i+1}]] is not a tenfold step"
        }
    }
    set shifts [dict create]
    set per_cell [dict create]
    dict for {cell points} $table {
        set byk [dict create]
        foreach p $points {
            set key [list [dict get $p temp_c] [dict get $p gmin] [states::key [dict get $p vec]]]
            dict set byk $key [dict get $p p_w]
        }
        set cell_ok ""
        for {set i 0} {$i < [llength $gmins] - 1} {incr i} {
            set g [lindex $gmins $i]
            set g2 [lindex $gmins [expr {$i + 1}]]
            set worst_all 0.0
            foreach t $temps {
                set worst 0.0
                set n 0
                dict for {key p} $byk {
                    lassign $key kt kg ks
                    if {$kt != $t || $kg != $g} continue
                    set k2 [list $kt $g2 $ks]
                    if {![dict exists $byk $k2]} {
                        util::fail "gmin study: $cell has no point at $t C, gmin $g2, state $ks"
                    }
                    set p2 [dict get $byk $k2]
                    set s [expr {100.0 * abs($p - $p2) / abs($p2)}]
                    set worst [expr {max($worst, $s)}]
                    incr n
                }
                if {$n == 0} {
                    util::fail "gmin study: $cell has no point at $t C, gmin $g"
                }
                dict set shifts $cell $t $g $worst
                set worst_all [expr {max($worst_all, $worst)}]
            }
            if {$cell_ok eq "" && $worst_all < $limit_pct} {
                set cell_ok $g
            }
        }
        if {$cell_ok eq ""} {
            util::fail "gmin study: for $cell no gmin of [join $gmins {, }] moves every state by under $limit_pct% when made ten times smaller"
        }
        dict set per_cell $cell $cell_ok
    }
    # The largest gmin that every cell accepts is the smallest of the cells'.
    set choice [lindex [lsort -real [dict values $per_cell]] 0]
    # ... and it must itself hold for every cell (it does when each cell's
    # shifts fall with gmin; checked, not assumed).
    dict for {cell byt} $shifts {
        dict for {t byg} $byt {
            if {[dict get $byg $choice] >= $limit_pct} {
                util::fail "gmin study: at gmin $choice, $cell moves [format %.3f [dict get $byg $choice]]% at $t C, not under $limit_pct%"
            }
        }
    }
    return [dict create gmin $choice per_cell $per_cell shifts $shifts]
}
