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

# DEVICE DECKS

# Sources and element of one device of a device deck. device: a dict of
#   id          lower-case name of the device's sources and measurements
#   polarity    1 for an nfet, -1 for a pfet
#   vgs_v vds_v bias, signed (negative in a pfet's on direction)
#   model       the subckt or card the element calls
#   params      name value ... written on the element as given
#   element     element name (x<id> when not given)
#   terminals   d g s b in the element's node order (d g s b when not given)
# The source terminal sits at 0 V for an nfet and at VDD for a pfet. The
# body has a source of its own at the same level, so that the drain-body
# junction current stays out of the source current.
proc deck::device_lines {device vdd} {
    set id [dict get $device id]
    if {![regexp {^[a-z][a-z0-9_]*$} $id]} {
        util::fail "device id '$id' is not a lower-case name"
    }
    set source_v [expr {[dict get $device polarity] > 0 ? 0.0 : $vdd}]
    set levels [dict create d [expr {$source_v + [dict get $device vds_v]}] \
                    g [expr {$source_v + [dict get $device vgs_v]}] s $source_v b $source_v]
    set lines {}
    foreach terminal {d g s b} {
        lappend lines "v${terminal}_$id ${terminal}_$id 0 dc [format %.12g [dict get $levels $terminal]]"
    }
    set element [expr {[dict exists $device element] ? [dict get $device element] : "x$id"}]
    set terminals [expr {[dict exists $device terminals] ? [dict get $device terminals] : {d g s b}}]
    set line "$element [join [lmap terminal $terminals {string cat $terminal _ $id}] { }] [dict get $device model]"
    foreach {name value} [dict get $device params] {
        append line " $name=$value"
    }
    lappend lines $line
    return $lines
}

# The shift proofs' deck (decks/variation_devices.sp): one op, the current
# into every device's source-terminal source as <id>_i_a. setup: title run
# model_lib section wrappers gmin temp_c vdd_v. Returns {text names}.
proc deck::variation_devices {devices setup} {
    set lines {}
    set prints {}
    set names {}
    foreach device $devices {
        lappend lines {*}[deck::device_lines $device [dict get $setup vdd_v]]
        set name "[dict get $device id]_i_a"
        lappend prints "let $name = i(vs_[dict get $device id])" "print $name"
        lappend names $name
    }
    set text [deck::fill [deck::template variation_devices.sp] [list \
        @TITLE@ [dict get $setup title] @RUN@ [dict get $setup run] \
        @MODEL_LIB@ [dict get $setup model_lib] @SECTION@ [dict get $setup section] \
        @WRAPPERS@ [dict get $setup wrappers] \
        @GMIN@ [format %.6g [dict get $setup gmin]] @TEMP_C@ [format %.6g [dict get $setup temp_c]] \
        @DEVICES@ [join $lines \n] @PRINTS@ [join $prints \n]]]
    return [list $text $names]
}

# The kit's own sampling deck (decks/variation_sampling.sp): count samples
# of a statistical section, seeds seed to seed + count - 1, each a reset
# and an op; sample i of a device as s<i>_<id>_i_a. setup: title run
# model_lib section gmin temp_c vdd_v. Returns {text names}.
proc deck::variation_sampling {devices count seed setup} {
    set lines {}
    foreach device $devices {
        lappend lines {*}[deck::device_lines $device [dict get $setup vdd_v]]
    }
    set samples {}
    set names {}
    for {set i 0} {$i < $count} {incr i} {
        lappend samples "setseed [expr {$seed + $i}]" reset op
        foreach device $devices {
            set name "s${i}_[dict get $device id]_i_a"
            lappend samples "let $name = i(vs_[dict get $device id])" "print $name"
            lappend names $name
        }
        # Each op leaves a plot. Dropping them keeps a sample's cost flat.
        lappend samples "destroy all"
    }
    set text [deck::fill [deck::template variation_sampling.sp] [list \
        @TITLE@ [dict get $setup title] @RUN@ [dict get $setup run] \
        @MODEL_LIB@ [dict get $setup model_lib] @SECTION@ [dict get $setup section] \
        @GMIN@ [format %.6g [dict get $setup gmin]] @TEMP_C@ [format %.6g [dict get $setup temp_c]] \
        @DEVICES@ [join $lines \n] @SAMPLES@ [join $samples \n]]]
    return [list $text $names]
}

# The fast form's equality deck (decks/fastform_devices.sp): one op, the
# drain and source currents of every device as <id>_id_a and <id>_is_a.
# setup: title run model_lib section cards wrappers gmin temp_c vdd_v,
# wrappers being subckts placed ahead of the devices. Returns {text names}.
proc deck::fastform_devices {devices setup} {
    set lines {}
    if {[dict get $setup wrappers] ne ""} {
        lappend lines [dict get $setup wrappers]
    }
    set lets {}
    set names {}
    foreach device $devices {
        set id [dict get $device id]
        lappend lines {*}[deck::device_lines $device [dict get $setup vdd_v]]
        lappend lets "let ${id}_id_a = i(vd_$id)" "let ${id}_is_a = i(vs_$id)"
        lappend names ${id}_id_a ${id}_is_a
    }
    set text [deck::fill [deck::template fastform_devices.sp] [list \
        @TITLE@ [dict get $setup title] @RUN@ [dict get $setup run] \
        @MODEL_LIB@ [dict get $setup model_lib] @SECTION@ [dict get $setup section] \
        @CARDS@ [dict get $setup cards] \
        @GMIN@ [format %.6g [dict get $setup gmin]] @TEMP_C@ [format %.6g [dict get $setup temp_c]] \
        @DEVICES@ [join $lines \n] @PRINTS@ [join [deck::print_groups $lets] \n]]]
    return [list $text $names]
}

# A whole netlist's top in the fast form without the kit library
# (decks/fastform_macro.sp): every port that pins names (port -> V) held
# by a source of its own, the others left to the netlist; one op, the
# current of every source as i_<port>_a. setup: title run scale cards
# netlist gmin options temp_c. Returns {text names}.
proc deck::fastform_macro {top ports pins setup} {
    set sources {}
    set lets {}
    set names {}
    foreach port $ports {
        set pin [string tolower $port]
        if {![dict exists $pins $pin]} continue
        set id [deck::id $port]
        lappend sources "v_$id $port 0 dc [format %.12g [dict get $pins $pin]]"
        lappend lets "let i_${id}_a = i(v_$id)"
        lappend names "i_${id}_a"
    }
    set text [deck::fill [deck::template fastform_macro.sp] [list \
        @TITLE@ [dict get $setup title] @RUN@ [dict get $setup run] \
        @SCALE@ [format %.15g [dict get $setup scale]] @CARDS@ [dict get $setup cards] \
        @NETLIST@ [dict get $setup netlist] \
        @GMIN@ [format %.6g [dict get $setup gmin]] @OPTIONS@ [dict get $setup options] \
        @TEMP_C@ [format %.6g [dict get $setup temp_c]] @SOURCES@ [join $sources \n] \
        @MACRO@ "xmacro [join $ports { }] $top" @PRINTS@ [join [deck::print_groups $lets] \n]]]
    return [list $text $names]
}
