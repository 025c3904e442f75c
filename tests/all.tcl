#!/usr/bin/env tclsh

package require tcltest 2.5

set ::skl_all 1
set here [file normalize [file dirname [info script]]]

# Temp files go to a folder of their own under TMPDIR, removed at the end.
close [file tempfile tmp skleakmap-tests-]
file delete $tmp
file mkdir $tmp

tcltest::configure -testdir $here -tmpdir $tmp -singleproc 1 -verbose {body error}
if {[llength $argv]} {
    tcltest::configure {*}$argv
}

# KNOWN MISSES

# misses.txt as name -> reason. A row without a reason or a name listed
# twice is refused.
proc read_misses {path} {
    set rows [dict create]
    if {![file exists $path]} {
        return $rows
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set n 0
    foreach line [split $text \n] {
        incr n
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $t -> name reason]} {
            error "$path:$n: a row needs a test name and a reason"
        }
        if {[dict exists $rows $name]} {
            error "$path:$n: test $name listed twice"
        }
        dict set rows $name $reason
    }
    return $rows
}

# RECORD OF EVERY TEST

# tcltest counts its results in numTests, so the difference over one call of
# [test] says whether that test passed, was skipped or failed. The test files
# import this wrapper with the rest of tcltest.
namespace eval ::skl_run {
    array set count {Total 0 Passed 0 Skipped 0 Failed 0}
    variable seen {}
    variable failed {}
    variable skipped {}
    variable unselected 0
    variable file ""
}

# A test left out by the run's own -match or -skip patterns is not selected;
# every other skip fails the run.
proc ::skl_run::selected {name} {
    foreach pattern [tcltest::skip] {
        if {[string match $pattern $name]} {
            return 0
        }
    }
    foreach pattern [tcltest::match] {
        if {[string match $pattern $name]} {
            return 1
        }
    }
    return 0
}

rename ::tcltest::test ::tcltest::skl_test_orig
proc ::tcltest::test {name args} {
    variable numTests
    array set before [array get numTests]
    lappend ::skl_run::seen $name
    set code [catch {uplevel 1 [list ::tcltest::skl_test_orig $name {*}$args]} res opts]
    foreach k {Total Passed Skipped Failed} {
        incr ::skl_run::count($k) [expr {$numTests($k) - $before($k)}]
    }
    if {$code || $numTests(Failed) > $before(Failed)} {
        lappend ::skl_run::failed [list $name $::skl_run::file]
    }
    if {$numTests(Skipped) > $before(Skipped)} {
        if {[::skl_run::selected $name]} {
            lappend ::skl_run::skipped [list $name $::skl_run::file]
        } else {
            incr ::skl_run::unselected
        }
    }
    return -options $opts $res
}

# RUN

# The run lives in a proc because the test files run at global level and
# their variables must not meet the runner's.
proc main {here tmp argv} {
    set out [tcltest::outputChannel]
    set start_ms [clock milliseconds]
    set misses_path [file join $here misses.txt]
    set setup_errors {}
    if {[catch {read_misses $misses_path} misses]} {
        lappend setup_errors $misses
        set misses [dict create]
    }

    set files [lsort [tcltest::GetMatchingFiles]]
    if {![llength $files]} {
        lappend setup_errors "no test files in $here"
    }
    set file_errors {}
    foreach file $files {
        set ::skl_run::file [file tail $file]
        puts $out "==== file $::skl_run::file"
        flush $out
        if {[catch {uplevel #0 [list source -encoding utf-8 $file]} msg opts]} {
            puts $out "Test file error: $::skl_run::file: $msg"
            puts $out [dict get $opts -errorinfo]
            lappend file_errors [list $::skl_run::file $msg]
            # The file's own cleanupTests did not run, so it is called here
            # to reset the counters and remove what the file made.
            catch {tcltest::cleanupTests}
        }
    }
    set ::skl_run::file ""

    # SUMMARY

    set listed {}
    set unlisted {}
    foreach f $::skl_run::failed {
        lassign $f name file
        if {[dict exists $misses $name]} {
            lappend listed $f
        } else {
            lappend unlisted $f
        }
    }
    # A listed miss must name a test of the suite; checked on a whole run only.
    set absent {}
    set whole [expr {![llength $argv]}]
    if {$whole} {
        foreach name [dict keys $misses] {
            if {$name ni $::skl_run::seen} {
                lappend absent $name
            }
        }
    }
    set passing_listed {}
    dict for {name reason} $misses {
        if {$name in $::skl_run::seen && $name ni [lmap f $::skl_run::failed {lindex $f 0}]} {
            lappend passing_listed $name
        }
    }

    puts $out ""
    puts $out "==== skleakmap tests: summary"
    puts $out [format "files %d, tests %d: passed %d, skipped %d, failed %d (listed misses %d, other failures %d), file errors %d" \
        [llength $files] [expr {$::skl_run::count(Total) - $::skl_run::unselected}] $::skl_run::count(Passed) \
        [llength $::skl_run::skipped] $::skl_run::count(Failed) [llength $listed] [llength $unlisted] \
        [llength $file_errors]]
    if {$::skl_run::unselected} {
        puts $out "not selected by -match or -skip: $::skl_run::unselected"
    }
    if {[llength $::skl_run::skipped]} {
        puts $out "SKIPPED: [join [lmap f $::skl_run::skipped {format {%s (%s)} {*}$f}] {, }]"
    }
    foreach f $listed {
        lassign $f name file
        puts $out "listed miss: $name ($file): [dict get $misses $name]"
    }
    foreach name $passing_listed {
        puts $out "note: $name is listed in misses.txt but passed; its row can go"
    }
    foreach f $unlisted {
        lassign $f name file
        puts $out "FAILED: $name ($file)"
    }
    foreach e $file_errors {
        lassign $e file msg
        puts $out "FILE ERROR: $file: $msg"
    }
    foreach name $absent {
        puts $out "MISSES.TXT: $name is listed but no test of that name exists"
    }
    foreach e $setup_errors {
        puts $out "ERROR: $e"
    }
    puts $out [format "time %.1f s" [expr {([clock milliseconds] - $start_ms) / 1000.0}]]

    file delete -force $tmp

    set bad [expr {[llength $unlisted] + [llength $::skl_run::skipped] + [llength $file_errors] + [llength $absent] \
        + [llength $setup_errors]}]
    if {!$whole && !$bad} {
        puts $out "(a partial run: rows of misses.txt were not checked against the suite)"
    }
    puts $out [expr {$bad ? "TESTS FAIL" : "TESTS PASS"}]
    flush $out
    return [expr {$bad ? 1 : 0}]
}

exit [main $here $tmp $argv]
