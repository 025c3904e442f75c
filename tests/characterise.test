source [file join [file dirname [info script]] common.tcl]

namespace eval ::t_char {
    variable views [dict create spice [skl::case handres_1.spice] \
        liberty [skl::case handres_1.lib] lef [skl::case handres_1.lef]]

    # A synthetic gmin-study table of one cell at 25 C: for each state, its
    # power (W) at each gmin of the list, largest gmin first.
    proc cell_points {bystate gmins} {
        set out {}
        dict for {when powers} $bystate {
            foreach g $gmins p $powers {
                lappend out [dict create temp_c 25 gmin $g vec [states::parse_when $when] p_w $p]
            }
        }
        return $out
    }
    # Powers p0 .. pn where each step to a ten times smaller gmin shifts
    # the power by the given percent (largest gmin first): the power at
    # gmin i is that at gmin i+1 times (1 + shift_i/100).
    proc powers {base_w shifts_pct} {
        set p [list $base_w]
        foreach s [lreverse $shifts_pct] {
            set p [linsert $p 0 [expr {[lindex $p 0] * (1.0 + $s / 100.0)}]]
        }
        return $p
    }
    variable gmins {1e-12 1e-13 1e-14}
}

test characterise-1.1 {full_name: the library prefix is added once} -body {
    list [characterise::full_name sky130_fd_sc_hd inv_1] \
        [characterise::full_name sky130_fd_sc_hd sky130_fd_sc_hd__inv_1]
} -result {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_1}

test characterise-2.1 {cell_view: the fixture cell from its SPICE, Liberty and LEF} -body {
    set v [characterise::cell_view $::t_char::views handres_1]
    list [dict get $v ports] [dict get $v supplies] [dict get $v primary] \
        [dict get $v inputs] [dict get $v outputs] [dict get $v functions] \
        [format %.6g [dict get $v area]]
} -result {{A Y VGND VNB VPB VPWR} {VPWR 1.8 VGND 0.0 VPB 1.8 VNB 0.0} VPWR A Y {Y A} 3.7536}

test characterise-2.2 {cell_view: a cell the SPICE lacks fails naming it} -body {
    characterise::cell_view $::t_char::views handres_2
} -returnCodes error -errorCode SKLEAKMAP -match glob -result {*handres_1.spice: no subckt handres_2}

test characterise-2.3 {cell_view: SPICE ports that differ from the Liberty pins are refused} -setup {
    set sp [makeFile "* characterise.test: handres_1 with one port more\n.subckt handres_1 A B Y VGND VNB VPB VPWR\nrpwr VPWR VGND 2e9\n.ends\n" char_ports.spice]
} -body {
    characterise::cell_view [dict replace $::t_char::views spice $sp] handres_1
} -cleanup {
    removeFile char_ports.spice
} -returnCodes error -errorCode SKLEAKMAP -result {handres_1: SPICE ports (A B VGND VNB VPB VPWR Y) differ from Liberty pins (A VGND VNB VPB VPWR Y)}

test characterise-2.4 {cell_view: an output function over a stored node (a flop's IQ) is refused} -setup {
    set lib [makeFile [string map {{function : "A"} {function : "IQ"}} [util::read_file [skl::case handres_1.lib]]] char_iq.lib]
} -body {
    characterise::cell_view [dict replace $::t_char::views liberty $lib] handres_1
} -cleanup {
    removeFile char_iq.lib
} -returnCodes error -errorCode SKLEAKMAP -match glob -result {handres_1: output Y function 'IQ' names IQ, which is no input pin*}

test characterise-3.1 {points: temperatures, then gmins, then states; ids p0 up} -body {
    set v [dict create inputs {A B}]
    set p [characterise::points $v {-40 25} {1e-12 1e-13}]
    list [llength $p] [lmap x [lrange $p 0 4] {dict get $x id}] \
        [lmap x [lrange $p 0 4] {list [dict get $x temp_c] [dict get $x gmin] [dict get $x when]}] \
        [dict get [lindex $p end] id] [dict get [lindex $p end] when]
} -result {16 {p0 p1 p2 p3 p4} {{-40 1e-12 !A&!B} {-40 1e-12 !A&B} {-40 1e-12 A&!B} {-40 1e-12 A&B} {-40 1e-13 !A&!B}} p15 A&B}

test characterise-4.1 {point_result: power is the sum of V x I over the supplies} -body {
    set v [characterise::cell_view $::t_char::views handres_1]
    set p [dict create id p0 vec {A 0} when !A temp_c 25 gmin 1e-12]
    set vals {p0_isup_vpwr_a 9e-10 p0_isup_vgnd_a -9e-10 p0_isup_vpb_a 9e-10 p0_isup_vnb_a -9e-10
              p0_iin_a_a 0.0 p0_vout_y_v 0.0}
    format %.6g [dict get [characterise::point_result $v $p $vals [kit::corner tt_025C_1v80] run.sp] p_w]
} -result 3.24e-09

test characterise-4.2 {point_result: an output just past 10% of VDD from the rail its function gives fails} -body {
    set v [characterise::cell_view $::t_char::views handres_1]
    set p [dict create id p0 vec {A 1} when A temp_c 25 gmin 1e-12]
    set vals {p0_isup_vpwr_a 9e-10 p0_isup_vgnd_a -9e-10 p0_isup_vpb_a 9e-10 p0_isup_vnb_a -9e-10
              p0_iin_a_a 0.0 p0_vout_y_v 1.619}
    characterise::point_result $v $p $vals [kit::corner tt_025C_1v80] run.sp
} -returnCodes error -errorCode SKLEAKMAP -result {run.sp: handres_1 state A at 25 C: output Y is at 1.619 V, its function gives 1}

test characterise-4.3 {point_result: an output just within 10% of VDD passes} -body {
    set v [characterise::cell_view $::t_char::views handres_1]
    set p [dict create id p0 vec {A 1} when A temp_c 25 gmin 1e-12]
    set vals {p0_isup_vpwr_a 9e-10 p0_isup_vgnd_a -9e-10 p0_isup_vpb_a 9e-10 p0_isup_vnb_a -9e-10
              p0_iin_a_a 0.0 p0_vout_y_v 1.621}
    dict get [characterise::point_result $v $p $vals [kit::corner tt_025C_1v80] run.sp] vout
} -result {Y 1.621}

test characterise-4.4 {point_result: a supply power not above zero fails} -body {
    set v [characterise::cell_view $::t_char::views handres_1]
    set p [dict create id p0 vec {A 0} when !A temp_c 25 gmin 1e-12]
    set vals {p0_isup_vpwr_a -1e-12 p0_isup_vgnd_a 0.0 p0_isup_vpb_a 0.0 p0_isup_vnb_a 0.0
              p0_iin_a_a 0.0 p0_vout_y_v 0.0}
    characterise::point_result $v $p $vals [kit::corner tt_025C_1v80] run.sp
} -returnCodes error -errorCode SKLEAKMAP -match glob -result {run.sp: handres_1 state !A: supply power -1.8e-12 W is not above zero}

# --- the gmin study ------------------------------------------------------------

# Cell a settles at 1e-13: its step from 1e-12 shifts one state by 0.501%,
# its step from 1e-13 by 0.499%. Cell b settles at 1e-12 (0.499%).
test characterise-5.1 {gmin_choice: 0.499% is under the 0.5% limit, 0.501% is not; each cell its own gmin, cells in both orders} -body {
    set g $::t_char::gmins
    set a [::t_char::cell_points [dict create !A [::t_char::powers 1e-9 {0.501 0.499}] A [::t_char::powers 2e-9 {0.1 0.1}]] $g]
    set b [::t_char::cell_points [dict create !A [::t_char::powers 1e-9 {0.499 0.2}]] $g]
    set r1 [characterise::gmin_choice [dict create cell_a $a cell_b $b] $g {25} 0.5]
    set r2 [characterise::gmin_choice [dict create cell_b $b cell_a $a] $g {25} 0.5]
    list [dict get $r1 smallest] [dict get $r2 smallest] \
        [lsort -stride 2 [dict get $r1 per_cell]] [lsort -stride 2 [dict get $r2 per_cell]] \
        [format %.4f [dict get $r1 shifts cell_a 25 1e-12]] [format %.4f [dict get $r1 shifts cell_a 25 1e-13]]
} -result {1e-13 1e-13 {cell_a 1e-13 cell_b 1e-12} {cell_a 1e-13 cell_b 1e-12} 0.5010 0.4990}

test characterise-5.2 {gmin_choice: the worst state decides, states in both orders} -body {
    set g $::t_char::gmins
    set s1 [::t_char::powers 1e-9 {0.499 0.1}]
    set s2 [::t_char::powers 3e-9 {0.501 0.1}]
    set c1 [::t_char::cell_points [dict create !A $s1 A $s2] $g]
    set c2 [::t_char::cell_points [dict create A $s2 !A $s1] $g]
    list [dict get [characterise::gmin_choice [dict create c $c1] $g {25} 0.5] per_cell c] \
         [dict get [characterise::gmin_choice [dict create c $c2] $g {25} 0.5] per_cell c]
} -result {1e-13 1e-13}

test characterise-5.3 {gmin_choice: powers that fall as gmin grows count by the size of the shift} -body {
    set g $::t_char::gmins
    set c [::t_char::cell_points [dict create !A [::t_char::powers 1e-9 {-0.501 -0.499}]] $g]
    dict get [characterise::gmin_choice [dict create c $c] $g {25} 0.5] per_cell c
} -result 1e-13

test characterise-5.4 {gmin_choice: a cell that never settles is undecided with its last step; the others keep their own gmin; alone, nothing settles} -body {
    set g $::t_char::gmins
    set x [::t_char::cell_points [dict create !A [::t_char::powers 1e-9 {1.0 0.6}]] $g]
    set b [::t_char::cell_points [dict create !A [::t_char::powers 1e-9 {0.499 0.2}]] $g]
    set r [characterise::gmin_choice [dict create cell_x $x cell_b $b] $g {25} 0.5]
    set r2 [characterise::gmin_choice [dict create cell_b $b cell_x $x] $g {25} 0.5]
    set alone [characterise::gmin_choice [dict create cell_x $x] $g {25} 0.5]
    list [dict get $r per_cell] [lreplace [dict get $r undecided cell_x] 2 2 [format %.3f [lindex [dict get $r undecided cell_x] 2]]] [dict get $r2 per_cell] [dict keys [dict get $r2 undecided]] \
        [dict get $alone smallest] [dict size [dict get $alone per_cell]]
} -result {{cell_b 1e-12} {1e-13 25 0.600} {cell_b 1e-12} cell_x {} 0}

test characterise-5.5 {gmin_choice: a cell's gmin does not depend on the other cells (unequal settling, in both orders)} -body {
    set g {1e-12 1e-13 1e-14 1e-15}
    set a [::t_char::cell_points [dict create !A [::t_char::powers 1e-9 {0.1 0.8 0.1}]] $g]
    set b [::t_char::cell_points [dict create !A [::t_char::powers 1e-9 {0.8 0.1 0.1}]] $g]
    set c [::t_char::cell_points [dict create !A [::t_char::powers 1e-9 {0.8 0.501 0.499}]] $g]
    set d [::t_char::cell_points [dict create !A [::t_char::powers 1e-9 {0.8 0.8 0.8}]] $g]
    set r1 [characterise::gmin_choice [dict create cell_a $a cell_b $b cell_c $c cell_d $d] $g {25} 0.5]
    set r2 [characterise::gmin_choice [dict create cell_d $d cell_c $c cell_b $b cell_a $a] $g {25} 0.5]
    set alone [lmap cell {a b c} {dict get [characterise::gmin_choice [dict create cell_$cell [set $cell]] $g {25} 0.5] per_cell cell_$cell}]
    list [lsort -stride 2 [dict get $r1 per_cell]] [lsort -stride 2 [dict get $r2 per_cell]] $alone \
        [dict get $r1 smallest] [dict get $r2 smallest] [dict keys [dict get $r1 undecided]] [format %.3f [lindex [dict get $r1 undecided cell_d] 2]]
} -result {{cell_a 1e-12 cell_b 1e-13 cell_c 1e-14} {cell_a 1e-12 cell_b 1e-13 cell_c 1e-14} {1e-12 1e-13 1e-14} 1e-14 1e-14 cell_d 0.800}

test characterise-5.6 {gmin_choice: an unsorted gmin list is refused} -body {
    characterise::gmin_choice {} {1e-13 1e-12 1e-14} {25} 0.5
} -returnCodes error -errorCode SKLEAKMAP -result {gmin study: the gmin list must run from largest to smallest}

test characterise-5.7 {gmin_choice: a gmin list that is not in tenfold steps is refused} -body {
    characterise::gmin_choice {} {1e-12 1e-14 1e-15} {25} 0.5
} -returnCodes error -errorCode SKLEAKMAP -result {gmin study: 1e-12 to 1e-14 is not a tenfold step}

test characterise-5.8 {gmin_choice: a point missing at the smaller gmin is refused} -body {
    set g $::t_char::gmins
    set c [::t_char::cell_points [dict create !A [::t_char::powers 1e-9 {0.1 0.1}]] $g]
    characterise::gmin_choice [dict create c [lrange $c 0 end-1]] $g {25} 0.5
} -returnCodes error -errorCode SKLEAKMAP -result {gmin study: c has no point at 25 C, gmin 1e-14, state A=0}

test characterise-5.9 {gmin_choice: a temperature with no points is refused} -body {
    set g $::t_char::gmins
    set c [::t_char::cell_points [dict create !A [::t_char::powers 1e-9 {0.1 0.1}]] $g]
    characterise::gmin_choice [dict create c $c] $g {25 125} 0.5
} -returnCodes error -errorCode SKLEAKMAP -result {gmin study: c has no point at 125 C, gmin 1e-12}

# --- flops: the stored state ---------------------------------------------------

namespace eval ::t_char {
    # sdfxtp_1's ff as the kit's Liberty gives it
    variable sdff [dict create var IQ var_n IQ_N line 1 clocked_on CLK \
        next_state "(D&!SCE) | (SCD&SCE)"]
    variable sdff_in {CLK D SCD SCE}
}

test characterise-6.1 {ff_view: a rising clock pin, the state pin and its polarity} -body {
    set s [characterise::ff_view c $::t_char::sdff $::t_char::sdff_in {Q} {Q IQ}]
    list [dict get $s clock] [dict get $s clock_active] [dict get $s state_pin] [dict get $s polarity]
} -result {CLK 1 Q 1}

test characterise-6.2 {ff_view: a falling clock (!CLK_N and CLK_N') and a state pin that shows IQ_N} -body {
    set a [characterise::ff_view c [dict replace $::t_char::sdff clocked_on "!CLK_N"] {CLK_N D} {Q_N} {Q_N (IQ_N)}]
    set b [characterise::ff_view c [dict replace $::t_char::sdff clocked_on "CLK_N'"] {CLK_N D} {Q_N} {Q_N IQ_N}]
    list [dict get $a clock] [dict get $a clock_active] [dict get $a polarity] [dict get $b clock_active]
} -result {CLK_N 0 0 0}

test characterise-6.3 {ff_view: a clocked_on of two pins, a clock that is no input, no state pin, no next_state: each refused} -body {
    set out {}
    foreach {f ins outs fns} [list \
        [dict replace $::t_char::sdff clocked_on "CLK&EN"] $::t_char::sdff_in {Q} {Q IQ} \
        $::t_char::sdff {D SCD SCE} {Q} {Q IQ} \
        $::t_char::sdff $::t_char::sdff_in {Q} {Q D} \
        [dict remove $::t_char::sdff next_state] $::t_char::sdff_in {Q} {Q IQ}] {
        catch {characterise::ff_view c $f $ins $outs $fns} m
        lappend out $m
    }
    join $out \n
} -result {c: clocked_on 'CLK&EN' is not one pin or one negated pin
c: clocked_on 'CLK' names CLK, which is no input pin
c: no output's function is IQ or IQ_N, so no pin shows the stored state
c: its ff group (line 1) has no next_state}

test characterise-6.4 {stored_values: clear forces 0, preset 1, both by clear_preset_var1 in either order of the two} -body {
    set s [dict create clear "!RESET_B" preset "!SET_B"]
    list [characterise::stored_values $s {RESET_B 1 SET_B 1}] \
        [characterise::stored_values $s {RESET_B 0 SET_B 1}] \
        [characterise::stored_values $s {RESET_B 1 SET_B 0}] \
        [characterise::stored_values [dict replace $s clear_preset_var1 L] {RESET_B 0 SET_B 0}] \
        [characterise::stored_values [dict replace $s clear_preset_var1 H] {RESET_B 0 SET_B 0}] \
        [characterise::stored_values [dict create preset "!SET_B" clear "!RESET_B" clear_preset_var1 H] {SET_B 0 RESET_B 0}]
} -result {{0 1} 0 1 0 1 1}

test characterise-6.5 {stored_values: clear and preset both active with no clear_preset_var1 is refused} -body {
    characterise::stored_values [dict create clear "!R" preset "!S"] {R 0 S 0}
} -returnCodes error -errorCode SKLEAKMAP -match glob -result {clear and preset both active*}

test characterise-6.6 {states_of: a flop's states are each input vector with both stored values, its when naming the state pin last} -body {
    set s [characterise::ff_view c $::t_char::sdff $::t_char::sdff_in {Q} {Q IQ}]
    set st [characterise::states_of [dict create inputs $::t_char::sdff_in seq $s]]
    list [llength $st] [dict get [lindex $st 0] when] [dict get [lindex $st 1] when] \
        [dict get [lindex $st 1] iq] [dict get [lindex $st end] when]
} -result {32 !CLK&!D&!SCD&!SCE&!Q !CLK&!D&!SCD&!SCE&Q 1 CLK&D&SCD&SCE&Q}

test characterise-6.7 {states_of: a state pin that shows IQ_N is at the other level from iq} -body {
    set s [characterise::ff_view c [dict replace $::t_char::sdff clocked_on CLK next_state D] {CLK D} {Q_N} {Q_N IQ_N}]
    set st [characterise::states_of [dict create inputs {CLK D} seq $s]]
    lmap x [lrange $st 0 1] {list [dict get $x iq] [dict get $x when]}
} -result {{0 !CLK&!D&Q_N} {1 !CLK&!D&!Q_N}}

test characterise-6.8 {setting_vector: the first vector of the other inputs whose next_state is the value, clear inactive} -body {
    set s [characterise::ff_view c $::t_char::sdff $::t_char::sdff_in {Q} {Q IQ}]
    set v [dict create name c inputs $::t_char::sdff_in seq $s]
    set r [dict create clear "!RESET_B"]
    set s2 [dict merge [characterise::ff_view c [dict create var IQ var_n IQ_N line 1 clocked_on CLK next_state D] {CLK D RESET_B} {Q} {Q IQ}] $r]
    list [characterise::setting_vector $v 0] [characterise::setting_vector $v 1] \
        [characterise::setting_vector [dict create name d inputs {CLK D RESET_B} seq $s2] 0]
} -result {{D 0 SCD 0 SCE 0} {D 0 SCD 1 SCE 1} {D 0 RESET_B 1}}

test characterise-6.9 {setting_vector: a value no input vector can store is refused} -body {
    set s [characterise::ff_view c [dict create var IQ var_n IQ_N line 1 clocked_on CLK next_state "D&!D"] {CLK D} {Q} {Q IQ}]
    characterise::setting_vector [dict create name c inputs {CLK D} seq $s] 1
} -returnCodes error -errorCode SKLEAKMAP -match glob -result {c: no input vector makes next_state D&!D equal 1}

test characterise-6.10 {point_result: an internal node away from the rail its stored-state deck left it at fails; one within 10% of VDD passes} -body {
    set s [characterise::ff_view c [dict create var IQ var_n IQ_N line 1 clocked_on CLK next_state D] {CLK D} {Q} {Q IQ}]
    set v [dict create name c supplies {VPWR 1.8} inputs {CLK D} outputs {Q} functions {Q IQ} seq $s]
    set p [dict create id p0 vec {CLK 0 D 0 Q 1} iq 1 when !CLK&!D&Q temp_c 25 gmin 1e-17]
    set vals {p0_isup_vpwr_a 1e-11 p0_iin_clk_a 0 p0_iin_d_a 0 p0_vout_q_v 1.8
              p0_vnode_0_v 1.65 p0_vnode_1_v 0.17}
    set corner [kit::corner tt_025C_1v80]
    set ok [format %.3g [dict get [characterise::point_result $v $p $vals $corner run.sp {0 {a 1} 1 {b 0}}] p_w]]
    catch {characterise::point_result $v $p [dict replace $vals p0_vnode_1_v 0.19] $corner run.sp {0 {a 1} 1 {b 0}}} m1
    catch {characterise::point_result $v $p [dict replace $vals p0_vout_q_v 0.0] $corner run.sp {}} m2
    list $ok $m1 $m2
} -result {1.8e-11 {run.sp: c state !CLK&!D&Q at 25 C: internal node b is at 0.19 V after the op, its stored-state deck left it at the level of 0: the op landed in another state} {run.sp: c state !CLK&!D&Q at 25 C: output Q is at 0 V, its function gives 1}}

test characterise-6.11 {dfxtp_1 in ngspice: both stored values read back and differ in leakage; nodesets of the other value fail the read-back} -setup {
    set d [makeDirectory char_dff]
} -body {
    set kit [kit::load sky130A]
    set corner [kit::corner tt_025C_1v80]
    set views [kit::cell_views $kit sky130_fd_sc_hd tt_025C_1v80]
    set v [characterise::cell_view $views sky130_fd_sc_hd__dfxtp_1]
    set pts [lrange [characterise::points $v 25 1e-17] 0 1]
    set r [dict get [characterise::run $kit $corner [list $v] [dict create [dict get $v name] $pts] $d run-test char.test] [dict get $v name]]
    lassign [lmap x $r {dict get $x p_w}] p0 p1
    # the deck of !CLK&!D&!Q with the nodesets of !CLK&!D&Q
    set st [characterise::stored_nodesets $kit $corner [list $v] [file join $d again] run-test]
    set k0 [states::key [dict get [lindex $pts 0] vec]]
    set k1 [states::key [dict get [lindex $pts 1] vec]]
    set ns1 [dict get $st [dict get $v name] $k1]
    lassign [characterise::cell_form $kit $corner $v fast] deck_view models placed
    set setup [dict create models $models vdd_v 1.8 run run-test \
        title wrong nodesets $ns1 readback [dict keys $ns1]]
    lassign [deck::leakage $deck_view [list [lindex $pts 0]] $setup] text names
    set res [ngspice::run_decks [dict create wrong $text] [dict create wrong $names] \
        [ngspice::spiceinit [kit::spinit_lines $kit]] [file join $d wrong] char.test [dict create wrong $placed]]
    set rails [dict create]
    set j 0
    dict for {n volts} [dict get $st [dict get $v name] $k0] {
        if {$volts < 0.18} { dict set rails $j [list $n 0] } elseif {$volts > 1.62} { dict set rails $j [list $n 1] }
        incr j
    }
    set bad [catch {characterise::point_result $v [lindex $pts 0] [dict get $res wrong vals] $corner wrong.sp $rails} m]
    list [dict get [lindex $r 0] when] [dict get [lindex $r 1] when] \
        [expr {abs($p0 - $p1) > 0.05 * $p1}] [expr {$p0 > 0 && $p1 > 0}] $bad \
        [regexp {the op landed in another state|output Q is at} $m]
} -cleanup {
    removeDirectory char_dff
} -result {!CLK&!D&!Q !CLK&!D&Q 1 1 1 1}

# --- three-state outputs --------------------------------------------------------

namespace eval ::t_char {
    # ebufn-like view: Z = A, disabled when TE_B
    variable tri [dict create name e supplies {VPWR 1.8 VGND 0.0} inputs {A TE_B} outputs {Z} \
        functions {Z A} tristate {Z TE_B} seq ""]
}

test characterise-7.1 {points: a state that disables the output becomes two points, held at 0 and at VDD} -body {
    set p [characterise::points $::t_char::tri 25 1e-17]
    lmap x $p {list [dict get $x id] [dict get $x when] [expr {[dict exists $x holds] ? [dict get $x holds] : "-"}]}
} -result {{p0 !A&!TE_B -} {p1h0 !A&TE_B {Z 0}} {p1h1 !A&TE_B {Z 1}} {p2 A&!TE_B -} {p3h0 A&TE_B {Z 0}} {p3h1 A&TE_B {Z 1}}}

test characterise-7.2 {point_result: the power of the source that holds a disabled output counts (VDD x its current), by hand} -body {
    set p [dict create id p1h1 vec {A 0 TE_B 1} when !A&TE_B temp_c 25 gmin 1e-17 state_id p1 holds {Z 1}]
    set vals {p1h1_isup_vpwr_a 2e-12 p1h1_isup_vgnd_a -3e-12 p1h1_iin_a_a 0 p1h1_iin_te_b_a 0
              p1h1_ihold_z_a 5e-13 p1h1_vout_z_v 1.8}
    set r [characterise::point_result $::t_char::tri $p $vals [kit::corner tt_025C_1v80] run.sp]
    set p0 [dict replace $p id p1h0 holds {Z 0}]
    set vals0 {p1h0_isup_vpwr_a 2e-12 p1h0_isup_vgnd_a -3e-12 p1h0_iin_a_a 0 p1h0_iin_te_b_a 0
               p1h0_ihold_z_a -6e-12 p1h0_vout_z_v 0.0}
    set r0 [characterise::point_result $::t_char::tri $p0 $vals0 [kit::corner tt_025C_1v80] run.sp]
    set m [characterise::merge_holds [list $r0 $r]]
    # 1.8 x (2e-12 + 5e-13) = 4.5e-12; held at 0: 1.8 x 2e-12 = 3.6e-12; mean 4.05e-12
    list [format %.4g [dict get $r p_w]] [format %.4g [dict get $r0 p_w]] [llength $m] \
        [dict get [lindex $m 0] id] [format %.4g [dict get [lindex $m 0] p_w]] [llength [dict get [lindex $m 0] hold_results]]
} -result {4.5e-12 3.6e-12 1 p1 4.05e-12 2}

test characterise-7.3 {point_result: a disabled output left floating is refused; a hold source carrying over 1 uA fails} -body {
    set corner [kit::corner tt_025C_1v80]
    set p [dict create id p1 vec {A 0 TE_B 1} when !A&TE_B temp_c 25 gmin 1e-17]
    set vals {p1_isup_vpwr_a 2e-12 p1_isup_vgnd_a -3e-12 p1_iin_a_a 0 p1_iin_te_b_a 0 p1_vout_z_v 0.9}
    catch {characterise::point_result $::t_char::tri $p $vals $corner run.sp} m1
    set ph [dict create id p1h1 vec {A 0 TE_B 1} when !A&TE_B temp_c 25 gmin 1e-17 holds {Z 1}]
    set valsh {p1h1_isup_vpwr_a 2e-12 p1h1_isup_vgnd_a -3e-12 p1h1_iin_a_a 0 p1h1_iin_te_b_a 0
               p1h1_ihold_z_a -1.1e-6 p1h1_vout_z_v 1.8}
    catch {characterise::point_result $::t_char::tri $ph $valsh $corner run.sp} m2
    list $m1 $m2
} -result {{run.sp: e state !A&TE_B: three-state output Z is disabled and not held at a rail; a floating output is not measured} {run.sp: e state !A&TE_B: the source holding Z at VDD carries -1.1e-06 A, more than 1 uA: the output is not off}}

test characterise-7.4 {ebufn_4 in ngspice: a disabled state is the mean of Z held at 0 and at VDD, which differ; an enabled state is unloaded} -setup {
    set d [makeDirectory char_ebufn]
} -body {
    set kit [kit::load sky130A]
    set corner [kit::corner tt_025C_1v80]
    set views [kit::cell_views $kit sky130_fd_sc_hd tt_025C_1v80]
    set v [characterise::cell_view $views sky130_fd_sc_hd__ebufn_4]
    set pts [characterise::points $v 25 1e-17]
    set r [dict get [characterise::run $kit $corner [list $v] [dict create [dict get $v name] $pts] $d run-test char.test] [dict get $v name]]
    set dis [lindex $r 1]
    lassign [lmap h [dict get $dis hold_results] {dict get $h p_w}] h0 h1
    list [lmap x $r {dict get $x when}] [expr {[dict exists [lindex $r 0] hold_results]}] \
        [skl::near [dict get $dis p_w] [expr {($h0 + $h1) / 2.0}] 1e-12] [expr {abs($h0 - $h1) > 0.1 * $h1}]
} -cleanup {
    removeDirectory char_ebufn
} -result {{!A&!TE_B !A&TE_B A&!TE_B A&TE_B} 0 1 1}

# --- the fast exact form of the cell decks ---------------------------------------

test characterise-8.1 {cell_form: fast places the cell's subckt with its device calls as M elements, one card a geometry in place of the .lib line; kit keeps the .lib line and the kit's netlist} -body {
    set kit [kit::load sky130A]
    set corner [kit::corner tt_025C_1v80]
    set views [kit::cell_views $kit sky130_fd_sc_hd [dict get $corner name]]
    set v [characterise::cell_view $views sky130_fd_sc_hd__nand2_1]
    lassign [characterise::cell_form $kit $corner $v fast] fast_view models placed
    lassign [characterise::cell_form $kit $corner $v kit] kit_view kit_models kit_placed
    set text [lindex [dict get $placed [dict get $fast_view netlist]] 1]
    set lines [split $text \n]
    list [dict get $fast_view netlist] [dict keys $placed] \
        [llength [lsearch -all -regexp $lines {^mX[0-3] \S+ \S+ \S+ \S+ skl_fg_tt_g[12] }]] \
        [llength [lsearch -all -regexp $lines {^[xX]}]] [llength [lsearch -all -regexp $lines {^\.subckt }]] \
        [regexp -all -line {^\.model skl_fg_tt_g[12] [np]mos$} $models] \
        [regexp -line {^\.option scale=1e-06$} $models] [regexp -line {^\.lib} $models] \
        [string equal $kit_view $v] $kit_models $kit_placed
} -match kit -result {sky130_fd_sc_hd__nand2_1_fast.sp sky130_fd_sc_hd__nand2_1_fast.sp 4 0 1 2 1 0 1 {.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt} {}}

test characterise-8.2 {cell_form: a form other than fast or kit, a cell the kit's netlist lacks and a cell with a diode fail naming them; resistors and a controlled source stay as written} -setup {
    set sp [makeFile "* characterise.test: handres_1 with a diode\n.subckt handres_1 A Y VGND VNB VPB VPWR\nrpwr VPWR VGND 2e9\nd1 A Y dmod\n.ends\n" char_diode.spice]
} -body {
    set kit [kit::load sky130A]
    set corner [kit::corner tt_025C_1v80]
    set views [kit::cell_views $kit sky130_fd_sc_hd [dict get $corner name]]
    set v [characterise::cell_view $views sky130_fd_sc_hd__nand2_1]
    catch {characterise::cell_form $kit $corner $v nokit} m1
    catch {characterise::cell_form $kit $corner [dict replace $v name sky130_fd_sc_hd__nand2_99] fast} m2
    catch {characterise::cell_form $kit $corner [dict create name handres_1 netlist $sp] fast} m3
    lassign [characterise::cell_form $kit $corner [dict create name handres_1 netlist [skl::case handres_1.spice]] fast] hv models placed
    set lines [split [lindex [dict get $placed handres_1_fast.sp] 1] \n]
    list $m1 [string match {*no subckt sky130_fd_sc_hd__nand2_99*} $m2] [string match {*d1 is no subckt call or MOSFET*} $m3] \
        [lsearch -all -inline -regexp $lines {^[rg]}] [regexp -line {^\.model} $models]
} -cleanup {
    removeFile char_diode.spice
} -result {{cell deck form 'nokit' is not fast or kit} 1 1 {{rpwr VPWR VGND 2e9} {rwell VPB VNB 2e9} {rout A Y 1k} {gsw VPWR VGND A VGND 1e-9}} 0}

test characterise-8.3 {nand2_1 and dfxtp_1 in ngspice at the corner: every state's power in the fast form within 1e-4 relative of the kit form} -setup {
    set d [makeDirectory char_fast]
} -body {
    set kit [kit::load sky130A]
    set corner [kit::corner tt_025C_1v80]
    set views [kit::cell_views $kit sky130_fd_sc_hd [dict get $corner name]]
    set cells [lmap c {nand2_1 dfxtp_1} {characterise::cell_view $views sky130_fd_sc_hd__$c}]
    set pointsets [dict create]
    foreach v $cells {
        dict set pointsets [dict get $v name] [characterise::points $v [dict get $corner temp_c] 1e-16]
    }
    foreach form {kit fast} {
        dict set by_form $form [characterise::run $kit $corner $cells $pointsets [file join $d $form] run-test char.test 96 $form]
    }
    set out {}
    dict for {cell kit_points} [dict get $by_form kit] {
        set worst 0.0
        set worst_when ""
        foreach kit_point $kit_points fast_point [dict get $by_form fast $cell] {
            set kit_w [dict get $kit_point p_w]
            set rel [expr {abs([dict get $fast_point p_w] - $kit_w) / abs($kit_w)}]
            if {$rel >= $worst} {
                set worst $rel
                set worst_when [dict get $kit_point when]
            }
        }
        puts [format "    %s: %d states, worst %.3g relative at %s" $cell [llength $kit_points] $worst $worst_when]
        lappend out $cell [llength $kit_points] [expr {$worst <= 1e-4}]
    }
    set out
} -cleanup {
    removeDirectory char_fast
    unset -nocomplain by_form
} -result {sky130_fd_sc_hd__nand2_1 4 1 sky130_fd_sc_hd__dfxtp_1 8 1}

cleanupTests
