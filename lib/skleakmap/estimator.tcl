# The random-gate estimator of "Modeling and Estimation of Full-Chip Leakage
# Current Considering Within-Die Correlation" (DAC 2007), sections 2.1 to 3.2.
# Lengths are in um; dL and leakage take the units of the fitted form, and
# sigma_L must be in the same unit as dL.

namespace eval estimator {
    # Gauss-Hermite order of the C(rho) table: exact for polynomials of
    # degree 79 in each normal variable.
    variable gh_order 40
    # The C(rho) table: this many equal intervals from s_dd^2/s_L^2 to 1.
    variable table_intervals 32
    # the estimate by regions' pair moments and closed-form cross moments,
    # by their arguments (estimator::pair_moments, fitted_pair_table)
    variable pair_cache
    array set pair_cache {}
    variable fitted_cache
    array set fitted_cache {}
    # Composite Gauss-Legendre: panels and nodes a panel of the integral forms.
    variable polar_panels 64
    variable double_panels 12
    variable gl_nodes 8
    # A3's limit, the specification's: polar within 0.1% of the double integral.
    variable a3_limit 0.001
    # The regions' limit, the specification's: their variance within 2% of
    # the leaves' at their own positions.
    variable regions_limit 0.02
    # Rules by kind and order, built once; C(rho) tables by their inputs.
    variable rules [dict create]
    variable tables [dict create]
}

# QUADRATURE RULES
# Gauss-Hermite nodes and weights for the weight exp(-t^2) on the real line:
# {nodes weights}. Newton's method on the orthonormal Hermite recurrence
# with the starting guesses of Numerical Recipes' gauher; each root is
# polished until its step is below 1e-14 relative.
proc estimator::gauss_hermite {n} {
    variable rules
    if {![string is integer -strict $n] || $n < 2 || $n > 200} {
        util::fail "Gauss-Hermite order '$n': a whole number from 2 to 200 is needed"
    }
    if {[dict exists $rules gh$n]} {
        return [dict get $rules gh$n]
    }
    set pim4 [expr {pow(acos(-1.0), -0.25)}]
    set x [lrepeat $n 0.0]
    set w [lrepeat $n 0.0]
    set m [expr {($n + 1) / 2}]
    set z 0.0
    for {set i 0} {$i < $m} {incr i} {
        switch -- $i {
            0 { set z [expr {sqrt(2.0 * $n + 1) - 1.85575 * pow(2.0 * $n + 1, -1.0 / 6.0)}] }
            1 { set z [expr {$z - 1.14 * pow($n, 0.426) / $z}] }
            2 { set z [expr {1.86 * $z - 0.86 * [lindex $x 0]}] }
            3 { set z [expr {1.91 * $z - 0.91 * [lindex $x 1]}] }
            default { set z [expr {2.0 * $z - [lindex $x [expr {$i - 2}]]}] }
        }
        set done 0
        for {set it 0} {$it < 100} {incr it} {
            set p1 $pim4
            set p2 0.0
            for {set j 1} {$j <= $n} {incr j} {
                set p3 $p2
                set p2 $p1
                set p1 [expr {$z * sqrt(2.0 / $j) * $p2 - sqrt(($j - 1.0) / $j) * $p3}]
            }
            set pp [expr {sqrt(2.0 * $n) * $p2}]
            set z1 $z
            set z [expr {$z1 - $p1 / $pp}]
            if {abs($z - $z1) <= 1e-14 * max(1.0, abs($z))} {
                set done 1
                break
            }
        }
        if {!$done} {
            util::fail "Gauss-Hermite order $n: Newton's method did not settle root [expr {$i + 1}]"
        }
        lset x $i $z
        lset x [expr {$n - 1 - $i}] [expr {-$z}]
        set wi [expr {2.0 / ($pp * $pp)}]
        lset w $i $wi
        lset w [expr {$n - 1 - $i}] $wi
    }
    dict set rules gh$n [list $x $w]
    return [list $x $w]
}

# Standard-normal form of the rule: E[f(Z)], Z ~ N(0,1), is sum w f(z)
# with z = sqrt(2) t and w = weight / sqrt(pi).
proc estimator::normal_rule {n} {
    lassign [estimator::gauss_hermite $n] t wt
    set rt2 [expr {sqrt(2.0)}]
    set rpi [expr {sqrt(acos(-1.0))}]
    return [list [lmap v $t {expr {$rt2 * $v}}] [lmap v $wt {expr {$v / $rpi}}]]
}

# Gauss-Legendre nodes and weights on [-1, 1]: {nodes weights}; Newton on
# the Legendre recurrence from the guess cos(pi (i + 3/4) / (n + 1/2)).
proc estimator::gauss_legendre {n} {
    variable rules
    if {![string is integer -strict $n] || $n < 1 || $n > 200} {
        util::fail "Gauss-Legendre order '$n': a whole number from 1 to 200 is needed"
    }
    if {[dict exists $rules gl$n]} {
        return [dict get $rules gl$n]
    }
    set x [lrepeat $n 0.0]
    set w [lrepeat $n 0.0]
    set m [expr {($n + 1) / 2}]
    set pi [expr {acos(-1.0)}]
    for {set i 0} {$i < $m} {incr i} {
        set z [expr {cos($pi * ($i + 0.75) / ($n + 0.5))}]
        set done 0
        for {set it 0} {$it < 100} {incr it} {
            set p1 1.0
            set p2 0.0
            for {set j 1} {$j <= $n} {incr j} {
                set p3 $p2
                set p2 $p1
                set p1 [expr {((2.0 * $j - 1.0) * $z * $p2 - ($j - 1.0) * $p3) / $j}]
            }
            set pp [expr {$n * ($z * $p1 - $p2) / ($z * $z - 1.0)}]
            set z1 $z
            set z [expr {$z1 - $p1 / $pp}]
            if {abs($z - $z1) <= 1e-15} {
                set done 1
                break
            }
        }
        if {!$done} {
            util::fail "Gauss-Legendre order $n: Newton's method did not settle root [expr {$i + 1}]"
        }
        lset x $i [expr {-$z}]
        lset x [expr {$n - 1 - $i}] $z
        set wi [expr {2.0 / ((1.0 - $z * $z) * $pp * $pp)}]
        lset w $i $wi
        lset w [expr {$n - 1 - $i}] $wi
    }
    dict set rules gl$n [list $x $w]
    return [list $x $w]
}

# Composite Gauss-Legendre over the intervals between successive breaks
# (ascending), each cut into `panels` equal panels of q nodes: a flat list
# {x w x w ...}.
proc estimator::composite_nodes {breaks panels q} {
    lassign [estimator::gauss_legendre $q] gx gw
    set out {}
    foreach lo [lrange $breaks 0 end-1] hi [lrange $breaks 1 end] {
        if {$hi <= $lo} continue
        set h [expr {($hi - $lo) / double($panels)}]
        for {set p 0} {$p < $panels} {incr p} {
            set mid [expr {$lo + ($p + 0.5) * $h}]
            foreach t $gx wt $gw {
                lappend out [expr {$mid + 0.5 * $h * $t}] [expr {0.5 * $h * $wt}]
            }
        }
    }
    return $out
}

# FITTED FORM (PAPER SEC. 2.1.2, EQ. 1-4)
# E[X^t] = E[exp(t Y)] for X = a exp(b dL + c dL^2), dL ~ N(mu, sigma_L^2),
# in the stable form of architecture section 4 ("leakage model"):
#   Y = alpha + beta z + gamma z^2, z ~ N(0,1), with
#   alpha = ln a + b mu + c mu^2, beta = sigma_L (b + 2 c mu), gamma = c sigma_L^2,
#   E[exp(tY)] = (1 - 2 gamma t)^-1/2 exp(alpha t + beta^2 t^2 / (2 (1 - 2 gamma t))).
# It is the paper's eq. 3 with K1 = gamma, written without dividing by c
# (eq. 4's K2 and K3 carry 1/c and lose all digits as c goes to 0).
proc estimator::fitted_mgf {a b c mu sigma_L t} {
    foreach {name v} [list a $a b $b c $c mu $mu sigma_L $sigma_L t $t] {
        util::real $v "fitted form: $name"
    }
    if {$a <= 0} {
        util::fail "fitted form: a = $a; a leakage a exp(...) needs a > 0"
    }
    if {$sigma_L < 0} {
        util::fail "fitted form: sigma_L = $sigma_L is negative"
    }
    set alpha [expr {log($a) + $b * $mu + $c * $mu * $mu}]
    set beta [expr {$sigma_L * ($b + 2.0 * $c * $mu)}]
    set gamma [expr {$c * $sigma_L * $sigma_L}]
    set q [expr {1.0 - 2.0 * $gamma * $t}]
    if {$q <= 0} {
        util::fail [format "fitted form: 1 - 2 gamma t = %.6g is not positive (gamma = c sigma_L^2 = %s x %s^2 = %.6g, t = %s): E\[X^%s\] is infinite" $q $c $sigma_L $gamma $t $t]
    }
    return [expr {exp($alpha * $t + $beta * $beta * $t * $t / (2.0 * $q)) / sqrt($q)}]
}

# Mean (t = 1), second moment (t = 2) and sigma of the fitted form (eq. 1-2).
proc estimator::fitted_moments {a b c mu sigma_L} {
    set m1 [estimator::fitted_mgf $a $b $c $mu $sigma_L 1]
    set m2 [estimator::fitted_mgf $a $b $c $mu $sigma_L 2]
    set var [expr {$m2 - $m1 * $m1}]
    # Rounding may leave a tiny negative variance when sigma_L is 0; a
    # negative one past round-off is a fault, never a zero.
    if {$var < -1e-12 * $m2} {
        util::fail "fitted form: negative variance $var (second moment $m2, mean $m1)"
    }
    if {$var < 0} { set var 0.0 }
    return [dict create mean $m1 m2 $m2 sigma [expr {sqrt($var)}]]
}

# E[X_m(Z1) X_n(Z2)] of two fitted forms at two points whose dL are normal
# (mean mu, sd sigma_L) with correlation rho, in closed form: the paper's
# analytic mapping f_mn of sec. 2.1.3 before normalisation. With
# Z = mu + sigma_L x, x ~ N(0, R), R = [[1 rho] [rho 1]], the exponent is
# k + beta.x + x'G x with G = diag(gamma_m, gamma_n), and
#   E[exp(beta.x + x'G x)] = det(I - 2 R G)^-1/2 exp(beta' (I - 2 R G)^-1 R beta / 2).
proc estimator::fitted_cross_moment {fm fn mu sigma_L rho} {
    lassign $fm a1 b1 c1
    lassign $fn a2 b2 c2
    set k [expr {log($a1) + $b1 * $mu + $c1 * $mu * $mu + log($a2) + $b2 * $mu + $c2 * $mu * $mu}]
    set p1 [expr {$sigma_L * ($b1 + 2.0 * $c1 * $mu)}]
    set p2 [expr {$sigma_L * ($b2 + 2.0 * $c2 * $mu)}]
    set g1 [expr {$c1 * $sigma_L * $sigma_L}]
    set g2 [expr {$c2 * $sigma_L * $sigma_L}]
    # M = I - 2 R G
    set m11 [expr {1.0 - 2.0 * $g1}]
    set m12 [expr {-2.0 * $rho * $g2}]
    set m21 [expr {-2.0 * $rho * $g1}]
    set m22 [expr {1.0 - 2.0 * $g2}]
    set det [expr {$m11 * $m22 - $m12 * $m21}]
    if {$det <= 0 || $m11 <= 0 || $m22 <= 0} {
        util::fail "fitted cross moment: det(I - 2 R G) = $det is not positive (gamma $g1, $g2; rho $rho): the moment is infinite"
    }
    # S = M^-1 R
    set i11 [expr {$m22 / $det}]
    set i12 [expr {-$m12 / $det}]
    set i21 [expr {-$m21 / $det}]
    set i22 [expr {$m11 / $det}]
    set s11 [expr {$i11 + $i12 * $rho}]
    set s12 [expr {$i11 * $rho + $i12}]
    set s21 [expr {$i21 + $i22 * $rho}]
    set s22 [expr {$i21 * $rho + $i22}]
    set quad [expr {$p1 * ($s11 * $p1 + $s12 * $p2) + $p2 * ($s21 * $p1 + $s22 * $p2)}]
    return [expr {exp($k + 0.5 * $quad) / sqrt($det)}]
}

# RANDOM GATE (PAPER SEC. 2.2.2, EQ. 6-8)
# kinds: a list of {alpha mu sigma}. Returns {mu sigma2 m2}:
# mu_XI = sum alpha_i mu_i (eq. 7), E[X_I^2] = sum alpha_i (sigma_i^2 + mu_i^2)
# (eq. 8), sigma_XI^2 = E[X_I^2] - mu_XI^2.
proc estimator::rg_moments {kinds} {
    set mu 0.0
    set m2 0.0
    foreach k $kinds {
        lassign $k alpha m s
        set mu [expr {$mu + $alpha * $m}]
        set m2 [expr {$m2 + $alpha * ($s * $s + $m * $m)}]
    }
    set var [expr {$m2 - $mu * $mu}]
    if {$var < 0} { set var 0.0 }
    return [dict create mu $mu sigma2 $var m2 $m2]
}

# C(RHO): COVARIANCE OF THE MIXED CONDITIONAL MEAN (EQ. 9-11)
#
# For sites li != lj the paper's eq. 9 gives C_XI = sum_m sum_n alpha_m
# alpha_n C_mn(li, lj). Given dL at both sites, the two cells' leakages are
# independent (their Vt draws are), so C_mn = Cov(E[X_m | dL_i], E[X_n | dL_j]),
# and the double sum, being bilinear, is the covariance of one function,
#   Xbar(dL) = sum_m alpha_m E[X_m | dL],
# at two points whose dL correlate by rho_L.
#
# terms: a list of {alpha form data}; form "fitted" with data {a b c}
# (E[X | dL] = a exp(b dL + c dL^2)), or form "cmean" with data a Tcl
# command prefix called with one more word, dL, returning E[X | dL].

proc estimator::xbar {terms dl} {
    set s 0.0
    foreach t $terms {
        lassign $t alpha form data
        if {$form eq "fitted"} {
            lassign $data a b c
            set s [expr {$s + $alpha * $a * exp($b * $dl + $c * $dl * $dl)}]
        } else {
            set v [uplevel #0 [linsert $data end $dl]]
            if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
                util::fail "conditional mean '$data' at dL = $dl gave '$v', which is not a finite number"
            }
            set s [expr {$s + $alpha * $v}]
        }
    }
    return $s
}

# C(rho) by 2-D Gauss-Hermite of the given order: with x1, x2 iid N(0,1),
# Z1 = mu + sigma_L x1 and Z2 = mu + sigma_L (rho x1 + sqrt(1 - rho^2) x2)
# correlate by rho; C = E[(Xbar(Z1) - m)(Xbar(Z2) - m)], m = E[Xbar] by the
# same 1-D rule (centring first keeps C(0) at zero to rounding).
proc estimator::c_direct {terms mu sigma_L rho {order ""}} {
    variable gh_order
    if {$order eq ""} { set order $gh_order }
    util::real $rho "C(rho): rho"
    if {$rho < -1.0 || $rho > 1.0} {
        util::fail "C(rho): rho = $rho lies outside \[-1, 1\]"
    }
    lassign [estimator::normal_rule $order] z w
    set f1 [lmap x $z {estimator::xbar $terms [expr {$mu + $sigma_L * $x}]}]
    set m 0.0
    foreach f $f1 wt $w { set m [expr {$m + $wt * $f}] }
    set sq [expr {sqrt(max(0.0, 1.0 - $rho * $rho))}]
    set c 0.0
    foreach x1 $z wt1 $w f $f1 {
        set inner 0.0
        foreach x2 $z wt2 $w {
            set d [expr {$mu + $sigma_L * ($rho * $x1 + $sq * $x2)}]
            set inner [expr {$inner + $wt2 * ([estimator::xbar $terms $d] - $m)}]
        }
        set c [expr {$c + $wt1 * ($f - $m) * $inner}]
    }
    return $c
}

# The same C(rho) by composite Simpson in both variables over [-L, L] with
# `intervals` (even) steps a side: the independent quadrature the table is
# checked against (a different rule, not a different order of the same one).
proc estimator::c_simpson {terms mu sigma_L rho {half_width 10.0} {intervals 200}} {
    if {$rho < -1.0 || $rho > 1.0} {
        util::fail "C(rho): rho = $rho lies outside \[-1, 1\]"
    }
    set h [expr {2.0 * $half_width / $intervals}]
    set x {}
    set w {}
    set norm [expr {1.0 / sqrt(2.0 * acos(-1.0))}]
    for {set i 0} {$i <= $intervals} {incr i} {
        set xi [expr {-$half_width + $i * $h}]
        set s [expr {($i == 0 || $i == $intervals) ? 1.0 : (($i % 2) ? 4.0 : 2.0)}]
        lappend x $xi
        lappend w [expr {$s * $h / 3.0 * $norm * exp(-0.5 * $xi * $xi)}]
    }
    set f1 [lmap xi $x {estimator::xbar $terms [expr {$mu + $sigma_L * $xi}]}]
    set m 0.0
    foreach f $f1 wt $w { set m [expr {$m + $wt * $f}] }
    set sq [expr {sqrt(max(0.0, 1.0 - $rho * $rho))}]
    set c 0.0
    foreach x1 $x wt1 $w f $f1 {
        set inner 0.0
        foreach x2 $x wt2 $w {
            set inner [expr {$inner + $wt2 * ([estimator::xbar $terms [expr {$mu + $sigma_L * ($rho * $x1 + $sq * $x2)}]] - $m)}]
        }
        set c [expr {$c + $wt1 * ($f - $m) * $inner}]
    }
    return $c
}

# TABLES AND THEIR INTERPOLATION
#
# A table is the dict {x0 h values cubics} of values at x0, x0 + h, ...,
# x0 + K h. Interpolation: piecewise cubic Lagrange through four grid
# points around x: in interval i (from node i to i+1) the nodes i-1 to i+2,
# and in the first and last intervals the first or last four nodes. It
# reproduces a cubic exactly; its error is O(h^4). Each interval's cubic
# is kept as coefficients in f = (x - x_i) / h, f in [0, 1], so that a
# value costs one Horner step. With K = 0 the table is one value (rho's
# whole range is one point: D2D share 1).

proc estimator::table_make {x0 h values} {
    set k [expr {[llength $values] - 1}]
    if {$k != 0 && $k < 3} {
        util::fail "table: [llength $values] values; cubic interpolation needs one or at least four"
    }
    set cubics {}
    for {set i 0} {$i < $k} {incr i} {
        set j [expr {min(max($i - 1, 0), $k - 3)}]
        lassign [lrange $values $j [expr {$j + 3}]] v0 v1 v2 v3
        # Newton form through s = 0..3, then its monomial coefficients in s.
        set d1 [expr {$v1 - $v0}]
        set d2 [expr {($v2 - 2.0 * $v1 + $v0) / 2.0}]
        set d3 [expr {($v3 - 3.0 * $v2 + 3.0 * $v1 - $v0) / 6.0}]
        set b1 [expr {$d1 - $d2 + 2.0 * $d3}]
        set b2 [expr {$d2 - 3.0 * $d3}]
        set b3 $d3
        # Taylor coefficients at s = o, the interval's start (f = s - o).
        set o [expr {double($i - $j)}]
        lappend cubics [list [expr {$v0 + $o * ($b1 + $o * ($b2 + $o * $b3))}] \
            [expr {$b1 + $o * (2.0 * $b2 + 3.0 * $b3 * $o)}] \
            [expr {$b2 + 3.0 * $b3 * $o}] $b3]
    }
    return [dict create x0 $x0 h $h values $values cubics $cubics]
}

proc estimator::table_value {table x} {
    set x0 [dict get $table x0]
    set h [dict get $table h]
    set v [dict get $table values]
    set k [expr {[llength $v] - 1}]
    set x1 [expr {$x0 + $k * $h}]
    # Round-off of a grid end computed elsewhere is allowed for, no more.
    set eps [expr {1e-12 * max(1.0, abs($x0), abs($x1))}]
    if {![string is double -strict $x] || $x < $x0 - $eps || $x > $x1 + $eps} {
        util::fail "table: x = $x lies outside the table's range \[$x0, $x1\]"
    }
    if {$k == 0} {
        return [lindex $v 0]
    }
    set t [expr {max(0.0, ($x - $x0) / $h)}]
    set i [expr {min(int($t), $k - 1)}]
    set f [expr {$t - $i}]
    lassign [lindex [dict get $table cubics] $i] c0 c1 c2 c3
    return [expr {$c0 + $f * ($c1 + $f * ($c2 + $f * $c3))}]
}

# The C(rho) table of one run: C on `intervals` + 1 equal steps of rho from
# rho_min (= s_dd^2 / s_L^2, the least rho_L any two sites reach) to 1.
proc estimator::c_table {terms mu sigma_L rho_min {intervals ""}} {
    variable table_intervals
    variable tables
    if {$intervals eq ""} { set intervals $table_intervals }
    # Once per run: a table asked for again with the same inputs is reused
    # (the A3 cases share four).
    set key [list $terms $mu $sigma_L $rho_min $intervals]
    if {[dict exists $tables $key]} {
        return [dict get $tables $key]
    }
    if {[dict size $tables] >= 16} {
        set tables [dict create]
    }
    set table [estimator::c_table_build $terms $mu $sigma_L $rho_min $intervals]
    dict set tables $key $table
    return $table
}

proc estimator::c_table_build {terms mu sigma_L rho_min intervals} {
    if {$rho_min < -1.0 || $rho_min > 1.0} {
        util::fail "C(rho) table: rho_min = $rho_min lies outside \[-1, 1\]"
    }
    if {1.0 - $rho_min < 1e-12} {
        return [estimator::table_make 1.0 0.0 [list [estimator::c_direct $terms $mu $sigma_L 1.0]]]
    }
    set h [expr {(1.0 - $rho_min) / $intervals}]
    set values {}
    for {set i 0} {$i <= $intervals} {incr i} {
        set rho [expr {$i == $intervals ? 1.0 : $rho_min + $i * $h}]
        lappend values [estimator::c_direct $terms $mu $sigma_L $rho]
    }
    return [estimator::table_make $rho_min $h $values]
}

# CORRELATION (ARCHITECTURE SEC. 4, "VARIATION" AND "ESTIMATOR")
# WID correlation: the spherical model of range Dmax, zero at and beyond it.
proc estimator::rho_wd {r_um dmax_um} {
    if {$r_um >= $dmax_um} {
        return 0.0
    }
    set u [expr {$r_um / $dmax_um}]
    return [expr {1.0 - 1.5 * $u + 0.5 * $u * $u * $u}]
}

# Channel-length correlation of two sites r apart, D2D and WID together:
# rho_L = (s_dd^2 + s_wd^2 rho_wd(r)) / s_L^2, with s_dd^2 / s_L^2 the D2D share.
proc estimator::rho_l {r_um dmax_um d2d_share} {
    return [expr {$d2d_share + (1.0 - $d2d_share) * [estimator::rho_wd $r_um $dmax_um]}]
}

# THE MODEL OF ONE RUN
#
# config (a dict; the `bin/skleakmap estimate CONFIG` file holds one):
#   sites      {rows R cols C pitch_um {w h}}   R x C sites, pitch w (along a
#                                               row, x) by h (y) in um
#   kinds      {NAME {alpha A mu M sigma S fitted {a b c}} NAME {alpha A mu M sigma S cmean CMD} ...}
#              alpha: frequency of use (they sum to 1, eq. 6); mu, sigma: the
#              kind's leakage mean and sd (from its Monte Carlo, Vt included);
#              fitted: E[X | dL] = a exp(b dL + c dL^2); cmean: a command prefix
#              giving E[X | dL]. A fitted kind may omit mu and sigma: they
#              are then the fitted form's moments (t = 1, 2).
#   sigma_L    sd of dL (the unit of the fitted form's dL)
#   d2d_share  s_dd^2 / s_L^2, from 0 to 1
#   Dmax_um    range of the spherical WID correlation, > 0
#   mu_L       (optional, default 0) mean of dL in the fitted form's unit
#   vt_nodes   (optional, in place of kinds) the die-wide threshold shift by
#              quadrature: {{WEIGHT KINDS} ...}, one entry a node, the
#              weights summing to 1, KINDS as above with each kind's figures
#              given the die-wide shift of that node (estimator::estimate)

proc estimator::need {dict key what} {
    if {![dict exists $dict $key]} {
        util::fail "$what: key '$key' is missing"
    }
    return [dict get $dict $key]
}

# The kinds of a config (estimator::model's kinds) read and checked:
# {terms rg sum_alpha_sigma}, terms for estimator::xbar, rg the {alpha mu
# sigma} of estimator::rg_moments.
proc estimator::parse_kinds {kinds mu_L sigma_L where} {
    if {[catch {dict size $kinds}] || [dict size $kinds] == 0} {
        util::fail "$where: kinds '$kinds' is not a non-empty dict"
    }
    set terms {}
    set rg {}
    set sum_alpha 0.0
    set sum_as 0.0
    dict for {name k} $kinds {
        set what "$where: kind $name"
        if {[catch {dict size $k}]} {
            util::fail "$what: '$k' is not a dict"
        }
        set alpha [util::real [estimator::need $k alpha $what] "$what: alpha"]
        if {$alpha < 0 || $alpha > 1} {
            util::fail "$what: alpha = $alpha lies outside \[0, 1\]"
        }
        if {[dict exists $k fitted] && [dict exists $k cmean]} {
            util::fail "$what: give one of 'fitted {a b c}' and 'cmean COMMAND'"
        }
        if {![dict exists $k fitted] && ![dict exists $k cmean]} {
            # a kind that leaks nothing (a leaf with no path from its
            # supply): in the mixture's moments, in no covariance
            set zero 1
            foreach key {mu sigma} {
                if {![dict exists $k $key] || ![string is double -strict [dict get $k $key]] || [dict get $k $key] != 0} {
                    set zero 0
                }
            }
            if {!$zero} {
                util::fail "$what: give one of 'fitted {a b c}' and 'cmean COMMAND', or mu 0 and sigma 0 for a kind that leaks nothing"
            }
            set mu 0.0
            set sigma 0.0
        } elseif {[dict exists $k fitted]} {
            set f [dict get $k fitted]
            if {[llength $f] != 3} {
                util::fail "$what: fitted '$f' needs three numbers a b c"
            }
            lassign $f a b c
            foreach n {a b c} { util::real [set $n] "$what: fitted $n" }
            # Also refuses a form whose second moment is infinite.
            set fm [estimator::fitted_moments $a $b $c $mu_L $sigma_L]
            lappend terms [list $alpha fitted [list $a $b $c]]
            set mu [expr {[dict exists $k mu] ? [dict get $k mu] : [dict get $fm mean]}]
            set sigma [expr {[dict exists $k sigma] ? [dict get $k sigma] : [dict get $fm sigma]}]
        } else {
            set cmd [dict get $k cmean]
            if {![llength $cmd] || [namespace eval :: [list info commands [lindex $cmd 0]]] eq ""} {
                util::fail "$what: cmean '$cmd' names no command"
            }
            lappend terms [list $alpha cmean $cmd]
            set mu [estimator::need $k mu $what]
            set sigma [estimator::need $k sigma $what]
        }
        util::real $mu "$what: mu"
        util::real $sigma "$what: sigma"
        if {$sigma < 0} {
            util::fail "$what: sigma = $sigma is negative"
        }
        foreach key [dict keys $k] {
            if {$key ni {alpha mu sigma fitted cmean}} {
                util::fail "$what: unknown key '$key'"
            }
        }
        lappend rg [list $alpha $mu $sigma]
        set sum_alpha [expr {$sum_alpha + $alpha}]
        set sum_as [expr {$sum_as + $alpha * $sigma}]
    }
    if {abs($sum_alpha - 1.0) > 1e-9} {
        util::fail "$where: the alphas sum to $sum_alpha, not 1 (paper eq. 6)"
    }
    return [list $terms $rg $sum_as]
}

proc estimator::model {config} {
    if {[catch {dict size $config}]} {
        util::fail "estimator config: not a dict"
    }
    set sites [estimator::need $config sites "estimator config"]
    if {[catch {dict size $sites}]} {
        util::fail "estimator config: sites '$sites' is not a dict"
    }
    set rows [estimator::need $sites rows "estimator config sites"]
    set cols [estimator::need $sites cols "estimator config sites"]
    foreach {name v} [list rows $rows cols $cols] {
        if {![string is wideinteger -strict $v] || $v < 1} {
            util::fail "estimator config: sites $name '$v' is not a whole number of at least 1"
        }
    }
    set pitch [estimator::need $sites pitch_um "estimator config sites"]
    if {[llength $pitch] != 2} {
        util::fail "estimator config: sites pitch_um '$pitch' needs two numbers, w and h"
    }
    lassign $pitch w h
    set w [util::real $w "estimator config: pitch w (um)"]
    set h [util::real $h "estimator config: pitch h (um)"]
    if {$w <= 0 || $h <= 0} {
        util::fail "estimator config: pitch_um {$w $h} must be positive"
    }
    set sigma_L [util::real [estimator::need $config sigma_L "estimator config"] "estimator config: sigma_L"]
    if {$sigma_L <= 0} {
        util::fail "estimator config: sigma_L = $sigma_L must be positive"
    }
    set share [util::real [estimator::need $config d2d_share "estimator config"] "estimator config: d2d_share"]
    if {$share < 0 || $share > 1} {
        util::fail "estimator config: d2d_share = $share lies outside \[0, 1\]"
    }
    set dmax [util::real [estimator::need $config Dmax_um "estimator config"] "estimator config: Dmax_um"]
    if {$dmax <= 0} {
        util::fail "estimator config: Dmax_um = $dmax must be positive"
    }
    set mu_L 0.0
    if {[dict exists $config mu_L]} {
        set mu_L [util::real [dict get $config mu_L] "estimator config: mu_L"]
    }
    foreach key [dict keys $config] {
        if {$key ni {sites kinds sigma_L d2d_share Dmax_um mu_L}} {
            util::fail "estimator config: unknown key '$key'"
        }
    }

    lassign [estimator::parse_kinds [estimator::need $config kinds "estimator config"] $mu_L $sigma_L "estimator config"] terms rg sum_as
    set m [estimator::rg_moments $rg]
    set n [expr {$rows * $cols}]
    set table [estimator::c_table $terms $mu_L $sigma_L $share]
    set W [expr {$cols * $w}]
    set H [expr {$rows * $h}]
    return [dict create rows $rows cols $cols n $n w_um $w h_um $h W_um $W H_um $H \
        a_site_um2 [expr {$w * $h}] dmax_um $dmax d2d_share $share \
        mu_L $mu_L sigma_L $sigma_L terms $terms \
        mu_xi [dict get $m mu] sigma2_xi [dict get $m sigma2] \
        c_table $table c0 [estimator::table_value $table $share] \
        sum_alpha_sigma $sum_as]
}

# The model with the paper's rho_mn = rho_L shortcut (sec. 3.1.2) in
# place of the exact C: C(rho) = rho (sum alpha_m sigma_m)^2 (eq. 10 with
# f_mn the identity), tabulated on the same grid.
proc estimator::shortcut_model {model} {
    set t [dict get $model c_table]
    set s2 [expr {[dict get $model sum_alpha_sigma] ** 2}]
    set x0 [dict get $t x0]
    set h [dict get $t h]
    set values {}
    for {set i 0} {$i < [llength [dict get $t values]]} {incr i} {
        lappend values [expr {($x0 + $i * $h) * $s2}]
    }
    set table [estimator::table_make $x0 $h $values]
    dict set model c_table $table
    dict set model c0 [estimator::table_value $table [dict get $model d2d_share]]
    return $model
}

# THE THREE FORMS OF VAR(TOTAL)
#
# Every form splits C(r) = C0 + (C(r) - C0), C0 = C(s_dd^2 / s_L^2), the
# covariance of two sites beyond Dmax; in the paper's terms rho_C = C0 /
# sigma_XI^2 and rho' = (C(r) - C0) / sigma_XI^2 (eq. 26). The constant part
# summed over all n^2 ordered pairs is n^2 C0, the D2D term below; the rest
# vanishes at and beyond Dmax.

# The constant (D2D) part of Var(total): n^2 sigma_XI^2 rho_C = n^2 C0.
proc estimator::d2d_part {n c0} {
    return [expr {double($n) * double($n) * $c0}]
}

# (a) The O(n) sum (paper eq. 17), exact on the grid, diagonal included:
#   Var = sum_{dx,dy} (cols - |dx|)(rows - |dy|) C(dx, dy), C(0,0) = sigma_XI^2,
# written as n (sigma_XI^2 - C0) + sum_{(dx,dy) != 0, r < Dmax} count (C(r) - C0)
# + n^2 C0, since the counts over all offsets add to n^2. Offsets with
# dx, dy >= 0 stand for their mirror images (factor 2 for each non-zero one).
proc estimator::on_variance {model} {
    dict with model {}
    set x0 [dict get $c_table x0]
    set th [dict get $c_table h]
    set cubics [dict get $c_table cubics]
    set k [llength $cubics]
    set sum 0.0
    if {$k > 0} {
        set kl [expr {$k - 1}]
        for {set dy 0} {$dy < $rows} {incr dy} {
            set y [expr {$dy * $h_um}]
            if {$y >= $dmax_um} break
            set y2 [expr {$y * $y}]
            set part 0.0
            for {set dx 0} {$dx < $cols} {incr dx} {
                set x [expr {$dx * $w_um}]
                set r [expr {sqrt($x * $x + $y2)}]
                if {$r >= $dmax_um} break
                if {$dx == 0 && $dy == 0} continue
                # rho_L(r) and the table's cubic, written out: this loop is
                # the 10^5-site budget.
                set u [expr {$r / $dmax_um}]
                set t [expr {($d2d_share + (1.0 - $d2d_share) * (1.0 - 1.5 * $u + 0.5 * $u * $u * $u) - $x0) / $th}]
                set i [expr {int($t)}]
                if {$i > $kl} { set i $kl } elseif {$i < 0} { set i 0 }
                set f [expr {$t - $i}]
                lassign [lindex $cubics $i] c0_ c1_ c2_ c3_
                set part [expr {$part + ($dx ? 2.0 : 1.0) * ($cols - $dx) * ($c0_ + $f * ($c1_ + $f * ($c2_ + $f * $c3_)) - $c0)}]
            }
            set sum [expr {$sum + ($dy ? 2.0 : 1.0) * ($rows - $dy) * $part}]
        }
    }
    set diag [expr {$n * ($sigma2_xi - $c0)}]
    set d2d [estimator::d2d_part $n $c0]
    return [dict create var [expr {$diag + $sum + $d2d}] diagonal $diag wid $sum d2d $d2d]
}

# C(r) - C0 at distance r: the integrand's correlation part.
proc estimator::c_excess {model r_um} {
    set rho [estimator::rho_l $r_um [dict get $model dmax_um] [dict get $model d2d_share]]
    return [expr {[estimator::table_value [dict get $model c_table] $rho] - [dict get $model c0]}]
}

# (b) The rectangular double integral (paper eq. 19-20). With x = i w,
# y = j h the counts of eq. 17 are (W - |x|)(H - |y|) / A_site and the sum
# over the lattice is 1/A_site times the integral over the plane, so
#   Var ~ (1/A_site^2) int_-W^W int_-H^H (W-|x|)(H-|y|) C(r) dy dx
#       = (4/A_site^2) int_0^W int_0^H (W-x)(H-y) C(r) dy dx       (eq. 20)
# The constant C0 integrates to (4/A_site^2) C0 W^2 H^2 / 4 = n^2 C0; the
# excess C(r) - C0 is zero outside the quarter disc r < Dmax, so the inner
# integral runs to min(H, sqrt(Dmax^2 - x^2)) and the outer to min(W, Dmax),
# each by composite Gauss-Legendre; the diagonal is dropped (large-n form).
proc estimator::double_variance {model} {
    variable double_panels
    variable gl_nodes
    dict with model {}
    set xmax [expr {min($W_um, $dmax_um)}]
    set breaks [list 0.0]
    # Where the inner limit turns from H to the circle: a kink of the
    # outer integrand, kept on a panel edge.
    if {$dmax_um > $H_um} {
        set xk [expr {sqrt($dmax_um * $dmax_um - $H_um * $H_um)}]
        if {$xk < $xmax} { lappend breaks $xk }
    }
    lappend breaks $xmax
    set outer [estimator::composite_nodes $breaks $double_panels $gl_nodes]
    set unit [estimator::composite_nodes {0.0 1.0} $double_panels $gl_nodes]
    set x0 [dict get $c_table x0]
    set th [dict get $c_table h]
    set cubics [dict get $c_table cubics]
    set kl [expr {[llength $cubics] - 1}]
    set sum 0.0
    if {$kl >= 0} {
        foreach {x wx} $outer {
            set ymax [expr {min($H_um, sqrt(max(0.0, $dmax_um * $dmax_um - $x * $x)))}]
            set inner 0.0
            foreach {v wv} $unit {
                set y [expr {$ymax * $v}]
                # C(r) - C0 as in c_excess, written out (this loop is most of A3's time).
                set u [expr {min(1.0, sqrt($x * $x + $y * $y) / $dmax_um)}]
                set t [expr {($d2d_share + (1.0 - $d2d_share) * (1.0 - 1.5 * $u + 0.5 * $u * $u * $u) - $x0) / $th}]
                set i [expr {int($t)}]
                if {$i > $kl} { set i $kl } elseif {$i < 0} { set i 0 }
                set f [expr {$t - $i}]
                lassign [lindex $cubics $i] c0_ c1_ c2_ c3_
                set inner [expr {$inner + $wv * ($H_um - $y) * ($c0_ + $f * ($c1_ + $f * ($c2_ + $f * $c3_)) - $c0)}]
            }
            set sum [expr {$sum + $wx * ($W_um - $x) * $ymax * $inner}]
        }
    }
    set wid [expr {4.0 * $sum / ($a_site_um2 * $a_site_um2)}]
    set d2d [estimator::d2d_part $n $c0]
    return [dict create var [expr {$wid + $d2d}] wid $wid d2d $d2d]
}

# g(r) of the paper's eq. 24: int_0^pi/2 (W - r cos t)(H - r sin t) dt
# = (pi/2) W H - (W + H) r + r^2 / 2 (the cross term integrates to r^2/2).
proc estimator::g_polar {r W H} {
    return [expr {0.5 * $r * $r - ($W + $H) * $r + acos(-1.0) / 2.0 * $W * $H}]
}

# (c) The polar single integral (paper eq. 21-26). In polar coordinates
# eq. 20's excess part is (4/A_site^2) int_0^pi/2 int_0^D(t) (W - r cos t)
# (H - r sin t) (C(r) - C0) r dr dt; when the excess is zero from Dmax on
# and Dmax <= min(W, H), the quarter disc r < Dmax lies inside the
# rectangle, the order of integration swaps and the t-integral is g(r):
#   Var = (4/A_site^2) int_0^Dmax (C(r) - C0) r g(r) dr + n^2 C0
#       = (4 sigma_XI^2/A_site^2) int_0^Dmax rho'(r) r g(r) dr + n^2 sigma_XI^2 rho_C.
# The paper's eq. 25-26 as printed show neither the 1/A_site^2 of eq. 19 nor
# the n^2 = (W H / A_site)^2 that the constant part gathers over the
# rectangle (architecture sec. 4). Refused when Dmax > min(W, H), where the
# quarter disc leaves the rectangle and g(r) no longer holds.
proc estimator::polar_variance {model} {
    variable polar_panels
    variable gl_nodes
    dict with model {}
    if {$dmax_um > min($W_um, $H_um)} {
        util::fail "polar form: Dmax = $dmax_um um exceeds min(W, H) = min($W_um, $H_um) = [expr {min($W_um, $H_um)}] um"
    }
    set sum 0.0
    foreach {r wr} [estimator::composite_nodes [list 0.0 $dmax_um] $polar_panels $gl_nodes] {
        set sum [expr {$sum + $wr * [estimator::c_excess $model $r] * $r * [estimator::g_polar $r $W_um $H_um]}]
    }
    set wid [expr {4.0 * $sum / ($a_site_um2 * $a_site_um2)}]
    set d2d [estimator::d2d_part $n $c0]
    return [dict create var [expr {$wid + $d2d}] wid $wid d2d $d2d]
}

# ESTIMATE: CONFIG -> MEAN AND SIGMA BY EACH FORM
#
# Returns a dict:
#   n W_um H_um mu_xi sigma_xi c0 rho_c mean
#   table_us forms
# forms: {on {mean var sigma wid d2d diagonal us} double {mean var sigma wid
# d2d us} polar {...} shortcut {...}}: var = wid (+ diagonal) + d2d, where
# d2d = n^2 C0 is the constant D2D part, wid the part that falls to zero at
# Dmax and diagonal the O(n) sum's n (sigma_XI^2 - C0). polar is {refused
# MESSAGE} when Dmax > min(W, H). shortcut is the O(n) sum with the paper's
# rho_mn = rho_L shortcut. us is each form's time in microseconds,
# table_us the model's (mostly the C(rho) table).
# A form's variance, refused when it is negative (no sigma is made up for it).
proc estimator::checked_var {v form} {
    set var [dict get $v var]
    if {$var < 0.0} {
        util::fail "estimate: the $form form gives a negative variance ($var)"
    }
    return $var
}

proc estimator::estimate {config} {
    if {![catch {dict size $config}] && [dict exists $config vt_nodes]} {
        return [estimator::estimate_vt $config]
    }
    set t0 [clock microseconds]
    set model [estimator::model $config]
    set table_us [expr {[clock microseconds] - $t0}]
    set n [dict get $model n]
    set mean [expr {$n * [dict get $model mu_xi]}]
    set forms [dict create]
    foreach {form cmd} {on on_variance double double_variance polar polar_variance} {
        set t0 [clock microseconds]
        if {[catch {estimator::$cmd $model} v opts]} {
            if {$form eq "polar" && [dict get $opts -errorcode] eq "SKLEAKMAP"} {
                dict set forms polar [dict create refused $v]
                continue
            }
            return -options $opts $v
        }
        set us [expr {[clock microseconds] - $t0}]
        set var [estimator::checked_var $v $form]
        dict set forms $form [dict create mean $mean var $var sigma [expr {sqrt($var)}] \
            wid [dict get $v wid] d2d [dict get $v d2d] us $us]
        if {[dict exists $v diagonal]} {
            dict set forms $form diagonal [dict get $v diagonal]
        }
    }
    set t0 [clock microseconds]
    set v [estimator::on_variance [estimator::shortcut_model $model]]
    set var [estimator::checked_var $v shortcut]
    dict set forms shortcut [dict create mean $mean var $var sigma [expr {sqrt($var)}] \
        wid [dict get $v wid] d2d [dict get $v d2d] us [expr {[clock microseconds] - $t0}]]
    set s2 [dict get $model sigma2_xi]
    return [dict create n $n W_um [dict get $model W_um] H_um [dict get $model H_um] \
        mu_xi [dict get $model mu_xi] sigma_xi [expr {sqrt($s2)}] c0 [dict get $model c0] \
        rho_c [expr {$s2 > 0 ? [dict get $model c0] / $s2 : 0.0}] mean $mean \
        table_us $table_us forms $forms]
}

# THE DIE-WIDE THRESHOLD SHIFT
#
# A shift V common to every device of a family on the die (the kit's
# process threshold) makes the sites' leakages dependent beyond any Dmax.
# Given V the model above holds with each kind's figures given V, so with
# T the total, by the laws of total expectation and variance,
#   E[T] = E_V[E[T | V]],  Var T = E_V[Var(T | V)] + Var_V(E[T | V]),
# and E_V by the quadrature of the config's vt_nodes (Gauss-Hermite in the
# standard normal of V: exact while E[T | V] is close to a polynomial of
# degree 2K - 1 in V). Each form's var is combined so; its d2d part gains
# Var_V(E[T | V]) (the die-wide part), wid and diagonal are the E_V of the
# nodes'. Returns estimate's dict, with vt_nodes: one {weight mean sigma}
# a node (the conditional figures) and given_vt: each form's
# E_V[Var(T | V)], the variance left at a fixed V.
proc estimator::estimate_vt {config} {
    set nodes [dict get $config vt_nodes]
    if {[dict exists $config kinds]} {
        util::fail "estimator config: give one of 'kinds' and 'vt_nodes'"
    }
    if {[catch {llength $nodes} count] || $count == 0} {
        util::fail "estimator config: vt_nodes '$nodes' is not a non-empty list of {weight kinds}"
    }
    set sum_w 0.0
    set parts {}
    set k 0
    foreach node $nodes {
        incr k
        if {[catch {llength $node} m] || $m != 2} {
            util::fail "estimator config: vt_nodes entry $k is not a pair {weight kinds}"
        }
        lassign $node w kinds
        util::real $w "estimator config: vt_nodes entry $k weight"
        if {$w < 0} {
            util::fail "estimator config: vt_nodes entry $k weight $w is negative"
        }
        set sum_w [expr {$sum_w + $w}]
        set cfg [dict remove $config vt_nodes]
        dict set cfg kinds $kinds
        if {[catch {estimator::estimate $cfg} e opts]} {
            return -options $opts "vt_nodes entry $k: $e"
        }
        lappend parts [list $w $e]
    }
    if {abs($sum_w - 1.0) > 1e-9} {
        util::fail "estimator config: the vt_nodes weights sum to $sum_w, not 1"
    }
    set first [lindex $parts 0 1]
    set mean 0.0
    set mu_xi 0.0
    set m2_xi 0.0
    set c0 0.0
    set table_us 0
    foreach p $parts {
        lassign $p w e
        set mean [expr {$mean + $w * [dict get $e mean]}]
        set mu_xi [expr {$mu_xi + $w * [dict get $e mu_xi]}]
        set m2_xi [expr {$m2_xi + $w * ([dict get $e sigma_xi] ** 2 + [dict get $e mu_xi] ** 2)}]
        # c0: the covariance of two sites beyond Dmax, mu_xi^2 its mean part
        set c0 [expr {$c0 + $w * ([dict get $e c0] + [dict get $e mu_xi] ** 2)}]
        incr table_us [dict get $e table_us]
    }
    set s2_xi [expr {max(0.0, $m2_xi - $mu_xi * $mu_xi)}]
    set c0 [expr {$c0 - $mu_xi * $mu_xi}]
    # Var_V(E[T | V]): the same for every form, each node's mean n mu_xi
    set between 0.0
    foreach p $parts {
        lassign $p w e
        set between [expr {$between + $w * ([dict get $e mean] - $mean) ** 2}]
    }
    set forms [dict create]
    set given [dict create]
    foreach form [dict keys [dict get $first forms]] {
        set refused ""
        foreach p $parts {
            if {[dict exists [lindex $p 1] forms $form refused]} {
                set refused [dict get [lindex $p 1] forms $form refused]
                break
            }
        }
        if {$refused ne ""} {
            dict set forms $form [dict create refused $refused]
            continue
        }
        set f [dict create mean $mean]
        foreach key {var wid d2d diagonal us} {
            if {![dict exists $first forms $form $key]} continue
            # us: whole microseconds, summed over the nodes
            set v [expr {$key eq "us" ? 0 : 0.0}]
            foreach p $parts {
                lassign $p w e
                set x [dict get $e forms $form $key]
                set v [expr {$key eq "us" ? $v + $x : $v + $w * $x}]
            }
            dict set f $key $v
        }
        dict set given $form [dict get $f var]
        dict set f var [expr {[dict get $f var] + $between}]
        dict set f d2d [expr {[dict get $f d2d] + $between}]
        dict set f sigma [expr {sqrt([dict get $f var])}]
        dict set f given_vt_sigma [expr {sqrt([dict get $given $form])}]
        dict set forms $form $f
    }
    return [dict create n [dict get $first n] W_um [dict get $first W_um] H_um [dict get $first H_um] \
        mu_xi $mu_xi sigma_xi [expr {sqrt($s2_xi)}] c0 $c0 \
        rho_c [expr {$s2_xi > 0 ? $c0 / $s2_xi : 0.0}] mean $mean table_us $table_us forms $forms \
        vt_between_var $between \
        vt_nodes [lmap p $parts {list [lindex $p 0] [dict get [lindex $p 1] mean] [dict get [lindex $p 1] forms on sigma]}]]
}

# REGIONS
#
# A macro is not one uniform random gate: its leakage sits in blocks
# (array, drivers, decoders) of their own kinds and density. Each region r
# is a random gate of n_r sites spread evenly over its box (W_r x H_r, a
# site's area A_r / n_r) with its own kinds, Xbar_r(dL) = sum alpha
# E[X | dL]. With T_r its total,
#   Cov(T_r, T_s) = (n_r n_s / (A_r A_s)) int int Tx(dx) Ty(dy) C_rs(rho_L(d)) ddx ddy
# where Tx(dx) is the length of the x-interval of r whose points lie dx
# before one of s (Ty alike), d = sqrt(dx^2 + dy^2), and C_rs(rho) =
# Cov(Xbar_r(Z1), Xbar_s(Z2)) for dL normal with correlation rho. The
# constant C_rs(s_dd^2 / s_L^2) integrates to n_r n_s C_rs(share), the D2D
# part; the excess is zero beyond Dmax. A site paired with itself takes
# sigma_XI,r^2 where the integral gives C_rr(1): the diagonal n_r
# (sigma_XI,r^2 - C_rr(1)) is added. Var(T) = sum over all ordered pairs of
# regions, the diagonal included.

# C_rs(rho) of two term lists by 2-D Gauss-Hermite (as estimator::c_direct).
proc estimator::c_pair {terms_r terms_s mu sigma_L rho {order ""}} {
    variable gh_order
    if {$order eq ""} { set order $gh_order }
    if {$rho < -1.0 || $rho > 1.0} {
        util::fail "C(rho): rho = $rho lies outside \[-1, 1\]"
    }
    lassign [estimator::normal_rule $order] z w
    set f_r [lmap x $z {estimator::xbar $terms_r [expr {$mu + $sigma_L * $x}]}]
    set m_r 0.0
    set m_s 0.0
    foreach f $f_r x $z wt $w {
        set m_r [expr {$m_r + $wt * $f}]
        set m_s [expr {$m_s + $wt * [estimator::xbar $terms_s [expr {$mu + $sigma_L * $x}]]}]
    }
    set sq [expr {sqrt(max(0.0, 1.0 - $rho * $rho))}]
    set c 0.0
    foreach x1 $z wt1 $w f $f_r {
        set inner 0.0
        foreach x2 $z wt2 $w {
            set d [expr {$mu + $sigma_L * ($rho * $x1 + $sq * $x2)}]
            set inner [expr {$inner + $wt2 * ([estimator::xbar $terms_s $d] - $m_s)}]
        }
        set c [expr {$c + $wt1 * ($f - $m_r) * $inner}]
    }
    return $c
}

# The C_rs table on [rho_min, 1] (estimator::table_make).
proc estimator::c_pair_table {terms_r terms_s mu sigma_L rho_min {intervals ""}} {
    variable table_intervals
    if {$intervals eq ""} { set intervals $table_intervals }
    if {1.0 - $rho_min < 1e-12} {
        return [estimator::table_make 1.0 0.0 [list [estimator::c_pair $terms_r $terms_s $mu $sigma_L 1.0]]]
    }
    set h [expr {(1.0 - $rho_min) / $intervals}]
    set values {}
    for {set i 0} {$i <= $intervals} {incr i} {
        set rho [expr {$i == $intervals ? 1.0 : $rho_min + $i * $h}]
        lappend values [estimator::c_pair $terms_r $terms_s $mu $sigma_L $rho]
    }
    return [estimator::table_make $rho_min $h $values]
}

# Tx(t): the length of {u in [a0, a1] : u + t in [b0, b1]}.
proc estimator::overlap {a0 a1 b0 b1 t} {
    return [expr {max(0.0, min($a1, $b1 - $t) - max($a0, $b0 - $t))}]
}

# The kinks of Tx over t: {b0 - a1, b0 - a0, b1 - a1, b1 - a0}, ascending.
proc estimator::overlap_breaks {a0 a1 b0 b1} {
    return [lsort -real [list [expr {$b0 - $a1}] [expr {$b0 - $a0}] [expr {$b1 - $a1}] [expr {$b1 - $a0}]]]
}

# Breaks within [lo, hi]: lo, the given points strictly inside, hi.
proc estimator::clip_breaks {points lo hi} {
    set out [list $lo]
    foreach p [lsort -real -unique $points] {
        if {$p > $lo && $p < $hi} { lappend out $p }
    }
    lappend out $hi
    return $out
}

# int int Tx(dx) Ty(dy) (C_rs(rho_L(d)) - C_rs(share)) over d < Dmax, by
# composite Gauss-Legendre with panel edges at every kink of Tx, Ty, at
# 0 (the cone of rho_WD) and where the circle meets the y-support.
proc estimator::pair_excess {box_r box_s table dmax d2d_share} {
    variable double_panels
    variable gl_nodes
    lassign $box_r rx0 ry0 rx1 ry1
    lassign $box_s sx0 sy0 sx1 sy1
    set xb [estimator::overlap_breaks $rx0 $rx1 $sx0 $sx1]
    set yb [estimator::overlap_breaks $ry0 $ry1 $sy0 $sy1]
    set xlo [expr {max(-$dmax, [lindex $xb 0])}]
    set xhi [expr {min($dmax, [lindex $xb end])}]
    set ylo_s [lindex $yb 0]
    set yhi_s [lindex $yb end]
    if {$xlo >= $xhi || max(-$dmax, $ylo_s) >= min($dmax, $yhi_s)} {
        return 0.0
    }
    set c_far [estimator::table_value $table $d2d_share]
    set outer_points [concat $xb 0.0]
    foreach y [list $ylo_s $yhi_s] {
        if {abs($y) < $dmax} {
            set xc [expr {sqrt($dmax * $dmax - $y * $y)}]
            lappend outer_points $xc [expr {-$xc}]
        }
    }
    set outer [estimator::composite_nodes [estimator::clip_breaks $outer_points $xlo $xhi] $double_panels $gl_nodes]
    set sum 0.0
    foreach {x wx} $outer {
        set tx [estimator::overlap $rx0 $rx1 $sx0 $sx1 $x]
        if {$tx <= 0} continue
        set half [expr {sqrt(max(0.0, $dmax * $dmax - $x * $x))}]
        set ylo [expr {max(-$half, $ylo_s)}]
        set yhi [expr {min($half, $yhi_s)}]
        if {$ylo >= $yhi} continue
        set inner 0.0
        foreach {y wy} [estimator::composite_nodes [estimator::clip_breaks [concat $yb 0.0] $ylo $yhi] $double_panels $gl_nodes] {
            set ty [estimator::overlap $ry0 $ry1 $sy0 $sy1 $y]
            if {$ty <= 0} continue
            set rho [estimator::rho_l [expr {sqrt($x * $x + $y * $y)}] $dmax $d2d_share]
            set inner [expr {$inner + $wy * $ty * ([estimator::table_value $table $rho] - $c_far)}]
        }
        set sum [expr {$sum + $wx * $tx * $inner}]
    }
    return $sum
}

# A box {x0 y0 x1 y1} (um) read and checked.
proc estimator::box {box what} {
    if {[catch {llength $box} count] || $count != 4} {
        util::fail "$what: box '$box' needs four numbers x0 y0 x1 y1"
    }
    set out [lmap v $box {util::real $v "$what: box"}]
    lassign $out x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} {
        util::fail "$what: box {$box} has no area (x1 <= x0 or y1 <= y0)"
    }
    return $out
}

# The estimate of a macro by regions. config:
#   outline    {x0 y0 x1 y1}   the macro's box (um); every region lies in it
#   regions    {NAME {box {x0 y0 x1 y1} n N kinds KINDS} ...}, KINDS as in
#              estimator::model (alphas summing to 1 a region)
#   sigma_L d2d_share Dmax_um mu_L   as in estimator::model
# Returns a dict: mean var sigma d2d wid diagonal, regions (NAME ->
# {n mean var sigma}) and pairs ({R S cov}, each unordered pair once,
# its covariance counted twice in var).
proc estimator::regions_estimate {config} {
    variable table_intervals
    variable pair_cache
    variable fitted_cache
    if {[catch {dict size $config}]} {
        util::fail "regions config: not a dict"
    }
    foreach key [dict keys $config] {
        if {$key ni {outline regions sigma_L d2d_share Dmax_um mu_L}} {
            util::fail "regions config: unknown key '$key'"
        }
    }
    set outline [estimator::box [estimator::need $config outline "regions config"] "regions config: outline"]
    set sigma_L [util::real [estimator::need $config sigma_L "regions config"] "regions config: sigma_L"]
    if {$sigma_L <= 0} {
        util::fail "regions config: sigma_L = $sigma_L must be positive"
    }
    set share [util::real [estimator::need $config d2d_share "regions config"] "regions config: d2d_share"]
    if {$share < 0 || $share > 1} {
        util::fail "regions config: d2d_share = $share lies outside \[0, 1\]"
    }
    set dmax [util::real [estimator::need $config Dmax_um "regions config"] "regions config: Dmax_um"]
    if {$dmax <= 0} {
        util::fail "regions config: Dmax_um = $dmax must be positive"
    }
    set mu_L [expr {[dict exists $config mu_L] ? [util::real [dict get $config mu_L] "regions config: mu_L"] : 0.0}]
    set regions [estimator::need $config regions "regions config"]
    if {[catch {dict size $regions}] || [dict size $regions] == 0} {
        util::fail "regions config: regions '$regions' is not a non-empty dict"
    }

    # each region alone
    lassign $outline ox0 oy0 ox1 oy1
    set eps 1e-9
    set parsed [dict create]
    dict for {name r} $regions {
        set what "regions config: region $name"
        if {[catch {dict size $r}]} {
            util::fail "$what: '$r' is not a dict"
        }
        foreach key [dict keys $r] {
            if {$key ni {box n kinds}} {
                util::fail "$what: unknown key '$key'"
            }
        }
        set box [estimator::box [estimator::need $r box $what] $what]
        lassign $box x0 y0 x1 y1
        if {$x0 < $ox0 - $eps || $y0 < $oy0 - $eps || $x1 > $ox1 + $eps || $y1 > $oy1 + $eps} {
            util::fail "$what: box {$box} lies outside the outline {$outline}"
        }
        set n [estimator::need $r n $what]
        if {![string is wideinteger -strict $n] || $n < 1} {
            util::fail "$what: n '$n' is not a whole number of at least 1"
        }
        lassign [estimator::parse_kinds [estimator::need $r kinds $what] $mu_L $sigma_L $what] terms rg
        set m [estimator::rg_moments $rg]
        dict set parsed $name [dict create box $box n $n terms $terms \
            area [expr {($x1 - $x0) * ($y1 - $y0)}] mu_xi [dict get $m mu] sigma2_xi [dict get $m sigma2]]
    }

    # every unordered pair, itself included
    set names [dict keys $parsed]
    set var_d2d 0.0
    set var_wid 0.0
    set var_diag 0.0
    set mean 0.0
    set pairs {}
    set own [dict create]
    for {set i 0} {$i < [llength $names]} {incr i} {
        set a [dict get $parsed [lindex $names $i]]
        set mean [expr {$mean + [dict get $a n] * [dict get $a mu_xi]}]
        for {set j $i} {$j < [llength $names]} {incr j} {
            set b [dict get $parsed [lindex $names $j]]
            set table [estimator::fitted_pair_table [dict get $a terms] [dict get $b terms] $mu_L $sigma_L $share $table_intervals fitted_cache]
            if {$table eq ""} {
                set table [estimator::c_pair_table [dict get $a terms] [dict get $b terms] $mu_L $sigma_L $share]
            }
            set nn [expr {double([dict get $a n]) * [dict get $b n]}]
            set d2d [expr {$nn * [estimator::table_value $table $share]}]
            set k [expr {[llength [dict get $table values]] - 1}]
            if {$k == 0} {
                set excess [estimator::pair_excess [dict get $a box] [dict get $b box] $table $dmax $share]
            } else {
                set key [list [dict get $a box] [dict get $b box] $dmax $share [dict get $table x0] [dict get $table h] $k]
                if {![info exists pair_cache($key)]} {
                    set pair_cache($key) [estimator::pair_moments [dict get $a box] [dict get $b box] $dmax $share [dict get $table x0] [dict get $table h] $k]
                }
                set excess [estimator::moments_excess $pair_cache($key) $table $share]
            }
            set wid [expr {$nn / ([dict get $a area] * [dict get $b area]) * $excess}]
            set weight [expr {$i == $j ? 1.0 : 2.0}]
            set var_d2d [expr {$var_d2d + $weight * $d2d}]
            set var_wid [expr {$var_wid + $weight * $wid}]
            if {$i == $j} {
                set diag [expr {[dict get $a n] * ([dict get $a sigma2_xi] - [estimator::table_value $table 1.0])}]
                set var_diag [expr {$var_diag + $diag}]
                set v [expr {$d2d + $wid + $diag}]
                dict set own [lindex $names $i] [dict create n [dict get $a n] \
                    mean [expr {[dict get $a n] * [dict get $a mu_xi]}] var $v sigma [expr {sqrt(max(0.0, $v))}]]
            } else {
                lappend pairs [list [lindex $names $i] [lindex $names $j] [expr {$d2d + $wid}]]
            }
        }
    }
    set var [expr {$var_d2d + $var_wid + $var_diag}]
    if {$var < 0} {
        util::fail "regions estimate: the variance is negative ($var)"
    }
    return [dict create mean $mean var $var sigma [expr {sqrt($var)}] \
        d2d $var_d2d wid $var_wid diagonal $var_diag regions $own pairs $pairs]
}

# FAST FORMS OF THE PAIR TERMS
# pair_excess is linear in the table's values, because each interval's
# cubic is (table_make). So its quadrature, summed once per box pair into
# moments of each interval (sum of w f^p, p = 0..3, f the point's place in
# its interval) and the weight in all, gives the excess of any table on
# the same grid: sum_i sum_p c_p(i) M_i^p - c_far W. The points and
# weights are pair_excess's own. Returns {moments weight} or {} where the
# boxes lie farther apart than Dmax.
proc estimator::pair_moments {box_r box_s dmax d2d_share x0 h k} {
    variable double_panels
    variable gl_nodes
    lassign $box_r rx0 ry0 rx1 ry1
    lassign $box_s sx0 sy0 sx1 sy1
    set xb [estimator::overlap_breaks $rx0 $rx1 $sx0 $sx1]
    set yb [estimator::overlap_breaks $ry0 $ry1 $sy0 $sy1]
    set xlo [expr {max(-$dmax, [lindex $xb 0])}]
    set xhi [expr {min($dmax, [lindex $xb end])}]
    set ylo_s [lindex $yb 0]
    set yhi_s [lindex $yb end]
    if {$xlo >= $xhi || max(-$dmax, $ylo_s) >= min($dmax, $yhi_s)} {
        return {}
    }
    set outer_points [concat $xb 0.0]
    foreach y [list $ylo_s $yhi_s] {
        if {abs($y) < $dmax} {
            set xc [expr {sqrt($dmax * $dmax - $y * $y)}]
            lappend outer_points $xc [expr {-$xc}]
        }
    }
    set m [lrepeat [expr {4 * $k}] 0.0]
    set weight 0.0
    set wd_share [expr {1.0 - $d2d_share}]
    foreach {x wx} [estimator::composite_nodes [estimator::clip_breaks $outer_points $xlo $xhi] $double_panels $gl_nodes] {
        set tx [expr {max(0.0, min($rx1, $sx1 - $x) - max($rx0, $sx0 - $x))}]
        if {$tx <= 0} continue
        set half [expr {sqrt(max(0.0, $dmax * $dmax - $x * $x))}]
        set ylo [expr {max(-$half, $ylo_s)}]
        set yhi [expr {min($half, $yhi_s)}]
        if {$ylo >= $yhi} continue
        foreach {y wy} [estimator::composite_nodes [estimator::clip_breaks [concat $yb 0.0] $ylo $yhi] $double_panels $gl_nodes] {
            set ty [expr {max(0.0, min($ry1, $sy1 - $y) - max($ry0, $sy0 - $y))}]
            if {$ty <= 0} continue
            set r [expr {sqrt($x * $x + $y * $y)}]
            set u [expr {$r / $dmax}]
            set rho [expr {$r >= $dmax ? $d2d_share : $d2d_share + $wd_share * (1.0 - 1.5 * $u + 0.5 * $u * $u * $u)}]
            set t [expr {max(0.0, ($rho - $x0) / $h)}]
            set i [expr {min(int($t), $k - 1)}]
            set f [expr {$t - $i}]
            set w [expr {$wx * $tx * $wy * $ty}]
            set j [expr {4 * $i}]
            lset m $j [expr {[lindex $m $j] + $w}]
            incr j
            lset m $j [expr {[lindex $m $j] + $w * $f}]
            incr j
            lset m $j [expr {[lindex $m $j] + $w * $f * $f}]
            incr j
            lset m $j [expr {[lindex $m $j] + $w * $f * $f * $f}]
            set weight [expr {$weight + $w}]
        }
    }
    return [list $m $weight]
}

# pair_excess from the pair's moments and a table on their grid.
proc estimator::moments_excess {pm table d2d_share} {
    if {![llength $pm]} {
        return 0.0
    }
    lassign $pm m weight
    set sum 0.0
    foreach cubic [dict get $table cubics] {m0 m1 m2 m3} $m {
        lassign $cubic c0 c1 c2 c3
        set sum [expr {$sum + $c0 * $m0 + $c1 * $m1 + $c2 * $m2 + $c3 * $m3}]
    }
    return [expr {$sum - [estimator::table_value $table $d2d_share] * $weight}]
}

# The C(rho) table of two mixtures of fitted forms in closed form: C_rs =
# sum_k sum_l alpha_k alpha_l (E[X_k X_l] - mu_k mu_l), each cross moment
# by fitted_cross_moment (exact where c_pair's quadrature approximates).
# cache: the name of an array kept by the caller, by the two forms.
# Returns "" when a term is not fitted.
proc estimator::fitted_pair_table {terms_r terms_s mu sigma_L rho_min intervals cacheVar} {
    upvar 1 $cacheVar cache
    foreach t [concat $terms_r $terms_s] {
        if {[lindex $t 1] ne "fitted"} {
            return ""
        }
    }
    # the grid of c_pair_table: one value where rho_min is 1
    if {1.0 - $rho_min < 1e-12} {
        set h 0.0
        set rho_min 1.0
        set rhos {1.0}
    } else {
        set h [expr {(1.0 - $rho_min) / $intervals}]
        set rhos {}
        for {set i 0} {$i <= $intervals} {incr i} {
            lappend rhos [expr {$i == $intervals ? 1.0 : $rho_min + $i * $h}]
        }
    }
    set values [lrepeat [llength $rhos] 0.0]
    foreach tr $terms_r {
        lassign $tr ar - fr
        foreach ts $terms_s {
            lassign $ts as - fs
            set key [list $fr $fs $mu $sigma_L $rhos]
            if {![info exists cache($key)]} {
                set mr [dict get [estimator::fitted_moments {*}$fr $mu $sigma_L] mean]
                set ms [dict get [estimator::fitted_moments {*}$fs $mu $sigma_L] mean]
                set cache($key) [lmap rho $rhos {
                    expr {[estimator::fitted_cross_moment $fr $fs $mu $sigma_L $rho] - $mr * $ms}
                }]
            }
            set values [lmap v $values c $cache($key) {expr {$v + $ar * $as * $c}}]
        }
    }
    return [estimator::table_make $rho_min $h $values]
}

# The same figures from leaves at their own positions, exactly: every
# pair of leaves i != j takes C_k(i)k(j)(rho_L(d_ij)) and every leaf its
# sigma_XI^2. leaves: a list of {x_um y_um KIND}; kinds: KIND -> {terms
# sigma2}, the kind's xbar terms and its variance. For checks on small
# sets (it is O(n^2)).
proc estimator::leaves_variance {leaves kinds mu_L sigma_L d2d_share dmax} {
    set tables [dict create]
    set var 0.0
    set count [llength $leaves]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $leaves $i] xi yi ki
        set var [expr {$var + [dict get $kinds $ki sigma2]}]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $leaves $j] xj yj kj
            set key [lsort [list $ki $kj]]
            if {![dict exists $tables $key]} {
                dict set tables $key [estimator::c_pair_table [dict get $kinds [lindex $key 0] terms] \
                    [dict get $kinds [lindex $key 1] terms] $mu_L $sigma_L $d2d_share]
            }
            set rho [estimator::rho_l [expr {hypot($xi - $xj, $yi - $yj)}] $dmax $d2d_share]
            set var [expr {$var + 2.0 * [estimator::table_value [dict get $tables $key] $rho]}]
        }
    }
    return $var
}

# The regions estimate's variance against the leaves' (leaf by leaf or a
# field Monte Carlo): {ok error}, error = var_regions / var_leaves - 1 and
# ok when |error| is within the limit. A variance that is not a positive
# number fails.
proc estimator::regions_judge {regions_var leaves_var {limit ""}} {
    variable regions_limit
    if {$limit eq ""} { set limit $regions_limit }
    foreach {what v} [list "regions variance" $regions_var "leaves variance" $leaves_var] {
        util::real $v "regions judge: $what"
        if {$v <= 0} {
            util::fail "regions judge: $what '$v' is not positive"
        }
    }
    set error [expr {$regions_var / $leaves_var - 1.0}]
    return [list [expr {abs($error) <= $limit}] $error]
}

# CHECKS
# The kinds of the checks: three fitted forms of the shape sky130 cells
# show (leakage falling with L), dL in nm with sigma_L 1.5 nm.
proc estimator::check_kinds {} {
    return {
        inv  {alpha 0.5 fitted {2.0e-11 -0.25 0.010}}
        nand {alpha 0.3 fitted {8.0e-12 -0.35 0.015}}
        dff  {alpha 0.2 fitted {5.0e-11 -0.18 0.006}}
    }
}

# A model for one A3 case: W x H um of sites of 1 x 1 um.
proc estimator::a3_model {W H dmax share} {
    set rows [expr {max(1, int(round($H)))}]
    set cols [expr {max(1, int(round($W)))}]
    set cfg [dict create sites [dict create rows $rows cols $cols pitch_um [list [expr {$W / $cols}] [expr {$H / $rows}]]] \
        kinds [estimator::check_kinds] sigma_L 1.5 d2d_share $share Dmax_um $dmax]
    return [estimator::model $cfg]
}

# A3's fixed cases {W_um H_um Dmax_um d2d_share}: Dmax from 0.1 to 0.99 of
# min(W, H), W = H and both orders of unequal W and H, D2D shares 0 to 0.9;
# the tile (49.9 x 31.6 um) and macro (455.30 x 446.46 um) outlines; the
# last four at 1.5 and 3 times min(W, H), which the polar form must refuse.
proc estimator::a3_cases {} {
    return {
        {100 100 10 0}
        {100 100 50 0.5}
        {100 100 99 0}
        {200 50 5 0}
        {200 50 25 0.3}
        {200 50 49.5 0.5}
        {50 200 5 0.3}
        {50 200 25 0}
        {50 200 49.5 0.9}
        {49.9 31.6 3.16 0.5}
        {49.9 31.6 31.284 0}
        {31.6 49.9 31.284 0.5}
        {455.30 446.46 44.646 0.5}
        {455.30 446.46 441.9954 0}
        {100 100 150 0.5}
        {200 50 75 0}
        {50 200 150 0.3}
        {49.9 31.6 94.8 0.5}
    }
}

# A3's judgement of one case: |polar - double| <= 0.1% of |double|.
proc estimator::a3_within {double polar} {
    variable a3_limit
    return [expr {abs($polar - $double) <= $a3_limit * abs($double)}]
}

# A3 on a list of cases: {rows ROWS refused REFUSED pass 0|1}. Each row is
# {W H Dmax d2d_share double polar diff_pct ok} (variances; diff_pct =
# 100 (polar - double) / double); each refused case is {W H Dmax d2d_share
# double message ok}. A case with Dmax > min(W, H) is expected refused:
# refused it is ok, accepted it fails; an in-range case refused fails.
proc estimator::a3 {cases} {
    set rows {}
    set refused {}
    set pass 1
    foreach c $cases {
        lassign $c W H dmax share
        set model [estimator::a3_model $W $H $dmax $share]
        set expect_refusal [expr {$dmax > min($W, $H)}]
        set double [dict get [estimator::double_variance $model] var]
        if {[catch {estimator::polar_variance $model} p opts]} {
            if {[dict get $opts -errorcode] ne "SKLEAKMAP"} {
                return -options $opts $p
            }
            set ok $expect_refusal
            lappend refused [dict create W $W H $H Dmax $dmax d2d_share $share double $double message $p ok $ok]
        } else {
            set polar [dict get $p var]
            set diff [expr {100.0 * ($polar - $double) / $double}]
            set ok [expr {!$expect_refusal && [estimator::a3_within $double $polar]}]
            lappend rows [dict create W $W H $H Dmax $dmax d2d_share $share double $double polar $polar diff_pct $diff ok $ok]
        }
        if {!$ok} { set pass 0 }
    }
    return [dict create rows $rows refused $refused pass $pass]
}

# The 2x2 hand-worked grid. Two kinds, alpha 0.5 each:
#   A: mu 10, sigma 3, E[X | dL] = 10 + 2 dL;  B: mu 20, sigma 4, E[X | dL] = 20 + 4 dL
#   mu_XI = 0.5 x 10 + 0.5 x 20 = 15
#   E[X_I^2] = 0.5 (9 + 100) + 0.5 (16 + 400) = 262.5, sigma_XI^2 = 262.5 - 225 = 37.5
#   Xbar(dL) = 15 + 3 dL, sigma_L 1: C(rho) = 9 rho
# Sites 2 x 2, pitch w = 1 um, h = 2 um, Dmax = 2 um:
#   dx = 1: r = 1, u = 1/2, rho_wd = 1 - 0.75 + 0.0625 = 5/16
#   dy = 1: r = 2 = Dmax, rho_wd = 0; diagonal r = sqrt(5) > Dmax, rho_wd = 0
# Ordered pairs: 4 on the diagonal, 4 at dx = +-1 (2 rows x 1 each way),
# 4 at dy = +-1, 4 at (+-1, +-1).
#   without D2D: C(r=1) = 9 x 5/16 = 2.8125, others 0:
#     Var = 4 x 37.5 + 4 x 2.8125 = 150 + 11.25 = 161.25
#   D2D share 0.5: rho_L(1) = 0.5 + 0.5 x 5/16 = 21/32, C = 9 x 21/32 = 5.90625;
#     rho_L = 0.5 elsewhere, C = 4.5:
#     Var = 150 + 4 x 5.90625 + 4 x 4.5 + 4 x 4.5 = 150 + 23.625 + 18 + 18 = 209.625
#   The D2D term n^2 C0 = 16 x 4.5 = 72 of it; one-sided offsets (a lost
#   factor 2) would give 150 + 11.8125 + 9 + 9 = 179.8125 (with D2D).
#   Mean = 4 x 15 = 60.
proc estimator::handworked_config {share} {
    return [dict create \
        sites {rows 2 cols 2 pitch_um {1.0 2.0}} \
        kinds {
            A {alpha 0.5 mu 10.0 sigma 3.0 cmean {apply {{d} {expr {10.0 + 2.0 * $d}}}}}
            B {alpha 0.5 mu 20.0 sigma 4.0 cmean {apply {{d} {expr {20.0 + 4.0 * $d}}}}}
        } \
        sigma_L 1.0 d2d_share $share Dmax_um 2.0]
}

# Named rows {name expected got ok}. The 2x2 grid is exact arithmetic
# (relative 1e-12); the C(rho) table against composite Simpson (h = 0.1 on
# [-10, 10] in both variables) at three rho off the grid, one in the first
# and one in the last interval, within 1e-8 relative; the fitted form's
# stable moments against composite Simpson over z within 1e-9 relative.
proc estimator::handworked {} {
    set out {}
    foreach {share var} {0.0 161.25 0.5 209.625} {
        set m [estimator::model [estimator::handworked_config $share]]
        set got [dict get [estimator::on_variance $m] var]
        lappend out [estimator::hw_row "2x2 Var(total), D2D share $share" $var $got 1e-12]
        if {$share == 0.0} {
            lappend out [estimator::hw_row "2x2 mean" 60.0 [expr {[dict get $m n] * [dict get $m mu_xi]}] 1e-12]
        }
    }
    # C(rho): table from share 0.5 against Simpson.
    set cfg [dict create sites {rows 2 cols 2 pitch_um {1 1}} kinds [estimator::check_kinds] \
        sigma_L 1.5 d2d_share 0.5 Dmax_um 1.0]
    set m [estimator::model $cfg]
    foreach rho {0.5071 0.7333 0.9987} {
        set direct [estimator::c_simpson [dict get $m terms] 0.0 1.5 $rho]
        set got [estimator::table_value [dict get $m c_table] $rho]
        lappend out [estimator::hw_row "C($rho) table against Simpson" $direct $got 1e-8]
    }
    # Stable moments at a point where c > 0 and mu != 0 make every term count.
    lassign {3.0e-11 -0.3 0.02 0.4 1.5} a b c mu sl
    set fm [estimator::fitted_moments $a $b $c $mu $sl]
    lassign [estimator::fitted_simpson $a $b $c $mu $sl] q1 q2
    lappend out [estimator::hw_row "fitted mean against Simpson" $q1 [dict get $fm mean] 1e-9]
    lappend out [estimator::hw_row "fitted second moment against Simpson" $q2 [dict get $fm m2] 1e-9]
    return $out
}

proc estimator::hw_row {name expected got rel} {
    set ok [expr {abs($got - $expected) <= $rel * abs($expected)}]
    return [dict create name $name expected $expected got $got ok $ok]
}

# E[X] and E[X^2] of the fitted form by composite Simpson over z in
# [-12, 12] (2400 steps), the check of the stable moments.
proc estimator::fitted_simpson {a b c mu sigma_L} {
    set n 2400
    set h [expr {24.0 / $n}]
    set norm [expr {1.0 / sqrt(2.0 * acos(-1.0))}]
    set s1 0.0
    set s2 0.0
    for {set i 0} {$i <= $n} {incr i} {
        set z [expr {-12.0 + $i * $h}]
        set wt [expr {($i == 0 || $i == $n) ? 1.0 : (($i % 2) ? 4.0 : 2.0)}]
        set d [expr {$mu + $sigma_L * $z}]
        set x [expr {$a * exp($b * $d + $c * $d * $d)}]
        set p [expr {$wt * $h / 3.0 * $norm * exp(-0.5 * $z * $z)}]
        set s1 [expr {$s1 + $p * $x}]
        set s2 [expr {$s2 + $p * $x * $x}]
    }
    return [list $s1 $s2]
}

# TIMING
# The O(n) sum at n = 10^5 sites (250 x 400, pitch 1 um) with Dmax half of
# min(W, H) and with Dmax beyond the diagonal (every offset interpolated,
# the worst case), and the polar form at n = 10^9 sites (25000 x 40000);
# times in microseconds by `clock microseconds`, the C(rho) table apart.
# Returns {on_n N on_us T on_worst_us T on_budget_us 1000000 on_within 0|1
#          polar_n N polar_us T table_us T}.
proc estimator::timing {} {
    set base [dict create kinds [estimator::check_kinds] sigma_L 1.5 d2d_share 0.5]
    set m [estimator::model [dict merge $base {sites {rows 250 cols 400 pitch_um {1 1}} Dmax_um 125}]]
    # The table is built again outside the cache to time it.
    set t0 [clock microseconds]
    estimator::c_table_build [dict get $m terms] 0.0 1.5 0.5 $estimator::table_intervals
    set table_us [expr {[clock microseconds] - $t0}]
    set t0 [clock microseconds]
    estimator::on_variance $m
    set on_us [expr {[clock microseconds] - $t0}]
    dict set m dmax_um 500.0
    set t0 [clock microseconds]
    estimator::on_variance $m
    set worst_us [expr {[clock microseconds] - $t0}]
    set mp [estimator::model [dict merge $base {sites {rows 25000 cols 40000 pitch_um {1 1}} Dmax_um 12500}]]
    set t0 [clock microseconds]
    estimator::polar_variance $mp
    set polar_us [expr {[clock microseconds] - $t0}]
    return [dict create on_n [dict get $m n] on_us $on_us on_worst_us $worst_us \
        on_budget_us 1000000 on_within [expr {max($on_us, $worst_us) < 1000000}] \
        polar_n [dict get $mp n] polar_us $polar_us table_us $table_us]
}
