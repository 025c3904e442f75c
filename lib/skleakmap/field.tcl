# Site positions and Dmax are in um. The draws carry the `_um` names of the
# plan, but their unit is that of sigma_L (the fitted form's dL unit).

namespace eval field {
    # The Cholesky guard: a pivot within this fraction of its diagonal
    # entry is round-off of a semi-definite matrix; below minus it, the
    # matrix is indefinite.
    variable pivot_tol 1e-12
    # Asymmetry allowed between A(i,j) and A(j,i), relative to
    # sqrt(A(i,i) A(j,j)): only the lower triangle is read.
    variable symmetry_tol 1e-9
    # The factor is O(n^3) in Tcl: 0.36 s at 256 sites, 6.4 s at 576
    # (architecture section 9); larger site sets are refused by count.
    variable max_sites 1500
}

# SITES
# Centres of a rows x cols grid of pitch w_um (x, along a row) by h_um (y),
# the first site's corner at the origin: site (r, c) is at
# ((c + 0.5) w, (r + 0.5) h) and has index r * cols + c (row-major: row 0
# from column 0 to cols-1, then row 1, ...), the order of every per-site
# list of this part.
proc field::sites {rows cols w_um h_um} {
    foreach {name v} [list rows $rows cols $cols] {
        if {![string is integer -strict $v] || $v < 1} {
            util::fail "field sites: $name '$v' is not a whole number of at least 1"
        }
    }
    foreach {name v} [list w_um $w_um h_um $h_um] {
        util::real $v "field sites: $name"
        if {$v <= 0} {
            util::fail "field sites: $name '$v' is not above 0"
        }
    }
    set out {}
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {($r + 0.5) * $h_um}]
        for {set c 0} {$c < $cols} {incr c} {
            lappend out [list [expr {($c + 0.5) * $w_um}] $y]
        }
    }
    return $out
}

# CHOLESKY
# The lower factor of a symmetric positive semi-definite matrix (a list of
# rows). Returns {L rows zero_pivots N}: L as a square list of rows with
# zeros above the diagonal, and the count of pivots taken as zero.
#
# Row by row (Cholesky-Banachiewicz): L(i,j) = (A(i,j) - sum_k<j L(i,k)
# L(j,k)) / L(j,j), pivot d(i) = A(i,i) - sum_k<i L(i,k)^2. The strict
# lower part of each finished row is kept apart so that the inner sum is
# one foreach over two lists of equal length.
#
# The guard, with tol = pivot_tol x A(i,i):
#   d < -tol          the matrix is indefinite: fails naming the row.
#   |d| <= tol        round-off of a semi-definite matrix (rho_wd's
#                     spherical model on a grid can be singular to
#                     round-off): L(i,i) = 0 and column i is skipped
#                     (L(k,i) = 0 below it), counted in zero_pivots. A tiny
#                     positive pivot is taken as zero too: dividing by its
#                     square root would blow round-off up into the column.
#                     In a semi-definite matrix the rest of that column of
#                     the Schur complement is zero as well; an entry above
#                     sqrt(pivot_tol) x sqrt(A(k,k) A(i,i)) shows the matrix
#                     indefinite (e.g. {{0 1} {1 0}}) and fails naming row k.
#   d > tol           L(i,i) = sqrt(d).
# Rows are named from 1 in messages.
proc field::cholesky {matrix} {
    variable pivot_tol
    set a [field::check_matrix $matrix]
    set n [llength $a]
    set off_tol [expr {sqrt($pivot_tol)}]
    set zero_pivots 0
    set zero_cols {}
    # lower(j): the strict lower part of row j, L(j,0..j-1); diag(j): L(j,j).
    set lower {}
    set diag {}
    for {set i 0} {$i < $n} {incr i} {
        set arow [lindex $a $i]
        set aii [lindex $arow $i]
        set li {}
        for {set j 0} {$j < $i} {incr j} {
            set s 0.0
            foreach x $li y [lindex $lower $j] {
                set s [expr {$s + $x * $y}]
            }
            set num [expr {[lindex $arow $j] - $s}]
            set ljj [lindex $diag $j]
            if {$ljj == 0.0} {
                # A skipped column: its Schur entries must be round-off.
                if {abs($num) > $off_tol * sqrt(abs($aii * [lindex $a $j $j]))} {
                    util::fail "cholesky: matrix not positive semi-definite at row [expr {$i + 1}] of $n (zero pivot of row [expr {$j + 1}] with off-diagonal remainder $num)"
                }
                lappend li 0.0
            } else {
                lappend li [expr {$num / $ljj}]
            }
        }
        set d $aii
        foreach x $li {
            set d [expr {$d - $x * $x}]
        }
        set tol [expr {$pivot_tol * abs($aii)}]
        if {$d < -$tol} {
            util::fail "cholesky: matrix not positive semi-definite at row [expr {$i + 1}] of $n (pivot $d)"
        }
        if {$d <= $tol} {
            lappend diag 0.0
            incr zero_pivots
        } else {
            lappend diag [expr {sqrt($d)}]
        }
        lappend lower $li
    }
    set L {}
    for {set i 0} {$i < $n} {incr i} {
        set row [lindex $lower $i]
        lappend row [lindex $diag $i]
        for {set k [expr {$i + 1}]} {$k < $n} {incr k} {
            lappend row 0.0
        }
        lappend L $row
    }
    return [dict create L $L rows $n zero_pivots $zero_pivots]
}

# A square, numeric, symmetric matrix with a non-negative diagonal, or the
# refusal naming the first fault. Every entry is tested inline (a call of
# util::real an entry would cost a quarter of the factor at 256 sites):
# a double string holding an n is nan or inf.
proc field::check_matrix {matrix} {
    variable symmetry_tol
    if {[catch {llength $matrix} n]} {
        util::fail "cholesky: the matrix is not a list of rows"
    }
    if {$n == 0} {
        util::fail "cholesky: the matrix is empty"
    }
    set i 0
    foreach row $matrix {
        incr i
        if {[catch {llength $row} m]} {
            util::fail "cholesky: row $i is not a list"
        }
        if {$m != $n} {
            util::fail "cholesky: row $i has $m entries in a matrix of $n rows (not square)"
        }
        foreach v $row {
            if {![string is double -strict $v] || [string match -nocase *n* $v]} {
                util::real $v "cholesky: row $i"
            }
        }
    }
    for {set i 0} {$i < $n} {incr i} {
        set aii [lindex $matrix $i $i]
        if {$aii < 0} {
            util::fail "cholesky: matrix not positive semi-definite at row [expr {$i + 1}] of $n (diagonal $aii)"
        }
        for {set j 0} {$j < $i} {incr j} {
            set x [lindex $matrix $i $j]
            set y [lindex $matrix $j $i]
            if {$x != $y && abs($x - $y) > $symmetry_tol * sqrt($aii * [lindex $matrix $j $j])} {
                util::fail "cholesky: matrix not symmetric at row [expr {$i + 1}], column [expr {$j + 1}] ($x against $y)"
            }
        }
    }
    return $matrix
}

# THE FACTOR OF ONE RUN
# The Cholesky factor of rho_wd over a site list ({x_um y_um} pairs, the
# order of every per-site list that follows). Returns the cholesky dict
# with sites and dmax_um added; build it once a run and pass it to every
# field::sample.
proc field::factor {sites dmax_um} {
    variable max_sites
    util::real $dmax_um "field factor: Dmax_um"
    if {$dmax_um <= 0} {
        util::fail "field factor: Dmax_um '$dmax_um' is not above 0"
    }
    if {[catch {llength $sites} n] || $n == 0} {
        util::fail "field factor: no sites"
    }
    if {$n > $max_sites} {
        util::fail "field factor: $n sites, over the limit of $max_sites for a Cholesky factor in Tcl"
    }
    set xs {}
    set ys {}
    set k 0
    foreach s $sites {
        incr k
        if {[catch {llength $s} m] || $m != 2} {
            util::fail "field factor: site $k '$s' is not a pair {x_um y_um}"
        }
        lappend xs [util::real [lindex $s 0] "field factor: site $k x_um"]
        lappend ys [util::real [lindex $s 1] "field factor: site $k y_um"]
    }
    # The lower triangle by rho_wd, the upper one mirrored from it.
    set rho {}
    for {set i 0} {$i < $n} {incr i} {
        set xi [lindex $xs $i]
        set yi [lindex $ys $i]
        set row {}
        for {set j 0} {$j < $i} {incr j} {
            lappend row [lindex $rho $j $i]
        }
        foreach xj [lrange $xs $i end] yj [lrange $ys $i end] {
            lappend row [estimator::rho_wd [expr {hypot($xi - $xj, $yi - $yj)}] $dmax_um]
        }
        lappend rho $row
    }
    set f [field::cholesky $rho]
    dict set f sites $sites
    dict set f dmax_um $dmax_um
    return $f
}

# D2D AND WID
# The split of sigma_L into its D2D and WID parts: s_dd^2 = share sigma_L^2,
# s_wd^2 = (1 - share) sigma_L^2. Returns {s_dd s_wd}.
proc field::split {sigma_L d2d_share} {
    util::real $sigma_L "field split: sigma_L"
    util::real $d2d_share "field split: d2d_share"
    if {$sigma_L < 0} {
        util::fail "field split: sigma_L '$sigma_L' is negative"
    }
    if {$d2d_share < 0 || $d2d_share > 1} {
        util::fail "field split: d2d_share '$d2d_share' is outside \[0, 1\]"
    }
    return [list [expr {sqrt($d2d_share) * $sigma_L}] [expr {sqrt(1.0 - $d2d_share) * $sigma_L}]]
}

# One sample from the generator in genVar: {d2d_um wid_list_um dl_list_um}.
# Draw order: z0 (the D2D draw) first, then z_1 .. z_n, one a site in the
# factor's site order; d2d = s_dd z0, wid = s_wd L z, dl_i = d2d + wid_i.
proc field::sample {genVar factor s_dd s_wd} {
    upvar 1 $genVar gen
    if {[catch {dict get $factor L} L]} {
        util::fail "field sample: the factor has no L (build it with field::factor)"
    }
    util::real $s_dd "field sample: s_dd"
    util::real $s_wd "field sample: s_wd"
    if {$s_dd < 0 || $s_wd < 0} {
        util::fail "field sample: s_dd '$s_dd' and s_wd '$s_wd' must not be negative"
    }
    set d2d [expr {$s_dd * [rng::normal gen]}]
    set z [rng::normals gen [llength $L] 1.0]
    set wid {}
    set dl {}
    set i 0
    foreach row $L {
        # Row i of L is zero beyond column i: only z_0..z_i count.
        set s 0.0
        foreach l [lrange $row 0 $i] x $z {
            if {$l eq ""} break
            set s [expr {$s + $l * $x}]
        }
        set w [expr {$s_wd * $s}]
        lappend wid $w
        lappend dl [expr {$d2d + $w}]
        incr i
    }
    return [list $d2d $wid $dl]
}

# n samples from a fresh generator of the seed, drawn one after another from
# that one stream (sample k takes the draws after sample k-1's).
proc field::samples {seed n factor s_dd s_wd} {
    if {![string is integer -strict $n] || $n < 0} {
        util::fail "field samples: n '$n' is not a whole number of at least 0"
    }
    set gen [rng::make $seed]
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        lappend out [field::sample gen $factor $s_dd $s_wd]
    }
    return $out
}

# THE DIE-WIDE THRESHOLD, DRAWN
# One draw of the die-wide threshold from the generator in genVar: one
# standard normal a process variable, in the order the families of vtd
# (bitcell::vt_d2d: family -> {var b a} or {}) first name it, and each
# family's shift b z + a z^2 of its variable's z (V); a family without one
# takes 0. Every device of a family takes its family's shift.
proc field::vt_draw {genVar vtd} {
    upvar 1 $genVar gen
    set z [dict create]
    dict for {f t} $vtd {
        if {[llength $t] && ![dict exists $z [lindex $t 0]]} {
            dict set z [lindex $t 0] [rng::normal gen]
        }
    }
    return [dict map {f t} $vtd {
        if {![llength $t]} {
            expr {0.0}
        } else {
            lassign $t var b a
            set x [dict get $z $var]
            expr {$b * $x + $a * $x * $x}
        }
    }]
}
