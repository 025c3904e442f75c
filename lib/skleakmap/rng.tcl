# rng.tcl - the project's seeded random numbers, written here so that a seed
# gives the same draws wherever the tool runs.
#
# Uniforms: SplitMix64 (G. L. Steele, D. Lea, C. H. Flood, "Fast splittable
# pseudorandom number generators", OOPSLA 2014): a 64-bit state advanced by
# the golden-ratio constant and mixed by two xor-shift-multiply rounds, all
# in exact integer arithmetic. A uniform in (0,1) is the top 53 bits plus
# one half, times 2^-53, so it is never 0 or 1.
# Normals: Box-Muller on two uniforms, both outputs used in turn. It needs
# log, sqrt, cos and sin of the C library; sqrt is exact under IEEE 754,
# the others may differ in the last bit between C libraries, which is the
# one place where two machines could part.

namespace eval rng {
    variable mask64 0xFFFFFFFFFFFFFFFF
}

# A generator is a dict: state (the 64-bit integer) and spare (a cached
# normal or empty). rng::make SEED gives a fresh one; every draw takes the
# variable's name and updates it in place.
proc rng::make {seed} {
    if {![string is wide -strict $seed] && ![string is entier -strict $seed]} {
        util::fail "rng seed '$seed' is not an integer"
    }
    variable mask64
    return [dict create state [expr {$seed & $mask64}] spare {}]
}

proc rng::next64 {genVar} {
    upvar 1 $genVar gen
    variable mask64
    set s [expr {([dict get $gen state] + 0x9E3779B97F4A7C15) & $mask64}]
    dict set gen state $s
    set z $s
    set z [expr {(($z ^ ($z >> 30)) * 0xBF58476D1CE4E5B9) & $mask64}]
    set z [expr {(($z ^ ($z >> 27)) * 0x94D049BB133111EB) & $mask64}]
    return [expr {$z ^ ($z >> 31)}]
}

proc rng::uniform {genVar} {
    upvar 1 $genVar gen
    set x [rng::next64 gen]
    return [expr {(($x >> 11) + 0.5) * 1.1102230246251565e-16}]
}

proc rng::normal {genVar} {
    upvar 1 $genVar gen
    set spare [dict get $gen spare]
    if {$spare ne ""} {
        dict set gen spare {}
        return $spare
    }
    set u1 [rng::uniform gen]
    set u2 [rng::uniform gen]
    set r [expr {sqrt(-2.0 * log($u1))}]
    set t [expr {6.283185307179586 * $u2}]
    dict set gen spare [expr {$r * sin($t)}]
    return [expr {$r * cos($t)}]
}

# n normal draws of standard deviation sigma (mean 0).
proc rng::normals {genVar n sigma} {
    upvar 1 $genVar gen
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        lappend out [expr {$sigma * [rng::normal gen]}]
    }
    return $out
}
