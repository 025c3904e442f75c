namespace eval levels {
    # Evaluations of channel-connected groups allowed per group before a
    # relaxation counts as not settling (a loop that oscillates).
    variable passes_per_group 40
    # A group's own gating nets tried in every assignment, at most this many.
    variable self_limit 4
}

# FLATTENING

# The hierarchy under top as one flat transistor netlist. polarity: model
# (lower case) -> n | p for every device model the netlist calls. Nets of
# top's ports keep their own names (lower case); a net inside an instance
# is named prefix.path.net, as ngspice names it when top is instanced as
# prefix. record: leaf kinds whose instances are kept with every net they
# see (local net -> net index). Returns a dict:
#   names     net index -> name
#   index     name -> net index
#   type gate a b   per device: n|p, the gate net and the channel nets
#   devices   per device: {path name} of its call
#   leaves    kind -> list of {path nets}
proc levels::flatten {nl top polarity {prefix xmacro} {record {}}} {
    set flat [dict create names {} index [dict create] type {} gate {} a {} b {} devices {} leaves [dict create]]
    set map [dict create]
    foreach p [dict get [netlist::subckt $nl $top] ports] {
        dict set map [string tolower $p] [levels::net flat [string tolower $p]]
    }
    dict set map 0 [levels::net flat 0]
    set record [lmap k $record {string tolower $k}]
    array set leaves {}
    levels::walk $nl [string tolower $top] {} $map $polarity $prefix $record flat leaves 0
    foreach kind [array names leaves] {
        dict set flat leaves $kind $leaves($kind)
    }
    return $flat
}

proc levels::net {flatVar name} {
    upvar 1 $flatVar flat
    if {[dict exists $flat index $name]} {
        return [dict get $flat index $name]
    }
    set i [llength [dict get $flat names]]
    dict lappend flat names $name
    dict set flat index $name $i
    return $i
}

proc levels::walk {nl name path map polarity prefix record flatVar leavesVar depth} {
    upvar 1 $flatVar flat $leavesVar leaves
    if {$depth > 64} {
        util::fail "[dict get $nl file]: hierarchy under $name is deeper than 64 (a loop?)"
    }
    set sub [netlist::subckt $nl $name]
    set here [join [concat [list $prefix] $path] .]
    foreach inst [dict get $sub instances] {
        set kind [dict get $inst kind]
        set model [string tolower [dict get $inst model]]
        set where "[dict get $nl file]:[dict get $inst line]"
        set ids {}
        foreach node [dict get $inst nodes] {
            set node [string tolower $node]
            if {![dict exists $map $node]} {
                dict set map $node [levels::net flat "$here.$node"]
            }
            lappend ids [dict get $map $node]
        }
        if {$kind eq "x" && [dict exists $nl subckts $model]} {
            set child [netlist::subckt $nl $model]
            set ports [dict get $child ports]
            if {[llength $ports] != [llength $ids]} {
                util::fail "$where: [dict get $inst name] gives [llength $ids] nodes to $model of [llength $ports] ports"
            }
            set cmap [dict create 0 [dict get $map 0]]
            foreach p $ports id $ids {
                dict set cmap [string tolower $p] $id
            }
            set ipath [concat $path [list [string tolower [dict get $inst name]]]]
            set before [llength [dict get $flat names]]
            levels::walk $nl $model $ipath $cmap $polarity $prefix $record flat leaves [expr {$depth + 1}]
            if {$model in $record} {
                # the leaf's own nets: its ports and every net made inside it
                set nets [dict create]
                foreach p $ports id $ids {
                    dict set nets [string tolower $p] $id
                }
                set inner "[join [concat [list $prefix] $ipath] .]."
                set names [dict get $flat names]
                for {set i $before} {$i < [llength $names]} {incr i} {
                    set n [lindex $names $i]
                    if {[string first $inner $n] == 0} {
                        dict set nets [string range $n [string length $inner] end] $i
                    }
                }
                lappend leaves($model) [list $ipath $nets]
            }
            continue
        }
        if {$kind ni {x m}} {
            util::fail "$where: [dict get $inst name] is no device call or MOSFET; the switch-level netlist holds transistors only"
        }
        if {![dict exists $polarity $model]} {
            util::fail "$where: [dict get $inst name] calls $model, whose polarity is not known"
        }
        if {[llength $ids] != 4} {
            util::fail "$where: [dict get $inst name] has [llength $ids] nodes, not drain, gate, source and body"
        }
        lassign $ids d g s
        dict lappend flat type [dict get $polarity $model]
        dict lappend flat gate $g
        dict lappend flat a $d
        dict lappend flat b $s
        dict lappend flat devices [list $path [string tolower [dict get $inst name]]]
    }
}

# CHANNEL-CONNECTED GROUPS

# The groups of nets joined by device channels, sources excluded (a source
# bounds a group). sources: net index -> level. Returns a dict:
#   of       net index -> group (sources: -1)
#   nets     group -> nets
#   devs     group -> devices with a channel terminal in it
#   fanout   net index -> groups whose devices it gates
proc levels::groups {flat sources} {
    set n [llength [dict get $flat names]]
    for {set i 0} {$i < $n} {incr i} {
        set parent($i) $i
    }
    foreach a [dict get $flat a] b [dict get $flat b] {
        if {[dict exists $sources $a] || [dict exists $sources $b] || $a == $b} continue
        set ra [levels::root parent $a]
        set rb [levels::root parent $b]
        if {$ra != $rb} {
            set parent($ra) $rb
        }
    }
    set of {}
    set id [dict create]
    set nets {}
    for {set i 0} {$i < $n} {incr i} {
        if {[dict exists $sources $i]} {
            lappend of -1
            continue
        }
        set r [levels::root parent $i]
        if {![dict exists $id $r]} {
            dict set id $r [llength $nets]
            lappend nets {}
        }
        set g [dict get $id $r]
        lappend of $g
        lset nets $g [concat [lindex $nets $g] $i]
    }
    set devs [lrepeat [llength $nets] {}]
    set fan [dict create]
    set k 0
    foreach a [dict get $flat a] b [dict get $flat b] g [dict get $flat gate] {
        set ga [lindex $of $a]
        set gb [lindex $of $b]
        set grp [expr {$ga >= 0 ? $ga : $gb}]
        if {$grp >= 0} {
            lset devs $grp [concat [lindex $devs $grp] $k]
            dict set fan $g $grp 1
        }
        incr k
    }
    set fanout [dict create]
    dict for {g grps} $fan {
        dict set fanout $g [dict keys $grps]
    }
    return [dict create of $of nets $nets devs $devs fanout $fanout]
}

proc levels::root {parentVar i} {
    upvar 1 $parentVar parent
    set r $i
    while {$parent($r) != $r} {
        set r $parent($r)
    }
    while {$parent($i) != $r} {
        set next $parent($i)
        set parent($i) $r
        set i $next
    }
    return $r
}

# EVALUATION
#
# A device conducts when its gate is at the level that turns it on; nets
# joined by conducting devices take the level of the sources they reach.
# A net that reaches no source floats, one that reaches both rails through
# conducting devices is in conflict, and one whose level hangs on a gate of
# unknown level stays unknown. Body terminals are no channel.

# Conduction of a device for its gate level: 1 on, 0 off, 2 unknown.
proc levels::conducts {type level} {
    if {$level == 2} { return 2 }
    if {$type eq "n"} { return $level }
    return [expr {!$level}]
}

# One group's levels from its gates: per net {level state root}, root the
# net that names the set of nets joined by conducting devices, state one of
# driven, floating, conflict, unknown. A floating net takes hold (the level
# a hold source gives it); one that no channel touches takes idle.
proc levels::group_levels {flat grp nets devs valuesVar sources hold idle} {
    upvar 1 $valuesVar values
    if {![llength $devs]} {
        set out [dict create]
        foreach i $nets { dict set out $i [list $idle floating $i] }
        return $out
    }
    set type [dict get $flat type]
    set gate [dict get $flat gate]
    set as [dict get $flat a]
    set bs [dict get $flat b]
    foreach i $nets {
        set on($i) $i
        set any($i) $i
    }
    # nets joined by conducting devices (on), and by any device that may
    # conduct (any); the sources each set reaches
    set reach {}
    foreach k $devs {
        set c [levels::conducts [lindex $type $k] [lindex $values [lindex $gate $k]]]
        if {$c == 0} continue
        set a [lindex $as $k]
        set b [lindex $bs $k]
        set ina [info exists on($a)]
        set inb [info exists on($b)]
        if {$ina && $inb} {
            if {$c == 1} {
                set ra [levels::root on $a]
                set rb [levels::root on $b]
                if {$ra != $rb} { set on($ra) $rb }
            }
            set ra [levels::root any $a]
            set rb [levels::root any $b]
            if {$ra != $rb} { set any($ra) $rb }
        } elseif {$ina && [dict exists $sources $b]} {
            lappend reach $a [dict get $sources $b] $c
        } elseif {$inb && [dict exists $sources $a]} {
            lappend reach $b [dict get $sources $a] $c
        }
    }
    foreach {x v c} $reach {
        lappend maybe([levels::root any $x]) $v
        if {$c == 1} {
            lappend sure([levels::root on $x]) $v
        }
    }
    set out [dict create]
    foreach i $nets {
        set r [levels::root on $i]
        if {![info exists res($r)]} {
            set sl [expr {[info exists sure($r)] ? [lsort -unique $sure($r)] : {}}]
            set m [levels::root any $i]
            set ml [expr {[info exists maybe($m)] ? [lsort -unique $maybe($m)] : {}}]
            if {[llength $sl] > 1} {
                set res($r) [list 2 conflict $r]
            } elseif {[llength $sl] == 1} {
                set res($r) [expr {[llength $ml] == 1 ? [list $sl driven $r] : [list 2 unknown $r]}]
            } elseif {[llength $ml]} {
                set res($r) [list 2 unknown $r]
            } else {
                set res($r) [list $hold floating $r]
            }
        }
        dict set out $i $res($r)
    }
    return $out
}

# A group's levels when some of its own nets gate its devices (a sense
# amplifier's cross-coupled pair): every assignment of those nets is tried
# and kept if the group then gives them back (driven to those levels, or
# floating at the hold level). One such assignment is the
# group's levels; of several, the one whose nets agree with most of the
# nets they face across an off device (what the pair sensed before its
# feedback closed) is taken, and its own nets are marked bistable; a tie,
# or no assignment, leaves them unknown. At most self_limit such nets.
proc levels::group_eval {flat nets devs selfs valuesVar sources hold idle} {
    upvar 1 $valuesVar values
    variable self_limit
    if {![llength $selfs]} {
        return [levels::group_levels $flat 0 $nets $devs values $sources $hold $idle]
    }
    if {[llength $selfs] > $self_limit} {
        set res [levels::group_levels $flat 0 $nets $devs values $sources $hold $idle]
        foreach i $selfs { dict set res $i [list 2 unknown [lindex [dict get $res $i] 2]] }
        return $res
    }
    set saved [lmap i $selfs {lindex $values $i}]
    set found {}
    set n [llength $selfs]
    for {set m 0} {$m < (1 << $n)} {incr m} {
        set want {}
        set k 0
        foreach i $selfs {
            set v [expr {($m >> $k) & 1}]
            lset values $i $v
            lappend want $v
            incr k
        }
        set res [levels::group_levels $flat 0 $nets $devs values $sources $hold $idle]
        set same 1
        foreach i $selfs v $want {
            lassign [dict get $res $i] got st
            if {$got != $v || $st ni {driven floating}} { set same 0; break }
        }
        if {$same} {
            lappend found [list $want $res [levels::facing $flat $devs $selfs $want $res values $sources]]
        }
    }
    foreach i $selfs v $saved { lset values $i $v }
    if {[llength $found] == 1} {
        return [lindex $found 0 1]
    }
    if {[llength $found] > 1} {
        set found [lsort -integer -decreasing -index 2 $found]
        if {[lindex $found 0 2] > [lindex $found 1 2]} {
            set res [lindex $found 0 1]
            foreach i $selfs { dict set res $i [lreplace [dict get $res $i] 1 1 bistable] }
            return $res
        }
    }
    set res [levels::group_levels $flat 0 $nets $devs values $sources $hold $idle]
    foreach i $selfs { dict set res $i [list 2 unknown [lindex [dict get $res $i] 2]] }
    return $res
}

# How many of a group's own gating nets agree with the net they face
# across an off device (a source, or a driven net of the group).
proc levels::facing {flat devs selfs want res valuesVar sources} {
    upvar 1 $valuesVar values
    set type [dict get $flat type]
    set gate [dict get $flat gate]
    set as [dict get $flat a]
    set bs [dict get $flat b]
    set score 0
    foreach i $selfs v $want {
        foreach k $devs {
            set a [lindex $as $k]
            set b [lindex $bs $k]
            if {$a != $i && $b != $i} continue
            if {[levels::conducts [lindex $type $k] [lindex $values [lindex $gate $k]]] != 0} continue
            set other [expr {$a == $i ? $b : $a}]
            if {[dict exists $sources $other]} {
                set level [dict get $sources $other]
            } elseif {[dict exists $res $other] && [lindex [dict get $res $other] 1] eq "driven" && $other ni $selfs} {
                set level [lindex [dict get $res $other] 0]
            } else {
                continue
            }
            if {$level == $v} { incr score }
        }
    }
    return $score
}

# The levels of every net in one mode. sources: net index -> 0|1 (rails,
# pins, held nodes). options:
#   hold      the level a floating net is held at (default 1)
#   idle      the level of a floating net that no channel touches, a gate
#             input only (default hold)
#   assume    1: nets left unknown after relaxation are taken at hold and
#             the relaxation run again from there, as a hold source would
#             start them (default 0)
# Returns a dict: values (net index -> 0, 1 or 2 for unknown), state (net
# index -> driven, floating, conflict, unknown, bistable (levels::group_eval)
# or source), roots (net index
# -> the net naming its set of nets joined by conducting devices; -1 for a
# source), of and fanout (levels::groups), evaluations.
proc levels::evaluate {flat sources {options {}}} {
    variable passes_per_group
    set hold [expr {[dict exists $options hold] ? [dict get $options hold] : 1}]
    set idle [expr {[dict exists $options idle] ? [dict get $options idle] : $hold}]
    set assume [expr {[dict exists $options assume] ? [dict get $options assume] : 0}]
    set n [llength [dict get $flat names]]
    dict for {i v} $sources {
        if {$i < 0 || $i >= $n} {
            util::fail "levels: source on net $i, which the netlist does not have"
        }
        if {$v ni {0 1}} {
            util::fail "levels: source on [lindex [dict get $flat names] $i] at '$v', not 0 or 1"
        }
    }
    set g [levels::groups $flat $sources]
    set of [dict get $g of]
    set gnets [dict get $g nets]
    set gdevs [dict get $g devs]
    set fanout [dict get $g fanout]
    set values [lrepeat $n 2]
    set state [lrepeat $n unknown]
    set roots [lrepeat $n -1]
    dict for {i v} $sources {
        lset values $i $v
        lset state $i source
    }
    set ngroups [llength $gnets]

    # ready order: a group whose gates are all known goes first
    set gates [lrepeat $ngroups {}]
    set selfs [lrepeat $ngroups {}]
    foreach gt [dict get $flat gate] a [dict get $flat a] b [dict get $flat b] {
        set grp [expr {[lindex $of $a] >= 0 ? [lindex $of $a] : [lindex $of $b]}]
        if {$grp < 0 || [dict exists $sources $gt]} continue
        if {[lindex $of $gt] == $grp} {
            lset selfs $grp [concat [lindex $selfs $grp] $gt]
        } else {
            lset gates $grp [concat [lindex $gates $grp] $gt]
        }
    }
    for {set c 0} {$c < $ngroups} {incr c} {
        lset selfs $c [lsort -unique -integer [lindex $selfs $c]]
    }
    set pending {}
    for {set c 0} {$c < $ngroups} {incr c} {
        set u [lsort -unique -integer [lindex $gates $c]]
        lset gates $c $u
        lappend pending [llength $u]
    }
    set waiting [dict create]
    for {set c 0} {$c < $ngroups} {incr c} {
        foreach gt [lindex $gates $c] { dict lappend waiting $gt $c }
    }
    set queue {}
    for {set c 0} {$c < $ngroups} {incr c} {
        if {[lindex $pending $c] == 0} { lappend queue $c }
    }
    set done [lrepeat $ngroups 0]
    set evaluations 0
    set known [dict create]
    while {[llength $queue]} {
        set next {}
        foreach c $queue {
            incr evaluations
            lset done $c 1
            set res [levels::group_eval $flat [lindex $gnets $c] [lindex $gdevs $c] [lindex $selfs $c] values $sources $hold $idle]
            dict for {i r} $res {
                lassign $r v s root
                lset values $i $v
                lset state $i $s
                lset roots $i $root
                if {$v != 2 && ![dict exists $known $i] && [dict exists $waiting $i]} {
                    dict set known $i 1
                    foreach d [dict get $waiting $i] {
                        lset pending $d [expr {[lindex $pending $d] - 1}]
                        if {[lindex $pending $d] == 0} { lappend next $d }
                    }
                }
            }
        }
        set queue $next
    }

    # relaxation of the groups left (loops, gates of unknown level)
    set work {}
    for {set c 0} {$c < $ngroups} {incr c} {
        if {![lindex $done $c]} { lappend work $c }
    }
    set evaluations [levels::relax $flat $gnets $gdevs $fanout $of work values state roots $sources $hold $idle $selfs \
        [expr {$evaluations + $passes_per_group * ($ngroups + 1)}] $evaluations]

    if {$assume} {
        set work {}
        for {set i 0} {$i < $n} {incr i} {
            if {[lindex $state $i] eq "unknown"} {
                lset values $i $hold
                lappend work [lindex $of $i]
                if {[dict exists $fanout $i]} { lappend work {*}[dict get $fanout $i] }
            }
        }
        set work [lsort -unique -integer $work]
        set evaluations [levels::relax $flat $gnets $gdevs $fanout $of work values state roots $sources $hold $idle $selfs \
            [expr {$evaluations + $passes_per_group * ($ngroups + 1)}] $evaluations]
    }
    return [dict create values $values state $state roots $roots of $of fanout $fanout evaluations $evaluations groups $ngroups]
}

proc levels::relax {flat gnets gdevs fanout of workVar valuesVar stateVar rootsVar sources hold idle selfs limit evaluations} {
    upvar 1 $workVar work $valuesVar values $stateVar state $rootsVar roots
    set inwork [dict create]
    foreach c $work { dict set inwork $c 1 }
    while {[llength $work]} {
        set c [lindex $work 0]
        set work [lrange $work 1 end]
        dict unset inwork $c
        if {[incr evaluations] > $limit} {
            util::fail "levels: the netlist did not settle within $limit group evaluations (a loop that oscillates?)"
        }
        set res [levels::group_eval $flat [lindex $gnets $c] [lindex $gdevs $c] [lindex $selfs $c] values $sources $hold $idle]
        dict for {i r} $res {
            lassign $r v s root
            lset state $i $s
            lset roots $i $root
            if {[lindex $values $i] != $v} {
                lset values $i $v
                if {[dict exists $fanout $i]} {
                    foreach d [dict get $fanout $i] {
                        if {![dict exists $inwork $d]} {
                            lappend work $d
                            dict set inwork $d 1
                        }
                    }
                }
            }
        }
    }
    return $evaluations
}

# Nets in one state, by name.
proc levels::nets_in {flat result wanted} {
    set out {}
    foreach name [dict get $flat names] s [dict get $result state] {
        if {$s eq $wanted} { lappend out $name }
    }
    return $out
}

# STORAGE NODES

# The latches of a leaf subckt: nets that hold a level by feedback. In the
# graph whose edges run from a net's group to the groups of the devices it
# gates (supplies bound the groups), a latch is a strongly connected set of
# two or more groups; its storage nodes are its nets that gate a device of
# another group of the same set. supplies: the subckt's supply ports with
# their levels (port -> 0|1). Returns a dict:
#   latches   per latch its storage nodes (lower case, sorted), latches in
#             the order of their first node
#   gates     net -> the latches (indices) holding a device it gates
proc levels::latches {nl kind polarity supplies} {
    set flat [levels::flatten $nl $kind $polarity x]
    set sources [dict create]
    dict for {p v} $supplies {
        set p [string tolower $p]
        if {![dict exists $flat index $p]} {
            util::fail "$kind has no supply port $p"
        }
        dict set sources [dict get $flat index $p] $v
    }
    set g [levels::groups $flat $sources]
    set of [dict get $g of]
    set ngroups [llength [dict get $g nets]]
    set edges [lrepeat $ngroups {}]
    set arcs {}
    foreach gt [dict get $flat gate] a [dict get $flat a] b [dict get $flat b] {
        set to [expr {[lindex $of $a] >= 0 ? [lindex $of $a] : [lindex $of $b]}]
        set from [lindex $of $gt]
        lappend arcs [list $gt $from $to]
        if {$to < 0 || $from < 0 || $from == $to} continue
        lset edges $from [lsort -unique -integer [concat [lindex $edges $from] $to]]
    }
    set found {}
    foreach scc [levels::strong $edges] {
        if {[llength $scc] < 2} continue
        set nodes {}
        foreach arc $arcs {
            lassign $arc gt from to
            if {$from < 0 || $from == $to} continue
            if {$from in $scc && $to in $scc} {
                lappend nodes [levels::local_name [lindex [dict get $flat names] $gt]]
            }
        }
        lappend found [list [lsort -unique $nodes] $scc]
    }
    set found [lsort -index 0 $found]
    set gates [dict create]
    set k 0
    foreach latch $found {
        set scc [lindex $latch 1]
        foreach arc $arcs {
            lassign $arc gt from to
            if {$to >= 0 && $to in $scc} {
                dict set gates [levels::local_name [lindex [dict get $flat names] $gt]] $k 1
            }
        }
        incr k
    }
    return [dict create latches [lmap latch $found {lindex $latch 0}] \
                gates [dict map {net ks} $gates {lsort -integer [dict keys $ks]}]]
}

# A net's name inside a subckt flattened alone (prefix x).
proc levels::local_name {name} {
    return [expr {[string match x.* $name] ? [string range $name 2 end] : $name}]
}

# Strongly connected components of a graph (node -> successors), by
# Tarjan's method with an explicit stack.
proc levels::strong {edges} {
    set n [llength $edges]
    set index 0
    set stack {}
    set out {}
    for {set v 0} {$v < $n} {incr v} {
        set idx($v) -1
    }
    for {set start 0} {$start < $n} {incr start} {
        if {$idx($start) >= 0} continue
        set call [list [list $start 0]]
        set idx($start) $index
        set low($start) $index
        incr index
        lappend stack $start
        set on($start) 1
        while {[llength $call]} {
            lassign [lindex $call end] v i
            set succ [lindex $edges $v]
            if {$i < [llength $succ]} {
                lset call end 1 [expr {$i + 1}]
                set w [lindex $succ $i]
                if {$idx($w) < 0} {
                    set idx($w) $index
                    set low($w) $index
                    incr index
                    lappend stack $w
                    set on($w) 1
                    lappend call [list $w 0]
                } elseif {[info exists on($w)]} {
                    set low($v) [expr {min($low($v), $idx($w))}]
                }
                continue
            }
            set call [lrange $call 0 end-1]
            if {[llength $call]} {
                set u [lindex $call end 0]
                set low($u) [expr {min($low($u), $low($v))}]
            }
            if {$low($v) == $idx($v)} {
                set comp {}
                while 1 {
                    set w [lindex $stack end]
                    set stack [lrange $stack 0 end-1]
                    unset on($w)
                    lappend comp $w
                    if {$w == $v} break
                }
                lappend out [lsort -integer $comp]
            }
        }
    }
    return $out
}
