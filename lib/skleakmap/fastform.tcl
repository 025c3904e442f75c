namespace eval fastform {
    # cell forms built, by kit library, its modification time, section and cell
    variable forms
    array set forms {}
    # geometry forms built, by library, its modification time, section,
    # geometry key and card
    variable geo_forms
    array set geo_forms {}
    # families of the sections read for fixed cards, by library, section
    # and family
    variable families
    array set families {}
    # sections read for fixed cards, by library, modification time, section
    variable fixed_sections
    array set fixed_sections {}
    # cells in the fast form per geometry, by library, section, netlist,
    # their modification times and cell
    variable cell_netlists
    array set cell_netlists {}
    # elements of a cell that need no kit model, kept as written
    variable cell_kept {r c l e f g h v i}
    # instance parameter a geometry may carry besides those the family
    # subckt declares
    variable call_multiplier m
    # The fast form against the wrapper form, relative, on every source
    # current of a copy. Forms with equal parameters differ by the solver's
    # convergence alone (measured up to 5e-8 on the tile).
    variable equal_rel_max 1e-6
    # A geometry form against the kit's call differs by 5.6e-17 A (2^-54)
    # on the drain of a 7-finger nfet_01v8 (W 1.68, L 0.15, m=7) off at
    # 4.6 pA, its card and instance parameters identical to the kit's by
    # showmod, in every deck tried. This bound is four times that. It is
    # reported beside the verdict and never used for it, because the
    # verdict is equal_rel_max on every current.
    variable equal_abs_a 2.2e-16
}

# THE FAMILY'S DEVICE

# The one device of a family's subckt: {line name nodes model params},
# params the {name expr} pairs as written. The subckt must hold one M
# element and nothing else but dot lines (.param, .model).
proc fastform::family_device {fam} {
    set path [dict get $fam file]
    set found {}
    foreach element [dict get $fam elements] {
        lassign $element n t
        if {[string tolower [string index $t 0]] ne "m"} {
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
        set params [netlist::assignments [join [lrange $w 6 end] { }] "$path:$n"]
        set found [list $n [lindex $head 0] [lrange $head 1 4] [lindex $head 5] $params]
    }
    if {![llength $found]} {
        util::fail "$path: subckt [dict get $fam name] holds no M element"
    }
    return $found
}

# VALUES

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
    set out ""
    foreach token [models::tokens $expr] {
        lassign $token kind name
        if {$kind ne "name"} {
            append out $name
            continue
        }
        set lname [string tolower $name]
        if {[dict exists $bind $lname]} {
            append out "([dict get $bind $lname])"
        } elseif {[dict exists $locals $lname]} {
            append out [fastform::literal [dict get $locals $lname]]
        } elseif {[dict exists $table $lname]} {
            set d [dict get $table $lname]
            append out [fastform::literal [models::value $table [dict get $d expr] {} {} \
                "[dict get $d file]:[dict get $d line]: $lname"]]
        } else {
            util::fail "$where: undefined parameter $lname"
        }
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
    return [fastform::np [models::value $table $e $locals {} $where]]
}

# SPICE-safe parameter names of the shifts.
proc fastform::dv_param {inst_name} {
    return "dvth0_[string tolower [regsub -all {[^A-Za-z0-9_]} $inst_name _]]"
}
proc fastform::dl_param {family} {
    return "dl_[shift::short $family]"
}

# One device of the cell in the fast form: the card's values for the
# instance (vth0 and lint as bound expressions of the shift parameters)
# and the M element. f: the family (models::family plus handles,
# kit values, device and ports as fastform::form sets them); inst: the
# cell's instance; card: the card it calls (models::card; a test
# may pass another).
proc fastform::device_form {sec f inst card} {
    set table [dict get $sec params]
    set name [dict get $inst name]
    lassign [netlist::instance_wl $inst] w l
    set loc [models::locals $sec $f $w $l]
    set scale [dict get $sec scale]
    lassign [dict get $f handles vth0] hv cv
    lassign [dict get $f handles lint] hl cl
    # the wrapper's arithmetic (shift::wrappers)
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
        models::card_param $card $p
    }
    # the M element of the kit subckt, its nodes by the subckt's ports
    lassign [dict get $f device] dline dname dnodes dmodel dparams
    set ip {}
    foreach a $dparams {
        lassign $a k e
        lappend ip $k [fastform::np [models::value $table $e $loc {} "[dict get $f file]:$dline: $k"]]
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

# THE CELL FORM

# The fast form of a cell is one subckt, defined once a deck, whose
# devices are M elements on model cards of their own; a copy is a call of
# it with the copy's shifts as instance parameters (one dvth0 a device, one
# dl a family). Every card value is the kit card's for that instance: a
# plain number as the kit writes it, an expression evaluated and written
# as numparam writes a value it substitutes (%.15e). vth0 and lint stay
# the kit's expressions, their shift handles bound to the kit value moved
# by the copy's shift with the wrapper's own arithmetic (shift::wrappers).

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
    set sec [models::section $lib $section]
    set table [dict get $sec params]
    if {![dict exists $table mc_mm_switch]} {
        util::fail "section $section of $lib defines no mc_mm_switch; the fast form needs the mismatch switch off"
    }
    set v [models::value $table [dict get $table mc_mm_switch expr] {} {} "$section: mc_mm_switch"]
    if {$v != 0} {
        util::fail "section $section of $lib sets mc_mm_switch = $v: its cards draw per instance, which no fixed card reproduces"
    }
    set fams [dict create]
    foreach family [shift::families $subckt] {
        set f [models::family $sec $family]
        set hv [shift::handle $sec $family vth0]
        set hl [shift::handle $sec $family lint]
        dict set f handles [dict create vth0 $hv lint $hl]
        dict set f device [fastform::family_device $f]
        dict set f ports [models::ports $f]
        # the kit's own values of the handles in this section (the
        # wrapper reads them through its alias .params)
        foreach k {vth0 lint} h [list $hv $hl] {
            set hn [lindex $h 0]
            dict set f kit_$k [models::value $table [dict get $table $hn expr] {} {} "$section: $hn"]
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
        lassign [netlist::instance_wl $inst] w l
        if {[dict exists $cards $name]} {
            set card [fastform::card_named $f [dict get $cards $name]]
        } else {
            set card [models::card $sec $f $w $l]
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
# same arguments as shift::copy.
proc fastform::call {form dvth0_v dl_um} {
    set fams [dict get $form families]
    set dl_um [shift::arguments $fams $dl_um $dvth0_v \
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

# DECKS WITHOUT THE KIT LIBRARY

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

# EQUALITY FIGURE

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

# FAST FORM PER GEOMETRY

# A macro's calls of the kit's device subckts (48 bins for nfet_01v8 and
# pfet_01v8, copied by numparam into every instance) become M elements on
# one resolved card per geometry and section, a geometry being a family
# with the instance parameters the call writes (m stays on the call). The
# cards are global .model lines, so numparam copies none, and the macro's
# subckts stay as written.

# A number as the netlist writes it, for a geometry key: one text per value.
proc fastform::key_number {text where} {
    return [format %.12g [netlist::number $text $where]]
}

# The geometry of a kit device call: {family params m}, family in lower
# case, params the call's name=value pairs other than m (lower-case names,
# values as written), m as written ("" when not given).
proc fastform::call_geometry {inst where} {
    variable call_multiplier
    set params [dict create]
    set m ""
    dict for {k v} [dict get $inst params] {
        if {$k eq $call_multiplier} {
            set m $v
            continue
        }
        dict set params $k $v
    }
    return [list [string tolower [dict get $inst model]] $params $m]
}

# The key of a geometry: the family and its parameters, sorted, each value
# as a number (W=1 and w=1.0 are one geometry).
proc fastform::geometry_key {family params where} {
    set kv {}
    foreach k [lsort [dict keys $params]] {
        lappend kv "$k=[fastform::key_number [dict get $params $k] "$where: $k"]"
    }
    return "$family [join $kv { }]"
}

# Is an x instance a kit device call (a subckt the netlist does not define)?
proc fastform::is_device_call {nl inst} {
    return [expr {[dict get $inst kind] eq "x" && ![dict exists $nl subckts [string tolower [dict get $inst model]]]}]
}

# The subckt no other subckt of the netlist calls (the macro itself); of
# several, the one the file is named for.
proc fastform::netlist_top {nl} {
    set called [dict create]
    dict for {k s} [dict get $nl subckts] {
        foreach inst [dict get $s instances] {
            if {[dict get $inst kind] eq "x"} {
                dict set called [string tolower [dict get $inst model]] 1
            }
        }
    }
    set tops [lmap k [dict keys [dict get $nl subckts]] {expr {[dict exists $called $k] ? [continue] : $k}}]
    # a kit macro's file is named for the macro
    set own [string tolower [file rootname [file tail [dict get $nl file]]]]
    if {$own in $tops} {
        return $own
    }
    if {[llength $tops] != 1} {
        util::fail "[dict get $nl file]: [llength $tops] subckts are called by no other ([join [lrange $tops 0 5] {, }]); name the top"
    }
    return [lindex $tops 0]
}

# Every family x geometry the hierarchy under top uses (top "": the one
# subckt no other calls), in order of first use. Each a dict: id (g1,
# g2, ...), key, family, params (as first written), calls (placements of
# the call in the flattened macro), devices (the same, times m), m (the m
# values written). nl: a dict of netlist::parse. kept: letters of the
# elements left as written (a standard cell's resistors and sources);
# any other element but a call fails.
proc fastform::geometries {nl {top ""} {kept {}}} {
    if {$top eq ""} {
        set top [fastform::netlist_top $nl]
    }
    # per subckt: geometry key -> {calls devices}, subckts below counted once
    set memo [dict create]
    set order {}
    set first [dict create]
    set counts [fastform::geometry_counts $nl $top memo order first 0 $kept]
    set out {}
    set i 0
    foreach key $order {
        if {![dict exists $counts $key]} continue
        lassign [dict get $counts $key] calls devices ms
        lassign [dict get $first $key] family params
        lappend out [dict create id g[incr i] key $key family $family params $params \
            calls $calls devices $devices m [lsort -real -unique $ms]]
    }
    return $out
}

proc fastform::geometry_counts {nl name memoVar orderVar firstVar depth {kept {}}} {
    upvar 1 $memoVar memo $orderVar order $firstVar first
    set lname [string tolower $name]
    if {[dict exists $memo $lname]} {
        return [dict get $memo $lname]
    }
    if {$depth > 64} {
        util::fail "[dict get $nl file]: hierarchy under $name is deeper than 64 (a loop?)"
    }
    set out [dict create]
    foreach inst [dict get [netlist::subckt $nl $name] instances] {
        set where "[dict get $nl file]:[dict get $inst line]"
        if {[dict get $inst kind] in $kept} continue
        if {[dict get $inst kind] ni {x m}} {
            util::fail "$where: [dict get $inst name] is no subckt call or MOSFET; the fast form rewrites device calls only"
        }
        if {[dict get $inst kind] eq "m"} {
            util::fail "$where: [dict get $inst name] is an M element; the fast form rewrites calls of the kit's device subckts"
        }
        if {[fastform::is_device_call $nl $inst]} {
            lassign [fastform::call_geometry $inst $where] family params m
            set key [fastform::geometry_key $family $params $where]
            if {![dict exists $first $key]} {
                dict set first $key [list $family $params]
                lappend order $key
            }
            set mv [expr {$m eq "" ? 1.0 : [netlist::number $m "$where: m"]}]
            set add [list 1 $mv [list $mv]]
        } else {
            set sub [fastform::geometry_counts $nl [dict get $inst model] memo order first [expr {$depth + 1}] $kept]
            set mult 1.0
            if {[dict exists $inst params m]} {
                set mult [netlist::number [dict get $inst params m] "$where: m"]
            }
            if {[dict size [dict remove [dict get $inst params] m]]} {
                util::fail "$where: [dict get $inst name] passes parameters to [dict get $inst model]; the fast form keeps subckt calls as written and takes none"
            }
            dict for {key c} $sub {
                lassign $c calls devices ms
                fastform::geometry_add out $key [list $calls [expr {$devices * $mult}] $ms]
            }
            continue
        }
        fastform::geometry_add out $key $add
    }
    dict set memo $lname $out
    return $out
}

proc fastform::geometry_add {outVar key add} {
    upvar 1 $outVar out
    lassign $add calls devices ms
    if {[dict exists $out $key]} {
        lassign [dict get $out $key] c0 d0 m0
        dict set out $key [list [expr {$c0 + $calls}] [expr {$d0 + $devices}] [lsort -real -unique [concat $m0 $ms]]]
    } else {
        dict set out $key [list $calls $devices $ms]
    }
}

# Locals of a geometry's expressions: the call's parameters (numbers), and
# every parameter of the family subckt the call does not give, evaluated in
# the subckt's order with those before it (nrd = 0.14/w takes the call's w).
# A family reached through an alias (fastform::geometry_family) takes the
# call's parameters in the alias's scope first and gets those the alias
# passes on.
proc fastform::geometry_locals {sec f params where} {
    set given [dict create]
    dict for {k v} $params {
        dict set given $k [netlist::number $v "$where: $k"]
    }
    if {[dict exists $f alias]} {
        set a [dict get $f alias]
        set outer [fastform::scope_locals $sec [dict get $a name] [dict get $a defs] $given $where]
        set given [dict create]
        foreach k [dict get $a pass] {
            dict set given $k [dict get $outer $k]
        }
    }
    return [fastform::scope_locals $sec [dict get $f name] [fastform::subckt_defs $f [dict get $f params]] $given $where]
}

# Locals of one subckt scope: the values given (name -> number), then
# every other parameter of defs evaluated in order.
proc fastform::scope_locals {sec name defs given where} {
    set known [dict keys $defs]
    set loc [dict create]
    dict for {k v} $given {
        if {$k ni $known} {
            util::fail "$where: $name takes no parameter $k ([join $known {, }])"
        }
        dict set loc $k $v
    }
    dict for {k d} $defs {
        if {[dict exists $given $k]} continue
        dict set loc $k [models::value [dict get $sec params] [dict get $d expr] $loc {} \
            "[dict get $d file]:[dict get $d line]: $k"]
    }
    return $loc
}

# The parameters of a kit subckt as a call meets them: the .subckt line's
# (mult=1), then the subckt's .params (params: name -> {expr file line}).
proc fastform::subckt_defs {f params} {
    set defs [dict create]
    foreach a [fastform::subckt_line_params $f] {
        lassign $a k e
        dict set defs $k [dict create expr $e file [dict get $f file] line [dict get $f line]]
    }
    return [dict merge $defs $params]
}

# The name=value pairs of a family's .subckt line, each {name expr}.
proc fastform::subckt_line_params {f} {
    set t [netlist::joined [lindex [dict get $f head] 1]]
    set t [regsub -all {\s*=\s*} $t =]
    set w [regexp -all -inline {\S+} $t]
    set i [lsearch -glob $w *=*]
    if {$i < 0} {
        return {}
    }
    set rest [lmap x [lrange $w $i end] {expr {[string tolower $x] eq "params:" ? [continue] : $x}}]
    return [netlist::assignments [join $rest { }] "[dict get $f file]:[dict get $f line]"]
}

# The family of a section with what the geometry form needs (cached):
# device, ports, polarity. A kit subckt that is an
# alias of a family (fastform::alias_target) gives that family, its M
# element's nodes named by the alias's ports, with alias_of (the alias in
# lower case) and alias (fastform::alias_def).
proc fastform::geometry_family {sec family} {
    variable families
    set key [list [dict get $sec lib] [dict get $sec section] [string tolower $family]]
    if {[info exists families($key)]} {
        return $families($key)
    }
    set a [fastform::alias_def $sec $family]
    if {[dict size $a]} {
        set f [fastform::geometry_family $sec [dict get $a target]]
        lassign [dict get $f device] dline dname dnodes dmodel dparams
        set through {}
        foreach p $dnodes {
            set i [lsearch -exact [dict get $f ports] [string tolower $p]]
            if {$i < 0} {
                util::fail "[dict get $f file]:$dline: M element node $p is no port of [dict get $f name]"
            }
            lappend through [string tolower [lindex [dict get $a nodes] $i]]
        }
        dict set f device [list $dline $dname $through $dmodel $dparams]
        dict set f ports [dict get $a ports]
        dict set f alias_of [string tolower $family]
        dict set f alias $a
        set families($key) $f
        return $f
    }
    set lkey [string tolower $family]
    if {[dict exists $sec subckts $lkey] && ![llength [dict get $sec subckts $lkey model_statements]]} {
        set raw [dict get $sec subckts $lkey]
        util::fail "[dict get $raw file]:[dict get $raw line]: subckt [dict get $raw name] holds no model card and is no alias of a family (one X element calling a family subckt of section [dict get $sec section] with its own ports and parameters passed through by name)"
    }
    set f [models::family $sec $family]
    dict set f device [fastform::family_device $f]
    dict set f ports [models::ports $f]
    dict set f polarity [models::polarity $f]
    set families($key) $f
    return $f
}

# KIT ALIASES

# The parameters of a subckt of a section as read (models::section),
# its cards not parsed: fastform::subckt_defs of its .subckt line and
# .params.
proc fastform::raw_defs {raw} {
    set params [dict create]
    set path [dict get $raw file]
    foreach statement [dict get $raw param_statements] {
        foreach a [netlist::statement_assignments [lindex $statement 1] $path {^\s*\.param}] {
            lassign $a name value line
            dict set params $name [dict create expr $value file $path line $line]
        }
    }
    return [fastform::subckt_defs $raw $params]
}

# A kit subckt read as an alias of a family, or {} when it is none. An
# alias holds no model card and one element, an X element that calls
# another subckt of the section holding cards (the last word of the
# joined line that is not name=value), with the alias's ports as its
# nodes and only the alias's own parameters, each passed through by name
# (l = {l}) to a parameter of that subckt. Returns name file line ports
# defs (fastform::raw_defs), element (the X element's name), nodes (as
# written, in the target's port order), target (lower case), target_name
# (as written), pass (the names passed).
proc fastform::alias_def {sec family} {
    set key [string tolower $family]
    if {![dict exists $sec subckts $key]} {
        return {}
    }
    set raw [dict get $sec subckts $key]
    if {[llength [dict get $raw model_statements]]} {
        return {}
    }
    set elements [dict get $raw elements]
    if {[llength $elements] != 1} {
        return {}
    }
    set words [netlist::element_words [lindex $elements 0 1]]
    if {[string tolower [string index [lindex $words 0] 0]] ne "x"} {
        return {}
    }

    # nodes and target, then the parameters
    set nodes {}
    set assigned {}
    foreach w [lrange $words 1 end] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_.]*)=(.*)$} $w -> k v]} {
            lappend assigned [string tolower $k] $v
        } else {
            lappend nodes $w
        }
    }
    if {[llength $nodes] < 2} {
        return {}
    }
    set target_name [lindex $nodes end]
    set target [string tolower $target_name]
    set nodes [lrange $nodes 0 end-1]
    if {$target eq $key || ![dict exists $sec subckts $target] ||
        ![llength [dict get $sec subckts $target model_statements]]} {
        return {}
    }
    set traw [dict get $sec subckts $target]
    set ports [models::ports $raw]
    set lnodes [lmap n $nodes {string tolower $n}]
    if {[llength $nodes] != [llength [models::ports $traw]] ||
        [lsort $lnodes] ne [lsort $ports] || [llength [lsort -unique $lnodes]] != [llength $lnodes]} {
        return {}
    }
    set defs [fastform::raw_defs $raw]
    set tdefs [fastform::raw_defs $traw]
    set pass {}
    foreach {k v} $assigned {
        if {![regexp {^(?:\{\s*([A-Za-z_][A-Za-z0-9_]*)\s*\}|'\s*([A-Za-z_][A-Za-z0-9_]*)\s*')$} $v -> braced quoted]} {
            return {}
        }
        if {[string tolower "$braced$quoted"] ne $k || ![dict exists $defs $k] ||
            ![dict exists $tdefs $k] || $k in $pass} {
            return {}
        }
        lappend pass $k
    }
    return [dict create name [dict get $raw name] file [dict get $raw file] line [dict get $raw line] \
        ports $ports defs $defs element [lindex $words 0] nodes $nodes \
        target $target target_name $target_name pass $pass]
}

# The family a kit subckt aliases, in lower case; "" when it is no alias.
proc fastform::alias_target {sec family} {
    set a [fastform::alias_def $sec $family]
    return [expr {[dict size $a] ? [dict get $a target] : ""}]
}

# The alias defined again as a call of its family, for a wrapper subckt:
# .subckt line with the kit's ports and defaults, the one X element with
# the family's name before every parameter passed through, .ends.
# ngspice 45 takes a call's subckt name from before its parameters; the
# kit's alias writes it after them, so the kit's own text fails even
# inside a wrapper. At top level ngspice ignores the redefinition and
# keeps the kit's.
proc fastform::alias_redefinition {sec family} {
    set a [fastform::alias_def $sec $family]
    if {![dict size $a]} {
        util::fail "subckt $family of section [dict get $sec section] is no alias of a family"
    }
    set defs {}
    dict for {k d} [dict get $a defs] {
        set e [dict get $d expr]
        if {[llength [netlist::element_words $e]] != 1} {
            set e "\{$e\}"
        }
        lappend defs "$k=$e"
    }
    set pass [lmap k [dict get $a pass] {string cat $k = \{ $k \}}]
    return [join [list ".subckt [dict get $a name] [join [dict get $a ports] { }] [join $defs { }]" \
                      "[dict get $a element] [join [dict get $a nodes] { }] [dict get $a target_name] [join $pass { }]" \
                      ".ends [dict get $a name]"] \n]\n
}

# The subckt name of an alias geometry's wrapper.
proc fastform::alias_wrapper_name {geo} {
    return "skl_alias_[dict get $geo id]"
}

# The kit form of a geometry whose family is an alias: a wrapper subckt,
# its ports the alias's, holding the alias defined again and one call of
# it with the geometry's parameters.
# Neither the wrapper's call nor the call inside it carries m, not even
# m=1: ngspice 45 then passes m to the nested alias, which it gives no m
# parameter, and the run fails on the count of parameters.
proc fastform::alias_wrapper {sec geo} {
    set a [fastform::alias_def $sec [dict get $geo family]]
    if {![dict size $a]} {
        util::fail "geometry [dict get $geo key]: [dict get $geo family] is no alias of a family"
    }
    set name [fastform::alias_wrapper_name $geo]
    set ps {}
    dict for {k v} [dict get $geo params] { lappend ps "$k=$v" }
    set out [list "* [dict get $geo id]: [dict get $geo key], the kit's alias ([dict get $a file]:[dict get $a line]) defined again inside a wrapper" \
                  ".subckt $name [join [dict get $a ports] { }]" \
                  [string trimright [fastform::alias_redefinition $sec [dict get $geo family]] \n] \
                  "x0 [join [dict get $a ports] { }] [dict get $a name] [join $ps { }]" \
                  ".ends $name"]
    return "[join $out \n]\n"
}

# A section read for fixed cards (cached): refused when its mismatch or
# process switch is on (its cards then draw, which no fixed card
# reproduces). With both off every GAUSS term of the continuous models'
# parameters is multiplied by a zero switch; GAUSS is read as AGAUSS,
# whose value without a draw is its mean, as models::value evaluates it.
proc fastform::fixed_section {lib section} {
    variable fixed_sections
    set key [list [file normalize $lib] [file mtime $lib] $section]
    if {[info exists fixed_sections($key)]} {
        return $fixed_sections($key)
    }
    set sec [models::section $lib $section]
    set table [dict get $sec params]
    foreach sw {mc_mm_switch mc_pr_switch} {
        if {![dict exists $table $sw]} {
            util::fail "section $section of $lib defines no $sw; the fast form needs the mismatch and process switches off"
        }
        set v [models::value $table [dict get $table $sw expr] {} {} "$section: $sw"]
        if {$v != 0} {
            util::fail "section $section of $lib sets $sw = $v: its cards draw, which no fixed card reproduces"
        }
    }
    dict for {k d} $table {
        set e [dict get $d expr]
        if {[regexp -nocase {(^|[^A-Za-z0-9_])gauss\s*\(} $e]} {
            dict set table $k expr [regsub -all -nocase {(^|[^A-Za-z0-9_])gauss\s*\(} $e {\1agauss(}]
        }
    }
    dict set sec params $table
    set fixed_sections($key) $sec
    return $sec
}

# The fast form of one geometry in a section: the card it selects (or the
# card named 'card', for the test that a wrong bin fails), its values for
# the call, and the M element's instance parameters. geo: a dict of
# fastform::geometries.
proc fastform::geometry_form {lib section geo {card ""}} {
    variable geo_forms
    set key [list [file normalize $lib] [file mtime $lib] $section [dict get $geo key] $card]
    if {[info exists geo_forms($key)]} {
        return $geo_forms($key)
    }
    set sec [fastform::fixed_section $lib $section]
    set table [dict get $sec params]
    set family [dict get $geo family]
    set where "geometry [dict get $geo key]"
    set f [fastform::geometry_family $sec $family]
    set loc [fastform::geometry_locals $sec $f [dict get $geo params] $where]
    if {$card eq ""} {
        set c [models::card $sec $f [dict get $loc w] [dict get $loc l]]
        if {[dict exists $loc nf] && [dict get $loc nf] != 1} {
            util::fail "$where: nf = [dict get $loc nf]; the card is chosen by W, L of one finger only"
        }
    } else {
        set c [fastform::card_named $f $card]
    }
    set values {}
    dict for {p d} [dict get $c params] {
        lappend values $p [fastform::card_value $table $d $loc "[dict get $d file]:[dict get $d line]: $p"]
    }
    lassign [dict get $f device] dline dname dnodes dmodel dparams
    set ip {}
    foreach a $dparams {
        lassign $a k e
        lappend ip $k [fastform::np [models::value $table $e $loc {} "[dict get $f file]:$dline: $k"]]
    }
    # the M element's nodes by the subckt's ports
    set order {}
    foreach p $dnodes {
        set i [lsearch -exact [dict get $f ports] [string tolower $p]]
        if {$i < 0} {
            util::fail "[dict get $f file]:$dline: M element node $p is no port of [dict get $f name]"
        }
        lappend order $i
    }
    set alias_of ""
    set alias_source ""
    if {[dict exists $f alias_of]} {
        set alias_of [dict get $f alias_of]
        set alias_source "[dict get $f alias file]:[dict get $f alias line]"
    }
    set form [dict create id [dict get $geo id] key [dict get $geo key] family $family section $section \
        card_family [string tolower [dict get $f name]] alias_of $alias_of alias_source $alias_source \
        card [dict get $c name] card_source "[dict get $c file]:[dict get $c line]" \
        type [dict get $c type] values $values iparams $ip node_order $order \
        nports [llength [dict get $f ports]] scale [dict get $sec scale]]
    set geo_forms($key) $form
    return $form
}

# The model name of a geometry's card in a section.
proc fastform::geometry_model {section geo} {
    return "skl_fg_[string tolower [regsub -all {[^A-Za-z0-9_]} $section _]]_[dict get $geo id]"
}

# The cards of the geometries in a section: one global .model a geometry,
# the kit card's values for that geometry. cards: geometry id -> card
# name, in place of the card the geometry selects (a test's wrong bin).
proc fastform::geometry_cards {lib section geometries {cards {}}} {
    set out [list "* fast exact form per geometry (lib/skleakmap/fastform.tcl), section $section of $lib:" \
                  "* one resolved card a geometry; the M elements carry the kit M element's instance parameters"]
    foreach geo $geometries {
        set card [expr {[dict exists $cards [dict get $geo id]] ? [dict get $cards [dict get $geo id]] : ""}]
        set form [fastform::geometry_form $lib $section $geo $card]
        set through ""
        if {[dict get $form alias_of] ne ""} {
            set through ", through the alias [dict get $form alias_of] ([dict get $form alias_source]) of [dict get $form card_family]"
        }
        lappend out "* [dict get $geo id]: [dict get $geo key]; card [dict get $form card] ([dict get $form card_source])$through"
        lappend out ".model [fastform::geometry_model $section $geo] [dict get $form type]"
        set ps {}
        foreach {p v} [dict get $form values] { lappend ps "$p=$v" }
        for {set i 0} {$i < [llength $ps]} {incr i 4} {
            lappend out "+ [join [lrange $ps $i [expr {$i + 3}]] { }]"
        }
    }
    return "[join $out \n]\n"
}

# The M element that stands for a kit device call: its name (the call's
# with an m in front), the nodes of the kit M element, the geometry's card,
# the instance parameters, and m as the call writes it.
proc fastform::device_line {section geo form inst} {
    set nodes [dict get $inst nodes]
    if {[llength $nodes] != [dict get $form nports]} {
        util::fail "call [dict get $inst name] has [llength $nodes] nodes, [dict get $geo family] [dict get $form nports] ports"
    }
    set mn [lmap i [dict get $form node_order] {lindex $nodes $i}]
    set ip {}
    foreach {k v} [dict get $form iparams] { lappend ip "$k=$v" }
    set line "m[dict get $inst name] [join $mn { }] [fastform::geometry_model $section $geo] [join $ip { }]"
    if {[dict exists $inst params m]} {
        append line " m=[dict get $inst params m]"
    }
    return $line
}

# A netlist with every kit device call under its top replaced by its fast
# form's M element, every subckt and every other line as written (comments
# dropped, continuations joined). netlist: SPICE text or a path. Returns
# {text geometries}: the netlist text and the geometries it calls; the
# cards are fastform::geometry_cards of the same geometries. kept: as
# fastform::geometries takes it.
proc fastform::rewrite_netlist {lib section netlist {top ""} {kept {}}} {
    lassign [netlist::text_of $netlist] text where
    set nl [netlist::parse $text $where]
    set geos [fastform::geometries $nl $top $kept]
    set byk [dict create]
    foreach g $geos {
        dict set byk [dict get $g key] [list $g [fastform::geometry_form $lib $section $g]]
    }
    set out [list "* $where: kit device calls in the fast exact form (lib/skleakmap/fastform.tcl)," \
                  "* section $section; cards by fastform::geometry_cards"]
    set names {}
    set byline {}
    set sub ""
    foreach item [netlist::logical_lines $text $where] {
        lassign $item n line
        set w [netlist::words $line]
        set head [string tolower [lindex $w 0]]
        if {$head eq ".subckt"} {
            set sub [netlist::subckt $nl [lindex $w 1]]
            set names [dict create]
            set byline [dict create]
            foreach i [dict get $sub instances] {
                dict set names [string tolower [dict get $i name]] 1
                dict set byline [dict get $i line] $i
            }
        } elseif {$head eq ".ends"} {
            set sub ""
        } elseif {[string index $head 0] eq "x" && $sub ne ""} {
            if {![dict exists $byline $n]} {
                util::fail "$where:$n: no instance of [dict get $sub name] starts here"
            }
            set inst [dict get $byline $n]
            if {[fastform::is_device_call $nl $inst]} {
                lassign [fastform::call_geometry $inst "$where:$n"] family params m
                set key [fastform::geometry_key $family $params "$where:$n"]
                if {![dict exists $byk $key]} {
                    # a subckt the top does not reach: left as written
                    lappend out $line
                    continue
                }
                if {[dict exists $names "m$head"]} {
                    util::fail "$where:$n: [dict get $inst name] as an M element would be named m[dict get $inst name], which [dict get $sub name] already holds"
                }
                lassign [dict get $byk $key] g form
                lappend out [fastform::device_line $section $g $form $inst]
                continue
            }
        }
        lappend out $line
    }
    return [list "[join $out \n]\n" $geos]
}

# A KIT CELL IN THE FAST FORM

# A standard cell for the cell decks: its subckt alone from the kit's
# netlist with the kit device calls as M elements (fastform::rewrite_netlist),
# and what stands in the deck for the kit library's .lib line, the
# library's scale and one resolved card a geometry. Built once a library,
# section, netlist and cell. Returns a dict: file (the netlist's name
# beside the deck), netlist (its text), models (the deck's lines).
proc fastform::cell_netlist {lib section path cell} {
    variable cell_netlists
    variable cell_kept
    set key [list [file normalize $lib] [file mtime $lib] $section [file normalize $path] [file mtime $path] $cell]
    if {[info exists cell_netlists($key)]} {
        return $cell_netlists($key)
    }
    set block [macro::block_text [util::read_file $path] $path $cell]
    lassign [fastform::rewrite_netlist $lib $section $block $cell $cell_kept] text geos
    # a cell of resistors and sources alone (a test fixture) needs no card
    set models [list "* $cell calls no kit device: no cards"]
    if {[llength $geos]} {
        set scale [dict get [fastform::fixed_section $lib $section] scale]
        set models [list "* the kit library's scale; the cards below are resolved" \
            ".option scale=[format %.15g $scale]" \
            [string trimright [fastform::geometry_cards $lib $section $geos] \n]]
    }
    set out [dict create file "[deck::id $cell]_fast.sp" \
        netlist "* $cell of [util::relative_to_pdk $path]\n$text" models [join $models \n]]
    set cell_netlists($key) $out
    return $out
}

# KIT FORM OF A NETLIST

# A netlist in the kit's own form, for decks that load the kit library:
# every subckt that calls a kit alias (fastform::alias_target) holds the
# alias defined again (fastform::alias_redefinition) ahead of its first
# element line, so the call resolves inside that subckt. m=1 is dropped
# from every alias call and any other m is refused, because ngspice 45
# passes m to the nested alias as one parameter more than it declares and
# fails the run. Every other line as written (comments dropped,
# continuations joined). netlist: SPICE text or a path. Returns the text;
# callers write it into build/.
proc fastform::kit_form_netlist {lib section netlist} {
    lassign [netlist::text_of $netlist] text where
    set nl [netlist::parse $text $where]
    set sec [models::section $lib $section]

    # alias calls by line, and the aliases of every subckt in order of use
    set targets [dict create]
    set calls [dict create]
    set uses [dict create]
    dict for {key sub} [dict get $nl subckts] {
        foreach inst [dict get $sub instances] {
            if {![fastform::is_device_call $nl $inst]} continue
            set model [string tolower [dict get $inst model]]
            if {![dict exists $targets $model]} {
                dict set targets $model [fastform::alias_target $sec $model]
            }
            if {[dict get $targets $model] eq ""} continue
            set n [dict get $inst line]
            if {[dict exists $inst params m]} {
                set m [dict get $inst params m]
                if {[netlist::number $m "$where:$n: m"] != 1.0} {
                    util::fail "$where:$n: [dict get $inst name] calls the kit alias [dict get $inst model] with m=$m; ngspice takes no m on a call of an alias defined inside a subckt, and only m=1 is dropped"
                }
            }
            dict set calls $n $inst
            if {![dict exists $uses $key] || $model ni [dict get $uses $key]} {
                dict lappend uses $key $model
            }
        }
    }
    foreach inst [dict get $nl top] {
        if {[dict get $inst kind] ne "x" || [dict exists $nl subckts [string tolower [dict get $inst model]]]} continue
        if {[fastform::alias_target $sec [dict get $inst model]] ne ""} {
            util::fail "$where:[dict get $inst line]: [dict get $inst name] calls the kit alias [dict get $inst model] outside any subckt, where ngspice keeps the kit's definition, which it cannot expand"
        }
    }

    # one definition an alias
    set defs [dict create]
    foreach model [lsort -unique [concat {*}[dict values $uses]]] {
        set a [fastform::alias_def $sec $model]
        dict set defs $model [concat \
            [list "* [dict get $a name], the kit's alias ([util::relative_to_pdk [dict get $a file]]:[dict get $a line]), defined again for this subckt"] \
            [split [string trimright [fastform::alias_redefinition $sec $model] \n] \n]]
    }

    set out [list "* $where: kit aliases defined again inside the subckts that call them (lib/skleakmap/fastform.tcl)," \
                  "* section $section of the kit library the deck loads"]
    set pending {}
    foreach item [netlist::logical_lines $text $where] {
        lassign $item n line
        set w [netlist::words $line]
        set head [string tolower [lindex $w 0]]
        if {$head eq ".subckt"} {
            set key [string tolower [lindex $w 1]]
            set pending [expr {[dict exists $uses $key] ? [dict get $uses $key] : {}}]
        } elseif {[string index $head 0] ne "." && [llength $pending]} {
            foreach model $pending {
                lappend out {*}[dict get $defs $model]
            }
            set pending {}
        }
        if {[dict exists $calls $n]} {
            set line [join [lmap x $w {expr {[string match -nocase m=* $x] ? [continue] : $x}}] { }]
        }
        lappend out $line
    }
    return "[join $out \n]\n"
}

# EQUALITY OF THE GEOMETRY FORM

# The devices of an equality deck: every geometry at every m it is written
# with, at each bias point of variation::bias_points (subthreshold Vgs
# sub_v). Each a dict: id geo m bias vgs_v vds_v pol.
proc fastform::equality_devices {lib section geos vdd sub_v} {
    set sec [fastform::fixed_section $lib $section]
    set out {}
    foreach g $geos {
        set pol [dict get [fastform::geometry_family $sec [dict get $g family]] polarity]
        foreach m [dict get $g m] {
            foreach {bname bias} [variation::bias_points $pol $vdd $sub_v] {
                lassign $bias vgs vds
                set id "[dict get $g id]_m[format %g $m]_$bname"
                lappend out [dict create id $id geo $g m $m bias $bname vgs_v $vgs vds_v $vds pol $pol]
            }
        }
    }
    return $out
}

# One device of an equality deck in one form, as deck::device_lines
# takes it: kit, the call as the netlist writes it (an alias geometry
# calls its wrapper, fastform::alias_wrapper), or fast, the geometry's M
# element.
proc fastform::equality_device {section dev form gform} {
    set id "[dict get $dev id]_$form"
    set geo [dict get $dev geo]
    set m [format %g [dict get $dev m]]
    set device [dict create id $id polarity [dict get $dev pol] vgs_v [dict get $dev vgs_v] vds_v [dict get $dev vds_v]]
    if {$form eq "kit" && [dict get $gform alias_of] ne ""} {
        if {[dict get $dev m] != 1} {
            util::fail "geometry [dict get $geo key] at m=$m: the wrapper of an alias takes no multiplier (fastform::alias_wrapper)"
        }
        dict set device model [fastform::alias_wrapper_name $geo]
        dict set device params {}
    } elseif {$form eq "kit"} {
        dict set device model [dict get $geo family]
        dict set device params [concat [dict get $geo params] [list m $m]]
    } else {
        if {[dict get $gform nports] != 4} {
            util::fail "call x$id has 4 nodes, [dict get $geo family] [dict get $gform nports] ports"
        }
        dict set device element mx$id
        dict set device model [fastform::geometry_model $section $geo]
        dict set device params [concat [dict get $gform iparams] [list m $m]]
        dict set device terminals [lmap i [dict get $gform node_order] {lindex {d g s b} $i}]
    }
    return $device
}

# An equality deck: every device of fastform::equality_devices as the kit's
# call and in the fast form side by side, in one op. setup: vdd_v temp_c
# gmin sub_v title run. cards: geometry id -> card name (a wrong bin).
# Returns {text names}.
proc fastform::equality_deck {lib section geos setup {cards {}}} {
    set devs [fastform::equality_devices $lib $section $geos [dict get $setup vdd_v] [dict get $setup sub_v]]

    # wrappers of the alias geometries
    set sec [fastform::fixed_section $lib $section]
    set wrappers {}
    foreach geo $geos {
        if {[dict exists [fastform::geometry_family $sec [dict get $geo family]] alias_of]} {
            lappend wrappers [string trimright [fastform::alias_wrapper $sec $geo] \n]
        }
    }

    set devices {}
    foreach dev $devs {
        set geo [dict get $dev geo]
        set card [expr {[dict exists $cards [dict get $geo id]] ? [dict get $cards [dict get $geo id]] : ""}]
        set gform [fastform::geometry_form $lib $section $geo $card]
        foreach form {kit fast} {
            lappend devices [fastform::equality_device $section $dev $form $gform]
        }
    }
    set setup [dict merge $setup [dict create model_lib $lib section $section wrappers [join $wrappers \n] \
        cards [fastform::geometry_cards $lib $section $geos $cards]]]
    return [deck::fastform_devices $devices $setup]
}

# The equality figures of a run: per geometry the equality check of its
# fast currents against the kit's (fastform::equality_check over its m
# values, biases, drain and source). vals: name -> A. Returns a dict
# geometry id -> {rel at raw_rel raw_at}.
proc fastform::equality_figures {geos vals} {
    set out [dict create]
    foreach g $geos {
        set kit [dict create]
        set fast [dict create]
        dict for {k v} $vals {
            if {[regexp "^([dict get $g id]_m\\S+)_(kit|fast)_(id|is)_a\$" $k -> dev form t]} {
                dict set $form "${dev}_$t" $v
            }
        }
        if {![dict size $kit]} {
            util::fail "equality: no currents of geometry [dict get $g id]"
        }
        dict set out [dict get $g id] [fastform::equality_check $kit $fast]
    }
    return $out
}

# The equality check of two sets of currents (dicts name -> A, the same
# names): {worst_rel at raw_rel raw_at}, worst_rel the largest relative
# difference over the pairs whose difference exceeds equal_abs_a, raw_rel
# over every pair (fastform::max_rel_diff).
proc fastform::equality_check {a b} {
    variable equal_abs_a
    lassign [fastform::max_rel_diff $a $b] raw raw_at
    set above [dict create]
    set other [dict create]
    dict for {k x} $a {
        if {abs($x - [dict get $b $k]) > $equal_abs_a} {
            dict set above $k $x
            dict set other $k [dict get $b $k]
        }
    }
    lassign [fastform::max_rel_diff $above $other] rel at
    return [list $rel $at $raw $raw_at]
}
