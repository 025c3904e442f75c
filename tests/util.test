source [file join [file dirname [info script]] common.tcl]

test util-1.1 {median: odd count, given unsorted in both orders} -body {
    list [util::median {3.0 1.0 2.0}] [util::median {2.0 1.0 3.0}]
} -result {2.0 2.0}

test util-1.2 {median: even count is the mean of the two middle values, both orders} -body {
    list [util::median {4.0 1.0 3.0 2.0}] [util::median {2.0 3.0 1.0 4.0}]
} -result {2.5 2.5}

test util-1.3 {median: one value} -body {
    util::median {7.5}
} -result 7.5

test util-1.4 {median: an empty list is refused} -body {
    util::median {}
} -returnCodes error -errorCode SKLEAKMAP -result {median of an empty list}

test util-1.5 {median: nan fails} -body {
    util::median {1.0 nan 3.0}
} -returnCodes error -match glob -result *

test util-1.6 {median: inf fails} -body {
    util::median {1.0 inf 3.0}
} -returnCodes error -match glob -result *

test util-1.7 {median: a word fails} -body {
    util::median {1.0 abc 3.0}
} -returnCodes error -match glob -result *

test util-2.1 {mean: odd and even counts} -body {
    list [util::mean {1.0 2.0 6.0}] [util::mean {1.0 2.0}]
} -result {3.0 1.5}

test util-2.2 {mean: an empty list is refused} -body {
    util::mean {}
} -returnCodes error -errorCode SKLEAKMAP -result {mean of an empty list}

test util-2.3 {mean: nan fails} -body {
    util::mean {1.0 nan}
} -returnCodes error -match glob -result *

test util-2.4 {mean: inf fails} -body {
    util::mean {1.0 inf}
} -returnCodes error -match glob -result *

test util-2.5 {mean: a word fails} -body {
    util::mean {1.0 abc}
} -returnCodes error -match glob -result *

test util-3.1 {real: numbers as ngspice prints them} -body {
    list [util::real 9.0000000000e-10 x] [util::real -0.0000000000e+00 x] [util::real 25 x]
} -result {9e-10 -0.0 25.0}

test util-3.2 {real: nan, -nan, inf, -inf, an empty string and a word are refused} -body {
    lmap t {nan -nan NaN inf -inf Inf "" 1.8V abc} {
        list [catch {util::real $t where} m] [lindex $::errorCode 0]
    }
} -result [lrepeat 9 {1 SKLEAKMAP}]

test util-3.3 {real: the message names where the number came from} -body {
    util::real nan "run.sp: p0_isup_vpwr_a"
} -returnCodes error -errorCode SKLEAKMAP -result {run.sp: p0_isup_vpwr_a: 'nan' is not a finite number}

test util-4.1 {read_file: a missing file fails naming it} -body {
    util::read_file /nonexistent/skleakmap/file.txt
} -returnCodes error -errorCode SKLEAKMAP -result {file not found: /nonexistent/skleakmap/file.txt}

test util-4.2 {write_file and read_file: a round trip in the temp folder} -setup {
    set d [makeDirectory util_rw]
} -body {
    util::write_file [file join $d sub f.txt] "a\nb\n"
    util::read_file [file join $d sub f.txt]
} -cleanup {
    removeDirectory util_rw
} -result "a\nb\n"

test util-5.1 {a kit path is named from $PDK_ROOT; a path outside it is left as it is} -body {
    set root [kit::root]
    list [util::relative_to_pdk [file join $root sky130A libs.ref x.spice]] [util::relative_to_pdk /tmp/x.spice]
} -result {{$PDK_ROOT/sky130A/libs.ref/x.spice} /tmp/x.spice}

# CLOSE MATCHES

test util-6.1 {distance: insertions, deletions and substitutions} -body {
    list [util::distance kitten sitting] [util::distance "" abc] [util::distance abc abc] [util::distance ab ba]
} -result {3 3 0 2}

test util-6.2 {close_matches: the nearest wins, given in both orders} -body {
    list [util::close_matches nand2_l {nand3_1 nand2_1}] [util::close_matches nand2_l {nand2_1 nand3_1}]
} -result {nand2_1 nand2_1}

test util-6.3 {close_matches: equal distances are all named, sorted; none past a third of the word} -body {
    list [util::close_matches nand2_l {nand2_4 nand2_1 nand2_2}] [util::close_matches cells {tile macro}] \
        [util::close_matches abcdefgh {abcdexyz}] [util::close_matches abcdefgh {abcdefxy}]
} -result {{nand2_1 nand2_2 nand2_4} {} {} abcdefxy}

test util-6.4 {cores: the affinity list counts at least one core} -body {
    expr {[util::cores] >= 1}
} -result 1

cleanupTests
