source [file join [file dirname [info script]] common.tcl]

namespace eval ::t_bc {
    # A made-up cell view: the deck part needs ports, roles and nodes only.
    variable view [dict create subckt cell2 path /dev/null ports {BL BR WL VDD GND} \
        supply VDD ground GND bitlines {BL BR} wordlines {WL} stored {Q Q_bar}]
    variable setup [dict create title t run r model_lib m.lib section tt vdd_v 1.8 temp_c 25 gmin 1e-17]
    # printed values of one copy k0: currents out of each source (A) and the
    # stored nodes (V)
    proc vals {q qb} {
        return [dict create k0_isup_bl_a 1e-13 k0_isup_br_a 2e-13 k0_isup_wl_a 5e-14 \
                    k0_isup_vdd_a 3e-13 k0_vnode_0_v $q k0_vnode_1_v $qb]
    }
}

test bitcell-1.1 {deck: sources per copy at their levels, ground at 0, nodesets of the state} -body {
    lassign [bitcell::deck $::t_bc::view [list [dict create id k0 subckt cell2] [dict create id k1 subckt cell2]] q1 $::t_bc::setup ""] text names
    list [regexp -line {^vsup_bl_k0 bl_k0 0 dc 1.8$} $text] [regexp -line {^vsup_wl_k1 wl_k1 0 dc 0$} $text] \
        [regexp -line {^xk0 bl_k0 br_k0 wl_k0 vdd_k0 0 cell2$} $text] \
        [regexp -line {^\.nodeset v\(xk1\.q\)=1\.8 v\(xk1\.q_bar\)=0$} $text] [llength $names]
} -result {1 1 1 1 12}

test bitcell-1.2 {deck: a copy id that is no lower-case name is refused} -body {
    bitcell::deck $::t_bc::view [list [dict create id K0 subckt cell2]] q0 $::t_bc::setup ""
} -returnCodes error -errorCode SKLEAKMAP -result {bitcell copy id 'K0' is not a lower-case name}

# Hand value: 1.8 V x (1e-13 + 2e-13 + 3e-13) A + 0 V x 5e-14 A = 1.08e-12 W.
test bitcell-2.1 {results: power is V x I over the copy's sources (hand value 1.08 pW)} -body {
    set r [bitcell::results $::t_bc::view [list [dict create id k0]] q0 [::t_bc::vals 0.01 1.79] 1.8 here]
    skl::near [dict get $r k0] 1.08e-12 1e-9
} -result 1

test bitcell-2.2 {results: a stored node just past 10% of VDD from its rail fails (0.181 V for Q = 0)} -body {
    bitcell::results $::t_bc::view [list [dict create id k0]] q0 [::t_bc::vals 0.181 1.79] 1.8 here
} -returnCodes error -errorCode SKLEAKMAP -match glob -result {here: copy k0 state q0: stored node Q is at 0.181 V, not at its rail (0 V)}

test bitcell-2.3 {results: 0.179 V for Q = 0 passes; Q_bar just under its rail fails} -body {
    list [catch {bitcell::results $::t_bc::view [list [dict create id k0]] q0 [::t_bc::vals 0.179 1.79] 1.8 here}] \
        [catch {bitcell::results $::t_bc::view [list [dict create id k0]] q0 [::t_bc::vals 0.0 1.619] 1.8 here} m] $m
} -result {0 1 {here: copy k0 state q0: stored node Q_bar is at 1.619 V, not at its rail (1.8 V)}}

test bitcell-2.4 {results: the wrong stored state (Q high in q0) fails} -body {
    bitcell::results $::t_bc::view [list [dict create id k0]] q0 [::t_bc::vals 1.8 0.0] 1.8 here
} -returnCodes error -errorCode SKLEAKMAP -match glob -result {*stored node Q is at 1.8 V*}

test bitcell-2.5 {results: a missing printed value is a Tcl error, never a zero} -body {
    bitcell::results $::t_bc::view [list [dict create id k0]] q0 [dict remove [::t_bc::vals 0 1.8] k0_isup_vdd_a] 1.8 here
} -returnCodes error -match glob -result {*k0_isup_vdd_a*}

test bitcell-3.1 {draws: one seed, the same draws; L-only draws share the L draws with zero Vt} -body {
    set sig [list [dict create instance X1 dvt_mm_sigma_v 0.03] [dict create instance X2 dvt_mm_sigma_v 0.04]]
    set sl [dict create n 0.01 p 0.02]
    set a [bitcell::draws $sig $sl n 5 11 1]
    set b [bitcell::draws $sig $sl n 5 11 1]
    set c [bitcell::draws $sig $sl n 5 11 0]
    set s0 [lindex $a 0]
    list [expr {$a eq $b}] [expr {[lmap x $a {lindex $x 0}] eq [lmap x $c {lindex $x 0}]}] \
        [dict get [lindex $c 0 2] X2] \
        [skl::near [dict get [lindex $s0 1] p] [expr {2.0 * [dict get [lindex $s0 1] n]}] 1e-12]
} -result {1 1 0.0 1}

test bitcell-3.2 {draws: a reference family with no L sigma fails} -body {
    bitcell::draws {} [dict create n 0.01] p 2 1 1
} -returnCodes error -errorCode SKLEAKMAP -result {bitcell draws: no L sigma for the reference family p}

# Built so that ln X = ln 2 + 3 dL - 50 dL^2 + e, e = +-0.1 alternating at
# each dL (zero mean, independent of dL): the fit gives back b and c; the
# 12 residuals of 0.1 each give s2 = 12 x 0.01 / (12 - 3).
test bitcell-4.1 {mc_stats: the conditional mean recovers a, b, c with the lognormal factor} -body {
    set dls {}; set pws {}
    foreach dl {-0.2 -0.1 0.0 0.1 0.2 0.3} {
        foreach e {0.1 -0.1} {
            lappend dls $dl
            lappend pws [expr {2.0 * exp(3.0 * $dl - 50.0 * $dl * $dl + $e)}]
        }
    }
    set s [bitcell::mc_stats $dls $pws]
    lassign [dict get $s cmean] a b c
    set s2 [dict get $s ln_resid_var]
    # 12 residuals of 0.01 each over 12 - 3 degrees of freedom
    list [skl::near $s2 [expr {0.12 / 9.0}] 1e-9] [skl::near $a [expr {2.0 * exp($s2 / 2.0)}] 1e-9] \
        [skl::near $b 3.0 1e-9] [skl::near $c -50.0 1e-9] [dict get $s n]
} -result {1 1 1 1 12}

test bitcell-5.1 {kit::mag_size: FIXED_BBOX at magscale 1 2 is in 0.005 um} -setup {
    set f [makeFile "magic\ntech sky130A\nmagscale 1 2\n<< properties >>\nstring FIXED_BBOX 0 0 624 395\n" bc_a.mag]
} -body {
    set s [kit::mag_size $f]
    list [format %.4f [dict get $s width_um]] [format %.4f [dict get $s height_um]]
} -cleanup { removeFile bc_a.mag } -result {3.1200 1.9750}

test bitcell-5.2 {kit::mag_size: no FIXED_BBOX, another tech, or a missing file fails} -setup {
    set f1 [makeFile "magic\ntech sky130A\n" bc_b.mag]
    set f2 [makeFile "magic\ntech nokit\nstring FIXED_BBOX 0 0 1 1\n" bc_c.mag]
} -body {
    list [catch {kit::mag_size $f1} m1] [string match *FIXED_BBOX* $m1] \
        [catch {kit::mag_size $f2} m2] [string match *unit* $m2] \
        [catch {kit::mag_size [file join [temporaryDirectory] absent.mag]} m3] [string match {file not found*} $m3]
} -cleanup { removeFile bc_b.mag; removeFile bc_c.mag } -result {1 1 1 1 1 1}

# SAMPLES PACKED IN ONE DECK

# Two samples of the kit's bitcell, L at -2 and +2 sigma with the Vt draws
# of one seed, so that their leakage differs by tens of percent: packed
# two to a deck in either order, and one to a deck.
test bitcell-6.1 {sample_decks: two unequal samples packed in one deck, in both orders, against one run a sample within 0.1%} -body {
    skl::need_ngspice
    set vcfg [source [file join $::skl::tests .. config variation.tcl]]
    set kit [kit::load [dict get $vcfg kit]]
    set view [bitcell::view $kit [dict get $vcfg bitcell]]
    set corner [kit::corner [dict get $vcfg corner]]
    set lib [dict get $kit model_lib]
    set sub [netlist::subckt [characterise::netlist_of [dict get $view path]] [dict get $view subckt]]
    set families [shift::families $sub]
    set wrappers [shift::wrappers $lib [dict get $corner process] $families]
    set sigmas [statistics::device_sigmas $lib $sub $families]
    set sigma_l [dict create]
    foreach f $families {
        foreach inst [dict get $sub instances] {
            if {[dict get $inst model] ne $f} continue
            lassign [netlist::instance_wl $inst] w l
            dict set sigma_l $f [dict get [statistics::family $lib $f $w $l] dl_process_sigma_um]
            break
        }
    }
    set ref [lindex $families 0]
    set draws [bitcell::draws $sigmas $sigma_l $ref 2 7 1]
    set samples [lmap z {-2.0 2.0} draw $draws {
        list [expr {$z * [dict get $sigma_l $ref]}] [dict map {f sd} $sigma_l {expr {$z * $sd}}] [lindex $draw 2]
    }]

    set decks {}
    foreach {prefix list k} [list ab $samples 2 ba [lreverse $samples] 2 one $samples 1] {
        lappend decks {*}[bitcell::sample_decks $view $sub $families $wrappers $list $k q0 $prefix]
    }
    set res [bitcell::run $kit $view $corner [dict get $vcfg gmin] $decks [makeDirectory bitcell_packed] test "bitcell packing"]
    set a [dict get $res one_q0_d0 s0]
    set b [dict get $res one_q0_d1 s1]
    puts "    bitcell packing: sample a [format %.6g $a] W, sample b [format %.6g $b] W alone; packed ab [format %.6g [dict get $res ab_q0_d0 s0]] [format %.6g [dict get $res ab_q0_d0 s1]], ba [format %.6g [dict get $res ba_q0_d0 s0]] [format %.6g [dict get $res ba_q0_d0 s1]]"
    list [llength $decks] [expr {abs($a - $b) > 0.1 * $b}] \
        [skl::near [dict get $res ab_q0_d0 s0] $a 1e-3] [skl::near [dict get $res ab_q0_d0 s1] $b 1e-3] \
        [skl::near [dict get $res ba_q0_d0 s0] $b 1e-3] [skl::near [dict get $res ba_q0_d0 s1] $a 1e-3]
} -result {4 1 1 1 1 1}

cleanupTests
