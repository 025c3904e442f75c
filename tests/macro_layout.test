source [file join [file dirname [info script]] common.tcl]

namespace eval ::t_layout {
    variable repo [file normalize [file join $::skl::tests ..]]
    variable kit [kit::load sky130A]
    variable name sram_1rw1r_32_256_8_sky130
    variable mcfg [source [file join $repo config macro.tcl]]
    variable ctx [macro::configured [macro::context $kit tt_025C_1v80 $name [makeDirectory layout_ctx]] $mcfg]
    variable spinit "set ngbehavior=hsa\nset ng_nomodcheck\n"

    # Run-cache keys of two decks as the runner computes them, recorded
    # before the deck text moved into decks/macro.sp and decks/held.sp. A
    # key also hashes the kit's files, ngspice's version and the reading
    # code, so a new kit or ngspice changes both; the deck text alone
    # does not change them. The held deck's key was recorded again twice
    # after the move: when its template gained the line `rusage all`
    # (0690b907... before it), and when its nodesets moved to the points'
    # lowest VDD and its rail nets gained a read-back (3e2d1df6... before).
    variable macro_key 6561b81ccb11f4d3585365dcdc394552ed68d4afcb76d399aafdc57896782730
    variable held_key 6885106ff303efaa54d6e277730aea37fb8e529431889fd693c6892cdb2b7a39

    # Two states of the dff kind, ports and internal nets at made-up
    # levels: the deck's text, not its result, is under test.
    variable dff_states [list \
        [list s1 [dict create ports {{d pin 0.000} {q counted 0.000} {clk counted 0.000} {vdd supply 1.000} {skl_gnd ground 0.000}} \
            internal {{a_11_624# 1.000 1.8} {a_203_89# 1.000 1.8} {a_n8_115# 0.000 0.0} {on 1.000 1.8}}]] \
        [list s2 [dict create ports {{d pin 1.000} {q counted 1.000} {clk floating 0.000} {vdd supply 1.000} {skl_gnd ground 0.000}} \
            internal {{a_11_624# 0.000 0.0} {a_203_89# 1.000 1.8} {a_n8_115# 1.000 1.8} {on 0.000 0.0}}]]]
}

# DECK TEXT AND THE RUN CACHE

test macro_layout-1.1 {the whole-macro deck of standby, configured form, gmin 1e-14 at tt_025C_1v80 keeps its run-cache key} -body {
    set ctx $::t_layout::ctx
    set standby [macro::standby $ctx alternating 0]
    set deck [macro::deck $ctx [macro::plan $ctx $standby] [macro::insitu_run gmin1e-14 $standby 1e-14]]
    set netlist [dict get $ctx netlist]
    set key [cache::key [dict get $deck text] [dict get $deck names] $::t_layout::spinit \
        [dict create [file tail $netlist] [list copy $netlist]] {insitu.raw}]
    list [dict get $ctx form] [expr {$key eq $::t_layout::macro_key}]
} -result {cut 1}

test macro_layout-1.2 {the held deck of two dff states at gmin 1e-17 over four grid points keeps its run-cache key, a power and a rail reading a state and point} -body {
    set points [insitu::points {1.60 1.80} {-40 25}]
    lassign [insitu::kind_deck $::t_layout::ctx dff $::t_layout::dff_states $points 1e-17] text names
    set key [cache::key $text $names $::t_layout::spinit {} {}]
    list [llength $names] [expr {$key eq $::t_layout::held_key}]
} -result {16 1}

cleanupTests
