source [file join [file dirname [info script]] common.tcl]

namespace eval ::t_reg {
    # The rules and roles of a made-up macro: bitcell cell, one flop kind.
    variable rules {{array bitcell} {flops flop} {drivers {*driver*}} {control {control_logic*}}}
    variable roles [dict create bitcell cell flop {dff} variants [dict create]]
    # A layout of four cells in a 100 x 50 um outline: two bitcells of the
    # array, a driver under each of two drivers blocks, a flop at the top
    # level's flop block and a control block drawn flat.
    proc layout {{extra {}}} {
        set lines {
            {top 0 0 100 50}
            {cell bank bank@10,10 10 10 90 40}
            {cell arr bank@10,10/arr@0,0 10 10 50 40}
            {cell drv bank@10,10/drv@40,0 50 10 70 40}
            {cell drv bank@10,10/drv@60,0 70 10 90 40}
            {cell flops flops@0,45 0 45 10 50}
            {cell control_logic_r control_logic_r@90,0 90 0 100 10}
            {cell via via@0,0 0 0 1 1}
            {leaf cell bank@10,10/arr@0,0 10 10 12 12}
            {leaf cell bank@10,10/arr@0,0 48 38 50 40}
            {leaf inv_driver bank@10,10/drv@40,0 50 10 55 15}
            {leaf inv_driver bank@10,10/drv@60,0 70 10 75 15}
            {leaf dff flops@0,45 0 45 5 50}
        }
        set text [join [concat $lines $extra] \n]
        return "$text\nkinds cell,inv_driver,dff nand\nend 7 5\n"
    }
}

test macro_regions-1.1 {parse: the reader's lines by hand; names of a chain} -body {
    set l [regions::parse [::t_reg::layout] here]
    list [dict get $l top] [llength [dict get $l cells]] [llength [dict get $l leaves]] [dict get $l found] [dict get $l missing] \
        [regions::names bank@10,10/arr@0,0] [regions::names -]
} -result {{0 0 100 50} 7 5 {cell inv_driver dff} nand {bank arr} {}}

test macro_regions-1.2 {parse: a garbled line, a bad number, swapped corners, a cut output and wrong counts fail} -body {
    set good [::t_reg::layout]
    set out {}
    foreach {what text} [list \
        garbled [string map {"leaf dff flops@0,45 0 45 5 50" "leaf dff flops@0,45 0 45 5"} $good] \
        number [string map {"leaf dff flops@0,45 0 45 5 50" "leaf dff flops@0,45 0 45 5 fifty"} $good] \
        swapped [string map {"leaf dff flops@0,45 0 45 5 50" "leaf dff flops@0,45 5 45 0 50"} $good] \
        cut [string map {"end 7 5" ""} $good] \
        counts [string map {"end 7 5" "end 7 6"} $good] \
        stray "${good}leaf dff x 0 0 1 1"] {
        lappend out $what [catch {regions::parse $text here} m] $m
    }
    set out
} -result {garbled 1 {here: line 13 does not parse: 'leaf dff flops@0,45 0 45 5'} number 1 {here: line 13: 'fifty' is not a number} swapped 1 {here: line 13: box {5 45 0 50} has its corners swapped} cut 1 {here: the output has no end line (cut short)} counts 1 {here: the end line counts 7 cells and 6 leaves, the output holds 7 and 5} stray 1 {here: line 16 follows the end line: 'leaf dff x 0 0 1 1'}}

test macro_regions-2.1 {build: a region a block and first-two-level instance, boxes the union of their leaves; a flat block cell its own box} -body {
    set r [regions::build [regions::parse [::t_reg::layout] here] $::t_reg::roles $::t_reg::rules]
    lmap key [lsort [dict keys $r]] {
        list $key [dict get $r $key box] [dict get $r $key leaves] [dict get $r $key flat]
    }
} -result {{array|bank@10,10/arr@0,0 {10 10 50 40} 2 0} {control|control_logic_r@90,0 {90 0 100 10} 0 1} {drivers|bank@10,10/drv@40,0 {50 10 55 15} 1 0} {drivers|bank@10,10/drv@60,0 {70 10 75 15} 1 0} {flops|flops@0,45 {0 45 5 50} 1 0}}

test macro_regions-2.2 {build: a leaf just past the outline is refused, one on its edge kept} -body {
    set edge [string map {"leaf dff flops@0,45 0 45 5 50" "leaf dff flops@0,45 0 45 5 50.001"} [::t_reg::layout]]
    set past [string map {"leaf dff flops@0,45 0 45 5 50" "leaf dff flops@0,45 0 45 5 50.002"} [::t_reg::layout]]
    list [catch {regions::build [regions::parse $edge here] $::t_reg::roles $::t_reg::rules}] \
        [catch {regions::build [regions::parse $past here] $::t_reg::roles $::t_reg::rules} m] $m
} -result {0 1 {macro regions: region flops (flops@0,45) at {0 45 5 50.002} lies outside the outline {0 0 100 50}}}

test macro_regions-2.3 {build: a leaf that matches no block rule fails, naming it} -body {
    set odd [string map {"leaf dff flops@0,45" "leaf nand flops@0,45"} [::t_reg::layout]]
    regions::build [regions::parse $odd here] $::t_reg::roles $::t_reg::rules
} -returnCodes error -result {leaf nand under flops > nand matches no block rule}

test macro_regions-2.5 {build: a region's box is the union of its leaves' boxes whichever leaf comes first} -body {
    set text [::t_reg::layout]
    set a {leaf cell bank@10,10/arr@0,0 10 10 12 12}
    set b {leaf cell bank@10,10/arr@0,0 48 38 50 40}
    set swapped [string map [list $a @A@ $b @B@] $text]
    set swapped [string map [list @A@ $b @B@ $a] $swapped]
    list [dict get [regions::build [regions::parse $text here] $::t_reg::roles $::t_reg::rules] {array|bank@10,10/arr@0,0} box] \
        [dict get [regions::build [regions::parse $swapped here] $::t_reg::roles $::t_reg::rules] {array|bank@10,10/arr@0,0} box]
} -result {{10 10 50 40} {10 10 50 40}}

test macro_regions-2.4 {depth: the outermost cell the block's patterns match names the region; a block by role takes two levels} -body {
    set rules {{drivers {*driver*}} {array bitcell} {control {control_logic*}}}
    list [regions::depth drivers {bank port_address wordline_driver_array driver_x} $rules] \
        [regions::depth control {control_logic_rw delay_chain} $rules] \
        [regions::depth array {bank replica_bitcell_array bitcell_array} $rules] \
        [regions::depth array {bank} $rules]
} -result {3 1 2 1}

# Areas by hand: array 40 x 30 = 1200, drivers 2 x 25 = 50, flops 25,
# control 100, of an outline of 5000 um2.
test macro_regions-3.1 {blocks and census: areas and shares by hand; the layout's count against the netlist's, both ways} -body {
    set l [regions::parse [::t_reg::layout] here]
    set b [regions::blocks [regions::build $l $::t_reg::roles $::t_reg::rules] [dict get $l top]]
    list [lmap name [lsort [dict keys $b]] {list $name [dict get $b $name area_um2] [format %.3f [dict get $b $name share]]}] \
        [regions::census $l [dict create cell 3 inv_driver 2 dff 1 pinv 4]]
} -result {{{array 1200.0 0.240} {control 100.0 0.020} {drivers 50.0 0.010} {flops 25.0 0.005}} {cell {3 2} inv_driver {2 2} dff {1 1} pinv {4 0}}}

# The reader itself on the kit's smallest macro: its array and decoders
# are placed as often as the netlist has them.
test macro_regions-4.1 {leaves.py on the kit's layout: 8192 bitcells and 302 pinv_dec, every box inside the outline} -body {
    set kit [kit::load sky130A]
    set gds [file join [dict get $kit path] libs.ref sky130_sram_macros gds sram_1rw1r_32_256_8_sky130.gds]
    set l [regions::read $gds sram_1rw1r_32_256_8_sky130 {sky130_fd_bd_sram__openram_dp_cell pinv_dec nosuch}]
    set c [regions::census $l {}]
    list [dict get $c sky130_fd_bd_sram__openram_dp_cell] [dict get $c pinv_dec] [dict get $l missing] [dict get $l top]
} -result {{0 8192} {0 302} nosuch {0.0000 0.0000 377.1000 447.1400}}

test macro_regions-4.2 {leaves.py: a top cell the layout lacks and a missing file fail with one line} -body {
    set kit [kit::load sky130A]
    set gds [file join [dict get $kit path] libs.ref sky130_sram_macros gds sram_1rw1r_32_256_8_sky130.gds]
    list [catch {regions::read $gds nokit_top {pinv_dec}} m1] $m1 [catch {regions::read /no/such.gds top {pinv_dec}} m2] $m2
} -match glob -result {1 {macro regions: reading * failed: leaves.py: * has no cell nokit_top} 1 {macro regions: no layout /no/such.gds}}

cleanupTests
