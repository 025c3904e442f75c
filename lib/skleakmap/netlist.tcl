namespace eval netlist {
    # dot-commands a netlist may hold; anything else is refused
    variable known_dots {.subckt .ends .include .inc .lib .endl .param .option
        .options .global .model .end .temp .title}
    # element letters a cell netlist uses
    variable known_elements {x m r c l v i d q j k e f g h b}
}

# STATEMENTS

# Statements of a SPICE text, each {line pieces}: pieces are the first
# line and every '+' line after it (without the '+'), each {line text}.
# Comment lines between a statement and its continuations are passed over.
# first: the number of the text's first line, for a part of a file.
proc netlist::statements {text where {first 1}} {
    set out {}
    set number [expr {$first - 1}]
    foreach raw [split $text \n] {
        incr number
        set line [string trimright $raw "\r \t"]
        # ngspice's inline comments
        regsub {\s[$;]\s.*$} $line {} line
        set trimmed [string trimleft $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} continue
        if {[string index $trimmed 0] eq "+"} {
            if {![llength $out]} {
                util::fail "$where:$number: a continuation line '+' with no line before it"
            }
            lset out end 1 end+1 [list $number [string range $trimmed 1 end]]
            continue
        }
        lappend out [list $number [list [list $number $trimmed]]]
    }
    return $out
}

# The text of a statement, its pieces joined.
proc netlist::joined {pieces} {
    return [join [lmap piece $pieces {lindex $piece 1}] " "]
}

# Logical lines of a SPICE text, each {line text}.
proc netlist::logical_lines {text where} {
    return [lmap statement [netlist::statements $text $where] {
        list [lindex $statement 0] [netlist::joined [lindex $statement 1]]
    }]
}

# SPICE text given as text or as the path of a file: {text where}.
proc netlist::text_of {netlist} {
    if {[file exists $netlist]} {
        return [list [util::read_file $netlist] [file normalize $netlist]]
    }
    return [list $netlist "netlist text"]
}

# The text of a section of a .lib file and the number of its .lib line.
proc netlist::lib_section {path section} {
    set lines [split [util::read_file $path] \n]
    set start -1
    set number 0
    foreach line $lines {
        incr number
        if {$start < 0 && [regexp -nocase "^\\s*\\.lib\\s+[kit::re_quote $section]\\s*\$" $line]} {
            set start $number
        } elseif {$start >= 0 && [regexp -nocase {^\s*\.endl\M} $line]} {
            return [list $start [join [lrange $lines $start [expr {$number - 2}]] \n]]
        }
    }
    if {$start < 0} {
        util::fail "$path: no section '$section' (.lib $section)"
    }
    util::fail "$path: section '$section' (line $start) has no .endl"
}

# WORDS AND VALUES

# Words of a logical line, with 'a = b' joined to 'a=b'.
proc netlist::words {text} {
    regsub -all {\s*=\s*} $text {=} text
    return [regexp -all -inline {\S+} $text]
}

# Words of an element line split at blanks outside quotes, braces and
# parentheses, with 'a = b' joined to 'a=b'.
proc netlist::element_words {text} {
    set text [regsub -all {\s*=\s*} $text =]
    set out {}
    set word ""
    set depth 0
    set quote ""
    foreach char [split $text ""] {
        if {$quote ne ""} {
            if {$char eq $quote} { set quote "" }
            append word $char
            continue
        }
        switch -- $char {
            ' - \" { set quote $char }
            \{ - ( { incr depth }
            \} - ) { incr depth -1 }
        }
        if {$depth == 0 && [string is space $char]} {
            if {$word ne ""} {
                lappend out $word
                set word ""
            }
            continue
        }
        append word $char
    }
    if {$word ne ""} {
        lappend out $word
    }
    return $out
}

# The name=value assignments of a piece of text, each {name value}, names
# in lower case. A value runs to the next name= outside quotes, braces and
# parentheses.
proc netlist::assignments {text where} {
    set out {}
    set starts {}
    set depth 0
    set quote ""
    set length [string length $text]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $text $i]
        if {$quote ne ""} {
            if {$char eq $quote} { set quote "" }
            continue
        }
        switch -- $char {
            ' - \" { set quote $char; continue }
            \{ - ( { incr depth; continue }
            \} - ) { incr depth -1; continue }
        }
        if {$depth == 0 && [regexp {[A-Za-z_]} $char] &&
            ($i == 0 || [regexp {[\s,]} [string index $text [expr {$i - 1}]]]) &&
            [regexp -start $i {\A[A-Za-z_][A-Za-z0-9_.]*\s*=(?!=)} $text match]} {
            lappend starts [list $i [string length $match]]
            incr i [expr {[string length $match] - 1}]
        }
    }
    if {$depth != 0 || $quote ne ""} {
        util::fail "$where: unbalanced quotes, braces or parentheses in '[string trim $text]'"
    }
    set count [llength $starts]
    if {$count == 0} {
        if {[string trim $text] ne ""} {
            util::fail "$where: no name=value in '[string trim $text]'"
        }
        return {}
    }
    set head [string trim [string range $text 0 [expr {[lindex $starts 0 0] - 1}]]]
    if {$head ne ""} {
        util::fail "$where: '$head' before the first name=value"
    }
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $starts $k] start size
        set end [expr {$k + 1 < $count ? [lindex $starts [expr {$k + 1}] 0] - 1 : $length - 1}]
        regexp {\A([A-Za-z_][A-Za-z0-9_.]*)} [string range $text $start end] -> name
        set value [string trim [string range $text [expr {$start + $size}] $end]]
        if {$value eq ""} {
            util::fail "$where: $name has no value"
        }
        lappend out [list [string tolower $name] $value]
    }
    return $out
}

# The assignments of a statement's pieces, each {name value line}, after
# what matches lead (the command and its words) is cut from the first.
proc netlist::statement_assignments {pieces where lead} {
    set out {}
    set first 1
    foreach piece $pieces {
        lassign $piece number text
        if {$first} {
            regsub -nocase $lead $text {} text
            set first 0
        }
        foreach assignment [netlist::assignments $text "$where:$number"] {
            lappend out [list {*}$assignment $number]
        }
    }
    return $out
}

# A SPICE number with its scale suffix.
proc netlist::number {text where} {
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*$} $text -> value suffix]} {
        util::fail "$where: '$text' is not a number"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 mil 25.4e-6 g 1e9 t 1e12} [string tolower $suffix]]
    return [expr {double($value) * $scale}]
}

# PARSING

proc netlist::load {path} {
    return [netlist::parse [util::read_file $path] $path]
}

# Parse SPICE text. Returns a dict: subckts (lower-case name -> subckt dict),
# top (instances outside any subckt), includes (paths as written).
# A subckt dict: name ports params instances line; an instance dict: name
# kind (first letter, lower case) nodes model params line.
proc netlist::parse {text where} {
    variable known_dots
    variable known_elements
    set subckts [dict create]
    set top {}
    set includes {}
    set cur ""
    foreach item [netlist::logical_lines $text $where] {
        lassign $item n line
        set w [netlist::words $line]
        set head [string tolower [lindex $w 0]]
        if {[string index $head 0] eq "."} {
            if {$head ni $known_dots} {
                util::fail "$where:$n: unknown command '[lindex $w 0]'"
            }
            switch -- $head {
                .subckt {
                    if {$cur ne ""} {
                        util::fail "$where:$n: .subckt inside .subckt [dict get $cur name]"
                    }
                    if {[llength $w] < 2} {
                        util::fail "$where:$n: .subckt with no name"
                    }
                    set rest [lmap t [lrange $w 2 end] {
                        if {[string tolower $t] eq "params:"} continue
                        set t
                    }]
                    lassign [netlist::split_params $rest $where $n] ports params
                    set cur [dict create name [lindex $w 1] ports $ports params $params \
                                 instances {} line $n]
                }
                .ends {
                    if {$cur eq ""} {
                        util::fail "$where:$n: .ends with no open .subckt"
                    }
                    set key [string tolower [dict get $cur name]]
                    if {[dict exists $subckts $key]} {
                        util::fail "$where:$n: subckt [dict get $cur name] defined twice"
                    }
                    dict set subckts $key $cur
                    set cur ""
                }
                .include - .inc - .lib {
                    lappend includes [string trim [lindex $w 1] {"'}]
                }
                default {}
            }
            continue
        }
        set kind [string tolower [string index $head 0]]
        if {$kind ni $known_elements} {
            util::fail "$where:$n: cannot parse '$line'"
        }
        set inst [netlist::element $kind $w $where $n]
        if {$cur eq ""} {
            lappend top $inst
        } else {
            dict lappend cur instances $inst
        }
    }
    if {$cur ne ""} {
        util::fail "$where: subckt [dict get $cur name] (line [dict get $cur line]) has no .ends"
    }
    return [dict create subckts $subckts top $top includes $includes file $where]
}

# Words of a line as {positional params}: name=value words give the params
# (names in lower case); a positional word after a parameter is refused.
proc netlist::split_params {words where n} {
    set pos {}
    set params [dict create]
    foreach t $words {
        if {[string match *=* $t]} {
            lassign [split $t =] k v
            if {$k eq "" || $v eq ""} {
                util::fail "$where:$n: garbled parameter '$t'"
            }
            dict set params [string tolower $k] $v
        } else {
            if {[dict size $params]} {
                util::fail "$where:$n: '$t' after a parameter"
            }
            lappend pos $t
        }
    }
    return [list $pos $params]
}

proc netlist::element {kind w where n} {
    set name [lindex $w 0]
    set nodes {}
    lassign [netlist::split_params [lrange $w 1 end] $where $n] rest params
    switch -- $kind {
        x {
            if {[llength $rest] < 2} {
                util::fail "$where:$n: subckt call $name needs nodes and a subckt name"
            }
            set nodes [lrange $rest 0 end-1]
            set model [lindex $rest end]
        }
        m {
            if {[llength $rest] != 5} {
                util::fail "$where:$n: MOSFET $name needs four nodes and a model"
            }
            set nodes [lrange $rest 0 3]
            set model [lindex $rest 4]
        }
        default {
            # Two-terminal and controlled elements: nodes then value or model.
            if {[llength $rest] < 3} {
                util::fail "$where:$n: element $name needs two nodes and a value"
            }
            set nodes [lrange $rest 0 1]
            set model [lrange $rest 2 end]
        }
    }
    return [dict create name $name kind $kind nodes $nodes model $model \
                params $params line $n]
}

proc netlist::subckt {nl name} {
    set key [string tolower $name]
    if {![dict exists $nl subckts $key]} {
        util::fail "[dict get $nl file]: no subckt $name"
    }
    return [dict get $nl subckts $key]
}

# W and L of an instance, as numbers.
proc netlist::instance_wl {inst} {
    foreach k {w l} {
        if {![dict exists $inst params $k]} {
            util::fail "instance [dict get $inst name] (line [dict get $inst line]) gives no $k"
        }
        set $k [util::real [dict get $inst params $k] "instance [dict get $inst name] $k"]
    }
    return [list $w $l]
}

# CENSUS

# Census of leaf kinds under a subckt: leaf kind -> count. A leaf is a
# MOSFET (by model) or a call of a subckt this netlist does not define (a
# kit device). Multipliers m= and mult= count.
proc netlist::census {nl name} {
    set out [dict create]
    netlist::census_walk $nl $name 1 out 0
    return $out
}

proc netlist::census_walk {nl name mult outVar depth} {
    upvar 1 $outVar out
    if {$depth > 64} {
        util::fail "[dict get $nl file]: hierarchy under $name is deeper than 64 (a loop?)"
    }
    foreach inst [dict get [netlist::subckt $nl $name] instances] {
        set m 1
        foreach k {m mult} {
            if {[dict exists $inst params $k]} {
                set m [expr {$m * [util::real [dict get $inst params $k] "[dict get $nl file]:[dict get $inst line]: $k"]}]
            }
        }
        set kind [dict get $inst kind]
        set model [dict get $inst model]
        if {$kind eq "x" && [dict exists $nl subckts [string tolower $model]]} {
            netlist::census_walk $nl $model [expr {$mult * $m}] out [expr {$depth + 1}]
        } elseif {$kind in {x m}} {
            # counts stay numbers (m= may be written 2 or 2.0), never dict incr
            set have [expr {[dict exists $out $model] ? [dict get $out $model] : 0}]
            dict set out $model [expr {$have + $mult * $m}]
        }
    }
}

# LEAF CENSUS

# A leaf kind is a subckt of the netlist that calls no other subckt of it
# (the bitcell, the periphery's gates, sense amps and flops), or a device
# model called outside such a subckt. R, C and sources are no kind, and
# the top subckt is never one. An instance path names the instances below
# the top down to the leaf, joined by '.'.

# The multiplier of an instance (m= times mult=), an integer when it is one.
proc netlist::inst_mult {nl inst} {
    set m 1
    foreach k {m mult} {
        if {[dict exists $inst params $k]} {
            set m [expr {$m * [util::real [dict get $inst params $k] "[dict get $nl file]:[dict get $inst line]: $k"]}]
        }
    }
    if {$m == floor($m) && abs($m) < 2**53} {
        return [expr {wide($m)}]
    }
    return $m
}

# 1 when the subckt calls no subckt that this netlist defines.
proc netlist::is_leaf {nl name} {
    foreach inst [dict get [netlist::subckt $nl $name] instances] {
        if {[dict get $inst kind] eq "x" && [dict exists $nl subckts [string tolower [dict get $inst model]]]} {
            return 0
        }
    }
    return 1
}

# What one instance is to the leaf census: {sub NAME} for a call of a
# non-leaf subckt, {leaf NAME} for a leaf subckt, {device MODEL}, or {}
# for an element that is no device.
proc netlist::inst_role {nl inst memoVar} {
    upvar 1 $memoVar memo
    set kind [dict get $inst kind]
    set model [dict get $inst model]
    if {$kind eq "x"} {
        set key [string tolower $model]
        if {[dict exists $nl subckts $key]} {
            if {![dict exists $memo leaf $key]} {
                dict set memo leaf $key [netlist::is_leaf $nl $model]
            }
            set name [dict get $nl subckts $key name]
            return [list [expr {[dict get $memo leaf $key] ? "leaf" : "sub"}] $name]
        }
        return [list device $model]
    }
    if {$kind eq "m"} {
        return [list device $model]
    }
    return {}
}

# Leaf kinds under one instance of a subckt: kind -> count. Memoised per
# subckt, so a macro's 8192 bitcells cost one multiplication, not a walk.
proc netlist::kinds_under {nl name memoVar {depth 0}} {
    upvar 1 $memoVar memo
    set key [string tolower $name]
    if {[dict exists $memo under $key]} {
        return [dict get $memo under $key]
    }
    if {$depth > 64} {
        util::fail "[dict get $nl file]: hierarchy under $name is deeper than 64 (a loop?)"
    }
    set out [dict create]
    foreach inst [dict get [netlist::subckt $nl $name] instances] {
        set role [netlist::inst_role $nl $inst memo]
        if {![llength $role]} continue
        lassign $role what target
        set m [netlist::inst_mult $nl $inst]
        if {$what eq "sub"} {
            dict for {k n} [netlist::kinds_under $nl $target memo [expr {$depth + 1}]] {
                set have [expr {[dict exists $out $k] ? [dict get $out $k] : 0}]
                dict set out $k [expr {$have + $m * $n}]
            }
        } else {
            set have [expr {[dict exists $out $target] ? [dict get $out $target] : 0}]
            dict set out $target [expr {$have + $m}]
        }
    }
    dict set memo under $key $out
    return $out
}

# Devices in one instance of a kind: 1 for a device model, the census sum
# of a leaf subckt (m= included).
proc netlist::kind_devices {nl kind memoVar} {
    upvar 1 $memoVar memo
    set key [string tolower $kind]
    if {[dict exists $memo leaf $key] && [dict get $memo leaf $key]} {
        set sum 0
        dict for {model n} [netlist::census $nl $kind] {
            set sum [expr {$sum + $n}]
        }
        return [expr {$sum == floor($sum) ? wide($sum) : $sum}]
    }
    return 1
}

# Leaf census of a subckt: kind -> dict of
#   type     subckt | device
#   count    instances of the kind under the top (m= included)
#   devices  devices in one instance (1 for a device)
#   models   census of one instance: model -> count
#   paths    up to `examples` instance paths, in netlist order
# Every path of one kind: netlist::leaf_paths.
proc netlist::leaf_census {nl name {examples 3}} {
    set memo [dict create leaf {} under {}]
    set counts [netlist::kinds_under $nl $name memo]
    set need [dict create]
    dict for {k n} $counts {
        dict set need $k $examples
    }
    set found [dict create]
    if {$examples > 0} {
        netlist::paths_walk $nl $name "" need found memo 0 ""
    }
    set out [dict create]
    dict for {k n} $counts {
        set lk [string tolower $k]
        set is_sub [expr {[dict exists $memo leaf $lk] && [dict get $memo leaf $lk]}]
        if {$is_sub} {
            set models [dict map {model c} [netlist::census $nl $k] {
                expr {$c == floor($c) ? wide($c) : $c}
            }]
        } else {
            set models [dict create $k 1]
        }
        dict set out $k [dict create type [expr {$is_sub ? "subckt" : "device"}] \
            count $n devices [netlist::kind_devices $nl $k memo] models $models \
            paths [expr {[dict exists $found $k] ? [dict get $found $k] : {}}]]
    }
    return $out
}

# Depth-first walk that records paths of the kinds still in need; a
# subtree with no needed kind under it is not entered. With only set, the
# walk is restricted to that kind and records all of its paths.
proc netlist::paths_walk {nl name prefix needVar foundVar memoVar depth only} {
    upvar 1 $needVar need $foundVar found $memoVar memo
    if {$depth > 64} {
        util::fail "[dict get $nl file]: hierarchy under $name is deeper than 64 (a loop?)"
    }
    foreach inst [dict get [netlist::subckt $nl $name] instances] {
        set role [netlist::inst_role $nl $inst memo]
        if {![llength $role]} continue
        lassign $role what target
        set path [expr {$prefix eq "" ? [dict get $inst name] : "$prefix.[dict get $inst name]"}]
        if {$what eq "sub"} {
            set under [netlist::kinds_under $nl $target memo]
            set go 0
            if {$only ne ""} {
                set go [dict exists $under $only]
            } else {
                foreach k [dict keys $under] {
                    if {[dict get $need $k] > 0} { set go 1; break }
                }
            }
            if {$go} {
                netlist::paths_walk $nl $target $path need found memo [expr {$depth + 1}] $only
            }
        } elseif {$only ne ""} {
            if {$target eq $only} {
                dict lappend found $target $path
            }
        } elseif {[dict get $need $target] > 0} {
            dict lappend found $target $path
            dict incr need $target -1
        }
    }
}

# Every instance path of one leaf kind under a subckt, in netlist order
# (an instance with m=2 is one path). A kind not under the subckt fails.
proc netlist::leaf_paths {nl name kind} {
    set memo [dict create leaf {} under {}]
    set counts [netlist::kinds_under $nl $name memo]
    if {![dict exists $counts $kind]} {
        util::fail "[dict get $nl file]: no leaf kind $kind under $name (kinds: [join [lsort [dict keys $counts]] {, }])"
    }
    set need [dict create]
    set found [dict create]
    netlist::paths_walk $nl $name "" need found memo 0 $kind
    return [dict get $found $kind]
}

# Devices under a subckt: the sum of netlist::census, m= included, reached
# through the memoised leaf kinds.
proc netlist::device_count {nl name} {
    set memo [dict create leaf {} under {}]
    set sum 0
    dict for {k n} [netlist::kinds_under $nl $name memo] {
        set sum [expr {$sum + $n * [netlist::kind_devices $nl $k memo]}]
    }
    return $sum
}
