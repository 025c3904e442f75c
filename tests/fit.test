# fit.test - lib/skleakmap/fit.tcl: the quadratic least-squares fit against
# exact and hand-worked cases, its refusals, and mean_sd.

source [file join [file dirname [info script]] common.tcl]

test fit-1.1 {an exact quadratic comes back, x far from 0 (conditioning)} -body {
    set xs {100 101 102 103 104 105}
    set ys [lmap x $xs {expr {3.0 + 0.5 * $x - 0.01 * $x * $x}}]
    lassign [fit::quadratic $xs $ys] c0 c1 c2 rv
    list [skl::near $c0 3.0 1e-6] [skl::near $c1 0.5 1e-6] [skl::near $c2 -0.01 1e-6] [expr {$rv < 1e-12}]
} -result {1 1 1 1}

# Hand-worked: points (-1,1) (0,0) (1,1) (2,5). Sums: n=4, Sx=2, Sx2=6,
# Sx3=8, Sx4=18, Sy=7, Sxy=10, Sx2y=22, so the normal equations are
# 4c0+2c1+6c2=7, 2c0+6c1+8c2=10, 6c0+8c1+18c2=22, whose solution is
# c0=-0.15, c1=0.05, c2=1.25.
test fit-1.2 {four points: the hand-worked coefficients} -body {
    lassign [fit::quadratic {-1 0 1 2} {1 0 1 5}] c0 c1 c2 rv
    list [format %.9f $c0] [format %.9f $c1] [format %.9f $c2]
} -result {-0.150000000 0.050000000 1.250000000}

test fit-1.3 {three points are refused (at least 4)} -body {
    fit::quadratic {0 1 2} {0 1 4}
} -returnCodes error -errorCode SKLEAKMAP -result {quadratic fit: 3 points; at least 4 are needed}

test fit-1.4 {two distinct x are refused} -body {
    fit::quadratic {0 0 1 1} {0 1 2 3}
} -returnCodes error -errorCode SKLEAKMAP -result {quadratic fit: fewer than 3 distinct x values}

test fit-1.5 {unequal list lengths and a nan are refused} -body {
    list [catch {fit::quadratic {0 1 2 3} {0 1 2}} m1] $m1 [catch {fit::quadratic {0 1 2 3} {0 nan 2 3}} m2]
} -result {1 {quadratic fit: 4 x values against 3 y values} 1}

test fit-2.1 {mean_sd uses n - 1} -body {
    fit::mean_sd {1 2 3 4}
} -result {2.5 1.2909944487358056}

test fit-2.2 {mean_sd of one value fails} -body {
    fit::mean_sd {1}
} -returnCodes error -errorCode SKLEAKMAP -result {standard deviation of 1 values}

cleanupTests
