# netlist.tcl - reads SPICE netlists (the kit's cell and macro netlists) into
# subckts and instances, and walks a hierarchy into a census of leaf kinds.
# What it cannot parse it refuses, naming the file and line.

namespace eval netlist {
    # Dot-commands that a netlist may hold; anything else is refused.
    variable known_dots {.subckt .ends .include .inc .lib .endl .param .option
        .options .global .model .end .temp .title}
    # First letters of the elements ngspice knows that a cell netlist uses.
    variable known_elements {x m r c l v i d q j k e f g h b}
}

# Logical lines of a SPICE text: comments dropped, '+' continuations joined.
# Each item is {line_number text}; the number is that of the first line.
proc netlist::logical_lines {text where} {
    set out {}
    set n 0
    foreach raw [split $text \n] {
        incr n
        set line [string trimright $raw "\r \t"]
        # An inline comment starts at ' $ ' or ' ; ' (ngspice's forms).
        regsub {\s[$;]\s.*$} $line {} line
        set trimmed [string trimleft $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} continue
        if {[string index $trimmed 0] eq "+"} {
            if {![llength $out]} {
                util::fail "$where:$n: a continuation line '+' with no line before it"
            }
            set last [lindex $out end]
            lset out end [list [lindex $last 0] "[lindex $last 1] [string range $trimmed 1 end]"]
            continue
        }
        lappend out [list $n $trimmed]
    }
    return $out
}

# Split a logical line into words, with 'a = b' joined to 'a=b'.
proc netlist::words {text} {
    regsub -all {\s*=\s*} $text {=} text
    return [regexp -all -inline {\S+} $text]
}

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

# --- leaf census with paths ---------------------------------------------------
#
# A leaf kind is one of two things:
#   - a leaf subckt: a subckt of this netlist that calls no subckt of this
#     netlist, only devices (the bitcell sky130_fd_bd_sram__openram_dp_cell,
#     its replica and dummy cells, the periphery's gates, sense amps and
#     flops);
#   - a device model called outside a leaf subckt: an M element's model or
#     the call of a subckt the netlist does not define (a kit device).
# Devices are what netlist::census counts (M elements and calls of kit
# subckts); R, C and sources are not devices and are no kind. Counts carry
# m= and mult= through every level. An instance path is the instance names
# from below the top subckt down to the leaf, joined by '.', as written.
# The top subckt itself is never a kind.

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
