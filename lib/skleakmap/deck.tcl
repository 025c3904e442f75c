namespace eval deck {
    variable dir [file normalize [file join [file dirname [info script]] .. .. decks]]
    # Names on one print, save or .nodeset line. A longer control line
    # overruns ngspice's line buffer.
    variable per_line 20
    # ngspice 45's own iteration limits, written into every deck so that a
    # deck that cannot converge ends by count wherever it runs.
    variable limits {itl1=100 itl2=50 itl4=10 gminsteps=1 srcsteps=1}
}

# TEMPLATES

# A template file is a deck, then the parts the deck repeats: each part
# begins with a line "*@ NAME" and runs to the next such line or the end
# of the file. Returns {deck parts}, parts a dict of name -> text.
proc deck::read_template {name} {
    variable dir
    set path [file join $dir $name]
    set text [util::read_file $path]
    set parts [dict create]
    if {[regexp -indices -line {^\*@} $text at]} {
        set start [lindex $at 0]
        set rest [string range $text $start end]
        set text [string range $text 0 $start-1]
        set number [llength [split $text \n]]
        set part ""
        foreach line [split [string trimright $rest \n] \n] {
            if {[string match {\*@*} $line]} {
                if {![regexp {^\*@ ([a-z_]+)$} $line -> part]} {
                    util::fail "deck template $path:$number: '$line' names no part"
                }
                if {[dict exists $parts $part]} {
                    util::fail "deck template $path:$number: part $part given twice"
                }
                dict set parts $part {}
            } else {
                dict lappend parts $part $line
            }
            incr number
        }
        set parts [dict map {part lines} $parts {join $lines \n}]
    }
    return [list $text $parts]
}

# A template of decks/ with its iteration-limit line filled.
proc deck::template {name} {
    variable dir
    variable limits
    set text [lindex [deck::read_template $name] 0]
    if {[regexp -all -line {^@LIMITS@$} $text] != 1} {
        util::fail "deck template [file join $dir $name]: no line @LIMITS@ of its own (every deck carries the iteration limits)"
    }
    return [string map [list @LIMITS@ ".option $limits"] $text]
}

proc deck::parts {name} {
    return [lindex [deck::read_template $name] 1]
}

# One part of a template filled. A line that is one placeholder alone
# takes lines; given none, it leaves no line.
proc deck::part {parts name map} {
    if {![dict exists $parts $name]} {
        util::fail "deck template: no part $name"
    }
    set lines {}
    foreach line [split [dict get $parts $name] \n] {
        if {[string index $line 0] eq "@" && [regexp {^@[A-Z_]+@$} $line] && [dict exists $map $line] && [dict get $map $line] eq ""} {
            continue
        }
        lappend lines $line
    }
    set text [string map $map [join $lines \n]]
    if {[regexp {@[A-Z_]+@} $text left]} {
        util::fail "deck template part $name: $left was not filled"
    }
    return $text
}

# Readings of a template's deck, each {name line} with line a filled
# part, with the part print after every per_line of them.
proc deck::printed {parts readings} {
    variable per_line
    set out {}
    for {set i 0} {$i < [llength $readings]} {incr i $per_line} {
        set chunk [lrange $readings $i [expr {$i + $per_line - 1}]]
        foreach reading $chunk {
            lappend out [lindex $reading 1]
        }
        lappend out [deck::part $parts print [list @NAMES@ [join [lmap reading $chunk {lindex $reading 0}] { }]]]
    }
    return $out
}

# Words in lines of a part, per_line words a line.
proc deck::grouped {parts name placeholder words} {
    variable per_line
    set out {}
    for {set i 0} {$i < [llength $words]} {incr i $per_line} {
        lappend out [deck::part $parts $name [list $placeholder [join [lrange $words $i [expr {$i + $per_line - 1}]] { }]]]
    }
    return $out
}

proc deck::fill {template map} {
    set text [string map $map $template]
    if {[regexp {@[A-Z_]+@} $text left]} {
        util::fail "deck template: $left was not filled"
    }
    deck::check_control $text
    return $text
}

# Control lines that ngspice takes without a word and then runs at the
# deck's own temperature: a temperature set by .option or .options inside
# .control, and a reset after an alter (it puts back the deck's own
# circuit). Either is refused, naming the line.
proc deck::check_control {text} {
    set inside 0
    set altered 0
    set n 0
    foreach line [split $text \n] {
        incr n
        set word [string tolower [lindex [regexp -inline {^\s*(\S+)} $line] 1]]
        switch -- $word {
            .control { set inside 1; continue }
            .endc { set inside 0; continue }
        }
        if {!$inside} continue
        if {$word in {.option .options} && [regexp -nocase {\mtemp\s*=} $line]} {
            util::fail "deck line $n: '[string trim $line]' inside .control leaves the run at the deck's own temperature; use option temp=T"
        }
        if {$word eq "alter"} {
            set altered $n
        }
        if {$word eq "reset" && $altered} {
            util::fail "deck line $n: reset after the alter of line $altered puts back the deck's own sources and temperature"
        }
    }
}

# NAMES

# SPICE-safe lower-case name of a pin for source and vector names.
proc deck::id {pin} {
    return [string tolower [regsub -all {[^A-Za-z0-9_]} $pin _]]
}

# A source is v<kind>_<pin>, kind sup, in or hold. A copy whose sources
# are its own adds its id as scope.
proc deck::source {kind pin {scope ""}} {
    if {$kind ni {sup in hold}} {
        util::fail "deck source kind '$kind' is not sup, in or hold"
    }
    set name "v${kind}_[deck::id $pin]"
    if {$scope ne ""} {
        append name _$scope
    }
    return $name
}

# A reading is <point>_<quantity>_<object>_<unit>. isup, iin and ihold are
# the current out of that kind of source (A), vout the voltage of an
# output pin and vnode of an internal node by its index in the read-back
# list (V), power the V x I of the counted sources summed in the deck (W,
# no object).
proc deck::reading {point quantity object unit} {
    set parts [list $point $quantity]
    if {$object ne ""} {
        lappend parts [deck::id $object]
    }
    lappend parts $unit
    return [join $parts _]
}

proc deck::check_id {id what} {
    if {![regexp {^[a-z][a-z0-9_]*$} $id]} {
        util::fail "$what '$id' is not a lower-case name"
    }
}

proc deck::optional {dict key default} {
    return [expr {[dict exists $dict $key] ? [dict get $dict $key] : $default}]
}

# LINES

proc deck::number {value} {
    return [format %.6g $value]
}

# The rail of a logic level: VDD for 1, 0 V for 0.
proc deck::rail {bit vdd} {
    return [expr {$bit ? $vdd : 0.0}]
}

proc deck::dc {volts} {
    return "dc [deck::number $volts]"
}

proc deck::source_line {kind pin node value {scope ""}} {
    return "[deck::source $kind $pin $scope] $node 0 $value"
}

proc deck::alter {source volts} {
    return "alter $source dc=[deck::number $volts]"
}

# .nodeset lines of an instance's nodes, levels node -> volts.
proc deck::nodesets {instance levels} {
    variable per_line
    set cards {}
    dict for {node volts} $levels {
        lappend cards "v($instance.[string tolower $node])=[deck::number $volts]"
    }
    set out {}
    for {set i 0} {$i < [llength $cards]} {incr i $per_line} {
        lappend out ".nodeset [join [lrange $cards $i [expr {$i + $per_line - 1}]] { }]"
    }
    return $out
}

# Control lines for a list of "let NAME = EXPR" lines: the lets, with a
# print of their names after every per_line of them.
proc deck::print_groups {lets} {
    variable per_line
    set out {}
    for {set i 0} {$i < [llength $lets]} {incr i $per_line} {
        set chunk [lrange $lets $i [expr {$i + $per_line - 1}]]
        lappend out {*}$chunk
        lappend out "print [join [lmap line $chunk {lindex $line 1}] { }]"
    }
    return $out
}

# Control lines of readings, a list of {name expression}.
proc deck::measure {readings} {
    return [deck::print_groups [lmap reading $readings {
        lassign $reading name expression
        string cat "let $name = " $expression
    }]]
}

proc deck::names {readings} {
    return [lmap reading $readings {lindex $reading 0}]
}

# CELL DECKS

# One cell over a list of points, an op each with the inputs set by
# alter. cell: name ports supplies (pin -> volts) inputs outputs netlist.
# points: dicts of id and vec (input -> 0|1), optionally temp_c and gmin
# (set by option before the op) and holds (held output -> 0|1). setup:
# models (the lines in place of the kit library's .lib line,
# characterise::cell_form) vdd_v run title, optionally gmin and temp_c of
# the header (the first point's otherwise), held (the outputs a source holds
# at a rail), nodesets (internal node -> volts) and readback (internal
# nodes read after each op). kind: currents (every source's current,
# every output's and read-back node's voltage) or power (V x I over the
# supplies and holds). Returns {text names}.
proc deck::cell_deck {template cell points setup kind} {
    if {$kind ni {currents power}} {
        util::fail "deck readings '$kind' are not currents or power"
    }
    if {![llength $points]} {
        util::fail "deck of [dict get $cell name]: no points"
    }
    set vdd [dict get $setup vdd_v]
    set held [deck::optional $setup held {}]
    set readback [deck::optional $setup readback {}]

    # sources, the cell and its stored state
    set supply_lines {}
    dict for {pin volts} [dict get $cell supplies] {
        lappend supply_lines [deck::source_line sup $pin $pin [deck::dc $volts]]
    }
    set input_lines [lmap pin [dict get $cell inputs] {deck::source_line in $pin $pin [deck::dc 0]}]
    set hold_lines [lmap pin $held {deck::source_line hold $pin $pin [deck::dc 0]}]
    set nodeset_lines [deck::nodesets xdut [deck::optional $setup nodesets {}]]
    if {![llength $nodeset_lines]} {
        set nodeset_lines [list "* no stored state: no nodesets"]
    }

    # the points
    set body {}
    set names {}
    foreach point $points {
        set id [dict get $point id]
        deck::check_id $id "deck point id"
        lappend body "* point $id"
        foreach option {temp gmin} key {temp_c gmin} {
            if {[dict exists $point $key]} {
                lappend body "option $option=[deck::number [dict get $point $key]]"
            }
        }
        foreach pin [dict get $cell inputs] {
            if {![dict exists $point vec $pin]} {
                util::fail "deck point $id gives no level for input $pin"
            }
            lappend body [deck::alter [deck::source in $pin] [deck::rail [dict get $point vec $pin] $vdd]]
        }
        set holds [deck::optional $point holds {}]
        foreach pin $held {
            if {![dict exists $holds $pin]} {
                util::fail "deck point $id gives no level for output $pin, which the deck holds at a rail"
            }
            lappend body [deck::alter [deck::source hold $pin] [deck::rail [dict get $holds $pin] $vdd]]
        }
        if {[dict exists $point holds] && [lsort [dict keys $holds]] ne [lsort $held]} {
            util::fail "deck point $id holds [dict keys $holds], the deck [join $held { }]"
        }
        lappend body op
        set readings [deck::cell_readings $id $cell $held $holds $readback $vdd $kind]
        lappend body {*}[deck::measure $readings]
        lappend names {*}[deck::names $readings]
    }

    set first [lindex $points 0]
    foreach key {gmin temp_c} {
        set header($key) [deck::number [dict get [expr {[dict exists $setup $key] ? $setup : $first}] $key]]
    }
    set text [deck::fill [deck::template $template] [list \
        @TITLE@ [dict get $setup title] \
        @RUN@ [dict get $setup run] \
        @MODELS@ [dict get $setup models] \
        @NETLIST@ [dict get $cell netlist] \
        @GMIN@ $header(gmin) \
        @TEMP_C@ $header(temp_c) \
        @SUPPLIES@ [join $supply_lines \n] \
        @INPUTS@ [join $input_lines \n] \
        @HOLDS@ [join $hold_lines \n] \
        @DUT@ "xdut [join [dict get $cell ports] { }] [dict get $cell name]" \
        @NODESETS@ [join $nodeset_lines \n] \
        @POINTS@ [join $body \n]]]
    return [list $text $names]
}

# The readings of one point of a cell deck.
proc deck::cell_readings {point cell held holds readback vdd kind} {
    if {$kind eq "power"} {
        set terms {}
        dict for {pin volts} [dict get $cell supplies] {
            lappend terms "[deck::number $volts]*(-i([deck::source sup $pin]))"
        }
        foreach pin $held {
            lappend terms "[deck::number [deck::rail [dict get $holds $pin] $vdd]]*(-i([deck::source hold $pin]))"
        }
        return [list [list [deck::reading $point power "" w] [join $terms { + }]]]
    }
    set out {}
    foreach pin [dict keys [dict get $cell supplies]] {
        lappend out [list [deck::reading $point isup $pin a] "-i([deck::source sup $pin])"]
    }
    foreach pin [dict get $cell inputs] {
        lappend out [list [deck::reading $point iin $pin a] "-i([deck::source in $pin])"]
    }
    foreach pin $held {
        lappend out [list [deck::reading $point ihold $pin a] "-i([deck::source hold $pin])"]
    }
    foreach pin [dict get $cell outputs] {
        lappend out [list [deck::reading $point vout $pin v] "v($pin)"]
    }
    set index 0
    foreach node $readback {
        lappend out [list [deck::reading $point vnode $index v] "v(xdut.[string tolower $node])"]
        incr index
    }
    return $out
}

# The leakage deck of a cell (decks/leakage.sp): every source's current
# and every output's voltage at each point.
proc deck::leakage {cell points setup} {
    return [deck::cell_deck leakage.sp $cell $points $setup currents]
}

# The check deck of a written Liberty (decks/direct.sp): each point's power
# summed in the deck.
proc deck::direct {cell points setup} {
    return [deck::cell_deck direct.sp $cell $points $setup power]
}

# STORED-STATE DECKS

# A flop's stored states (decks/state_set.sp). For each state a transient
# clocks the stored value in (the other inputs at its setting levels, the
# clock's active edge at 2 ns), moves the other inputs to the state's
# levels at 4 ns and the clock at 6 ns, and reads the state pin and every
# internal node at 10 ns. cell: name ports supplies inputs netlist. flop:
# clock, active (the level its active edge goes to), state_pin, nodes.
# states: dicts of id, when, levels (input -> 0|1) and setting (input other
# than the clock -> 0|1). setup: models temp_c vdd_v run title.
# Returns {text names}.
proc deck::state_set {cell flop states setup} {
    set vdd [dict get $setup vdd_v]
    set clock [dict get $flop clock]
    set active [dict get $flop active]

    # sources and the cell
    set supply_lines {}
    dict for {pin volts} [dict get $cell supplies] {
        lappend supply_lines [deck::source_line sup $pin $pin [deck::dc $volts]]
    }
    set input_lines {}
    foreach pin [dict get $cell inputs] {
        if {$pin eq $clock} {
            lappend input_lines [deck::source_line in $pin $pin "pwl(0 0 2n 0 2.1n 0 6n 0 6.1n 0)"]
        } else {
            lappend input_lines [deck::source_line in $pin $pin "pwl(0 0 4n 0 4.1n 0)"]
        }
    }

    # the states
    set body {}
    set names {}
    foreach state $states {
        set id [dict get $state id]
        deck::check_id $id "deck state id"
        lappend body "* state $id: [dict get $state when]"
        foreach pin [dict get $cell inputs] {
            if {![dict exists $state levels $pin]} {
                util::fail "deck state $id gives no level for input $pin"
            }
            set to [deck::rail [dict get $state levels $pin] $vdd]
            if {$pin eq $clock} {
                set idle [deck::rail [expr {!$active}] $vdd]
                set edge [deck::rail $active $vdd]
                lappend body [format "alter @%s\[pwl\] = \[ 0 %g 2n %g 2.1n %g 6n %g 6.1n %g \]" \
                                  [deck::source in $pin] $idle $idle $edge $edge $to]
            } else {
                if {![dict exists $state setting $pin]} {
                    util::fail "deck state $id gives no setting level for input $pin"
                }
                set from [deck::rail [dict get $state setting $pin] $vdd]
                lappend body [format "alter @%s\[pwl\] = \[ 0 %g 4n %g 4.1n %g \]" \
                                  [deck::source in $pin] $from $from $to]
            }
        }
        lappend body "tran 100p 10n"
        set end ${id}_end
        lappend body "let $end = length(time) - 1"
        set pin [dict get $flop state_pin]
        set readings [list [list [deck::reading $id vout $pin v] "v($pin)\[$end\]"]]
        set index 0
        foreach node [dict get $flop nodes] {
            lappend readings [list [deck::reading $id vnode $index v] "v(xdut.[string tolower $node])\[$end\]"]
            incr index
        }
        lappend body {*}[deck::measure $readings]
        lappend names {*}[deck::names $readings]
    }

    set text [deck::fill [deck::template state_set.sp] [list \
        @TITLE@ [dict get $setup title] \
        @RUN@ [dict get $setup run] \
        @MODELS@ [dict get $setup models] \
        @NETLIST@ [dict get $cell netlist] \
        @TEMP_C@ [deck::number [dict get $setup temp_c]] \
        @SUPPLIES@ [join $supply_lines \n] \
        @INPUTS@ [join $input_lines \n] \
        @DUT@ "xdut [join [dict get $cell ports] { }] [dict get $cell name]" \
        @POINTS@ [join $body \n]]]
    return [list $text $names]
}

# ARRAY DECKS

# Copies of a cell in one op, each with a source of its own on every port
# but ground (decks/bitcell.sp). cell: ports, ground (tied to node 0),
# levels (port -> volts), stored (node -> volts, set by nodesets and read
# back), netlist. copies: dicts of id (the point of its readings) and
# subckt. setup: model_lib section gmin temp_c run title state defs.
# Returns {text names}.
proc deck::bitcell {cell copies setup} {
    set lines {}
    set readings {}
    foreach copy $copies {
        set id [dict get $copy id]
        deck::check_id $id "bitcell copy id"
        set nodes {}
        foreach port [dict get $cell ports] {
            if {$port eq [dict get $cell ground]} {
                lappend nodes 0
                continue
            }
            if {![dict exists $cell levels $port]} {
                util::fail "bitcell copy $id: no level for port $port"
            }
            set node "[deck::id $port]_$id"
            lappend nodes $node
            lappend lines [deck::source_line sup $port $node [deck::dc [dict get $cell levels $port]] $id]
            lappend readings [list [deck::reading $id isup $port a] "-i([deck::source sup $port $id])"]
        }
        lappend lines "x$id [join $nodes { }] [dict get $copy subckt]"
        lappend lines {*}[deck::nodesets x$id [dict get $cell stored]]
        set index 0
        foreach node [dict keys [dict get $cell stored]] {
            lappend readings [list [deck::reading $id vnode $index v] "v(x$id.[string tolower $node])"]
            incr index
        }
    }
    set text [deck::fill [deck::template bitcell.sp] [list \
        @TITLE@ [dict get $setup title] \
        @RUN@ [dict get $setup run] \
        @STATE@ [dict get $setup state] \
        @MODEL_LIB@ [dict get $setup model_lib] \
        @SECTION@ [dict get $setup section] \
        @NETLIST@ [dict get $cell netlist] \
        @GMIN@ [deck::number [dict get $setup gmin]] \
        @TEMP_C@ [deck::number [dict get $setup temp_c]] \
        @DEFS@ [dict get $setup defs] \
        @COPIES@ [join $lines \n] \
        @READINGS@ [join [deck::measure $readings] \n]]]
    return [list $text [deck::names $readings]]
}

# Cells in one op under shared sources (decks/tile.sp). supplies: {pin
# node volts}, pin naming the source, read at the point tile. sites:
# dicts of id (the point of its node readings), subckt, nodes (in port
# order) and stored (node -> volts, set by nodesets and read back).
# setup: model_lib section netlist gmin temp_c run title defs. Returns
# {text names}.
proc deck::tile {supplies sites setup} {
    set source_lines {}
    set readings {}
    foreach supply $supplies {
        lassign $supply pin node volts
        lappend source_lines [deck::source_line sup $pin $node [deck::dc $volts]]
        lappend readings [list [deck::reading tile isup $pin a] "-i([deck::source sup $pin])"]
    }
    set cell_lines {}
    set nodeset_lines {}
    foreach site $sites {
        set id [dict get $site id]
        deck::check_id $id "tile site id"
        lappend cell_lines "x$id [join [dict get $site nodes] { }] [dict get $site subckt]"
        lappend nodeset_lines {*}[deck::nodesets x$id [dict get $site stored]]
        set index 0
        foreach node [dict keys [dict get $site stored]] {
            lappend readings [list [deck::reading $id vnode $index v] "v(x$id.[string tolower $node])"]
            incr index
        }
    }
    set text [deck::fill [deck::template tile.sp] [list \
        @TITLE@ [dict get $setup title] \
        @RUN@ [dict get $setup run] \
        @MODEL_LIB@ [dict get $setup model_lib] \
        @SECTION@ [dict get $setup section] \
        @NETLIST@ [dict get $setup netlist] \
        @GMIN@ [deck::number [dict get $setup gmin]] \
        @TEMP_C@ [deck::number [dict get $setup temp_c]] \
        @DEFS@ [dict get $setup defs] \
        @SUPPLIES@ [join $source_lines \n] \
        @CELLS@ [join $cell_lines \n] \
        @NODESETS@ [join $nodeset_lines \n] \
        @READINGS@ [join [deck::measure $readings] \n]]]
    return [list $text [deck::names $readings]]
}

# MACRO DECKS

# A macro by hold and release (decks/macro.sp): its sources, a switch from
# every held net to the hold rail of its level, the switches opened at the
# release, and a transient whose largest internal step is step_s.
#   circuit   scale cards netlist options, instance (the macro's call: its
#             name, its nodes in port order and its subckt, one list),
#             sources ({kind pin node volts}, in deck order), holds (net
#             and 0|1, flat), vdd_v, hold (model release_s edge_s)
#   run       title gmin temp_c step_s stop_s times_s, insitu (0|1),
#             form (present or cut), method (trap or gear)
#   readback  nodes read at the last time
# Each source's current is read at every time (the time's tag is the
# point), the read-back nodes at the last. The present form prints every
# reading. The cut form of an in-situ run prints none and reads them from
# insitu.raw instead (raw: {reading vector point time scale}). Returns a dict:
# text names raw currents (tag -> {name kind pin}) readback (names in the
# order of the nodes) tags switches insitu form.
proc deck::macro {circuit run readback} {
    set vdd [dict get $circuit vdd_v]
    set hold [dict get $circuit hold]
    set form [dict get $run form]
    if {$form ni {present cut}} {
        util::fail "macro deck form '$form' is neither present nor cut"
    }
    set method [deck::optional $run method trap]
    if {$method ni {trap gear}} {
        util::fail "macro deck method '$method' is neither trap nor gear"
    }
    set options [dict get $circuit options]
    if {$method eq "gear"} {
        append options " method=gear"
    }
    set parts [deck::parts macro.sp]

    # sources; the hold rails are measured with them
    set source_lines {}
    foreach source [dict get $circuit sources] {
        lassign $source kind pin node volts
        lappend source_lines [deck::part $parts source [list @NAME@ [deck::source $kind $pin] @NODE@ $node @VOLTS@ [deck::number $volts]]]
    }
    set measured [concat [dict get $circuit sources] {{hold hi} {hold lo}}]
    set release [dict get $hold release_s]

    # hold switches
    set hold_lines [list [deck::part $parts switch_model [list @MODEL@ [dict get $hold model]]]]
    set count 0
    foreach {net level} [dict get $circuit holds] {
        lappend hold_lines [deck::part $parts switch [list @INDEX@ [incr count] @NET@ $net @RAIL@ [expr {$level ? "hi" : "lo"}]]]
    }

    # The run stores only the points of a grid that holds every read time
    # (option interp). Readings index that grid, because meas prints to 7
    # digits only.
    set step [dict get $run step_s]
    set ticks {}
    foreach t [concat [dict get $run times_s] [list [dict get $run stop_s]]] {
        set i [expr {round($t / $step)}]
        if {abs($i * $step - $t) > 1e-9 * $t} {
            util::fail "read time $t s is no multiple of the step $step s"
        }
        lappend ticks $i
    }
    set grid_ticks [lindex $ticks 0]
    foreach i [lrange $ticks 1 end] {
        set grid_ticks [util::gcd $grid_ticks $i]
    }
    set grid [expr {$grid_ticks * $step}]
    set tags {}
    set steps {}
    foreach t [dict get $run times_s] i [lrange $ticks 0 end-1] {
        lappend tags [deck::time_tag $t]
        lappend steps [expr {$i / $grid_ticks}]
    }
    set insitu [deck::optional $run insitu 0]
    set from_raw [expr {$insitu && $form eq "cut"}]

    # currents at each time, read-back nodes at the last
    set saves {}
    set readings {}
    set raw {}
    set currents [dict create]
    foreach source $measured {
        lassign $source kind pin
        set name [deck::source $kind $pin]
        lappend saves [deck::part $parts save_current [list @SOURCE@ $name]]
        foreach tag $tags i $steps t [dict get $run times_s] {
            set reading [deck::reading $tag i$kind $pin a]
            if {$from_raw} {
                lappend raw [list $reading "i($name)" $i $t -1.0]
            } else {
                lappend readings [list $reading [deck::part $parts current_at [list @NAME@ $reading @SOURCE@ $name @INDEX@ $i]]]
            }
            dict lappend currents $tag [list $reading $kind $pin]
        }
    }
    set last [lindex $tags end]
    set read_names {}
    set index 0
    foreach node $readback {
        if {![regexp {^[a-z0-9_.]+$} $node]} {
            util::fail "read-back node $node cannot be named in ngspice's v()"
        }
        set reading [deck::reading $last vnode $index v]
        lappend saves [deck::part $parts save_node [list @NODE@ $node]]
        if {$from_raw} {
            lappend raw [list $reading $node [lindex $steps end] [lindex [dict get $run times_s] end] 1.0]
        } else {
            lappend readings [list $reading [deck::part $parts node_at [list @NAME@ $reading @NODE@ $node @INDEX@ [lindex $steps end]]]]
        }
        lappend read_names $reading
        incr index
    }

    # what the run keeps
    if {$insitu} {
        set save_lines [list [deck::part $parts save_all {}]]
        set write_lines [list [deck::part $parts write_raw {}]]
    } else {
        set save_lines [deck::grouped $parts save @VECTORS@ $saves]
        set write_lines [list [deck::part $parts no_raw {}]]
    }
    set reading_lines [deck::printed $parts $readings]
    if {![llength $reading_lines]} {
        set reading_lines [list [deck::part $parts raw_readings {}]]
    }

    set instance [dict get $circuit instance]
    set text [deck::fill [deck::template macro.sp] [list \
        @TITLE@ [dict get $run title] \
        @SCALE@ [format %.15g [dict get $circuit scale]] \
        @CARDS@ [dict get $circuit cards] \
        @NETLIST@ [dict get $circuit netlist] \
        @GMIN@ [deck::number [dict get $run gmin]] \
        @OPTIONS@ $options \
        @TEMP_C@ [deck::number [dict get $run temp_c]] \
        @SOURCES@ [join $source_lines \n] \
        @HOLD_HI@ [deck::source hold hi] \
        @HOLD_LO@ [deck::source hold lo] \
        @VDD@ [deck::number $vdd] \
        @RELEASE@ [format %.6g $release] \
        @OPEN@ [format %.6g [expr {$release + [dict get $hold edge_s]}]] \
        @INSTANCE@ [lindex $instance 0] \
        @PORTS@ [join [lrange $instance 1 end-1] { }] \
        @SUBCKT@ [lindex $instance end] \
        @HOLDS@ [join $hold_lines \n] \
        @SAVES@ [join $save_lines \n] \
        @GRID@ [deck::number $grid] \
        @STOP@ [deck::number [dict get $run stop_s]] \
        @STEP@ [deck::number $step] \
        @WRITE@ [join $write_lines \n] \
        @READINGS@ [join $reading_lines \n]]]
    return [dict create text $text names [deck::names $readings] raw $raw currents $currents \
        readback $read_names tags $tags switches $count insitu $insitu form $form]
}

# HELD-PORT DECKS

# Leaf instances whose every port is held by a source, over bias points
# (decks/held.sp): the in-situ states of a macro's leaf kinds, or a tile of
# cells wired as in the array. circuit: a dict of
#   title scale cards subckts (SPICE text) gmin
#   sources    list of {node fraction}: a source holds node at fraction x
#              VDD of each point
#   instances  list of {name nodes kind}
#   nodesets   node -> fraction of VDD, set at the points' lowest VDD
#   groups     list of {object nodes}: the power read for object is the
#              V x I summed over the sources of those nodes
#   rails      (optional) object -> list of {node 0|1}: internal nets read
#              back after each op as the summed distance from their rails
# points: list of {id vdd_v temp_c}. Returns {text names}.
proc deck::held {circuit points} {
    if {![llength $points]} {
        util::fail "held deck [dict get $circuit title]: no points"
    }
    set parts [deck::parts held.sp]
    set fraction [dict create]
    set source_lines {}
    foreach source [dict get $circuit sources] {
        lassign $source node f
        if {$node eq "0"} {
            util::fail "held deck [dict get $circuit title]: node 0 takes no source"
        }
        if {[dict exists $fraction $node]} {
            util::fail "held deck [dict get $circuit title]: two sources on $node"
        }
        dict set fraction $node $f
        lappend source_lines [deck::part $parts source [list @NAME@ [deck::source in $node] @NODE@ $node \
            @VOLTS@ [deck::number [expr {$f * [dict get [lindex $points 0] vdd_v]}]]]]
    }
    set instance_lines [lmap inst [dict get $circuit instances] {
        lassign $inst name nodes kind
        deck::part $parts instance [list @NAME@ $name @NODES@ [join $nodes { }] @SUBCKT@ $kind]
    }]
    # Every op starts from the nodesets, so they are set at the lowest VDD
    # of the points: a latch started above its own rail can settle in its
    # other state.
    set low [tcl::mathfunc::min {*}[lmap point $points {dict get $point vdd_v}]]
    set cards {}
    dict for {node f} [dict get $circuit nodesets] {
        lappend cards [deck::part $parts nodeset_card [list @NODE@ $node @VOLTS@ [deck::number [expr {$f * $low}]]]]
    }
    set nodeset_lines [deck::grouped $parts nodeset @CARDS@ $cards]
    if {![llength $nodeset_lines]} {
        set nodeset_lines [list [deck::part $parts no_nodesets {}]]
    }
    foreach group [dict get $circuit groups] {
        foreach node [lindex $group 1] {
            if {![dict exists $fraction $node]} {
                util::fail "held deck [dict get $circuit title]: group [lindex $group 0] counts $node, which no source holds"
            }
        }
    }

    # internal nets read back at their rails
    set rail_nodes [expr {[dict exists $circuit rails] ? [dict get $circuit rails] : {}}]
    dict for {object rails} $rail_nodes {
        foreach rail $rails {
            lassign $rail node f
            if {![dict exists $circuit nodesets $node]} {
                util::fail "held deck [dict get $circuit title]: $object reads back $node, which has no nodeset"
            }
            if {$f != 0 && $f != 1} {
                util::fail "held deck [dict get $circuit title]: $object reads back $node at $f of VDD, which is no rail"
            }
        }
    }

    # the points
    set body {}
    set names {}
    foreach point $points {
        set id [dict get $point id]
        deck::check_id $id "deck point id"
        set vdd [dict get $point vdd_v]
        set alters {}
        dict for {node f} $fraction {
            lappend alters [deck::part $parts alter [list @SOURCE@ [deck::source in $node] @VOLTS@ [deck::number [expr {$f * $vdd}]]]]
        }
        set readings {}
        foreach group [dict get $circuit groups] {
            lassign $group object nodes
            set terms [lmap node $nodes {
                deck::part $parts term [list @VOLTS@ [deck::number [expr {[dict get $fraction $node] * $vdd}]] @SOURCE@ [deck::source in $node]]
            }]
            if {![llength $terms]} {
                set terms 0
            }
            set name [deck::reading $id power $object w]
            lappend readings [list $name [deck::part $parts power [list @NAME@ $name @TERMS@ [join $terms { + }]]]]
        }
        dict for {object rails} $rail_nodes {
            set terms [lmap rail $rails {
                lassign $rail node f
                deck::part $parts rail_term [list @NODE@ $node @VOLTS@ [deck::number [expr {$f * $vdd}]]]
            }]
            set name [deck::reading $id rail $object v]
            lappend readings [list $name [deck::part $parts rail [list @NAME@ $name @TERMS@ [join $terms { + }]]]]
        }
        lappend body [deck::part $parts point [list @ID@ $id @TEMP_C@ [deck::number [dict get $point temp_c]] \
            @ALTERS@ [join $alters \n] @READINGS@ [join [deck::printed $parts $readings] \n]]]
        lappend names {*}[deck::names $readings]
    }

    set first [lindex $points 0]
    set text [deck::fill [deck::template held.sp] [list \
        @TITLE@ [dict get $circuit title] \
        @SCALE@ [format %.15g [dict get $circuit scale]] \
        @CARDS@ [dict get $circuit cards] \
        @SUBCKTS@ [dict get $circuit subckts] \
        @GMIN@ [deck::number [dict get $circuit gmin]] \
        @TEMP_C@ [deck::number [dict get $first temp_c]] \
        @SOURCES@ [join $source_lines \n] \
        @INSTANCES@ [join $instance_lines \n] \
        @NODESETS@ [join $nodeset_lines \n] \
        @POINTS@ [join $body \n]]]
    return [list $text $names]
}

# A time as the point of a reading: 4e-08 -> t40n.
proc deck::time_tag {t} {
    foreach {unit scale} {{} 1.0 m 1e-3 u 1e-6 n 1e-9 p 1e-12} {
        set x [expr {$t / $scale}]
        if {$x >= 1.0 && abs($x - round($x)) < 1e-9} {
            return "t[expr {round($x)}]$unit"
        }
    }
    util::fail "time $t s has no whole number of s, ms, us, ns or ps"
}

# DEVICE DECKS

# Sources and element of one device of a device deck. device: a dict of
#   id          lower-case name of the device's sources and measurements
#   polarity    1 for an nfet, -1 for a pfet
#   vgs_v vds_v bias, signed (negative in a pfet's on direction)
#   model       the subckt or card the element calls
#   params      name value ... written on the element as given
#   element     element name (x<id> when not given)
#   terminals   d g s b in the element's node order (d g s b when not given)
# The source terminal sits at 0 V for an nfet and at VDD for a pfet. The
# body has a source of its own at the same level, so that the drain-body
# junction current stays out of the source current.
proc deck::device_lines {device vdd} {
    set id [dict get $device id]
    if {![regexp {^[a-z][a-z0-9_]*$} $id]} {
        util::fail "device id '$id' is not a lower-case name"
    }
    set source_v [expr {[dict get $device polarity] > 0 ? 0.0 : $vdd}]
    set levels [dict create d [expr {$source_v + [dict get $device vds_v]}] \
                    g [expr {$source_v + [dict get $device vgs_v]}] s $source_v b $source_v]
    set lines {}
    foreach terminal {d g s b} {
        lappend lines "v${terminal}_$id ${terminal}_$id 0 dc [format %.12g [dict get $levels $terminal]]"
    }
    set element [expr {[dict exists $device element] ? [dict get $device element] : "x$id"}]
    set terminals [expr {[dict exists $device terminals] ? [dict get $device terminals] : {d g s b}}]
    set line "$element [join [lmap terminal $terminals {string cat $terminal _ $id}] { }] [dict get $device model]"
    foreach {name value} [dict get $device params] {
        append line " $name=$value"
    }
    lappend lines $line
    return $lines
}

# The shift proofs' deck (decks/variation_devices.sp): one op, the current
# into every device's source-terminal source as <id>_i_a. setup: title run
# model_lib section wrappers gmin temp_c vdd_v. Returns {text names}.
proc deck::variation_devices {devices setup} {
    set lines {}
    set prints {}
    set names {}
    foreach device $devices {
        lappend lines {*}[deck::device_lines $device [dict get $setup vdd_v]]
        set name "[dict get $device id]_i_a"
        lappend prints "let $name = i(vs_[dict get $device id])" "print $name"
        lappend names $name
    }
    set text [deck::fill [deck::template variation_devices.sp] [list \
        @TITLE@ [dict get $setup title] @RUN@ [dict get $setup run] \
        @MODEL_LIB@ [dict get $setup model_lib] @SECTION@ [dict get $setup section] \
        @WRAPPERS@ [dict get $setup wrappers] \
        @GMIN@ [format %.6g [dict get $setup gmin]] @TEMP_C@ [format %.6g [dict get $setup temp_c]] \
        @DEVICES@ [join $lines \n] @PRINTS@ [join $prints \n]]]
    return [list $text $names]
}

# The kit's own sampling deck (decks/variation_sampling.sp): count samples
# of a statistical section, seeds seed to seed + count - 1, each a reset
# and an op; sample i of a device as s<i>_<id>_i_a. setup: title run
# model_lib section gmin temp_c vdd_v. Returns {text names}.
proc deck::variation_sampling {devices count seed setup} {
    set lines {}
    foreach device $devices {
        lappend lines {*}[deck::device_lines $device [dict get $setup vdd_v]]
    }
    set samples {}
    set names {}
    for {set i 0} {$i < $count} {incr i} {
        lappend samples "setseed [expr {$seed + $i}]" reset op
        foreach device $devices {
            set name "s${i}_[dict get $device id]_i_a"
            lappend samples "let $name = i(vs_[dict get $device id])" "print $name"
            lappend names $name
        }
        # Each op leaves a plot. Dropping them keeps a sample's cost flat.
        lappend samples "destroy all"
    }
    set text [deck::fill [deck::template variation_sampling.sp] [list \
        @TITLE@ [dict get $setup title] @RUN@ [dict get $setup run] \
        @MODEL_LIB@ [dict get $setup model_lib] @SECTION@ [dict get $setup section] \
        @GMIN@ [format %.6g [dict get $setup gmin]] @TEMP_C@ [format %.6g [dict get $setup temp_c]] \
        @DEVICES@ [join $lines \n] @SAMPLES@ [join $samples \n]]]
    return [list $text $names]
}

# The fast form's equality deck (decks/fastform_devices.sp): one op, the
# drain and source currents of every device as <id>_id_a and <id>_is_a.
# setup: title run model_lib section cards wrappers gmin temp_c vdd_v,
# wrappers being subckts placed ahead of the devices. Returns {text names}.
proc deck::fastform_devices {devices setup} {
    set lines {}
    if {[dict get $setup wrappers] ne ""} {
        lappend lines [dict get $setup wrappers]
    }
    set lets {}
    set names {}
    foreach device $devices {
        set id [dict get $device id]
        lappend lines {*}[deck::device_lines $device [dict get $setup vdd_v]]
        lappend lets "let ${id}_id_a = i(vd_$id)" "let ${id}_is_a = i(vs_$id)"
        lappend names ${id}_id_a ${id}_is_a
    }
    set text [deck::fill [deck::template fastform_devices.sp] [list \
        @TITLE@ [dict get $setup title] @RUN@ [dict get $setup run] \
        @MODEL_LIB@ [dict get $setup model_lib] @SECTION@ [dict get $setup section] \
        @CARDS@ [dict get $setup cards] \
        @GMIN@ [format %.6g [dict get $setup gmin]] @TEMP_C@ [format %.6g [dict get $setup temp_c]] \
        @DEVICES@ [join $lines \n] @PRINTS@ [join [deck::print_groups $lets] \n]]]
    return [list $text $names]
}

# A whole netlist's top in the fast form without the kit library
# (decks/fastform_macro.sp): every port that pins names (port -> V) held
# by a source of its own, the others left to the netlist; one op, the
# current of every source as i_<port>_a. setup: title run scale cards
# netlist gmin options temp_c. Returns {text names}.
proc deck::fastform_macro {top ports pins setup} {
    set sources {}
    set lets {}
    set names {}
    foreach port $ports {
        set pin [string tolower $port]
        if {![dict exists $pins $pin]} continue
        set id [deck::id $port]
        lappend sources "v_$id $port 0 dc [format %.12g [dict get $pins $pin]]"
        lappend lets "let i_${id}_a = i(v_$id)"
        lappend names "i_${id}_a"
    }
    set text [deck::fill [deck::template fastform_macro.sp] [list \
        @TITLE@ [dict get $setup title] @RUN@ [dict get $setup run] \
        @SCALE@ [format %.15g [dict get $setup scale]] @CARDS@ [dict get $setup cards] \
        @NETLIST@ [dict get $setup netlist] \
        @GMIN@ [format %.6g [dict get $setup gmin]] @OPTIONS@ [dict get $setup options] \
        @TEMP_C@ [format %.6g [dict get $setup temp_c]] @SOURCES@ [join $sources \n] \
        @MACRO@ "xmacro [join $ports { }] $top" @PRINTS@ [join [deck::print_groups $lets] \n]]]
    return [list $text $names]
}

# THE KIT'S OWN SAMPLING
# A filled deck with one op, its readings and `rusage all` in the control
# block, redone once a seed: setseed, reset (which draws every AGAUSS of
# the deck's section again), op, the readings with the names prefixed
# r<k>_, and destroy all (each op leaves a plot; dropping them keeps a
# sample's cost flat). params: .param lines placed after the .lib line.
# Returns {text rename}: rename, one dict a seed, new name -> old name.
proc deck::resample {text names seeds params} {
    set lines [split $text \n]
    set op [lsearch -exact $lines op]
    set end [lsearch -exact $lines "rusage all"]
    if {$op < 0 || $end < $op || [lsearch -exact [lrange $lines [expr {$op + 1}] end] op] >= 0} {
        util::fail "resample: the deck has no single op before `rusage all`"
    }
    set lib [lsearch -regexp $lines {^\.lib }]
    if {$lib < 0 || $lib > $op} {
        util::fail "resample: the deck has no .lib line"
    }
    set body [lrange $lines [expr {$op + 1}] [expr {$end - 1}]]
    set out [lrange $lines 0 $lib]
    lappend out {*}$params
    lappend out {*}[lrange $lines [expr {$lib + 1}] [expr {$op - 1}]]
    # a reading's name stands after `let` and in `print` lines only
    set known [dict create]
    foreach name $names {
        dict set known $name 1
    }
    set rename {}
    foreach seed $seeds k [lsearch -all $seeds *] {
        if {![string is integer -strict $seed] || $seed < 1} {
            util::fail "resample: seed '$seed' is not a whole number of at least 1"
        }
        lappend out "setseed $seed" reset op
        foreach line $body {
            if {[regexp {^let (\S+) = (.*)$} $line -> name expression] && [dict exists $known $name]} {
                set line "let r${k}_$name = $expression"
            } elseif {[string match "print *" $line]} {
                set line [join [lmap word $line {expr {[dict exists $known $word] ? "r${k}_$word" : $word}}] { }]
            }
            lappend out $line
        }
        lappend out "destroy all"
        lappend rename [dict create {*}[concat {*}[lmap name $names {list r${k}_$name $name}]]]
    }
    lappend out {*}[lrange $lines $end end]
    return [list [join $out \n] $rename]
}
