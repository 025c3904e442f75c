namespace eval shift {}

# HANDLES

# The kit parameter through which a card parameter of the family moves:
# the one parameter of the family's own (FAMILY__...) that its nominal
# value depends on, with the derivative of the card parameter by it. Every
# card of the family must use the same one. Returns {name coef}.
proc shift::handle {sec family parameter} {
    set fam [models::family $sec $family]
    set table [dict get $sec params]
    set prefix "[string tolower $family]__"
    set found ""
    foreach card [dict get $fam cards] {
        set d [models::card_param $card $parameter]
        set where "[dict get $card file]:[dict get $d line]"
        set locals [dict create mc_mm_switch 0.0 mc_pr_switch 0.0 l 1.0 w 1.0 mult 1.0]
        set f0 [models::value $table [dict get $d expr] $locals {} $where]
        set handles {}
        foreach used [models::uses $table [dict get $d expr]] {
            if {![string match $prefix* $used]} continue
            if {![dict exists $table $used]} {
                util::fail "$where: $parameter uses $used, which section [dict get $sec section] does not define"
            }
            set v0 [models::value $table [dict get $table $used expr] {} {} $where]
            # A step of the parameter's own size (at least 1) keeps the
            # round-off of the difference below 1e-15 of the slope.
            set step [expr {max(1.0, abs($v0))}]
            set f1 [models::value $table [dict get $d expr] [dict merge $locals [dict create $used [expr {$v0 + $step}]]] {} $where]
            if {$f1 != $f0} {
                set f2 [models::value $table [dict get $d expr] [dict merge $locals [dict create $used [expr {$v0 + 2.0 * $step}]]] {} $where]
                if {abs(($f2 - $f0) - 2.0 * ($f1 - $f0)) > 1e-9 * abs($f1 - $f0)} {
                    util::fail "$where: $parameter is not linear in $used; the shift needs it linear"
                }
                lappend handles [list $used [expr {($f1 - $f0) / $step}]]
            }
        }
        if {[llength $handles] != 1} {
            util::fail "$where: $parameter of [dict get $card name] depends on [llength $handles] parameters of $family ([join [lmap h $handles {lindex $h 0}] {, }]); the shift needs exactly one"
        }
        set handle [lindex $handles 0]
        if {$found eq ""} {
            set found $handle
        } elseif {[lindex $found 0] ne [lindex $handle 0] || abs([lindex $found 1] - [lindex $handle 1]) > 1e-9 * abs([lindex $handle 1])} {
            util::fail "$where: $parameter of [dict get $card name] moves with [lindex $handle 0], another card with [lindex $found 0]"
        }
    }
    return $found
}

# A family's name without the kit prefix, as a SPICE name.
proc shift::short {family} {
    regsub {^sky130_fd_pr__} [string tolower $family] {} name
    return [regsub -all {[^a-z0-9_]} $name _]
}

proc shift::wrapper_name {family} {
    return "skl_[shift::short $family]"
}

# WRAPPERS

# Text for a deck, after its .lib line: per family, alias .params holding
# the kit's own values of the shifted parameters, and the wrapper subckt.
# The kit's cards read their process offsets from kit parameters
# (FAMILY__vth0_diff_0, FAMILY__lint_diff). The wrapper redefines them
# with a .param of its own, and numparam's scoping makes the kit device
# called inside it see the local value: the kit's own, read through the
# alias (so a process draw of the loaded section is kept), plus the shift.
# The wrapper takes the kit subckt's own parameters (same defaults),
# dvth0_v (V, added to the card's vth0 as the kit signs it, so a positive
# dvth0_v lowers a pfet's |Vt|) and dl_um (um, added to Leff as a change of
# lint by -dl_um/2).
proc shift::wrappers {lib section families} {
    set sec [models::section $lib $section]
    set out [list "* skleakmap shift wrappers (lib/skleakmap/shift.tcl), section $section"]
    foreach family $families {
        set fam [models::family $sec $family]
        lassign [shift::handle $sec $family vth0] vth0_handle vth0_coef
        lassign [shift::handle $sec $family lint] lint_handle lint_coef
        set short [shift::short $family]
        set ports [models::ports $fam]
        lappend out "* $family: vth0 moves with $vth0_handle (d vth0 / d it = [format %.6g $vth0_coef]), lint with $lint_handle (d lint / d it = [format %.6g $lint_coef])"
        lappend out ".param skl_${short}_vth0_kit = {$vth0_handle}"
        lappend out ".param skl_${short}_lint_kit = {$lint_handle}"
        set defaults {}
        set passed {}
        dict for {k d} [dict get $fam params] {
            lappend defaults "$k=[dict get $d expr]"
            lappend passed "$k={$k}"
        }
        lappend out ".subckt [shift::wrapper_name $family] [join $ports { }] [join $defaults { }] dvth0_v=0 dl_um=0"
        lappend out ".param $vth0_handle = {skl_${short}_vth0_kit + dvth0_v / ([format %.15g $vth0_coef])}"
        lappend out ".param $lint_handle = {skl_${short}_lint_kit - [format %.15g [expr {0.5 * [dict get $sec scale]}]] * dl_um / ([format %.15g $lint_coef])}"
        lappend out "x0 [join $ports { }] $family [join $passed { }]"
        lappend out ".ends [shift::wrapper_name $family]"
    }
    return "[join $out \n]\n"
}

# Perturbed wrappers, each {name family moves}: moves is a dict of kit
# parameter -> delta added to the kit's own value (read in the deck through
# an alias). Returns the text of the aliases and subckts.
proc shift::perturbed {sec perturbations} {
    set out {}
    set alias [dict create]
    foreach perturbation $perturbations {
        lassign $perturbation name family moves
        dict for {parameter delta} $moves {
            if {![dict exists $alias $parameter]} {
                dict set alias $parameter "skl_q[dict size $alias]"
                lappend out ".param [dict get $alias $parameter] = {$parameter}"
            }
        }
    }
    foreach perturbation $perturbations {
        lassign $perturbation name family moves
        set ports [models::ports [models::family $sec $family]]
        lappend out ".subckt $name [join $ports { }] w=1 l=1"
        dict for {parameter delta} $moves {
            lappend out ".param $parameter = {[dict get $alias $parameter] + ([format %.17g $delta])}"
        }
        lappend out "x0 [join $ports { }] $family w={w} l={l}"
        lappend out ".ends $name"
    }
    return [join $out \n]
}

# SHIFTED COPIES

# The families a cell calls (its x instances), in order of first call.
proc shift::families {subckt} {
    set out {}
    foreach inst [dict get $subckt instances] {
        if {[dict get $inst kind] ne "x"} {
            util::fail "[dict get $subckt name]: instance [dict get $inst name] is no subckt call of a kit family"
        }
        if {[dict get $inst model] ni $out} { lappend out [dict get $inst model] }
    }
    return $out
}

# The shift arguments checked. dl_um is one number for every family, or a
# dict family -> um naming only families of lfam (lower case); it comes
# back as a dict over lower-case family names. Every instance that dvth0_v
# names must be one of names. why: the words after "which" when a family is
# not allowed.
proc shift::arguments {lfam dl_um dvth0_v names cell why} {
    set out [dict create]
    if {[string is double -strict $dl_um]} {
        foreach family $lfam { dict set out $family $dl_um }
    } else {
        dict for {family v} $dl_um {
            if {[string tolower $family] ni $lfam} {
                util::fail "dl_um names family '$family', which $why"
            }
            dict set out [string tolower $family] $v
        }
    }
    dict for {name v} $dvth0_v {
        if {$name ni $names} {
            util::fail "dvth0_v names '$name', which is no instance of $cell"
        }
    }
    return $out
}

# SPICE text of a shifted copy of a cell. subckt: a dict of
# netlist::subckt; new_name: the copy's subckt name (one a copy); dvth0_v:
# dict instance -> V for every device (added to the card's vth0); dl_um:
# dict family -> um (added to Leff of every device of that family), or one
# number for every family; families: the kit families the copy shifts,
# which every instance must call.
proc shift::copy {subckt new_name dvth0_v dl_um families} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $new_name]} {
        util::fail "shifted subckt name '$new_name' is not a SPICE name"
    }
    set lfam [string tolower $families]
    set dl_um [shift::arguments $lfam $dl_um $dvth0_v \
        [lmap i [dict get $subckt instances] {dict get $i name}] [dict get $subckt name] \
        "is not among the shifted families ([join $families {, }])"]
    set out [list "* [dict get $subckt name] shifted: dvth0_v per device (V), dl_um per family (um)"]
    set params {}
    dict for {k v} [dict get $subckt params] { lappend params "$k=$v" }
    lappend out ".subckt $new_name [join [dict get $subckt ports] { }][expr {[llength $params] ? " [join $params { }]" : ""}]"
    foreach inst [dict get $subckt instances] {
        set name [dict get $inst name]
        set family [string tolower [dict get $inst model]]
        if {[dict get $inst kind] ne "x" || $family ni $lfam} {
            util::fail "[dict get $subckt name]: instance $name (line [dict get $inst line]) calls [dict get $inst model], not one of the shifted families ([join $families {, }])"
        }
        if {![dict exists $dvth0_v $name]} {
            util::fail "dvth0_v gives no shift for $name of [dict get $subckt name]"
        }
        if {![dict exists $dl_um $family]} {
            util::fail "dl_um gives no shift for family [dict get $inst model]"
        }
        set dv [util::real [dict get $dvth0_v $name] "dvth0_v of $name"]
        set dl [util::real [dict get $dl_um $family] "dl_um of [dict get $inst model]"]
        set params {}
        dict for {k v} [dict get $inst params] { lappend params "$k=$v" }
        lappend out "$name [join [dict get $inst nodes] { }] [shift::wrapper_name $family] [join $params { }] dvth0_v=[format %.12g $dv] dl_um=[format %.12g $dl]"
    }
    lappend out ".ends $new_name"
    return "[join $out \n]\n"
}

# Shifted copies of a cell for one deck: copy i gets dvth0_v per device
# drawn from its mismatch sigma (times dvt_scale, 0 for none) and the dL
# per family of dl_um (dict family -> um, the same for every copy).
# Returns {copies defs} for bitcell::deck and bitcell::run: copies a list
# of {id subckt}, defs the wrappers and the copies' subckts.
proc shift::copies {lib section subckt count dvt_scale dl_um seed prefix} {
    set families [shift::families $subckt]
    set sigmas [statistics::device_sigmas $lib $subckt $families]
    set gen [rng::make $seed]
    set defs [list [shift::wrappers $lib $section $families]]
    set copies {}
    for {set i 0} {$i < $count} {incr i} {
        set dvth0_v [dict create]
        foreach sigma $sigmas {
            dict set dvth0_v [dict get $sigma instance] [expr {$dvt_scale * [dict get $sigma dvt_mm_sigma_v] * [rng::normal gen]}]
        }
        set name "skl_${prefix}_$i"
        lappend defs [shift::copy $subckt $name $dvth0_v $dl_um $families]
        lappend copies [dict create id "${prefix}$i" subckt $name]
    }
    return [list $copies [join $defs \n]]
}
