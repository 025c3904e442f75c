namespace eval grid {
    # A held-out value exactly a quarter of its interval from a grid value
    # is clear, and an interval exactly the finest spacing may be made.
    # Both compare in floating point, so they carry this relative slack.
    variable slack 1e-9
}

# NEW POINTS

# x rounded to a multiple of step, as a short decimal.
proc grid::round {x step} {
    return [format %.10g [expr {round($x / double($step)) * $step}]]
}

# Held-out values of an axis that lie on a grid value or nearer to one than
# a quarter of the interval that holds them. values: the axis, ascending.
proc grid::crowded {values held} {
    variable slack
    set out {}
    foreach h $held {
        if {$h < [lindex $values 0] || $h > [lindex $values end]} continue
        for {set i 0} {$i < [llength $values] - 2} {incr i} {
            if {$h <= [lindex $values $i+1]} break
        }
        set lo [lindex $values $i]
        set hi [lindex $values $i+1]
        if {min($h - $lo, $hi - $h) < ($hi - $lo) / 4.0 * (1.0 - $slack)} {
            lappend out $h
        }
    }
    return $out
}

# The point that splits the interval lo..hi of an axis: its midpoint,
# unless that leaves a held-out value crowded (grid::crowded); then the
# point a third of the way along, on the side away from that value (the
# lower third when the value is the midpoint). Points are rounded to step.
# Returns {point rule}.
proc grid::split {lo hi held step what} {
    set inside [lmap h $held {expr {$h > $lo && $h < $hi ? $h : [continue]}}]
    set middle [expr {($lo + $hi) / 2.0}]
    set point [grid::round $middle $step]
    set crowded [grid::crowded [list $lo $point $hi] $inside]
    if {![llength $crowded]} {
        return [list $point midpoint]
    }
    set nearest [lindex $crowded 0]
    foreach h $crowded {
        if {abs($h - $middle) < abs($nearest - $middle)} { set nearest $h }
    }
    if {$nearest >= $middle} {
        set point [grid::round [expr {$lo + ($hi - $lo) / 3.0}] $step]
    } else {
        set point [grid::round [expr {$hi - ($hi - $lo) / 3.0}] $step]
    }
    set crowded [grid::crowded [list $lo $point $hi] $inside]
    if {[llength $crowded]} {
        util::fail "grid rule: $what $lo to $hi: the midpoint and a third both leave held-out [join $crowded {, }] beside a grid value"
    }
    return [list $point third]
}

# Whether a split at point leaves no interval shorter than finest.
proc grid::fine_enough {lo hi point finest} {
    variable slack
    return [expr {min($point - $lo, $hi - $point) >= $finest * (1.0 - $slack)}]
}

# THE SCAN

proc grid::on {values x} {
    foreach v $values {
        if {abs($v - $x) <= 1e-9 * max(1.0, abs($v))} { return 1 }
    }
    return 0
}

# The temperatures scanned: every step from the first grid temperature
# that is no grid temperature.
proc grid::scan_temps {temps step} {
    set first [lindex $temps 0]
    set last [lindex $temps end]
    set out {}
    for {set k 1} {$first + $k * $step < $last - 1e-9} {incr k} {
        set temp [grid::round [expr {$first + $k * $step}] 1e-6]
        if {![grid::on $temps $temp]} { lappend out $temp }
    }
    return $out
}

# The scan VDDs of a grid: the configured ones that lie off the grid, and
# the midpoint of every VDD interval that holds none of them, so that an
# interval the rule makes is scanned as the one it replaced. A configured
# one outside the grid fails.
proc grid::scan_vdds {vdds scan_vdds step} {
    foreach vdd $scan_vdds {
        if {$vdd <= [lindex $vdds 0] || $vdd >= [lindex $vdds end]} {
            util::fail "scan: the scan VDD $vdd V lies outside the grid ([lindex $vdds 0] to [lindex $vdds end] V)"
        }
    }
    set off [lmap vdd $scan_vdds {expr {[grid::on $vdds $vdd] ? [continue] : $vdd}}]
    set out {}
    for {set i 0} {$i < [llength $vdds] - 1} {incr i} {
        set lo [lindex $vdds $i]
        set hi [lindex $vdds $i+1]
        set inside [lmap vdd $off {expr {$vdd > $lo && $vdd < $hi ? $vdd : [continue]}}]
        if {![llength $inside]} {
            set inside [list [grid::round [expr {($lo + $hi) / 2.0}] $step]]
        }
        lappend out {*}$inside
    }
    return $out
}

# The points of a grid's scan, each a dict id vdd_v temp_c kind:
#   mixed  a scan VDD at a scan temperature
#   temp   a grid VDD at a scan temperature (only T is off the grid)
#   vdd    a scan VDD at a grid temperature (only VDD is off the grid)
# Held-out points are never scanned. point_id: a command prefix naming a
# point from (vdd, temp).
proc grid::scan_points {vdds temps scan_vdds step held_out point_id {vdd_step 1e-4}} {
    set off [grid::scan_vdds $vdds $scan_vdds $vdd_step]
    set scan_temps [grid::scan_temps $temps $step]
    set out {}
    foreach {kind row_vdds row_temps} [list mixed $off $scan_temps temp $vdds $scan_temps vdd $off $temps] {
        foreach vdd $row_vdds {
            foreach temp $row_temps {
                set held 0
                foreach point $held_out {
                    lassign $point held_vdd held_temp
                    if {abs($vdd - $held_vdd) < 1e-9 && abs($temp - $held_temp) < 1e-9} { set held 1 }
                }
                if {$held} continue
                lappend out [dict create id [{*}$point_id $vdd $temp] vdd_v $vdd temp_c $temp kind $kind]
            }
        }
    }
    return $out
}

# Every item at every scan point: the model against the leaf decks run
# there. items: name -> counts (state id -> count; a state alone is
# {id 1}); tables: state id -> table; leakage: state id -> point id -> W.
# Each item's value is the sum of count x the state's value. The bound is
# rel of the leaf value or abs_a x VDD, whichever is larger. Returns a
# list of dicts item point vdd_v temp_c kind model_w leaf_w bound_w ratio
# ok, ratio being |model - leaf| / bound.
proc grid::judge {items tables leakage points rel abs_a} {
    set model [dict create]
    set used [dict create]
    dict for {item counts} $items {
        foreach id [dict keys $counts] { dict set used $id 1 }
    }
    foreach id [dict keys $used] {
        if {![dict exists $tables $id]} {
            util::fail "scan: state $id has no table"
        }
        foreach point $points {
            set pid [dict get $point id]
            if {![dict exists $leakage $id $pid]} {
                util::fail "scan: state $id has no leaf value at $pid"
            }
            dict set model $id $pid [model::at [dict get $tables $id] [dict get $point vdd_v] [dict get $point temp_c]]
        }
    }
    set out {}
    dict for {item counts} $items {
        foreach point $points {
            set pid [dict get $point id]
            set model_w 0.0
            set leaf_w 0.0
            dict for {id count} $counts {
                set model_w [expr {$model_w + $count * [dict get $model $id $pid]}]
                set leaf_w [expr {$leaf_w + $count * [dict get $leakage $id $pid]}]
            }
            set bound [expr {max($rel * abs($leaf_w), $abs_a * [dict get $point vdd_v])}]
            set ratio [expr {abs($model_w - $leaf_w) / $bound}]
            lappend out [dict create item $item point $pid vdd_v [dict get $point vdd_v] temp_c [dict get $point temp_c] \
                kind [dict get $point kind] model_w $model_w leaf_w $leaf_w bound_w $bound ratio $ratio ok [expr {$ratio <= 1.0}] \
                limb [expr {$rel * abs($leaf_w) >= $abs_a * [dict get $point vdd_v] ? "rel" : "abs"}]]
        }
    }
    return $out
}

# The error of a judged row in percent of its leaf value ("" for a leaf
# value of zero).
proc grid::error_pct {row} {
    set leaf [dict get $row leaf_w]
    return [expr {$leaf == 0.0 ? "" : 100.0 * ([dict get $row model_w] - $leaf) / abs($leaf)}]
}

# The row of greatest ratio of each item; ties keep the first given.
proc grid::worst {rows} {
    set out [dict create]
    foreach row $rows {
        set item [dict get $row item]
        if {![dict exists $out $item] || [dict get $row ratio] > [dict get $out $item ratio]} {
            dict set out $item $row
        }
    }
    return $out
}

# THE AXIS OF A MISS

# The interval of an ascending axis that holds x (its lower index).
proc grid::interval {values x} {
    for {set i 0} {$i < [llength $values] - 2} {incr i} {
        if {$x <= [lindex $values $i+1]} break
    }
    return $i
}

# The intervals to refine for the rows that miss: {axis index} -> the
# missed rows. A miss at a temp point (VDD on the grid) is the temperature
# interval's, at a vdd point the VDD interval's. A miss at a mixed point
# goes to the axis whose own points of the same item at the cell's edges
# come nearer their bound: the greatest ratio at the two grid VDDs of the
# same temperature against that at the two grid temperatures of the same
# VDD; a tie goes to temperature.
proc grid::axes {rows vdds temps} {
    set ratio [dict create]
    foreach row $rows {
        dict set ratio [list [dict get $row item] [dict get $row vdd_v] [dict get $row temp_c]] [dict get $row ratio]
    }
    set out [dict create]
    foreach row $rows {
        if {[dict get $row ok]} continue
        set vdd [dict get $row vdd_v]
        set temp [dict get $row temp_c]
        set i [grid::interval $vdds $vdd]
        set j [grid::interval $temps $temp]
        switch -- [dict get $row kind] {
            temp { set axis temp }
            vdd { set axis vdd }
            mixed {
                set item [dict get $row item]
                set along_temp 0.0
                foreach edge [lrange $vdds $i $i+1] {
                    set key [list $item $edge $temp]
                    if {[dict exists $ratio $key]} { set along_temp [expr {max($along_temp, [dict get $ratio $key])}] }
                }
                set along_vdd 0.0
                foreach edge [lrange $temps $j $j+1] {
                    set key [list $item $vdd $edge]
                    if {[dict exists $ratio $key]} { set along_vdd [expr {max($along_vdd, [dict get $ratio $key])}] }
                }
                set axis [expr {$along_vdd > $along_temp ? "vdd" : "temp"}]
            }
            default { util::fail "scan: point [dict get $row point] is of no kind (mixed, temp or vdd)" }
        }
        dict lappend out [list $axis [expr {$axis eq "vdd" ? $i : $j}]] $row
    }
    return $out
}

# THE CHOICE

# A grid for one temperature axis of the model, by the rule: from the
# start grid, scan; where the scan misses, split each interval that misses
# on the axis that misses (grid::axes, grid::split); stop when the scan
# passes or when no interval that misses may be split any finer. The
# grid and its scan come from scan points only.
# cfg: vdds temps (the start), temp_axis, held_out ({vdd temp} ...),
# scan_vdd_v, scan_step_c, finest_vdd_v, finest_temp_c, step_vdd_v,
# step_temp_c (the rounding of new points), rel, abs_a, items (as
# grid::judge), point_id (command prefix). leaf: a command prefix run
# with a list of points (dicts id vdd_v temp_c) that returns state id ->
# point id -> W for them. known: values already run (as leaf returns).
# Returns a dict: vdds temps passes (one a scan: vdds temps points misses
# splits, each split {axis lo hi point rule}) rows (the last scan's)
# failed (the missed rows no split may cure) known.
proc grid::choose {cfg leaf {known {}}} {
    set vdds [dict get $cfg vdds]
    set temps [dict get $cfg temps]
    set axis [dict get $cfg temp_axis]
    set held_vdds [lsort -unique -real [lmap p [dict get $cfg held_out] {lindex $p 0}]]
    set held_temps [lsort -unique -real [lmap p [dict get $cfg held_out] {lindex $p 1}]]
    foreach {values held what} [list $vdds $held_vdds VDD $temps $held_temps temperature] {
        set crowded [grid::crowded $values $held]
        if {[llength $crowded]} {
            util::fail "grid rule: the start grid's ${what}s [join $values {, }] leave held-out [join $crowded {, }] beside a grid value"
        }
    }
    set passes {}
    while 1 {
        set scan [grid::scan_points $vdds $temps [dict get $cfg scan_vdd_v] [dict get $cfg scan_step_c] \
            [dict get $cfg held_out] [dict get $cfg point_id] [dict get $cfg step_vdd_v]]
        set wanted {}
        foreach vdd $vdds {
            foreach temp $temps {
                lappend wanted [dict create id [{*}[dict get $cfg point_id] $vdd $temp] vdd_v $vdd temp_c $temp]
            }
        }
        lappend wanted {*}$scan
        set missing {}
        set first [lindex [dict keys $known] 0]
        foreach point $wanted {
            if {$first eq "" || ![dict exists $known $first [dict get $point id]]} {
                lappend missing $point
            }
        }
        if {[llength $missing]} {
            set got [{*}$leaf $missing]
            dict for {id values} $got {
                dict for {pid w} $values {
                    dict set known $id $pid $w
                }
            }
        }
        set tables [model::state_tables $vdds $temps $known [dict get $cfg point_id] $axis]
        set rows [grid::judge [dict get $cfg items] $tables $known $scan [dict get $cfg rel] [dict get $cfg abs_a]]
        set misses [grid::axes $rows $vdds $temps]
        set pass [dict create vdds $vdds temps $temps points [llength $scan] misses [llength [concat {*}[dict values $misses]]] splits {}]
        set failed {}
        set new_vdds {}
        set new_temps {}
        foreach key [lsort -dictionary [dict keys $misses]] {
            lassign $key which index
            if {$which eq "vdd"} {
                set values $vdds
                set held $held_vdds
                set step [dict get $cfg step_vdd_v]
                set finest [dict get $cfg finest_vdd_v]
                set what VDD
            } else {
                set values $temps
                set held $held_temps
                set step [dict get $cfg step_temp_c]
                set finest [dict get $cfg finest_temp_c]
                set what temperature
            }
            set lo [lindex $values $index]
            set hi [lindex $values $index+1]
            lassign [grid::split $lo $hi $held $step $what] point rule
            if {![grid::fine_enough $lo $hi $point $finest]} {
                lappend failed {*}[dict get $misses $key]
                continue
            }
            dict lappend pass splits [list $which $lo $hi $point $rule]
            if {$which eq "vdd"} { lappend new_vdds $point } else { lappend new_temps $point }
        }
        lappend passes $pass
        if {![llength $new_vdds] && ![llength $new_temps]} {
            return [dict create vdds $vdds temps $temps passes $passes rows $rows failed $failed known $known]
        }
        set vdds [lsort -real [concat $vdds $new_vdds]]
        set temps [lsort -real [concat $temps $new_temps]]
    }
}

# The position of a held-out value in its interval of an axis:
# {lo hi fraction}, fraction 0 at lo and 1 at hi.
proc grid::position {values x} {
    set i [grid::interval $values $x]
    set lo [lindex $values $i]
    set hi [lindex $values $i+1]
    return [list $lo $hi [expr {($x - $lo) / double($hi - $lo)}]]
}

# The missed rows as lines naming the item, the point and the error.
proc grid::failures {rows} {
    return [lmap row $rows {
        set error [grid::error_pct $row]
        format "%s at %s V, %s C: model %.4g W, leaf decks %.4g W%s, bound %.4g W" [dict get $row item] \
            [format %.2f [dict get $row vdd_v]] [format %g [dict get $row temp_c]] [dict get $row model_w] [dict get $row leaf_w] \
            [expr {$error eq "" ? "" : [format " (%+.2f%%)" $error]}] [dict get $row bound_w]
    }]
}
