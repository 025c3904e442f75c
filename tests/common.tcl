package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval ::skl {
    variable tests [file normalize [file dirname [info script]]]
    variable cases [file join $tests cases]
}

if {[file normalize [file join $::skl::tests .. lib]] ni $::auto_path} {
    lappend ::auto_path [file normalize [file join $::skl::tests .. lib]]
}
package require skleakmap

# A test file run alone puts its temp files in a folder of its own under
# TMPDIR (all.tcl sets one for the whole run).
if {![info exists ::skl_all] && ![info exists ::skl::own_tmp]} {
    close [file tempfile ::skl::own_tmp skleakmap-tests-]
    file delete $::skl::own_tmp
    file mkdir $::skl::own_tmp
    configure -tmpdir $::skl::own_tmp
    proc ::tcltest::cleanupTestsHook {} {
        file delete -force $::skl::own_tmp
    }
}

# Each test file has a run cache of its own in the temp folder, never the
# project's build/cache; the environment carries it to bin/skleakmap.
close [file tempfile ::skl::cache [file join [temporaryDirectory] cache-]]
file delete $::skl::cache
cache::set_dir $::skl::cache
set ::env(SKLEAKMAP_CACHE) $::skl::cache
if {[info exists ::skl_all]} {
    proc ::tcltest::cleanupTestsHook {} {
        file delete -force $::skl::cache
    }
}

# A test input of tests/cases.
proc ::skl::case {name} {
    variable cases
    return [file join $cases $name]
}

# Numbers equal within rel (relative).
proc ::skl::near {a b rel} {
    return [expr {abs($a - $b) <= $rel * abs($b)}]
}

# KIT AND TOOLS

# A test that needs the kit or ngspice fails naming what is missing. No
# test constraint stands for them, because a skipped test would pass a
# machine that lacks the kit.
proc ::skl::need_ngspice {} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
}

# A file of the sky130A kit, relative to the kit folder.
proc ::skl::kit_file {relative} {
    set root [kit::root]
    set path [file join $root sky130A $relative]
    if {![file exists $path]} {
        error "no sky130A kit under PDK_ROOT=$root: \$PDK_ROOT/sky130A/$relative is missing"
    }
    return $path
}

# Match mode kit: a glob pattern in which the kit folder is written
# $PDK_ROOT, so that expected results hold wherever the kit is.
proc ::skl::kit_match {expected actual} {
    if {[catch {kit::root} root]} {
        return 0
    }
    return [string match $expected [string map [list [file join $root] {$PDK_ROOT}] $actual]]
}
customMatch kit ::skl::kit_match

# What a script prints on stdout, while it runs; stderr passes through.
proc ::skl::capture {script} {
    variable captured ""
    rename ::puts ::skl::stdout_puts
    proc ::puts {args} {
        set newline [expr {[lindex $args 0] ne "-nonewline"}]
        if {!$newline} { set args [lrange $args 1 end] }
        if {[llength $args] == 2 && [lindex $args 0] ne "stdout"} {
            return [::skl::stdout_puts {*}[expr {$newline ? {} : {-nonewline}}] {*}$args]
        }
        append ::skl::captured [lindex $args end] [expr {$newline ? "\n" : ""}]
    }
    set code [catch {uplevel 1 $script} result options]
    rename ::puts {}
    rename ::skl::stdout_puts ::puts
    if {$code == 1} {
        return -options $options $result
    }
    return $captured
}
