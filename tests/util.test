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

test util-1.5 {median: nan is refused, naming it} -body {
    util::median {1.0 nan 3.0}
} -returnCodes error -errorCode SKLEAKMAP -result {median of a list holding 'nan', which is not a finite number}

test util-1.6 {median: inf is refused, naming it} -body {
    util::median {1.0 inf 3.0}
} -returnCodes error -errorCode SKLEAKMAP -result {median of a list holding 'inf', which is not a finite number}

test util-1.7 {median: a word is refused, naming it} -body {
    util::median {1.0 abc 3.0}
} -returnCodes error -errorCode SKLEAKMAP -result {median of a list holding 'abc', which is not a finite number}

test util-2.1 {mean: odd and even counts} -body {
    list [util::mean {1.0 2.0 6.0}] [util::mean {1.0 2.0}]
} -result {3.0 1.5}

test util-2.2 {mean: an empty list is refused} -body {
    util::mean {}
} -returnCodes error -errorCode SKLEAKMAP -result {mean of an empty list}

test util-2.3 {mean: nan is refused, naming it} -body {
    util::mean {1.0 nan}
} -returnCodes error -errorCode SKLEAKMAP -result {mean of a list holding 'nan', which is not a finite number}

test util-2.4 {mean: inf is refused, naming it} -body {
    util::mean {1.0 inf}
} -returnCodes error -errorCode SKLEAKMAP -result {mean of a list holding 'inf', which is not a finite number}

test util-2.5 {mean: a word is refused, naming it} -body {
    util::mean {1.0 abc}
} -returnCodes error -errorCode SKLEAKMAP -result {mean of a list holding 'abc', which is not a finite number}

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
    set missing [file join [::tcltest::temporaryDirectory] no_such_folder file.txt]
    list [catch {util::read_file $missing} message options] [dict get $options -errorcode] [expr {$message eq "file not found: $missing"}]
} -result {1 SKLEAKMAP 1}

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
    set outside [file normalize [file join [::tcltest::temporaryDirectory] x.spice]]
    list [util::relative_to_pdk [file join $root sky130A libs.ref x.spice]] [expr {[util::relative_to_pdk $outside] eq $outside}]
} -result {{$PDK_ROOT/sky130A/libs.ref/x.spice} 1}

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

# RUN IDS

test util-7.1 {run_id: verb, UTC time, host and pid; a second id of the same verb in one process differs} -body {
    set first [util::run_id check]
    set second [util::run_id check]
    list [regexp "^check-\\d{8}T\\d{6}Z-[info hostname]-[pid](-\\d+)?\$" $first] [expr {$first ne $second}] \
        [regexp {^check-\d{8}T\d{6}Z-} $second] [llength [output::run_folders build/x/y $second]]
} -result {1 1 1 0}

test util-7.2 {run_id: two processes started together get different ids} -body {
    set script [makeFile [string map [list @LIB@ [list [file normalize [file join $::skl::tests .. lib]]]] {
        lappend auto_path @LIB@
        package require skleakmap
        puts [util::run_id check]
    }] util_run_id.tcl]
    set one [open |[list [info nameofexecutable] $script] r]
    set two [open |[list [info nameofexecutable] $script] r]
    set ids [list [gets $one] [gets $two]]
    close $one
    close $two
    list [llength [lsort -unique $ids]] [regexp {^check-\d{8}T\d{6}Z-} [lindex $ids 0]]
} -cleanup {
    removeFile util_run_id.tcl
} -result {2 1}

# CONFIG FILES

namespace eval ::t_util {
    # A config file of the given text in the temp folder; its path.
    proc config {name text} {
        return [makeFile $text $name]
    }

    # The refusal of load_config with the temp folder written DIR.
    proc refusal {path {keys {}}} {
        if {![catch {util::load_config $path $keys} message options]} {
            return "no refusal: $message"
        }
        list [dict get $options -errorcode] [string map [list [file dirname $path] DIR] $message]
    }
}

test util-8.1 {load_config: a well-formed config gives its dict} -body {
    util::load_config [::t_util::config good.tcl "# settings\ndict create \\\n    kit sky130A \\\n    cells {a b}\n"] {kit cells}
} -result {kit sky130A cells {a b}}

test util-8.2 {load_config: an unbalanced brace is refused with the line of the brace left open, no stack} -body {
    ::t_util::refusal [::t_util::config brace.tcl "# settings\ndict create \\\n    kit sky130A \\\n    cells \{a b \\\n    corner tt_025C_1v80\n"]
} -result {SKLEAKMAP {DIR/brace.tcl: line 4: missing close-brace (opened on this line)}}

test util-8.3 {load_config: a bracket and a quote left open are named by line} -body {
    list [::t_util::refusal [::t_util::config bracket.tcl "dict create \\\n    kit \[string trim x \\\n    a 1\n"]] \
        [::t_util::refusal [::t_util::config quote.tcl "dict create \\\n    kit sky130A \\\n    name \"open\n"]]
} -result {{SKLEAKMAP {DIR/bracket.tcl: line 2: missing close-bracket (opened on this line)}} {SKLEAKMAP {DIR/quote.tcl: line 3: missing close-quote (opened on this line)}}}

test util-8.4 {load_config: braces in a comment do not count} -body {
    util::load_config [::t_util::config comment.tcl "# a \{ in a comment\ndict create kit sky130A\n"]
} -result {kit sky130A}

test util-8.5 {load_config: an error in a nested command is refused with that command's line} -body {
    ::t_util::refusal [::t_util::config command.tcl "# settings\ndict create \\\n    kit sky130A \\\n    cells \[no_such_command\]\n"]
} -result {SKLEAKMAP {DIR/command.tcl: line 4: invalid command name "no_such_command"}}

test util-8.6 {load_config: a result that is not a dict, and a key the caller reads that is missing, are refused} -body {
    list [::t_util::refusal [::t_util::config odd.tcl "list a b c\n"]] \
        [::t_util::refusal [::t_util::config keys.tcl "dict create kit sky130A\n"] {kit corner}]
} -result {{SKLEAKMAP {DIR/odd.tcl: its result is not a dict of names and values: 'a b c'}} {SKLEAKMAP {DIR/keys.tcl: the dict has no corner}}}

test util-8.7 {load_config: a missing file is refused naming it} -body {
    ::t_util::refusal [file join [::tcltest::temporaryDirectory] no_such_config.tcl]
} -result {SKLEAKMAP {DIR/no_such_config.tcl: no such config file}}

test util-8.8 {load_config: a refusal the config makes itself passes through as it is} -body {
    ::t_util::refusal [::t_util::config own.tcl "util::fail {build/bitcell/x/stats.tcl not found: run bin/skleakmap bitcell first}\n"]
} -result {SKLEAKMAP {build/bitcell/x/stats.tcl not found: run bin/skleakmap bitcell first}}

cleanupTests
