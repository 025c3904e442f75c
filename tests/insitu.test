source [file join [file dirname [info script]] common.tcl]

namespace eval ::t_insitu {
    proc inst {kind ports internal {block array}} {
        dict create kind $kind path [list x$kind] block $block ports $ports internal $internal
    }
    variable kinds {bitcell cell flop dff variants {cell_dummy dummy} latched {}}
}

# --- the raw file -------------------------------------------------------------

test insitu-1.1 {read_raw: node levels at the last point of an ngspice ASCII raw file} -body {
    set v [insitu::read_raw [skl::case insitu_divider.raw]]
    list [dict keys $v] [format %.4g [dict get $v a]] [format %.4g [dict get $v b]]
} -result {{a b} 1.8 0.9}

test insitu-1.2 {read_raw: a missing file fails} -body {
    insitu::read_raw [file join [temporaryDirectory] none.raw]
} -returnCodes error -match glob -result {in-situ levels: */none.raw not found}

test insitu-1.3 {read_raw: a garbled value fails} -body {
    set path [file join [temporaryDirectory] garbled.raw]
    util::write_file $path [string map {9.000000000000001e-01 9.0x} [util::read_file [skl::case insitu_divider.raw]]]
    insitu::read_raw $path
} -returnCodes error -match glob -result {in-situ levels: */garbled.raw: value 3 of the last point does not parse}

test insitu-1.4 {read_raw: a file cut short fails} -body {
    set path [file join [temporaryDirectory] short.raw]
    set lines [split [util::read_file [skl::case insitu_divider.raw]] \n]
    util::write_file $path [join [lrange $lines 0 end-3] \n]
    insitu::read_raw $path
} -returnCodes error -match glob -result {in-situ levels: */short.raw holds 11 values, not 3 points of 4}

test insitu-1.5 {read_raw: a file that is no raw file fails} -body {
    set path [file join [temporaryDirectory] text.raw]
    util::write_file $path "Title: nothing\n"
    insitu::read_raw $path
} -returnCodes error -match glob -result {in-situ levels: */text.raw is no ASCII raw file*}

# --- grouping -----------------------------------------------------------------

test insitu-2.1 {group: two instances of one kind with the same levels are one state of count 2} -body {
    set a [::t_insitu::inst cell {{bl counted 1.000} {vdd supply 1.000}} {{q 0.000 1e-6}}]
    set b [::t_insitu::inst cell {{bl counted 1.000} {vdd supply 1.000}} {{q 0.000 2e-6}}]
    set g [insitu::group [list $a $b]]
    list [dict size $g] [dict get [lindex [dict values $g] 0] count]
} -result {1 2}

test insitu-2.2 {group: a different stored level makes two states, in both orders} -body {
    set a [::t_insitu::inst cell {{bl counted 1.000}} {{q 0.000 0.0}}]
    set b [::t_insitu::inst cell {{bl counted 1.000}} {{q 1.000 1.8}}]
    list [dict size [insitu::group [list $a $b]]] [dict size [insitu::group [list $b $a]]]
} -result {2 2}

test insitu-2.3 {group: a different port level or role, or another kind, makes another state} -body {
    set a [::t_insitu::inst cell {{bl counted 1.000}} {}]
    set b [::t_insitu::inst cell {{bl counted 0.999}} {}]
    set c [::t_insitu::inst cell {{bl floating 1.000}} {}]
    set d [::t_insitu::inst other {{bl counted 1.000}} {}]
    dict size [insitu::group [list $a $b $c $d]]
} -result 4

test insitu-2.4 {group: the blocks of one state are counted apart} -body {
    set a [::t_insitu::inst cell {{a counted 0.000}} {} decoders]
    set b [::t_insitu::inst cell {{a counted 0.000}} {} {wordline drivers}]
    set c [::t_insitu::inst cell {{a counted 0.000}} {} decoders]
    dict get [lindex [dict values [insitu::group [list $a $b $c]]] 0] blocks
} -result {decoders 2 {wordline drivers} 1}

test insitu-2.5 {share: a level as its share of VDD, to 1e-3} -body {
    list [insitu::share 1.8 1.8] [insitu::share 0.9008 1.8] [insitu::share -1e-9 1.8] [insitu::share 1.7995 1.8]
} -result {1.000 0.500 0.000 1.000}

# --- blocks -------------------------------------------------------------------

test insitu-3.1 {block: kind roles first, then the innermost subckt that a pattern matches} -body {
    set rules {{array bitcell} {{replica and dummy} variant} {flops flop} {{wordline drivers} {*wordline_driver*}} {decoders {*decoder*}}}
    list [insitu::block $::t_insitu::kinds cell {bank array cell} $rules] \
        [insitu::block $::t_insitu::kinds cell_dummy {bank cell_dummy} $rules] \
        [insitu::block $::t_insitu::kinds dff {ctrl dff} $rules] \
        [insitu::block $::t_insitu::kinds pinv {bank port_address hierarchical_decoder wordline_driver pinv} $rules]
} -result {array {replica and dummy} flops {wordline drivers}}

test insitu-3.2 {block: a leaf that no rule matches fails} -body {
    insitu::block $::t_insitu::kinds pinv {bank mystery pinv} {{array bitcell}}
} -returnCodes error -result {leaf pinv under bank > mystery > pinv matches no block rule}

# --- the leaf deck --------------------------------------------------------------

test insitu-4.1 {kind_deck: a counted port's V x I is the leaf's own dissipation; a floating port is held, not counted (a hand calculation through ngspice)} -body {
    skl::need_ngspice
    set dir [temporaryDirectory]
    set net [file join $dir leaf.sp]
    util::write_file $net ".subckt rleaf vdd out gnd\nr1 vdd out 1meg\nr2 out gnd 1e15\n.ends\n"
    set ctx [dict create name t scale 1.0 cards "* no cards" netlist $net]
    set counted [dict create kind rleaf ports {{vdd supply 1.000} {out counted 0.500} {gnd ground 0.000}} internal {}]
    set floating [dict create kind rleaf ports {{vdd supply 1.000} {out floating 0.500} {gnd ground 0.000}} internal {}]
    set points [list [dict create id v1p80_t25 vdd_v 1.8 temp_c 25]]
    lassign [insitu::kind_deck $ctx rleaf [list [list s1 $counted] [list s2 $floating]] $points 1e-15] text names
    set vals [dict get [ngspice::run_decks [dict create rleaf $text] [dict create rleaf $names] "" [file join $dir run] test] rleaf vals]
    list [format %.4g [dict get $vals v1p80_t25_power_s1_w]] [format %.4g [dict get $vals v1p80_t25_power_s2_w]]
} -result {8.1e-07 1.62e-06}

test insitu-4.2 {point_id: VDD and temperature in a reading's name} -body {
    list [insitu::point_id 1.65 -20] [insitu::point_id 1.8 25] [insitu::point_id 1.93 112]
} -result {v1p65_tn20 v1p80_t25 v1p93_t112}

cleanupTests
