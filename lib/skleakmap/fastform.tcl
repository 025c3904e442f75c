# fastform.tcl - the fast exact form of a shifted cell (architecture
# section 4, "deck"; design-review findings 8 to 10).
#
# The wrapper form (variation.tcl) gives every copy of a cell a subckt of
# its own whose devices call a wrapper subckt per family, which calls the
# kit's family subckt: three levels of numparam expansion a device, inside
# a deck that loads the whole kit library. The fast form is one subckt for
# the cell, defined once a deck, whose devices are plain M elements, each
# calling a model card of its own inside that subckt; a copy is a call of
# it with the copy's shifts as instance parameters (one dvth0 a device, one
# dl a family). Measured on the 16 x 16 tile (256 copies, 4096 devices,
# one thread): wrapper form 14 s, fast form 8 s with the kit library
# loaded, 2.6 s without it (fastform::kit_free), currents equal.
#
# Every card value is the kit card's for that instance, from the kit's own
# files read by variation::section_read: the card the instance's W, L
# selects (variation::card_for); a value the kit writes as a plain number
# is copied as written (level, version and the bin limits keep the kit's
# text); an {expr} is evaluated with the kit subckt's .param defaults and
# the instance's W, L and written as numparam writes a value it
# substitutes (%.15e). vth0 and lint stay the kit's own expressions, each
# kit name bound to its value, the shift handle (FAMILY__vth0_diff_0,
# FAMILY__lint_diff) bound to the kit value moved by the copy's shift with
# the wrapper's own arithmetic (variation::wrapper_library): numparam
# evaluates them per copy as it does the wrapper's. The M element keeps
# the kit subckt's own (l, w, ad, as, pd, ps, nrd, nrs).
#
# A section whose cards draw mismatch (MC_MM_SWITCH not 0: AGAUSS per
# instance) has no fixed card; such a section is refused.

namespace eval fastform {
    # Forms already built, by kit library, its modification time, section
    # and cell.
    variable forms
    array set forms {}
    # The equality bound of the fast form against the wrapper form
    # (relative, on every source current of a copy). Forms with equal
    # parameters differ by the solver's convergence alone: measured up to
    # 5e-8 on the tile.
    variable equal_rel_max 1e-6
}

# --- reading the kit's family subckt -----------------------------------------------

# Statements of a family's subckt from .subckt to .ends: {line text} each,
# continuation lines joined, comments dropped.
proc fastform::family_statements {fam} {
    set path [dict get $fam file]
    set lines [split [util::read_file $path] \n]
    set out {}
    set n [dict get $fam line]
    set len [llength $lines]
    for {set i [expr {$n - 1}]} {$i < $len} {incr i} {
        set t [string trim [lindex $lines $i]]
        if {$t eq "" || [string index $t 0] eq "*"} continue
        if {[string index $t 0] eq "+"} {
            if {![llength $out]} continue
            lset out end [list [lindex $out end 0] "[lindex $out end 1] [string range $t 1 end]"]
            continue
        }
        lappend out [list [expr {$i + 1}] $t]
        if {[regexp -nocase {^\.ends\M} $t]} {
            return $out
        }
    }
    util::fail "$path:$n: subckt [dict get $fam name] has no .ends"
}

# The one device of a family's subckt: {line name nodes model params},
# params the {name expr} pairs as written. The subckt must hold one M
# element and nothing else but dot lines (.param, .model).
proc fastform::family_device {fam} {
    set path [dict get $fam file]
    set found {}
    foreach s [fastform::family_statements $fam] {
        lassign $s n t
        set c [string tolower [string index $t 0]]
        if {$c eq "."} continue
        if {$c ne "m"} {
            util::fail "$path:$n: subckt [dict get $fam name] holds '$t', not an M element; the fast form copies one M element"
        }
        if {[llength $found]} {
            util::fail "$path:$n: subckt [dict get $fam name] holds a second M element"
        }
        # name d g s b model, then name = value pairs
        set t [regsub -all {\s*=\s*} $t =]
        set w [regexp -all -inline {\S+} $t]
        set head {}
        foreach x $w {
            if {[string first = $x] >= 0} break
            lappend head $x
        }
        if {[llength $head] != 6} {
            util::fail "$path:$n: M element of [dict get $fam name] is not 'name d g s b model name=value ...'"
        }
        set params [variation::assignments [join [lrange $w 6 end] { }] "$path:$n"]
        set found [list $n [lindex $head 0] [lrange $head 1 4] [lindex $head 5] $params]
    }
    if {![llength $found]} {
        util::fail "$path: subckt [dict get $fam name] holds no M element"
    }
    return $found
}

# --- values -------------------------------------------------------------------------

# A number as numparam writes a value it substitutes into a line.
proc fastform::np {x} {
    return [format %.15e $x]
}

# A number as an exact literal inside an expression.
proc fastform::literal {x} {
    set s [format %.17g $x]
    return [expr {$x < 0 ? "($s)" : $s}]
}

# A kit expression with every parameter it names replaced: a name in bind
# by its text, a name in locals or the section's table by its value (an
# exact literal); function calls and numbers as written. The result is
# evaluated by numparam in the deck.
proc fastform::bound_expr {table expr locals bind where} {
    set e [string trim $expr]
    if {[regexp {^'(.*)'$} $e -> in] || [regexp {^\{(.*)\}$} $e -> in] || [regexp {^"(.*)"$} $e -> in]} {
        set e $in
    }
    set out ""
    set i 0
    set len [string length $e]
    while {$i < $len} {
        set rest [string range $e $i end]
        if {[regexp -nocase {\A(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(?:meg|mil|[fpnumkgt])?} $rest num]} {
            append out $num
            incr i [string length $num]
            continue
        }
        if {[regexp {\A[A-Za-z_][A-Za-z0-9_]*} $rest name]} {
            set after [string trimleft [string range $rest [string length $name] end]]
            set lname [string tolower $name]
            if {[string index $after 0] eq "("} {
                append out $name
            } elseif {[dict exists $bind $lname]} {
                append out "([dict get $bind $lname])"
            } elseif {[dict exists $locals $lname]} {
                append out [fastform::literal [dict get $locals $lname]]
            } elseif {[dict exists $table $lname]} {
                set d [dict get $table $lname]
                append out [fastform::literal [variation::value $table [dict get $d expr] {} {} \
                    "[dict get $d file]:[dict get $d line]: $lname"]]
            } else {
                util::fail "$where: undefined parameter $lname"
            }
            incr i [string length $name]
            continue
        }
        append out [string index $e $i]
        incr i
    }
    return $out
}

# A card value as the kit's deck would hold it after numparam: a plain
# number as written, an expression's value as numparam writes it.
proc fastform::card_value {table d locals where} {
    set e [string trim [dict get $d expr]]
    if {[regexp -nocase {^[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?$} $e]} {
        return $e
    }
    return [fastform::np [variation::value $table $e $locals {} $where]]
}

# SPICE-safe parameter names of the shifts.
proc fastform::dv_param {inst_name} {
    return "dvth0_[string tolower [regsub -all {[^A-Za-z0-9_]} $inst_name _]]"
}
proc fastform::dl_param {family} {
    return "dl_[variation::short $family]"
}

# One device of the cell in the fast form: the card's values for the
# instance (vth0 and lint as bound expressions of the shift parameters)
# and the M element. f: the family (variation::family_def plus handles,
# kit values, device and ports as fastform::form sets them); inst: the
# cell's instance; card: the card it calls (variation::card_for; a test
# may pass another).
proc fastform::device_form {sec f inst card} {
    set table [dict get $sec params]
    set name [dict get $inst name]
    lassign [variation::instance_wl $inst] w l
    set loc [variation::instance_locals $sec $f $w $l]
    set scale [dict get $sec scale]
    lassign [dict get $f handles vth0] hv cv
    lassign [dict get $f handles lint] hl cl
    # the wrapper's arithmetic (variation::wrapper_library)
    set bind [dict create \
        $hv "[fastform::literal [dict get $f kit_vth0]] + [fastform::dv_param $name] / ([format %.15g $cv])" \
        $hl "[fastform::literal [dict get $f kit_lint]] - [format %.15g [expr {0.5 * $scale}]] * [fastform::dl_param [dict get $f name]] / ([format %.15g $cl])"]
    set values {}
    dict for {p d} [dict get $card params] {
        set where "[dict get $d file]:[dict get $d line]: $p"
        if {$p in {vth0 lint}} {
            lappend values $p "\{[fastform::bound_expr $table [dict get $d expr] $loc $bind $where]\}"
        } else {
            lappend values $p [fastform::card_value $table $d $loc $where]
        }
    }
    foreach p {vth0 lint} {
        variation::card_param $card $p
    }
    # the M element of the kit subckt, its nodes by the subckt's ports
    lassign [dict get $f device] dline dname dnodes dmodel dparams
    set ip {}
    foreach a $dparams {
        lassign $a k e
        lappend ip $k [fastform::np [variation::value $table $e $loc {} "[dict get $f file]:$dline: $k"]]
    }
    set pmap [dict create]
    if {[llength [dict get $f ports]] != [llength [dict get $inst nodes]]} {
        util::fail "instance $name has [llength [dict get $inst nodes]] nodes, [dict get $f name] [llength [dict get $f ports]] ports"
    }
    foreach p [dict get $f ports] n [dict get $inst nodes] {
        dict set pmap [string tolower $p] $n
    }
    set nodes [lmap p $dnodes {
        if {![dict exists $pmap [string tolower $p]]} {
            util::fail "[dict get $f file]:$dline: M element node $p is no port of [dict get $f name]"
        }
        dict get $pmap [string tolower $p]
    }]
    return [dict create name $name family [string tolower [dict get $f name]] w_um $w l_um $l \
        card [dict get $card name] card_source "[dict get $card file]:[dict get $card line]" \
        type [dict get $card type] values $values nodes $nodes iparams $ip]
}

# --- the form ------------------------------------------------------------------------

# The fast form of a cell for a section of the model library: the
# families with their handles, one device_form per instance. Built once
# per library, section and cell (cached). subckt: a dict of
# netlist::subckt; every instance calls a kit family with W and L (m=1).
# cards: instance -> card name, in place of the card the instance's W, L
# selects (for the test that a wrong bin fails the equality check).
proc fastform::form {lib section subckt {cards {}}} {
    variable forms
    set key [list [file normalize $lib] [file mtime $lib] $section [dict get $subckt name] $cards]
    if {[info exists forms($key)]} {
        return $forms($key)
    }
    set sec [variation::section_read $lib $section]
    set table [dict get $sec params]
    if {![dict exists $table mc_mm_switch]} {
        util::fail "section $section of $lib defines no mc_mm_switch; the fast form needs the mismatch switch off"
    }
    set v [variation::value $table [dict get $table mc_mm_switch expr] {} {} "$section: mc_mm_switch"]
    if {$v != 0} {
        util::fail "section $section of $lib sets mc_mm_switch = $v: its cards draw per instance, which no fixed card reproduces"
    }
    set fams [dict create]
    foreach family [variation::cell_families $subckt] {
        set f [variation::family_def $sec $family]
        set hv [variation::handle $sec $family vth0]
        set hl [variation::handle $sec $family lint]
        dict set f handles [dict create vth0 $hv lint $hl]
        dict set f device [fastform::family_device $f]
        dict set f ports [variation::family_ports $f]
        # the kit's own values of the handles in this section (the
        # wrapper reads them through its alias .params)
        foreach k {vth0 lint} h [list $hv $hl] {
            set hn [lindex $h 0]
            dict set f kit_$k [variation::value $table [dict get $table $hn expr] {} {} "$section: $hn"]
        }
        dict set fams [string tolower $family] $f
    }
    set insts {}
    foreach inst [dict get $subckt instances] {
        set name [dict get $inst name]
        dict for {k v} [dict get $inst params] {
            if {$k in {w l}} continue
            if {$k eq "m" && [util::real $v "m of $name"] == 1.0} continue
            util::fail "[dict get $subckt name]: instance $name gives $k=$v; the fast form copies W and L only (m=1)"
        }
        set f [dict get $fams [string tolower [dict get $inst model]]]
        lassign [variation::instance_wl $inst] w l
        if {[dict exists $cards $name]} {
            set card [fastform::card_named $f [dict get $cards $name]]
        } else {
            set card [variation::card_for $sec $f $w $l]
        }
        lappend insts [fastform::device_form $sec $f $inst $card]
    }
    set form [dict create lib [file normalize $lib] section $section scale [dict get $sec scale] \
        cell [dict get $subckt name] ports [dict get $subckt ports] \
        families [dict keys $fams] instances $insts]
    set forms($key) $form
    return $form
}

# A card of a family by its name.
proc fastform::card_named {f name} {
    foreach card [dict get $f cards] {
        if {[string equal -nocase [dict get $card name] $name]} {
            return $card
        }
    }
    util::fail "[dict get $f name] has no card $name"
}

# The subckt name of the fast cell (a form may carry its own, "name").
proc fastform::cell_name {form} {
    if {[dict exists $form name]} {
        return [dict get $form name]
    }
    return "skl_ff_[string tolower [regsub -all {[^A-Za-z0-9_]} [dict get $form cell] _]]"
}

# The text a deck needs once (in place of the wrappers and the copies'
# subckts): the fast cell's subckt, its parameters the shifts with default
# 0, one card per device inside it.
proc fastform::cell_def {form} {
    set cell [fastform::cell_name $form]
    set params {}
    foreach inst [dict get $form instances] {
        lappend params "[fastform::dv_param [dict get $inst name]]=0"
    }
    foreach f [dict get $form families] {
        lappend params "[fastform::dl_param $f]=0"
    }
    set out [list "* [dict get $form cell], fast exact form (lib/skleakmap/fastform.tcl), section [dict get $form section]:" \
                 "* one card per device, vth0 and lint moved by dvth0_<device> (V) and dl_<family> (um)"]
    lappend out ".subckt $cell [join [dict get $form ports] { }] [join $params { }]"
    foreach inst [dict get $form instances] {
        set mname "${cell}_[string tolower [dict get $inst name]]"
        lappend out "* [dict get $inst name]: [dict get $inst family] W=[dict get $inst w_um] L=[dict get $inst l_um], card [dict get $inst card] ([dict get $inst card_source])"
        lappend out ".model $mname [dict get $inst type]"
        set ps {}
        foreach {p v} [dict get $inst values] { lappend ps "$p=$v" }
        # a few a line: no netlist line grows long
        for {set i 0} {$i < [llength $ps]} {incr i 4} {
            lappend out "+ [join [lrange $ps $i [expr {$i + 3}]] { }]"
        }
        set ip {}
        foreach {k v} [dict get $inst iparams] { lappend ip "$k=$v" }
        lappend out "m[string tolower [dict get $inst name]] [join [dict get $inst nodes] { }] $mname [join $ip { }]"
    }
    lappend out ".ends $cell"
    return "[join $out \n]\n"
}

# What follows the nodes on a copy's X line: the fast cell and the copy's
# shifts. dvth0_v: instance -> V for every device (added to the card's
# vth0, signed as the kit signs vth0); dl_um: family -> um (added to Leff
# of every device of the family), or one number for every family. The
# same arguments as variation::shift_subckt.
proc fastform::call {form dvth0_v dl_um} {
    set fams [dict get $form families]
    set dl_um [variation::shift_args $fams $dl_um $dvth0_v \
        [lmap i [dict get $form instances] {dict get $i name}] [dict get $form cell] \
        "[dict get $form cell] does not call"]
    set ps {}
    foreach inst [dict get $form instances] {
        set name [dict get $inst name]
        if {![dict exists $dvth0_v $name]} {
            util::fail "dvth0_v gives no shift for $name of [dict get $form cell]"
        }
        lappend ps "[fastform::dv_param $name]=[format %.17g [util::real [dict get $dvth0_v $name] "dvth0_v of $name"]]"
    }
    foreach f $fams {
        if {![dict exists $dl_um $f]} {
            util::fail "dl_um gives no shift for family $f"
        }
        lappend ps "[fastform::dl_param $f]=[format %.17g [util::real [dict get $dl_um $f] "dl_um of $f"]]"
    }
    return "[fastform::cell_name $form] [join $ps { }]"
}

# --- decks without the kit library ------------------------------------------------------

# A filled deck whose devices are all in the fast form, without the kit:
# its .lib and .include lines dropped, the library's scale option in
# place of the .lib line (the one statement of the library such a deck
# uses; currents measured bit-identical with and without the library).
# Refused when the deck then calls a subckt or a model it does not define.
proc fastform::kit_free {form text} {
    set out {}
    set libs 0
    set subckts {}
    set models {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.lib\s} $line]} {
            incr libs
            lappend out "* the kit library's scale (fastform::kit_free; the cards are resolved)" \
                ".option scale=[format %.15g [dict get $form scale]]"
            continue
        }
        if {[regexp -nocase {^\s*\.include\s} $line]} continue
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> n]} { lappend subckts [string tolower $n] }
        if {[regexp -nocase {^\s*\.model\s+(\S+)} $line -> n]} { lappend models [string tolower $n] }
        lappend out $line
    }
    if {$libs != 1} {
        util::fail "kit-free deck: the deck has $libs .lib lines, not one"
    }
    # every call resolves inside the deck (subckt-local cards by their
    # names inside the subckt, which are defined in the same text)
    foreach line $out {
        set w [regexp -all -inline {\S+} [lindex [split $line =] 0]]
        set c [string tolower [string index [lindex $w 0] 0]]
        if {$c eq "x"} {
            set n [string tolower [lindex $w end]]
            if {[string first = $line] >= 0} { set n [string tolower [lindex $w end-1]] }
            if {$n ni $subckts} {
                util::fail "kit-free deck: '[string trim $line]' calls $n, which the deck does not define"
            }
        } elseif {$c eq "m"} {
            set n [string tolower [lindex $w 5]]
            if {$n ni $models} {
                util::fail "kit-free deck: '[string range [string trim $line] 0 80]' calls model $n, which the deck does not define"
            }
        }
    }
    return [join $out \n]
}

# --- the equality figure --------------------------------------------------------------

# Largest relative difference between two sets of printed currents (dicts
# name -> A, the same names): |a - b| / max(|a|, |b|), pairs both zero
# skipped. Returns {rel name}.
proc fastform::max_rel_diff {a b} {
    set worst 0.0
    set at ""
    dict for {k x} $a {
        if {![dict exists $b $k]} {
            util::fail "equality: $k is in one result only"
        }
        set y [dict get $b $k]
        set m [expr {max(abs($x), abs($y))}]
        if {$m == 0} continue
        set r [expr {abs($x - $y) / $m}]
        if {$r > $worst} {
            set worst $r
            set at $k
        }
    }
    if {[dict size $a] != [dict size $b]} {
        util::fail "equality: [dict size $a] against [dict size $b] values"
    }
    return [list $worst $at]
}
