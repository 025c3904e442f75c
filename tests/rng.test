# rng.test - lib/skleakmap/rng.tcl: SplitMix64 against its published first
# outputs, the same seed giving the same draws, and the normals' moments.

source [file join [file dirname [info script]] common.tcl]

test rng-1.1 {SplitMix64 from seed 0 gives the published first two outputs} -body {
    set g [rng::make 0]
    list [format %llx [rng::next64 g]] [format %llx [rng::next64 g]]
} -result {e220a8397b1dcdaf 6e789e6aa1b965f4}

test rng-1.2 {one seed, the same draws; another seed, other draws} -body {
    set a [rng::make 7]; set b [rng::make 7]; set c [rng::make 8]
    set xa [rng::normals a 5 1.0]; set xb [rng::normals b 5 1.0]; set xc [rng::normals c 5 1.0]
    list [expr {$xa eq $xb}] [expr {$xa eq $xc}]
} -result {1 0}

test rng-1.3 {uniforms stay inside (0,1)} -body {
    set g [rng::make 1]
    set bad 0
    for {set i 0} {$i < 2000} {incr i} {
        set u [rng::uniform g]
        if {!($u > 0.0 && $u < 1.0)} { incr bad }
    }
    set bad
} -result 0

test rng-1.4 {4000 normals of sigma 2: mean within 4 standard errors of 0, variance of 4 within 10%} -body {
    set g [rng::make 20261222]
    lassign [fit::mean_sd [rng::normals g 4000 2.0]] m sd
    list [expr {abs($m) < 4 * 2.0 / sqrt(4000)}] [expr {abs($sd * $sd / 4.0 - 1.0) < 0.1}]
} -result {1 1}

test rng-1.5 {a seed that is no integer fails} -body {
    rng::make 1.5
} -returnCodes error -errorCode SKLEAKMAP -result {rng seed '1.5' is not an integer}

cleanupTests
