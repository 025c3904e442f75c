source [file join [file dirname [info script]] common.tcl]

namespace eval ::t_netlist {
    variable small {* a small netlist for netlist.test
.subckt inv_1 A Y VGND VPWR params: w=1
m1 Y A VGND VGND nfet w=0.65
+ l=0.15
m2 Y A VPWR VPWR pfet w=1.0 l=0.15 $ an inline comment
.ends
.subckt two_1 A Y VGND VPWR
x1 A mid VGND VPWR inv_1 m=2
x2 mid Y VGND VPWR inv_1
x3 A VGND kitdiode
.ends two_1
}
}

test netlist-1.1 {parse: ports, params and instances of a subckt} -body {
    set nl [netlist::parse $::t_netlist::small small.sp]
    set s [netlist::subckt $nl INV_1]
    list [dict get $s name] [dict get $s ports] [dict get $s params] \
        [lmap i [dict get $s instances] {dict get $i name}]
} -result {inv_1 {A Y VGND VPWR} {w 1} {m1 m2}}

test netlist-1.2 {parse: a '+' line joins the line before it, which keeps its number} -body {
    set nl [netlist::parse $::t_netlist::small small.sp]
    set m1 [lindex [dict get [netlist::subckt $nl inv_1] instances] 0]
    list [dict get $m1 line] [dict get $m1 nodes] [dict get $m1 model] [dict get $m1 params]
} -result {3 {Y A VGND VGND} nfet {w 0.65 l 0.15}}

test netlist-1.3 {parse: an inline '$' comment is dropped} -body {
    set nl [netlist::parse $::t_netlist::small small.sp]
    set m2 [lindex [dict get [netlist::subckt $nl inv_1] instances] 1]
    dict get $m2 params
} -result {w 1.0 l 0.15}

test netlist-1.4 {load: the fixture cell handres_1} -body {
    set nl [netlist::load [skl::case handres_1.spice]]
    set s [netlist::subckt $nl handres_1]
    list [dict get $s ports] [lmap i [dict get $s instances] {dict get $i kind}]
} -result {{A Y VGND VNB VPB VPWR} {r r r g}}

test netlist-2.1 {census: leaf kinds under a subckt, m= multiplies} -body {
    set nl [netlist::parse $::t_netlist::small small.sp]
    set c [netlist::census $nl two_1]
    lmap k [lsort [dict keys $c]] {format "%s %g" $k [dict get $c $k]}
} -result {{kitdiode 1} {nfet 3} {pfet 3}}

test netlist-2.2 {census: a leaf with m= met before one without, in both orders} -body {
    set out {}
    foreach body {"m1 A A 0 0 nfet m=2\nm2 A A 0 0 nfet" "m1 A A 0 0 nfet\nm2 A A 0 0 nfet m=2"} {
        set nl [netlist::parse ".subckt a_1 A\n[subst -nocommands -novariables $body]\n.ends\n" m.sp]
        lappend out [format %g [dict get [netlist::census $nl a_1] nfet]]
    }
    set out
} -result {3 3}

test netlist-2.3 {census: a subckt that calls itself is refused} -body {
    set nl [netlist::parse ".subckt loop_1 A\nx1 A loop_1\n.ends\n" loop.sp]
    netlist::census $nl loop_1
} -returnCodes error -errorCode SKLEAKMAP -match glob -result {loop.sp: hierarchy under loop_1 is deeper than 64*}

test netlist-3.1 {load: a garbled line fails naming the file and the line} -body {
    netlist::load [skl::case garbled_netlist.spice]
} -returnCodes error -errorCode SKLEAKMAP -match regexp \
    -result {/tests/cases/garbled_netlist\.spice:10: cannot parse '@@ this line is no SPICE'$}

test netlist-3.2 {load: a missing file fails naming the file} -body {
    netlist::load [file join [skl::case ""] no_such_netlist.spice]
} -returnCodes error -errorCode SKLEAKMAP -match regexp \
    -result {^file not found: .*/tests/cases/no_such_netlist\.spice$}

test netlist-3.3 {parse: a garbled line fails naming the source and line} -body {
    netlist::parse "* title\n.subckt c_1 A\n%% garbage\n.ends\n" deck.sp
} -returnCodes error -errorCode SKLEAKMAP -result {deck.sp:3: cannot parse '%% garbage'}

test netlist-3.4 {parse: an element short of nodes fails naming the line} -body {
    netlist::parse "* title\n\nr1 a\n" deck.sp
} -returnCodes error -errorCode SKLEAKMAP -result {deck.sp:3: element r1 needs two nodes and a value}

test netlist-3.5 {parse: a MOSFET with three nodes fails naming the line} -body {
    netlist::parse ".subckt c_1 A B\nm1 A B 0 nfet\n.ends\n" deck.sp
} -returnCodes error -errorCode SKLEAKMAP -result {deck.sp:2: MOSFET m1 needs four nodes and a model}

test netlist-3.6 {parse: an unknown dot-command fails naming the line} -body {
    netlist::parse "* title\n.frobnicate 1\n" deck.sp
} -returnCodes error -errorCode SKLEAKMAP -result {deck.sp:2: unknown command '.frobnicate'}

test netlist-3.7 {parse: a subckt with no .ends fails naming it and its line} -body {
    netlist::parse "* title\n.subckt c_1 A\nr1 A 0 1k\n" deck.sp
} -returnCodes error -errorCode SKLEAKMAP -result {deck.sp: subckt c_1 (line 2) has no .ends}

test netlist-3.8 {parse: a subckt defined twice fails} -body {
    netlist::parse ".subckt c_1 A\n.ends\n.subckt C_1 A\n.ends\n" deck.sp
} -returnCodes error -errorCode SKLEAKMAP -result {deck.sp:4: subckt C_1 defined twice}

test netlist-3.9 {parse: a '+' line with no line before it fails} -body {
    netlist::parse "* title\n+ 1k\n" deck.sp
} -returnCodes error -errorCode SKLEAKMAP -match glob -result {deck.sp:2: a continuation line*}

test netlist-3.10 {parse: a garbled parameter fails naming the line} -body {
    netlist::parse ".subckt c_1 A\nm1 A A 0 0 nfet w=\n.ends\n" deck.sp
} -returnCodes error -errorCode SKLEAKMAP -result {deck.sp:2: garbled parameter 'w='}

test netlist-3.11 {subckt: a subckt the netlist lacks fails naming the file} -body {
    netlist::subckt [netlist::parse $::t_netlist::small small.sp] inv_2
} -returnCodes error -errorCode SKLEAKMAP -result {small.sp: no subckt inv_2}

# STATEMENTS

namespace eval ::t_netlist {
    variable card {.param a = 1
.model m.0 nmos
+ lmin = 1e-7 lmax = 2e-7
*(a comment inside the continuation)
+ vth0 = {0.5 + a} ; an inline comment
+ tox = 4e-9
.ends
}
}

test netlist-4.1 {statements: '+' lines join the statement before, each piece keeps its own line} -body {
    netlist::statements $::t_netlist::card card.spice 10
} -result {{10 {{10 {.param a = 1}}}} {11 {{11 {.model m.0 nmos}} {12 { lmin = 1e-7 lmax = 2e-7}} {14 { vth0 = {0.5 + a}}} {15 { tox = 4e-9}}}} {16 {{16 .ends}}}}

test netlist-4.2 {logical_lines: a comment line inside a continuation and an inline comment are dropped} -body {
    lindex [netlist::logical_lines $::t_netlist::card card.spice] 1
} -result {2 {.model m.0 nmos  lmin = 1e-7 lmax = 2e-7  vth0 = {0.5 + a}  tox = 4e-9}}

test netlist-4.3 {statement_assignments: the name=value pairs of every piece with the piece's line} -body {
    netlist::statement_assignments [lindex [netlist::statements $::t_netlist::card card.spice] 1 1] card.spice {^\s*\.model\s+\S+\s+\S+}
} -result {{lmin 1e-7 3} {lmax 2e-7 3} {vth0 {{0.5 + a}} 5} {tox 4e-9 6}}

test netlist-4.4 {statement_assignments: a garbled continuation fails naming the file and its own line} -body {
    set text ".model m.0 nmos\n+ lmin = 1e-7\n\n+ vth0 = {0.5 + (a}\n"
    netlist::statement_assignments [lindex [netlist::statements $text card.spice] 0 1] card.spice {^\s*\.model\s+\S+\s+\S+}
} -returnCodes error -errorCode SKLEAKMAP -result {card.spice:4: unbalanced quotes, braces or parentheses in 'vth0 = {0.5 + (a}'}

test netlist-4.5 {statements: a '+' line with no statement before it fails naming the file and the line of a part} -body {
    netlist::statements "* first\n+ l = 1\n" models.spice 31
} -returnCodes error -errorCode SKLEAKMAP -result {models.spice:32: a continuation line '+' with no line before it}

test netlist-4.6 {lib_section: the text of a section and its .lib line; a section the file lacks fails} -body {
    lassign [netlist::lib_section [skl::case variation_kit.lib.spice] tt_mm] start body
    list $start [llength [netlist::statements $body lib [expr {$start + 1}]]] \
        [catch {netlist::lib_section [skl::case variation_kit.lib.spice] ff} m] [string match {*: no section 'ff' (.lib ff)} $m]
} -result {14 7 1 1}

test netlist-4.7 {number: scale suffixes, and a word that is no number fails naming where} -body {
    list [netlist::number 1.5u here] [netlist::number 2meg here] [netlist::number 3 here] \
        [catch {netlist::number u3 here:7} m] $m
} -result {1.5e-6 2000000.0 3.0 1 {here:7: 'u3' is not a number}}

cleanupTests
