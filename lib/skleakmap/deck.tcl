# deck.tcl - fills the SPICE deck templates of decks/ for ngspice.
#
# A leakage deck holds one cell and a list of operating points; each point
# sets the inputs (alter), the temperature and gmin (option), runs op and
# prints, as "name = value", the current out of every source (A) and the
# voltage of every output (V). Names are lower case, as ngspice prints them.

namespace eval deck {
    variable dir [file normalize [file join [file dirname [info script]] .. .. decks]]
}

proc deck::template {name} {
    variable dir
    return [util::read_file [file join $dir $name]]
}

proc deck::fill {template map} {
    set text [string map $map $template]
    if {[regexp {@[A-Z_]+@} $text left]} {
        util::fail "deck template: $left was not filled"
    }
    return $text
}

# Control lines for a list of "let NAME = EXPR" lines: the lets, with a
# print of their names after every 20, so that no line grows past
# ngspice's line buffer.
proc deck::print_groups {lets} {
    set out {}
    for {set i 0} {$i < [llength $lets]} {incr i 20} {
        set chunk [lrange $lets $i [expr {$i + 19}]]
        lappend out {*}$chunk
        lappend out "print [join [lmap l $chunk {lindex $l 1}] { }]"
    }
    return $out
}

# SPICE-safe lower-case name of a pin for source and vector names.
proc deck::id {pin} {
    set s [string tolower [regsub -all {[^A-Za-z0-9_]} $pin _]]
    return $s
}

# cell: dict with name, ports (subckt order), supplies (pin -> volts),
#   inputs (pin list), outputs (pin list), netlist (path)
# points: list of dicts with id, vec (pin -> 0|1), temp_c, gmin
# setup: dict with model_lib section vdd_v run title, and for a flop's
#   state nodesets (internal node -> volts, a .nodeset card for every op of
#   the deck) and readback (internal nodes printed after each op as
#   <point>_vnode_<index>_v)
# Returns {deck_text expected_names}.
proc deck::leakage {cell points setup} {
    set vdd [dict get $setup vdd_v]
    set sup {}
    dict for {pin v} [dict get $cell supplies] {
        lappend sup "vsup_[deck::id $pin] $pin 0 dc [format %.6g $v]"
    }
    set ins {}
    foreach pin [dict get $cell inputs] {
        lappend ins "vin_[deck::id $pin] $pin 0 dc 0"
    }
    # disabled three-state outputs held at a rail, the level set per point
    set held [expr {[dict exists $setup held] ? [dict get $setup held] : {}}]
    foreach pin $held {
        lappend ins "vhold_[deck::id $pin] $pin 0 dc 0"
    }
    set dut "xdut [join [dict get $cell ports] { }] [dict get $cell name]"
    set readback [expr {[dict exists $setup readback] ? [dict get $setup readback] : {}}]
    set nodesets {}
    if {[dict exists $setup nodesets]} {
        dict for {node v} [dict get $setup nodesets] {
            lappend nodesets "v(xdut.$node)=[format %.6g $v]"
        }
    }
    set nodeset_lines [expr {[llength $nodesets] ? [lmap c $nodesets {string cat ".nodeset " $c}] : [list "* no stored state: no nodesets"]}]
    set body {}
    set names {}
    set first [lindex $points 0]
    foreach p $points {
        set k [dict get $p id]
        if {![regexp {^[a-z][a-z0-9_]*$} $k]} {
            util::fail "deck point id '$k' is not a lower-case name"
        }
        lappend body "* point $k"
        lappend body "option temp=[format %.6g [dict get $p temp_c]]"
        lappend body "option gmin=[format %.6g [dict get $p gmin]]"
        foreach pin [dict get $cell inputs] {
            if {![dict exists $p vec $pin]} {
                util::fail "deck point $k gives no level for input $pin"
            }
            set v [expr {[dict get $p vec $pin] ? $vdd : 0.0}]
            lappend body "alter vin_[deck::id $pin] dc=[format %.6g $v]"
        }
        foreach pin $held {
            if {![dict exists $p holds $pin]} {
                util::fail "deck point $k gives no level for output $pin, which the deck holds at a rail"
            }
            set v [expr {[dict get $p holds $pin] ? $vdd : 0.0}]
            lappend body "alter vhold_[deck::id $pin] dc=[format %.6g $v]"
        }
        if {[dict exists $p holds] && [lsort [dict keys [dict get $p holds]]] ne [lsort $held]} {
            util::fail "deck point $k holds [dict keys [dict get $p holds]], the deck [join $held { }]"
        }
        lappend body "op"
        set vecs {}
        foreach pin [dict keys [dict get $cell supplies]] {
            set n "${k}_isup_[deck::id $pin]_a"
            lappend body "let $n = -i(vsup_[deck::id $pin])"
            lappend vecs $n
        }
        foreach pin [dict get $cell inputs] {
            set n "${k}_iin_[deck::id $pin]_a"
            lappend body "let $n = -i(vin_[deck::id $pin])"
            lappend vecs $n
        }
        foreach pin $held {
            set n "${k}_ihold_[deck::id $pin]_a"
            lappend body "let $n = -i(vhold_[deck::id $pin])"
            lappend vecs $n
        }
        foreach pin [dict get $cell outputs] {
            set n "${k}_vout_[deck::id $pin]_v"
            lappend body "let $n = v($pin)"
            lappend vecs $n
        }
        set j 0
        foreach node $readback {
            set n "${k}_vnode_${j}_v"
            lappend body "let $n = v(xdut.$node)"
            lappend vecs $n
            incr j
        }
        foreach chunk [deck::print_groups [lmap v $vecs {list let $v}]] {
            if {[string match print* $chunk]} { lappend body $chunk }
        }
        lappend names {*}$vecs
    }
    set text [deck::fill [deck::template leakage.sp] [list \
        @TITLE@ [dict get $setup title] \
        @RUN@ [dict get $setup run] \
        @MODEL_LIB@ [dict get $setup model_lib] \
        @SECTION@ [dict get $setup section] \
        @NETLIST@ [dict get $cell netlist] \
        @GMIN@ [format %.6g [dict get $first gmin]] \
        @TEMP_C@ [format %.6g [dict get $first temp_c]] \
        @SUPPLIES@ [join $sup \n] \
        @INPUTS@ [join $ins \n] \
        @DUT@ $dut \
        @NODESETS@ [join $nodeset_lines \n] \
        @POINTS@ [join $body \n]]]
    return [list $text $names]
}
