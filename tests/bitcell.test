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

# --- the die-wide threshold ------------------------------------------------------
namespace eval ::t_bc {
    # family statistics as statistics::family gives them: one family with a
    # process vth0 in one variable, one without
    variable fstats [dict create \
        nf [dict create dvt_process_sigma_v 0.0258 dvt_process_terms [list [dict create var lvn b 0.0257 a -6.0e-5 sigma 0.0258]]] \
        pf [dict create]]
    variable sigmas [list [dict create instance X0 family nf] [dict create instance X1 family pf] [dict create instance X2 family nf]]
}

test bitcell-7.1 {vt_d2d and vt_shift: b z + a z^2 for the family with a process vth0, 0 for the other (hand: z = 2 gives 51.16 mV)} -body {
    set vtd [bitcell::vt_d2d $::t_bc::fstats]
    set shift [bitcell::vt_shift $vtd 2.0]
    list [dict get $vtd pf] [format %.6g [dict get $shift nf]] [dict get $shift pf] \
        [format %.6g [dict get [bitcell::vt_shift $vtd -2.0] nf]]
} -result {{} 0.05116 0.0 -0.05164}

test bitcell-7.2 {vt_d2d: a family on two process variables, or two families on different ones, is refused} -body {
    set two [dict create nf [dict create dvt_process_terms [list [dict create var lvn b 0.02 a 0] [dict create var tox b 0.01 a 0]]]]
    set other [dict create nf [dict create dvt_process_terms [list [dict create var lvn b 0.02 a 0]]] \
                   pf [dict create dvt_process_terms [list [dict create var lvp b 0.02 a 0]]]]
    list [catch {bitcell::vt_d2d $two} m1] $m1 [catch {bitcell::vt_d2d $other} m2] $m2
} -result {1 {die-wide threshold of nf: its vth0 depends on 2 process variables (lvn, tox); one is supported} 1 {die-wide threshold: the families' vth0 depend on different process variables (lvn, lvp); one is supported}}

test bitcell-7.3 {with_vt: the die-wide shift is common to every device of a family in a sample, none for the other family} -body {
    set samples [list [list 0.001 {nf 0.001 pf 0.0} {X0 0.010 X1 -0.020 X2 0.030}] \
                      [list -0.002 {nf -0.002 pf 0.0} {X0 -0.005 X1 0.004 X2 0.0}]]
    set out [bitcell::with_vt $samples $::t_bc::sigmas {nf 0.05 pf 0.0}]
    set moved {}
    foreach before $samples after $out {
        foreach inst {X0 X1 X2} {
            lappend moved [format %.6g [expr {[dict get [lindex $after 2] $inst] - [dict get [lindex $before 2] $inst]}]]
        }
    }
    list $moved [lindex $out 1 0] [catch {bitcell::with_vt $samples $::t_bc::sigmas {nf 0.05}} m] $m
} -result {{0.05 0 0.05 0.05 0 0.05} -0.002 1 {die-wide threshold: no family shift for device X1}}

# node_cmean on an exact form m(dL) = 2e-12 exp(-30 dL + 400 dL^2), sigma_L
# 0.009 um: the shape is recovered; the level makes the mean over dL equal
# mu. Hand: E[exp(-30 dL + 400 dL^2)] for dL ~ N(0, s), gamma = 400 s^2 =
# 0.0324, beta = -0.27: (1 - 0.0648)^-1/2 exp(0.0729 / (2 x 0.9352)) =
# 1.034063 x 1.039745 = 1.075164; with mu = 3e-12, a = 3e-12 / 1.075164.
test bitcell-7.4 {node_cmean: the shape from the grid, the level from the node's mean (hand value of a)} -body {
    set dls [lmap z {-3 -1.5 0 1.5 3} {expr {$z * 0.009}}]
    set means [lmap d $dls {expr {2e-12 * exp(-30.0 * $d + 400.0 * $d * $d)}}]
    lassign [bitcell::node_cmean $dls $means 0.009 3e-12] cmean shape rms
    lassign $cmean a b c
    list [skl::near $a [expr {3e-12 / 1.075164}] 1e-6] [format %.6g $b] [format %.6g $c] [expr {$rms < 1e-12}]
} -result {1 -30 400 1}

test bitcell-7.5 {node_cmean: a zero grid mean and too few points are refused} -body {
    list [catch {bitcell::node_cmean {-1 0 1 2} {1 0 1 1} 0.01 1} m1] $m1 [catch {bitcell::node_cmean {0 1 2} {1 1 1} 0.01 1} m2] $m2
} -result {1 {conditional mean: a grid mean 0 is not above zero} 1 {conditional mean: 3 grid points and 3 means; at least 4 are needed}}

# Two nodes: w 0.25 (mu 2, sigma 1) and 0.75 (mu 6, sigma 2): mu = 5,
# E[X^2] = 0.25 x 5 + 0.75 x 40 = 31.25, sigma = sqrt(6.25) = 2.5.
test bitcell-7.6 {mixture: two unequal nodes by hand, in both orders; weights not summing to 1 refused} -match glob -body {
    list [bitcell::mixture {{0.25 2.0 1.0} {0.75 6.0 2.0}}] [bitcell::mixture {{0.75 6.0 2.0} {0.25 2.0 1.0}}] \
        [catch {bitcell::mixture {{0.25 2.0 1.0} {0.7500001 6.0 2.0}}} m] $m
} -result {{5.0 2.5} {5.0 2.5} 1 {mixture: the weights sum to 1.0000000*, not 1}}

# --- the die-wide shift against the kit's own card (a second simulation) -------------
# The fast form with bitcell::vt_shift at z = 2 against the cell as shipped
# in the kit's mc section with every process draw off (mc_pr_switch 0) and
# the family's vth0_diff_0 set to the kit's own polynomial at 2 sigma of its
# process variable; with that parameter left alone the section gives the
# nominal. A raised threshold lowers the leakage (about 2.4 times here), so a
# swapped sense or a factor 2 in the shift shows.
test bitcell-8.1 {die-wide shift at z = 2: the fast form against the kit's card at 2 sigma of its process variable, within 0.1%} -body {
    skl::need_ngspice
    set vcfg [source [file join $::skl::tests .. config variation.tcl]]
    set kit [kit::load [dict get $vcfg kit]]
    set view [bitcell::view $kit [dict get $vcfg bitcell]]
    set corner [kit::corner [dict get $vcfg corner]]
    set lib [dict get $kit model_lib]
    set sub [netlist::subckt [characterise::netlist_of [dict get $view path]] [dict get $view subckt]]
    set families [shift::families $sub]
    set fstats [dict create]
    foreach f $families {
        foreach inst [dict get $sub instances] {
            if {[dict get $inst model] ne $f} continue
            lassign [netlist::instance_wl $inst] w l
            dict set fstats $f [statistics::family $lib $f $w $l]
            break
        }
    }
    set vtd [bitcell::vt_d2d $fstats]
    set sigmas [statistics::device_sigmas $lib $sub $families]
    set zero [dict create {*}[concat {*}[lmap sg $sigmas {list [dict get $sg instance] 0.0}]]]
    set sample [lindex [bitcell::with_vt [list [list 0.0 0.0 $zero]] $sigmas [bitcell::vt_shift $vtd 2.0]] 0]
    set form [fastform::form $lib [dict get $corner process] $sub]
    set gmin [dict get $vcfg gmin]
    set fast [bitcell::run $kit $view $corner $gmin [bitcell::fast_decks $form [list $sample] 1 q0 z2] \
                  [makeDirectory bitcell_vt_fast] test "die-wide shift, fast form"]
    set p_fast [dict get $fast z2_q0_d0 s0]

    # the kit's own card: its process variable at 2 sigma in the family's vth0 parameter
    set f [lindex [dict keys [dict filter $vtd value ?*]] 0]
    lassign [dict get $vtd $f] var
    set mc [dict get [models::section $lib mc] params]
    set vars [statistics::process_vars [models::section $lib mc]]
    set param [lindex [lmap name [dict keys $mc [string tolower $f]__vth0_diff*] {
        expr {$var in [models::uses $mc [dict get $mc $name expr]] ? $name : [continue]}
    }] 0]
    set at [dict create $var [expr {[dict get $vars $var nominal] + 2.0 * [dict get $vars $var sigma]}]]
    set value [models::value $mc [dict get $mc $param expr] $at]
    lassign [bitcell::kit_mc_fill $lib mc [dict get $corner process] $families] fill
    set setup [dict create model_lib $lib section mc vdd_v [dict get $corner vdd_v] temp_c [dict get $corner temp_c] \
                   gmin $gmin run test state q0 title "kit card at 2 sigma"]
    lassign [bitcell::deck $view [list [dict create id k0 subckt [dict get $view subckt]]] q0 $setup ""] text names
    set texts [dict create]
    set expect [dict create]
    foreach {id extra} [list at2 [list ".param mc_pr_switch=0" ".param $param=[format %.10g $value]"] \
                            nominal [list ".param mc_pr_switch=0"]] {
        set lines [split $text \n]
        set i [lsearch -regexp $lines {^\.lib }]
        dict set texts $id [join [linsert $lines [expr {$i + 1}] {*}$fill {*}$extra] \n]
        dict set expect $id $names
    }
    set res [ngspice::run_decks $texts $expect [ngspice::spiceinit [kit::spinit_lines $kit]] [makeDirectory bitcell_vt_kit] "die-wide shift, kit card"]
    set p_kit [dict get [bitcell::results $view [list [dict create id k0]] q0 [dict get $res at2 vals] [dict get $corner vdd_v] at2] k0]
    set p_nom [dict get [bitcell::results $view [list [dict create id k0]] q0 [dict get $res nominal vals] [dict get $corner vdd_v] nominal] k0]
    puts "    die-wide shift at z = 2: fast form [format %.6g $p_fast] W, kit card ($param = [format %.6g $value]) [format %.6g $p_kit] W, nominal [format %.6g $p_nom] W"
    list [skl::near $p_fast $p_kit 1e-3] [expr {$p_nom > 2.0 * $p_kit}]
} -result {1 1}

test bitcell-8.2 {kit_mc_fill: the combined library's mc section lacks five pfet latch parameters, set at the tt values; the nfet latch none} -body {
    set vcfg [source [file join $::skl::tests .. config variation.tcl]]
    set kit [kit::load [dict get $vcfg kit]]
    lassign [bitcell::kit_mc_fill [dict get $kit model_lib] mc tt {sky130_fd_pr__special_nfet_latch sky130_fd_pr__special_pfet_latch}] lines names
    list [llength $lines] [lsearch -inline -all $names *nfet*] [lindex $lines end]
} -result {5 {} {.param sky130_fd_pr__special_pfet_latch__vth0_diff_0=0.0081943}}

cleanupTests
