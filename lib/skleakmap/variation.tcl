namespace eval variation {
    # A zero shift must give the kit device's currents. The wrapper
    # evaluates the same expressions to the same doubles, so anything above
    # round-off is a fault.
    variable zero_rel_max 1e-9
    # An L shift through lint and an instance L change inside the bin give
    # the same Leff = L - 2 lint (BSIM3, ll = lw = 0 in these cards).
    variable lchange_rel_max 1e-9
    # A Vt shift against a gate-source offset, as the equivalent gate
    # voltage: |dVt_eff - dVt| at most this fraction of |dVt|. BSIM3v3.2
    # (mobmod 1) degrades mobility with (Vgsteff + 2 Vth)/tox, so a vth0
    # shift is not a pure gate offset (measured up to 3% of dVt for the
    # pfet latch, 0.6% for the nfet latch). 5% still fails a shift of the
    # wrong sign or unit, or one 6% off, on either family.
    variable offset_rel_max 0.05
    # kit sampling against the read statistics: |sigma_s / sigma_p - 1| at
    # most z standard errors of a sample sigma, 1/sqrt(2(N-1))
    variable sampling_z 3.0
}

# DEVICES OF THE DECKS

# The distinct (family, W, L) of a cell's devices, in order of first use.
proc variation::geometries {subckt} {
    set out {}
    foreach inst [dict get $subckt instances] {
        lassign [netlist::instance_wl $inst] w l
        set g [list [dict get $inst model] $w $l]
        if {$g ni $out} { lappend out $g }
    }
    return $out
}

# A device of the proofs as deck::device_lines takes it. kind: kit (the
# kit device, its l_um maybe changed), wrap (dvth0_v and dl_um through the
# family's wrapper) or pert (subckt, a perturbed wrapper). sec: the section
# the deck loads.
proc variation::deck_device {sec device} {
    set params [list w [format %.12g [dict get $device w_um]] l [format %.12g [dict get $device l_um]]]
    switch -- [dict get $device kind] {
        kit {
            set model [dict get $device family]
        }
        wrap {
            set model [shift::wrapper_name [dict get $device family]]
            lappend params dvth0_v [format %.12g [dict get $device dvth0_v]] dl_um [format %.12g [dict get $device dl_um]]
        }
        pert {
            set model [dict get $device subckt]
        }
        default {
            util::fail "device [dict get $device id]: kind '[dict get $device kind]'"
        }
    }
    return [dict create id [dict get $device id] model $model params $params \
        polarity [models::polarity [models::family $sec [dict get $device family]]] \
        vgs_v [dict get $device vgs_v] vds_v [dict get $device vds_v]]
}

# Run decks through the deck runner, at most 'workers' ngspice processes at
# once. decks: list of {id text names}. Returns id -> the runner's result
# (vals, or error and the output of a run that failed).
proc variation::run_decks {kit decks rundir workers label} {
    set spinit [ngspice::spiceinit [kit::spinit_lines $kit]]
    set runs [lmap d $decks {
        lassign $d id text names
        dict create id $id text $text names $names
    }]
    return [ngspice::run $runs [dict create label $label rundir $rundir spinit $spinit workers $workers]]
}

proc variation::parsed {res id} {
    set r [dict get $res $id]
    if {[dict exists $r error]} {
        util::fail [dict get $r error]
    }
    return [dict get $r vals]
}

# SHIFT PROOFS

# Bias points of a family (signed, the pfet's negative): off (Vgs 0, Vds
# VDD), subthreshold (Vgs sub_v, Vds VDD), on (Vgs VDD, Vds VDD).
proc variation::bias_points {pol vdd sub_v} {
    return [list off [list 0.0 [expr {$pol * $vdd}]] \
                 sub [list [expr {$pol * $sub_v}] [expr {$pol * $vdd}]] \
                 on  [list [expr {$pol * $vdd}] [expr {$pol * $vdd}]]]
}

# The L changes of a geometry that keep the instance L in its bin: one
# down, one up, each at most 0.01 um and at most 80% of the way to the
# bin's end.
proc variation::l_changes {sec family w l} {
    set card [models::card $sec [models::family $sec $family] $w $l]
    lassign [list [dict get $card limits_um lmin] [dict get $card limits_um lmax]] lmin lmax
    set out {}
    foreach d [list [expr {-min(0.01, 0.8 * ($l - $lmin))}] [expr {min(0.01, 0.8 * ($lmax - $l))}]] {
        if {abs($d) < 1e-6} continue
        lappend out [expr {round($d * 1e6) / 1e6}]
    }
    return [list $out $lmin $lmax]
}

# Setup of the project's device decks.
proc variation::setup {corner lib section title run} {
    return [dict create vdd_v [dict get $corner vdd_v] temp_c [dict get $corner temp_c] \
                gmin 1e-15 title $title run $run model_lib $lib section $section]
}

# The devices of the three proofs for the given geometries (a list of
# {family w l}), in the given (deterministic) section. Returns the device
# list; each device also carries the proof it serves.
proc variation::proof_devices {sec geos vdd dvts} {
    set devs {}
    set gi 0
    foreach g $geos {
        lassign $g fam w l
        set pol [models::polarity [models::family $sec $fam]]
        set base [dict create family $fam w_um $w l_um $l geo $gi]
        # (a) zero shift at off, subthreshold and on
        foreach {bname bias} [variation::bias_points $pol $vdd 0.2] {
            lassign $bias vgs vds
            foreach kind {kit wrap} {
                lappend devs [dict merge $base [dict create id "a${gi}_${bname}_$kind" kind $kind \
                    vgs_v $vgs vds_v $vds dvth0_v 0.0 dl_um 0.0 proof zero bias $bname]]
            }
        }
        # (b) Vt shift against a gate offset, in subthreshold (Vgs 0 and 0.2)
        foreach bname {off sub} {
            lassign [dict get [variation::bias_points $pol $vdd 0.2] $bname] vgs vds
            set di 0
            foreach dvt $dvts {
                set tag "b${gi}_${bname}_$di"
                lappend devs [dict merge $base [dict create id ${tag}_s kind wrap vgs_v $vgs vds_v $vds \
                    dvth0_v $dvt dl_um 0.0 proof offset bias $bname dvt $dvt]]
                # the kit device at Vgs - dVt, at Vgs - dVt -/+ 5 mV (the
                # local slope), and at Vgs - 1.06 dVt (the case past the
                # tolerance)
                foreach {sfx off} [list o 0.0 m -0.005 p 0.005] {
                    lappend devs [dict merge $base [dict create id ${tag}_$sfx kind kit \
                        vgs_v [expr {$vgs - $dvt + $off}] vds_v $vds proof offset bias $bname dvt $dvt]]
                }
                lappend devs [dict merge $base [dict create id ${tag}_x kind kit \
                    vgs_v [expr {$vgs - 1.06 * $dvt}] vds_v $vds proof offset bias $bname dvt $dvt]]
                incr di
            }
        }
        # (c) L shift through lint against an instance L change in the bin
        lassign [variation::l_changes $sec $fam $w $l] dls lmin lmax
        set li 0
        foreach dl $dls {
            foreach bname {off sub} {
                lassign [dict get [variation::bias_points $pol $vdd 0.2] $bname] vgs vds
                lappend devs [dict merge $base [dict create id "c${gi}_${bname}_${li}_s" kind wrap \
                    vgs_v $vgs vds_v $vds dvth0_v 0.0 dl_um $dl proof lshift bias $bname dl $dl]]
                lappend devs [dict merge $base [dict create id "c${gi}_${bname}_${li}_i" kind kit \
                    vgs_v $vgs vds_v $vds l_um [expr {$l + $dl}] proof lshift bias $bname dl $dl \
                    bin_l_um [list $lmin $lmax]]]
            }
            incr li
        }
        incr gi
    }
    return $devs
}

# Figures of the three proofs from the printed currents. Returns a dict
# with zero, offset, lshift: lists of rows, and pass flags.
proc variation::proof_figures {geos devs vals} {
    variable zero_rel_max
    variable lchange_rel_max
    variable offset_rel_max
    set cur [dict create]
    foreach d $devs {
        dict set cur [dict get $d id] [expr {abs([dict get $vals "[dict get $d id]_i_a"])}]
    }
    set zero {}
    set offset {}
    set lshift {}
    foreach d $devs {
        set id [dict get $d id]
        set g [lindex $geos [dict get $d geo]]
        switch -glob -- $id {
            a*_wrap {
                set k [string map {_wrap _kit} $id]
                set ik [dict get $cur $k]
                set iw [dict get $cur $id]
                lappend zero [dict create geo $g bias [dict get $d bias] kit_a $ik wrap_a $iw \
                    rel [expr {abs($iw - $ik) / $ik}]]
            }
            b*_s {
                set t [string range $id 0 end-2]
                set dvt [dict get $d dvt]
                set is [dict get $cur $id]
                set io [dict get $cur ${t}_o]
                # d ln|I| / dVgs at Vgs - dVt
                set gs [expr {(log([dict get $cur ${t}_p]) - log([dict get $cur ${t}_m])) / 0.01}]
                set dvt_eff [expr {$dvt - log($is / $io) / $gs}]
                set e [expr {($dvt_eff - $dvt) / $dvt}]
                # the same shifted device judged against a 6% larger offset
                # (as a mechanism that shifts 6% short would be)
                set ix [dict get $cur ${t}_x]
                set ex [expr {-log($is / $ix) / $gs / (1.06 * $dvt)}]
                set kit0 [dict get $cur "a[dict get $d geo]_[dict get $d bias]_kit"]
                # the sense: a higher vth0 lowers an nfet's current and
                # raises a pfet's (|Vt| = -vth0 falls)
                set pol [expr {$gs > 0 ? 1 : -1}]
                set sense [expr {(log($is / $kit0) * $dvt * $pol) < 0}]
                lappend offset [dict create geo $g bias [dict get $d bias] dvt_v $dvt shifted_a $is \
                    offset_a $io unshifted_a $kit0 ratio [expr {$is / $io}] dvt_eff_v $dvt_eff rel $e \
                    past_rel $ex past_ratio [expr {$is / $ix}] sense $sense]
            }
            c*_s {
                set t [string range $id 0 end-2]
                set is [dict get $cur $id]
                set ii [dict get $cur ${t}_i]
                set kit0 [dict get $cur "a[dict get $d geo]_[dict get $d bias]_kit"]
                lappend lshift [dict create geo $g bias [dict get $d bias] dl_um [dict get $d dl] \
                    shifted_a $is instance_a $ii rel [expr {abs($is - $ii) / $ii}] \
                    moved [expr {$is / $kit0 - 1.0}]]
            }
        }
    }
    set zmax [tcl::mathfunc::max {*}[lmap r $zero {dict get $r rel}]]
    set lmax [tcl::mathfunc::max {*}[lmap r $lshift {dict get $r rel}]]
    set omax [tcl::mathfunc::max {*}[lmap r $offset {expr {abs([dict get $r rel])}}]]
    set pmin [tcl::mathfunc::min {*}[lmap r $offset {expr {abs([dict get $r past_rel])}}]]
    set sense [expr {[llength $offset] && [tcl::mathfunc::min {*}[lmap r $offset {dict get $r sense}]] == 1}]
    return [dict create zero $zero offset $offset lshift $lshift sense_pass $sense \
        zero_max $zmax lshift_max $lmax offset_max $omax past_min $pmin \
        zero_pass [expr {$zmax <= $zero_rel_max}] lshift_pass [expr {$lmax <= $lchange_rel_max}] \
        offset_pass [expr {$omax <= $offset_rel_max}] past_fails [expr {$pmin > $offset_rel_max}]]
}

# The share of a vth0 shift that BSIM3v3.2's mobility model takes: with
# mobmod 1, ueff = u0 / (1 + ua T + ub T^2) at Vbs = 0, T = (Vgsteff +
# 2 Vth) / tox, Vgsteff near zero in subthreshold. Returns the ratio of
# ueff with vth0 + dvth0 to ueff without, Vth taken as |vth0| of the card
# (DIBL and body terms left out: an estimate that says why, not a figure).
proc variation::mobility_ratio {sec family w l dvth0} {
    set fam [models::family $sec $family]
    set card [models::card $sec $fam $w $l]
    set loc [models::locals $sec $fam $w $l]
    set table [dict get $sec params]
    set v [dict create]
    foreach k {ua ub vth0 tox mobmod} {
        if {![dict exists $card params $k]} {
            if {$k eq "mobmod"} { dict set v mobmod 1.0; continue }
            util::fail "[dict get $card file]:[dict get $card line]: card [dict get $card name] has no $k"
        }
        dict set v $k [models::value $table [dict get $card params $k expr] $loc {} \
            "[dict get $card file]:[dict get $card params $k line]"]
    }
    if {[dict get $v mobmod] != 1} {
        util::fail "[dict get $card name]: mobmod [dict get $v mobmod], the estimate is for mobmod 1"
    }
    set d {}
    foreach vt [list [dict get $v vth0] [expr {[dict get $v vth0] + $dvth0}]] {
        set t [expr {2.0 * abs($vt) / [dict get $v tox]}]
        lappend d [expr {1.0 + [dict get $v ua] * $t + [dict get $v ub] * $t * $t}]
    }
    return [expr {[lindex $d 0] / [lindex $d 1]}]
}

# KIT SAMPLING

# Perturbations that give the read statistics' prediction of the sigma of
# ln|I| of one geometry at its off bias: per mismatch term of the card (in
# the mismatch section) its handle moved by -/+ one sigma, and per process
# variable (in the process section) every kit parameter of the family that
# it moves, set as at -/+ one sigma. Each {tag kind name moves_minus
# moves_plus sigma source}. The family's process terms are left out when
# the process section lacks a parameter (stats process_missing).
proc variation::sensitivity_terms {lib det family w l} {
    set mm [models::section $lib $statistics::mm_section]
    set fam [models::family $mm $family]
    set card [models::card $mm $fam $w $l]
    set loc [models::locals $mm $fam $w $l]
    set terms {}
    dict for {pname d} [dict get $card params] {
        if {[models::agauss_count [dict get $d expr]] == 0} continue
        lassign [statistics::mismatch_sigma $mm $card $pname $loc] s src
        if {$s == 0} continue
        lassign [shift::handle $det $family $pname] q coef
        lappend terms [dict create tag mm_$pname kind mismatch name $pname sigma $s \
            minus [dict create $q [expr {-$s / $coef}]] plus [dict create $q [expr {$s / $coef}]] source $src]
    }
    set pr [models::section $lib $statistics::process_section]
    set pfam [models::family $pr $family]
    set pcard [models::card $pr $pfam $w $l]
    set table [dict get $pr params]
    set vars [statistics::process_vars $pr]
    set prefix "[string tolower $family]__"
    # the family's kit parameters the card uses
    set qs {}
    dict for {pname d} [dict get $pcard params] {
        foreach u [models::uses $table [dict get $d expr]] {
            if {[string match $prefix* $u] && $u ni $qs} { lappend qs $u }
        }
    }
    foreach q $qs {
        if {![dict exists $table $q]} {
            return [list $terms "section $statistics::process_section does not define $q"]
        }
    }
    foreach v [lsort [dict keys $vars]] {
        set s [dict get $vars $v sigma]
        if {$s == 0} continue
        set moves [dict create -1 {} 1 {}]
        foreach q $qs {
            set d [dict get $table $q]
            if {$v ni [models::uses $table [dict get $d expr]]} continue
            set where "[dict get $d file]:[dict get $d line]"
            set q0 [models::value $table [dict get $d expr] {} {} $where]
            foreach k {-1 1} {
                set qk [models::value $table [dict get $d expr] [dict create $v [expr {[dict get $vars $v nominal] + $k * $s}]] {} $where]
                dict set moves $k $q [expr {$qk - $q0}]
            }
        }
        if {![dict size [dict get $moves 1]]} continue
        lappend terms [dict create tag pr_$v kind process name $v sigma $s \
            minus [dict get $moves -1] plus [dict get $moves 1] \
            source "[dict get $vars $v file]:[dict get $vars $v line] ($v = [dict get $vars $v expr]); moves [join [dict keys [dict get $moves 1]] {, }]"]
    }
    return [list $terms ""]
}

# Sample standard deviation (N - 1).
proc variation::sample_sigma {values} {
    set n [llength $values]
    if {$n < 2} { util::fail "sample sigma of $n values" }
    set m [util::mean $values]
    set s 0.0
    foreach v $values { set s [expr {$s + ($v - $m) ** 2}] }
    return [expr {sqrt($s / ($n - 1))}]
}

# THE CHECK

# The proofs of the shift mechanism and the kit-sampling check in one go:
# one deck in the deterministic section (proof devices and the
# perturbations of the prediction), one deck of n samples in the mismatch
# section, one deck a family in the process section; at most 3 ngspice
# processes at once. opts: samples (default 400), seed (default 1), dvts
# (the Vt shifts of the offset proof, V). Returns a dict: stats, proofs,
# sampling, times.
proc variation::check {kit corner subckt rundir {opts {}}} {
    variable sampling_z
    set mm_section $statistics::mm_section
    set process_section $statistics::process_section
    set o [dict merge [dict create samples 400 seed 1 dvts {-0.1 -0.03 0.03 0.1} workers 3] $opts]
    set lib [dict get $kit model_lib]
    set det [dict get $corner process]
    set vdd [dict get $corner vdd_v]
    set run [util::run_id variation-check]
    set dsec [models::section $lib $det]
    set geos [variation::geometries $subckt]
    set families [shift::families $subckt]
    set stats {}
    foreach g $geos {
        lassign $g fam w l
        lappend stats [statistics::family $lib $fam $w $l]
    }

    # the deterministic deck: proofs and perturbations
    set devs [variation::proof_devices $dsec $geos $vdd [dict get $o dvts]]
    set perts {}
    set sens [dict create]
    set gi 0
    foreach g $geos {
        lassign $g fam w l
        set pol [models::polarity [models::family $dsec $fam]]
        lassign [variation::sensitivity_terms $lib $dsec $fam $w $l] terms missing
        dict set sens $gi [dict create terms $terms missing $missing]
        set ti 0
        foreach t $terms {
            foreach sgn {minus plus} {
                set name "skl_pert_${gi}_${ti}_$sgn"
                lappend perts [list $name $fam [dict get $t $sgn]]
                lappend devs [dict create id "p${gi}_${ti}_$sgn" kind pert subckt $name family $fam \
                    w_um $w l_um $l vgs_v 0.0 vds_v [expr {$pol * $vdd}] geo $gi proof sens]
            }
            incr ti
        }
        incr gi
    }
    set wrappers "[shift::wrappers $lib $det $families]\n[shift::perturbed $dsec $perts]"
    set setup [variation::setup $corner $lib $det "shift proofs and sensitivities" $run]
    dict set setup wrappers $wrappers
    lassign [deck::variation_devices [lmap d $devs {variation::deck_device $dsec $d}] $setup] dtext dnames

    # the mismatch section: every geometry at its off bias
    set sdevs {}
    set gi 0
    foreach g $geos {
        lassign $g fam w l
        set pol [models::polarity [models::family $dsec $fam]]
        lappend sdevs [dict create id "g$gi" kind kit family $fam w_um $w l_um $l vgs_v 0.0 vds_v [expr {$pol * $vdd}]]
        incr gi
    }
    set n [dict get $o samples]
    set seed [dict get $o seed]
    set msec [models::section $lib $mm_section]
    set setup [variation::setup $corner $lib $mm_section "kit sampling, section $mm_section" $run]
    lassign [deck::variation_sampling [lmap d $sdevs {variation::deck_device $msec $d}] $n $seed $setup] mtext mnames
    set decks [list [list det $dtext $dnames] [list mm $mtext $mnames]]
    set pnames [dict create]
    set fi 0
    foreach fam $families {
        set fdevs [lmap d $sdevs {expr {[dict get $d family] eq $fam ? $d : [continue]}}]
        set psec [models::section $lib $process_section]
        set setup [variation::setup $corner $lib $process_section "kit sampling, section $process_section, $fam" $run]
        lassign [deck::variation_sampling [lmap d $fdevs {variation::deck_device $psec $d}] $n $seed $setup] ptext pn
        lappend decks [list pr$fi $ptext $pn]
        dict set pnames pr$fi [list $fam $fdevs $pn]
        incr fi
    }
    set t0 [clock milliseconds]
    set res [variation::run_decks $kit $decks $rundir [dict get $o workers] "variation check"]
    set wall_s [expr {([clock milliseconds] - $t0) / 1000.0}]

    set dvals [variation::parsed $res det]
    set proofs [variation::proof_figures $geos [lmap d $devs {expr {[dict get $d proof] eq "sens" ? [continue] : $d}}] $dvals]
    dict set proofs offset [lmap r [dict get $proofs offset] {
        lassign [dict get $r geo] fam w l
        dict set r mobility_ratio [variation::mobility_ratio $dsec $fam $w $l [dict get $r dvt_v]]
        set r
    }]

    # predictions and the mismatch samples
    set mvals [variation::parsed $res mm]
    set rows {}
    set se [expr {1.0 / sqrt(2.0 * ($n - 1))}]
    set gi 0
    foreach g $geos {
        lassign $g fam w l
        set i0 [expr {abs([dict get $dvals "a${gi}_off_kit_i_a"])}]
        set pred [dict create mismatch 0.0 process 0.0]
        set parts {}
        set ti 0
        foreach t [dict get $sens $gi terms] {
            set im [expr {abs([dict get $dvals "p${gi}_${ti}_minus_i_a"])}]
            set ip [expr {abs([dict get $dvals "p${gi}_${ti}_plus_i_a"])}]
            set b [expr {(log($ip) - log($im)) / 2.0}]
            set a [expr {(log($ip) + log($im) - 2.0 * log($i0)) / 2.0}]
            dict set pred [dict get $t kind] [expr {[dict get $pred [dict get $t kind]] + $b * $b + 2.0 * $a * $a}]
            lappend parts [dict create tag [dict get $t tag] kind [dict get $t kind] sigma [dict get $t sigma] \
                dlnI [expr {sqrt($b * $b + 2.0 * $a * $a)}] source [dict get $t source]]
            incr ti
        }
        set lnI {}
        for {set i 0} {$i < $n} {incr i} {
            lappend lnI [expr {log(abs([dict get $mvals "s${i}_g${gi}_i_a"]))}]
        }
        set sp [expr {sqrt([dict get $pred mismatch])}]
        set ss [variation::sample_sigma $lnI]
        if {$sp == 0} {
            # no term: the samples differ by solver round-off at most
            set pass [expr {$ss <= $variation::zero_rel_max}]
            set dev ""
        } else {
            set dev [expr {$ss / $sp - 1.0}]
            set pass [expr {abs($dev) <= $sampling_z * $se}]
        }
        lappend rows [dict create geo $g section $mm_section n $n predicted $sp sampled $ss rel $dev \
            bound [expr {$sampling_z * $se}] pass $pass off_a $i0 parts $parts]
        dict set sens $gi pred_process [expr {sqrt([dict get $pred process])}]
        incr gi
    }
    # the process section, per family
    dict for {pid x} $pnames {
        lassign $x fam fdevs pn
        set r [dict get $res $pid]
        set missing_read [lsort -unique [lmap s $stats {
            expr {[dict get $s family] eq $fam && [dict exists $s process_missing] ? [dict get $s process_missing] : [continue]}
        }]]
        if {[catch {variation::parsed $res $pid} pvals]} {
            # the kit's section may not load the family: that must be what
            # the reader found missing
            set undef [regexp -inline -all {Undefined parameter \[([^\]]+)\]} [dict get $r output]]
            set undef [lsort -unique [lmap {m u} $undef {string tolower $u}]]
            set consistent [expr {[llength $undef] > 0 && [llength $missing_read] > 0}]
            foreach u $undef {
                if {![string match "*undefined parameter $u*" [join $missing_read]]} { set consistent 0 }
            }
            foreach d $fdevs {
                set gi [string range [dict get $d id] 1 end]
                lappend rows [dict create geo [lindex $geos $gi] section $process_section n $n \
                    failed [string range $pvals 0 300] undefined $undef read_missing $missing_read pass $consistent]
            }
            continue
        }
        foreach d $fdevs {
            set gi [string range [dict get $d id] 1 end]
            set lnI {}
            for {set i 0} {$i < $n} {incr i} {
                lappend lnI [expr {log(abs([dict get $pvals "s${i}_g${gi}_i_a"]))}]
            }
            set sp [dict get $sens $gi pred_process]
            set ss [variation::sample_sigma $lnI]
            set ok [expr {![llength $missing_read]}]
            if {$sp == 0} {
                set dev ""
                set pass [expr {$ok && $ss <= $variation::zero_rel_max}]
            } else {
                set dev [expr {$ss / $sp - 1.0}]
                set pass [expr {$ok && abs($dev) <= $sampling_z * $se}]
            }
            lappend rows [dict create geo [lindex $geos $gi] section $process_section n $n predicted $sp \
                sampled $ss rel $dev bound [expr {$sampling_z * $se}] pass $pass \
                parts [lmap p [dict get $sens $gi terms] {dict get $p tag}]]
        }
    }
    return [dict create run $run stats $stats proofs $proofs sampling $rows sens $sens \
        wall_s $wall_s samples $n seed $seed corner [dict get $corner name] \
        devices [llength $devs] geos $geos]
}

# CELL WITH ZERO SHIFTS

# Zero shift at cell level: the kit's cell as shipped beside a copy through
# the wrappers with every shift zero, and a copy with one mismatch draw,
# in one deck per stored state. Returns state -> {kit_w zero_w shifted_w
# rel}.
proc variation::cell_zero_check {kit corner view subckt rundir} {
    set lib [dict get $kit model_lib]
    set families [shift::families $subckt]
    set zero [dict create]
    foreach f $families { dict set zero $f 0.0 }
    lassign [shift::copies $lib [dict get $corner process] $subckt 1 0.0 $zero 1 zc] zc zdefs
    lassign [shift::copies $lib [dict get $corner process] $subckt 1 1.0 $zero 1 sc] sc sdefs
    # one wrapper library is enough: drop the second copy's
    set sdefs [join [lrange [split $sdefs \n] [llength [split [shift::wrappers $lib [dict get $corner process] $families] \n]] end] \n]
    set copies [concat [list [dict create id k0 subckt [dict get $view subckt]]] $zc $sc]
    set decks {}
    foreach st [dict keys [bitcell::states $view]] {
        lappend decks [list "z_$st" $st $copies "$zdefs\n$sdefs"]
    }
    set r [bitcell::run $kit $view $corner 1e-15 $decks $rundir [util::run_id variation-cell] "variation cell check"]
    set out [dict create]
    foreach st [dict keys [bitcell::states $view]] {
        set k0 [dict get $r "z_$st" k0]
        set z [dict get $r "z_$st" zc0]
        set s [dict get $r "z_$st" sc0]
        dict set out $st [dict create kit_w $k0 zero_w $z shifted_w $s rel [expr {abs($z - $k0) / $k0}]]
    }
    return $out
}

# REPORT

proc variation::short_source {src} {
    set out {}
    foreach s $src {
        regsub -all {/\S*?/(libs\.(tech|ref)/)} $s {\1} s
        lappend out $s
    }
    return [join $out "; "]
}

# A source "path:line (what)" with its path relative to $PDK_ROOT:
# "$PDK_ROOT/sky130A/libs.ref/.../x.pm3.spice:224".
proc variation::pdk_line {source} {
    if {![regexp {^(\S+):(\d+)} $source -> path line]} {
        util::fail "variation report: source '$source' names no file and line"
    }
    return "[util::relative_to_pdk $path]:$line"
}

proc variation::geo_text {g} {
    lassign $g fam w l
    return "[shift::short $fam] W=$w L=$l"
}

# Markdown of a variation::check result.
proc variation::format_check {r} {
    variable zero_rel_max
    variable lchange_rel_max
    variable offset_rel_max
    variable sampling_z
    set o {}
    lappend o "<!-- Generated by bin/skleakmap compare variation (lib/skleakmap/variation.tcl, lib/skleakmap/statistics.tcl) in run [dict get $r run]. -->" \
        "# Kit variation statistics and the shift mechanism" ""
    lappend o "Run [dict get $r run], corner [dict get $r corner]; ngspice decks [format %.1f [dict get $r wall_s]] s wall (at most 3 at once)." ""
    lappend o "## Statistics read from the kit" ""
    lappend o "| device | bin (L um) | sigma Vt mismatch (V) | sigma Leff mismatch (um) | sigma tox/tox mismatch | sigma Vt process (V) | sigma Leff process (um) |"
    lappend o "|---|---|---|---|---|---|---|"
    foreach s [dict get $r stats] {
        set pv [expr {[dict exists $s dvt_process_sigma_v] ? [format %.4g [dict get $s dvt_process_sigma_v]] : "not defined by the kit"}]
        set pl [expr {[dict exists $s dl_process_sigma_um] ? [format %.4g [dict get $s dl_process_sigma_um]] : "not defined by the kit"}]
        lappend o "| [variation::geo_text [list [dict get $s family] [dict get $s w_um] [dict get $s l_um]]] | [dict get $s card] [format %.4g [lindex [dict get $s bin_l_um] 0]]..[format %.4g [lindex [dict get $s bin_l_um] 1]] | [format %.4g [dict get $s dvt_mm_sigma_v]] | [format %.4g [dict get $s dl_mm_sigma_um]] | [format %.4g [dict get $s tox_mm_rel_sigma]] | $pv | $pl |"
    }
    lappend o "" "Sources:" ""
    foreach s [dict get $r stats] {
        lappend o "- [variation::geo_text [list [dict get $s family] [dict get $s w_um] [dict get $s l_um]]]:"
        foreach k {dvt_mm dl_mm tox_mm dvt_process dl_process} {
            if {[dict exists $s ${k}_source]} {
                lappend o "  - $k: [variation::short_source [dict get $s ${k}_source]]"
            }
        }
        if {[dict exists $s process_missing]} {
            lappend o "  - process section lacks: [variation::short_source [dict get $s process_missing]]"
        }
    }
    set zero {}
    foreach s [dict get $r stats] {
        set lines {}
        set sigmas {}
        if {[dict get $s dvt_mm_sigma_v] == 0} {
            lappend lines "vth0 ([variation::pdk_line [lindex [dict get $s dvt_mm_source] 0]])"
            lappend sigmas dvth0
        }
        if {[dict get $s dl_mm_sigma_um] == 0} {
            lappend lines "lint ([variation::pdk_line [lindex [dict get $s dl_mm_source] 0]])"
            lappend sigmas sigma_L
        }
        if {[llength $lines]} {
            lappend zero "- [variation::geo_text [list [dict get $s family] [dict get $s w_um] [dict get $s l_um]]], card [dict get $s card] read in section [dict get $s mm_section]: no AGAUSS term in [join $lines { or }], so [join $sigmas { and }] [expr {[llength $sigmas] > 1 ? "are" : "is"}] zero."
        }
    }
    if {[llength $zero]} {
        lappend o "" "Where the kit's card writes a parameter with no mismatch term, its mismatch sigma is zero as the kit gives it. The project adds none:" "" {*}$zero
    }
    set p [dict get $r proofs]
    lappend o "" "## Shift mechanism (wrapper subckt, kit parameters redefined by numparam scope)" ""
    lappend o "- zero shift against the kit device, [llength [dict get $p zero]] cases (off, subthreshold, on): largest relative difference [format %.3g [dict get $p zero_max]] (bound $zero_rel_max): [expr {[dict get $p zero_pass] ? "pass" : "FAIL"}]."
    lappend o "- L shift through lint against an instance L change inside the bin, [llength [dict get $p lshift]] cases: largest relative difference [format %.3g [dict get $p lshift_max]] (bound $lchange_rel_max), currents moved by [format %+.2f%% [expr {100 * [tcl::mathfunc::min {*}[lmap x [dict get $p lshift] {dict get $x moved}]]}]] to [format %+.2f%% [expr {100 * [tcl::mathfunc::max {*}[lmap x [dict get $p lshift] {dict get $x moved}]]}]]: [expr {[dict get $p lshift_pass] ? "pass" : "FAIL"}]."
    lappend o "- Vt shift against a gate-source offset (subthreshold), as the equivalent gate voltage: largest |dVt_eff - dVt| / |dVt| = [format %.4f [dict get $p offset_max]] (bound $offset_rel_max): [expr {[dict get $p offset_pass] ? "pass" : "FAIL"}]; sense of every shift (vth0 up lowers an nfet's current, raises a pfet's): [expr {[dict get $p sense_pass] ? "pass" : "FAIL"}]; the same shifts against an offset 6% larger: smallest deviation [format %.4f [dict get $p past_min]], [expr {[dict get $p past_fails] ? "all past the bound (the check has teeth)" : "NOT all past the bound"}]."
    lappend o "" "| device | bias | dVt (V) | I shifted / I offset - 1 | mobility estimate - 1 | (dVt_eff - dVt)/dVt | vs 1.06 dVt |"
    lappend o "|---|---|---|---|---|---|---|"
    foreach x [dict get $p offset] {
        lappend o "| [variation::geo_text [dict get $x geo]] | [dict get $x bias] | [dict get $x dvt_v] | [format %+.4f [expr {[dict get $x ratio] - 1}]] | [format %+.4f [expr {[dict get $x mobility_ratio] - 1}]] | [format %+.4f [dict get $x rel]] | [format %+.4f [dict get $x past_rel]] |"
    }
    lappend o "" "The shifted device and the offset one differ because BSIM3v3.2 (mobmod 1) degrades mobility with (Vgsteff + 2 Vth)/tox: a vth0 shift also moves ueff, a gate offset does not (Vbs and Vds are the same in both, so body effect and DIBL enter both alike). The mobility estimate from the card's ua, ub, tox and vth0 gives most of the difference."
    lappend o "" "## The kit's own sampling against the read statistics" ""
    lappend o "ln of the off-state channel current (Vgs 0, |Vds| VDD), [dict get $r samples] samples (setseed [dict get $r seed] on, reset per sample); predicted sigma from the read sigmas and the project's sensitivities (each term moved by -/+ one sigma through the kit parameter in a wrapper). Bound: $sampling_z standard errors of a sample sigma, $sampling_z/sqrt(2(N-1))." ""
    lappend o "| device | section | predicted | sampled | sampled/predicted - 1 | bound | result |"
    lappend o "|---|---|---|---|---|---|---|"
    foreach x [dict get $r sampling] {
        if {[dict exists $x failed]} {
            lappend o "| [variation::geo_text [dict get $x geo]] | [dict get $x section] | kit section does not load: undefined [join [dict get $x undefined] {, }] | - | - | - | [expr {[dict get $x pass] ? "as read (the reader found it missing)" : "FAIL"}] |"
            continue
        }
        set rel [expr {[dict get $x rel] eq "" ? "no term" : [format %+.4f [dict get $x rel]]}]
        lappend o "| [variation::geo_text [dict get $x geo]] | [dict get $x section] | [format %.4g [dict get $x predicted]] | [format %.4g [dict get $x sampled]] | $rel | [format %.4f [dict get $x bound]] | [expr {[dict get $x pass] ? "pass" : "FAIL"}] |"
    }
    return "[join $o \n]\n"
}

# Run the checks and return their markdown report.
proc variation::check_report {kit corner subckt rundir {opts {}}} {
    return [variation::format_check [variation::check $kit $corner $subckt $rundir $opts]]
}

# Every verdict of a check result: 1 when all pass.
proc variation::check_pass {r} {
    set p [dict get $r proofs]
    foreach k {zero_pass lshift_pass offset_pass sense_pass past_fails} {
        if {![dict get $p $k]} { return 0 }
    }
    foreach x [dict get $r sampling] {
        if {![dict get $x pass]} { return 0 }
    }
    return 1
}
