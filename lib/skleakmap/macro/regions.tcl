namespace eval regions {
    # A region's box may pass the outline by this much (um): the layout's
    # boxes are on a 1 nm grid and the outline is the top cell's box.
    variable outline_tol_um 0.001
    # the folder of this file, where leaves.py lies
    variable here [file dirname [file normalize [info script]]]
}

# THE LAYOUT'S PLACED CELLS
# The Python with the KLayout module: $PYTHON_EXE where it is set, else
# python3 on PATH (bin/setup checks that it imports klayout.db).
proc regions::python {} {
    global env
    if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
        return $env(PYTHON_EXE)
    }
    set found [auto_execok python3]
    if {$found eq ""} {
        util::fail "macro regions: no python3 on PATH and no PYTHON_EXE: the layout is read with the KLayout Python module"
    }
    return [lindex $found 0]
}

# The placed cells and leaves of top in a GDS file (lib/skleakmap/macro/
# leaves.py), parsed by regions::parse.
proc regions::read {gds top kinds} {
    if {![file exists $gds]} {
        util::fail "macro regions: no layout $gds"
    }
    variable here
    set script [file join $here leaves.py]
    if {[catch {exec [regions::python] $script $gds $top {*}$kinds 2>@1} text]} {
        set lines [lsearch -all -inline -not -exact [split [string trim $text] \n] "child process exited abnormally"]
        util::fail "macro regions: reading $gds failed: [lindex $lines end]"
    }
    return [regions::parse $text $gds]
}

# The lines of leaves.py: one top line, the cell and leaf lines, one kinds
# line, and an end line last whose counts match. Any other line, a number
# that does not parse or a missing end (a cut output) fails. Returns a dict
# top {x0 y0 x1 y1}, cells and leaves (lists of {name chain box}), found,
# missing.
proc regions::parse {text where} {
    set out [dict create top {} cells {} leaves {} found {} missing {}]
    set ended 0
    set n 0
    foreach line [split [string trim $text] \n] {
        incr n
        if {$ended} {
            util::fail "$where: line $n follows the end line: '$line'"
        }
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            top {
                if {[llength $words] != 5 || [llength [dict get $out top]]} {
                    util::fail "$where: line $n: a second or malformed top line: '$line'"
                }
                dict set out top [regions::box [lrange $words 1 4] "$where: line $n"]
            }
            cell - leaf {
                if {[llength $words] != 7} {
                    util::fail "$where: line $n does not parse: '$line'"
                }
                lassign $words what name chain
                dict lappend out [expr {$what eq "cell" ? "cells" : "leaves"}] \
                    [list $name $chain [regions::box [lrange $words 3 6] "$where: line $n"]]
            }
            kinds {
                if {[llength $words] != 3} {
                    util::fail "$where: line $n does not parse: '$line'"
                }
                dict set out found [expr {[lindex $words 1] eq "-" ? {} : [split [lindex $words 1] ,]}]
                dict set out missing [expr {[lindex $words 2] eq "-" ? {} : [split [lindex $words 2] ,]}]
            }
            end {
                if {[llength $words] != 3 || ![string is integer -strict [lindex $words 1]] || ![string is integer -strict [lindex $words 2]]} {
                    util::fail "$where: line $n does not parse: '$line'"
                }
                if {[lindex $words 1] != [llength [dict get $out cells]] || [lindex $words 2] != [llength [dict get $out leaves]]} {
                    util::fail "$where: the end line counts [lindex $words 1] cells and [lindex $words 2] leaves, the output holds [llength [dict get $out cells]] and [llength [dict get $out leaves]]"
                }
                set ended 1
            }
            default {
                util::fail "$where: line $n does not parse: '$line'"
            }
        }
    }
    if {!$ended} {
        util::fail "$where: the output has no end line (cut short)"
    }
    if {![llength [dict get $out top]]} {
        util::fail "$where: the output has no top line"
    }
    return $out
}

proc regions::box {words where} {
    foreach v $words {
        if {![string is double -strict $v] || [string match -nocase *n* $v]} {
            util::fail "$where: '$v' is not a number"
        }
    }
    lassign $words x0 y0 x1 y1
    if {$x1 < $x0 || $y1 < $y0} {
        util::fail "$where: box {$words} has its corners swapped"
    }
    return $words
}

# The cell names of a chain (NAME@X,Y/...), '-' none.
proc regions::names {chain} {
    if {$chain eq "-"} {
        return {}
    }
    return [lmap element [split $chain /] {lindex [split $element @] 0}]
}

# THE REGIONS
# A region is one block (the model's breakdown rules, insitu::block) under
# one instance of the outermost cell its rule's patterns match (the
# wordline drivers under each wordline_driver_array, the control under
# each control_logic), or, for a block by role, of the macro's first two
# levels (the array under the bank's replica_bitcell_array, the flops of
# data_dff, of each row_addr_dff and so on). A block cell of the
# first level that holds no leaf instance (drawn flat) is a region of its
# own box. roles: the macro's kinds (macro::kinds); rules: config/macro.tcl
# blocks. Returns a dict key -> {block chain box leaves kinds flat}: box
# the union of the leaves' boxes, leaves their count, kinds kind -> count,
# flat 1 for a region drawn flat.
proc regions::build {layout roles rules} {
    variable outline_tol_um
    set out [dict create]
    lassign [dict get $layout top] tx0 ty0 tx1 ty1
    set placed [dict create]
    foreach leaf [dict get $layout leaves] {
        lassign $leaf kind chain box
        lassign [regions::leaf_region $leaf $roles $rules] block under
        set parts [expr {$chain eq "-" ? {} : [split $chain /]}]
        regions::add out "$block|$under" $block $under $box $kind 0
        for {set i 1} {$i <= [llength $parts]} {incr i} {
            dict set placed [join [lrange $parts 0 [expr {$i - 1}]] /] 1
        }
    }
    foreach cell [dict get $layout cells] {
        lassign $cell name chain box
        if {[llength [split $chain /]] != 1 || [dict exists $placed $chain]} continue
        set block ""
        foreach rule $rules {
            lassign $rule b match
            if {$match in {bitcell variant flop}} continue
            foreach pattern $match {
                if {[string match $pattern $name]} {
                    set block $b
                    break
                }
            }
            if {$block ne ""} break
        }
        if {$block eq ""} continue
        regions::add out "$block|$chain" $block $chain $box "" 1
    }
    dict for {key r} $out {
        lassign [dict get $r box] x0 y0 x1 y1
        if {$x0 < $tx0 - $outline_tol_um || $y0 < $ty0 - $outline_tol_um || $x1 > $tx1 + $outline_tol_um || $y1 > $ty1 + $outline_tol_um} {
            util::fail "macro regions: region [dict get $r block] ([dict get $r chain]) at {$x0 $y0 $x1 $y1} lies outside the outline {$tx0 $ty0 $tx1 $ty1}"
        }
    }
    return $out
}

# The region of a layout leaf {kind chain box}: {block under}, its key
# "block|under".
proc regions::leaf_region {leaf roles rules} {
    lassign $leaf kind chain box
    set names [regions::names $chain]
    set block [insitu::block $roles $kind [concat $names [list $kind]] $rules]
    set parts [expr {$chain eq "-" ? {} : [split $chain /]}]
    set depth [regions::depth $block $names $rules]
    return [list $block [join [lrange $parts 0 [expr {$depth - 1}]] /]]
}

# How many instances of a leaf's chain name its region: through the
# outermost cell that the block's patterns match, or for a block by role
# (bitcell, variant, flop) the first two levels.
proc regions::depth {block names rules} {
    foreach rule $rules {
        lassign $rule b match
        if {$b ne $block} continue
        if {$match in {bitcell variant flop}} {
            return [expr {min(2, [llength $names])}]
        }
        foreach name $names i [lsearch -all $names *] {
            foreach pattern $match {
                if {[string match $pattern $name]} {
                    return [expr {$i + 1}]
                }
            }
        }
    }
    return [expr {min(2, [llength $names])}]
}

proc regions::add {outVar key block chain box kind flat} {
    upvar 1 $outVar out
    lassign $box x0 y0 x1 y1
    if {![dict exists $out $key]} {
        dict set out $key [dict create block $block chain $chain box $box leaves 0 kinds [dict create] flat $flat]
    } else {
        lassign [dict get $out $key box] a0 b0 a1 b1
        dict set out $key box [list [expr {min($a0, $x0)}] [expr {min($b0, $y0)}] [expr {max($a1, $x1)}] [expr {max($b1, $y1)}]]
    }
    if {$kind ne ""} {
        dict set out $key leaves [expr {[dict get $out $key leaves] + 1}]
        dict set out $key kinds $kind [expr {[dict exists $out $key kinds $kind] ? [dict get $out $key kinds $kind] + 1 : 1}]
    }
}

# The layout's leaves against the netlist's census: kind -> {netlist
# layout}, every leaf kind of either.
proc regions::census {layout netlist_counts} {
    set out [dict create]
    dict for {kind count} $netlist_counts {
        dict set out $kind [list $count 0]
    }
    foreach leaf [dict get $layout leaves] {
        set kind [lindex $leaf 0]
        if {![dict exists $out $kind]} {
            dict set out $kind [list 0 0]
        }
        lassign [dict get $out $kind] n l
        dict set out $kind [list $n [expr {$l + 1}]]
    }
    return $out
}

# Per block: regions, leaves, the area of the regions' boxes and their
# share of the outline. Returns block -> {regions leaves area_um2 share}.
proc regions::blocks {regions top} {
    lassign $top tx0 ty0 tx1 ty1
    set outline [expr {($tx1 - $tx0) * ($ty1 - $ty0)}]
    if {!($outline > 0)} {
        util::fail "macro regions: the outline {$top} has no area"
    }
    set out [dict create]
    dict for {key r} $regions {
        set b [dict get $r block]
        if {![dict exists $out $b]} {
            dict set out $b [dict create regions 0 leaves 0 area_um2 0.0]
        }
        lassign [dict get $r box] x0 y0 x1 y1
        dict with out $b {
            incr regions
            incr leaves [dict get $r leaves]
            set area_um2 [expr {$area_um2 + ($x1 - $x0) * ($y1 - $y0)}]
        }
    }
    dict for {b d} $out {
        dict set out $b share [expr {[dict get $d area_um2] / $outline}]
    }
    return $out
}

# THE KIT'S STATISTICS OF THE MACRO'S DEVICES
# Every family x geometry of the macro (fastform::geometries) with the
# kit's sigmas (statistics::family; an alias read as the family it calls):
# a list of dicts id family read_as w_um l_um mult devices, and stats
# (statistics::family's dict) or error (why the kit's sections give none).
proc regions::device_statistics {lib nl top} {
    set mm [models::section $lib $statistics::mm_section]
    set out {}
    foreach geo [fastform::geometries $nl $top] {
        set family [dict get $geo family]
        set params [dict get $geo params]
        set read_as [fastform::alias_target $mm $family]
        if {$read_as eq ""} { set read_as $family }
        set mult [expr {[dict exists $params mult] ? [dict get $params mult] : 1}]
        set row [dict create id [dict get $geo id] family $family read_as $read_as \
            w_um [dict get $params w] l_um [dict get $params l] mult $mult devices [dict get $geo devices]]
        if {[catch {statistics::family $lib $read_as [dict get $params w] [dict get $params l] "" "" $mult} stats opts]} {
            if {[dict get $opts -errorcode] ne "SKLEAKMAP"} {
                return -options $opts $stats
            }
            dict set row error $stats
        } else {
            dict set row stats $stats
        }
        lappend out $row
    }
    return $out
}

# THE VERB'S STAGE
# The regions of the chosen macro from its layout (the kit's GDS), the
# layout's leaves against the netlist's census, and per block its area
# beside its standby leakage in the last macro model run (build/macro/
# CORNER/checks.tcl, the mean over that run's direct runs).
proc macro::regions_stage {run_id kit corner name mcfg out} {
    set checks [file join [run::outdir macro $corner] checks.tcl]
    if {![file exists $checks]} {
        util::fail "$checks not found: run bin/skleakmap macro model first"
    }
    set model [source $checks]
    if {![dict exists $model breakdown]} {
        util::fail "$checks holds no breakdown per block: run bin/skleakmap macro model again"
    }
    set ctx [macro::context $kit $corner $name [file join $out netlist]]
    set counts [dict create]
    dict for {kind c} [dict get $ctx census] {
        if {[dict get $c type] eq "subckt"} {
            dict set counts [string tolower $kind] [dict get $c count]
        }
    }
    set gds [file join [dict get $kit path] libs.ref sky130_sram_macros gds $name.gds]
    set t0 [clock milliseconds]
    set layout [regions::read $gds $name [dict keys $counts]]
    set read_ms [expr {[clock milliseconds] - $t0}]
    set regions [regions::build $layout [dict get $ctx kinds] [dict get $mcfg blocks]]
    set census [regions::census $layout $counts]
    set blocks [regions::blocks $regions [dict get $layout top]]
    # the model's standby breakdown: each block's mean and range over the runs
    set leak [dict create]
    foreach run [dict get $model breakdown] {
        lassign $run label breakdown
        dict for {b w} $breakdown {
            dict lappend leak $b $w
        }
    }
    set total 0.0
    dict for {b ws} $leak {
        set total [expr {$total + [tcl::mathop::+ {*}$ws] / [llength $ws]}]
    }
    set devices [regions::device_statistics [dict get $kit model_lib] [dict get $ctx nl] [dict get $ctx top]]
    set result [dict create run $run_id corner $corner name $name gds $gds top [dict get $layout top] devices $devices \
        regions $regions census $census blocks $blocks leak $leak total_w $total model_run [dict get $model run] \
        missing [dict get $layout missing] rules [dict get $mcfg blocks] read_ms $read_ms]
    util::write_file [file join $out regions.tcl] \
        "# Generated by bin/skleakmap macro regions (lib/skleakmap/macro/regions.tcl), run $run_id; do not edit.\n[list dict create {*}$result]\n"
    set md [report::macro_regions_md $result]
    util::write_file [file join $out macro_regions.md] $md
    puts $md
    return 0
}
