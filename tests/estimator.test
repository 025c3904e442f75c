# estimator.test - lib/skleakmap/estimator.tcl: the random-gate estimator of
# "Modeling and Estimation of Full-Chip Leakage Current Considering Within-Die
# Correlation" (sections 2.1 to 3.2): quadrature rules, the fitted form's
# stable moments, the RG moments, the C(rho) table and its interpolation,
# rho_L, the three forms of Var(total), A3, the hand-worked cases, the
# limits of each and the refusals of missing or garbled input.

source [file join [file dirname [info script]] common.tcl]

namespace eval ::t_est {
    # The check kinds (three fitted forms, sigma_L 1.5 nm) on a grid.
    proc config {rows cols w h share dmax} {
        dict create sites [dict create rows $rows cols $cols pitch_um [list $w $h]] \
            kinds [estimator::check_kinds] sigma_L 1.5 d2d_share $share Dmax_um $dmax
    }
    # A conditional mean given as a command prefix: E[X | dL] = k exp(-0.25 dL).
    proc cmean {k d} {
        expr {$k * exp(-0.25 * $d)}
    }
    proc bad_cmean {d} {
        return "not a number"
    }
    # The handworked rows as name -> ok.
    proc hw_ok {} {
        set out {}
        foreach r [estimator::handworked] {
            lappend out [dict get $r name] [dict get $r ok]
        }
        return $out
    }
    variable hw ""
    proc hw_rows {} {
        variable hw
        if {$hw eq ""} { set hw [estimator::handworked] }
        return $hw
    }
    proc hw_row {name} {
        foreach r [hw_rows] {
            if {[dict get $r name] eq $name} { return $r }
        }
        error "no handworked row '$name'"
    }
    variable a3 ""
    proc a3_result {} {
        variable a3
        if {$a3 eq ""} { set a3 [estimator::a3 [estimator::a3_cases]] }
        return $a3
    }
}

# --- quadrature rules -------------------------------------------------------------

test estimator-1.1 {gauss_hermite 40: weights add to sqrt(pi); E[Z^8] = 105 and E[exp Z] = e^0.5 under the normal form} -body {
    lassign [estimator::gauss_hermite 40] x w
    set sw [tcl::mathop::+ {*}$w]
    lassign [estimator::normal_rule 40] z zw
    set m8 0.0
    set me 0.0
    foreach a $z b $zw {
        set m8 [expr {$m8 + $b * $a ** 8}]
        set me [expr {$me + $b * exp($a)}]
    }
    list [llength $x] [skl::near $sw [expr {sqrt(acos(-1.0))}] 1e-13] \
        [skl::near $m8 105.0 1e-12] [skl::near $me [expr {exp(0.5)}] 1e-13]
} -result {40 1 1 1}

test estimator-1.2 {gauss_hermite: nodes symmetric, the largest of order 40 near 8.098} -body {
    lassign [estimator::gauss_hermite 40] x w
    set s [lsort -real $x]
    list [format %.6f [lindex $s end]] [expr {abs([lindex $s 0] + [lindex $s end]) < 1e-12}]
} -result {8.098761 1}

test estimator-1.3 {gauss_legendre 8: exact for x^14 on [-1, 1] (2/15); weights add to 2} -body {
    lassign [estimator::gauss_legendre 8] x w
    set s 0.0
    foreach a $x b $w { set s [expr {$s + $b * $a ** 14}] }
    list [skl::near $s [expr {2.0 / 15}] 1e-13] [skl::near [tcl::mathop::+ {*}$w] 2.0 1e-14]
} -result {1 1}

test estimator-1.4 {composite_nodes: integrates a cubic exactly over two intervals} -body {
    set s 0.0
    foreach {x w} [estimator::composite_nodes {0.0 1.0 3.0} 3 2] {
        set s [expr {$s + $w * ($x ** 3 - $x)}]
    }
    # int_0^3 x^3 - x dx = 81/4 - 9/2 = 15.75
    skl::near $s 15.75 1e-13
} -result 1

test estimator-1.5 {gauss_hermite: an order that is no whole number or below 2 is refused} -body {
    list [catch {estimator::gauss_hermite x} m1] $m1 [catch {estimator::gauss_hermite 1} m2] \
        [catch {estimator::gauss_legendre 0} m3]
} -result {1 {Gauss-Hermite order 'x': a whole number from 2 to 200 is needed} 1 1}

# --- fitted form -------------------------------------------------------------------

test estimator-2.1 {fitted_mgf: with c = 0 the lognormal mean a exp(b mu + b^2 s^2 / 2)} -body {
    set got [estimator::fitted_mgf 2e-11 -0.3 0.0 0.5 1.5 1]
    set want [expr {2e-11 * exp(-0.3 * 0.5 + 0.09 * 2.25 / 2.0)}]
    skl::near $got $want 1e-14
} -result 1

test estimator-2.2 {fitted_moments: mean and second moment against Simpson over z (handworked rows)} -body {
    list [dict get [::t_est::hw_row "fitted mean against Simpson"] ok] \
        [dict get [::t_est::hw_row "fitted second moment against Simpson"] ok]
} -result {1 1}

test estimator-2.3 {fitted_mgf: 1 - 2 gamma t just above 0 accepted, at 0 refused naming the values} -body {
    # gamma = c sigma_L^2 = 0.25 x 1 = 0.25; t = 2: 1 - 2 x 0.25 x 2 = 0 refused;
    # t = 1.999: 1 - 0.9995 = 0.0005 accepted.
    set ok [string is double -strict [estimator::fitted_mgf 1.0 0.0 0.25 0.0 1.0 1.999]]
    list $ok [catch {estimator::fitted_mgf 1.0 0.0 0.25 0.0 1.0 2} m opts] [dict get $opts -errorcode] $m
} -result {1 1 SKLEAKMAP {fitted form: 1 - 2 gamma t = 0 is not positive (gamma = c sigma_L^2 = 0.25 x 1.0^2 = 0.25, t = 2): E[X^2] is infinite}}

test estimator-2.4 {fitted_mgf: a <= 0, a negative sigma_L and a word are refused} -body {
    list [catch {estimator::fitted_mgf 0 -0.3 0.01 0 1.5 1} m1] $m1 \
        [catch {estimator::fitted_mgf 1e-11 -0.3 0.01 0 -1.5 1} m2] $m2 \
        [catch {estimator::fitted_mgf 1e-11 x 0.01 0 1.5 1} m3] $m3
} -result {1 {fitted form: a = 0; a leakage a exp(...) needs a > 0} 1 {fitted form: sigma_L = -1.5 is negative} 1 {fitted form: b: 'x' is not a number}}

test estimator-2.5 {fitted_cross_moment: rho 0 gives the product of means, rho 1 of one form its second moment} -body {
    set f {3e-11 -0.3 0.02}
    set g {1e-11 -0.2 0.01}
    set p0 [estimator::fitted_cross_moment $f $g 0.4 1.5 0.0]
    set want0 [expr {[estimator::fitted_mgf {*}$f 0.4 1.5 1] * [estimator::fitted_mgf {*}$g 0.4 1.5 1]}]
    set p1 [estimator::fitted_cross_moment $f $f 0.4 1.5 1.0]
    list [skl::near $p0 $want0 1e-13] [skl::near $p1 [estimator::fitted_mgf {*}$f 0.4 1.5 2] 1e-12]
} -result {1 1}

# --- random gate moments (eq. 7, 8) --------------------------------------------------

test estimator-3.1 {rg_moments: two kinds by hand (mu 15, E[X^2] 262.5, sigma^2 37.5)} -body {
    # 0.5 x 10 + 0.5 x 20 = 15; 0.5 (9 + 100) + 0.5 (16 + 400) = 262.5; 262.5 - 225 = 37.5
    set m [estimator::rg_moments {{0.5 10 3} {0.5 20 4}}]
    list [dict get $m mu] [dict get $m m2] [dict get $m sigma2]
} -result {15.0 262.5 37.5}

# --- tables and interpolation ----------------------------------------------------------

# Table 1 2 4 8 16 32 at x = 0..5 (all values differ). Cubic Lagrange:
#   x = 0.5, first interval, nodes 0..3 (1 2 4 8), s = 0.5: weights
#     0.3125 0.9375 -0.3125 0.0625 -> 0.3125 + 1.875 - 1.25 + 0.5 = 1.4375
#   x = 2.5, nodes 1..4 (2 4 8 16), s = 1.5: weights -0.0625 0.5625 0.5625 -0.0625
#     -> -0.125 + 2.25 + 4.5 - 1 = 5.625
#   x = 4.5, last interval, nodes 2..5 (4 8 16 32), s = 2.5: weights
#     0.0625 -0.3125 0.9375 0.3125 -> 0.25 - 2.5 + 15 + 10 = 22.75
test estimator-4.1 {table_value: off the grid in the first, a middle and the last interval; on the grid and at the ends} -body {
    set t [estimator::table_make 0.0 1.0 {1 2 4 8 16 32}]
    lmap x {0.5 2.5 4.5 0 3 5} {format %.10g [estimator::table_value $t $x]}
} -result {1.4375 5.625 22.75 1 8 32}

test estimator-4.2 {table_value: a cubic is reproduced off the grid, with x0 and h not 0 and 1, last interval included} -body {
    # p(x) = 2x^3 - 3x^2 + x - 5 on x = 0.3 + 0.2 i, i = 0..6 (values all differ)
    set v {}
    for {set i 0} {$i <= 6} {incr i} {
        set x [expr {0.3 + 0.2 * $i}]
        lappend v [expr {2 * $x ** 3 - 3 * $x ** 2 + $x - 5}]
    }
    set t [estimator::table_make 0.3 0.2 $v]
    set ok {}
    foreach x {0.37 0.81 1.43 1.5} {
        lappend ok [skl::near [estimator::table_value $t $x] [expr {2 * $x ** 3 - 3 * $x ** 2 + $x - 5}] 1e-13]
    }
    set ok
} -result {1 1 1 1}

test estimator-4.3 {table_value: x outside the range and a word are refused; fewer than four points refused} -body {
    set t [estimator::table_make 0.0 1.0 {1 2 4 8 16 32}]
    list [catch {estimator::table_value $t 5.001} m1] $m1 [catch {estimator::table_value $t -0.001}] \
        [catch {estimator::table_value $t abc}] [catch {estimator::table_make 0 1 {1 2 3}} m4] $m4
} -result {1 {table: x = 5.001 lies outside the table's range [0.0, 5.0]} 1 1 1 {table: 3 values; cubic interpolation needs one or at least four}}

# --- C(rho) ---------------------------------------------------------------------------

test estimator-5.1 {C(rho) table against Simpson at three rho off the grid, first and last interval (handworked rows, 1e-8)} -body {
    lmap r [::t_est::hw_rows] {
        if {![string match C(* [dict get $r name]]} continue
        dict get $r ok
    }
} -result {1 1 1}

test estimator-5.2 {C(rho) table against the closed-form cross moments (paper sec. 2.1.3 mapping) at three rho, 1e-8} -body {
    # Exact C = sum_m sum_n alpha_m alpha_n (E[X_m X_n](rho) - mu_m mu_n).
    set m [estimator::model [::t_est::config 2 2 1 1 0.3 1.0]]
    set terms [dict get $m terms]
    set ok {}
    foreach rho {0.3123 0.6547 0.9991} {
        set c 0.0
        foreach tm $terms {
            lassign $tm am - fm
            foreach tn $terms {
                lassign $tn an - fn
                set e [estimator::fitted_cross_moment $fm $fn 0.0 1.5 $rho]
                set c [expr {$c + $am * $an * ($e - [estimator::fitted_mgf {*}$fm 0.0 1.5 1] * [estimator::fitted_mgf {*}$fn 0.0 1.5 1])}]
            }
        }
        lappend ok [skl::near [estimator::table_value [dict get $m c_table] $rho] $c 1e-8]
    }
    set ok
} -result {1 1 1}

test estimator-5.3 {C(rho): rho outside [-1, 1] is refused; the table refuses rho below s_dd^2/s_L^2} -body {
    set m [estimator::model [::t_est::config 2 2 1 1 0.5 1.0]]
    list [catch {estimator::c_direct [dict get $m terms] 0 1.5 1.0000001} m1] $m1 \
        [catch {estimator::c_direct [dict get $m terms] 0 1.5 -1.5}] \
        [catch {estimator::table_value [dict get $m c_table] 0.49}]
} -result {1 {C(rho): rho = 1.0000001 lies outside [-1, 1]} 1 1}

test estimator-5.4 {C(rho) with a command-prefix conditional mean equals the fitted form it computes} -body {
    # cmean 2e-11 exp(-0.25 dL) against fitted {2e-11 -0.25 0}
    set a [estimator::c_direct [list [list 1.0 cmean {::t_est::cmean 2e-11}]] 0 1.5 0.7]
    set b [estimator::c_direct {{1.0 fitted {2e-11 -0.25 0.0}}} 0 1.5 0.7]
    skl::near $a $b 1e-13
} -result 1

# --- correlation ---------------------------------------------------------------------

test estimator-6.1 {rho_wd: 1 at 0, 5/16 at Dmax/2, 0 at Dmax and beyond, a small positive just below Dmax} -body {
    list [estimator::rho_wd 0 2.0] [estimator::rho_wd 1.0 2.0] [estimator::rho_wd 2.0 2.0] \
        [estimator::rho_wd 3.0 2.0] [expr {[estimator::rho_wd 1.999 2.0] > 0}]
} -result {1.0 0.3125 0.0 0.0 1}

test estimator-6.2 {rho_l: share + (1 - share) rho_wd: 21/32 at Dmax/2 with share 0.5, the share beyond Dmax} -body {
    list [estimator::rho_l 1.0 2.0 0.5] [estimator::rho_l 5.0 2.0 0.5]
} -result {0.65625 0.5}

# --- the three forms ---------------------------------------------------------------------

test estimator-7.1 {hand-worked 2x2 grid without D2D: Var 161.25, mean 60} -body {
    list [dict get [::t_est::hw_row "2x2 Var(total), D2D share 0.0"] ok] \
        [dict get [::t_est::hw_row "2x2 Var(total), D2D share 0.0"] got] \
        [dict get [::t_est::hw_row "2x2 mean"] ok]
} -result {1 161.25 1}

test estimator-7.2 {hand-worked 2x2 grid with D2D share 0.5: Var 209.625 (a dropped D2D term gives 137.625)} -body {
    set r [::t_est::hw_row "2x2 Var(total), D2D share 0.5"]
    list [dict get $r ok] [format %.9g [dict get $r got]]
} -result {1 209.625}

test estimator-7.3 {hand-worked 2x2 by the shortcut: C = rho (0.5 x 3 + 0.5 x 4)^2 = 12.25 rho, Var 231.15625} -body {
    # 150 + 4 x 12.25 x 21/32 + 8 x 12.25 x 0.5 = 150 + 32.15625 + 49 = 231.15625
    set e [estimator::estimate [estimator::handworked_config 0.5]]
    format %.10g [dict get $e forms shortcut var]
} -result 231.15625

# The O(n) sum against the double loop of eq. 14 over all 64 x 64 ordered
# site pairs of an 8 x 8 grid (pitch 1.3 x 0.7 um, Dmax 5 um, D2D share
# 0.4), each pair's covariance by eq. 9 over every pair of the three
# unequal cell kinds (alphas 0.5, 0.3, 0.2) from the closed-form cross
# moments, not from the C(rho) table; the diagonal sigma_XI^2 (eq. 11).
test estimator-7.4 {O(n) sum against a brute-force double loop over all site pairs of an 8x8 grid, unequal kinds} -body {
    set m [estimator::model [::t_est::config 8 8 1.3 0.7 0.4 5.0]]
    set terms [dict get $m terms]
    set cache [dict create]
    set var 0.0
    for {set a 0} {$a < 64} {incr a} {
        for {set b 0} {$b < 64} {incr b} {
            if {$a == $b} {
                set var [expr {$var + [dict get $m sigma2_xi]}]
                continue
            }
            set dx [expr {($a % 8 - $b % 8) * 1.3}]
            set dy [expr {($a / 8 - $b / 8) * 0.7}]
            set rho [estimator::rho_l [expr {sqrt($dx * $dx + $dy * $dy)}] 5.0 0.4]
            if {![dict exists $cache $rho]} {
                set c 0.0
                foreach tm $terms {
                    lassign $tm am - fm
                    foreach tn $terms {
                        lassign $tn an - fn
                        set c [expr {$c + $am * $an * ([estimator::fitted_cross_moment $fm $fn 0.0 1.5 $rho]
                            - [estimator::fitted_mgf {*}$fm 0.0 1.5 1] * [estimator::fitted_mgf {*}$fn 0.0 1.5 1])}]
                    }
                }
                dict set cache $rho $c
            }
            set var [expr {$var + [dict get $cache $rho]}]
        }
    }
    set on [dict get [estimator::on_variance $m] var]
    list [skl::near $on $var 1e-9] [expr {[dict size $cache] > 10}]
} -result {1 1}

test estimator-7.5 {polar form: Dmax = min(W, H) accepted, just above refused naming the values, W < H and W > H} -body {
    set out {}
    foreach {rows cols} {20 30 30 20} {
        # W x H = 30 x 20 then 20 x 30 um: min 20 um either way.
        set m [estimator::model [::t_est::config $rows $cols 1 1 0.5 20.0]]
        lappend out [string is double -strict [dict get [estimator::polar_variance $m] var]]
        dict set m dmax_um 20.000001
        lappend out [catch {estimator::polar_variance $m} msg opts] [dict get $opts -errorcode] $msg
    }
    set out
} -result {1 1 SKLEAKMAP {polar form: Dmax = 20.000001 um exceeds min(W, H) = min(30.0, 20.0) = 20.0 um} 1 1 SKLEAKMAP {polar form: Dmax = 20.000001 um exceeds min(W, H) = min(20.0, 30.0) = 20.0 um}}

test estimator-7.6 {g_polar: (pi/2) W H - (W + H) r + r^2/2, against the theta integral at r = 3, W 10, H 7} -body {
    set s 0.0
    foreach {t w} [estimator::composite_nodes [list 0.0 [expr {acos(-1.0) / 2}]] 4 8] {
        set s [expr {$s + $w * (10 - 3 * cos($t)) * (7 - 3 * sin($t))}]
    }
    skl::near [estimator::g_polar 3.0 10.0 7.0] $s 1e-13
} -result 1

test estimator-7.7 {estimate: O(n), double and polar agree within 0.1% of sigma at n = 10^5 (the paper's Fig. 7 range)} -body {
    set e [estimator::estimate [::t_est::config 250 400 0.5 0.8 0.3 40.0]]
    set on [dict get $e forms on sigma]
    list [skl::near [dict get $e forms double sigma] $on 0.001] [skl::near [dict get $e forms polar sigma] $on 0.001] \
        [skl::near [dict get $e mean] [expr {100000 * [dict get $e mu_xi]}] 1e-14]
} -result {1 1 1}

test estimator-7.8 {estimate: polar refused when Dmax > min(W, H), the other forms still given} -body {
    set e [estimator::estimate [::t_est::config 10 20 1 1 0.5 15.0]]
    list [dict keys [dict get $e forms]] [dict get $e forms polar] \
        [string is double -strict [dict get $e forms double sigma]]
} -result {{on double polar shortcut} {refused {polar form: Dmax = 15.0 um exceeds min(W, H) = min(20.0, 10.0) = 10.0 um}} 1}

test estimator-7.9 {estimate: D2D share 1 (rho_L = 1 everywhere): Var = n sigma_XI^2 + (n^2 - n) C(1)} -body {
    set e [estimator::estimate [::t_est::config 3 4 1 1 1.0 2.0]]
    set m [estimator::model [::t_est::config 3 4 1 1 1.0 2.0]]
    set want [expr {12 * [dict get $m sigma2_xi] + 132 * [dict get $m c0]}]
    list [skl::near [dict get $e forms on var] $want 1e-12] [skl::near [dict get $e forms polar var] [expr {144 * [dict get $m c0]}] 1e-12]
} -result {1 1}

# --- config refusals ---------------------------------------------------------------------

# --- the die-wide threshold shift by quadrature ------------------------------------
# Two nodes of weights 0.25 and 0.75: the hand-worked 2x2 kinds (mean 60,
# Var 209.625 at share 0.5) and the same kinds with every figure doubled
# (mean 120, Var 838.5). By the law of total variance:
#   mean 0.25 x 60 + 0.75 x 120 = 105
#   E_V[Var | V] = 0.25 x 209.625 + 0.75 x 838.5 = 681.28125
#   Var_V(mean | V) = 0.25 x 45^2 + 0.75 x 15^2 = 675
#   Var = 1356.28125
namespace eval ::t_est {
    proc doubled_kinds {} {
        dict create \
            A {alpha 0.5 mu 20.0 sigma 6.0 cmean {apply {{d} {expr {20.0 + 4.0 * $d}}}}} \
            B {alpha 0.5 mu 40.0 sigma 8.0 cmean {apply {{d} {expr {40.0 + 8.0 * $d}}}}}
    }
    proc vt_config {nodes} {
        set cfg [dict remove [estimator::handworked_config 0.5] kinds]
        dict set cfg vt_nodes $nodes
        return $cfg
    }
}

test estimator-11.1 {vt_nodes: two unequal nodes by hand (mean 105, Var 1356.28125, given Vt 681.28125), in both orders} -body {
    set kinds [dict get [estimator::handworked_config 0.5] kinds]
    set out {}
    foreach nodes [list [list [list 0.25 $kinds] [list 0.75 [::t_est::doubled_kinds]]] \
                       [list [list 0.75 [::t_est::doubled_kinds]] [list 0.25 $kinds]]] {
        set e [estimator::estimate [::t_est::vt_config $nodes]]
        lappend out [format "%.10g %.10g %.10g %.10g" [dict get $e forms on mean] [dict get $e forms on var] \
                         [expr {[dict get $e forms on given_vt_sigma] ** 2}] [dict get $e vt_between_var]]
    }
    set out
} -result {{105 1356.28125 681.28125 675} {105 1356.28125 681.28125 675}}

test estimator-11.2 {vt_nodes: one node of weight 1 gives the plain estimate; the die-wide part goes to d2d} -body {
    set kinds [dict get [estimator::handworked_config 0.5] kinds]
    set e [estimator::estimate [::t_est::vt_config [list [list 1.0 $kinds]]]]
    set p [estimator::estimate [estimator::handworked_config 0.5]]
    set two [estimator::estimate [::t_est::vt_config [list [list 0.25 $kinds] [list 0.75 [::t_est::doubled_kinds]]]]]
    # d2d: 0.25 x 72 + 0.75 x 288 + 675 = 909
    list [format %.10g [dict get $e forms on var]] [format %.10g [dict get $p forms on var]] \
        [format %.10g [dict get $two forms on d2d]]
} -result {209.625 209.625 909}

test estimator-11.3 {vt_nodes: weights summing to 1 +- 1e-9 accepted, just past refused; kinds beside vt_nodes refused; a bad entry named} -body {
    set kinds [dict get [estimator::handworked_config 0.5] kinds]
    set out {}
    foreach w2 {0.7500000009 0.7500000011 0.7499999989} {
        lappend out [catch {estimator::estimate [::t_est::vt_config [list [list 0.25 $kinds] [list $w2 $kinds]]]} msg]
    }
    set both [::t_est::vt_config [list [list 1.0 $kinds]]]
    dict set both kinds $kinds
    lappend out [catch {estimator::estimate $both} msg] $msg
    lappend out [catch {estimator::estimate [::t_est::vt_config [list [list 1.0 $kinds] {0.5}]]} msg] $msg
    lappend out [catch {estimator::estimate [::t_est::vt_config [list [list 1.0 {A {alpha 1.0 mu x sigma 1 cmean {apply {{d} {expr 1.0}}}}}]]]} msg] $msg
    lappend out [catch {estimator::estimate [::t_est::vt_config {}]} msg] $msg
} -result {0 1 1 1 {estimator config: give one of 'kinds' and 'vt_nodes'} 1 {estimator config: vt_nodes entry 2 is not a pair {weight kinds}} 1 {vt_nodes entry 1: estimator config: kind A: mu: 'x' is not a number} 1 {estimator config: vt_nodes '' is not a non-empty list of {weight kinds}}}

test estimator-11.4 {vt_nodes: run::estimate prints each of the 4 forms with its sigma given the die-wide threshold, the on form's by hand (sqrt 681.28125), the time a whole number} -body {
    set kinds [dict get [estimator::handworked_config 0.5] kinds]
    set path [makeFile [list dict create {*}[::t_est::vt_config [list [list 0.25 $kinds] [list 0.75 [::t_est::doubled_kinds]]]]] vt_estimate.tcl]
    set out [::skl::capture {run::estimate $path}]
    set on [lsearch -inline -regexp [split $out \n] {^on }]
    list [regexp {^on +mean 105 +sigma 36.8277 +\(WID [^)]*\) +\d+ us$} $on] \
        [llength [lsearch -all -regexp [split $out \n] {sigma given the die-wide threshold 26.1014$}]] \
        [llength [lsearch -all -regexp [split $out \n] {sigma given the die-wide threshold}]]
} -cleanup {
    removeFile vt_estimate.tcl
} -result {1 1 4}

test estimator-8.1 {model: each missing key is refused by name} -body {
    set cfg [::t_est::config 4 4 1 1 0.5 2.0]
    set out {}
    foreach key {sites kinds sigma_L d2d_share Dmax_um} {
        catch {estimator::model [dict remove $cfg $key]} msg
        lappend out $msg
    }
    catch {estimator::model [dict set cfg sites [dict remove [dict get $cfg sites] rows]]} msg
    lappend out $msg
    set cfg [::t_est::config 4 4 1 1 0.5 2.0]
    catch {estimator::model [dict set cfg kinds inv [dict remove [dict get $cfg kinds inv] alpha]]} msg
    lappend out $msg
} -result {{estimator config: key 'sites' is missing} {estimator config: key 'kinds' is missing} {estimator config: key 'sigma_L' is missing} {estimator config: key 'd2d_share' is missing} {estimator config: key 'Dmax_um' is missing} {estimator config sites: key 'rows' is missing} {estimator config: kind inv: key 'alpha' is missing}}

test estimator-8.2 {model: garbled values are refused with errorcode SKLEAKMAP} -body {
    set cfg [::t_est::config 4 4 1 1 0.5 2.0]
    set cases [list \
        [dict set cfg sigma_L -1.5] \
        [dict replace $cfg sigma_L abc] \
        [dict replace $cfg d2d_share 1.2] \
        [dict replace $cfg d2d_share -0.001] \
        [dict replace $cfg Dmax_um 0] \
        [dict replace $cfg sites {rows 0 cols 4 pitch_um {1 1}}] \
        [dict replace $cfg sites {rows 4 cols 4 pitch_um {1}}] \
        [dict replace $cfg sites {rows 4 cols 4.5 pitch_um {1 1}}] \
        [dict replace $cfg extra 1] \
        [dict replace $cfg kinds {a {alpha 0.5 fitted {1e-11 -0.2 0.01}} b {alpha 0.4 fitted {1e-11 -0.2 0.01}}}] \
        [dict replace $cfg kinds {a {alpha 1.0 mu 1e-11 sigma -1e-12 fitted {1e-11 -0.2 0.01}}}] \
        [dict replace $cfg kinds {a {alpha 1.0 fitted {1e-11 -0.2}}}] \
        [dict replace $cfg kinds {a {alpha 1.0 mu 1 sigma 1 fitted {1 0 0} cmean {::t_est::cmean 1}}}] \
        [dict replace $cfg kinds {a {alpha 1.0 mu 1 sigma 1 cmean {::t_est::no_such_proc}}}] \
        [dict replace $cfg kinds {a {alpha 1.0 mu 1 cmean {::t_est::cmean 1}}}] \
        [dict replace $cfg kinds {a {alpha 1.0 fitted {1e-11 -0.2 0.2}}}] \
    ]
    set out {}
    foreach c $cases {
        lappend out [catch {estimator::model $c} msg opts] [dict get $opts -errorcode]
    }
    set out
} -result [lrepeat 16 1 SKLEAKMAP]

test estimator-8.3 {model: messages name the value (negative sigma, alphas, share, infinite second moment)} -body {
    set cfg [::t_est::config 4 4 1 1 0.5 2.0]
    set out {}
    foreach c [list \
        [dict replace $cfg kinds {a {alpha 1.0 mu 1e-11 sigma -1e-12 fitted {1e-11 -0.2 0.01}}}] \
        [dict replace $cfg kinds {a {alpha 0.5 fitted {1e-11 -0.2 0.01}} b {alpha 0.4 fitted {1e-11 -0.2 0.01}}}] \
        [dict replace $cfg d2d_share 1.2] \
        [dict replace $cfg kinds {a {alpha 1.0 fitted {1e-11 -0.2 0.2}}}]] {
        catch {estimator::model $c} msg
        lappend out $msg
    }
    set out
} -result {{estimator config: kind a: sigma = -1e-12 is negative} {estimator config: the alphas sum to 0.9, not 1 (paper eq. 6)} {estimator config: d2d_share = 1.2 lies outside [0, 1]} {fitted form: 1 - 2 gamma t = -0.8 is not positive (gamma = c sigma_L^2 = 0.2 x 1.5^2 = 0.45, t = 2): E[X^2] is infinite}}

test estimator-8.5 {model: limits of the alphas' sum (1 +- 1e-9) and of the D2D share ([0, 1]), just inside and just past} -body {
    set cfg [::t_est::config 4 4 1 1 0.5 2.0]
    set out {}
    foreach {a2 share} {0.5000000005 0.5  0.500000002 0.5  0.4999999995 0.5  0.499999998 0.5
                        0.5 0.0  0.5 1.0  0.5 -1e-9  0.5 1.000000001} {
        set c [dict replace $cfg d2d_share $share kinds [list \
            a {alpha 0.5 fitted {1e-11 -0.2 0.01}} b [list alpha $a2 fitted {2e-11 -0.3 0.01}]]]
        lappend out [catch {estimator::model $c}]
    }
    set out
} -result {0 1 0 1 0 0 1 1}

test estimator-8.4 {a conditional-mean command that returns no number fails naming it} -body {
    estimator::c_direct {{1.0 cmean ::t_est::bad_cmean}} 0 1.5 0.5 4
} -returnCodes error -errorCode SKLEAKMAP -match glob -result {conditional mean '::t_est::bad_cmean' at dL = * gave 'not a number', which is not a finite number}

# --- A3 ------------------------------------------------------------------------------

test estimator-9.1 {a3_within: 0.0999% passes, 0.1001% fails, in both directions} -body {
    list [estimator::a3_within 1.0 1.000999] [estimator::a3_within 1.0 1.001001] \
        [estimator::a3_within 1.0 0.999001] [estimator::a3_within 1.0 0.998999]
} -result {1 0 1 0}

test estimator-9.2 {A3 on the fixed cases: every in-range case within 0.1%, every case at 1.5x and 3x min(W, H) refused} -body {
    set r [::t_est::a3_result]
    set bad {}
    foreach row [dict get $r rows] {
        if {![dict get $row ok]} { lappend bad $row }
    }
    list [dict get $r pass] [llength [dict get $r rows]] [llength [dict get $r refused]] \
        [lmap x [dict get $r refused] {dict get $x ok}] $bad
} -result {1 14 4 {1 1 1 1} {}}

test estimator-9.3 {A3 cases: Dmax from 0.1 to 0.99 of min(W, H), unequal W and H in both orders} -body {
    set f {}
    set orders {}
    foreach c [estimator::a3_cases] {
        lassign $c W H D
        lappend f [expr {double($D) / min($W, $H)}]
        if {$W < $H} { dict set orders lt 1 } elseif {$W > $H} { dict set orders gt 1 }
    }
    set f [lsort -real $f]
    list [format %.2f [lindex $f 0]] [format %.2f [lindex [lmap x $f {if {$x > 1} break; set x}] end]] \
        [format %.1f [lindex $f end]] [lsort [dict keys $orders]]
} -result {0.10 0.99 3.0 {gt lt}}

test estimator-9.4 {a3 judge: an in-range case refused fails, an out-of-range case accepted fails} -setup {
    rename estimator::polar_variance ::t_est::polar_saved
} -body {
    proc estimator::polar_variance {model} { util::fail "refused for the test" }
    set r1 [estimator::a3 {{100 100 50 0.5}}]
    proc estimator::polar_variance {model} { return [dict create var [dict get [estimator::double_variance $model] var]] }
    set r2 [estimator::a3 {{100 100 150 0.5}}]
    list [dict get $r1 pass] [dict get [lindex [dict get $r1 refused] 0] ok] \
        [dict get $r2 pass] [dict get [lindex [dict get $r2 rows] 0] ok]
} -cleanup {
    rename estimator::polar_variance {}
    rename ::t_est::polar_saved estimator::polar_variance
} -result {0 0 0 0}

# --- hand-worked and timing ------------------------------------------------------------

test estimator-10.1 {handworked: every row ok} -body {
    set bad {}
    foreach r [::t_est::hw_rows] {
        if {![dict get $r ok]} { lappend bad $r }
    }
    list [llength [::t_est::hw_rows]] $bad
} -result {8 {}}

# The times go to reports/estimator.md and are never asserted, because a
# timed test fails under load.
test estimator-10.2 {timing: the O(n) sum is taken at n = 10^5 and the polar form at n = 10^9} -body {
    set t [estimator::timing]
    list [dict get $t on_n] [dict get $t polar_n]
} -result {100000 1000000000}

cleanupTests
