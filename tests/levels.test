source [file join [file dirname [info script]] common.tcl]

namespace eval ::t_levels {
    variable case [file join $::skl::tests cases floating_lines.spice]
    variable nl [netlist::load $case]
    variable polarity [dict create sky130_fd_pr__nfet_01v8 n sky130_fd_pr__pfet_01v8 p]
    variable flat [levels::flatten $nl lines $polarity xmacro {cell}]

    proc id {name} {
        variable flat
        return [dict get $flat index $name]
    }

    # The case's mode: pins at their levels, rails, every cell's latch
    # held with q at 0.
    proc sources {pins} {
        variable flat
        set src [dict create [id vdd] 1 [id gnd] 0]
        dict for {p v} $pins { dict set src [id $p] $v }
        foreach cell [dict get $flat leaves cell] {
            lassign $cell path nets
            dict set src [dict get $nets q] 0
            dict set src [dict get $nets qb] 1
        }
        return $src
    }

    proc state {result name} {
        return [lindex [dict get $result state] [id $name]]
    }

    proc level {result name} {
        return [lindex [dict get $result values] [id $name]]
    }

    variable mode {pre_a 1 pre_b 0 wl 0 din 0 en 1 a 0 b 0}
}

# FLATTENING

test levels-1.1 {flattening: nets named as ngspice names them, one device a call, leaves kept with their nets} -body {
    set f $::t_levels::flat
    list [llength [dict get $f type]] [dict exists $f index xmacro.xca.q] [dict exists $f index xmacro.xd.en_b] \
        [llength [dict get $f leaves cell]] [lsort [dict keys [lindex [dict get $f leaves cell] 0 1]]]
} -result {27 1 1 3 {bl gnd q qb vdd wl}}

test levels-1.2 {a device whose polarity is unknown is refused, naming it} -body {
    levels::flatten $::t_levels::nl lines [dict create sky130_fd_pr__nfet_01v8 n] xmacro
} -returnCodes error -match glob -result {*:7: xp1 calls sky130_fd_pr__pfet_01v8, whose polarity is not known}

test levels-1.3 {an element that is no transistor is refused} -body {
    set nl [netlist::parse ".subckt t a b\nr1 a b 1k\n.ends t\n" case]
    levels::flatten $nl t {} xmacro
} -returnCodes error -match glob -result {*r1 is no device call or MOSFET*}

# THE FLOATING RULE

test levels-2.1 {a bitline whose precharge is off floats; one precharged and one a write driver drives do not} -body {
    set r [levels::evaluate $::t_levels::flat [::t_levels::sources $::t_levels::mode] {hold 1 idle 0}]
    lmap n {xmacro.bla xmacro.blb xmacro.blc} {list [::t_levels::state $r $n] [::t_levels::level $r $n]}
} -result {{floating 1} {driven 1} {driven 1}}

test levels-2.2 {the write driver drives its data's inverse; disabled, its bitline floats} -body {
    set r0 [levels::evaluate $::t_levels::flat [::t_levels::sources [dict merge $::t_levels::mode {din 1}]]]
    set r1 [levels::evaluate $::t_levels::flat [::t_levels::sources [dict merge $::t_levels::mode {en 0}]]]
    list [::t_levels::state $r0 xmacro.blc] [::t_levels::level $r0 xmacro.blc] [::t_levels::state $r1 xmacro.blc]
} -result {driven 0 floating}

test levels-2.3 {a cell's access device on joins its bitline to the stored level} -body {
    set r [levels::evaluate $::t_levels::flat [::t_levels::sources [dict merge $::t_levels::mode {wl 1}]]]
    list [::t_levels::state $r xmacro.bla] [::t_levels::level $r xmacro.bla]
} -result {driven 0}

test levels-2.4 {precharge on and the cell's access on fight: a conflict, not a level} -body {
    set r [levels::evaluate $::t_levels::flat [::t_levels::sources [dict merge $::t_levels::mode {wl 1}]]]
    list [::t_levels::state $r xmacro.blb] [::t_levels::level $r xmacro.blb]
} -result {conflict 2}

test levels-2.5 {the NAND stack node between two off devices floats} -body {
    set r [levels::evaluate $::t_levels::flat [::t_levels::sources $::t_levels::mode]]
    list [::t_levels::state $r xmacro.xg.mid] [::t_levels::state $r z] [::t_levels::level $r z]
} -result {floating driven 1}

test levels-2.6 {an input no source drives floats at the idle level, and that level decides what it gates} -body {
    set src [::t_levels::sources $::t_levels::mode]
    dict unset src [::t_levels::id a]
    set r0 [levels::evaluate $::t_levels::flat $src {idle 0}]
    set r1 [levels::evaluate $::t_levels::flat $src {idle 1}]
    list [::t_levels::state $r0 a] [::t_levels::state $r0 xmacro.xg.mid] [::t_levels::state $r1 xmacro.xg.mid] [::t_levels::level $r1 xmacro.xg.mid]
} -result {floating floating driven 1}

test levels-2.7 {a source at a level that is not 0 or 1 is refused} -body {
    levels::evaluate $::t_levels::flat [dict create [::t_levels::id vdd] 2]
} -returnCodes error -match glob -result {*source on vdd at '2', not 0 or 1}

test levels-2.8 {a net that no channel touches takes the idle level, a channel net the hold level} -body {
    set src [::t_levels::sources $::t_levels::mode]
    dict unset src [::t_levels::id wl]
    set r [levels::evaluate $::t_levels::flat $src {hold 1 idle 0}]
    list [::t_levels::state $r wl] [::t_levels::level $r wl] [::t_levels::state $r xmacro.bla] [::t_levels::level $r xmacro.bla]
} -result {floating 0 floating 1}

test levels-2.9 {a latch left free stays unknown; with assume it starts at the hold level and settles to one side} -body {
    set src [::t_levels::sources $::t_levels::mode]
    set cell [lindex [dict get $::t_levels::flat leaves cell] 0 1]
    dict unset src [dict get $cell q]
    dict unset src [dict get $cell qb]
    set r0 [levels::evaluate $::t_levels::flat $src]
    set r1 [levels::evaluate $::t_levels::flat $src {assume 1}]
    set q [dict get $cell q]
    set qb [dict get $cell qb]
    list [lindex [dict get $r0 state] $q] [lindex [dict get $r1 state] $q] [lindex [dict get $r1 state] $qb] \
        [expr {[lindex [dict get $r1 values] $q] + [lindex [dict get $r1 values] $qb]}]
} -result {unknown driven driven 1}

# LATCHES

test levels-3.1 {latches: the cell one, the flop two (master, slave), the sense amplifier none} -body {
    set sup {vdd 1 gnd 0}
    list [dict get [levels::latches $::t_levels::nl cell $::t_levels::polarity $sup] latches] \
        [dict get [levels::latches $::t_levels::nl flop $::t_levels::polarity $sup] latches] \
        [dict get [levels::latches $::t_levels::nl senseamp $::t_levels::polarity $sup] latches]
} -result {{{q qb}} {{m mb} {q s}} {}}

test levels-3.2 {latches: the flop's clock gates both latches, its data one} -body {
    set l [levels::latches $::t_levels::nl flop $::t_levels::polarity {vdd 1 gnd 0}]
    list [dict get $l gates clk] [dict get $l gates d]
} -result {{0 1} 0}

test levels-3.3 {a supply port the subckt lacks is refused} -body {
    levels::latches $::t_levels::nl precharge $::t_levels::polarity {vdd 1 gnd 0}
} -returnCodes error -match glob -result {precharge has no supply port gnd}

test levels-3.4 {strongly connected sets: a cycle, a chain into it, a self-free node} -body {
    # 0 -> 1 -> 2 -> 0, 3 -> 0, 4 alone
    lsort [levels::strong {{1} {2} {0} {0} {}}]
} -result {{0 1 2} 3 4}

cleanupTests
