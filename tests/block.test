source [file join [file dirname [info script]] common.tcl]

namespace eval ::t_block {
    proc stat {counts {num ""} {area 10.5}} {
        set total 0
        set items {}
        foreach {c n} $counts {
            lappend items "\"$c\": $n"
            incr total $n
        }
        if {$num eq ""} { set num $total }
        return "{\"modules\": {\"\\\\top1\": {\"num_cells\": $num, \"area\": $area,\n \"num_cells_by_type\": {[join $items ,]}}}}"
    }
}

test block-1.1 {parse_stat: counts by cell sorted by name, total and area} -body {
    set h [block::parse_stat [::t_block::stat {sky130_fd_sc_hd__nor2_1 3 sky130_fd_sc_hd__a21oi_1 2}] top1 s.json]
    list [dict get $h cells] [dict get $h total] [dict get $h area]
} -result {{sky130_fd_sc_hd__a21oi_1 2 sky130_fd_sc_hd__nor2_1 3} 5 10.5}

test block-1.2 {parse_stat: garbled JSON, a missing module, a missing count and an unmapped internal cell each fail} -body {
    set out {}
    foreach {text top} [list [string range [::t_block::stat {a 1}] 0 20] top1 \
        [::t_block::stat {a 1}] top2 \
        [string map {num_cells_by_type other} [::t_block::stat {a 1}]] top1 \
        [::t_block::stat {\$_DFF_P_ 1}] top1] {
        catch {block::parse_stat $text $top s.json} m
        lappend out [string range $m 0 40]
    }
    join $out \n
} -result {s.json: not JSON: unexpected token "END" 
s.json: no module top2
s.json: module top1 has no num_cells_by_t
s.json: $_DFF_P_ is a Yosys internal cell}

test block-1.3 {parse_stat: counts that do not add up to num_cells, and a zero count, fail} -body {
    catch {block::parse_stat [::t_block::stat {a 1 b 2} 4] top1 s.json} m1
    catch {block::parse_stat [::t_block::stat {a 0}] top1 s.json} m2
    list $m1 $m2
} -result {{s.json: the cell counts add to 3, num_cells is 4} {s.json: cell a has count '0'}}

test block-2.1 {histogram: Yosys maps designs/acc8.v to the kit's hd cells; a flop kind and no power-intent cell} -setup {
    set d [makeDirectory block_acc8]
} -body {
    set kit [kit::load sky130A]
    set views [kit::cell_views $kit sky130_fd_sc_hd tt_025C_1v80]
    set h [block::histogram [file join $::skl::tests .. designs acc8.v] acc8 [dict get $views liberty] $d]
    set kinds [dict keys [dict get $h cells]]
    list [expr {[dict get $h total] > 50}] [dict get $h cells sky130_fd_sc_hd__dfxtp_1] \
        [llength [lsearch -all $kinds *lpflow*]] [file exists [dict get $h netlist]]
} -cleanup {
    removeDirectory block_acc8
} -result {1 10 0 1}

test block-2.2 {histogram: a missing design file and a top name that is no Verilog name are refused, and nothing is written} -body {
    set out [file join [::tcltest::temporaryDirectory] block_refused]
    set missing [file join [::tcltest::temporaryDirectory] no_such_folder x.v]
    catch {block::histogram $missing x [skl::case handres_1.lib] $out} m1
    catch {block::histogram [file join $::skl::tests .. designs acc8.v] {a b} [skl::case handres_1.lib] $out} m2
    list [expr {$m1 eq "block: design file not found: $missing"}] $m2 [file exists $out]
} -result {1 {block: top module 'a b' is not a plain Verilog name} 0}

cleanupTests
