# handcalc.test - the whole path on a cell whose leakage is worked out by
# hand: fixture SPICE, Liberty, LEF and model library -> cell view ->
# points -> one real ngspice run -> Liberty written and read back. Each
# written value must be the hand value within 0.1%, which a factor of 2 or
# of 1000 (or two swapped states) misses by far.
#
# The cell handres_1 (tests/cases/handres_1.spice), at 1.8 V:
#   rpwr  VPWR-VGND 2e9 ohm: I = 1.8 / 2e9 = 0.9 nA, P = 1.8 x 0.9 nA = 1.62 nW
#   rwell VPB-VNB   2e9 ohm: I = 1.8 / 2e9 = 0.9 nA, P = 1.8 x 0.9 nA = 1.62 nW
#   gsw   VPWR-VGND 1e-9 S x V(A): A low 0 nA; A high 1e-9 x 1.8 = 1.8 nA,
#         P = 1.8 x 1.8 nA = 3.24 nW
#   VGND and VNB are at 0 V: their currents carry no power.
#   state !A: 1.62 + 1.62        = 3.24 nW
#   state A:  1.62 + 1.62 + 3.24 = 6.48 nW
#   cell_leakage_power: (3.24 + 6.48) / 2 = 4.86 nW
# In the SRAM macro header's unit (1mW): 3.24 nW = 3.24e-6 mW, 6.48e-6 mW.

source [file join [file dirname [info script]] common.tcl]

namespace eval ::t_hand {
    variable hand_nw {!A 3.24 A 6.48}
    variable views [dict create spice [skl::case handres_1.spice] \
        liberty [skl::case handres_1.lib] lef [skl::case handres_1.lef]]
    variable kit [dict create name handres_fixture path [skl::case ""] \
        model_lib [skl::case handres_models.lib] spinit [skl::case handres_spinit]]
    variable result ""

    proc sram_lib {} {
        skl::kit_file libs.ref/sky130_sram_macros/lib/sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C.lib
    }

    # The characterised states of handres_1, run once through ngspice and
    # kept for the tests below: a list of point results.
    proc run_once {rundir} {
        variable result
        variable views
        variable kit
        if {$result ne ""} { return $result }
        set corner [kit::corner tt_025C_1v80]
        set view [characterise::cell_view $views handres_1]
        set ps [dict create handres_1 [characterise::points $view [list [dict get $corner temp_c]] {1e-12}]]
        set r [characterise::run $kit $corner [list $view] $ps $rundir run-handcalc "handcalc.test"]
        set result [list $view [dict get $r handres_1]]
        return $result
    }

    # The library dict of liberty::write for the characterised states.
    proc library {name header view points pg_pins} {
        set states [lmap p $points {
            dict create when [dict get $p when] p_w [dict get $p p_w] related_pg_pin [dict get $view primary]
        }]
        dict create name $name header $header comment {{handcalc.test}} cells [list \
            [dict create name handres_1 area [dict get $view area] pg_pins $pg_pins \
                 pins [dict get $view pins] states $states comment {}]]
    }

    # when -> value of the leakage groups of handres_1 in a written file.
    proc read_back {path} {
        set out [dict create]
        foreach g [dict get [liberty::cell_info [liberty::read_cell $path handres_1]] leakage] {
            dict set out [lindex $g 0] [lindex $g 1]
        }
        return $out
    }

    # Each value within 0.1% of the hand value scaled by scale: the list of
    # states that are off, with both figures.
    proc off {got scale} {
        variable hand_nw
        set bad {}
        dict for {when nw} $hand_nw {
            if {![dict exists $got $when]} {
                lappend bad "$when missing"
                continue
            }
            set want [expr {$nw * $scale}]
            if {![skl::near [dict get $got $when] $want 1e-3]} {
                lappend bad "$when [dict get $got $when] not $want"
            }
        }
        if {[dict size $got] != [dict size $hand_nw]} {
            lappend bad "[dict size $got] states written"
        }
        return $bad
    }
}

test handcalc-1.1 {the cell view: supplies from voltage_map, area from the LEF} -body {
    set v [characterise::cell_view $::t_hand::views handres_1]
    list [dict get $v supplies] [format %.6g [dict get $v area]] [kit::spinit_lines $::t_hand::kit]
} -result {{VPWR 1.8 VGND 0.0 VPB 1.8 VNB 0.0} 3.7536 {}}

test handcalc-1.2 {ngspice: per-state supply power equals the hand value in W within 0.1%} -setup {
    skl::need_ngspice
    set d [makeDirectory handcalc_run]
} -body {
    lassign [::t_hand::run_once $d] view points
    set got [dict create]
    foreach p $points { dict set got [dict get $p when] [dict get $p p_w] }
    ::t_hand::off $got 1e-9
} -cleanup {
    removeDirectory handcalc_run
} -result {}

test handcalc-1.3 {ngspice: each supply's current is the hand value (0.9 nA; 0.9 + 1.8 nA from VPWR when A is high)} -setup {
    skl::need_ngspice
    set d [makeDirectory handcalc_run]
} -body {
    lassign [::t_hand::run_once $d] view points
    lmap p $points {
        list [dict get $p when] [dict map {k v} [dict get $p isup] {format %.4g $v}]
    }
} -cleanup {
    removeDirectory handcalc_run
} -result {{!A {VPWR 9e-10 VGND -9e-10 VPB 9e-10 VNB -9e-10}} {A {VPWR 2.7e-09 VGND -2.7e-09 VPB 9e-10 VNB -9e-10}}}

test handcalc-2.1 {written with the fixture header (1nW) and read back: the hand values in nW} -setup {
    skl::need_ngspice
    set d [makeDirectory handcalc_run]
    set o [makeDirectory handcalc_nw]
} -body {
    lassign [::t_hand::run_once $d] view points
    set header [liberty::header_info [liberty::read_header [skl::case handres_1.lib]]]
    set path [liberty::write [file join $o handcalc_nw.lib] \
        [::t_hand::library handcalc_nw $header $view $points [dict get $view pg_pins]]]
    set cl [liberty::attr [liberty::read_cell $path handres_1] cell_leakage_power]
    list [::t_hand::off [::t_hand::read_back $path] 1.0] [skl::near $cl 4.86 1e-3] \
        [dict get [liberty::header_info [liberty::read_header $path]] units leakage_power_unit]
} -cleanup {
    removeDirectory handcalc_run
    removeDirectory handcalc_nw
} -result {{} 1 1nW}

test handcalc-3.1 {the SRAM macro Liberty's header reads: 1mW, operating_conditions OC} -body {
    set h [liberty::header_info [liberty::read_header [::t_hand::sram_lib]]]
    list [dict get $h units leakage_power_unit] [dict get $h operating_conditions name] \
        [dict get $h default_oc] [dict get $h voltage_map] [dict get $h nom nom_voltage]
} -result {1mW OC OC {VCCD1 1.8 VSSD1 0.0} 1.8}

# The SRAM header's voltage_map names VCCD1 and VSSD1, so the pg_pins are
# written against those names.
test handcalc-3.2 {written with the SRAM macro header and read back: its units, OC, the hand values in mW} -setup {
    skl::need_ngspice
    set d [makeDirectory handcalc_run]
    set o [makeDirectory handcalc_mw]
} -body {
    lassign [::t_hand::run_once $d] view points
    set header [liberty::header_info [liberty::read_header [::t_hand::sram_lib]]]
    set pg [dict create \
        VPWR {pg_type primary_power voltage_name VCCD1} VGND {pg_type primary_ground voltage_name VSSD1} \
        VPB {pg_type nwell voltage_name VCCD1} VNB {pg_type pwell voltage_name VSSD1}]
    set path [liberty::write [file join $o handcalc_mw.lib] [::t_hand::library handcalc_mw $header $view $points $pg]]
    set back [liberty::header_info [liberty::read_header $path]]
    list [expr {[dict get $back units] eq [dict get $header units]}] \
        [dict get $back operating_conditions name] [dict get $back default_oc] \
        [::t_hand::off [::t_hand::read_back $path] 1e-6] \
        [skl::near [dict get [::t_hand::read_back $path] !A] 3.24e-6 1e-3]
} -cleanup {
    removeDirectory handcalc_run
    removeDirectory handcalc_mw
} -result {1 OC OC {} 1}

test handcalc-3.3 {the SRAM macro header: pg_pins named VPWR, which its voltage_map lacks, are refused} -setup {
    skl::need_ngspice
    set d [makeDirectory handcalc_run]
} -body {
    lassign [::t_hand::run_once $d] view points
    set header [liberty::header_info [liberty::read_header [::t_hand::sram_lib]]]
    liberty::format_library [::t_hand::library handcalc_bad $header $view $points [dict get $view pg_pins]]
} -cleanup {
    removeDirectory handcalc_run
} -returnCodes error -errorCode SKLEAKMAP -match glob -result {cell handres_1: pg_pin VPWR has a voltage_name the header's voltage_map lacks}

cleanupTests
