source [file join [file dirname [info script]] common.tcl]

namespace eval ::t_model {
    # A 3 x 3 table whose corners all differ: ln(value) = a + b v + c t + d v t.
    variable vdds {1.6 1.8 1.95}
    variable temps {-40 25 125}
    proc truth {v t} { expr {exp(-20.0 + 3.0 * $v + 0.05 * $t + 0.01 * $v * $t)} }
    variable values [lmap v $vdds {lmap t $temps {truth $v $t}}]
    # The same grid with ln(value) bilinear in v and 1/T, T in kelvin.
    proc arrhenius {v t} { expr {exp(-2.0 + 3.0 * $v - 6000.0 / ($t + 273.15) - 300.0 * $v / ($t + 273.15))}}
    variable arrhenius_values [lmap v $vdds {lmap t $temps {arrhenius $v $t}}]
}

# --- tables -------------------------------------------------------------------

test model-1.1 {at: off the grid in both axes, the first interval: ln-bilinear is exact on ln-bilinear data} -body {
    set t [model::table $::t_model::vdds $::t_model::temps $::t_model::values]
    skl::near [model::at $t 1.65 -20] [::t_model::truth 1.65 -20] 1e-12
} -result 1

test model-1.2 {at: off the grid in both axes, in the last interval of each} -body {
    set t [model::table $::t_model::vdds $::t_model::temps $::t_model::values]
    skl::near [model::at $t 1.93 112] [::t_model::truth 1.93 112] 1e-12
} -result 1

test model-1.3 {at: a hand calculation of the midpoint of one cell: the geometric mean of its four corners} -body {
    set t [model::table {1.0 2.0} {0 100} {{1e-9 4e-9} {9e-9 16e-9}}]
    format %.6e [model::at $t 1.5 50]
} -result [format %.6e [expr {sqrt(sqrt(1e-9 * 4e-9 * 9e-9 * 16e-9))}]]

test model-1.4 {at: VDD and temperature are not swapped (a point near one corner)} -body {
    set t [model::table {1.0 2.0} {0 100} {{1e-9 4e-9} {9e-9 16e-9}}]
    list [format %.3g [model::at $t 1.0 100]] [format %.3g [model::at $t 2.0 0]]
} -result {4e-09 9e-09}

test model-1.5 {at: a grid point returns its value; the last grid point too} -body {
    set t [model::table $::t_model::vdds $::t_model::temps $::t_model::values]
    list [skl::near [model::at $t 1.8 25] [lindex $::t_model::values 1 1] 1e-13] \
        [skl::near [model::at $t 1.95 125] [lindex $::t_model::values 2 2] 1e-13]
} -result {1 1}

test model-1.6 {at: a point just past the grid is refused (no extrapolation)} -body {
    model::at [model::table $::t_model::vdds $::t_model::temps $::t_model::values] 1.9501 25
} -returnCodes error -result {leakage model: VDD 1.9501 lies outside the grid (1.6 to 1.95)}

test model-1.7 {at: a temperature just below the grid is refused} -body {
    model::at [model::table $::t_model::vdds $::t_model::temps $::t_model::values] 1.8 -40.001
} -returnCodes error -result {leakage model: temperature -40.001 lies outside the grid (-40 to 125)}

test model-1.8 {table: a value not above zero makes the table linear, interpolated in value} -body {
    set t [model::table {1.0 2.0} {0 100} {{-1e-15 1e-15} {3e-15 5e-15}}]
    list [dict get $t form] [format %.3g [model::at $t 1.5 50]]
} -result {linear 2e-15}

test model-1.9 {table: a garbled value, a short row and unsorted axes fail} -body {
    list [catch {model::table {1 2} {0 1} {{1 x} {1 1}}} a] $a \
        [catch {model::table {1 2} {0 1} {{1} {1 1}}} b] $b \
        [catch {model::table {2 1} {0 1} {{1 1} {1 1}}} c] $c
} -result {1 {leakage table: the value at 1 V, 1 C is 'x', not a number} 1 {leakage table: the row at 1 V has 1 values for 2 temperatures} 1 {leakage table: VDD points 2, 1 are not ascending}}

test model-1.12 {at, 1/T axis: off the grid in both axes, the first interval: exact on data bilinear in v and 1/T} -body {
    set t [model::table $::t_model::vdds $::t_model::temps $::t_model::arrhenius_values inverse_kelvin]
    skl::near [model::at $t 1.65 -20] [::t_model::arrhenius 1.65 -20] 1e-12
} -result 1

test model-1.13 {at, 1/T axis: off the grid in both axes, in the last interval of each} -body {
    set t [model::table $::t_model::vdds $::t_model::temps $::t_model::arrhenius_values inverse_kelvin]
    skl::near [model::at $t 1.93 112] [::t_model::arrhenius 1.93 112] 1e-12
} -result 1

test model-1.14 {at: each axis misses the other's data off the grid, so the axis is really used} -body {
    set by_t [model::table $::t_model::vdds $::t_model::temps $::t_model::arrhenius_values celsius]
    set by_inverse [model::table $::t_model::vdds $::t_model::temps $::t_model::values inverse_kelvin]
    list [skl::near [model::at $by_t 1.93 112] [::t_model::arrhenius 1.93 112] 1e-3] \
        [skl::near [model::at $by_inverse 1.65 -20] [::t_model::truth 1.65 -20] 1e-3]
} -result {0 0}

test model-1.15 {at, 1/T axis: a hand calculation at the temperature halfway in 1/T between 0 and 100 C gives the geometric mean of a cell's four corners} -body {
    set t [model::table {1.0 2.0} {0 100} {{1e-9 4e-9} {9e-9 16e-9}} inverse_kelvin]
    set half [expr {2.0 / (1.0 / 273.15 + 1.0 / 373.15) - 273.15}]
    list [format %.4f $half] [format %.6e [model::at $t 1.5 $half]]
} -result [list 42.2637 [format %.6e [expr {sqrt(sqrt(1e-9 * 4e-9 * 9e-9 * 16e-9))}]]]

test model-1.16 {table: a temperature axis of neither kind fails by name} -body {
    model::table {1 2} {0 1} {{1 1} {1 1}} kelvin
} -returnCodes error -result {leakage model: temperature axis 'kelvin' is neither celsius nor inverse_kelvin}

test model-1.10 {mode_at: count x each state's interpolated leakage, summed} -body {
    set tables [dict create a [model::table {1.0 2.0} {0 100} {{1e-9 1e-9} {1e-9 1e-9}}] \
                    b [model::table {1.0 2.0} {0 100} {{2e-9 2e-9} {2e-9 2e-9}}]]
    format %.4g [model::mode_at {a 3 b 5} $tables 1.5 50]
} -result 1.3e-08

test model-1.11 {at_grid: a grid point written 1.80 is found for 1.8; a point off the grid fails} -body {
    set t [model::table {1.60 1.80 1.95} {-40 25 125} {{1 2 3} {4 5 6} {7 8 9}}]
    list [model::at_grid $t 1.8 25] [catch {model::at_grid $t 1.75 25} msg] $msg
} -result {5 1 {leakage model: (1.75 V, 25 C) is no grid point}}

# --- the macro's figures --------------------------------------------------------

test model-2.1 {breakdown: the blocks sum to the mode's total within 1e-9} -body {
    set leakage {s1 {p 1.234567e-9} s2 {p 7.654321e-12} s3 {p 3.3e-10}}
    set blocks {s1 {decoders 3 control 1} s2 {array 8192} s3 {flops 55}}
    set parts [model::breakdown $blocks $leakage p]
    set total [expr {4 * 1.234567e-9 + 8192 * 7.654321e-12 + 55 * 3.3e-10}]
    list [lsort [dict keys $parts]] [expr {abs([tcl::mathop::+ {*}[dict values $parts]] - $total) <= 1e-9 * $total}]
} -result {{array control decoders flops} 1}

test model-2.2 {a1: 5% of the direct run passes, just past it fails} -body {
    list [dict get [model::a1 1.05e-6 1e-6 1.8 0.05 10e-12] ok] [dict get [model::a1 1.0501e-6 1e-6 1.8 0.05 10e-12] ok] \
        [dict get [model::a1 0.9499e-6 1e-6 1.8 0.05 10e-12] ok]
} -result {1 0 0}

test model-2.3 {a1: below 200 pA the 10 pA x VDD limb governs; just past it fails} -body {
    list [dict get [model::a1 117.99e-12 100e-12 1.8 0.05 10e-12] ok] [dict get [model::a1 118.01e-12 100e-12 1.8 0.05 10e-12] ok]
} -result {1 0}

test model-2.7 {a1: the limb that governs, just either side of 200 pA at 1.8 V where 5% equals 10 pA x VDD} -body {
    list [dict get [model::a1 361e-12 360.1e-12 1.8 0.05 10e-12] limb] [dict get [model::a1 359e-12 359.9e-12 1.8 0.05 10e-12] limb]
} -result {rel abs}

test model-2.4 {a1: a direct run not above zero fails} -body {
    model::a1 1e-9 0.0 1.8 0.05 10e-12
} -returnCodes error -result {A1: the direct run gives 0 W, not above zero}

test model-2.5 {extremes: least and greatest modes on unequal values, in both orders} -body {
    set forward [model::extremes {standby 6.36e-7 read 6.79e-7 write 6.98e-7}]
    set reverse [model::extremes {write 6.98e-7 read 6.79e-7 standby 6.36e-7}]
    list $forward $reverse
} -result {{standby 6.36e-7 write 6.98e-7} {standby 6.36e-7 write 6.98e-7}}

test model-2.6 {extremes: no values fails} -body {
    model::extremes {}
} -returnCodes error -result {extremes: no values}

cleanupTests
