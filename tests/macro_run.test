# macro_run.test - lib/skleakmap/macro.tcl, the direct run of a macro in
# one mode (architecture section 4, "states" and "macro"; design-review
# findings 2 and 3): the hierarchy walk that finds the flops, their
# registered values from the mode pins and the control nets read back
# (on a committed block, no ngspice); then the kit macro's control logic
# alone in standby, in the fast exact form, two ngspice runs of about 2 s
# one after the other: with its flops' nodesets as the mode gives them the
# read-back passes; with the csb flop registered 0 against csb = 1 the
# read-back of cs fails the run. The whole macro (about 80 s, 550 MB) is
# no test: macro::standby_run, called from a verb.

source [file join [file dirname [info script]] common.tcl]

namespace eval ::t_mrun {
    variable block [skl::fixture macro_run_block.spice]
    variable nl [netlist::load $block]
    variable vdd 1.8
    variable pins [dict create a\[0\] 0.0 a\[1\] 1.8 csb 1.8 clk 0.0 vccd1 1.8 vssd1 0.0]

    variable cfg [source [file join $::skl::tests .. config variation.tcl]]
    variable kit [kit::load [dict get $cfg kit]]
    variable spice [file join [dict get $kit path] libs.ref sky130_sram_macros spice sky130_sram_1kbyte_1rw1r_8x1024_8.spice]

    # The kit macro's control_logic_rw in standby: csb = web = 1, clock 0,
    # the replica bitline precharged (VDD), its gnd node 0 (ngspice's name
    # for ground). regs: flop path -> registered value against the mode.
    proc control_run {regs tag} {
        variable kit
        variable spice
        set c [kit::corner tt_025C_1v80]
        set v [dict get $c vdd_v]
        set dir [file join [tcltest::temporaryDirectory] macro_run_$tag]
        # the run folder goes with the test, whether the run passes or fails
        try {
            return [macro::direct_run [dict create lib [dict get $kit model_lib] section [dict get $c process] \
                spice $spice top control_logic_rw pins [dict create csb $v web $v clk 0.0 rbl_bl $v vdd $v] \
                supplies {vdd} vdd_v $v temp_c [dict get $c temp_c] gmin 1e-12 options {klu itl1=1000} \
                data 0 sample 0 regs $regs dir $dir run macro-run-test label "control logic $tag"]]
        } finally {
            file delete -force $dir
        }
    }
}

# --- the hierarchy, on the committed block ---------------------------------------

test macro_run-1.1 {the flops are found through both levels, D and Q resolved to the deck's nets} -body {
    lmap f [macro::instances_of $::t_mrun::nl blk sky130_fd_bd_sram__openram_dff] {
        join [list [join [dict get $f path] .] [dict get $f nets d] [dict get $f nets q] [dict get $f nets vdd]] " "
    }
} -result {{xr.xdff_r0_c0 a[0] xmacro.q[0] vccd1} {xr.xdff_r1_c0 a[1] xmacro.q[1] vccd1} {xc.xd csb xmacro.xc.cs_bar vccd1}}

test macro_run-1.2 {a flop's registered value is its D pin's mode level, overridable} -body {
    list [lmap f [macro::flops $::t_mrun::nl blk $::t_mrun::pins $::t_mrun::vdd] {dict get $f reg}] \
        [lmap f [macro::flops $::t_mrun::nl blk $::t_mrun::pins $::t_mrun::vdd {xc.xd 0}] {dict get $f reg}]
} -result {{0 1 1} {0 1 0}}

test macro_run-1.3 {both latches of a registered 1: master D side and Q at VDD, their inverses at 0} -body {
    set f [lindex [macro::flops $::t_mrun::nl blk $::t_mrun::pins $::t_mrun::vdd] 1]
    join [macro::flop_nodes $f] " "
} -result {xmacro.xr.xdff_r1_c0.a_n8_115# 1 xmacro.xr.xdff_r1_c0.a_11_624# 0 xmacro.q[1] 1 xmacro.xr.xdff_r1_c0.on 0}

test macro_run-1.4 {the control nets read back with the levels the mode gives them} -body {
    lmap c [macro::control_nets $::t_mrun::nl blk $::t_mrun::pins $::t_mrun::vdd] {
        list [dict get $c net] [dict get $c want]
    }
} -result {{xmacro.xc.cs 0} {xmacro.xc.cs_bar 1}}

test macro_run-1.5 {a flop whose D is no mode pin fails: its registered value is unknown} -body {
    macro::flops $::t_mrun::nl blk [dict remove $::t_mrun::pins csb] $::t_mrun::vdd
} -returnCodes error -match glob -result {*flop xc.xd, D: net csb is no mode pin*}

test macro_run-1.6 {an override naming no flop fails} -body {
    macro::flops $::t_mrun::nl blk $::t_mrun::pins $::t_mrun::vdd {xc.xq 0}
} -returnCodes error -match glob -result {*no flop xc.xq under blk*}

test macro_run-1.7 {a block with no control logic cannot be read back and fails} -body {
    macro::control_nets $::t_mrun::nl regs [dict create din_0 0.0 din_1 0.0] $::t_mrun::vdd
} -returnCodes error -match glob -result {*no control logic*the mode cannot be read back}

test macro_run-1.8 {the block text holds the subckts reached from its top, no other} -body {
    set t [macro::block_text [util::read_file $::t_mrun::block] $::t_mrun::block control_logic_r]
    lsort [dict keys [dict get [netlist::parse $t block] subckts]]
} -result {control_logic_r sky130_fd_bd_sram__openram_dff}

test macro_run-1.9 {standby pins: chip selects and write enable at VDD, other inputs at 0, outputs free} -body {
    join [macro::standby_pins {din0[0] addr0[0] csb0 csb1 web0 clk0 wmask0[0] dout0[0] vccd1 vssd1} 1.8 vccd1 vssd1] " "
} -result {din0[0] 0.0 addr0[0] 0.0 csb0 1.8 csb1 1.8 web0 1.8 clk0 0.0 wmask0[0] 0.0 vccd1 1.8 vssd1 0.0}

test macro_run-1.10 {the bitcell sample: every step-th cell and the last} -body {
    list [macro::sample_cells 8192 128] [llength [macro::sample_cells 8192 128]] [macro::sample_cells 0 128]
} -match glob -result {{0 64 128 * 8128 8191} 129 {}}

test macro_run-1.11 {a node off its rail by more than 10% of VDD fails the read-back} -body {
    set checks {{a_v 1 {node a}} {b_v 0 {node b}}}
    list [macro::readback $checks {a_v 1.63 b_v 0.17} 1.8 deck] \
        [catch {macro::readback $checks {a_v 1.8 b_v 0.19} 1.8 deck} m] $m
} -result {2 1 {deck: read-back: node b is at 0.19 V, the mode wants 0 V}}

test macro_run-1.12 {ngspice's figures and its stepping notes are read from its output} -body {
    set out "Note: Starting dynamic gmin stepping\nTotal analysis time (seconds) = 69.6855\nMaximum ngspice program size =  548.020 MB.\nTotal iterations = 195\n"
    macro::usage $out
} -result {analysis_s 69.6855 max_mb 548.020 iterations 195 stepping {{dynamic gmin stepping}}}

# --- the kit macro's control logic in ngspice -----------------------------------------

test macro_run-2.1 {control logic in standby, flops as the mode gives them: the read-back passes} -body {
    set r [::t_mrun::control_run {} ok]
    list [dict get $r checked] [dict get $r flops] [expr {[dict get $r leakage total_w] > 0}] \
        [dict get $r leakage supplies vdd share]
} -result {6 2 1 1.0}

test macro_run-2.2 {control logic with the csb flop registered 0 against csb = 1: the read-back of cs fails} -body {
    ::t_mrun::control_run {xctrl_dffs.xdff_r0_c0.xdff_buf_dff 0} wrong
} -returnCodes error -match regexp -result {read-back: control net cs \(control_logic_rw; csb=csb at 1\) is at 1\.[0-9]* V, the mode wants 0 V}

cleanupTests
