# states.test - lib/skleakmap/states.tcl: input vectors, `when` strings and
# back, the value of a Liberty function in a state, and the worst and least
# state of a set of per-state figures.

source [file join [file dirname [info script]] common.tcl]

namespace eval ::t_states {
    # Truth table of a function over the vectors of pins, as a string of
    # 0/1 in vector order, from states::eval_function.
    proc table {func pins} {
        join [lmap v [states::vectors $pins] {states::eval_function $func $v}] ""
    }
    # The same table from a Tcl expression over the pin variables.
    proc table_tcl {expr pins} {
        set out ""
        foreach v [states::vectors $pins] {
            dict with v {}
            append out [expr $expr]
        }
        return $out
    }
}

test states-1.1 {vectors: binary order, first pin most significant} -body {
    states::vectors {A B}
} -result {{A 0 B 0} {A 0 B 1} {A 1 B 0} {A 1 B 1}}

test states-1.2 {vectors: no pins give one empty vector} -body {
    states::vectors {}
} -result {{}}

test states-1.3 {vectors: four pins give 16 vectors, the last all ones} -body {
    set v [states::vectors {A1_N A2_N B1 B2}]
    list [llength $v] [lindex $v 0] [lindex $v end]
} -result {16 {A1_N 0 A2_N 0 B1 0 B2 0} {A1_N 1 A2_N 1 B1 1 B2 1}}

test states-1.4 {vectors: 17 pins are refused} -body {
    set pins {}
    for {set i 0} {$i < 17} {incr i} { lappend pins P$i }
    states::vectors $pins
} -returnCodes error -errorCode SKLEAKMAP -match glob -result {17 inputs: more than 16*}

test states-2.1 {when: pins in the order given, negated with '!'} -body {
    states::when {B 1 A 0 C 1} {A B C}
} -result {!A&B&C}

test states-2.2 {when and parse_when: a round trip over every vector of four pins} -body {
    set pins {A1_N A2_N B1 B2}
    set bad {}
    foreach v [states::vectors $pins] {
        set w [states::when $v $pins]
        set back [states::parse_when $w]
        if {[states::key $back] ne [states::key $v]} {
            lappend bad $w
        }
    }
    set bad
} -result {}

test states-2.3 {when: a pin the vector lacks is refused} -body {
    states::when {A 1} {A B}
} -returnCodes error -errorCode SKLEAKMAP -result {state has no value for pin B}

test states-2.4 {parse_when: spaces, '!' and a trailing quote} -body {
    list [states::parse_when " A & ! B & C' "] [states::parse_when "D"]
} -result {{A 1 B 0 C 0} {D 1}}

test states-2.5 {parse_when: '*' is an AND, as '&' is} -body {
    states::parse_when "A*!B"
} -result {A 1 B 0}

test states-2.6 {parse_when: an OR, parentheses, an empty string and a pin twice are refused} -body {
    lmap w {"A|B" "!(A)" "" "A&!A" "A&&B"} {
        list [catch {states::parse_when $w} m] [lindex $::errorCode 0]
    }
} -result {{1 SKLEAKMAP} {1 SKLEAKMAP} {1 SKLEAKMAP} {1 SKLEAKMAP} {1 SKLEAKMAP}}

test states-2.7 {key: the same state in two pin orders gives one key} -body {
    list [states::key [states::parse_when "A&!B"]] [states::key [states::parse_when "!B&A"]]
} -result {A=1,B=0 A=1,B=0}

test states-3.1 {eval_function: "!((A1_N&A2_N)|(!B1&!B2))" over its 16 states} -body {
    set pins {A1_N A2_N B1 B2}
    list [::t_states::table "!((A1_N&A2_N)|(!B1&!B2))" $pins] \
         [::t_states::table_tcl {!(($A1_N && $A2_N) || (!$B1 && !$B2))} $pins]
} -result {0111011101110000 0111011101110000}

test states-3.2 {eval_function: "(A0&!S)|(A1&S)" over its 8 states} -body {
    ::t_states::table "(A0&!S)|(A1&S)" {A0 A1 S}
} -result 00011011

test states-3.3 {eval_function: "(A^B)^CIN" over its 8 states} -body {
    ::t_states::table "(A^B)^CIN" {A B CIN}
} -result 01101001

test states-3.4 {eval_function: "A'" and "!A"} -body {
    list [::t_states::table "A'" {A}] [::t_states::table "!A" {A}]
} -result {10 10}

test states-3.5 {eval_function: '+' and '|' are OR, '*', '&' and a space are AND} -body {
    lmap f {"A+B" "A|B" "A*B" "A&B" "A B"} {::t_states::table $f {A B}}
} -result {0111 0111 0001 0001 0001}

test states-3.6 {eval_function: '!' binds before '&', '&' before '|'} -body {
    list [::t_states::table "!A&B" {A B}] [::t_states::table "A|B&C" {A B C}]
} -result {0100 00011111}

test states-3.7 {eval_function: constants 0 and 1} -body {
    list [states::eval_function "A&1" {A 1}] [states::eval_function "A|0" {A 0}]
} -result {1 0}

test states-3.8 {eval_function: garbled functions are refused} -body {
    lmap f {"A&" "(A" "A)" "A#B" "A&&B" ""} {
        list [catch {states::eval_function $f {A 1 B 0}} m] [lindex $::errorCode 0]
    }
} -result {{1 SKLEAKMAP} {1 SKLEAKMAP} {1 SKLEAKMAP} {1 SKLEAKMAP} {1 SKLEAKMAP} {1 SKLEAKMAP}}

test states-3.9 {eval_function: a pin the state lacks is refused} -body {
    states::eval_function "A&C" {A 1 B 0}
} -returnCodes error -errorCode SKLEAKMAP -result {function 'A&C': pin C has no value in this state}

test states-4.1 {extreme: the worst of unequal values, in both orders} -body {
    list [states::extreme {{A 1.0e-9} {!A 2.0e-9}} worst] \
         [states::extreme {{!A 2.0e-9} {A 1.0e-9}} worst]
} -result {{!A 2.0e-9} {!A 2.0e-9}}

test states-4.2 {extreme: the least of unequal values, in both orders} -body {
    list [states::extreme {{A 1.0e-9} {!A 2.0e-9}} least] \
         [states::extreme {{!A 2.0e-9} {A 1.0e-9}} least]
} -result {{A 1.0e-9} {A 1.0e-9}}

test states-4.3 {extreme: values a hair apart, in both orders, over three states} -body {
    set a {{s0 1.0000001e-9} {s1 1.0e-9} {s2 1.0000002e-9}}
    list [lindex [states::extreme $a worst] 0] [lindex [states::extreme [lreverse $a] worst] 0] \
         [lindex [states::extreme $a least] 0] [lindex [states::extreme [lreverse $a] least] 0]
} -result {s2 s2 s1 s1}

test states-4.4 {extreme: equal values keep the first} -body {
    list [lindex [states::extreme {{x 1.0} {y 1.0}} worst] 0] \
         [lindex [states::extreme {{y 1.0} {x 1.0}} least] 0]
} -result {x y}

test states-4.5 {extreme: an empty list is refused} -body {
    states::extreme {} worst
} -returnCodes error -errorCode SKLEAKMAP -result {no states to pick the worst from}

test states-4.6 {extreme: a 'which' other than worst or least is refused} -body {
    states::extreme {{A 1.0}} max
} -returnCodes error -errorCode SKLEAKMAP -result {extreme: 'max' is neither worst nor least}

cleanupTests
