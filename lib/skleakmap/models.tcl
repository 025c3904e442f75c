namespace eval models {
    # sections read, by library path, modification time and section
    variable sections
    array set sections {}
    # families read, by library path, modification time, section and name
    variable families
    array set families {}
}

# SECTIONS

# A section of a model library: its files in include order, every
# top-level .param with its file and line (the last definition wins, as in
# ngspice), the subckts as read and the scale option. A subckt keeps its
# .param and .model statements unparsed until models::family asks for it,
# because the continuous models hold thousands of card lines.
proc models::section {lib section} {
    variable sections
    if {![file exists $lib]} {
        util::fail "model library not found: $lib"
    }
    set key [list [file normalize $lib] [file mtime $lib] $section]
    if {[info exists sections($key)]} {
        return $sections($key)
    }
    lassign [netlist::lib_section $lib $section] start body
    set read [dict create lib [file normalize $lib] section $section files {} \
                  params [dict create] subckts [dict create] scale {}]
    models::walk_text read $body [file normalize $lib] [expr {$start + 1}] 0
    if {[dict get $read scale] eq ""} {
        util::fail "$lib section $section: no .option scale= line in any of its [llength [dict get $read files]] files"
    }
    set sections($key) $read
    return $read
}

proc models::walk_file {readVar path depth} {
    upvar 1 $readVar read
    if {$depth > 20} {
        util::fail "$path: includes nested deeper than 20"
    }
    if {![file exists $path]} {
        util::fail "model file not found: $path"
    }
    dict lappend read files $path
    models::walk_text read [util::read_file $path] $path 1 $depth
}

# One file's text, or a section's whose first line is line first.
proc models::walk_text {readVar text path first depth} {
    upvar 1 $readVar read
    set dir [file dirname $path]
    set subckt ""
    foreach statement [netlist::statements $text $path $first] {
        lassign $statement number pieces
        set where "$path:$number"
        set words [regexp -all -inline {\S+} [lindex $pieces 0 1]]
        set head [string tolower [lindex $words 0]]
        switch -- $head {
            .include - .inc {
                set include [string trim [lindex $words 1] {"'}]
                if {$include eq ""} {
                    util::fail "$where: .include with no file"
                }
                models::walk_file read [file normalize [file join $dir $include]] [expr {$depth + 1}]
            }
            .lib {
                if {[llength $words] != 3} {
                    util::fail "$where: .lib needs a file and a section"
                }
                set include [file normalize [file join $dir [string trim [lindex $words 1] {"'}]]]
                if {![file exists $include]} {
                    util::fail "model file not found: $include (named at $where)"
                }
                lassign [netlist::lib_section $include [lindex $words 2]] start body
                dict lappend read files $include
                models::walk_text read $body $include [expr {$start + 1}] [expr {$depth + 1}]
            }
            .option - .options {
                foreach piece $pieces {
                    if {[regexp -nocase {\mscale\s*=\s*([0-9.eE+-]+)([a-zA-Z]*)} [lindex $piece 1] -> value suffix]} {
                        if {[regexp -nocase {^parser} [lindex $words 1]]} continue
                        dict set read scale [netlist::number "$value$suffix" $where]
                    }
                }
            }
            .subckt {
                if {$subckt ne ""} {
                    util::fail "$where: .subckt inside .subckt"
                }
                set subckt [dict create name [lindex $words 1] file $path line $number head $statement \
                                param_statements {} model_statements {} elements {}]
            }
            .ends {
                if {$subckt eq ""} {
                    util::fail "$where: .ends with no .subckt"
                }
                dict set read subckts [string tolower [dict get $subckt name]] $subckt
                set subckt ""
            }
            .param {
                if {$subckt ne ""} {
                    dict lappend subckt param_statements $statement
                    continue
                }
                foreach assignment [netlist::statement_assignments $pieces $path {^\s*\.param}] {
                    lassign $assignment name value line
                    dict set read params $name [dict create expr $value file $path line $line]
                }
            }
            .model {
                if {$subckt eq ""} continue
                dict lappend subckt model_statements [list [lindex $words 1] [string tolower [lindex $words 2]] $statement]
            }
            default {
                if {$subckt ne "" && [string index $head 0] ne "."} {
                    dict lappend subckt elements [list $number [netlist::joined $pieces] $pieces]
                }
            }
        }
    }
    if {$subckt ne ""} {
        util::fail "$path: subckt [dict get $subckt name] (line [dict get $subckt line]) has no .ends"
    }
}

# FAMILIES AND CARDS

# A family of a section: its subckt's .param defaults and its model cards
# (bins), each parameter {expr file line}.
proc models::family {sec family} {
    variable families
    set lib [dict get $sec lib]
    set memo [list $lib [expr {[file exists $lib] ? [file mtime $lib] : 0}] [dict get $sec section] [string tolower $family]]
    if {![info exists families($memo)]} {
        set families($memo) [models::family_read $sec $family]
    }
    return $families($memo)
}

proc models::family_read {sec family} {
    set key [string tolower $family]
    if {![dict exists $sec subckts $key]} {
        util::fail "family '$family' is not defined in section [dict get $sec section] of [dict get $sec lib] ([dict size [dict get $sec subckts]] subckts read from [llength [dict get $sec files]] files)"
    }
    set raw [dict get $sec subckts $key]
    set path [dict get $raw file]
    set out [dict create name [dict get $raw name] file $path line [dict get $raw line] \
                 head [dict get $raw head] elements [dict get $raw elements] \
                 params [dict create] cards {}]
    # the parameters of the .subckt line (mult=1) ahead of its .param lines
    foreach piece [lindex [dict get $raw head] 1] {
        lassign $piece line text
        foreach assignment [netlist::assignments [models::after_words $text] "$path:$line"] {
            lassign $assignment name value
            dict set out params $name [dict create expr $value file $path line $line]
        }
    }
    foreach statement [dict get $raw param_statements] {
        foreach assignment [netlist::statement_assignments [lindex $statement 1] $path {^\s*\.param}] {
            lassign $assignment name value line
            dict set out params $name [dict create expr $value file $path line $line]
        }
    }
    # each element's own parameters (the kit's continuous families set
    # delvto there)
    dict set out element_params {}
    foreach element [dict get $raw elements] {
        lassign $element line text pieces
        set params [dict create]
        set first 1
        foreach piece $pieces {
            lassign $piece number piece_text
            if {$first} {
                set piece_text [models::after_words $piece_text]
                set first 0
            }
            foreach assignment [netlist::assignments $piece_text "$path:$number"] {
                lassign $assignment name value
                dict set params $name [dict create expr $value file $path line $number]
            }
        }
        dict lappend out element_params [dict create line $line name [lindex $text 0] params $params]
    }
    foreach model [dict get $raw model_statements] {
        lassign $model name type statement
        set card [dict create name $name type $type file $path line [lindex $statement 0] params [dict create]]
        foreach assignment [netlist::statement_assignments [lindex $statement 1] $path {^\s*\.model\s+\S+\s+\S+}] {
            lassign $assignment parameter value line
            dict set card params $parameter [dict create expr $value file $path line $line]
        }
        dict lappend out cards $card
    }
    if {![llength [dict get $out cards]]} {
        util::fail "$path:[dict get $out line]: subckt $family holds no model card"
    }
    return $out
}

# The text of a statement from its first name=value on: the words before
# it (a name, nodes, a model) dropped.
proc models::after_words {text} {
    if {![regexp -indices {(?:^|\s)[A-Za-z_][A-Za-z0-9_.]*\s*=(?!=)} $text match]} {
        return ""
    }
    return [string trimleft [string range $text [lindex $match 0] end]]
}

# The port names of a subckt as read (a family or a raw subckt of a section).
proc models::ports {subckt} {
    set words [regexp -all -inline {\S+} [netlist::joined [lindex [dict get $subckt head] 1]]]
    set ports {}
    foreach word [lrange $words 2 end] {
        if {[string match *=* $word] || [string tolower $word] eq "params:"} break
        lappend ports [string tolower $word]
    }
    if {![llength $ports]} {
        util::fail "[dict get $subckt file]:[dict get $subckt line]: subckt [dict get $subckt name] lists no ports"
    }
    return $ports
}

# A family's polarity from its card types: 1 for nmos, -1 for pmos.
proc models::polarity {family} {
    set types [lsort -unique [lmap card [dict get $family cards] {dict get $card type}]]
    switch -- $types {
        nmos { return 1 }
        pmos { return -1 }
    }
    util::fail "family [dict get $family name]: cards of type '[join $types {, }]', not all nmos or all pmos"
}

# The card (bin) ngspice selects for an instance W, L (um, scaled by the
# section's scale option), both ends of each limit included.
proc models::card {sec family w_um l_um} {
    set scale [dict get $sec scale]
    set l [expr {$l_um * $scale}]
    set w [expr {$w_um * $scale}]
    set eps 1e-12
    foreach card [dict get $family cards] {
        set limits {}
        foreach k {lmin lmax wmin wmax} {
            if {![dict exists $card params $k]} {
                util::fail "[dict get $card file]:[dict get $card line]: card [dict get $card name] has no $k"
            }
            dict set limits $k [models::value {} [dict get $card params $k expr] {} {} \
                "[dict get $card file]:[dict get $card params $k line]"]
        }
        if {$l >= [dict get $limits lmin] * (1 - $eps) && $l <= [dict get $limits lmax] * (1 + $eps) &&
            $w >= [dict get $limits wmin] * (1 - $eps) && $w <= [dict get $limits wmax] * (1 + $eps)} {
            dict set card limits_um [dict map {k v} $limits {expr {$v / $scale}}]
            return $card
        }
    }
    util::fail "no bin of [dict get $family name] ([dict get $family file]) holds W=$w_um L=$l_um"
}

# Locals of a card's expressions for an instance: the subckt's parameters
# in the order written, each evaluated with those before it, and the
# instance's w, l and given values (name -> number: an instance's mult, a
# kit variable moved) ahead of the defaults. draws: parameter -> the
# draws of the AGAUSS calls in its own expression (as models::value).
proc models::locals {sec family w_um l_um {given {}} {draws {}}} {
    set locals [dict merge $given [dict create w $w_um l $l_um]]
    dict for {k d} [dict get $family params] {
        if {[dict exists $locals $k]} continue
        set own [expr {[dict exists $draws $k] ? [dict get $draws $k] : {}}]
        dict set locals $k [models::value [dict get $sec params] [dict get $d expr] $locals $own \
            "[dict get $d file]:[dict get $d line]: $k"]
    }
    return $locals
}

proc models::card_param {card name} {
    if {![dict exists $card params $name]} {
        util::fail "[dict get $card file]:[dict get $card line]: card [dict get $card name] has no $name"
    }
    return [dict get $card params $name]
}

# EXPRESSIONS

# Tokens of a kit expression inside its quotes or braces, each {kind
# text}: call (a function name with the blanks and the parenthesis after
# it), name, number or char.
proc models::tokens {expr} {
    set text [string trim $expr]
    if {[regexp {^'(.*)'$} $text -> inner] || [regexp {^\{(.*)\}$} $text -> inner] || [regexp {^"(.*)"$} $text -> inner]} {
        set text $inner
    }
    set out {}
    set i 0
    set length [string length $text]
    while {$i < $length} {
        set rest [string range $text $i end]
        if {[regexp {\A[A-Za-z_][A-Za-z0-9_]*\s*\(} $rest token]} {
            lappend out [list call $token]
        } elseif {[regexp {\A[A-Za-z_][A-Za-z0-9_]*} $rest token]} {
            lappend out [list name $token]
        } elseif {[regexp -nocase {\A(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(?:meg|mil|[fpnumkgt])?} $rest token]} {
            lappend out [list number $token]
        } else {
            set token [string index $text $i]
            lappend out [list char $token]
        }
        incr i [string length $token]
    }
    return $out
}

# Value of a kit expression. table: name -> {expr file line}; locals:
# name -> number, ahead of the table; draws: occurrence -> k for the
# AGAUSS calls written in this expression itself, in order of writing
# (each gives its mean plus k times its sigma, k = 0 when not given).
# Parameters named in the expression are evaluated with no draws.
proc models::value {table expr locals {draws {}} {where expression} {depth 0}} {
    if {$depth > 40} {
        util::fail "$where: parameters nested deeper than 40 (a loop?)"
    }
    set out ""
    set occurrence 0
    foreach token [models::tokens $expr] {
        lassign $token kind text
        switch -- $kind {
            call {
                regexp {\A[A-Za-z_][A-Za-z0-9_]*} $text name
                set after [string range $text [string length $name] end]
                switch -- [string tolower $name] {
                    sqrt - exp - abs - pow - min - max - log10 {
                        append out [string tolower $name] $after
                    }
                    ln - log {
                        append out log $after
                    }
                    agauss {
                        # agauss(mu, a, s) at draw k is mu + k a / s
                        set k [expr {[dict exists $draws $occurrence] ? double([dict get $draws $occurrence]) : 0.0}]
                        append out "skl_agauss($k,"
                        incr occurrence
                    }
                    default {
                        util::fail "$where: function '$name' is not one skleakmap evaluates"
                    }
                }
            }
            name {
                set lname [string tolower $text]
                if {[dict exists $locals $lname]} {
                    set v [dict get $locals $lname]
                } elseif {[dict exists $table $lname]} {
                    set d [dict get $table $lname]
                    set v [models::value $table [dict get $d expr] $locals {} \
                               "[dict get $d file]:[dict get $d line]: $lname" [expr {$depth + 1}]]
                } else {
                    util::fail "$where: undefined parameter $lname"
                }
                append out "([expr {double($v)}])"
            }
            number {
                append out "([netlist::number $text $where])"
            }
            char {
                set char $text
                if {$char eq "^"} { set char ** }
                # numparam reads braces inside an expression as parentheses
                if {$char eq "\{"} { set char ( }
                if {$char eq "\}"} { set char ) }
                if {[string first $char "+-*/(), \t"] < 0} {
                    util::fail "$where: cannot read '$char' in '$expr'"
                }
                append out $char
            }
        }
    }
    if {[catch {expr $out} v]} {
        util::fail "$where: cannot evaluate '$expr': $v"
    }
    return [expr {double($v)}]
}

proc ::tcl::mathfunc::skl_agauss {k mu a s} {
    return [expr {$mu + $k * $a / $s}]
}

# Parameter names an expression uses, followed through the table down to
# the names that define nothing further.
proc models::uses {table expr {seen {}}} {
    # function names and numbers (an exponent letter is no name) out
    set text [regsub -all {[A-Za-z_][A-Za-z0-9_]*\s*\(} $expr "("]
    set text [regsub -all -nocase {(^|[^A-Za-z0-9_.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?[a-z]*} $text {\1 }]
    foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $text] {
        set lname [string tolower $name]
        if {$lname in $seen} continue
        lappend seen $lname
        if {[dict exists $table $lname]} {
            set seen [models::uses $table [dict get $table $lname expr] $seen]
        }
    }
    return $seen
}

proc models::agauss_count {expr} {
    return [regexp -all -nocase {\magauss\s*\(} $expr]
}
