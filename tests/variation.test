source [file join [file dirname [info script]] common.tcl]

namespace eval ::t_var {
    variable lib [skl::case variation_kit.lib.spice]
    variable nl [netlist::load [skl::case variation_cell.spice]]
    # The hand-worked figures of the fixture family fixt_nfet at W 0.5,
    # L 0.25 (bin 0):
    #   vth0 mismatch: AGAUSS(0,1,1) x 0.004 / sqrt(0.5 x 0.25)
    #   tox mismatch: AGAUSS(0,2,2) (one sigma 1) x 0.01 / sqrt(0.125), of tox
    #   vth0 process: 0.001 x^2 + 0.02 x, x of sigma 1.5: b = 0.03,
    #     a = 0.00225, variance b^2 + 2 a^2
    #   Leff process: lint = -2e-9 x, x = AGAUSS(0,3,2) (sigma 1.5); Leff
    #     = L - 2 lint: 2 x 3e-9 m = 0.006 um
    variable hand [dict create \
        dvt_mm_sigma_v [expr {0.004 / sqrt(0.125)}] \
        tox_mm_rel_sigma [expr {0.01 / sqrt(0.125)}] \
        dvt_process_sigma_v [expr {sqrt(0.03 ** 2 + 2 * 0.00225 ** 2)}] \
        dl_process_sigma_um 0.006]

    proc kit_lib {} {
        return [dict get [kit::load sky130A] model_lib]
    }
}

# READING THE STATISTICS

test variation-1.1 {statistics::family: the fixture family's sigmas as worked by hand} -body {
    set s [statistics::family $::t_var::lib fixt_nfet 0.5 0.25]
    set out {}
    dict for {k v} $::t_var::hand {
        lappend out $k [skl::near [dict get $s $k] $v 1e-12]
    }
    lappend out dl_mm_sigma_um [dict get $s dl_mm_sigma_um] card [dict get $s card] \
        bin [dict get $s bin_l_um] missing [dict exists $s process_missing]
} -result {dvt_mm_sigma_v 1 tox_mm_rel_sigma 1 dvt_process_sigma_v 1 dl_process_sigma_um 1 dl_mm_sigma_um 0.0 card fixt_nfet__model.0 bin {0.15 1.0} missing 0}

test variation-1.2 {statistics::family: bin 1 has no mismatch term, so its sigma is zero; the sources name the lines} -body {
    set s [statistics::family $::t_var::lib fixt_nfet 0.5 0.1]
    list [dict get $s card] [dict get $s dvt_mm_sigma_v] \
        [string match *variation_fixt.pm3.spice:18* [dict get $s dvt_mm_source]] \
        [string match *variation_kit_mc.spice:5* [dict get $s dvt_process_source]] \
        [string match *variation_kit_mc.spice:2* [dict get $s dvt_process_source]]
} -result {fixt_nfet__model.1 0.0 1 1 1}

test variation-1.3 {statistics::family: the kit's two bitcell families, sources in the kit's statistics files} -body {
    set lib [::t_var::kit_lib]
    set n [statistics::family $lib sky130_fd_pr__special_nfet_latch 0.21 0.15]
    set p [statistics::family $lib sky130_fd_pr__special_pfet_latch 0.14 0.15]
    list [expr {[dict get $n dvt_mm_sigma_v] > 0}] \
        [string match *special_nfet_latch__mismatch.corner.spice:* [dict get $n dvt_mm_source]] \
        [string match *parameters/montecarlo.spice:* [dict get $n dvt_process_source]] \
        [string match *parameters/critical.spice:* [dict get $n dl_process_source]] \
        [expr {[dict get $n dl_process_sigma_um] > 0}] \
        [expr {[dict get $p dvt_mm_sigma_v] > 0}] \
        [dict exists $p dvt_process_sigma_v] \
        [string match *undefined\ parameter\ sky130_fd_pr__special_pfet_latch__vth0_diff_0* [dict get $p process_missing]]
} -result {1 1 1 1 1 1 0 1}

test variation-1.4 {statistics::family: the mismatch sigma follows the kit's slope form 1/sqrt(W L)} -body {
    set lib [::t_var::kit_lib]
    set a [dict get [statistics::family $lib sky130_fd_pr__special_nfet_latch 0.21 0.15] dvt_mm_sigma_v]
    set b [dict get [statistics::family $lib sky130_fd_pr__special_nfet_latch 0.21 0.08] dvt_mm_sigma_v]
    skl::near [expr {$b / $a}] [expr {sqrt(0.15 / 0.08)}] 1e-12
} -result 1

test variation-1.5 {statistics::family: a family of the continuous layout, its mismatch in a subckt parameter that delvto scales, as worked by hand} -body {
    # swx_vth sigma 0.004 / sqrt(0.25 x 0.5 x 2) = 0.008; delvto = swx_vth
    # (0.008 x 8 / 0.25 + 0.992) = 1.248 swx_vth; lint = 1e-8 - fx_polycd,
    # fx_polycd of sigma 1.5e-9 m, so Leff moves 2 x 1.5e-9 m = 0.003 um
    set s [statistics::family $::t_var::lib fixt_cfet 0.5 0.25 "" "" 2]
    list [skl::near [dict get $s dvt_mm_sigma_v] [expr {0.008 * 1.248}] 1e-12] \
        [skl::near [dict get $s dl_process_sigma_um] 0.003 1e-12] \
        [dict get $s dvt_process_sigma_v] [dict get $s tox_mm_rel_sigma] [dict get $s dl_mm_sigma_um] \
        [string match *variation_cfet.spice:11\ (delvto* [dict get $s dvt_mm_source]] \
        [string match *variation_cfet.spice:9\ (swx_vth,\ 1\ AGAUSS* [dict get $s dvt_mm_source]]
} -result {1 1 0.0 0.0 0.0 1 1}

test variation-1.6 {statistics::family: the mismatch and a process variable written in delvto itself, as worked by hand} -body {
    # mismatch 0.006 / sqrt(1.0 x 0.2); process fx_pvth0_mc of sigma 0.006
    # scaled by 0.02 x 8 / 0.2 + 0.98 = 1.78
    set s [statistics::family $::t_var::lib fixt_cpfet 1.0 0.2]
    list [skl::near [dict get $s dvt_mm_sigma_v] [expr {0.006 / sqrt(0.2)}] 1e-12] \
        [skl::near [dict get $s dvt_process_sigma_v] [expr {0.006 * 1.78}] 1e-12] \
        [lmap t [dict get $s dvt_process_terms] {dict get $t var}] \
        [string match *variation_kit_mc.spice:* [dict get $s dvt_process_source]]
} -result {1 1 fx_pvth0_mc 1}

test variation-1.7 {statistics::family: the kit's nfet_01v8, its mismatch from models_global.spice and its process L from sw_polycd, as worked by hand} -body {
    # sw_mm_vth0 3.356e-3 / sqrt(1 x 0.15) times the kit's geometry factor
    # (0.008 x 8 / 0.15 + 0.992) (0.035 x 7 / 1 + 0.965) (0.001 x 56 / 0.15 + 0.999)
    set lib [::t_var::kit_lib]
    set s [statistics::family $lib sky130_fd_pr__nfet_01v8 1.0 0.15]
    set hand [expr {3.356e-3 / sqrt(0.15) * (0.008 * 8 / 0.15 + 0.992) * (0.035 * 7 + 0.965) * (0.001 * 56 / 0.15 + 0.999)}]
    list [skl::near [dict get $s dvt_mm_sigma_v] $hand 1e-9] \
        [skl::near [dict get $s dl_process_sigma_um] 0.003 1e-9] \
        [dict get $s dvt_process_sigma_v] \
        [string match *models_global.spice:*sw_vth0_sky130_fd_pr__nfet_01v8_mc\ =\ 0* [dict get $s dvt_process_source]]
} -result {1 1 0.0 1}

test variation-1.8 {models::locals: a parameter that uses w takes the instance's w, not the default} -body {
    set sec [models::section $::t_var::lib tt]
    set fam [models::family $sec fixt_cfet]
    set locals [models::locals $sec $fam 0.5 0.25]
    list [dict get $locals nrd] [dict get $locals mult]
} -result {0.28 1.0}

test variation-2.1 {a garbled model file fails, naming its file and line} -body {
    statistics::family $::t_var::lib fixt_nfet 0.5 0.25 garbled
} -returnCodes error -errorCode SKLEAKMAP -match glob -result {*variation_garbled.pm3.spice:12: unbalanced quotes, braces or parentheses in 'vth0 = *}

test variation-2.2 {a model file the library includes but that is absent fails, naming it} -body {
    statistics::family $::t_var::lib fixt_nfet 0.5 0.25 absent
} -returnCodes error -errorCode SKLEAKMAP -match glob -result {model file not found: */variation_absent.spice}

test variation-2.3 {a missing model library fails, naming it} -body {
    statistics::family /no/such/sky130.lib.spice fixt_nfet 0.5 0.25
} -returnCodes error -errorCode SKLEAKMAP -result {model library not found: /no/such/sky130.lib.spice}

test variation-2.4 {a section the library lacks fails, naming it} -body {
    statistics::family $::t_var::lib fixt_nfet 0.5 0.25 tt_nosuch
} -returnCodes error -errorCode SKLEAKMAP -match glob -result {*variation_kit.lib.spice: no section 'tt_nosuch' (.lib tt_nosuch)}

test variation-2.5 {a family the kit lacks fails, naming it and the section} -body {
    statistics::family [::t_var::kit_lib] sky130_fd_pr__special_nfet_latch_madeup 0.21 0.15
} -returnCodes error -errorCode SKLEAKMAP -match glob -result {family 'sky130_fd_pr__special_nfet_latch_madeup' is not defined in section tt_mm of *sky130.lib.spice (*}

test variation-2.6 {a geometry no bin holds fails, naming the family} -body {
    statistics::family $::t_var::lib fixt_nfet 0.5 2.0
} -returnCodes error -errorCode SKLEAKMAP -match glob -result {no bin of fixt_nfet (*variation_fixt.pm3.spice) holds W=0.5 L=2.0}

test variation-2.7 {models::value: a parameter nothing defines fails, naming it} -body {
    models::value {} {0.5+fixt_nfet__nosuch} {} {} here.spice:3
} -returnCodes error -errorCode SKLEAKMAP -result {here.spice:3: undefined parameter fixt_nfet__nosuch}

# THE SHIFT MECHANISM'S TEXT

test variation-3.1 {shift::handle: vth0, lint and tox move with one kit parameter each, and how much} -body {
    set sec [models::section $::t_var::lib tt]
    lmap p {vth0 lint tox} {shift::handle $sec fixt_nfet $p}
} -result {{fixt_nfet__vth0_diff_0 1.0} {fixt_nfet__lint_diff 1.0} {fixt_nfet__tox_mult 4e-9}}

test variation-3.2 {shift::wrappers: the kit's values through aliases, the shift added in the wrapper's scope} -body {
    shift::wrappers $::t_var::lib tt fixt_nfet
} -result {* skleakmap shift wrappers (lib/skleakmap/shift.tcl), section tt
* fixt_nfet: vth0 moves with fixt_nfet__vth0_diff_0 (d vth0 / d it = 1), lint with fixt_nfet__lint_diff (d lint / d it = 1)
.param skl_fixt_nfet_vth0_kit = {fixt_nfet__vth0_diff_0}
.param skl_fixt_nfet_lint_kit = {fixt_nfet__lint_diff}
.subckt skl_fixt_nfet d g s b l=1 w=1 mult=1 dvth0_v=0 dl_um=0
.param fixt_nfet__vth0_diff_0 = {skl_fixt_nfet_vth0_kit + dvth0_v / (1)}
.param fixt_nfet__lint_diff = {skl_fixt_nfet_lint_kit - 5e-07 * dl_um / (1)}
x0 d g s b fixt_nfet l={l} w={w} mult={mult}
.ends skl_fixt_nfet
}

test variation-3.3 {shift::copy: one dVt per device, one dL per family, the instance's own parameters kept} -body {
    shift::copy [netlist::subckt $::t_var::nl fixt_cell] fixt_cell_s1 {X1 0.01 X2 -0.02} 0.003 fixt_nfet
} -result {* fixt_cell shifted: dvth0_v per device (V), dl_um per family (um)
.subckt fixt_cell_s1 A Y VDD GND
X1 Y A GND GND skl_fixt_nfet w=0.5 l=0.25 m=1 dvth0_v=0.01 dl_um=0.003
X2 VDD A Y GND skl_fixt_nfet w=0.5 l=0.1 dvth0_v=-0.02 dl_um=0.003
.ends fixt_cell_s1
}

test variation-3.4 {shift::copy: a device with no shift given is refused, never defaulted} -body {
    shift::copy [netlist::subckt $::t_var::nl fixt_cell] s1 {X1 0.01} 0.0 fixt_nfet
} -returnCodes error -errorCode SKLEAKMAP -result {dvth0_v gives no shift for X2 of fixt_cell}

test variation-3.5 {shift::copy: a shift for an instance the cell lacks is refused} -body {
    shift::copy [netlist::subckt $::t_var::nl fixt_cell] s1 {X1 0 X2 0 X3 0} 0.0 fixt_nfet
} -returnCodes error -errorCode SKLEAKMAP -result {dvth0_v names 'X3', which is no instance of fixt_cell}

test variation-3.6 {shift::copy: an instance of another device is refused, naming it} -body {
    shift::copy [netlist::subckt $::t_var::nl fixt_mixed] s1 {X1 0 X2 0} 0.0 fixt_nfet
} -returnCodes error -errorCode SKLEAKMAP -result {fixt_mixed: instance X2 (line 9) calls other_device, not one of the shifted families (fixt_nfet)}

test variation-3.7 {shift::copy: a dL for a family the copy does not shift is refused} -body {
    shift::copy [netlist::subckt $::t_var::nl fixt_cell] s1 {X1 0 X2 0} {fixt_pfet 0.01} fixt_nfet
} -returnCodes error -errorCode SKLEAKMAP -result {dl_um names family 'fixt_pfet', which is not among the shifted families (fixt_nfet)}

test variation-3.8 {deck::device_lines: a pfet's source and body at VDD, its gate and drain below; an id that is no lower-case name is refused} -body {
    set device [dict create id p1 polarity -1 vgs_v -0.2 vds_v -1.8 model skl_fixt_nfet params {w 0.5 l 0.25}]
    list [deck::device_lines $device 1.8] [catch {deck::device_lines [dict set device id P1] 1.8} m] $m
} -result {{{vd_p1 d_p1 0 dc 0} {vg_p1 g_p1 0 dc 1.6} {vs_p1 s_p1 0 dc 1.8} {vb_p1 b_p1 0 dc 1.8} {xp1 d_p1 g_p1 s_p1 b_p1 skl_fixt_nfet w=0.5 l=0.25}} 1 {device id 'P1' is not a lower-case name}}

# THE PROOFS' VERDICTS ON MADE-UP CURRENTS

namespace eval ::t_var {
    # Proof devices of one nfet-like geometry and currents of an ideal
    # exponential device (60 mV a decade), in which a vth0 shift of dVt is
    # exactly a gate offset of dVt; 'sign' -1 makes the shifted device move
    # the wrong way.
    proc ideal_vals {devs sign} {
        set vals [dict create]
        foreach d $devs {
            set vgs [dict get $d vgs_v]
            set dv [expr {[dict exists $d dvth0_v] ? $sign * [dict get $d dvth0_v] : 0.0}]
            set l [expr {[dict exists $d dl] && [dict get $d kind] eq "wrap" ? [dict get $d l_um] + [dict get $d dl] : [dict get $d l_um]}]
            dict set vals "[dict get $d id]_i_a" [expr {1e-12 / $l * 10 ** (($vgs - $dv) / 0.06)}]
        }
        return $vals
    }
    proc ideal_figures {sign} {
        set sec [models::section $::t_var::lib tt]
        set geos {{fixt_nfet 0.5 0.25}}
        set devs [variation::proof_devices $sec $geos 1.8 {-0.1 0.03}]
        return [variation::proof_figures $geos $devs [ideal_vals $devs $sign]]
    }
}

test variation-4.1 {variation::proof_figures: an ideal device passes, and the 6% case lies past the bound} -body {
    set f [::t_var::ideal_figures 1]
    list [dict get $f zero_pass] [dict get $f lshift_pass] [dict get $f offset_pass] \
        [dict get $f sense_pass] [dict get $f past_fails] [expr {[dict get $f offset_max] < 1e-9}]
} -result {1 1 1 1 1 1}

test variation-4.2 {variation::proof_figures: a Vt shift of the wrong sign fails the offset and the sense checks} -body {
    set f [::t_var::ideal_figures -1]
    list [dict get $f offset_pass] [dict get $f sense_pass]
} -result {0 0}

# NGSPICE: PROOFS AND THE KIT'S SAMPLING

namespace eval ::t_var {
    variable check ""
    # One run of the checks (400 samples, seed 1) for the 4.x tests below.
    proc check {} {
        variable check
        if {$check eq ""} {
            set kit [kit::load sky130A]
            set cfg [source [file join $::skl::tests .. config variation.tcl]]
            set view [bitcell::view $kit [dict get $cfg bitcell]]
            set sub [netlist::subckt [characterise::netlist_of [dict get $view path]] [dict get $view subckt]]
            set dir [makeDirectory variation_check]
            set check [variation::check $kit [kit::corner tt_025C_1v80] $sub $dir {samples 400 seed 1}]
        }
        return $check
    }
    proc rows {section} {
        lmap r [dict get [check] sampling] {expr {[dict get $r section] eq $section ? $r : [continue]}}
    }
}

test variation-5.1 {ngspice: a zero shift gives the kit device's currents at off, subthreshold and on} -setup {skl::need_ngspice} -body {
    set p [dict get [::t_var::check] proofs]
    list [llength [dict get $p zero]] [dict get $p zero_pass] [expr {[dict get $p zero_max] <= 1e-9}]
} -result {12 1 1}

test variation-5.2 {ngspice: a positive dvth0 lowers an nfet's off current and raises a pfet's} -setup {skl::need_ngspice} -body {
    set out {}
    foreach r [dict get [::t_var::check] proofs offset] {
        if {[dict get $r bias] ne "off" || [dict get $r dvt_v] != 0.03} continue
        lassign [dict get $r geo] fam
        lappend out [shift::short $fam] [expr {[dict get $r shifted_a] < [dict get $r unshifted_a] ? "lower" : "higher"}]
    }
    set out
} -result {special_nfet_latch lower special_pfet_latch higher special_nfet_latch lower special_pfet_latch higher}

test variation-5.3 {ngspice: a Vt shift matches a gate offset within the bound; 6% more offset lies past it} -setup {skl::need_ngspice} -body {
    set p [dict get [::t_var::check] proofs]
    list [dict get $p offset_pass] [dict get $p sense_pass] [dict get $p past_fails]
} -result {1 1 1}

test variation-5.4 {ngspice: an L shift through lint equals an instance L change inside the bin} -setup {skl::need_ngspice} -body {
    set p [dict get [::t_var::check] proofs]
    set moved [tcl::mathfunc::min {*}[lmap r [dict get $p lshift] {expr {abs([dict get $r moved])}}]]
    list [dict get $p lshift_pass] [expr {$moved > 1e-3}]
} -result {1 1}

test variation-5.5 {ngspice: the kit's mismatch sampling agrees with the read sigmas within 3 standard errors} -setup {skl::need_ngspice} -body {
    lmap r [::t_var::rows tt_mm] {dict get $r pass}
} -result {1 1 1 1}

test variation-5.6 {ngspice: the kit's process sampling agrees for the nfet latch; the kit's mc section cannot load the pfet latch, as read} -setup {skl::need_ngspice} -body {
    lmap r [::t_var::rows mc] {
        list [shift::short [lindex [dict get $r geo] 0]] [dict get $r pass] [dict exists $r failed]
    }
} -result {{special_nfet_latch 1 0} {special_nfet_latch 1 0} {special_pfet_latch 1 1} {special_pfet_latch 1 1}}

test variation-5.7 {variation::format_check: markdown with every section} -body {
    set md [variation::format_check [::t_var::check]]
    list [regexp -all -line {^## } $md] [variation::check_pass [::t_var::check]] \
        [string match "*kit section does not load*" $md]
} -result {3 1 1}

test variation-5.8 {variation::format_check: the latch pfet at L 0.08 reads no mismatch of vth0 or lint, said with the card's lines relative to $PDK_ROOT} -body {
    set md [variation::format_check [::t_var::check]]
    set line [lsearch -inline [split $md \n] {- special_pfet_latch W=0.14 L=0.08, card*}]
    list [regexp {card sky130_fd_pr__special_pfet_latch__model\.1 read in section tt_mm: no AGAUSS term in vth0 \(\$PDK_ROOT/sky130A/libs\.ref/sky130_fd_pr/spice/sky130_fd_pr__special_pfet_latch\.pm3\.spice:\d+\) or lint \(\$PDK_ROOT/[^)]+:\d+\), so dvth0 and sigma_L are zero\.$} $line] \
        [string first [kit::root] $line]
} -result {1 -1}

test variation-6.1 {ngspice: the bitcell through the wrappers with zero shifts draws the kit cell's power in both stored states} -setup {skl::need_ngspice} -body {
    set kit [kit::load sky130A]
    set cfg [source [file join $::skl::tests .. config variation.tcl]]
    set view [bitcell::view $kit [dict get $cfg bitcell]]
    set sub [netlist::subckt [characterise::netlist_of [dict get $view path]] [dict get $view subckt]]
    set r [variation::cell_zero_check $kit [kit::corner tt_025C_1v80] $view $sub [makeDirectory variation_cell]]
    dict map {st x} $r {
        list [expr {[dict get $x rel] <= 1e-9}] [expr {[dict get $x shifted_w] != [dict get $x kit_w]}]
    }
} -result {q0 {1 1} q1 {1 1}}

cleanupTests
