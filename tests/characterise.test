# characterise.test - lib/skleakmap/characterise.tcl: the cell view read
# from the kit's views, the points of a deck, the figures of one point, and
# the gmin study's choice on synthetic tables.

source [file join [file dirname [info script]] common.tcl]

namespace eval ::t_char {
    variable views [dict create spice [skl::fixture handres_1.spice] \
        liberty [skl::fixture handres_1.lib] lef [skl::fixture handres_1.lef]]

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
    set lib [makeFile [string map {{function : "A"} {function : "IQ"}} [util::read_file [skl::fixture handres_1.lib]]] char_iq.lib]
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
test characterise-5.1 {gmin_choice: 0.499% is under the 0.5% limit, 0.501% is not; cells in both orders} -body {
    set g $::t_char::gmins
    set a [::t_char::cell_points [dict create !A [::t_char::powers 1e-9 {0.501 0.499}] A [::t_char::powers 2e-9 {0.1 0.1}]] $g]
    set b [::t_char::cell_points [dict create !A [::t_char::powers 1e-9 {0.499 0.2}]] $g]
    set r1 [characterise::gmin_choice [dict create cell_a $a cell_b $b] $g {25} 0.5]
    set r2 [characterise::gmin_choice [dict create cell_b $b cell_a $a] $g {25} 0.5]
    list [dict get $r1 gmin] [dict get $r2 gmin] \
        [lsort -stride 2 [dict get $r1 per_cell]] [lsort -stride 2 [dict get $r2 per_cell]] \
        [format %.4f [dict get $r1 shifts cell_a 25 1e-12]] [format %.4f [dict get $r1 shifts cell_a 25 1e-13]]
} -result {1e-13 1e-13 {cell_a 1e-13 cell_b 1e-12} {cell_a 1e-13 cell_b 1e-12} 0.5010 0.4990}

test characterise-5.2 {gmin_choice: the worst state decides, states in both orders} -body {
    set g $::t_char::gmins
    set s1 [::t_char::powers 1e-9 {0.499 0.1}]
    set s2 [::t_char::powers 3e-9 {0.501 0.1}]
    set c1 [::t_char::cell_points [dict create !A $s1 A $s2] $g]
    set c2 [::t_char::cell_points [dict create A $s2 !A $s1] $g]
    list [dict get [characterise::gmin_choice [dict create c $c1] $g {25} 0.5] gmin] \
         [dict get [characterise::gmin_choice [dict create c $c2] $g {25} 0.5] gmin]
} -result {1e-13 1e-13}

test characterise-5.3 {gmin_choice: powers that fall as gmin grows count by the size of the shift} -body {
    set g $::t_char::gmins
    set c [::t_char::cell_points [dict create !A [::t_char::powers 1e-9 {-0.501 -0.499}]] $g]
    dict get [characterise::gmin_choice [dict create c $c] $g {25} 0.5] gmin
} -result 1e-13

test characterise-5.4 {gmin_choice: a cell that never settles is refused} -body {
    set g $::t_char::gmins
    set c [::t_char::cell_points [dict create !A [::t_char::powers 1e-9 {1.0 0.6}]] $g]
    characterise::gmin_choice [dict create cell_x $c] $g {25} 0.5
} -returnCodes error -errorCode SKLEAKMAP -match glob -result {gmin study: for cell_x no gmin of 1e-12, 1e-13, 1e-14 moves every state by under 0.5%*}

test characterise-5.5 {gmin_choice: a choice that one cell's shifts do not hold at is refused} -body {
    set g {1e-12 1e-13 1e-14 1e-15}
    set a [::t_char::cell_points [dict create !A [::t_char::powers 1e-9 {0.1 0.8 0.1}]] $g]
    set b [::t_char::cell_points [dict create !A [::t_char::powers 1e-9 {0.8 0.1 0.1}]] $g]
    characterise::gmin_choice [dict create cell_a $a cell_b $b] $g {25} 0.5
} -returnCodes error -errorCode SKLEAKMAP -match glob -result {gmin study: at gmin 1e-13, cell_a moves 0.800% at 25 C, not under 0.5%}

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

cleanupTests
