# field.test - lib/skleakmap/field.tcl: the site grid and its order, the
# Cholesky factor (a hand-worked case, a random SPD matrix, semi-definite
# round-off, indefinite and garbled input), the D2D/WID split, and the
# sampled field's correlation against rho_wd (with a check that a wrong
# field fails it), the D2D share, and seeds.

source [file join [file dirname [info script]] common.tcl]

namespace eval ::t_field {
    # The correlation case: 16 sites on a line 1 um apart, Dmax 15 um. The
    # pairs (site 0, site r) for r = 1, 4, 8, 15 um have rho_wd 0.900,
    # 0.610, 0.276 and 0.
    variable dmax 15.0
    variable distances {1 4 8 15}
    variable draws 2000
    variable seed 20261223

    proc line {} {
        field::sites 1 16 1.0 1.0
    }

    # Pearson correlation of two equal-length lists.
    proc corr {xs ys} {
        set n [llength $xs]
        set mx [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
        set my [expr {[tcl::mathop::+ {*}$ys] / double($n)}]
        set sxy 0.0; set sxx 0.0; set syy 0.0
        foreach x $xs y $ys {
            set dx [expr {$x - $mx}]
            set dy [expr {$y - $my}]
            set sxy [expr {$sxy + $dx * $dy}]
            set sxx [expr {$sxx + $dx * $dx}]
            set syy [expr {$syy + $dy * $dy}]
        }
        return [expr {$sxy / sqrt($sxx * $syy)}]
    }

    # dL of site i in every sample.
    proc column {samples i} {
        lmap s $samples {lindex $s 2 $i}
    }

    # Per distance r: 1 when the empirical correlation of sites 0 and r
    # lies within 4 standard errors, (1 - rho^2) / sqrt(N - 1), of the
    # expected rho_L(r) = share + (1 - share) rho_wd(r, 15 um).
    proc within {samples share} {
        variable dmax
        variable distances
        set n [llength $samples]
        set c0 [column $samples 0]
        set out {}
        foreach r $distances {
            set rho [estimator::rho_l $r $dmax $share]
            set emp [corr $c0 [column $samples $r]]
            set se [expr {(1.0 - $rho * $rho) / sqrt($n - 1)}]
            lappend out [expr {abs($emp - $rho) <= 4.0 * $se}]
        }
        return $out
    }

    # Max |(L L^T)(i,j) - A(i,j)|.
    proc residual {L a} {
        set worst 0.0
        set n [llength $a]
        for {set i 0} {$i < $n} {incr i} {
            for {set j 0} {$j < $n} {incr j} {
                set s 0.0
                foreach x [lindex $L $i] y [lindex $L $j] {
                    set s [expr {$s + $x * $y}]
                }
                set e [expr {abs($s - [lindex $a $i $j])}]
                if {$e > $worst} { set worst $e }
            }
        }
        return $worst
    }

    # Lists of numbers equal within tol each.
    proc same {a b tol} {
        foreach x [concat {*}$a] y [concat {*}$b] {
            if {$x eq "" || $y eq "" || abs($x - $y) > $tol} { return 0 }
        }
        return 1
    }
}

# --- sites ------------------------------------------------------------------------

test field-1.1 {sites: centres of a 2 x 3 grid, row-major} -body {
    field::sites 2 3 1.0 2.0
} -result {{0.5 1.0} {1.5 1.0} {2.5 1.0} {0.5 3.0} {1.5 3.0} {2.5 3.0}}

test field-1.2 {sites: a row count below 1 and a pitch of 0 fail} -body {
    list [catch {field::sites 0 3 1.0 1.0} m1] $m1 [catch {field::sites 2 3 0 1.0} m2] $m2
} -result {1 {field sites: rows '0' is not a whole number of at least 1} 1 {field sites: w_um '0' is not above 0}}

# --- Cholesky ---------------------------------------------------------------------

test field-2.1 {cholesky: the hand-worked 3 x 3 case} -body {
    # l11 = 2, l21 = 2/2 = 1, l31 = -2/2 = -1, l22 = sqrt(10 - 1) = 3,
    # l32 = (2 - 1 * -1) / 3 = 1, l33 = sqrt(6 - 1 - 1) = 2.
    set f [field::cholesky {{4 2 -2} {2 10 2} {-2 2 6}}]
    list [::t_field::same [dict get $f L] {{2 0 0} {1 3 0} {-1 1 2}} 1e-15] [dict get $f zero_pivots]
} -result {1 0}

test field-2.2 {cholesky: L L^T reproduces a random 12 x 12 SPD matrix to 1e-12} -body {
    # A = B B^T + 0.1 I, B of seeded normals.
    set g [rng::make 11]
    set n 12
    set b {}
    for {set i 0} {$i < $n} {incr i} { lappend b [rng::normals g $n 1.0] }
    set a {}
    for {set i 0} {$i < $n} {incr i} {
        set row {}
        for {set j 0} {$j < $n} {incr j} {
            set s [expr {$i == $j ? 0.1 : 0.0}]
            foreach x [lindex $b $i] y [lindex $b $j] { set s [expr {$s + $x * $y}] }
            lappend row $s
        }
        lappend a $row
    }
    set f [field::cholesky $a]
    list [expr {[::t_field::residual [dict get $f L] $a] < 1e-12}] [dict get $f zero_pivots]
} -result {1 0}

test field-2.3 {cholesky: a singular PSD matrix takes its round-off pivot as zero and counts it} -body {
    set f [field::cholesky {{1 1} {1 1}}]
    list [::t_field::same [dict get $f L] {{1 0} {1 0}} 0] [dict get $f zero_pivots]
} -result {1 1}

test field-2.4 {cholesky: an indefinite matrix fails naming its row} -body {
    # {{0 1} {1 0}}: both pivots are 0, but the skipped column leaves an
    # off-diagonal remainder of 1, which no semi-definite matrix has.
    set out {}
    foreach m {{{1 2} {2 1}} {{1 0.9 0.9} {0.9 1 -0.9} {0.9 -0.9 1}} {{0 1} {1 0}}} {
        catch {field::cholesky $m} msg opts
        lappend out [dict get $opts -errorcode] [regexp -inline {not positive semi-definite at row \d+ of \d+} $msg]
    }
    set out
} -result {SKLEAKMAP {{not positive semi-definite at row 2 of 2}} SKLEAKMAP {{not positive semi-definite at row 3 of 3}} SKLEAKMAP {{not positive semi-definite at row 2 of 2}}}

test field-2.5 {cholesky: garbled matrices fail (not square, not numeric, nan, empty, not symmetric)} -body {
    set out {}
    foreach m {{{1 2} {2}} {{1 a} {a 1}} {{1 nan} {nan 1}} {} {{1 0.5} {0.4 1}}} {
        catch {field::cholesky $m} msg opts
        lappend out [dict get $opts -errorcode] $msg
    }
    set out
} -result {SKLEAKMAP {cholesky: row 2 has 1 entries in a matrix of 2 rows (not square)} SKLEAKMAP {cholesky: row 1: 'a' is not a number} SKLEAKMAP {cholesky: row 1: 'nan' is not a finite number} SKLEAKMAP {cholesky: the matrix is empty} SKLEAKMAP {cholesky: matrix not symmetric at row 2, column 1 (0.4 against 0.5)}}

test field-2.6 {factor: 256 sites (16 x 16, pitch 3.12 x 1.975 um, Dmax 31.6 um) in under 10 s, no zero pivot} -body {
    set t0 [clock microseconds]
    set f [field::factor [field::sites 16 16 3.12 1.975] 31.6]
    set s [expr {([clock microseconds] - $t0) / 1e6}]
    list [expr {$s < 10.0}] [dict get $f rows] [dict get $f zero_pivots]
} -result {1 256 0}

test field-2.7 {factor: two sites at one place give one zero pivot and equal draws} -body {
    set f [field::factor {{0 0} {3 0} {3 0}} 10.0]
    set s [lindex [field::samples 5 1 $f 0.0 1.0] 0]
    list [dict get $f zero_pivots] [expr {[lindex $s 1 1] == [lindex $s 1 2]}] [expr {[lindex $s 1 0] != [lindex $s 1 1]}]
} -result {1 1 1}

test field-2.8 {factor: a Dmax of 0 and a site that is no pair fail} -body {
    list [catch {field::factor {{0 0} {1 0}} 0} m1] $m1 [catch {field::factor {{0 0} {1}} 5} m2] $m2
} -result {1 {field factor: Dmax_um '0' is not above 0} 1 {field factor: site 2 '1' is not a pair {x_um y_um}}}

# --- split and sample -------------------------------------------------------------

test field-3.1 {split: s_dd^2 + s_wd^2 = sigma_L^2 by the share} -body {
    lassign [field::split 2.0 0.25] dd wd
    list [expr {abs($dd - 1.0) < 1e-15}] [expr {abs($wd - sqrt(3.0)) < 1e-15}] [field::split 1.5 0] [field::split 1.5 1]
} -result {1 1 {0.0 1.5} {1.5 0.0}}

test field-3.2 {split refuses a share of -0.01 and 1.01 and a negative sigma} -body {
    list [catch {field::split 1.0 -0.01} m1] $m1 [catch {field::split 1.0 1.01} m2] $m2 [catch {field::split -1.0 0.5} m3] $m3
} -result {1 {field split: d2d_share '-0.01' is outside [0, 1]} 1 {field split: d2d_share '1.01' is outside [0, 1]} 1 {field split: sigma_L '-1.0' is negative}}

test field-3.3 {sample: z0 drawn first, then one a site; dl = d2d + wid} -body {
    set f [field::factor [::t_field::line] $::t_field::dmax]
    set g [rng::make 3]
    lassign [field::sample g $f 0.3 0.7] d2d wid dl
    set h [rng::make 3]
    set z [rng::normals h 17 1.0]
    # L(0,0) = 1: site 0's WID draw is s_wd z_1.
    list [expr {$d2d == 0.3 * [lindex $z 0]}] [expr {abs([lindex $wid 0] - 0.7 * [lindex $z 1]) < 1e-15}] \
        [llength $wid] [::t_field::same $dl [lmap w $wid {expr {$d2d + $w}}] 0]
} -result {1 1 16 1}

test field-3.4 {sample: a factor without L fails} -body {
    set g [rng::make 1]
    field::sample g {rows 2} 0.1 0.1
} -returnCodes error -errorCode SKLEAKMAP -result {field sample: the factor has no L (build it with field::factor)}

# --- the field's correlation ------------------------------------------------------

test field-4.1 {2,000 draws: correlation at 1, 4, 8, 15 um within 4 standard errors of rho_wd (0.90, 0.61, 0.28, 0)} -body {
    set f [field::factor [::t_field::line] $::t_field::dmax]
    set ::t_field::wid_samples [field::samples $::t_field::seed $::t_field::draws $f 0.0 1.0]
    ::t_field::within $::t_field::wid_samples 0.0
} -result {1 1 1 1}

test field-4.2 {the same seed gives the same numbers; a different seed differs} -body {
    set f [field::factor [::t_field::line] $::t_field::dmax]
    set a [field::samples $::t_field::seed 20 $f 0.0 1.0]
    set b [field::samples [expr {$::t_field::seed + 1}] 20 $f 0.0 1.0]
    list [expr {$a eq [lrange $::t_field::wid_samples 0 19]}] [expr {$a eq $b}]
} -result {1 0}

test field-4.3 {the check has teeth: a field of twice the Dmax fails it at some distance} -body {
    set f [field::factor [::t_field::line] [expr {2 * $::t_field::dmax}]]
    expr {0 in [::t_field::within [field::samples $::t_field::seed $::t_field::draws $f 0.0 1.0] 0.0]}
} -result 1

test field-4.4 {the check has teeth: a field over shuffled sites fails it at some distance} -body {
    # Site k of the factor placed at x = 7k mod 16 um: sites 0 and 1 are 7 um apart.
    set sites [lmap k [lsearch -all [::t_field::line] *] {list [expr {(7 * $k) % 16 + 0.5}] 0.5}]
    set f [field::factor $sites $::t_field::dmax]
    expr {0 in [::t_field::within [field::samples $::t_field::seed $::t_field::draws $f 0.0 1.0] 0.0]}
} -result 1

# --- the D2D part -----------------------------------------------------------------

test field-5.1 {D2D share 1: every site moves together (correlation 1 between any two sites)} -body {
    set f [field::factor [::t_field::line] $::t_field::dmax]
    lassign [field::split 1.0 1.0] dd wd
    set s [field::samples 9 200 $f $dd $wd]
    set c0 [::t_field::column $s 0]
    list [expr {abs([::t_field::corr $c0 [::t_field::column $s 15]] - 1.0) < 1e-12}] \
        [expr {abs([::t_field::corr $c0 [::t_field::column $s 4]] - 1.0) < 1e-12}]
} -result {1 1}

test field-5.2 {D2D share 0.5: correlation at 15 um (= Dmax) about 0.5, and rho_L at 1, 4, 8 um, within 4 standard errors} -body {
    set f [field::factor [::t_field::line] $::t_field::dmax]
    lassign [field::split 1.0 0.5] dd wd
    ::t_field::within [field::samples $::t_field::seed $::t_field::draws $f $dd $wd] 0.5
} -result {1 1 1 1}

test field-5.3 {D2D share 0.5, sigma_L 1.5: the sd of dL at a site near 1.5 (within 10%)} -body {
    set f [field::factor [::t_field::line] $::t_field::dmax]
    lassign [field::split 1.5 0.5] dd wd
    lassign [fit::mean_sd [::t_field::column [field::samples 17 1000 $f $dd $wd] 7]] m sd
    expr {abs($sd / 1.5 - 1.0) < 0.1}
} -result 1

# --- the die-wide threshold, drawn -------------------------------------------------
namespace eval ::t_field {
    # Lag-1 correlation of a list and the bound 3 / sqrt(n) of the test
    # below: {r bound ok}.
    proc lag1 {xs} {
        set n [llength $xs]
        set m [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
        set num 0.0
        set den 0.0
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            set num [expr {$num + ($a - $m) * ($b - $m)}]
        }
        foreach a $xs {
            set den [expr {$den + ($a - $m) ** 2}]
        }
        set r [expr {$num / $den}]
        set bound [expr {3.0 / sqrt($n)}]
        return [list $r $bound [expr {abs($r) <= $bound}]]
    }
}

test field-6.1 {vt_draw: one draw a variable, common to the families on it (b z + a z^2), 0 for a family without one} -body {
    set vtd [dict create n1 {lvn 0.02 0.0} n2 {lvn -0.01 0.0} n3 {lvn 0.03 0.001} p {}]
    set gen [rng::make 7]
    set d [field::vt_draw gen $vtd]
    set check [rng::make 7]
    set z [rng::normal check]
    list [format %.12g [expr {[dict get $d n2] / [dict get $d n1]}]] \
        [skl::near [dict get $d n3] [expr {0.03 * $z + 0.001 * $z * $z}] 1e-12] [dict get $d p]
} -result {-0.5 1 0.0}

# Independent between samples: over 4000 samples the lag-1 correlation of
# the drawn shifts lies within 3 / sqrt(4000) = 0.0474; a sequence whose
# lag-1 correlation is just past that bound fails the same test, and the
# draws' mean and sd lie within 3 standard errors of 0 and 1.
test field-6.2 {vt_draw: independent between samples (lag-1 correlation within 3/sqrt(n)); a sequence just past the bound fails} -body {
    set vtd [dict create n1 {lvn 1.0 0.0}]
    set gen [rng::make 11]
    set zs {}
    for {set i 0} {$i < 4000} {incr i} {
        lappend zs [dict get [field::vt_draw gen $vtd] n1]
    }
    lassign [::t_field::lag1 $zs] r bound ok
    lassign [fit::mean_sd $zs] m sd
    # an AR(1) sequence with its coefficient just past the bound
    set g2 [rng::make 12]
    set phi [expr {$bound + 0.02}]
    set x 0.0
    set ar {}
    for {set i 0} {$i < 4000} {incr i} {
        set x [expr {$phi * $x + sqrt(1.0 - $phi * $phi) * [rng::normal g2]}]
        lappend ar $x
    }
    lassign [::t_field::lag1 $ar] r2 bound2 ok2
    puts "    vt_draw: lag-1 correlation [format %.4f $r] (bound [format %.4f $bound]); the AR(1) sequence [format %.4f $r2]"
    list $ok [expr {abs($m) <= 3.0 / sqrt(4000)}] [expr {abs($sd - 1.0) <= 3.0 / sqrt(2.0 * 3999)}] $ok2
} -result {1 1 1 0}

cleanupTests
