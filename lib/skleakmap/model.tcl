namespace eval model {}

# BIAS GRID TABLES

# A table of leakage over the bias grid: vdds and temps ascending, values
# a list per VDD of the values per temperature. Its form is ln when every
# value is above zero (ln(leakage) is interpolated) and linear otherwise
# (a state that leaks nothing measurable, whose sign is noise). temp_axis
# is the coordinate interpolated along temperature: celsius (T) or
# inverse_kelvin (1/T with T in kelvin, the Arrhenius form of subthreshold
# leakage).
proc model::table {vdds temps values {temp_axis celsius}} {
    model::temp_coordinate $temp_axis 0.0
    foreach axis [list $vdds $temps] what {VDD temperature} {
        if {[llength $axis] < 2} {
            util::fail "leakage table: [llength $axis] $what points; bilinear interpolation needs two or more"
        }
        for {set i 1} {$i < [llength $axis]} {incr i} {
            if {!([lindex $axis $i] > [lindex $axis $i-1])} {
                util::fail "leakage table: $what points [join $axis {, }] are not ascending"
            }
        }
    }
    if {[llength $values] != [llength $vdds]} {
        util::fail "leakage table: [llength $values] rows for [llength $vdds] VDD points"
    }
    set form ln
    foreach row $values vdd $vdds {
        if {[llength $row] != [llength $temps]} {
            util::fail "leakage table: the row at $vdd V has [llength $row] values for [llength $temps] temperatures"
        }
        foreach value $row temp $temps {
            if {![string is double -strict $value] || $value != $value} {
                util::fail "leakage table: the value at $vdd V, $temp C is '$value', not a number"
            }
            if {!($value > 0.0)} {
                set form linear
            }
        }
    }
    return [dict create vdds $vdds temps $temps values $values form $form temp_axis $temp_axis]
}

# The coordinate of a temperature along a table's temperature axis.
proc model::temp_coordinate {temp_axis temp} {
    switch -- $temp_axis {
        celsius { return $temp }
        inverse_kelvin { return [expr {1.0 / ($temp + 273.15)}] }
        default { util::fail "leakage model: temperature axis '$temp_axis' is neither celsius nor inverse_kelvin" }
    }
}

# The interpolation of a temperature axis in words, for reports.
proc model::axis_text {temp_axis} {
    switch -- $temp_axis {
        celsius { return "ln(leakage) bilinear in VDD and T" }
        inverse_kelvin { return "ln(leakage) bilinear in VDD and 1/T (T in kelvin)" }
        default { util::fail "leakage model: temperature axis '$temp_axis' is neither celsius nor inverse_kelvin" }
    }
}

# The interval of an ascending axis that holds x: index i with
# axis(i) <= x <= axis(i+1). x outside the axis fails, because the model
# is never extrapolated.
proc model::interval {axis x what} {
    set last [expr {[llength $axis] - 1}]
    if {$x < [lindex $axis 0] || $x > [lindex $axis $last]} {
        util::fail "leakage model: $what $x lies outside the grid ([lindex $axis 0] to [lindex $axis $last])"
    }
    for {set i 0} {$i < $last - 1} {incr i} {
        if {$x <= [lindex $axis $i+1]} { return $i }
    }
    return [expr {$last - 1}]
}

# Leakage at (vdd, temp): ln(leakage) interpolated bilinearly against VDD
# and the table's temperature coordinate.
proc model::at {table vdd temp} {
    set vdds [dict get $table vdds]
    set temps [dict get $table temps]
    set i [model::interval $vdds $vdd VDD]
    set j [model::interval $temps $temp temperature]
    set u [expr {($vdd - [lindex $vdds $i]) / double([lindex $vdds $i+1] - [lindex $vdds $i])}]
    set axis [dict get $table temp_axis]
    set x0 [model::temp_coordinate $axis [lindex $temps $j]]
    set x1 [model::temp_coordinate $axis [lindex $temps $j+1]]
    set w [expr {([model::temp_coordinate $axis $temp] - $x0) / double($x1 - $x0)}]
    set values [dict get $table values]
    set corners [list [lindex $values $i $j] [lindex $values $i $j+1] [lindex $values $i+1 $j] [lindex $values $i+1 $j+1]]
    set ln [expr {[dict get $table form] eq "ln"}]
    if {$ln} {
        set corners [lmap y $corners {expr {log($y)}}]
    }
    lassign $corners y00 y01 y10 y11
    set y [expr {(1 - $u) * (1 - $w) * $y00 + (1 - $u) * $w * $y01 + $u * (1 - $w) * $y10 + $u * $w * $y11}]
    return [expr {$ln ? exp($y) : $y}]
}

# A mode at (vdd, temp): the sum over its states of count x each state's
# interpolated leakage. tables: state id -> table.
proc model::mode_at {counts tables vdd temp} {
    set sum 0.0
    dict for {state count} $counts {
        if {![dict exists $tables $state]} {
            util::fail "leakage model: state $state has no table"
        }
        set sum [expr {$sum + $count * [model::at [dict get $tables $state] $vdd $temp]}]
    }
    return $sum
}

# One table per state from its leakage at the grid points.
proc model::state_tables {vdds temps leakage point_id {temp_axis celsius}} {
    set out [dict create]
    dict for {state values} $leakage {
        set rows [lmap vdd $vdds {
            lmap temp $temps {
                set point [{*}$point_id $vdd $temp]
                if {![dict exists $values $point]} {
                    util::fail "leakage model: state $state has no leakage at $point"
                }
                dict get $values $point
            }
        }]
        dict set out $state [model::table $vdds $temps $rows $temp_axis]
    }
    return $out
}

# The value of a table at one of its grid points.
proc model::at_grid {table vdd temp} {
    set i [lsearch -exact -real [dict get $table vdds] $vdd]
    set j [lsearch -exact -real [dict get $table temps] $temp]
    if {$i < 0 || $j < 0} {
        util::fail "leakage model: ($vdd V, $temp C) is no grid point"
    }
    return [lindex [dict get $table values] $i $j]
}

# THE MACRO'S MODEL

# A mode's table: the sum over its in-situ states of count x each state's
# leakage at every grid point. counts: state id -> count; leakage: state
# id -> point id -> W; point_id: a command prefix giving a point's id from
# (vdd, temp).
proc model::mode_table {vdds temps counts leakage point_id {temp_axis celsius}} {
    set values {}
    foreach vdd $vdds {
        set row {}
        foreach temp $temps {
            set point [{*}$point_id $vdd $temp]
            set sum 0.0
            dict for {state count} $counts {
                if {![dict exists $leakage $state $point]} {
                    util::fail "leakage model: state $state has no leakage at $point"
                }
                set sum [expr {$sum + $count * [dict get $leakage $state $point]}]
            }
            lappend row $sum
        }
        lappend values $row
    }
    return [model::table $vdds $temps $values $temp_axis]
}

# A mode's leakage per block at one point: blocks: state id -> block ->
# count. Returns block -> W; the blocks sum to the mode's total.
proc model::breakdown {blocks leakage point} {
    set out [dict create]
    dict for {state counts} $blocks {
        dict for {block count} $counts {
            if {![dict exists $out $block]} { dict set out $block 0.0 }
            dict set out $block [expr {[dict get $out $block] + $count * [dict get $leakage $state $point]}]
        }
    }
    return $out
}

# A1

# A model value against a direct run at a held-out point: within rel of
# the direct value or abs_a x VDD, whichever is larger. limb names the
# larger: rel (the relative bound governs) or abs (the floor governs).
proc model::a1 {model_w direct_w vdd rel abs_a} {
    if {!($direct_w > 0.0)} {
        util::fail "A1: the direct run gives [format %.4g $direct_w] W, not above zero"
    }
    set diff [expr {$model_w - $direct_w}]
    set bound [expr {max($rel * $direct_w, $abs_a * $vdd)}]
    return [dict create model_w $model_w direct_w $direct_w diff_w $diff \
        error_pct [expr {100.0 * $diff / $direct_w}] bound_w $bound ok [expr {abs($diff) <= $bound}] \
        limb [expr {$rel * $direct_w >= $abs_a * $vdd ? "rel" : "abs"}]]
}

# The limb of A1's bound in words.
proc model::limb_text {limb rel} {
    return [expr {$limb eq "rel" ? "[format %g [expr {100.0 * $rel}]]%" : "10 pA x VDD"}]
}

# The least and the greatest of named values: {least_name least
# greatest_name greatest}; ties keep the first given.
proc model::extremes {values} {
    if {![dict size $values]} {
        util::fail "extremes: no values"
    }
    set least ""
    set greatest ""
    dict for {name value} $values {
        if {$least eq "" || $value < [dict get $values $least]} { set least $name }
        if {$greatest eq "" || $value > [dict get $values $greatest]} { set greatest $name }
    }
    return [list $least [dict get $values $least] $greatest [dict get $values $greatest]]
}
