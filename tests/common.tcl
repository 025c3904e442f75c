# tests/common.tcl - sourced by every tests/*.test: tcltest, the skleakmap
# package of this checkout, the fixture folder and the temp folder.

package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval ::skl {
    variable tests [file normalize [file dirname [info script]]]
    variable fixtures [file join $tests fixtures]
}

if {[file normalize [file join $::skl::tests .. lib]] ni $::auto_path} {
    lappend ::auto_path [file normalize [file join $::skl::tests .. lib]]
}
package require skleakmap

# A test file run alone puts its temp files in a folder of its own under
# /tmp (all.tcl sets one for the whole run); removed by cleanupTests.
if {![info exists ::skl_all] && ![info exists ::skl::own_tmp]} {
    close [file tempfile ::skl::own_tmp /tmp/skleakmap-tests-]
    file delete $::skl::own_tmp
    file mkdir $::skl::own_tmp
    configure -tmpdir $::skl::own_tmp
    proc ::tcltest::cleanupTestsHook {} {
        file delete -force $::skl::own_tmp
    }
}

proc ::skl::fixture {name} {
    variable fixtures
    return [file join $fixtures $name]
}

# Numbers equal within rel (relative).
proc ::skl::near {a b rel} {
    return [expr {abs($a - $b) <= $rel * abs($b)}]
}
