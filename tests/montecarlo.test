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
