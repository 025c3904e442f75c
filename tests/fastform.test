source [file join [file dirname [info script]] common.tcl]

namespace eval ::t_ff {
    variable cfg [source [file join $::skl::tests .. config variation.tcl]]
    variable kit [kit::load [dict get $cfg kit]]
    variable corner [kit::corner [dict get $cfg corner]]
    variable lib [dict get $kit model_lib]
    variable section [dict get $corner process]
    variable view [bitcell::view $kit [dict get $cfg bitcell]]
    variable sub [netlist::subckt [characterise::netlist_of [dict get $view path]] [dict get $view subckt]]
    variable fams [shift::families $sub]
    variable form [fastform::form $lib $section $sub]
    # ngspice runs of this file at once
    variable workers 3
    # the tile budget (architecture section 9: 200 decks in 40 core-minutes)
    variable tile_budget_s 12.0

    # Shift sets {dvth0_v dl_um}: zero; two mismatch draws with an L
    # shift of each sign; a draw at three times its sigma with a larger L
    # shift.
    proc shift_sets {} {
        variable lib
        variable sub
        variable fams
        set sig [statistics::device_sigmas $lib $sub $fams]
        set sl [dict create [lindex $fams 0] 0.009 [lindex $fams 1] 0.006]
        set d [bitcell::draws $sig $sl [lindex $fams 0] 3 11 1]
        set zero [dict create]
        foreach s $sig { dict set zero [dict get $s instance] 0.0 }
        set out [list [list $zero 0.0]]
        foreach x [lrange $d 0 1] {
            lassign $x dlr dl dv
            lappend out [list $dv $dl]
        }
        lassign [lindex $d 2] dlr dl dv
        lappend out [list [dict map {k v} $dv {expr {3.0 * $v}}] [dict map {k v} $dl {expr {-2.0 * abs($v) - 0.01}}]]
        return $out
    }

    # Copies of one form over the shift sets: {copies defs}. kind: wrapper,
    # or a fast form (a form dict) with its cell name.
    proc copies {kind prefix sets} {
        variable lib
        variable section
        variable sub
        variable fams
        set copies {}
        set defs {}
        set i 0
        foreach s $sets {
            lassign $s dv dl
            if {$kind eq "wrapper"} {
                set name "skl_t_${prefix}_$i"
                lappend defs [shift::copy $sub $name $dv $dl $fams]
                lappend copies [dict create id "$prefix$i" subckt $name]
            } else {
                lappend copies [dict create id "$prefix$i" subckt [fastform::call $kind $dv $dl]]
            }
            incr i
        }
        if {$kind eq "wrapper"} {
            set defs [linsert $defs 0 [shift::wrappers $lib $section $fams]]
        } else {
            set defs [list [fastform::cell_def $kind]]
        }
        return [list $copies [join $defs \n]]
    }

    # Run bitcell decks {id state copies defs kit_free}; returns id ->
    # printed values.
    proc run {decks dir} {
        variable kit
        variable corner
        variable view
        variable lib
        variable section
        variable cfg
        variable form
        variable workers
        set setup [dict create model_lib $lib section $section vdd_v [dict get $corner vdd_v] \
            temp_c [dict get $corner temp_c] gmin [dict get $cfg gmin] run fastform-test]
        set spinit [ngspice::spiceinit [kit::spinit_lines $kit]]
        set jobs {}
        set expect [dict create]
        foreach d $decks {
            lassign $d id state copies defs free
            dict set setup title "fastform test $id"
            lassign [bitcell::deck $view $copies $state $setup $defs] text names
            if {$free} { set text [fastform::kit_free $form $text] }
            dict set expect $id $names
            lappend jobs [dict create id $id argv [ngspice::argv $id.sp] files [dict create .spiceinit $spinit $id.sp $text]]
        }
        set res [pool::run $jobs $workers $dir "fastform test"]
        set out [dict create]
        foreach d $decks {
            set id [lindex $d 0]
            set r [dict get $res $id]
            dict set out $id [ngspice::parse [dict get $r output] [dict get $r exit] [dict get $expect $id] "[dict get $r dir]/$id.sp"]
        }
        return $out
    }

    # The source currents of the copies with prefix p, renamed to the
    # copy's number: {n_source value}.
    proc currents {vals p} {
        set out [dict create]
        dict for {k v} $vals {
            if {[regexp "^${p}(\\d+)_isup_(\\S+)_a\$" $k -> n s]} {
                dict set out "${n}_$s" $v
            }
        }
        if {![dict size $out]} {
            util::fail "no currents of copies $p"
        }
        return $out
    }

    # The forms with a fault: the L 0.15 pfet latches (X8, X9: one of
    # them is off in each stored state) on the card of the other bin; u0 of
    # the pull-down pair X1, X5 off by 1e-4 of itself.
    proc bad_forms {} {
        variable lib
        variable section
        variable sub
        variable form
        set x8 [lindex [lmap i [dict get $form instances] {expr {[dict get $i name] eq "X8" ? $i : [continue]}}] 0]
        set other [string map {model.0 model.1} [dict get $x8 card]]
        set bin [fastform::form $lib $section $sub [dict create X8 $other X9 $other]]
        dict set bin name skl_ff_badbin
        set u0 $form
        set insts {}
        foreach i [dict get $form instances] {
            if {[dict get $i name] in {X1 X5}} {
                set vals [dict get $i values]
                dict set vals u0 [fastform::np [expr {[dict get $vals u0] * 1.0001}]]
                dict set i values $vals
            }
            lappend insts $i
        }
        dict set u0 instances $insts
        dict set u0 name skl_ff_badu0
        return [list $bin $u0]
    }
}

# THE FORM, WITHOUT NGSPICE

test fastform-1.1 {form: each device on the card its W, L selects; vth0 and lint bound to the shifts} -body {
    set out {}
    foreach i [dict get $::t_ff::form instances] {
        if {[dict get $i name] ni {X0 X8 X12 X14}} continue
        set v [dict get $i values]
        lappend out [dict get $i name] [regsub {^.*__model} [dict get $i card] {}] \
            [regexp {dvth0_[a-z0-9_]+ / } [dict get $v vth0]] [regexp {dl_special_[np]fet_latch / } [dict get $v lint]]
    }
    set out
} -result {X0 .0 1 1 X8 .0 1 1 X12 .1 1 1 X14 .0 1 1}

test fastform-1.2 {call: one value a device and a family; an unknown device refused} -body {
    set sets [::t_ff::shift_sets]
    lassign [lindex $sets 1] dv dl
    set c [fastform::call $::t_ff::form $dv $dl]
    list [llength [regexp -all -inline {dvth0_x\d+=} $c]] [llength [regexp -all -inline {dl_special_[np]fet_latch=} $c]] \
        [catch {fastform::call $::t_ff::form [dict merge $dv {X99 0.0}] $dl} m] [string match *X99* $m]
} -result {16 2 1 1}

test fastform-1.3 {form: a section whose cards draw mismatch is refused} -body {
    list [catch {fastform::form $::t_ff::lib tt_mm $::t_ff::sub} m] [string match *mc_mm_switch* $m]
} -result {1 1}

test fastform-1.4 {kit_free: a deck that calls the kit's cell is refused} -body {
    set deck ".lib \"$::t_ff::lib\" $::t_ff::section\n.include \"[dict get $::t_ff::view path]\"\nx1 a b c d e f g 0 [dict get $::t_ff::view subckt]\n.end\n"
    list [catch {fastform::kit_free $::t_ff::form $deck} m] [string match *does\ not\ define* $m]
} -result {1 1}

# EQUALITY AGAINST THE WRAPPER FORM

test fastform-2.1 {fast form equals the wrapper form (both states, four shift sets, kit library loaded and kit-free); a wrong bin and a wrong u0 fail the check} -body {
    set sets [::t_ff::shift_sets]
    lassign [::t_ff::copies wrapper w $sets] wc wd
    lassign [::t_ff::copies $::t_ff::form f $sets] fc fd
    lassign [::t_ff::bad_forms] bin u0
    lassign [::t_ff::copies $bin b $sets] bc bd
    lassign [::t_ff::copies $u0 u $sets] uc ud
    set decks {}
    foreach st {q0 q1} {
        # wrapper and fast copies side by side in one deck with the kit
        lappend decks [list lib_$st $st [concat $wc $fc] "$wd\n$fd" 0]
        # the fast form alone, and the faulty forms, without the kit
        lappend decks [list free_$st $st [concat $fc $bc $uc] "$fd\n$bd\n$ud" 1]
    }
    set r [::t_ff::run $decks [makeDirectory fastform_eq]]
    set rows {}
    foreach st {q0 q1} {
        set w [::t_ff::currents [dict get $r lib_$st] w]
        foreach {what id p} [list lib lib_$st f free free_$st f badbin free_$st b badu0 free_$st u] {
            lassign [fastform::max_rel_diff $w [::t_ff::currents [dict get $r $id] $p]] rel at
            lappend rows [list $st $what $rel $at]
        }
    }
    # the check of a form: its largest difference over both states
    set worst [dict create]
    foreach row $rows {
        lassign $row st what rel at
        puts "    fastform $st $what: largest relative difference [format %.3g $rel] (copy_source $at)"
        dict set worst $what [expr {max($rel, [expr {[dict exists $worst $what] ? [dict get $worst $what] : 0.0}])}]
    }
    dict map {what rel} $worst {expr {$rel <= $fastform::equal_rel_max ? "equal" : "differs"}}
} -result {lib equal free equal badbin differs badu0 differs}

# THE TILE BUDGET

test fastform-3.1 {a 256-copy tile deck in the kit-free form runs within the tile budget on one thread} -body {
    set n 256
    set rows 16
    set sig [statistics::device_sigmas $::t_ff::lib $::t_ff::sub $::t_ff::fams]
    set d [bitcell::draws $sig [dict create [lindex $::t_ff::fams 0] 0.009 [lindex $::t_ff::fams 1] 0.009] [lindex $::t_ff::fams 0] $n 5 1]
    set cells [lmap x $d {lassign $x dlr dl dv; fastform::call $::t_ff::form $dv $dl}]
    set pattern [montecarlo::pattern $n 7]
    set setup [dict create model_lib $::t_ff::lib section $::t_ff::section vdd_v [dict get $::t_ff::corner vdd_v] \
        temp_c [dict get $::t_ff::corner temp_c] gmin [dict get $::t_ff::cfg gmin] run fastform-test title "fastform tile"]
    lassign [montecarlo::tile_deck $::t_ff::view $rows $rows $cells $pattern $setup [fastform::cell_def $::t_ff::form]] text names
    set text [fastform::kit_free $::t_ff::form $text]
    set job [dict create id tile argv [ngspice::argv tile.sp] \
        files [dict create .spiceinit [ngspice::spiceinit [kit::spinit_lines $::t_ff::kit]] tile.sp $text]]
    set t0 [clock milliseconds]
    set r [dict get [pool::run [list $job] 1 [makeDirectory fastform_tile] "fastform tile"] tile]
    set wall_s [expr {([clock milliseconds] - $t0) / 1000.0}]
    set vals [ngspice::parse [dict get $r output] [dict get $r exit] $names "[dict get $r dir]/tile.sp"]
    set p_w [montecarlo::tile_result $::t_ff::view $rows $rows $pattern $vals [dict get $::t_ff::corner vdd_v] tile]
    puts "    fastform tile: $n copies, [format %.2f $wall_s] s wall (budget $::t_ff::tile_budget_s s), [format %.4g $p_w] W"
    expr {$wall_s <= $::t_ff::tile_budget_s && $p_w > 0}
} -result 1

cleanupTests
