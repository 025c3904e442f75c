namespace eval statistics {
    # sections of the combined model library: mismatch only, process only
    variable mm_section tt_mm
    variable process_section mc
}

# SIGMAS OF A CARD PARAMETER

# Mismatch sigma of one card parameter: the root sum of squares of its own
# AGAUSS terms, each moved by one sigma alone (each is one independent
# draw in ngspice, and linear in it, checked at two sigma). Returns
# {sigma sources}.
proc statistics::mismatch_sigma {sec card parameter locals} {
    set d [models::card_param $card $parameter]
    set table [dict get $sec params]
    set where "[dict get $d file]:[dict get $d line]"
    set terms [models::agauss_count [dict get $d expr]]
    set f0 [models::value $table [dict get $d expr] $locals {} $where]
    set variance 0.0
    for {set k 0} {$k < $terms} {incr k} {
        set f1 [models::value $table [dict get $d expr] $locals [dict create $k 1] $where]
        set f2 [models::value $table [dict get $d expr] $locals [dict create $k 2] $where]
        if {abs(($f2 - $f0) - 2.0 * ($f1 - $f0)) > 1e-9 * max(abs($f1 - $f0), 1e-300)} {
            util::fail "$where: $parameter is not linear in its AGAUSS term $k"
        }
        set variance [expr {$variance + ($f1 - $f0) ** 2}]
    }
    set sources [list "$where ($parameter, $terms AGAUSS term[expr {$terms == 1 ? {} : {s}}])"]
    foreach used [models::uses $table [dict get $d expr]] {
        if {[string match *slope* $used] || $used eq "mc_mm_switch"} {
            lappend sources "[dict get $table $used file]:[dict get $table $used line] ($used = [dict get $table $used expr])"
        }
    }
    return [list [expr {sqrt($variance)}] $sources]
}

# The process variables of a section: parameters whose own expression
# holds an AGAUSS call, each with its sigma (the draw at one sigma).
proc statistics::process_vars {sec} {
    set table [dict get $sec params]
    set out [dict create]
    dict for {name d} $table {
        set terms [models::agauss_count [dict get $d expr]]
        if {$terms == 0} continue
        set where "[dict get $d file]:[dict get $d line]"
        set f0 [models::value $table [dict get $d expr] {} {} $where]
        set variance 0.0
        for {set k 0} {$k < $terms} {incr k} {
            set f1 [models::value $table [dict get $d expr] {} [dict create $k 1] $where]
            set variance [expr {$variance + ($f1 - $f0) ** 2}]
        }
        dict set out $name [dict create sigma [expr {sqrt($variance)}] nominal $f0 \
            file [dict get $d file] line [dict get $d line] expr [dict get $d expr]]
    }
    return $out
}

# Process sigma of a card parameter: each process variable it depends on
# moved alone to -1, 0, +1 and +2 sigma. The kit writes these as
# polynomials of degree two at most (checked at +2 sigma), whose variance
# under a normal draw is b^2 + 2 a^2 (b, a: the first and second order
# terms at one sigma). Returns {sigma terms sources}, or fails naming what
# is undefined.
proc statistics::process_sigma {sec card parameter locals vars} {
    set d [models::card_param $card $parameter]
    set table [dict get $sec params]
    set where "[dict get $d file]:[dict get $d line]"
    set variance 0.0
    set terms {}
    set sources [list "$where ($parameter)"]
    # the nominal first, so that a parameter the section lacks is named
    models::value $table [dict get $d expr] $locals {} $where
    set used [models::uses $table [dict get $d expr]]
    foreach name $used {
        # mismatch slopes sit in the card's mismatch terms, off in this section
        if {[dict exists $table $name] && [string match *__* $name] && ![string match *_slope $name] && ![dict exists $vars $name]} {
            lappend sources "[dict get $table $name file]:[dict get $table $name line] ($name = [dict get $table $name expr])"
        }
    }
    foreach name $used {
        if {![dict exists $vars $name]} continue
        set sigma [dict get $vars $name sigma]
        if {$sigma == 0} continue
        set f {}
        foreach k {-1 0 1 2} {
            set locals_k [dict merge $locals [dict create $name [expr {[dict get $vars $name nominal] + $k * $sigma}]]]
            dict set f $k [models::value $table [dict get $d expr] $locals_k {} $where]
        }
        set b [expr {([dict get $f 1] - [dict get $f -1]) / 2.0}]
        set a [expr {([dict get $f 1] + [dict get $f -1] - 2.0 * [dict get $f 0]) / 2.0}]
        set predicted [expr {[dict get $f 0] + 2.0 * $b + 4.0 * $a}]
        if {abs($predicted - [dict get $f 2]) > 1e-9 * max(abs($b) + abs($a), 1e-300) + 1e-15 * abs([dict get $f 0])} {
            util::fail "$where: $parameter is not a polynomial of degree two at most in $name"
        }
        set term [expr {$b * $b + 2.0 * $a * $a}]
        set variance [expr {$variance + $term}]
        lappend terms [dict create var $name sigma_var $sigma b $b a $a sigma [expr {sqrt($term)}]]
        lappend sources "[dict get $vars $name file]:[dict get $vars $name line] ($name = [dict get $vars $name expr])"
    }
    return [list [expr {sqrt($variance)}] $terms $sources]
}

# SIGMAS OF AN ELEMENT PARAMETER
# The kit's continuous families write the threshold shift on the device
# line (delvto = {swx_vth*...}), its AGAUSS terms in the subckt's own
# parameters (swx_vth). The element of a family that sets a parameter:
# {element expr where}, or {} when none does.
proc statistics::element_param {fam parameter} {
    foreach element [dict get $fam element_params] {
        if {[dict exists $element params $parameter]} {
            set d [dict get $element params $parameter]
            return [list [dict get $element name] [dict get $d expr] "[dict get $d file]:[dict get $d line]"]
        }
    }
    return {}
}

# Mismatch sigma of an element parameter: the root sum of squares over
# every AGAUSS term of the subckt's parameters, each moved by one sigma
# alone and the parameters after it evaluated again (linear in it, checked
# at two sigma). given: the instance's values (mult). Returns {sigma
# sources}; {0.0 {}} when no element sets the parameter.
proc statistics::element_mm_sigma {sec fam parameter w_um l_um given} {
    set found [statistics::element_param $fam $parameter]
    if {![llength $found]} {
        return [list 0.0 {}]
    }
    lassign $found element expr where
    set table [dict get $sec params]
    set f0 [models::value $table $expr [models::locals $sec $fam $w_um $l_um $given] {} $where]
    set variance 0.0
    set sources [list "$where ($parameter of $element)"]
    set locals [models::locals $sec $fam $w_um $l_um $given]
    set terms [models::agauss_count $expr]
    for {set k 0} {$k < $terms} {incr k} {
        set f1 [models::value $table $expr $locals [dict create $k 1] $where]
        set f2 [models::value $table $expr $locals [dict create $k 2] $where]
        if {abs(($f2 - $f0) - 2.0 * ($f1 - $f0)) > 1e-9 * max(abs($f1 - $f0), 1e-300)} {
            util::fail "$where: $parameter is not linear in its AGAUSS term $k"
        }
        set variance [expr {$variance + ($f1 - $f0) ** 2}]
    }
    if {$terms} {
        lset sources 0 "$where ($parameter of $element, $terms AGAUSS term[expr {$terms == 1 ? {} : {s}}])"
        foreach used [models::uses $table $expr] {
            if {[string match sw_mm_* $used] || $used in {mismatch_factor mc_mm_switch}} {
                lappend sources "[dict get $table $used file]:[dict get $table $used line] ($used = [dict get $table $used expr])"
            }
        }
    }
    dict for {name d} [dict get $fam params] {
        set terms [models::agauss_count [dict get $d expr]]
        if {$terms == 0} continue
        set own 0.0
        for {set k 0} {$k < $terms} {incr k} {
            set f1 [models::value $table $expr [models::locals $sec $fam $w_um $l_um $given [dict create $name [dict create $k 1]]] {} $where]
            set f2 [models::value $table $expr [models::locals $sec $fam $w_um $l_um $given [dict create $name [dict create $k 2]]] {} $where]
            if {abs(($f2 - $f0) - 2.0 * ($f1 - $f0)) > 1e-9 * max(abs($f1 - $f0), 1e-300)} {
                util::fail "$where: $parameter is not linear in AGAUSS term $k of $name"
            }
            set own [expr {$own + ($f1 - $f0) ** 2}]
        }
        set variance [expr {$variance + $own}]
        if {$own > 0} {
            lappend sources "[dict get $d file]:[dict get $d line] ($name, $terms AGAUSS term[expr {$terms == 1 ? {} : {s}}])"
            foreach used [models::uses $table [dict get $d expr]] {
                if {[string match sw_mm_* $used] || $used in {mismatch_factor mc_mm_switch}} {
                    lappend sources "[dict get $table $used file]:[dict get $table $used line] ($used = [dict get $table $used expr])"
                }
            }
        }
    }
    return [list [expr {sqrt($variance)}] $sources]
}

# Process sigma of an element parameter: each process variable that a
# subckt parameter or the element's expression uses moved alone to -1, 0,
# +1 and +2 sigma with every parameter evaluated again, in the form of
# statistics::process_sigma. Returns {sigma terms sources}; {0.0 {} {}}
# when no element sets the parameter.
proc statistics::element_process_sigma {sec fam parameter w_um l_um given vars} {
    set found [statistics::element_param $fam $parameter]
    if {![llength $found]} {
        return [list 0.0 {} {}]
    }
    lassign $found element expr where
    set table [dict get $sec params]
    set used [models::uses $table $expr]
    dict for {name d} [dict get $fam params] {
        foreach u [models::uses $table [dict get $d expr]] {
            if {$u ni $used} { lappend used $u }
        }
    }
    set sources [list "$where ($parameter of $element)"]
    foreach name $used {
        if {[dict exists $table $name] && [string match sw_*_mc $name] && ![dict exists $vars $name]} {
            lappend sources "[dict get $table $name file]:[dict get $table $name line] ($name = [dict get $table $name expr])"
        }
    }
    set variance 0.0
    set terms {}
    foreach name $used {
        if {![dict exists $vars $name]} continue
        set sigma [dict get $vars $name sigma]
        if {$sigma == 0} continue
        set f {}
        foreach k {-1 0 1 2} {
            set moved [dict merge $given [dict create $name [expr {[dict get $vars $name nominal] + $k * $sigma}]]]
            dict set f $k [models::value $table $expr [models::locals $sec $fam $w_um $l_um $moved] {} $where]
        }
        set b [expr {([dict get $f 1] - [dict get $f -1]) / 2.0}]
        set a [expr {([dict get $f 1] + [dict get $f -1] - 2.0 * [dict get $f 0]) / 2.0}]
        set predicted [expr {[dict get $f 0] + 2.0 * $b + 4.0 * $a}]
        if {abs($predicted - [dict get $f 2]) > 1e-9 * max(abs($b) + abs($a), 1e-300) + 1e-15 * abs([dict get $f 0])} {
            util::fail "$where: $parameter is not a polynomial of degree two at most in $name"
        }
        set term [expr {$b * $b + 2.0 * $a * $a}]
        set variance [expr {$variance + $term}]
        lappend terms [dict create var $name sigma_var $sigma b $b a $a sigma [expr {sqrt($term)}]]
        lappend sources "[dict get $vars $name file]:[dict get $vars $name line] ($name = [dict get $vars $name expr])"
    }
    return [list [expr {sqrt($variance)}] $terms $sources]
}

# STATISTICS OF A FAMILY

# The statistics of one family at one instance geometry (um), a dict:
#   family w_um l_um mm_section process_section card card_source bin_l_um bin_w_um
#   dvt_mm_sigma_v dvt_mm_source             mismatch sigma of vth0 (V)
#   dl_mm_sigma_um dl_mm_source              mismatch sigma of Leff (um)
#   tox_mm_rel_sigma tox_mm_source           mismatch sigma of tox / tox
#   dvt_process_sigma_v dvt_process_source   die-wide sigma of vth0 (V)
#   dl_process_sigma_um dl_process_source    die-wide sigma of Leff (um)
#   process_missing                          what the process section lacks
# A quantity the process section lacks has no process keys. Leff = L -
# 2 lint (BSIM3 with ll = lw = 0), so a Leff sigma is twice the lint sigma.
# Sources are the file:line of the card line and of every kit parameter and
# process variable used.
proc statistics::family {lib family w_um l_um {mm_sec ""} {pr_sec ""} {mult 1}} {
    variable mm_section
    variable process_section
    if {$mm_sec eq ""} { set mm_sec $mm_section }
    if {$pr_sec eq ""} { set pr_sec $process_section }
    set w_um [util::real $w_um "W of $family"]
    set l_um [util::real $l_um "L of $family"]
    set given [dict create mult [util::real $mult "mult of $family"]]

    # mismatch
    set mm [models::section $lib $mm_sec]
    set fam [models::family $mm $family]
    set card [models::card $mm $fam $w_um $l_um]
    set locals [models::locals $mm $fam $w_um $l_um $given]
    set out [dict create family $family w_um $w_um l_um $l_um \
                 mm_section $mm_sec process_section $pr_sec \
                 card [dict get $card name] card_source "[dict get $card file]:[dict get $card line]" \
                 bin_l_um [list [dict get $card limits_um lmin] [dict get $card limits_um lmax]] \
                 bin_w_um [list [dict get $card limits_um wmin] [dict get $card limits_um wmax]]]
    lassign [statistics::mismatch_sigma $mm $card vth0 $locals] card_sigma card_sources
    lassign [statistics::element_mm_sigma $mm $fam delvto $w_um $l_um $given] element_sigma element_sources
    dict set out dvt_mm_sigma_v [expr {hypot($card_sigma, $element_sigma)}]
    dict set out dvt_mm_source [concat $card_sources $element_sources]
    lassign [statistics::mismatch_sigma $mm $card lint $locals] sigma sources
    dict set out dl_mm_sigma_um [expr {2.0 * $sigma / [dict get $mm scale]}]
    dict set out dl_mm_source $sources
    # the continuous families write toxe (the deltox line is a comment there)
    set tox_name [expr {[dict exists $card params tox] || ![dict exists $card params toxe] ? "tox" : "toxe"}]
    lassign [statistics::mismatch_sigma $mm $card $tox_name $locals] sigma sources
    set tox [models::value [dict get $mm params] [dict get [models::card_param $card $tox_name] expr] $locals]
    dict set out tox_mm_rel_sigma [expr {$sigma / $tox}]
    dict set out tox_mm_source $sources

    # process
    set pr [models::section $lib $pr_sec]
    if {![dict exists $pr subckts [string tolower $family]]} {
        # the kit's mc section leaves out special_nfet_01v8
        dict set out process_missing [list "$family: not defined in section $pr_sec"]
        return $out
    }
    set pfam [models::family $pr $family]
    set pcard [models::card $pr $pfam $w_um $l_um]
    set plocals [models::locals $pr $pfam $w_um $l_um $given]
    set vars [statistics::process_vars $pr]
    set missing {}
    foreach {parameter key scale element} [list vth0 dvt_process_sigma_v 1.0 delvto lint dl_process_sigma_um [expr {2.0 / [dict get $pr scale]}] {}] {
        set base [string map {_sigma_v {} _sigma_um {}} $key]
        if {[catch {statistics::process_sigma $pr $pcard $parameter $plocals $vars} r opts]} {
            if {[string match *undefined\ parameter* $r]} {
                lappend missing "$parameter: $r"
                continue
            }
            return -options $opts $r
        }
        lassign $r sigma terms sources
        if {$element ne ""} {
            lassign [statistics::element_process_sigma $pr $pfam $element $w_um $l_um $given $vars] - eterms esources
            set terms [statistics::merge_terms $terms $eterms]
            set sigma [expr {sqrt([tcl::mathop::+ 0.0 {*}[lmap t $terms {expr {[dict get $t b] ** 2 + 2.0 * [dict get $t a] ** 2}}]])}]
            set sources [concat $sources $esources]
        }
        dict set out $key [expr {$sigma * $scale}]
        dict set out ${base}_source $sources
        dict set out ${base}_terms $terms
    }
    if {[llength $missing]} {
        dict set out process_missing $missing
    }
    return $out
}

# Two lists of process terms ({var sigma_var b a sigma} each) of one
# quantity summed: a variable in both takes the sum of its b and a.
proc statistics::merge_terms {first second} {
    set out [dict create]
    foreach t [concat $first $second] {
        set var [dict get $t var]
        if {[dict exists $out $var]} {
            set have [dict get $out $var]
            dict set have b [expr {[dict get $have b] + [dict get $t b]}]
            dict set have a [expr {[dict get $have a] + [dict get $t a]}]
            dict set have sigma [expr {sqrt([dict get $have b] ** 2 + 2.0 * [dict get $have a] ** 2)}]
            dict set out $var $have
        } else {
            dict set out $var $t
        }
    }
    return [dict values $out]
}

# The mismatch sigma of vth0 for every kit-family device of a cell (a
# subckt of netlist::subckt): a list of dicts instance family w_um l_um
# dvt_mm_sigma_v.
proc statistics::device_sigmas {lib subckt {families {}}} {
    set out {}
    foreach inst [dict get $subckt instances] {
        set family [dict get $inst model]
        if {[llength $families] && [string tolower $family] ni [string tolower $families]} continue
        lassign [netlist::instance_wl $inst] w l
        set stats [statistics::family $lib $family $w $l]
        lappend out [dict create instance [dict get $inst name] family $family w_um $w l_um $l \
                         dvt_mm_sigma_v [dict get $stats dvt_mm_sigma_v]]
    }
    return $out
}
