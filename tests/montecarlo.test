source [file join [file dirname [info script]] common.tcl]

namespace eval ::t_mc {
    variable view [dict create subckt cell2 path /dev/null ports {BL BR WL VDD GND} \
        supply VDD ground GND bitlines {BL BR} wordlines {WL} stored {Q Q_bar}]
    variable setup [dict create title t run r model_lib m.lib section tt vdd_v 1.8 temp_c 25 gmin 1e-17]
    # printed values of a 1 x 2 tile with pattern {1 0}: sources (A), nodes (V)
    proc vals {q0 qb0 q1 qb1} {
        return [dict create tile_isup_vdd_a 1e-12 tile_isup_bl_c0_a 1e-13 tile_isup_br_c0_a 2e-13 tile_isup_bl_c1_a 3e-13 \
                    tile_isup_br_c1_a 4e-13 tile_isup_wl_r0_a 7e-13 \
                    c0_vnode_0_v $q0 c0_vnode_1_v $qb0 c1_vnode_0_v $q1 c1_vnode_1_v $qb1]
    }
}

test montecarlo-1.1 {pattern: half ones, the same for one seed, another for another seed} -body {
    set a [montecarlo::pattern 256 4]
    list [tcl::mathop::+ {*}$a] [expr {$a eq [montecarlo::pattern 256 4]}] [expr {$a eq [montecarlo::pattern 256 5]}] [llength $a]
} -result {128 1 0 256}

test montecarlo-1.2 {pattern: an odd count is refused} -body {
    montecarlo::pattern 7 1
} -returnCodes error -errorCode SKLEAKMAP -result {data pattern: 7 bits; an even count above zero is needed for half ones}

test montecarlo-2.1 {tile deck: bitlines a column, wordlines a row, ground at 0, nodesets of the pattern} -body {
    lassign [montecarlo::tile_deck $::t_mc::view 2 2 [lrepeat 4 cell2] {1 0 0 1} $::t_mc::setup ""] text names
    list [regexp -line {^xc3 bl_c1 br_c1 wl_r1 vdd 0 cell2$} $text] [regexp -line {^vsup_br_c0 br_c0 0 dc 1.8$} $text] \
        [regexp -line {^vsup_wl_r1 wl_r1 0 dc 0$} $text] \
        [regexp -line {^\.nodeset v\(xc1\.q\)=0 v\(xc1\.q_bar\)=1\.8$} $text] [llength $names]
} -result {1 1 1 1 15}

test montecarlo-2.2 {tile deck: cell and pattern counts must match the sites} -body {
    montecarlo::tile_deck $::t_mc::view 2 2 [lrepeat 3 cell2] {1 0 0 1} $::t_mc::setup ""
} -returnCodes error -errorCode SKLEAKMAP -result {tile deck: 2 x 2 sites, 3 cells and 4 pattern bits}

# Hand value: 1.8 V x (1 + 0.1 + 0.2 + 0.3 + 0.4) pA + 0 V x 0.7 pA = 3.6 pW.
test montecarlo-3.1 {tile result: V x I over every source (hand value 3.6 pW)} -body {
    set p [montecarlo::tile_result $::t_mc::view 1 2 {1 0} [::t_mc::vals 1.8 0 0 1.8] 1.8 here]
    skl::near $p 3.6e-12 1e-9
} -result 1

test montecarlo-3.2 {tile result: a cell off its rail fails the sample, naming the cell} -body {
    montecarlo::tile_result $::t_mc::view 1 2 {1 0} [::t_mc::vals 1.8 0 0.2 1.8] 1.8 here
} -returnCodes error -errorCode SKLEAKMAP -result {here: cell 1 (row 0, column 1): stored node Q is at 0.2 V, the pattern wants 0 V}

test montecarlo-3.3 {tile result: a flipped cell (both nodes swapped) fails} -body {
    montecarlo::tile_result $::t_mc::view 1 2 {1 0} [::t_mc::vals 0 1.8 0 1.8] 1.8 here
} -returnCodes error -errorCode SKLEAKMAP -match glob -result {here: cell 0 *stored node Q is at 0 V, the pattern wants 1.8 V}

test montecarlo-4.1 {A2 judge: errors just inside and just past 5% and 15%} -body {
    list [dict get [montecarlo::a2_judge 104.99 114.99 100.0 100.0] ok] \
        [dict get [montecarlo::a2_judge 105.01 100.0 100.0 100.0] mean_ok] \
        [dict get [montecarlo::a2_judge 100.0 115.01 100.0 100.0] sigma_ok] \
        [dict get [montecarlo::a2_judge 94.99 100.0 100.0 100.0] mean_ok] \
        [dict get [montecarlo::a2_judge 100.0 84.99 100.0 100.0] sigma_ok]
} -result {1 0 0 0 0}

test montecarlo-4.2 {A2 judge: the error is Monte Carlo against the estimate, in that order} -body {
    set j [montecarlo::a2_judge 110.0 80.0 100.0 100.0]
    list [format %.1f [dict get $j mean_err_pct]] [format %.1f [dict get $j sigma_err_pct]]
} -result {10.0 -20.0}

test montecarlo-4.3 {A2 judge: a zero estimate or a garbled figure fails} -body {
    list [catch {montecarlo::a2_judge 1 1 0 1}] [catch {montecarlo::a2_judge nan 1 1 1}]
} -result {1 1}

test montecarlo-4.4 {A2 judge: the sigma given the die-wide threshold just inside and just past 15%, in both directions} -body {
    list [dict get [montecarlo::a2_judge 100.0 100.0 100.0 100.0 114.99 100.0] ok] \
        [dict get [montecarlo::a2_judge 100.0 100.0 100.0 100.0 115.01 100.0] ok] \
        [dict get [montecarlo::a2_judge 100.0 100.0 100.0 100.0 84.99 100.0] given_ok] \
        [format %.1f [dict get [montecarlo::a2_judge 100.0 100.0 100.0 100.0 80.0 100.0] given_err_pct]] \
        [catch {montecarlo::a2_judge 100.0 100.0 100.0 100.0 80.0 0.0}]
} -result {1 0 0 -20.0 1}

# sqrt weights 0.5 0.5 0.7071 of 1.7071; 14 beyond the 2 a node: 4.10, 4.10,
# 5.80, floors 4 4 5, the one left to the largest fraction: 6 6 8.
test montecarlo-6.1 {allocate: counts by the root of the weight, at least the least, in both orders; too few samples refused} -body {
    list [montecarlo::allocate {0.25 0.25 0.5} 20 2] [montecarlo::allocate {0.5 0.25 0.25} 20 2] \
        [catch {montecarlo::allocate {0.5 0.25 0.25} 5 2} m] $m
} -result {{6 6 8} {8 6 6} 1 {tile: 5 samples cannot give 3 die-wide nodes 2 each}}

# Node 0: 1, 3 (mean 2, sd sqrt 2); node 1: 10, 14 (mean 12, sd sqrt 8);
# weights 0.25, 0.75: mean 9.5, E[T^2] 0.25 x 6 + 0.75 x 152 = 115.5, sigma
# sqrt(25.25) = 5.024938; given sqrt(0.25 x 2 + 0.75 x 8) = sqrt 6.5 = 2.549510.
test montecarlo-6.2 {stratified: mean, sigma and sigma given the node by hand, the samples in either order} -body {
    set a [montecarlo::stratified {1 3 10 14} {0 0 1 1} {0.25 0.75}]
    set b [montecarlo::stratified {14 3 10 1} {1 0 1 0} {0.25 0.75}]
    list [format "%.6f %.6f %.6f" {*}[lrange $a 0 2]] [format "%.6f %.6f %.6f" {*}[lrange $b 0 2]]
} -result {{9.500000 5.024938 2.549510} {9.500000 5.024938 2.549510}}

test montecarlo-6.3 {stratified: a node index out of range, a node with one sample and unequal lists fail} -body {
    list [catch {montecarlo::stratified {1 3 10} {0 0 2} {0.25 0.75}} m1] $m1 \
        [catch {montecarlo::stratified {1 3 10} {0 0 1} {0.25 0.75}} m2] $m2 \
        [catch {montecarlo::stratified {1 3} {0} {1.0}} m3] $m3
} -result {1 {stratified: node index '2' is not one of the 2 nodes} 1 {stratified: node 1 has 1 samples; at least 2 are needed} 1 {stratified: 2 totals and 1 node indices}}

# Totals twice their L parts within each node: slope 2, no residual; at a
# tenfold level in node 1 the slope is the same (each node taken relative).
test montecarlo-6.4 {slope: the total on its L part within the nodes (2 by construction; the nodes count alike)} -body {
    set lp {1.0 2.0 3.0 10.0 20.0 30.0}
    set t [lmap p $lp {expr {2.0 * $p}}]
    lassign [montecarlo::slope $t $lp {0 0 0 1 1 1}] beta se
    set t2 [lmap p $lp {expr {$p + 0.5}}]
    lassign [montecarlo::slope $t2 $lp {0 0 0 1 1 1}] beta2
    list [format %.6f $beta] [expr {$se < 1e-12}] [format %.6f $beta2] \
        [catch {montecarlo::slope {1 2} {1 1} {0 0}} m] $m
} -result {2.000000 1 1.000000 1 {slope: the L parts do not vary within the nodes}}

# The kit-sampling check's estimate by hand: two die-wide nodes of weight
# 0.5 whose L sweeps are flat at 1 and 3 pW in both states; a 2 x 2 tile
# is then 4 and 12 pW at the nodes: mean 8 pW, sigma 4 pW. Sampled totals
# of 4 and 12 pW have the mean 8 pW and the sample sigma 5.657 pW (+41%).
namespace eval ::t_mc {
    proc flat_stats {} {
        set nodes [list [dict create weight 0.5 mu_w 1e-12 sigma_w 1e-13 cmean {1e-12 0.0 0.0} sweep_fit {1e-12 0.0 0.0}] \
                        [dict create weight 0.5 mu_w 3e-12 sigma_w 3e-13 cmean {3e-12 0.0 0.0} sweep_fit {3e-12 0.0 0.0}]]
        dict create states [dict create q0 [dict create nodes $nodes] q1 [dict create nodes $nodes]] \
            size {width_um 1.0 height_um 1.0} sigma_l_um {n 0.009} ref_family n
    }
}
test montecarlo-7.1 {kit_mc_of: the estimate of the kit's sampling by hand (mean 8 pW, sigma 4 pW), the sampled figures judged against it} -body {
    set r [montecarlo::kit_mc_of [::t_mc::flat_stats] 2 2 2 {4e-12 12e-12}]
    list [format %.6g [expr {1e12 * [dict get $r estimate forms on mean]}]] [format %.6g [expr {1e12 * [dict get $r estimate forms on sigma]}]] \
        [format %.2f [dict get $r judge sigma_err_pct]] [dict get $r judge ok]
} -result {8 4 41.42 0}

# A real run (ngspice, the kit's bitcell): a 1 x 2 tile whose deck has the
# nodeset of cell 0 turned to the other rail (the planted change is made to
# the deck text here, never in the product), so the op lands cell 0 against
# the pattern: the read-back fails the sample, and with it the run.
namespace eval ::t_mc {
    proc flip_cell0 {text} {
        return [regsub -line {^\.nodeset v\(xc0\.q\)=(\S+) v\(xc0\.q_bar\)=(\S+)$} $text {.nodeset v(xc0.q)=\2 v(xc0.q_bar)=\1}]
    }
}
test montecarlo-5.1 {a real tile deck whose op lands a cell on the wrong rail fails the run} -setup {
    set vcfg [source [file join $::skl::tests .. config variation.tcl]]
    set kit [kit::load [dict get $vcfg kit]]
    set corner [kit::corner [dict get $vcfg corner]]
    set view [bitcell::view $kit [dict get $vcfg bitcell]]
    set dir [makeDirectory mc_rail]
} -body {
    set cell [dict get $view subckt]
    set ok [montecarlo::run $kit $view $corner 1e-17 1 2 {1 0} [list [list good [list $cell $cell] ""]] [file join $dir a] t t]
    set bad [catch {montecarlo::run $kit $view $corner 1e-17 1 2 {1 0} \
        [list [list bad [list $cell $cell] "" ::t_mc::flip_cell0]] [file join $dir b] t t} m]
    list [expr {[dict get $ok good] > 0}] $bad [string match {*cell 0 (row 0, column 0): stored node Q is at * V, the pattern wants 1.8 V} $m]
} -cleanup {
    removeDirectory mc_rail
} -result {1 1 1}

cleanupTests
