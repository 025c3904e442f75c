# fit.tcl - least-squares fits of measured figures.

namespace eval fit {}

# Least-squares quadratic y = c0 + c1 x + c2 x^2 over points xs, ys (at
# least 4 points, 3 distinct x). Returns {c0 c1 c2 resid_var}, where
# resid_var is the residual variance with n - 3 degrees of freedom.
proc fit::quadratic {xs ys} {
    set n [llength $xs]
    if {$n != [llength $ys]} {
        util::fail "quadratic fit: [llength $xs] x values against [llength $ys] y values"
    }
    if {$n < 4} {
        util::fail "quadratic fit: $n points; at least 4 are needed"
    }
    if {[llength [lsort -unique -real $xs]] < 3} {
        util::fail "quadratic fit: fewer than 3 distinct x values"
    }
    util::finite_list $xs "quadratic fit x"
    util::finite_list $ys "quadratic fit y"
    # centre and scale x so that the normal equations stay well conditioned
    set xm [util::mean $xs]
    set xs_sd [expr {sqrt([util::mean [lmap x $xs {expr {($x - $xm) ** 2}}]])}]
    set s [lrepeat 5 0.0]
    set t [lrepeat 3 0.0]
    foreach x $xs y $ys {
        set u [expr {($x - $xm) / $xs_sd}]
        for {set k 0} {$k < 5} {incr k} {
            lset s $k [expr {[lindex $s $k] + $u ** $k}]
        }
        for {set k 0} {$k < 3} {incr k} {
            lset t $k [expr {[lindex $t $k] + $y * $u ** $k}]
        }
    }
    set a [list [lrange $s 0 2] [lrange $s 1 3] [lrange $s 2 4]]
    lassign [fit::solve3 $a $t] d0 d1 d2
    # back to x: y = d0 + d1 u + d2 u^2, u = (x - xm)/sd
    set c2 [expr {$d2 / ($xs_sd ** 2)}]
    set c1 [expr {$d1 / $xs_sd - 2.0 * $d2 * $xm / ($xs_sd ** 2)}]
    set c0 [expr {$d0 - $d1 * $xm / $xs_sd + $d2 * $xm * $xm / ($xs_sd ** 2)}]
    set ss 0.0
    foreach x $xs y $ys {
        set ss [expr {$ss + ($y - ($c0 + $c1 * $x + $c2 * $x * $x)) ** 2}]
    }
    return [list $c0 $c1 $c2 [expr {$ss / ($n - 3)}]]
}

# Solve a 3x3 system by Gaussian elimination with partial pivoting.
proc fit::solve3 {a b} {
    for {set i 0} {$i < 3} {incr i} {
        lset a $i [concat [lindex $a $i] [list [lindex $b $i]]]
    }
    for {set c 0} {$c < 3} {incr c} {
        set p $c
        for {set r [expr {$c + 1}]} {$r < 3} {incr r} {
            if {abs([lindex $a $r $c]) > abs([lindex $a $p $c])} { set p $r }
        }
        if {abs([lindex $a $p $c]) < 1e-300} {
            util::fail "quadratic fit: singular normal equations"
        }
        set tmp [lindex $a $c]; lset a $c [lindex $a $p]; lset a $p $tmp
        for {set r 0} {$r < 3} {incr r} {
            if {$r == $c} continue
            set f [expr {[lindex $a $r $c] / [lindex $a $c $c]}]
            for {set k $c} {$k < 4} {incr k} {
                lset a $r $k [expr {[lindex $a $r $k] - $f * [lindex $a $c $k]}]
            }
        }
    }
    return [lmap i {0 1 2} {expr {[lindex $a $i 3] / [lindex $a $i $i]}}]
}

# Mean and sample standard deviation (n - 1) of a list of at least 2.
proc fit::mean_sd {values} {
    set n [llength $values]
    if {$n < 2} {
        util::fail "standard deviation of $n values"
    }
    set m [util::mean $values]
    set ss 0.0
    foreach v $values { set ss [expr {$ss + ($v - $m) ** 2}] }
    return [list $m [expr {sqrt($ss / ($n - 1))}]]
}
