source [file join [file dirname [info script]] common.tcl]

namespace eval ::t_deck {
    variable cell [dict create name handres_1 ports {A Y VGND VNB VPB VPWR} \
        supplies {VPWR 1.8 VGND 0.0} inputs {A} outputs {Y} netlist /fixture/handres_1.spice]
    variable setup [dict create models {.lib "/fixture/models.lib" tt} vdd_v 1.8 run run-1 title t]
}

test deck-1.1 {id: lower case, anything but letters, digits and '_' made '_'} -body {
    list [deck::id VPWR] [deck::id {D[3]}] [deck::id A1_N]
} -result {vpwr d_3_ a1_n}

test deck-1.2 {fill: a placeholder left unfilled is refused} -body {
    deck::fill "a @ONE@ b @TWO@" {@ONE@ 1}
} -returnCodes error -errorCode SKLEAKMAP -result {deck template: @TWO@ was not filled}

test deck-1.3 {fill: .option or .options setting the temperature inside .control is refused, naming the line; option temp= passes} -body {
    set head "* t\n.temp 25\nv1 a 0 dc 1\n.control\n"
    list [catch {deck::fill "$head.options temp=125\nop\n.endc\n.end\n" {}} m1] $m1 \
        [catch {deck::fill "$head.option gmin=1e-12 TEMP = -40\nop\n.endc\n.end\n" {}} m2] $m2 \
        [catch {deck::fill "${head}option temp=125\nop\n.endc\n.option temp=27\n.end\n" {}} m3]
} -result {1 {deck line 5: '.options temp=125' inside .control leaves the run at the deck's own temperature; use option temp=T} 1 {deck line 5: '.option gmin=1e-12 TEMP = -40' inside .control leaves the run at the deck's own temperature; use option temp=T} 0}

test deck-1.4 {fill: reset after an alter is refused, naming both lines; reset before any alter passes} -body {
    set head "* t\n.temp 25\nv1 a 0 dc 1\n.control\n"
    list [catch {deck::fill "${head}alter v1 dc=2\nop\nreset\nop\n.endc\n.end\n" {}} m1] $m1 \
        [catch {deck::fill "${head}setseed 1\nreset\nop\nalter v1 dc=2\nop\n.endc\n.end\n" {}} m2]
} -result {1 {deck line 7: reset after the alter of line 5 puts back the deck's own sources and temperature} 0}

test deck-2.1 {leakage: sources, the cell, and per point its names in order} -body {
    set pts [list [dict create id p0 vec {A 0} temp_c 25 gmin 1e-12] [dict create id p1 vec {A 1} temp_c 25 gmin 1e-12]]
    lassign [deck::leakage $::t_deck::cell $pts $::t_deck::setup] text names
    list $names [regexp -line {^\.lib "/fixture/models\.lib" tt$} $text] \
        [regexp -line {^xdut A Y VGND VNB VPB VPWR handres_1$} $text] \
        [regexp -line {^alter vin_a dc=1\.8$} $text] [regexp {@[A-Z_]+@} $text]
} -result {{p0_isup_vpwr_a p0_isup_vgnd_a p0_iin_a_a p0_vout_y_v p1_isup_vpwr_a p1_isup_vgnd_a p1_iin_a_a p1_vout_y_v} 1 1 1 0}

test deck-2.4 {leakage, direct and state_set: the fast form's lines take the place of the .lib line, the placed netlist its include} -body {
    set models "* cards\n.option scale=1e-06\n.model skl_fg_tt_g1 nmos\n+ level=54"
    set cell [dict replace $::t_deck::cell netlist handres_1_fast.sp]
    set pts [list [dict create id p0 vec {A 0} temp_c 25 gmin 1e-12]]
    set setup [dict replace $::t_deck::setup models $models]
    set flop [dict create clock A active 1 state_pin Y nodes {}]
    set state [dict create id s0 when {A&Y} levels {A 1} setting {}]
    lmap text [list [lindex [deck::leakage $cell $pts $setup] 0] [lindex [deck::direct $cell $pts [dict merge $setup {gmin 1e-12 temp_c 25}]] 0] \
                   [lindex [deck::state_set $cell $flop [list $state] [dict merge $setup {temp_c 25}]] 0]] {
        list [lrange [split $text \n] 1 5] [regexp -line {^\.lib} $text]
    }
} -result [lrepeat 3 {{{* cards} {.option scale=1e-06} {.model skl_fg_tt_g1 nmos} {+ level=54} {.include "handres_1_fast.sp"}} 0}]

test deck-2.2 {leakage: a point id that is not a lower-case name is refused} -body {
    deck::leakage $::t_deck::cell [list [dict create id P-0 vec {A 0} temp_c 25 gmin 1e-12]] $::t_deck::setup
} -returnCodes error -errorCode SKLEAKMAP -result {deck point id 'P-0' is not a lower-case name}

test deck-2.3 {leakage: a point with no level for an input is refused} -body {
    deck::leakage $::t_deck::cell [list [dict create id p0 vec {B 0} temp_c 25 gmin 1e-12]] $::t_deck::setup
} -returnCodes error -errorCode SKLEAKMAP -result {deck point p0 gives no level for input A}

# NAMES

test deck-3.1 {names: sources by kind and pin, readings by point, quantity, object and unit} -body {
    list [deck::source sup VPWR] [deck::source in TE_B] [deck::source hold Z] [deck::source sup BL k0] \
        [deck::reading p0 isup VPWR a] [deck::reading s1 vnode 3 v] [deck::reading st2h1 power "" w]
} -result {vsup_vpwr vin_te_b vhold_z vsup_bl_k0 p0_isup_vpwr_a s1_vnode_3_v st2h1_power_w}

test deck-3.2 {names: a source kind outside sup, in and hold is refused} -body {
    deck::source out Z
} -returnCodes error -errorCode SKLEAKMAP -result {deck source kind 'out' is not sup, in or hold}

# A made-up cell: one supply, two inputs, one output that a source holds.
namespace eval ::t_deck {
    variable buffer [dict create name tbuf_1 ports {A TE_B Z VPWR} supplies {VPWR 1.8} \
        inputs {A TE_B} outputs {Z} netlist /fixture/tbuf_1.spice]
    variable held_setup [dict merge $setup [dict create held {Z}]]
    variable held_point [dict create id p0 vec {A 1 TE_B 1} holds {Z 1} temp_c 25 gmin 1e-15]

    # The lines of a deck between two marker lines, without either.
    proc between {text from to} {
        set lines [split $text \n]
        set start [lsearch -exact $lines $from]
        set stop [lsearch -exact $lines $to]
        return [lrange $lines [expr {$start + 1}] [expr {$stop - 1}]]
    }

    proc lines {text pattern} {
        return [lsearch -all -inline -regexp [split $text \n] $pattern]
    }
}

# CELL DECKS

test deck-4.1 {leakage: the sources, the cell and the control lines of a point with a held output} -body {
    lassign [deck::leakage $::t_deck::buffer [list $::t_deck::held_point] $::t_deck::held_setup] text names
    list [::t_deck::lines $text {^[vx]}] [::t_deck::between $text .control .endc] $names
} -result {{{vsup_vpwr VPWR 0 dc 1.8} {vin_a A 0 dc 0} {vin_te_b TE_B 0 dc 0} {vhold_z Z 0 dc 0} {xdut A TE_B Z VPWR tbuf_1}} {{set num_threads=1} {set numdgt=10} {* point p0} {option temp=25} {option gmin=1e-15} {alter vin_a dc=1.8} {alter vin_te_b dc=1.8} {alter vhold_z dc=1.8} op {let p0_isup_vpwr_a = -i(vsup_vpwr)} {let p0_iin_a_a = -i(vin_a)} {let p0_iin_te_b_a = -i(vin_te_b)} {let p0_ihold_z_a = -i(vhold_z)} {let p0_vout_z_v = v(Z)} {print p0_isup_vpwr_a p0_iin_a_a p0_iin_te_b_a p0_ihold_z_a p0_vout_z_v} {rusage all}} {p0_isup_vpwr_a p0_iin_a_a p0_iin_te_b_a p0_ihold_z_a p0_vout_z_v}}

test deck-4.2 {leakage: a stored state as nodesets, its nodes read back by index} -body {
    set setup [dict merge $::t_deck::setup [dict create nodesets {n1 1.8 N2 0} readback {n1 N2}]]
    set point [dict create id p0 vec {A 0 TE_B 0} temp_c 25 gmin 1e-15]
    lassign [deck::leakage [dict replace $::t_deck::buffer outputs {}] [list $point] $setup] text names
    list [::t_deck::lines $text {^\.nodeset}] [::t_deck::lines $text {vnode}]
} -result {{{.nodeset v(xdut.n1)=1.8 v(xdut.n2)=0}} {{let p0_vnode_0_v = v(xdut.n1)} {let p0_vnode_1_v = v(xdut.n2)} {print p0_isup_vpwr_a p0_iin_a_a p0_iin_te_b_a p0_vnode_0_v p0_vnode_1_v}}}

test deck-4.3 {leakage: a point with no level for the held output is refused, naming it} -body {
    deck::leakage $::t_deck::buffer [list [dict remove $::t_deck::held_point holds]] $::t_deck::held_setup
} -returnCodes error -errorCode SKLEAKMAP -result {deck point p0 gives no level for output Z, which the deck holds at a rail}

test deck-4.4 {direct: the power of a point summed in the deck over the supply and the hold} -body {
    set setup [dict merge $::t_deck::held_setup [dict create gmin 1e-18 temp_c 25]]
    lassign [deck::direct $::t_deck::buffer [list [dict create id st0h0 vec {A 0 TE_B 1} holds {Z 0}] \
        [dict create id st0h1 vec {A 0 TE_B 1} holds {Z 1}]] $setup] text names
    list [::t_deck::lines $text {^(\.option|\.temp|v|x)}] [::t_deck::lines $text {^(alter|op|let|print)}] $names
} -result {{{.option gmin=1e-18} {.option itl1=100 itl2=50 itl4=10 gminsteps=1 srcsteps=1} {.temp 25} {vsup_vpwr VPWR 0 dc 1.8} {vin_a A 0 dc 0} {vin_te_b TE_B 0 dc 0} {vhold_z Z 0 dc 0} {xdut A TE_B Z VPWR tbuf_1}} {{alter vin_a dc=0} {alter vin_te_b dc=1.8} {alter vhold_z dc=0} op {let st0h0_power_w = 1.8*(-i(vsup_vpwr)) + 0*(-i(vhold_z))} {print st0h0_power_w} {alter vin_a dc=0} {alter vin_te_b dc=1.8} {alter vhold_z dc=1.8} op {let st0h1_power_w = 1.8*(-i(vsup_vpwr)) + 1.8*(-i(vhold_z))} {print st0h1_power_w}} {st0h0_power_w st0h1_power_w}}

test deck-4.5 {direct: a point with no level for an input is refused, naming it} -body {
    deck::direct $::t_deck::buffer [list [dict create id st0 vec {A 1} holds {Z 0}]] [dict merge $::t_deck::held_setup {gmin 1e-18 temp_c 25}]
} -returnCodes error -errorCode SKLEAKMAP -result {deck point st0 gives no level for input TE_B}

# STORED-STATE DECKS

namespace eval ::t_deck {
    variable flop_cell [dict create name tdff_1 ports {CLK D Q VPWR} supplies {VPWR 1.8} inputs {CLK D} netlist /fixture/tdff_1.spice]
    variable flop [dict create clock CLK active 1 state_pin Q nodes {m s}]
    variable flop_setup [dict create models {.lib "/fixture/models.lib" tt} temp_c 25 vdd_v 1.8 run run-1 title t]
}

test deck-5.1 {state_set: the clock's and the data's waveforms, the state pin and the nodes read at the end} -body {
    set state [dict create id s0 when {CLK&D&Q} levels {CLK 1 D 1} setting {D 1}]
    lassign [deck::state_set $::t_deck::flop_cell $::t_deck::flop [list $state] $::t_deck::flop_setup] text names
    list [::t_deck::lines $text {^[vx]}] [::t_deck::between $text {set numdgt=10} .endc] $names
} -result {{{vsup_vpwr VPWR 0 dc 1.8} {vin_clk CLK 0 pwl(0 0 2n 0 2.1n 0 6n 0 6.1n 0)} {vin_d D 0 pwl(0 0 4n 0 4.1n 0)} {xdut CLK D Q VPWR tdff_1}} {{* state s0: CLK&D&Q} {alter @vin_clk[pwl] = [ 0 0 2n 0 2.1n 1.8 6n 1.8 6.1n 1.8 ]} {alter @vin_d[pwl] = [ 0 1.8 4n 1.8 4.1n 1.8 ]} {tran 100p 10n} {let s0_end = length(time) - 1} {let s0_vout_q_v = v(Q)[s0_end]} {let s0_vnode_0_v = v(xdut.m)[s0_end]} {let s0_vnode_1_v = v(xdut.s)[s0_end]} {print s0_vout_q_v s0_vnode_0_v s0_vnode_1_v} {rusage all}} {s0_vout_q_v s0_vnode_0_v s0_vnode_1_v}}

test deck-5.2 {state_set: a state with no level for an input is refused, naming it} -body {
    set state [dict create id s0 when {CLK&Q} levels {CLK 1} setting {D 1}]
    deck::state_set $::t_deck::flop_cell $::t_deck::flop [list $state] $::t_deck::flop_setup
} -returnCodes error -errorCode SKLEAKMAP -result {deck state s0 gives no level for input D}

# ARRAY DECKS

namespace eval ::t_deck {
    variable array_setup [dict create model_lib /fixture/models.lib section tt gmin 1e-17 temp_c 25 run run-1 title t defs ""]
}

test deck-6.1 {bitcell: each copy's own sources, its call and stored state, its readings} -body {
    set cell [dict create ports {BL WL VDD GND} ground GND levels {BL 1.8 WL 0.0 VDD 1.8} stored {Q 1.8 Q_bar 0.0} netlist /fixture/cell.spice]
    lassign [deck::bitcell $cell [list [dict create id k0 subckt cell2]] [dict merge $::t_deck::array_setup {state q1}]] text names
    list [::t_deck::lines $text {^([vx]|\.nodeset)}] [::t_deck::lines $text {^(let|print)}] [lindex [split $text \n] 0]
} -result {{{vsup_bl_k0 bl_k0 0 dc 1.8} {vsup_wl_k0 wl_k0 0 dc 0} {vsup_vdd_k0 vdd_k0 0 dc 1.8} {xk0 bl_k0 wl_k0 vdd_k0 0 cell2} {.nodeset v(xk0.q)=1.8 v(xk0.q_bar)=0}} {{let k0_isup_bl_a = -i(vsup_bl_k0)} {let k0_isup_wl_a = -i(vsup_wl_k0)} {let k0_isup_vdd_a = -i(vsup_vdd_k0)} {let k0_vnode_0_v = v(xk0.q)} {let k0_vnode_1_v = v(xk0.q_bar)} {print k0_isup_bl_a k0_isup_wl_a k0_isup_vdd_a k0_vnode_0_v k0_vnode_1_v}} {* skleakmap bitcell deck: t (state q1, run run-1)}}

test deck-6.2 {bitcell: a port with no level is refused, naming it} -body {
    set cell [dict create ports {BL WL VDD GND} ground GND levels {BL 1.8 VDD 1.8} stored {Q 1.8} netlist /fixture/cell.spice]
    deck::bitcell $cell [list [dict create id k0 subckt cell2]] [dict merge $::t_deck::array_setup {state q1}]
} -returnCodes error -errorCode SKLEAKMAP -result {bitcell copy k0: no level for port WL}

test deck-6.3 {tile: shared sources read at the point tile, each site's stored nodes at its own} -body {
    set sites [list [dict create id c0 subckt cell2 nodes {bl_c0 wl_r0 vdd 0} stored {Q 1.8 Q_bar 0.0}] \
        [dict create id c1 subckt cell2 nodes {bl_c1 wl_r0 vdd 0} stored {Q 0.0 Q_bar 1.8}]]
    lassign [deck::tile {{vdd vdd 1.8} {bl_c0 bl_c0 1.8} {bl_c1 bl_c1 1.8} {wl_r0 wl_r0 0.0}} $sites \
        [dict merge $::t_deck::array_setup {netlist /fixture/cell.spice}]] text names
    list [::t_deck::lines $text {^([vx]|\.nodeset)}] $names
} -result {{{vsup_vdd vdd 0 dc 1.8} {vsup_bl_c0 bl_c0 0 dc 1.8} {vsup_bl_c1 bl_c1 0 dc 1.8} {vsup_wl_r0 wl_r0 0 dc 0} {xc0 bl_c0 wl_r0 vdd 0 cell2} {xc1 bl_c1 wl_r0 vdd 0 cell2} {.nodeset v(xc0.q)=1.8 v(xc0.q_bar)=0} {.nodeset v(xc1.q)=0 v(xc1.q_bar)=1.8}} {tile_isup_vdd_a tile_isup_bl_c0_a tile_isup_bl_c1_a tile_isup_wl_r0_a c0_vnode_0_v c0_vnode_1_v c1_vnode_0_v c1_vnode_1_v}}

# MACRO DECKS

namespace eval ::t_deck {
    variable macro_circuit [dict create scale 1e-6 cards "* cards" netlist m.sp options klu vdd_v 1.8 \
        instance "xm vdd csb gnd m" sources {{sup vdd vdd 1.8} {in csb csb 1.8} {sup gnd skl_gnd 0.0}} \
        holds {xm.q 1 xm.qb 0} hold {model {vt=0.9 vh=0 ron=10 roff=1e15} release_s 1e-9 edge_s 1e-11}]
    variable macro_run [dict create title t gmin 1e-14 temp_c 25 step_s 1e-10 stop_s 6e-8 times_s {4e-8 6e-8} form present]
}

test deck-7.1 {macro: sources, hold rails and their release, switches, saves, and readings at each time on the stored grid} -body {
    set d [deck::macro $::t_deck::macro_circuit $::t_deck::macro_run {xm.q}]
    set text [dict get $d text]
    list [::t_deck::lines $text {^([vx]|s\d|\.model|save|tran)}] [::t_deck::lines $text {^let .*(vdd|csb|vnode)}] \
        [dict get $d currents t60n] [dict get $d readback] [dict get $d switches]
} -result {{{vsup_vdd vdd 0 dc 1.8} {vin_csb csb 0 dc 1.8} {vsup_gnd skl_gnd 0 dc 0} {vhold_hi skl_hold_hi 0 dc 1.8} {vhold_lo skl_hold_lo 0 dc 0} {vhold_ctl skl_hold_ctl 0 pwl(0 1.8 1e-09 1.8 1.01e-09 0)} {xm vdd csb gnd m} {.model skl_hold sw vt=0.9 vh=0 ron=10 roff=1e15} {s1 xm.q skl_hold_hi skl_hold_ctl 0 skl_hold} {s2 xm.qb skl_hold_lo skl_hold_ctl 0 skl_hold} {save vsup_vdd#branch vin_csb#branch vsup_gnd#branch vhold_hi#branch vhold_lo#branch v(xm.q)} {tran 2e-08 6e-08 0 1e-10}} {{let t40n_isup_vdd_a = -i(vsup_vdd)[2]} {let t60n_isup_vdd_a = -i(vsup_vdd)[3]} {let t40n_iin_csb_a = -i(vin_csb)[2]} {let t60n_iin_csb_a = -i(vin_csb)[3]} {let t60n_vnode_0_v = v(xm.q)[3]}} {{t60n_isup_vdd_a sup vdd} {t60n_iin_csb_a in csb} {t60n_isup_gnd_a sup gnd} {t60n_ihold_hi_a hold hi} {t60n_ihold_lo_a hold lo}} t60n_vnode_0_v 2}

test deck-7.2 {macro: a read time off the step is refused} -body {
    deck::macro $::t_deck::macro_circuit [dict replace $::t_deck::macro_run times_s {4.005e-8 6e-8}] {}
} -returnCodes error -errorCode SKLEAKMAP -result {read time 4.005e-8 s is no multiple of the step 1e-10 s}

# TEMPLATES

test deck-7.3 {macro: a drift run stores a 1 us grid; an in-situ run saves every node and writes them} -body {
    set run [dict replace $::t_deck::macro_run step_s 1e-7 stop_s 1e-4 times_s {1e-6 1e-4} insitu 1]
    set d [deck::macro $::t_deck::macro_circuit $run {xm.q}]
    set text [dict get $d text]
    list [::t_deck::lines $text {^(save|tran|write|set filetype|\.option interp)}] [::t_deck::lines $text {^let t100u_isup_vdd}] [dict get $d insitu]
} -result {{{.option interp} {save all} {tran 1e-06 0.0001 0 1e-07} {set filetype=ascii} {write insitu.raw}} {{let t100u_isup_vdd_a = -i(vsup_vdd)[100]}} 1}

test deck-7.4 {macro: the cut form of an in-situ run prints no reading and takes each from insitu.raw at its point} -body {
    set run [dict replace $::t_deck::macro_run step_s 1e-8 stop_s 7e-8 insitu 1 form cut]
    set d [deck::macro $::t_deck::macro_circuit $run {xm.q}]
    set text [dict get $d text]
    list [::t_deck::lines $text {^(save|tran|write|let|print)}] [dict get $d names] \
        [lrange [dict get $d raw] 0 1] [lindex [dict get $d raw] end] [dict get $d readback] [dict get $d form]
} -result {{{save all} {tran 1e-08 7e-08 0 1e-08} {write insitu.raw}} {} {{t40n_isup_vdd_a i(vsup_vdd) 4 4e-8 -1.0} {t60n_isup_vdd_a i(vsup_vdd) 6 6e-8 -1.0}} {t60n_vnode_0_v xm.q 6 6e-8 1.0} t60n_vnode_0_v cut}

test deck-7.5 {macro: the cut form of a run that is not in-situ saves only what it reads and prints it} -body {
    set run [dict replace $::t_deck::macro_run step_s 1e-8 stop_s 7e-8 form cut]
    set d [deck::macro $::t_deck::macro_circuit $run {xm.q}]
    list [llength [::t_deck::lines [dict get $d text] {^save all}]] [llength [::t_deck::lines [dict get $d text] {^let }]] [dict get $d raw]
} -result {0 11 {}}

test deck-7.6 {macro: gear adds method=gear to the options; trap leaves them} -body {
    set gear [deck::macro $::t_deck::macro_circuit [dict replace $::t_deck::macro_run method gear] {}]
    set trap [deck::macro $::t_deck::macro_circuit [dict replace $::t_deck::macro_run method trap] {}]
    list [::t_deck::lines [dict get $gear text] {^\.option gmin}] [::t_deck::lines [dict get $trap text] {^\.option gmin}]
} -result {{{.option gmin=1e-14 klu method=gear}} {{.option gmin=1e-14 klu}}}

test deck-7.7 {macro: a form or method the builder does not know is refused} -body {
    list [catch {deck::macro $::t_deck::macro_circuit [dict replace $::t_deck::macro_run form fast] {}} m1] $m1 \
        [catch {deck::macro $::t_deck::macro_circuit [dict replace $::t_deck::macro_run method euler] {}} m2] $m2
} -result {1 {macro deck form 'fast' is neither present nor cut} 1 {macro deck method 'euler' is neither trap nor gear}}

test deck-8.1 {a deck whose template holds a placeholder no proc fills is refused, naming it} -setup {
    set saved $::deck::dir
    set ::deck::dir [makeDirectory deck_templates]
    makeFile "[string trimright [util::read_file [file join $saved leakage.sp]]]\n* @EXTRA@" leakage.sp $::deck::dir
} -body {
    deck::leakage $::t_deck::cell [list [dict create id p0 vec {A 0} temp_c 25 gmin 1e-12]] $::t_deck::setup
} -cleanup {
    set ::deck::dir $saved
} -returnCodes error -errorCode SKLEAKMAP -result {deck template: @EXTRA@ was not filled}


test deck-9.1 {template: every deck template carries the iteration limits once; a template without the line is refused} -setup {
    set dir [makeDirectory deck_limits]
    util::write_file [file join $dir bare.sp] "* bare\n.temp 25\n.end\n"
    set saved $deck::dir
} -body {
    set filled [lmap path [lsort [glob -directory $saved *.sp]] {
        regexp -all -line {^\.option itl1=100 itl2=50 itl4=10 gminsteps=1 srcsteps=1$} [deck::template [file tail $path]]
    }]
    set deck::dir $dir
    set code [catch {deck::template bare.sp} message]
    list [lsort -unique $filled] $code [string match "*bare.sp: no line @LIMITS@ of its own*" $message]
} -cleanup {
    set deck::dir $saved
    removeDirectory deck_limits
} -result {1 1 1}

test deck-9.2 {template parts: the deck ends at the first part; a part's lone placeholder given nothing leaves no line, given lines takes them} -setup {
    set dir [makeDirectory deck_parts]
    util::write_file [file join $dir parts.sp] "* t\n@LIMITS@\n@BODY@\n.end\n*@ point\n* point @ID@\n@ALTERS@\nop\n*@ alter\nalter @SOURCE@ dc=@VOLTS@\n"
    set saved $deck::dir
} -body {
    set deck::dir $dir
    set parts [deck::parts parts.sp]
    list [dict keys $parts] [lindex [split [deck::template parts.sp] \n] end-1] \
        [deck::part $parts point {@ID@ p1 @ALTERS@ {}}] \
        [deck::part $parts point [list @ID@ p2 @ALTERS@ [deck::part $parts alter {@SOURCE@ vin_a @VOLTS@ 1.8}]]]
} -cleanup {
    set deck::dir $saved
    removeDirectory deck_parts
} -result {{point alter} .end {* point p1
op} {* point p2
alter vin_a dc=1.8
op}}

test deck-9.3 {template parts: a part line naming no part, a part given twice, a part the template lacks and a placeholder left unfilled are refused} -setup {
    set dir [makeDirectory deck_parts_bad]
    util::write_file [file join $dir nameless.sp] "* t\n@LIMITS@\n.end\n*@ point\nop\n*@\nop\n"
    util::write_file [file join $dir twice.sp] "* t\n@LIMITS@\n.end\n*@ point\nop\n*@ point\nop\n"
    util::write_file [file join $dir good.sp] "* t\n@LIMITS@\n.end\n*@ alter\nalter @SOURCE@ dc=@VOLTS@\n"
    set saved $deck::dir
} -body {
    set deck::dir $dir
    set parts [deck::parts good.sp]
    list [catch {deck::parts nameless.sp} m1] [string match {*nameless.sp:6: '\*@' names no part} $m1] \
        [catch {deck::parts twice.sp} m2] [string match {*twice.sp:6: part point given twice} $m2] \
        [catch {deck::part $parts point {}} m3] $m3 \
        [catch {deck::part $parts alter {@SOURCE@ vin_a}} m4] $m4
} -cleanup {
    set deck::dir $saved
    removeDirectory deck_parts_bad
} -result {1 1 1 1 1 {deck template: no part point} 1 {deck template part alter: @VOLTS@ was not filled}}

test deck-9.4 {template parts: a control line that a part of the held deck brings is checked as any other; the parts of the macro deck} -setup {
    set dir [makeDirectory deck_parts_control]
    set saved $deck::dir
    foreach name {held.sp macro.sp} {
        file copy [file join $saved $name] [file join $dir $name]
    }
    util::write_file [file join $dir held.sp] [string map {{option temp=@TEMP_C@} {.option temp=@TEMP_C@}} [util::read_file [file join $saved held.sp]]]
    set circuit [dict create title t scale 1.0 cards "* no cards" subckts "* no subckts" gmin 1e-15 \
        sources {{a 1.0}} instances {{x1 {a 0} r}} nodesets {} groups {{x1 a}}]
} -body {
    set deck::dir $dir
    list [catch {deck::held $circuit [list [dict create id p1 vdd_v 1.8 temp_c 25]]} m1] $m1 \
        [lsort [dict keys [deck::parts macro.sp]]]
} -cleanup {
    set deck::dir $saved
    removeDirectory deck_parts_control
} -result {1 {deck line 17: '.option temp=25' inside .control leaves the run at the deck's own temperature; use option temp=T} {current_at no_raw node_at print raw_readings save save_all save_current save_node source switch switch_model write_raw}}

# STEPPED DECKS

# The macro's bitcell held in one state, its leakage at three bias points:
# the first grid point, the corner and a point in the last interval of
# both axes (1.90 to 1.95 V, 100 to 125 C). One deck steps through them
# by alter and option temp, upward and downward; each point also runs in
# a deck of its own.
test deck-10.1 {held: a deck stepped over VDD and temperature against one op a point, both step orders, within 0.1%} -body {
    skl::need_ngspice
    set vcfg [source [file join $::skl::tests .. config variation.tcl]]
    set kit [kit::load [dict get $vcfg kit]]
    set ctx [macro::context $kit tt_025C_1v80 sram_1rw1r_32_256_8_sky130 [makeDirectory deck_stepped_ctx]]
    set kind [dict get $ctx kinds bitcell]
    set state [dict create internal {{q 0.000 0.0} {q_bar 1.000 1.8}} ports {
        {bl0 counted 1.000} {br0 counted 1.000} {bl1 counted 1.000} {br1 counted 1.000}
        {wl0 counted 0.000} {wl1 counted 0.000} {vdd supply 1.000} {skl_gnd ground 0.000}}]
    set points [list [dict create id p1 vdd_v 1.60 temp_c -40] [dict create id p2 vdd_v 1.80 temp_c 25] \
        [dict create id p3 vdd_v 1.93 temp_c 112]]
    set texts [dict create]
    set expect [dict create]
    foreach {id list} [list up $points down [lreverse $points] one1 [lrange $points 0 0] one2 [lrange $points 1 1] one3 [lrange $points 2 2]] {
        lassign [insitu::kind_deck $ctx $kind [list [list s1 $state]] $list 1e-17] text names
        dict set texts $id $text
        dict set expect $id $names
    }
    set res [ngspice::run_decks $texts $expect "set ngbehavior=hsa\nset ng_nomodcheck\n" [makeDirectory deck_stepped] "stepped decks"]
    set out {}
    foreach point $points k {1 2 3} {
        set name [deck::reading [dict get $point id] power s1 w]
        set alone [dict get $res one$k vals $name]
        lappend out [skl::near [dict get $res up vals $name] $alone 1e-3] [skl::near [dict get $res down vals $name] $alone 1e-3]
    }
    set first [dict get $res one1 vals p1_power_s1_w]
    set last [dict get $res one3 vals p3_power_s1_w]
    puts "    stepped deck: [join [lmap k {1 2 3} {format %.6g [dict get $res one$k vals p${k}_power_s1_w]}] { }] W alone"
    lappend out [expr {$last > 10.0 * $first}]
} -result {1 1 1 1 1 1 1}

# --- the kit's own sampling ------------------------------------------------------
namespace eval ::t_deck {
    variable one_op [join {
        {* title}
        {.lib "m.lib" mc}
        {.include "cell.spice"}
        {x1 a 0 cell}
        {.control}
        {op}
        {let k0_i_a = -i(va)}
        {let k0_v_v = v(x1.q)}
        {print k0_i_a k0_v_v}
        {rusage all}
        {.endc}
        {.end}
    } \n]
}

test deck-11.1 {resample: a setseed, reset and op a seed, the readings renamed r<k>_, the params after the .lib line} -body {
    lassign [deck::resample $::t_deck::one_op {k0_i_a k0_v_v} {7 8} {{.param p1=1}}] text rename
    list [split $text \n] $rename
} -result {{{* title} {.lib "m.lib" mc} {.param p1=1} {.include "cell.spice"} {x1 a 0 cell} .control {setseed 7} reset op {let r0_k0_i_a = -i(va)} {let r0_k0_v_v = v(x1.q)} {print r0_k0_i_a r0_k0_v_v} {destroy all} {setseed 8} reset op {let r1_k0_i_a = -i(va)} {let r1_k0_v_v = v(x1.q)} {print r1_k0_i_a r1_k0_v_v} {destroy all} {rusage all} .endc .end} {{r0_k0_i_a k0_i_a r0_k0_v_v k0_v_v} {r1_k0_i_a k0_i_a r1_k0_v_v k0_v_v}}}

test deck-11.2 {resample: a deck with two ops, without an op or .lib line, and a seed below 1 are refused} -body {
    set two [string map [list "op\n" "op\nop\n"] $::t_deck::one_op]
    set nolib [string map [list {.lib "m.lib" mc} {* no library}] $::t_deck::one_op]
    list [catch {deck::resample $two {k0_i_a} {1} {}} m1] $m1 \
        [catch {deck::resample $nolib {k0_i_a} {1} {}} m2] $m2 \
        [catch {deck::resample $::t_deck::one_op {k0_i_a} {0} {}} m3] $m3
} -result {1 {resample: the deck has no single op before `rusage all`} 1 {resample: the deck has no .lib line} 1 {resample: seed '0' is not a whole number of at least 1}}

cleanupTests
