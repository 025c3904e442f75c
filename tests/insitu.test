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

# --- read-back of the leaf decks --------------------------------------------------

test insitu-5.1 {rail: a net within 0.02 of VDD of a rail is read back at that rail; one just past is not} -body {
    list [insitu::rail 0.000] [insitu::rail 0.020] [insitu::rail 0.021] [insitu::rail 0.500] [insitu::rail 0.979] [insitu::rail 0.980] [insitu::rail 1.000]
} -result {0 0 {} {} {} 1 1}

test insitu-5.2 {check_rails: a state whose rail nets moved just inside half of VDD passes; just past fails naming the deck, state, point and distance} -body {
    set vdds {v1p70_tn20 1.7 v1p95_t25 1.95}
    insitu::check_rails dff {{v1p70_tn20 s188} 0.8499 {v1p95_t25 s188} 0.9749} $vdds
    list [catch {insitu::check_rails dff {{v1p95_t25 s188} 0.1 {v1p70_tn20 s188} 0.8501} $vdds} message] $message
} -result {1 {leaf deck dff: state s188 at v1p70_tn20 left its in-situ state: its internal nets that sat at a rail are 0.85 V from it in sum, over 0.85 V (0.5 of VDD)}}

test insitu-5.3 {held deck: nodesets at the lowest VDD of the points, whichever comes first; rail nets read back at each point's VDD} -body {
    set circuit [dict create title t scale 1.0 cards "* no cards" subckts "* no subckts" gmin 1e-15 \
        sources {{a 1.0}} instances {{x1 {a 0} r}} nodesets {x1.n 0.5 x1.m 1.0} groups {{s1 a}} rails {s1 {{x1.m 1}}}]
    set high [dict create id p2 vdd_v 1.95 temp_c 25]
    set low [dict create id p1 vdd_v 1.6 temp_c -40]
    set out {}
    foreach points [list [list $high $low] [list $low $high]] {
        lassign [deck::held $circuit $points] text names
        lappend out [regexp -all -inline {v\(x1\.[nm]\)=\S+} $text] [regexp -all -inline {let p[12]_rail_s1_v = \S+} $text] [lsort $names]
    }
    set out
} -result {{v(x1.n)=0.8 v(x1.m)=1.6} {{let p2_rail_s1_v = abs(v(x1.m)-1.95)} {let p1_rail_s1_v = abs(v(x1.m)-1.6)}} {p1_power_s1_w p1_rail_s1_v p2_power_s1_w p2_rail_s1_v} {v(x1.n)=0.8 v(x1.m)=1.6} {{let p1_rail_s1_v = abs(v(x1.m)-1.6)} {let p2_rail_s1_v = abs(v(x1.m)-1.95)}} {p1_power_s1_w p1_rail_s1_v p2_power_s1_w p2_rail_s1_v}}

test insitu-5.4 {held deck: a read-back net without a nodeset, or at no rail, is refused by name} -body {
    set circuit [dict create title t scale 1.0 cards "* no cards" subckts "* no subckts" gmin 1e-15 \
        sources {{a 1.0}} instances {{x1 {a 0} r}} nodesets {x1.n 0.5} groups {{s1 a}}]
    set point [list [dict create id p1 vdd_v 1.8 temp_c 25]]
    list [catch {deck::held [dict replace $circuit rails {s1 {{x1.m 1}}}] $point} a] $a \
        [catch {deck::held [dict replace $circuit rails {s1 {{x1.n 0.5}}}] $point} b] $b
} -result {1 {held deck t: s1 reads back x1.m, which has no nodeset} 1 {held deck t: s1 reads back x1.n at 0.5 of VDD, which is no rail}}

# The dff of the smallest macro with its clock high, data and output low
# (state s188 of run macro-model-20261224T073648Z-vm-8579). Started from
# its 1.8 V levels, the op at 1.70 V and -20 C settled in the latch's
# other state and drew 0.78 mW against the held output. Started at the
# deck's lowest VDD it stays, and the rail read-back passes. At 1.95 V,
# 25 C that run's leaf deck read 3.986 nW, in the state.
test insitu-5.5 {leaf deck of the dff with its clock high: at 1.70 V, -20 C and 1.95 V, 25 C in one deck the latch keeps its state (rail read-back) and leaks pW} -body {
    skl::need_ngspice
    set vcfg [source [file join $::skl::tests .. config variation.tcl]]
    set kit [kit::load [dict get $vcfg kit]]
    set ctx [macro::context $kit tt_025C_1v80 sram_1rw1r_32_256_8_sky130 [makeDirectory insitu_dff_ctx]]
    set internal {}
    foreach {net volts} {a_11_624# 1.8 a_161_115# 0.0557241 a_161_725# 1.8 a_203_89# 3.84199e-07 a_353_115# 1.49944 a_353_725# 1.8
            a_511_115# 1.49944 a_511_725# 1.8 a_703_115# 0.0557243 a_703_725# 1.8 a_n8_115# 3.84591e-07 on 1.8} {
        lappend internal [list $net [insitu::share $volts 1.8] $volts]
    }
    set state [dict create kind dff internal $internal \
        ports {{d pin 0.000} {q counted 0.000} {clk pin 1.000} {vdd supply 1.000} {gnd ground 0.000}}]
    set points [insitu::points {1.70 1.95} {-20 25}]
    set leakage [insitu::leaf_leakage $ctx [dict create s188 $state] $points 1e-17 [makeDirectory insitu_dff] "dff test"]
    list [expr {[dict get $leakage s188 v1p70_tn20] < 1e-9}] [skl::near [dict get $leakage s188 v1p95_t25] 3.985661512807826e-09 1e-3]
} -result {1 1}

cleanupTests
