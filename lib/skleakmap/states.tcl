# states.tcl - a cell's input states: enumeration, Liberty `when` strings
# and back, the value of a Liberty `function` in a state, and the worst and
# least state of a set of per-state figures.

namespace eval states {}

# Every input vector of the pins, in binary order with the first pin most
# significant (the kit Liberty's order). Each vector is a dict pin -> 0|1.
proc states::vectors {pins} {
    set n [llength $pins]
    if {$n == 0} {
        return [list [dict create]]
    }
    if {$n > 16} {
        util::fail "[llength $pins] inputs: more than 16 would give over 65536 states"
    }
    set out {}
    for {set i 0} {$i < (1 << $n)} {incr i} {
        set v [dict create]
        set k 0
        foreach p $pins {
            dict set v $p [expr {($i >> ($n - 1 - $k)) & 1}]
            incr k
        }
        lappend out $v
    }
    return $out
}

# The `when` string of a vector, pins in the order given: "!A1_N&A2_N".
proc states::when {vec pins} {
    set terms {}
    foreach p $pins {
        if {![dict exists $vec $p]} {
            util::fail "state has no value for pin $p"
        }
        lappend terms [expr {[dict get $vec $p] ? $p : "!$p"}]
    }
    return [join $terms &]
}

# A state `when` string (a conjunction of pins and negated pins) as a dict
# pin -> 0|1. Anything else is refused: a state must name one input vector.
proc states::parse_when {text} {
    set t [string trim $text]
    if {$t eq ""} {
        util::fail "empty when string"
    }
    set out [dict create]
    foreach lit [split [regsub -all {\s*[&*]\s*} $t {\&}] &] {
        set lit [string trim $lit]
        if {[regexp {^!\s*([A-Za-z_][A-Za-z0-9_\[\]]*)$} $lit -> pin]} {
            set val 0
        } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_\[\]]*)\s*'$} $lit -> pin]} {
            set val 0
        } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_\[\]]*)$} $lit -> pin]} {
            set val 1
        } else {
            util::fail "when string '$text': '$lit' is not a pin or a negated pin"
        }
        if {[dict exists $out $pin]} {
            util::fail "when string '$text' names pin $pin twice"
        }
        dict set out $pin $val
    }
    return $out
}

# A canonical key of a vector, independent of pin order: "A=1,B=0".
proc states::key {vec} {
    set items {}
    foreach p [lsort [dict keys $vec]] {
        lappend items "$p=[dict get $vec $p]"
    }
    return [join $items ,]
}

# Value (0 or 1) of a Liberty function string in a state.
proc states::eval_function {func vec} {
    set toks [regexp -all -inline {[A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'&*|+^()]|\S} $func]
    set pos 0
    set v [states::f_or $toks pos $vec $func]
    if {$pos != [llength $toks]} {
        util::fail "function '$func': unexpected '[lindex $toks $pos]'"
    }
    return $v
}

proc states::f_or {toks posVar vec func} {
    upvar 1 $posVar pos
    set v [states::f_and $toks pos $vec $func]
    while {[lindex $toks $pos] in {| +}} {
        incr pos
        set r [states::f_and $toks pos $vec $func]
        set v [expr {$v || $r}]
    }
    return $v
}

proc states::f_and {toks posVar vec func} {
    upvar 1 $posVar pos
    set v [states::f_xor $toks pos $vec $func]
    while 1 {
        set t [lindex $toks $pos]
        if {$t in {& *}} {
            incr pos
        } elseif {$t eq "" || $t in {| + ) ^ '}} {
            break
        }
        # juxtaposition is AND too
        set r [states::f_xor $toks pos $vec $func]
        set v [expr {$v && $r}]
    }
    return $v
}

proc states::f_xor {toks posVar vec func} {
    upvar 1 $posVar pos
    set v [states::f_unary $toks pos $vec $func]
    while {[lindex $toks $pos] eq "^"} {
        incr pos
        set r [states::f_unary $toks pos $vec $func]
        set v [expr {$v ^ $r}]
    }
    return $v
}

proc states::f_unary {toks posVar vec func} {
    upvar 1 $posVar pos
    set t [lindex $toks $pos]
    if {$t eq "!"} {
        incr pos
        return [expr {![states::f_unary $toks pos $vec $func]}]
    }
    if {$t eq "("} {
        incr pos
        set v [states::f_or $toks pos $vec $func]
        if {[lindex $toks $pos] ne ")"} {
            util::fail "function '$func': missing ')'"
        }
        incr pos
    } elseif {$t in {0 1}} {
        incr pos
        set v $t
    } elseif {[regexp {^[A-Za-z_]} $t]} {
        if {![dict exists $vec $t]} {
            util::fail "function '$func': pin $t has no value in this state"
        }
        incr pos
        set v [dict get $vec $t]
    } else {
        util::fail "function '$func': unexpected '[expr {$t eq {} ? {end} : $t}]'"
    }
    while {[lindex $toks $pos] eq "'"} {
        incr pos
        set v [expr {!$v}]
    }
    return $v
}

# The worst (greatest) or least state of a list of {state value} pairs.
# Equal values keep the first; an empty list is refused.
proc states::extreme {pairs which} {
    if {![llength $pairs]} {
        util::fail "no states to pick the $which from"
    }
    if {$which ni {worst least}} {
        util::fail "extreme: '$which' is neither worst nor least"
    }
    set best [lindex $pairs 0]
    foreach p [lrange $pairs 1 end] {
        set v [lindex $p 1]
        set b [lindex $best 1]
        if {($which eq "worst" && $v > $b) || ($which eq "least" && $v < $b)} {
            set best $p
        }
    }
    return $best
}
