source [file join [file dirname [info script]] common.tcl]

namespace eval ::t_mrun {
    variable cfg [source [file join $::skl::tests .. config variation.tcl]]
    variable kit [kit::load [dict get $cfg kit]]
    variable name sram_1rw1r_32_256_8_sky130
    variable base [file join [dict get $kit path] libs.ref sky130_sram_macros]
    variable liberty [kit::sram_liberty [file join $base lib] $name tt_025C_1v80]
    variable mcfg [source [file join $::skl::tests .. config macro.tcl]]
    variable ctx [macro::configured [macro::context $kit tt_025C_1v80 $name [makeDirectory macro_ctx]] $mcfg]

    # The kit macro's control logic alone, its ports named as pins: csb
    # and web mode pins, clk the clock, rbl_bl (the replica bitline) an
    # input held at its precharged level.
    variable block_pins [dict create power vdd ground gnd \
        inputs [dict create csb csb web web clk clk rbl_bl rbl_bl] \
        outputs [dict create s_en s_en w_en w_en p_en_bar p_en_bar wl_en wl_en clk_buf clk_buf] \
        bus_type {} clocks {clk} mode_pins {csb web} word_width 0]

    proc mode {csb0 web0 csb1 clk0 clk1 {pattern zero}} {
        return [dict create pins [dict create csb0 $csb0 csb1 $csb1 web0 $web0] \
            clocks [dict create clk0 $clk0 clk1 $clk1] pattern $pattern]
    }

    proc run {label value} {
        return [dict create label $label mode [dict create pins {csb0 1} clocks {clk0 0} pattern zero] \
            leakage [dict create p_w $value]]
    }
}

# NAMES FROM THE NETLIST AND THE LIBERTY

test macro_run-1.1 {rename_net: the ground net renamed in subckt ports and element nodes, nothing else} -body {
    set t ".subckt inv a z vdd gnd\nxn z a GND gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends inv\nx1 a z vdd gnd inv\n"
    macro::rename_net $t gnd skl_gnd case
} -result {.subckt inv a z vdd skl_gnd
xn z a skl_gnd skl_gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends inv
x1 a z vdd skl_gnd inv
}

test macro_run-1.2 {rename_net refuses a new name the netlist already holds} -body {
    macro::rename_net ".subckt inv a skl_gnd gnd\n.ends inv\n" gnd skl_gnd case
} -returnCodes error -match glob -result {case:1: the netlist already names 'skl_gnd'*}

test macro_run-1.3 {pins from the shipped Liberty: power and ground by pg_type, mode pins, clocks, buses and word width} -body {
    set p [dict get $::t_mrun::ctx pins]
    list [dict get $p power] [dict get $p ground] [dict get $p mode_pins] [dict get $p clocks] [dict get $p word_width] \
        [dict get $p inputs din0\[3\]] [dict get $p bus_type din0] [dict get $p bus_type addr0] [dict get $p outputs dout1\[0\]]
} -result {vdd gnd {csb0 csb1 web0} {clk0 clk1} 32 din0 data addr dout1}

test macro_run-1.4 {pins: a netlist port that the Liberty does not name is refused} -body {
    macro::pins $::t_mrun::liberty $::t_mrun::name {vdd gnd csb0 spare_in}
} -returnCodes error -match glob -result {*has no pin or bus for the netlist's port spare_in}

test macro_run-1.5 {kinds from the census: the bitcell, its replica and dummy, the flop with its clock and data ports} -body {
    set k [dict get $::t_mrun::ctx kinds]
    list [dict get $k bitcell] [dict get $k flop] [dict get $k variants] \
        [dict get $k latched [dict get $k bitcell] latches] [dict get $k latched [dict get $k bitcell] data] \
        [dict get $k latched dff latches] [dict get $k latched dff ports] [dict get $k latched dff supplies]
} -result {sky130_fd_bd_sram__openram_dp_cell dff {sky130_fd_bd_sram__openram_dp_cell_dummy dummy sky130_fd_bd_sram__openram_dp_cell_replica replica} {{q q_bar}} q {{a_11_624# a_n8_115#} {on q}} {clock clk data d} {vdd 1 skl_gnd 0}}

test macro_run-1.6 {the flop's storage levels follow the data clocked in, at either static clock level} -body {
    lmap {d c} {0 0 1 0 0 1 1 1} {
        set l [macro::flop_levels $::t_mrun::ctx dff $d $c]
        list [dict get $l q] [dict get $l on] [dict get $l a_n8_115#] [dict get $l a_11_624#]
    }
} -result {{0 1 0 1} {1 0 1 0} {0 1 0 1} {1 0 1 0}}

test macro_run-1.7 {modes: every combination of the mode pins and clocks for each pattern, 64 in all} -body {
    set m [macro::modes $::t_mrun::ctx]
    list [llength $m] [macro::mode_text [lindex $m 0]] [macro::mode_text [lindex $m end]]
} -result {64 {csb0=0 csb1=0 web0=0, clk0=0 clk1=0, zero} {csb0=1 csb1=1 web0=1, clk0=1 clk1=1, alternating}}

test macro_run-1.8 {pin levels: address at word 0, wmask at 1, din the pattern's word (data bit b at b mod 2)} -body {
    set l [macro::pin_levels $::t_mrun::ctx [::t_mrun::mode 0 0 1 0 0 alternating]]
    list [dict get $l addr0\[5\]] [dict get $l wmask0\[2\]] [dict get $l din0\[0\]] [dict get $l din0\[1\]] [dict get $l din0\[30\]] [dict get $l din0\[31\]] \
        [dict get $l csb0] [dict get $l web0] [dict get $l csb1] [dict get $l vdd] [dict exists $l dout0\[0\]]
} -result {0 1 0 1 0 1 0 0 1 1 0}

test macro_run-1.9 {a data pattern that is neither zero nor alternating is refused} -body {
    macro::pattern_bit checker 3 2
} -returnCodes error -result {data pattern 'checker' is neither zero nor alternating}

# THE HELD SET

test macro_run-2.1 {standby: bitlines, the replica bitlines, column-mux outputs and sense-amp nodes held; stack nodes left free; no conflict} -body {
    set p [macro::plan $::t_mrun::ctx [macro::standby $::t_mrun::ctx]]
    set f [dict get $p floating]
    list [expr {"xmacro.rbl_bl0" in $f}] [expr {"xmacro.xbank0.bl0_0" in $f}] \
        [expr {"xmacro.xbank0.xport_data0.xsense_amp_array0.xsa_d0.dint" in $f}] \
        [expr {[dict get $p free] > 0}] [lsort -unique [lmap r [dict get $p held] {lindex $r 0}]]
} -result {1 1 1 1 {floating storage}}

test macro_run-2.2 {a net driven in the mode is not held: the replica bitline with port 0 active and its clock low} -body {
    set p [macro::plan $::t_mrun::ctx [::t_mrun::mode 0 1 1 0 0]]
    list [expr {"xmacro.rbl_bl0" in [dict get $p floating]}] [expr {"xmacro.rbl_bl1" in [dict get $p floating]}]
} -result {0 1}

test macro_run-2.3 {a write of the word it holds: the write driver and the cells agree, no conflict, bitlines of word 0 driven} -body {
    set p [macro::plan $::t_mrun::ctx [::t_mrun::mode 0 0 1 0 0 alternating]]
    list [expr {"xmacro.xbank0.bl0_0" in [dict get $p floating]}] [expr {[llength [dict get $p checks]] >= 256}]
} -result {0 1}

test macro_run-2.4 {the floating rule on the case: a line held; a stack node between off devices left free; driven lines not held} -body {
    set nl [netlist::load [file join $::skl::tests cases floating_lines.spice]]
    set flat [levels::flatten $nl lines [dict create sky130_fd_pr__nfet_01v8 n sky130_fd_pr__pfet_01v8 p] xmacro cell]
    set idx [dict get $flat index]
    set src [dict create [dict get $idx vdd] 1 [dict get $idx gnd] 0]
    dict for {p v} {pre_a 1 pre_b 0 wl 0 din 0 en 1 a 0 b 0} { dict set src [dict get $idx $p] $v }
    set lines [dict create]
    foreach cell [dict get $flat leaves cell] {
        dict set src [dict get [lindex $cell 1] q] 0
        dict set src [dict get [lindex $cell 1] qb] 1
        dict set lines [dict get [lindex $cell 1] bl] 1
    }
    set held [macro::floating_held [levels::evaluate $flat $src] $lines]
    lmap n {xmacro.bla xmacro.blb xmacro.blc xmacro.xg.mid} {dict exists $held [dict get $idx $n]}
} -result {1 0 0 0}

# CHECKS OF A RUN

test macro_run-3.1 {read-back: a node at the level the plan wants passes; one the hold left at the other rail fails} -body {
    set checks {{t60n_vnode_0_v 1 {bitcell a node q, stored 1}} {t60n_vnode_1_v 0 {bitcell a node q_bar, stored 1}}}
    list [macro::readback $checks {t60n_vnode_0_v 1.79 t60n_vnode_1_v 0.01} 1.8 deck] \
        [catch {macro::readback $checks {t60n_vnode_0_v 0.02 t60n_vnode_1_v 1.78} 1.8 deck} m] $m
} -result {2 1 {deck: read-back: bitcell a node q, stored 1 is at 0.02 V, the mode wants 1.8 V}}

test macro_run-3.2 {a wrong hold on a net the plan does not hold is refused} -body {
    set p [dict create sources {} holds {} roles {} checks {}]
    macro::deck $::t_mrun::ctx $p [dict create gmin 1e-14 stop_s 6e-8 times_s {4e-8 6e-8} float_level 1 label t wrong {xmacro.nowhere 1}]
} -returnCodes error -result {a wrong hold on xmacro.nowhere, which the plan does not hold}

test macro_run-3.3 {settle: just under 1e-3 passes, just past fails} -body {
    list [format %.6f [macro::settled 1.000999e-6 1.0e-6 1e-3 t]] \
        [catch {macro::settled 1.001001e-6 1.0e-6 1e-3 t} m] $m
} -result {0.000999 1 {t: 1.001e-06 A and 1e-06 A differ by 0.001 of the later, over the limit 0.001}}

test macro_run-3.4 {settle: a later current of 0 A gives no ratio and fails} -body {
    macro::settled 1e-9 0.0 1e-3 t
} -returnCodes error -result {t: the current is 0 A at the later time; no settle ratio}

test macro_run-3.5 {least and greatest over unequal mode values, in both orders} -body {
    set a [::t_mrun::run a 3e-7]
    set b [::t_mrun::run b 5e-7]
    dict set b mode clocks {clk0 1}
    set c [::t_mrun::run c 4e-7]
    dict set c mode pattern alternating
    lmap order [list [list $a $b $c] [list $c $b $a]] {
        set g [lindex [macro::by_mode_pins $order] 0]
        list [dict get $g runs] [format %.3g [dict get $g mean]] [dict get $g least] [dict get $g greatest]
    }
} -result {{3 4e-07 {3e-7 {clk0 0} zero} {5e-7 {clk0 1} zero}} {3 4e-07 {3e-7 {clk0 0} zero} {5e-7 {clk0 1} zero}}}

test macro_run-3.6 {gmin choice: the largest gmin whose tenfold decrease moves under 0.5%, in both orders; just past it moves on} -body {
    set t [dict create 1e-12 4.79e-7 1e-13 3.70e-7 1e-14 3.634e-7 1e-15 3.6322e-7 1e-16 3.6320e-7]
    set r [dict create]
    foreach k [lreverse [dict keys $t]] { dict set r $k [dict get $t $k] }
    set past [dict create 1e-13 1.00501 1e-14 1.0 1e-15 0.99999]
    list [lindex [macro::gmin_choice $t 0.5] 0] [lindex [macro::gmin_choice $r 0.5] 0] [lindex [macro::gmin_choice $past 0.5] 0]
} -result {1e-14 1e-14 1e-14}

test macro_run-3.7 {gmin choice: no step that settles fails, and steps that are not tenfold are refused} -body {
    list [catch {macro::gmin_choice {1e-12 2.0 1e-13 1.0} 0.5} m1] $m1 [catch {macro::gmin_choice {1e-12 1.0 1e-14 1.0} 0.5} m2] $m2
} -result {1 {gmin study: no tenfold step of 1e-12, 1e-13 moves the total by under 0.5%} 1 {gmin study: 1e-12 and 1e-14 are no tenfold step}}

test macro_run-3.8 {vector names of read times} -body {
    lmap t {4e-08 6e-08 1e-4 5.0 1.5e-9} {deck::time_tag $t}
} -result {t40n t60n t100u t5 t1500p}

test macro_run-3.9 {leakage: the supply current by KCL from ground, pins and holds; power VDD times it; the vdd reading and KCL residual beside it (a hand calculation)} -body {
    set ctx [dict create vdd_v 1.8]
    set currents [dict create]
    foreach tag {t40n t60n} {
        dict set currents $tag [list ${tag}_isup_vdd_a supply ${tag}_isup_gnd_a ground ${tag}_iin_csb0_a pin ${tag}_ihold_hi_a hold]
    }
    set deck [dict create tags {t40n t60n} currents $currents]
    set vals [dict create t40n_isup_vdd_a 2.0001e-7 t60n_isup_vdd_a 2.0e-7 t40n_isup_gnd_a -2.0e-7 t60n_isup_gnd_a -1.99999e-7 \
        t40n_iin_csb0_a 0.0 t60n_iin_csb0_a 1e-12 t40n_ihold_hi_a 0.0 t60n_ihold_hi_a 0.0]
    set l [macro::leakage $ctx $deck $vals]
    list [format %.6g [dict get $l i_supply_a]] [format %.6g [dict get $l p_w]] [format %.6g [dict get $l i_ground_a]] \
        [format %.3g [dict get $l i_pins_a]] [format %.6g [dict get $l i_vdd_read_a]] [format %.3g [dict get $l kcl_a]] \
        [format %.3g [dict get $l settle]] [format %.6g [dict get $l at t40n supply]] [format %.6g [dict get $l at t40n vdd_read]]
} -result {1.99998e-07 3.59996e-07 1.99999e-07 1e-12 2e-07 2e-12 1e-05 2e-07 2.0001e-07}

test macro_run-3.10 {leakage: a supply that gives no current out by KCL is refused} -body {
    set deck [dict create tags {t40n t60n} currents {t40n {t40n_isup_vdd_a supply t40n_isup_gnd_a ground} t60n {t60n_isup_vdd_a supply t60n_isup_gnd_a ground}}]
    macro::leakage [dict create vdd_v 1.8] $deck {t40n_isup_vdd_a 1e-9 t60n_isup_vdd_a 1e-9 t40n_isup_gnd_a 1e-9 t60n_isup_gnd_a 1e-9}
} -returnCodes error -result {leakage: the supply gives -1e-09 A, not above zero}

test macro_run-3.11 {the deck runner: the same deck with its netlist comes from the run cache; a changed deck or netlist runs again} -body {
    set dir [makeDirectory macro_keep]
    set net [file join $dir part.sp]
    util::write_file $net "r1 a 0 1k\n"
    set body ".include \"part.sp\"\nv1 a 0 1\n.control\nop\nlet cur_a = i(v1)\nprint cur_a\n.endc\n.end\n"
    set settings [dict create label keep rundir [file join $dir run] spinit ""]
    set deck [dict create id a text "* kept run 1\n$body" names cur_a files [dict create part.sp [list copy $net]]]
    set first [dict get [ngspice::run [list $deck] $settings] a]
    dict set deck text "* kept run 2\n$body"
    set again [dict get [ngspice::run [list $deck] $settings] a]
    dict set deck text "* kept run 3\n[string map {{v1 a 0 1} {v1 a 0 2}} $body]"
    set other [dict get [ngspice::run [list $deck] $settings] a]
    util::write_file $net "r1 a 0 2k\n"
    dict set deck text "* kept run 4\n$body"
    set renet [dict get [ngspice::run [list $deck] $settings] a]
    list [dict get $first cached] [dict get $again cached] [dict get $other cached] [dict get $renet cached] \
        [expr {[dict get $first key] eq [dict get $again key]}] [format %.4g [dict get $again vals cur_a]] \
        [format %.4g [dict get $other vals cur_a]] [format %.4g [dict get $renet vals cur_a]]
} -cleanup {
    removeDirectory macro_keep
} -result {0 1 0 0 1 -0.001 -0.002 -0.0005}

# A vdd reading off by 15% (the cut form's at -40 C) moves neither the
# supply current nor the settle ratio; a ground current that moves by just
# past 1e-3 fails the settle check, just inside passes, with the vdd
# reading steady in both.
test macro_run-3.12 {leakage: the settle check and the supply current follow the KCL figure, not the vdd reading} -body {
    set deck [dict create tags {t40n t60n} currents {t40n {t40n_isup_vdd_a supply t40n_isup_gnd_a ground} t60n {t60n_isup_vdd_a supply t60n_isup_gnd_a ground}}]
    set ctx [dict create vdd_v 1.8]
    set off [macro::leakage $ctx $deck {t40n_isup_vdd_a 2.2e-9 t60n_isup_vdd_a 2.555e-9 t40n_isup_gnd_a -2.5e-9 t60n_isup_gnd_a -2.5e-9}]
    set inside [macro::leakage $ctx $deck {t40n_isup_vdd_a 2.5e-9 t60n_isup_vdd_a 2.5e-9 t40n_isup_gnd_a -2.50249e-9 t60n_isup_gnd_a -2.5e-9}]
    set past [catch {macro::leakage $ctx $deck {t40n_isup_vdd_a 2.5e-9 t60n_isup_vdd_a 2.5e-9 t40n_isup_gnd_a -2.50251e-9 t60n_isup_gnd_a -2.5e-9}} m]
    set down [catch {macro::leakage $ctx $deck {t40n_isup_vdd_a 2.5e-9 t60n_isup_vdd_a 2.5e-9 t40n_isup_gnd_a -2.49749e-9 t60n_isup_gnd_a -2.5e-9}} m2]
    list [format %.4g [dict get $off i_supply_a]] [dict get $off settle] [format %.3g [dict get $off read_rel]] [format %.3g [dict get $off kcl_a]] \
        [expr {[dict get $inside settle] < 1e-3}] $past $down $m
} -result {2.5e-09 0.0 0.022 5.5e-11 1 1 1 {supply current at t40n and t60n: 2.50251e-09 A and 2.5e-09 A differ by 0.001 of the later, over the limit 0.001}}

test macro_run-3.13 {leakage: a tag without its supply or ground reading fails} -body {
    set ctx [dict create vdd_v 1.8]
    set no_ground [dict create tags {t40n t60n} currents {t40n {a supply} t60n {b supply}}]
    set no_supply [dict create tags {t40n t60n} currents {t40n {a supply c ground} t60n {d ground}}]
    set vals {a 1e-9 b 1e-9 c -1e-9 d -1e-9}
    list [catch {macro::leakage $ctx $no_ground $vals} m1] $m1 [catch {macro::leakage $ctx $no_supply $vals} m2] $m2
} -result {1 {leakage: no ground current is read at t40n} 1 {leakage: no supply current is read at t60n}}

# A BLOCK IN NGSPICE

test macro_run-4.1 {the control logic alone by hold and release: KCL, the ground current equal to the supply's within 1e-6, read-back passes} -body {
    set dir [makeDirectory macro_block]
    set ctx [macro::configured [macro::context $::t_mrun::kit tt_025C_1v80 $::t_mrun::name $dir \
        [dict create top control_logic_rw pins $::t_mrun::block_pins]] $::t_mrun::mcfg]
    set mode [dict create pins {csb 1 web 1} clocks {clk 0} levels {rbl_bl 1} pattern zero]
    set r [lindex [macro::direct $ctx [list [macro::quasi_static block $mode 1e-14]] "control logic"] 0]
    if {[dict exists $r error]} { error [dict get $r error] }
    set l [dict get $r leakage]
    puts "    macro_run block: supply [format %.6g [dict get $l i_supply_a]] A, vdd reading [format %.6g [dict get $l i_vdd_read_a]] A, ground [format %.6g [dict get $l i_ground_a]] A, KCL [format %.3g [dict get $l kcl_a]] A, [dict get $r checked] nodes read back, [dict get $r wall_s] s"
    list [expr {[dict get $l ground_rel] <= 1e-6}] [expr {abs([dict get $l kcl_a]) <= 1e-6 * [dict get $l i_supply_a]}] \
        [expr {[dict get $r checked] > 0}] [dict get $ctx kinds bitcell] [dict get $ctx kinds flop]
} -result {1 1 1 {} dff}

test macro_run-4.2 {the control logic alone: ground current equal to the supply's within 1e-4, power VDD times the supply current} -body {
    set dir [makeDirectory macro_block]
    set ctx [macro::configured [macro::context $::t_mrun::kit tt_025C_1v80 $::t_mrun::name $dir \
        [dict create top control_logic_rw pins $::t_mrun::block_pins]] $::t_mrun::mcfg]
    set mode [dict create pins {csb 1 web 1} clocks {clk 0} levels {rbl_bl 1} pattern zero]
    set r [lindex [macro::direct $ctx [list [macro::quasi_static block $mode 1e-14]] "control logic"] 0]
    set l [dict get $r leakage]
    list [expr {[dict get $l ground_rel] <= 1e-4}] [expr {abs([dict get $l p_w] - 1.8 * [dict get $l i_supply_a]) <= 1e-12 * [dict get $l p_w]}] \
        [expr {[dict get $l i_supply_a] > 1e-9 && [dict get $l i_supply_a] < 1e-7}]
} -result {1 1 1}

cleanupTests
