# variation.tcl - the kit's statistics for the device families of a cell,
# read by command from the kit's model files, and the per-instance shift
# mechanism (the "adapter") that applies a threshold shift per device and a
# length shift per cell to those families in a generated netlist.
#
# Reading: a section of the model library (.lib FILE SECTION) is walked
# through its .include and .lib lines; every top-level .param is kept with
# its file and line (the last definition wins, as in ngspice), and the
# family's subckt and model cards (bins) are read from its pm3 file. The
# mismatch sigma of a card parameter is the sum of its own AGAUSS terms
# (each AGAUSS call is one independent draw in ngspice) evaluated at the
# instance's W, L; the process sigma is that of the card parameter with
# each process variable (a .param holding AGAUSS) moved alone.
#
# Shifting: the kit's cards read their process offsets from kit parameters
# (FAMILY__vth0_diff_0, FAMILY__lint_diff). A wrapper subckt per family
# redefines those names with a .param inside it; numparam's scoping makes
# the kit device called inside the wrapper see the local value. The local
# value is the kit's own (read in the deck through an alias .param, so it
# follows whatever section is loaded, a process draw included) plus the
# shift. Nothing in the kit files is edited.

namespace eval variation {
    # Sections of the combined model library: mismatch only, process only.
    variable mm_section tt_mm
    variable process_section mc
    # Parsed sections, by library path, modification time and section.
    variable sections
    array set sections {}
    # A zero shift must reproduce the kit device's currents: relative
    # difference at most this (the wrapper evaluates the same expressions
    # to the same doubles, so anything above round-off is a fault).
    variable zero_rel_max 1e-9
    # An L shift through lint and an instance L change inside the bin give
    # the same Leff = L - 2 lint (BSIM3, ll = lw = 0 in these cards); the
    # same bound as a zero shift.
    variable lchange_rel_max 1e-9
    # A Vt shift against a gate-source offset, as the equivalent gate
    # voltage: |dVt_eff - dVt| at most this fraction of |dVt|. BSIM3v3.2
    # (mobmod 1) degrades mobility with (Vgsteff + 2 Vth)/tox, so a vth0
    # shift is not a pure gate offset: measured up to 3% of dVt for the
    # pfet latch, 0.6% for the nfet latch. 5% keeps that inside and still
    # fails a shift applied with the wrong sign, unit or a scale error of
    # 6% or more on either family.
    variable offset_rel_max 0.05
    # Kit sampling against the read statistics: |sigma_s / sigma_p - 1| at
    # most z standard errors of a sample sigma, 1/sqrt(2(N-1)).
    variable sampling_z 3.0
}

# --- reading the kit ------------------------------------------------------------

# Statements of a SPICE file: comment lines dropped, '+' lines joined to the
# statement before. Each item: {line_of_statement {{line text} ...}} where
# the pieces are the first line and every continuation with its own number.
proc variation::statements {text} {
    set out {}
    set n 0
    foreach raw [split $text \n] {
        incr n
        set line [string trimright $raw "\r \t"]
        set t [string trimleft $line]
        if {$t eq "" || [string index $t 0] eq "*"} continue
        if {[string index $t 0] eq "+"} {
            if {![llength $out]} continue
            set last [lindex $out end]
            lset out end 1 [concat [lindex $last 1] [list [list $n [string range $t 1 end]]]]
            continue
        }
        lappend out [list $n [list [list $n $t]]]
    }
    return $out
}

# name=value assignments of one piece of text, each as {name value}; names
# in lower case; a value runs to the next name= at depth zero of quotes,
# braces and parentheses.
proc variation::assignments {text where} {
    set out {}
    set starts {}
    set depth 0
    set quote ""
    set len [string length $text]
    for {set i 0} {$i < $len} {incr i} {
        set c [string index $text $i]
        if {$quote ne ""} {
            if {$c eq $quote} { set quote "" }
            continue
        }
        switch -- $c {
            ' - \" { set quote $c; continue }
            \{ - ( { incr depth; continue }
            \} - ) { incr depth -1; continue }
        }
        if {$depth == 0 && [regexp {[A-Za-z_]} $c] &&
            ($i == 0 || [regexp {[\s,]} [string index $text [expr {$i - 1}]]]) &&
            [regexp -start $i {\A[A-Za-z_][A-Za-z0-9_.]*\s*=(?!=)} $text m]} {
            lappend starts [list $i [string length $m]]
            incr i [expr {[string length $m] - 1}]
        }
    }
    if {$depth != 0 || $quote ne ""} {
        util::fail "$where: unbalanced quotes, braces or parentheses in '[string trim $text]'"
    }
    set nst [llength $starts]
    if {$nst == 0} {
        if {[string trim $text] ne ""} {
            util::fail "$where: no name=value in '[string trim $text]'"
        }
        return {}
    }
    set head [string trim [string range $text 0 [expr {[lindex $starts 0 0] - 1}]]]
    if {$head ne ""} {
        util::fail "$where: '$head' before the first name=value"
    }
    for {set k 0} {$k < $nst} {incr k} {
        lassign [lindex $starts $k] s mlen
        set e [expr {$k + 1 < $nst ? [lindex $starts [expr {$k + 1}] 0] - 1 : $len - 1}]
        regexp {\A([A-Za-z_][A-Za-z0-9_.]*)} [string range $text $s end] -> name
        set value [string trim [string range $text [expr {$s + $mlen}] $e]]
        if {$value eq ""} {
            util::fail "$where: $name has no value"
        }
        lappend out [list [string tolower $name] $value]
    }
    return $out
}

# The text of section SECTION of a .lib file, with the line number of its
# first line.
proc variation::lib_section {path section} {
    set text [util::read_file $path]
    set lines [split $text \n]
    set start -1
    set n 0
    foreach line $lines {
        incr n
        if {$start < 0 && [regexp -nocase "^\\s*\\.lib\\s+[kit::re_quote $section]\\s*\$" $line]} {
            set start $n
        } elseif {$start >= 0 && [regexp -nocase {^\s*\.endl\M} $line]} {
            return [list $start [join [lrange $lines $start [expr {$n - 2}]] \n]]
        }
    }
    if {$start < 0} {
        util::fail "$path: no section '$section' (.lib $section)"
    }
    util::fail "$path: section '$section' (line $start) has no .endl"
}

# Read a section of a model library: its files in include order, every
# top-level .param, the subckts with their .param defaults and model cards,
# and the scale option. Cached by path, modification time and section.
proc variation::section_read {lib section} {
    variable sections
    if {![file exists $lib]} {
        util::fail "model library not found: $lib"
    }
    set key [list [file normalize $lib] [file mtime $lib] $section]
    if {[info exists sections($key)]} {
        return $sections($key)
    }
    lassign [variation::lib_section $lib $section] first body
    set st [dict create lib [file normalize $lib] section $section files {} \
                params [dict create] subckts [dict create] scale {}]
    variation::walk_text st $body [file normalize $lib] [expr {$first}] 0
    if {[dict get $st scale] eq ""} {
        util::fail "$lib section $section: no .option scale= line in any of its [llength [dict get $st files]] files"
    }
    set sections($key) $st
    return $st
}

proc variation::walk_file {stVar path depth} {
    upvar 1 $stVar st
    if {$depth > 20} {
        util::fail "$path: includes nested deeper than 20"
    }
    if {![file exists $path]} {
        util::fail "model file not found: $path"
    }
    dict lappend st files $path
    variation::walk_text st [util::read_file $path] $path 0 $depth
}

# One file's text (or a section's, whose lines start after line 'offset').
proc variation::walk_text {stVar text path offset depth} {
    upvar 1 $stVar st
    set dir [file dirname $path]
    set sub ""
    foreach s [variation::statements $text] {
        lassign $s n pieces
        set n [expr {$n + $offset}]
        set first [lindex $pieces 0 1]
        set where "$path:$n"
        set w [regexp -all -inline {\S+} $first]
        set head [string tolower [lindex $w 0]]
        switch -- $head {
            .include - .inc {
                set inc [string trim [lindex $w 1] {"'}]
                if {$inc eq ""} { util::fail "$where: .include with no file" }
                variation::walk_file st [file normalize [file join $dir $inc]] [expr {$depth + 1}]
            }
            .lib {
                if {[llength $w] != 3} {
                    util::fail "$where: .lib needs a file and a section"
                }
                set inc [file normalize [file join $dir [string trim [lindex $w 1] {"'}]]]
                if {![file exists $inc]} { util::fail "model file not found: $inc (named at $where)" }
                lassign [variation::lib_section $inc [lindex $w 2]] l0 body
                dict lappend st files $inc
                variation::walk_text st $body $inc $l0 [expr {$depth + 1}]
            }
            .option - .options {
                foreach p $pieces {
                    if {[regexp -nocase {\mscale\s*=\s*([0-9.eE+-]+)([a-zA-Z]*)} [lindex $p 1] -> v suf]} {
                        if {[regexp -nocase {^parser} [lindex $w 1]]} continue
                        dict set st scale [variation::number "$v$suf" $where]
                    }
                }
            }
            .subckt {
                if {$sub ne ""} { util::fail "$where: .subckt inside .subckt" }
                set sub [dict create name [lindex $w 1] file $path line $n \
                             raw_params {} raw_cards {}]
            }
            .ends {
                if {$sub eq ""} { util::fail "$where: .ends with no .subckt" }
                dict set st subckts [string tolower [dict get $sub name]] $sub
                set sub ""
            }
            .param {
                # A subckt's own .params and cards are kept as read and
                # parsed only for a family asked for (family_def): the
                # continuous models hold thousands of card lines.
                if {$sub ne ""} {
                    dict lappend sub raw_params [list $path $offset $pieces]
                    continue
                }
                foreach a [variation::piece_assignments $pieces $path $offset {^\s*\.param}] {
                    lassign $a name value ln
                    dict set st params $name [dict create expr $value file $path line $ln]
                }
            }
            .model {
                if {$sub eq ""} continue
                dict lappend sub raw_cards [list [lindex $w 1] [string tolower [lindex $w 2]] $path $n $offset $pieces]
            }
        }
    }
    if {$sub ne ""} {
        util::fail "$path: subckt [dict get $sub name] (line [dict get $sub line]) has no .ends"
    }
}

# Assignments of a statement's pieces, each {name value line}; the first
# piece loses what matches 'lead' (the command and its words).
proc variation::piece_assignments {pieces path offset lead} {
    set out {}
    set i 0
    foreach p $pieces {
        lassign $p ln t
        set ln [expr {$ln + $offset}]
        if {$i == 0} { regsub -nocase $lead $t {} t }
        incr i
        foreach a [variation::assignments $t "$path:$ln"] {
            lappend out [list {*}$a $ln]
        }
    }
    return $out
}

# A SPICE number with its scale suffix.
proc variation::number {text where} {
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*$} $text -> v suf]} {
        util::fail "$where: '$text' is not a number"
    }
    set mult [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 mil 25.4e-6 g 1e9 t 1e12} [string tolower $suf]]
    return [expr {double($v) * $mult}]
}

# --- expressions ------------------------------------------------------------------

# Value of a kit expression. table: name -> {expr file line}; locals: name
# -> number (these win over the table); draws: occurrence -> k for the
# AGAUSS calls written in this expression itself (in order of writing;
# each returns its mean plus k times its sigma, k = 0 when not given).
# Parameters named in the expression are evaluated with no draws.
proc variation::value {table expr locals {draws {}} {where expression} {depth 0}} {
    if {$depth > 40} {
        util::fail "$where: parameters nested deeper than 40 (a loop?)"
    }
    set e [string trim $expr]
    if {[regexp {^'(.*)'$} $e -> in] || [regexp {^\{(.*)\}$} $e -> in] || [regexp {^"(.*)"$} $e -> in]} {
        set e $in
    }
    set out ""
    set occ 0
    set i 0
    set len [string length $e]
    while {$i < $len} {
        set rest [string range $e $i end]
        if {[regexp {\A[A-Za-z_][A-Za-z0-9_]*} $rest name]} {
            set after [string trimleft [string range $rest [string length $name] end]]
            set lname [string tolower $name]
            if {[string index $after 0] eq "("} {
                switch -- $lname {
                    sqrt - exp - abs - pow - min - max - log10 {
                        append out $lname
                    }
                    ln - log { append out log }
                    agauss {
                        # agauss(mu, a, s) with draw k: mu + k a / s (a is
                        # the deviation at s sigma).
                        set k [expr {[dict exists $draws $occ] ? double([dict get $draws $occ]) : 0.0}]
                        append out "skl_agauss($k,"
                        incr occ
                        set i [expr {$i + [string first ( $rest] + 1}]
                        continue
                    }
                    default {
                        util::fail "$where: function '$name' is not one skleakmap evaluates"
                    }
                }
            } else {
                if {[dict exists $locals $lname]} {
                    set v [dict get $locals $lname]
                } elseif {[dict exists $table $lname]} {
                    set d [dict get $table $lname]
                    set v [variation::value $table [dict get $d expr] $locals {} \
                               "[dict get $d file]:[dict get $d line]: $lname" [expr {$depth + 1}]]
                } else {
                    util::fail "$where: undefined parameter $lname"
                }
                append out "([expr {double($v)}])"
            }
            incr i [string length $name]
            continue
        }
        if {[regexp -nocase {\A(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(?:meg|mil|[fpnumkgt])?} $rest num]} {
            append out "([variation::number $num $where])"
            incr i [string length $num]
            continue
        }
        set c [string index $e $i]
        if {$c eq "^"} { set c ** }
        # numparam reads braces inside an expression as parentheses
        if {$c eq "\{"} { set c ( }
        if {$c eq "\}"} { set c ) }
        if {[string first $c "+-*/(), \t"] < 0} {
            util::fail "$where: cannot read '$c' in '$expr'"
        }
        append out $c
        incr i
    }
    if {[catch {expr $out} v]} {
        util::fail "$where: cannot evaluate '$expr': $v"
    }
    return [expr {double($v)}]
}

proc ::tcl::mathfunc::skl_agauss {k mu a s} {
    return [expr {$mu + $k * $a / $s}]
}

# Parameter names an expression uses, those the table defines followed down
# to the names that define nothing further.
proc variation::uses {table expr {seen {}}} {
    # function names and numbers (whose exponent letter is no name) out
    set e [regsub -all {[A-Za-z_][A-Za-z0-9_]*\s*\(} $expr "("]
    set e [regsub -all -nocase {(^|[^A-Za-z0-9_.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?[a-z]*} $e {\1 }]
    foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $e] {
        set lname [string tolower $name]
        if {$lname in $seen} continue
        lappend seen $lname
        if {[dict exists $table $lname]} {
            set seen [variation::uses $table [dict get $table $lname expr] $seen]
        }
    }
    return $seen
}

proc variation::agauss_count {expr} {
    return [regexp -all -nocase {\magauss\s*\(} $expr]
}

# --- the family, its bins and its statistics ---------------------------------------

proc variation::family_def {sec family} {
    set key [string tolower $family]
    if {![dict exists $sec subckts $key]} {
        util::fail "family '$family' is not defined in section [dict get $sec section] of [dict get $sec lib] ([dict size [dict get $sec subckts]] subckts read from [llength [dict get $sec files]] files)"
    }
    set raw [dict get $sec subckts $key]
    set f [dict create name [dict get $raw name] file [dict get $raw file] line [dict get $raw line] \
               params [dict create] cards {}]
    foreach r [dict get $raw raw_params] {
        lassign $r path offset pieces
        foreach a [variation::piece_assignments $pieces $path $offset {^\s*\.param}] {
            lassign $a name value ln
            dict set f params $name [dict create expr $value file $path line $ln]
        }
    }
    foreach r [dict get $raw raw_cards] {
        lassign $r name type path n offset pieces
        set card [dict create name $name type $type file $path line $n params [dict create]]
        foreach a [variation::piece_assignments $pieces $path $offset {^\s*\.model\s+\S+\s+\S+}] {
            lassign $a pname value ln
            dict set card params $pname [dict create expr $value file $path line $ln]
        }
        dict lappend f cards $card
    }
    if {![llength [dict get $f cards]]} {
        util::fail "[dict get $f file]:[dict get $f line]: subckt $family holds no model card"
    }
    return $f
}

# The card (bin) ngspice selects for an instance W, L (um, the netlist's
# units, scaled by the section's scale option): lmin <= L <= lmax and
# wmin <= W <= wmax, ends included as ngspice includes them.
proc variation::card_for {sec fam w_um l_um} {
    set scale [dict get $sec scale]
    set l [expr {$l_um * $scale}]
    set w [expr {$w_um * $scale}]
    set eps 1e-12
    foreach card [dict get $fam cards] {
        set lim {}
        foreach k {lmin lmax wmin wmax} {
            if {![dict exists $card params $k]} {
                util::fail "[dict get $card file]:[dict get $card line]: card [dict get $card name] has no $k"
            }
            dict set lim $k [variation::value {} [dict get $card params $k expr] {} {} \
                "[dict get $card file]:[dict get $card params $k line]"]
        }
        if {$l >= [dict get $lim lmin] * (1 - $eps) && $l <= [dict get $lim lmax] * (1 + $eps) &&
            $w >= [dict get $lim wmin] * (1 - $eps) && $w <= [dict get $lim wmax] * (1 + $eps)} {
            dict set card limits_um [dict map {k v} $lim {expr {$v / $scale}}]
            return $card
        }
    }
    util::fail "no bin of [dict get $fam name] ([dict get $fam file]) holds W=$w_um L=$l_um"
}

# Locals of a card's expressions for an instance: the subckt's .param
# defaults with the instance's w and l.
proc variation::instance_locals {sec fam w_um l_um} {
    set loc [dict create]
    dict for {k d} [dict get $fam params] {
        dict set loc $k [variation::value [dict get $sec params] [dict get $d expr] {} {} \
            "[dict get $d file]:[dict get $d line]: $k"]
    }
    dict set loc w $w_um
    dict set loc l $l_um
    return $loc
}

proc variation::card_param {card name} {
    if {![dict exists $card params $name]} {
        util::fail "[dict get $card file]:[dict get $card line]: card [dict get $card name] has no $name"
    }
    return [dict get $card params $name]
}

# Mismatch sigma of one card parameter: the root sum of squares of its own
# AGAUSS terms, each moved by one sigma alone (each is linear in its draw;
# checked at two sigma). Returns {sigma sources}.
proc variation::mismatch_sigma {sec card pname locals} {
    set d [variation::card_param $card $pname]
    set table [dict get $sec params]
    set where "[dict get $d file]:[dict get $d line]"
    set n [variation::agauss_count [dict get $d expr]]
    set f0 [variation::value $table [dict get $d expr] $locals {} $where]
    set var 0.0
    for {set k 0} {$k < $n} {incr k} {
        set f1 [variation::value $table [dict get $d expr] $locals [dict create $k 1] $where]
        set f2 [variation::value $table [dict get $d expr] $locals [dict create $k 2] $where]
        if {abs(($f2 - $f0) - 2.0 * ($f1 - $f0)) > 1e-9 * max(abs($f1 - $f0), 1e-300)} {
            util::fail "$where: $pname is not linear in its AGAUSS term $k"
        }
        set var [expr {$var + ($f1 - $f0) ** 2}]
    }
    set src [list "$where ($pname, $n AGAUSS term[expr {$n == 1 ? {} : {s}}])"]
    foreach u [variation::uses $table [dict get $d expr]] {
        if {[string match *slope* $u] || $u eq "mc_mm_switch"} {
            lappend src "[dict get $table $u file]:[dict get $table $u line] ($u = [dict get $table $u expr])"
        }
    }
    return [list [expr {sqrt($var)}] $src]
}

# The process variables of a section: parameters whose own expression
# holds an AGAUSS call; each with its sigma (the draw at one sigma).
proc variation::process_vars {sec} {
    set table [dict get $sec params]
    set out [dict create]
    dict for {name d} $table {
        if {[variation::agauss_count [dict get $d expr]] == 0} continue
        set where "[dict get $d file]:[dict get $d line]"
        set f0 [variation::value $table [dict get $d expr] {} {} $where]
        set s 0.0
        set n [variation::agauss_count [dict get $d expr]]
        for {set k 0} {$k < $n} {incr k} {
            set f1 [variation::value $table [dict get $d expr] {} [dict create $k 1] $where]
            set s [expr {$s + ($f1 - $f0) ** 2}]
        }
        dict set out $name [dict create sigma [expr {sqrt($s)}] nominal $f0 file [dict get $d file] line [dict get $d line] expr [dict get $d expr]]
    }
    return $out
}

# Process variance of a card parameter: each process variable it depends on
# moved alone to -1, 0, +1, +2 sigma; the kit writes these as polynomials of
# degree two at most (checked at +2 sigma), whose variance under a normal
# draw is b^2 + 2 a^2 (b, a: the first and second order terms at one
# sigma). Returns {sigma terms sources} or fails naming what is undefined.
proc variation::process_sigma {sec card pname locals vars} {
    set d [variation::card_param $card $pname]
    set table [dict get $sec params]
    set where "[dict get $d file]:[dict get $d line]"
    set var 0.0
    set terms {}
    set src [list "$where ($pname)"]
    # the nominal first: it fails naming a parameter the section lacks
    variation::value $table [dict get $d expr] $locals {} $where
    set used [variation::uses $table [dict get $d expr]]
    foreach u $used {
        # mismatch slopes sit in the card's mismatch terms, off in this section
        if {[dict exists $table $u] && [string match *__* $u] && ![string match *_slope $u] && ![dict exists $vars $u]} {
            lappend src "[dict get $table $u file]:[dict get $table $u line] ($u = [dict get $table $u expr])"
        }
    }
    foreach u $used {
        if {![dict exists $vars $u]} continue
        set s [dict get $vars $u sigma]
        if {$s == 0} continue
        set f {}
        foreach k {-1 0 1 2} {
            set loc [dict merge $locals [dict create $u [expr {[dict get $vars $u nominal] + $k * $s}]]]
            dict set f $k [variation::value $table [dict get $d expr] $loc {} $where]
        }
        set b [expr {([dict get $f 1] - [dict get $f -1]) / 2.0}]
        set a [expr {([dict get $f 1] + [dict get $f -1] - 2.0 * [dict get $f 0]) / 2.0}]
        set pred2 [expr {[dict get $f 0] + 2.0 * $b + 4.0 * $a}]
        if {abs($pred2 - [dict get $f 2]) > 1e-9 * max(abs($b) + abs($a), 1e-300) + 1e-15 * abs([dict get $f 0])} {
            util::fail "$where: $pname is not a polynomial of degree two at most in $u"
        }
        set v [expr {$b * $b + 2.0 * $a * $a}]
        set var [expr {$var + $v}]
        lappend terms [dict create var $u sigma_var $s b $b a $a sigma [expr {sqrt($v)}]]
        lappend src "[dict get $vars $u file]:[dict get $vars $u line] ($u = [dict get $vars $u expr])"
    }
    return [list [expr {sqrt($var)}] $terms $src]
}

# The statistics of one family at one instance geometry (um). Returns a
# dict:
#   family w_um l_um mm_section process_section card card_source bin_l_um
#   dvt_mm_sigma_v dvt_mm_source         mismatch sigma of vth0 (V)
#   dl_mm_sigma_um dl_mm_source          mismatch sigma of Leff (um)
#   tox_mm_rel_sigma tox_mm_source       mismatch sigma of tox / tox
#   dvt_process_sigma_v dvt_process_source   die-wide sigma of vth0 (V)
#   dl_process_sigma_um dl_process_source    die-wide sigma of Leff (um)
#   process_missing                      what the process section lacks
#                                        (then the two process keys of
#                                        the quantity are absent)
# Leff = L - 2 lint (BSIM3 with ll = lw = 0), so a Leff sigma is twice the
# lint sigma. Sources are file:line of the card line and of each kit
# parameter and process variable used.
proc variation::family_stats {lib family w_um l_um {mm_sec ""} {pr_sec ""}} {
    variable mm_section
    variable process_section
    if {$mm_sec eq ""} { set mm_sec $mm_section }
    if {$pr_sec eq ""} { set pr_sec $process_section }
    set w_um [util::real $w_um "W of $family"]
    set l_um [util::real $l_um "L of $family"]
    set mm [variation::section_read $lib $mm_sec]
    set fam [variation::family_def $mm $family]
    set card [variation::card_for $mm $fam $w_um $l_um]
    set loc [variation::instance_locals $mm $fam $w_um $l_um]
    set out [dict create family $family w_um $w_um l_um $l_um \
                 mm_section $mm_sec process_section $pr_sec \
                 card [dict get $card name] card_source "[dict get $card file]:[dict get $card line]" \
                 bin_l_um [list [dict get $card limits_um lmin] [dict get $card limits_um lmax]] \
                 bin_w_um [list [dict get $card limits_um wmin] [dict get $card limits_um wmax]]]
    lassign [variation::mismatch_sigma $mm $card vth0 $loc] s src
    dict set out dvt_mm_sigma_v $s
    dict set out dvt_mm_source $src
    lassign [variation::mismatch_sigma $mm $card lint $loc] s src
    dict set out dl_mm_sigma_um [expr {2.0 * $s / [dict get $mm scale]}]
    dict set out dl_mm_source $src
    lassign [variation::mismatch_sigma $mm $card tox $loc] s src
    set tox0 [variation::value [dict get $mm params] [dict get [variation::card_param $card tox] expr] $loc]
    dict set out tox_mm_rel_sigma [expr {$s / $tox0}]
    dict set out tox_mm_source $src

    set pr [variation::section_read $lib $pr_sec]
    set pfam [variation::family_def $pr $family]
    set pcard [variation::card_for $pr $pfam $w_um $l_um]
    set ploc [variation::instance_locals $pr $pfam $w_um $l_um]
    set vars [variation::process_vars $pr]
    set missing {}
    foreach {pname key scale} [list vth0 dvt_process_sigma_v 1.0 lint dl_process_sigma_um [expr {2.0 / [dict get $pr scale]}]] {
        set base [string map {_sigma_v {} _sigma_um {}} $key]
        if {[catch {variation::process_sigma $pr $pcard $pname $ploc $vars} r opts]} {
            if {[string match *undefined\ parameter* $r]} {
                lappend missing "$pname: $r"
                continue
            }
            return -options $opts $r
        }
        lassign $r s terms src
        dict set out $key [expr {$s * $scale}]
        dict set out ${base}_source $src
        dict set out ${base}_terms $terms
    }
    if {[llength $missing]} {
        dict set out process_missing $missing
    }
    return $out
}

# The mismatch sigma of vth0 for every kit-family device of a cell (a
# subckt from netlist::subckt). Returns a list of dicts: instance family
# w_um l_um dvt_mm_sigma_v.
proc variation::device_sigmas {lib subckt {families {}}} {
    set out {}
    foreach inst [dict get $subckt instances] {
        set fam [dict get $inst model]
        if {[llength $families] && [string tolower $fam] ni [string tolower $families]} continue
        lassign [variation::instance_wl $inst] w l
        set s [variation::family_stats $lib $fam $w $l]
        lappend out [dict create instance [dict get $inst name] family $fam w_um $w l_um $l \
                         dvt_mm_sigma_v [dict get $s dvt_mm_sigma_v]]
    }
    return $out
}

proc variation::instance_wl {inst} {
    foreach k {w l} {
        if {![dict exists $inst params $k]} {
            util::fail "instance [dict get $inst name] (line [dict get $inst line]) gives no $k"
        }
        set $k [util::real [dict get $inst params $k] "instance [dict get $inst name] $k"]
    }
    return [list $w $l]
}

# --- the shift mechanism -----------------------------------------------------------

# The kit parameter through which a card parameter of the family is moved:
# the one parameter of the family's own (FAMILY__...) that the nominal
# value depends on, with the derivative of the card parameter by it. Every
# card of the family must use the same one. Returns {name coef}.
proc variation::handle {sec family pname} {
    set fam [variation::family_def $sec $family]
    set table [dict get $sec params]
    set prefix "[string tolower $family]__"
    set found ""
    foreach card [dict get $fam cards] {
        set d [variation::card_param $card $pname]
        set where "[dict get $card file]:[dict get $d line]"
        set loc [dict create mc_mm_switch 0.0 mc_pr_switch 0.0 l 1.0 w 1.0 mult 1.0]
        set f0 [variation::value $table [dict get $d expr] $loc {} $where]
        set hs {}
        foreach u [variation::uses $table [dict get $d expr]] {
            if {![string match $prefix* $u]} continue
            if {![dict exists $table $u]} {
                util::fail "$where: $pname uses $u, which section [dict get $sec section] does not define"
            }
            set v0 [variation::value $table [dict get $table $u expr] {} {} $where]
            # a step of the parameter's own size (at least 1) keeps the
            # round-off of the difference below 1e-15 of the slope
            set h [expr {max(1.0, abs($v0))}]
            set f1 [variation::value $table [dict get $d expr] [dict merge $loc [dict create $u [expr {$v0 + $h}]]] {} $where]
            if {$f1 != $f0} {
                set f2 [variation::value $table [dict get $d expr] [dict merge $loc [dict create $u [expr {$v0 + 2.0 * $h}]]] {} $where]
                if {abs(($f2 - $f0) - 2.0 * ($f1 - $f0)) > 1e-9 * abs($f1 - $f0)} {
                    util::fail "$where: $pname is not linear in $u; the shift needs it linear"
                }
                lappend hs [list $u [expr {($f1 - $f0) / $h}]]
            }
        }
        if {[llength $hs] != 1} {
            util::fail "$where: $pname of [dict get $card name] depends on [llength $hs] parameters of $family ([join [lmap h $hs {lindex $h 0}] {, }]); the shift needs exactly one"
        }
        set h [lindex $hs 0]
        if {$found eq ""} {
            set found $h
        } elseif {[lindex $found 0] ne [lindex $h 0] || abs([lindex $found 1] - [lindex $h 1]) > 1e-9 * abs([lindex $h 1])} {
            util::fail "$where: $pname of [dict get $card name] moves with [lindex $h 0], another card with [lindex $found 0]"
        }
    }
    return $found
}

proc variation::short {family} {
    regsub {^sky130_fd_pr__} [string tolower $family] {} s
    return [regsub -all {[^a-z0-9_]} $s _]
}

# The wrapper subckt of a family: skl_<family without the kit prefix>.
proc variation::wrapper_name {family} {
    return "skl_[variation::short $family]"
}

# Text for a deck, after its .lib line: per family, alias .params holding
# the kit's own values of the shifted parameters, and the wrapper subckt.
# The wrapper takes the kit subckt's own parameters (same defaults) and
# dvth0_v (V, added to the card's vth0, signed as the kit signs vth0: for a
# pfet a positive dvth0_v lowers |Vt|) and dl_um (um, added to Leff, as a
# change of lint by -dl_um/2).
proc variation::wrapper_library {lib section families} {
    set sec [variation::section_read $lib $section]
    set out [list "* skleakmap shift wrappers (lib/skleakmap/variation.tcl), section $section"]
    foreach family $families {
        set fam [variation::family_def $sec $family]
        lassign [variation::handle $sec $family vth0] hv cv
        lassign [variation::handle $sec $family lint] hl cl
        set s [variation::short $family]
        set ports [variation::family_ports $fam]
        lappend out "* $family: vth0 moves with $hv (d vth0 / d it = [format %.6g $cv]), lint with $hl (d lint / d it = [format %.6g $cl])"
        lappend out ".param skl_${s}_vth0_kit = {$hv}"
        lappend out ".param skl_${s}_lint_kit = {$hl}"
        set defs {}
        set pass {}
        dict for {k d} [dict get $fam params] {
            lappend defs "$k=[dict get $d expr]"
            lappend pass "$k={$k}"
        }
        lappend out ".subckt [variation::wrapper_name $family] [join $ports { }] [join $defs { }] dvth0_v=0 dl_um=0"
        lappend out ".param $hv = {skl_${s}_vth0_kit + dvth0_v / ([format %.15g $cv])}"
        lappend out ".param $hl = {skl_${s}_lint_kit - [format %.15g [expr {0.5 * [dict get $sec scale]}]] * dl_um / ([format %.15g $cl])}"
        lappend out "x0 [join $ports { }] $family [join $pass { }]"
        lappend out ".ends [variation::wrapper_name $family]"
    }
    return "[join $out \n]\n"
}

# The port names of the family's subckt, from its .subckt line.
proc variation::family_ports {fam} {
    set text [util::read_file [dict get $fam file]]
    set lines [split $text \n]
    set n [dict get $fam line]
    set w [regexp -all -inline {\S+} [lindex $lines [expr {$n - 1}]]]
    set ports {}
    foreach t [lrange $w 2 end] {
        if {[string match *=* $t] || [string tolower $t] eq "params:"} break
        lappend ports [string tolower $t]
    }
    if {![llength $ports]} {
        util::fail "[dict get $fam file]:$n: subckt [dict get $fam name] lists no ports"
    }
    return $ports
}

# The shift arguments checked: dl_um (one number for every family, or a
# dict family -> um naming only families of lfam, lower case) as a dict
# over lower-case family names; every instance dvth0_v names must be one of
# names. why: the words after "which" when a family is not allowed.
proc variation::shift_args {lfam dl_um dvth0_v names cell why} {
    set d [dict create]
    if {[string is double -strict $dl_um]} {
        foreach f $lfam { dict set d $f $dl_um }
    } else {
        dict for {k v} $dl_um {
            if {[string tolower $k] ni $lfam} {
                util::fail "dl_um names family '$k', which $why"
            }
            dict set d [string tolower $k] $v
        }
    }
    dict for {k v} $dvth0_v {
        if {$k ni $names} {
            util::fail "dvth0_v names '$k', which is no instance of $cell"
        }
    }
    return $d
}

# SPICE text of a shifted copy of a cell. subckt: a dict of
# netlist::subckt; new_name: the copy's subckt name (unique per copy);
# dvth0_v: dict instance name -> V for every device of a shifted family
# (added to the card's vth0); dl_um: dict family -> um (added to Leff of
# every device of that family in the cell), or one number for every
# family; families: the kit families the copy shifts (every instance must
# call one of them).
proc variation::shift_subckt {subckt new_name dvth0_v dl_um families} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $new_name]} {
        util::fail "shifted subckt name '$new_name' is not a SPICE name"
    }
    set lfam [string tolower $families]
    set dl_um [variation::shift_args $lfam $dl_um $dvth0_v \
        [lmap i [dict get $subckt instances] {dict get $i name}] [dict get $subckt name] \
        "is not among the shifted families ([join $families {, }])"]
    set out [list "* [dict get $subckt name] shifted: dvth0_v per device (V), dl_um per family (um)"]
    set params {}
    dict for {k v} [dict get $subckt params] { lappend params "$k=$v" }
    lappend out ".subckt $new_name [join [dict get $subckt ports] { }][expr {[llength $params] ? " [join $params { }]" : ""}]"
    foreach inst [dict get $subckt instances] {
        set name [dict get $inst name]
        set fam [string tolower [dict get $inst model]]
        if {[dict get $inst kind] ne "x" || $fam ni $lfam} {
            util::fail "[dict get $subckt name]: instance $name (line [dict get $inst line]) calls [dict get $inst model], not one of the shifted families ([join $families {, }])"
        }
        if {![dict exists $dvth0_v $name]} {
            util::fail "dvth0_v gives no shift for $name of [dict get $subckt name]"
        }
        if {![dict exists $dl_um $fam]} {
            util::fail "dl_um gives no shift for family [dict get $inst model]"
        }
        set dv [util::real [dict get $dvth0_v $name] "dvth0_v of $name"]
        set dl [util::real [dict get $dl_um $fam] "dl_um of [dict get $inst model]"]
        set ps {}
        dict for {k v} [dict get $inst params] { lappend ps "$k=$v" }
        lappend out "$name [join [dict get $inst nodes] { }] [variation::wrapper_name $fam] [join $ps { }] dvth0_v=[format %.12g $dv] dl_um=[format %.12g $dl]"
    }
    lappend out ".ends $new_name"
    return "[join $out \n]\n"
}

# The families a cell calls (its x instances, in order of first call).
proc variation::cell_families {subckt} {
    set out {}
    foreach inst [dict get $subckt instances] {
        if {[dict get $inst kind] ne "x"} {
            util::fail "[dict get $subckt name]: instance [dict get $inst name] is no subckt call of a kit family"
        }
        if {[dict get $inst model] ni $out} { lappend out [dict get $inst model] }
    }
    return $out
}

# --- device decks -------------------------------------------------------------------

# The distinct (family, W, L) of a cell's devices, in order of first use.
proc variation::geometries {subckt} {
    set out {}
    foreach inst [dict get $subckt instances] {
        lassign [variation::instance_wl $inst] w l
        set g [list [dict get $inst model] $w $l]
        if {$g ni $out} { lappend out $g }
    }
    return $out
}

# A family's polarity from its card type: 1 for nmos, -1 for pmos.
proc variation::polarity {sec family} {
    set types [lsort -unique [lmap c [dict get [variation::family_def $sec $family] cards] {dict get $c type}]]
    switch -- $types {
        nmos { return 1 }
        pmos { return -1 }
    }
    util::fail "family $family: cards of type '[join $types {, }]', not all nmos or all pmos"
}

# Lines of one device of a device deck. dev: id family w_um l_um vgs_v
# vds_v (signed: negative for a pfet's on direction), and how it is
# called: kind kit (the kit device, with optional l_um changed), wrap
# (dvth0_v dl_um through the family wrapper) or pert (subckt: a perturbed
# wrapper's name). The source sits at 0 V for an nfet and at VDD for a
# pfet, the body at the same potential. Returns {lines name}.
proc variation::device_lines {dev vdd pol} {
    set k [dict get $dev id]
    if {![regexp {^[a-z][a-z0-9_]*$} $k]} {
        util::fail "device id '$k' is not a lower-case name"
    }
    set vs [expr {$pol > 0 ? 0.0 : $vdd}]
    set vg [expr {$vs + [dict get $dev vgs_v]}]
    set vd [expr {$vs + [dict get $dev vds_v]}]
    # the body has a source of its own at the source's potential, so that
    # the drain-body junction's current stays out of the measured one
    set lines [list "vd_$k d_$k 0 dc [format %.12g $vd]" \
                   "vg_$k g_$k 0 dc [format %.12g $vg]" \
                   "vs_$k s_$k 0 dc [format %.12g $vs]" \
                   "vb_$k b_$k 0 dc [format %.12g $vs]"]
    set geo "w=[format %.12g [dict get $dev w_um]] l=[format %.12g [dict get $dev l_um]]"
    set nodes "d_$k g_$k s_$k b_$k"
    switch -- [dict get $dev kind] {
        kit  { lappend lines "x$k $nodes [dict get $dev family] $geo" }
        wrap { lappend lines "x$k $nodes [variation::wrapper_name [dict get $dev family]] $geo dvth0_v=[format %.12g [dict get $dev dvth0_v]] dl_um=[format %.12g [dict get $dev dl_um]]" }
        pert { lappend lines "x$k $nodes [dict get $dev subckt] $geo" }
        default { util::fail "device $k: kind '[dict get $dev kind]'" }
    }
    return [list $lines "${k}_i_a"]
}

# Perturbed wrappers: each {name family moves}, moves a dict kit parameter
# -> delta added to the kit's own value (read in the deck through an
# alias). Returns the text of the aliases and subckts.
proc variation::pert_library {sec perts} {
    set out {}
    set alias [dict create]
    foreach p $perts {
        lassign $p name family moves
        dict for {q dq} $moves {
            if {![dict exists $alias $q]} {
                dict set alias $q "skl_q[dict size $alias]"
                lappend out ".param [dict get $alias $q] = {$q}"
            }
        }
    }
    foreach p $perts {
        lassign $p name family moves
        set fam [variation::family_def $sec $family]
        set ports [variation::family_ports $fam]
        lappend out ".subckt $name [join $ports { }] w=1 l=1"
        dict for {q dq} $moves {
            lappend out ".param $q = {[dict get $alias $q] + ([format %.17g $dq])}"
        }
        lappend out "x0 [join $ports { }] $family w={w} l={l}"
        lappend out ".ends $name"
    }
    return [join $out \n]
}

# A device deck: section, wrapper text, devices. Returns {text names}.
proc variation::devices_deck {lib section wrappers devices setup} {
    set sec [variation::section_read $lib $section]
    set lines {}
    set prints {}
    set names {}
    foreach dev $devices {
        lassign [variation::device_lines $dev [dict get $setup vdd_v] [variation::polarity $sec [dict get $dev family]]] l n
        lappend lines {*}$l
        lappend prints "let $n = i(vs_[dict get $dev id])" "print $n"
        lappend names $n
    }
    set text [deck::fill [deck::template variation_devices.sp] [list \
        @TITLE@ [dict get $setup title] @RUN@ [dict get $setup run] \
        @MODEL_LIB@ $lib @SECTION@ $section @WRAPPERS@ $wrappers \
        @GMIN@ [format %.6g [dict get $setup gmin]] @TEMP_C@ [format %.6g [dict get $setup temp_c]] \
        @DEVICES@ [join $lines \n] @PRINTS@ [join $prints \n]]]
    return [list $text $names]
}

# A sampling deck: n samples of the kit's own draws in a statistical
# section, seeds seed .. seed+n-1. Returns {text names}; names of sample i
# of device k are s<i>_<k>_i_a.
proc variation::sampling_deck {lib section devices n seed setup} {
    set sec [variation::section_read $lib $section]
    set lines {}
    set names {}
    foreach dev $devices {
        lassign [variation::device_lines $dev [dict get $setup vdd_v] [variation::polarity $sec [dict get $dev family]]] l nm
        lappend lines {*}$l
    }
    set body {}
    for {set i 0} {$i < $n} {incr i} {
        lappend body "setseed [expr {$seed + $i}]" reset op
        foreach dev $devices {
            set nm "s${i}_[dict get $dev id]_i_a"
            lappend body "let $nm = i(vs_[dict get $dev id])" "print $nm"
            lappend names $nm
        }
        # each op leaves a plot; dropping them keeps a sample's cost flat
        lappend body "destroy all"
    }
    set text [deck::fill [deck::template variation_sampling.sp] [list \
        @TITLE@ [dict get $setup title] @RUN@ [dict get $setup run] \
        @MODEL_LIB@ $lib @SECTION@ $section \
        @GMIN@ [format %.6g [dict get $setup gmin]] @TEMP_C@ [format %.6g [dict get $setup temp_c]] \
        @DEVICES@ [join $lines \n] @SAMPLES@ [join $body \n]]]
    return [list $text $names]
}

# Run decks, at most 'workers' ngspice processes at once. decks: list of
# {id text}. Returns id -> {exit output dir}.
proc variation::run_decks {kit decks rundir workers label} {
    set spinit [ngspice::spiceinit [kit::spinit_lines $kit]]
    set jobs {}
    foreach d $decks {
        lassign $d id text
        lappend jobs [dict create id $id argv [ngspice::argv $id.sp] \
                          files [dict create .spiceinit $spinit $id.sp $text]]
    }
    return [pool::run $jobs $workers $rundir $label]
}

proc variation::parsed {res id names} {
    set r [dict get $res $id]
    return [ngspice::parse [dict get $r output] [dict get $r exit] $names "[dict get $r dir]/$id.sp"]
}

# --- proofs of the shift mechanism -----------------------------------------------------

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
    set card [variation::card_for $sec [variation::family_def $sec $family] $w $l]
    lassign [list [dict get $card limits_um lmin] [dict get $card limits_um lmax]] lmin lmax
    set out {}
    foreach d [list [expr {-min(0.01, 0.8 * ($l - $lmin))}] [expr {min(0.01, 0.8 * ($lmax - $l))}]] {
        if {abs($d) < 1e-6} continue
        lappend out [expr {round($d * 1e6) / 1e6}]
    }
    return [list $out $lmin $lmax]
}

# Setup of the project's device decks.
proc variation::setup {corner title run} {
    return [dict create vdd_v [dict get $corner vdd_v] temp_c [dict get $corner temp_c] \
                gmin 1e-15 title $title run $run]
}

# The devices of the three proofs for the given geometries (a list of
# {family w l}), in the given (deterministic) section. Returns the device
# list; each device also carries the proof it serves.
proc variation::proof_devices {sec geos vdd dvts} {
    set devs {}
    set gi 0
    foreach g $geos {
        lassign $g fam w l
        set pol [variation::polarity $sec $fam]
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
    set fam [variation::family_def $sec $family]
    set card [variation::card_for $sec $fam $w $l]
    set loc [variation::instance_locals $sec $fam $w $l]
    set table [dict get $sec params]
    set v [dict create]
    foreach k {ua ub vth0 tox mobmod} {
        if {![dict exists $card params $k]} {
            if {$k eq "mobmod"} { dict set v mobmod 1.0; continue }
            util::fail "[dict get $card file]:[dict get $card line]: card [dict get $card name] has no $k"
        }
        dict set v $k [variation::value $table [dict get $card params $k expr] $loc {} \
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

# --- the kit's own sampling against the read statistics ------------------------------

# Perturbations that give the read statistics' prediction of the sigma of
# ln|I| of one geometry at its off bias: per mismatch term of the card (in
# the mismatch section) its handle moved by -/+ one sigma, and per process
# variable (in the process section) every kit parameter of the family that
# it moves, set as at -/+ one sigma. Each {tag kind name moves_minus
# moves_plus sigma source}. The family's process terms are left out when
# the process section lacks a parameter (stats process_missing).
proc variation::sensitivity_terms {lib det family w l} {
    set mm [variation::section_read $lib $variation::mm_section]
    set fam [variation::family_def $mm $family]
    set card [variation::card_for $mm $fam $w $l]
    set loc [variation::instance_locals $mm $fam $w $l]
    set terms {}
    dict for {pname d} [dict get $card params] {
        if {[variation::agauss_count [dict get $d expr]] == 0} continue
        lassign [variation::mismatch_sigma $mm $card $pname $loc] s src
        if {$s == 0} continue
        lassign [variation::handle $det $family $pname] q coef
        lappend terms [dict create tag mm_$pname kind mismatch name $pname sigma $s \
            minus [dict create $q [expr {-$s / $coef}]] plus [dict create $q [expr {$s / $coef}]] source $src]
    }
    set pr [variation::section_read $lib $variation::process_section]
    set pfam [variation::family_def $pr $family]
    set pcard [variation::card_for $pr $pfam $w $l]
    set table [dict get $pr params]
    set vars [variation::process_vars $pr]
    set prefix "[string tolower $family]__"
    # the family's kit parameters the card uses
    set qs {}
    dict for {pname d} [dict get $pcard params] {
        foreach u [variation::uses $table [dict get $d expr]] {
            if {[string match $prefix* $u] && $u ni $qs} { lappend qs $u }
        }
    }
    foreach q $qs {
        if {![dict exists $table $q]} {
            return [list $terms "section $variation::process_section does not define $q"]
        }
    }
    foreach v [lsort [dict keys $vars]] {
        set s [dict get $vars $v sigma]
        if {$s == 0} continue
        set moves [dict create -1 {} 1 {}]
        foreach q $qs {
            set d [dict get $table $q]
            if {$v ni [variation::uses $table [dict get $d expr]]} continue
            set where "[dict get $d file]:[dict get $d line]"
            set q0 [variation::value $table [dict get $d expr] {} {} $where]
            foreach k {-1 1} {
                set qk [variation::value $table [dict get $d expr] [dict create $v [expr {[dict get $vars $v nominal] + $k * $s}]] {} $where]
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

# The proofs of the shift mechanism and the kit-sampling check in one go:
# one deck in the deterministic section (proof devices and the
# perturbations of the prediction), one deck of n samples in the mismatch
# section, one deck a family in the process section; at most 3 ngspice
# processes at once. opts: samples (default 400), seed (default 1), dvts
# (the Vt shifts of the offset proof, V). Returns a dict: stats, proofs,
# sampling, times.
proc variation::check {kit corner subckt rundir {opts {}}} {
    variable mm_section
    variable process_section
    variable sampling_z
    set o [dict merge [dict create samples 400 seed 1 dvts {-0.1 -0.03 0.03 0.1} workers 3] $opts]
    set lib [dict get $kit model_lib]
    set det [dict get $corner process]
    set vdd [dict get $corner vdd_v]
    set run [util::run_id variation-check]
    set dsec [variation::section_read $lib $det]
    set geos [variation::geometries $subckt]
    set families [variation::cell_families $subckt]
    set stats {}
    foreach g $geos {
        lassign $g fam w l
        lappend stats [variation::family_stats $lib $fam $w $l]
    }

    # the deterministic deck: proofs and perturbations
    set devs [variation::proof_devices $dsec $geos $vdd [dict get $o dvts]]
    set perts {}
    set sens [dict create]
    set gi 0
    foreach g $geos {
        lassign $g fam w l
        set pol [variation::polarity $dsec $fam]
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
    set wrappers "[variation::wrapper_library $lib $det $families]\n[variation::pert_library $dsec $perts]"
    set setup [variation::setup $corner "shift proofs and sensitivities" $run]
    lassign [variation::devices_deck $lib $det $wrappers $devs $setup] dtext dnames

    # the mismatch section: every geometry at its off bias
    set sdevs {}
    set gi 0
    foreach g $geos {
        lassign $g fam w l
        set pol [variation::polarity $dsec $fam]
        lappend sdevs [dict create id "g$gi" kind kit family $fam w_um $w l_um $l vgs_v 0.0 vds_v [expr {$pol * $vdd}]]
        incr gi
    }
    set n [dict get $o samples]
    set seed [dict get $o seed]
    dict set setup title "kit sampling, section $mm_section"
    lassign [variation::sampling_deck $lib $mm_section $sdevs $n $seed $setup] mtext mnames
    set decks [list [list det $dtext] [list mm $mtext]]
    set pnames [dict create]
    set fi 0
    foreach fam $families {
        set fdevs [lmap d $sdevs {expr {[dict get $d family] eq $fam ? $d : [continue]}}]
        dict set setup title "kit sampling, section $process_section, $fam"
        lassign [variation::sampling_deck $lib $process_section $fdevs $n $seed $setup] ptext pn
        lappend decks [list pr$fi $ptext]
        dict set pnames pr$fi [list $fam $fdevs $pn]
        incr fi
    }
    set t0 [clock milliseconds]
    set res [variation::run_decks $kit $decks $rundir [dict get $o workers] "variation check"]
    set wall_s [expr {([clock milliseconds] - $t0) / 1000.0}]

    set dvals [variation::parsed $res det $dnames]
    set proofs [variation::proof_figures $geos [lmap d $devs {expr {[dict get $d proof] eq "sens" ? [continue] : $d}}] $dvals]
    dict set proofs offset [lmap r [dict get $proofs offset] {
        lassign [dict get $r geo] fam w l
        dict set r mobility_ratio [variation::mobility_ratio $dsec $fam $w $l [dict get $r dvt_v]]
        set r
    }]

    # predictions and the mismatch samples
    set mvals [variation::parsed $res mm $mnames]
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
        if {[catch {variation::parsed $res $pid $pn} pvals]} {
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

# --- the shift at cell level ---------------------------------------------------------

# Shifted copies of a cell for one deck: copy i gets dvth0_v per device
# drawn from its mismatch sigma (dvt_scale times it; 0 for none) and dL per
# family from dl_um (dict family -> um, the same for every copy). Returns
# {copies defs} for bitcell::deck / bitcell::run: copies a list of {id
# subckt}, defs the wrappers and the copies' subckts.
proc variation::cell_copies {lib section subckt k dvt_scale dl_um seed prefix} {
    set families [variation::cell_families $subckt]
    set sigmas [variation::device_sigmas $lib $subckt $families]
    set gen [rng::make $seed]
    set defs [list [variation::wrapper_library $lib $section $families]]
    set copies {}
    for {set i 0} {$i < $k} {incr i} {
        set dv [dict create]
        foreach s $sigmas {
            dict set dv [dict get $s instance] [expr {$dvt_scale * [dict get $s dvt_mm_sigma_v] * [rng::normal gen]}]
        }
        set name "skl_${prefix}_$i"
        lappend defs [variation::shift_subckt $subckt $name $dv $dl_um $families]
        lappend copies [dict create id "${prefix}$i" subckt $name]
    }
    return [list $copies [join $defs \n]]
}

# Zero shift at cell level: the kit's cell as shipped beside a copy through
# the wrappers with every shift zero, and a copy with one mismatch draw,
# in one deck per stored state. Returns state -> {kit_w zero_w shifted_w
# rel}.
proc variation::cell_zero_check {kit corner view subckt rundir} {
    set lib [dict get $kit model_lib]
    set families [variation::cell_families $subckt]
    set zero [dict create]
    foreach f $families { dict set zero $f 0.0 }
    lassign [variation::cell_copies $lib [dict get $corner process] $subckt 1 0.0 $zero 1 zc] zc zdefs
    lassign [variation::cell_copies $lib [dict get $corner process] $subckt 1 1.0 $zero 1 sc] sc sdefs
    # one wrapper library is enough: drop the second copy's
    set sdefs [join [lrange [split $sdefs \n] [llength [split [variation::wrapper_library $lib [dict get $corner process] $families] \n]] end] \n]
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

# --- the report --------------------------------------------------------------------------

proc variation::short_source {src} {
    set out {}
    foreach s $src {
        regsub -all {/\S*?/(libs\.(tech|ref)/)} $s {\1} s
        lappend out $s
    }
    return [join $out "; "]
}

proc variation::geo_text {g} {
    lassign $g fam w l
    return "[variation::short $fam] W=$w L=$l"
}

# Markdown of a variation::check result.
proc variation::format_check {r} {
    variable zero_rel_max
    variable lchange_rel_max
    variable offset_rel_max
    variable sampling_z
    set o {}
    lappend o "# Kit variation statistics and the shift mechanism" ""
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
