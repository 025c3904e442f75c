# A parsed group is a dict: type, args (list), line, items. Each item is a
# list {kind name value line}: kind "attr" (simple attribute, value a
# string), "complex" (complex attribute, value the argument list) or
# "group" (value a group dict).

namespace eval liberty {
    variable cache [dict create]
    # Header attributes copied from the kit's Liberty, in this order.
    variable unit_attrs {time_unit voltage_unit current_unit leakage_power_unit
        pulling_resistance_unit}
    variable nom_attrs {nom_process nom_temperature nom_voltage}
}

# READING
# Tokens of a Liberty text with their offsets: {token offset} pairs.
# Comments are dropped, a backslash-newline is white space; any character
# that fits no token is refused, naming the line (base_line: the lines of
# the file before the text, for a cell read alone).
proc liberty::tokens {text where {base_line 0}} {
    # the newline stays, so that later lines keep their numbers
    set clean [regsub -all {\\(\r?\n)} $text { \1}]
    # Blank out comments, keeping offsets (so line numbers stay right).
    set offs [regexp -all -inline -indices {/\*.*?\*/} $clean]
    foreach pair [lreverse $offs] {
        lassign $pair a b
        set blank [regsub -all {[^\n]} [string range $clean $a $b] " "]
        set clean [string replace $clean $a $b $blank]
    }
    if {[string first "/*" $clean] >= 0} {
        set at [string first "/*" $clean]
        util::fail "$where:[expr {[liberty::line_of $clean $at] + $base_line}]: comment with no end"
    }
    # a bus range such as din0[31:0] is one token, ':' and all
    set re {"(?:[^"\\]|\\.)*"|[A-Za-z_][A-Za-z0-9_]*\[[0-9]+:[0-9]+\]|[A-Za-z0-9_.+\-!&|^*'\[\]<>$/%~=]+|[{}():;,]}
    set out {}
    set last 0
    set line 1
    foreach m [regexp -all -inline -indices $re $clean] {
        lassign $m a b
        set gap [string range $clean $last [expr {$a - 1}]]
        if {[string trim $gap] ne ""} {
            incr line [regexp -all {\n} [string range $gap 0 [string first [string index [string trim $gap] 0] $gap]]]
            util::fail "$where:[expr {$line + $base_line}]: garbled text '[string range [string trim $gap] 0 20]'"
        }
        incr line [regexp -all {\n} $gap]
        set tok [string range $clean $a $b]
        lappend out [list $tok $line]
        incr line [regexp -all {\n} $tok]
        set last [expr {$b + 1}]
    }
    set gap [string range $clean $last end]
    if {[string trim $gap] ne ""} {
        util::fail "$where:[expr {$line + $base_line}]: garbled text at the end '[string range [string trim $gap] 0 20]'"
    }
    return [list $out $clean]
}

proc liberty::line_of {text offset} {
    return [expr {[regexp -all {\n} [string range $text 0 [expr {$offset - 1}]]] + 1}]
}

proc liberty::unquote {t} {
    if {[string index $t 0] eq "\"" && [string index $t end] eq "\""} {
        return [string range $t 1 end-1]
    }
    return $t
}

# Parse statements from a token list until a closing brace or the end.
# Returns {items position}.
proc liberty::parse_items {toks pos text where {base_line 0}} {
    set items {}
    set n [llength $toks]
    while {$pos < $n} {
        lassign [lindex $toks $pos] t line
        set line [expr {$line + $base_line}]
        if {$t eq "\}"} {
            return [list $items $pos]
        }
        if {![regexp {^[A-Za-z_]} $t]} {
            util::fail "$where:$line: expected a name, found '$t'"
        }
        set next [lindex $toks [expr {$pos + 1}] 0]
        if {$next eq ":"} {
            # simple attribute: name : value ;   (a value may be several words)
            set pos [expr {$pos + 2}]
            set words {}
            while {$pos < $n && [lindex $toks $pos 0] ni {; \} \{}} {
                lappend words [liberty::unquote [lindex $toks $pos 0]]
                incr pos
                # a simple attribute ends at the end of its line where ';' is missing
                if {$pos < $n && [lindex $toks $pos 1] + $base_line > $line} break
            }
            if {![llength $words]} {
                util::fail "$where:$line: attribute $t has no value"
            }
            if {[lindex $toks $pos 0] eq ";"} { incr pos }
            lappend items [list attr $t [join $words " "] $line]
        } elseif {$next eq "("} {
            set pos [expr {$pos + 2}]
            set args {}
            set cur {}
            while 1 {
                if {$pos >= $n} {
                    util::fail "$where:$line: '$t (' has no ')'"
                }
                set a [lindex $toks $pos 0]
                if {$a eq ")"} break
                if {$a eq ","} {
                    lappend args [join $cur " "]
                    set cur {}
                } elseif {$a in {\{ \} ; :}} {
                    util::fail "$where:[expr {[lindex $toks $pos 1] + $base_line}]: '$a' inside the arguments of $t"
                } else {
                    lappend cur [liberty::unquote $a]
                }
                incr pos
            }
            if {[llength $cur] || [llength $args]} {
                lappend args [join $cur " "]
            }
            incr pos
            set after [lindex $toks $pos 0]
            if {$after eq "\{"} {
                lassign [liberty::parse_items $toks [expr {$pos + 1}] $text $where $base_line] sub pos
                if {$pos >= $n} {
                    util::fail "$where:$line: group $t ([join $args ,]) has no closing brace"
                }
                incr pos
                lappend items [list group $t [dict create type $t args $args line $line items $sub] $line]
            } else {
                if {$after eq ";"} { incr pos }
                lappend items [list complex $t $args $line]
            }
        } else {
            util::fail "$where:$line: expected ':' or '(' after '$t', found '$next'"
        }
    }
    return [list $items $pos]
}

# Parse a whole Liberty text; returns the library group.
proc liberty::parse {text where {base_line 0}} {
    lassign [liberty::tokens $text $where] toks clean
    lassign [liberty::parse_items $toks 0 $clean $where $base_line] items pos
    if {$pos < [llength $toks]} {
        util::fail "$where:[expr {[lindex $toks $pos 1] + $base_line}]: '\}' with no open group"
    }
    set groups [liberty::items $items group]
    if {[llength $groups] != 1 || [lindex $groups 0 1] ne "library"} {
        util::fail "$where: not one library group"
    }
    return [lindex $groups 0 2]
}

# A file's text, read once while its time and size stay the same.
proc liberty::text_of {path} {
    variable cache
    set key [list $path]
    if {[file exists $path]} {
        lappend key [file mtime $path] [file size $path]
    }
    if {![dict exists $cache $key]} {
        dict set cache $key [util::read_file $path]
    }
    return [dict get $cache $key]
}

proc liberty::load {path} {
    return [liberty::parse [util::read_file $path] $path]
}

# The library header of a Liberty file: everything before its first cell,
# parsed, as a library group with no cells. Large kit files are never
# parsed whole.
proc liberty::read_header {path} {
    set text [liberty::text_of $path]
    if {[regexp -indices -line {^\s*cell\s*\(} $text m]} {
        set head "[string range $text 0 [expr {[lindex $m 0] - 1}]]\n\}\n"
    } else {
        set head $text
    }
    return [liberty::parse $head $path]
}

# One cell group of a Liberty file, parsed alone.
# The names of every cell group of a file, in file order.
proc liberty::cell_names {path} {
    set text [liberty::text_of $path]
    return [lmap {whole name} [regexp -all -inline -line {^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)} $text] {set name}]
}

proc liberty::read_cell {path cell} {
    set text [liberty::text_of $path]
    set q [kit::re_quote $cell]
    if {![regexp -indices -line "^\\s*cell\\s*\\(\\s*\"?$q\"?\\s*\\)" $text m]} {
        util::fail "$path: no cell $cell"
    }
    set start [lindex $m 0]
    if {[regexp -indices -line -start [expr {[lindex $m 1] + 1}] {^\s*cell\s*\(} $text n]} {
        set end [expr {[lindex $n 0] - 1}]
    } else {
        set end end
    }
    set chunk [string range $text $start $end]
    set base [expr {[liberty::line_of $text $start] - 1}]
    lassign [liberty::tokens $chunk $path $base] toks clean
    lassign [liberty::parse_items $toks 0 $clean $path $base] items pos
    set groups [liberty::items $items group]
    if {![llength $groups] || [lindex $groups 0 1] ne "cell"} {
        util::fail "$path: cell $cell did not parse as a group"
    }
    return [lindex $groups 0 2]
}

# ACCESS
proc liberty::items {items kind {name *}} {
    set out {}
    foreach it $items {
        if {[lindex $it 0] eq $kind && [string match $name [lindex $it 1]]} {
            lappend out $it
        }
    }
    return $out
}

proc liberty::attr {group name {default \0}} {
    set found [liberty::items [dict get $group items] attr $name]
    if {![llength $found]} {
        if {$default ne "\0"} { return $default }
        util::fail "Liberty group [dict get $group type] ([join [dict get $group args] ,]) at line [dict get $group line] has no $name"
    }
    return [lindex $found end 2]
}

proc liberty::groups {group type} {
    set out {}
    foreach it [liberty::items [dict get $group items] group $type] {
        lappend out [lindex $it 2]
    }
    return $out
}

proc liberty::complex {group name} {
    set out {}
    foreach it [liberty::items [dict get $group items] complex $name] {
        lappend out [lindex $it 2]
    }
    return $out
}

# The figures of a header that the writer copies and matches: a dict with
# name, units, nom, operating_conditions {name attrs}, default_oc,
# voltage_map (name -> volts, in order), capacitive_load_unit.
proc liberty::header_info {lib} {
    variable unit_attrs
    variable nom_attrs
    set info [dict create name [lindex [dict get $lib args] 0]]
    foreach a $unit_attrs {
        dict set info units $a [liberty::attr $lib $a]
    }
    set clu [liberty::complex $lib capacitive_load_unit]
    if {[llength $clu] != 1} {
        util::fail "Liberty [dict get $info name]: [llength $clu] capacitive_load_unit lines, not one"
    }
    dict set info capacitive_load_unit [lindex $clu 0]
    foreach a $nom_attrs {
        dict set info nom $a [util::real [liberty::attr $lib $a] "Liberty [dict get $info name] $a"]
    }
    set ocs [liberty::groups $lib operating_conditions]
    if {[llength $ocs] != 1} {
        util::fail "Liberty [dict get $info name]: [llength $ocs] operating_conditions groups, not one"
    }
    set oc [lindex $ocs 0]
    set ocattrs [dict create]
    foreach it [liberty::items [dict get $oc items] attr] {
        dict set ocattrs [lindex $it 1] [lindex $it 2]
    }
    dict set info operating_conditions [dict create name [lindex [dict get $oc args] 0] attrs $ocattrs]
    dict set info default_oc [liberty::attr $lib default_operating_conditions [lindex [dict get $oc args] 0]]
    set vm [dict create]
    foreach args [liberty::complex $lib voltage_map] {
        if {[llength $args] != 2} {
            util::fail "Liberty [dict get $info name]: voltage_map ([join $args ,]) is not (name, volts)"
        }
        dict set vm [lindex $args 0] [util::real [lindex $args 1] "voltage_map [lindex $args 0]"]
    }
    dict set info voltage_map $vm
    return $info
}

# A cell's views from a Liberty cell group: pg_pins (name -> attrs), pins
# (name -> direction, function, clock, related pins), area, the leakage_power
# groups as {when value related_pg_pin line}, the ff groups (each a dict of
# var, var_n and its attributes) and the kinds of other state groups
# (latch, statetable) the cell has.
proc liberty::cell_info {cell} {
    set info [dict create name [lindex [dict get $cell args] 0] \
                  area [liberty::attr $cell area ""] pg_pins {} pins {} leakage {} \
                  ff {} other_state {}]
    foreach g [liberty::groups $cell ff] {
        set args [dict get $g args]
        if {[llength $args] != 2} {
            util::fail "Liberty cell [dict get $info name]: ff group at line [dict get $g line] names [llength $args] variables, not two"
        }
        set f [dict create var [lindex $args 0] var_n [lindex $args 1] line [dict get $g line]]
        foreach k {clocked_on next_state clear preset clear_preset_var1 clear_preset_var2} {
            set v [liberty::attr $g $k ""]
            if {$v ne ""} { dict set f $k $v }
        }
        dict lappend info ff $f
    }
    foreach kind {latch ff_bank latch_bank statetable} {
        if {[llength [liberty::groups $cell $kind]]} {
            dict lappend info other_state $kind
        }
    }
    foreach g [liberty::groups $cell pg_pin] {
        set a [dict create]
        foreach it [liberty::items [dict get $g items] attr] {
            dict set a [lindex $it 1] [lindex $it 2]
        }
        dict set info pg_pins [lindex [dict get $g args] 0] $a
    }
    foreach g [liberty::groups $cell pin] {
        set a [dict create]
        foreach k {direction function three_state clock related_power_pin related_ground_pin} {
            set v [liberty::attr $g $k ""]
            if {$v ne ""} { dict set a $k $v }
        }
        if {![dict exists $a direction]} {
            util::fail "Liberty cell [dict get $info name]: pin [lindex [dict get $g args] 0] has no direction"
        }
        dict set info pins [lindex [dict get $g args] 0] $a
    }
    foreach g [liberty::groups $cell leakage_power] {
        lappend leak [list [liberty::attr $g when ""] \
                          [liberty::attr $g value] \
                          [liberty::attr $g related_pg_pin ""] [dict get $g line]]
    }
    if {[info exists leak]} { dict set info leakage $leak }
    return $info
}

# UNITS
# Watts in one unit of a Liberty power unit string: "1nW" -> 1e-9.
proc liberty::power_unit_w {unit} {
    if {![regexp {^\s*(1|10|100)\s*(m|u|n|p|f)?W\s*$} $unit -> mult prefix]} {
        util::fail "leakage_power_unit '$unit' is not one of 1, 10 or 100 mW, uW, nW, pW or fW"
    }
    set scale [dict get {m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 {} 1.0} $prefix]
    return [expr {$mult * $scale}]
}

# The one place where watts become the header's unit.
proc liberty::to_unit {p_w unit} {
    return [expr {$p_w / [liberty::power_unit_w $unit]}]
}

proc liberty::from_unit {value unit} {
    return [expr {$value * [liberty::power_unit_w $unit]}]
}

# WRITING
proc liberty::q {s} { return "\"$s\"" }

proc liberty::num {x} {
    return [format %.7g $x]
}

# Check a header against a corner: the kit's nominal voltage and temperature
# must be the corner's.
proc liberty::check_header_corner {info corner} {
    set v [dict get $info nom nom_voltage]
    set t [dict get $info nom nom_temperature]
    if {abs($v - [dict get $corner vdd_v]) > 1e-6 || abs($t - [dict get $corner temp_c]) > 1e-6} {
        util::fail "Liberty [dict get $info name] is for ${v} V, ${t} C; corner [dict get $corner name] is [dict get $corner vdd_v] V, [dict get $corner temp_c] C"
    }
}

# Write a library. lib is a dict:
#   name, header (from header_info), comment (lines), cells (list of dicts:
#   name area pg_pins pins states comment), where each state is a dict
#   when p_w related_pg_pin.
# Values are converted from watts to the header's leakage_power_unit here.
proc liberty::write {path lib} {
    set text [liberty::format_library $lib]
    util::write_file $path $text
    return $path
}

proc liberty::format_library {lib} {
    variable unit_attrs
    variable nom_attrs
    set h [dict get $lib header]
    set unit [dict get $h units leakage_power_unit]
    set out {}
    foreach line [dict get $lib comment] {
        lappend out "/* $line */"
    }
    lappend out "library ([liberty::q [dict get $lib name]]) \{"
    lappend out "    delay_model : \"table_lookup\";"
    foreach a $unit_attrs {
        lappend out "    $a : [liberty::q [dict get $h units $a]];"
    }
    lassign [dict get $h capacitive_load_unit] cv cu
    lappend out "    capacitive_load_unit ($cv, [liberty::q $cu]);"
    foreach a $nom_attrs {
        lappend out "    $a : [liberty::num [dict get $h nom $a]];"
    }
    set oc [dict get $h operating_conditions]
    lappend out "    operating_conditions ([liberty::q [dict get $oc name]]) \{"
    dict for {k v} [dict get $oc attrs] {
        if {[string is double -strict $v]} {
            lappend out "        $k : $v;"
        } else {
            lappend out "        $k : [liberty::q $v];"
        }
    }
    lappend out "    \}"
    lappend out "    default_operating_conditions : [liberty::q [dict get $h default_oc]];"
    dict for {k v} [dict get $h voltage_map] {
        lappend out "    voltage_map ([liberty::q $k], [liberty::num $v]);"
    }
    foreach cell [dict get $lib cells] {
        lappend out {*}[liberty::format_cell $cell $unit [dict get $h voltage_map]]
    }
    lappend out "\}"
    return "[join $out \n]\n"
}

proc liberty::format_cell {cell unit voltage_map} {
    set name [dict get $cell name]
    set states [dict get $cell states]
    if {![llength $states]} {
        util::fail "cell $name: no leakage states to write"
    }
    # Two groups under one `when` would leave OpenSTA with the last one only.
    set seen [dict create]
    set values {}
    foreach s $states {
        set key [states::key [states::parse_when [dict get $s when]]]
        if {[dict exists $seen $key]} {
            util::fail "cell $name: two leakage_power groups with one when ([dict get $seen $key] and [dict get $s when])"
        }
        dict set seen $key [dict get $s when]
        lappend values [liberty::to_unit [dict get $s p_w] $unit]
    }
    set out {}
    lappend out "    cell ([liberty::q $name]) \{"
    foreach line [dict get $cell comment] {
        lappend out "        /* $line */"
    }
    lappend out "        area : [liberty::num [dict get $cell area]];"
    lappend out "        /* cell_leakage_power: the mean of the [llength $states] leakage_power states below */"
    lappend out "        cell_leakage_power : [liberty::num [util::mean $values]];"
    foreach s $states v $values {
        lappend out "        leakage_power () \{"
        lappend out "            when : [liberty::q [dict get $s when]];"
        lappend out "            value : [liberty::num $v];"
        lappend out "            related_pg_pin : [liberty::q [dict get $s related_pg_pin]];"
        lappend out "        \}"
    }
    # The state variables that the pins' functions name (from the kit's view).
    if {[dict exists $cell ff]} {
        foreach f [dict get $cell ff] {
            lappend out "        ff ([liberty::q [dict get $f var]],[liberty::q [dict get $f var_n]]) \{"
            foreach k {clocked_on next_state clear preset clear_preset_var1 clear_preset_var2} {
                if {[dict exists $f $k]} {
                    lappend out "            $k : [liberty::q [dict get $f $k]];"
                }
            }
            lappend out "        \}"
        }
    }
    dict for {pg attrs} [dict get $cell pg_pins] {
        if {![dict exists $attrs voltage_name] || ![dict exists $voltage_map [dict get $attrs voltage_name]]} {
            util::fail "cell $name: pg_pin $pg has a voltage_name the header's voltage_map lacks"
        }
        lappend out "        pg_pin ([liberty::q $pg]) \{"
        foreach k {pg_type voltage_name related_bias_pin physical_connection} {
            if {[dict exists $attrs $k]} {
                lappend out "            $k : [liberty::q [dict get $attrs $k]];"
            }
        }
        lappend out "        \}"
    }
    dict for {pin attrs} [dict get $cell pins] {
        lappend out "        pin ([liberty::q $pin]) \{"
        lappend out "            direction : [liberty::q [dict get $attrs direction]];"
        foreach k {function three_state clock related_power_pin related_ground_pin} {
            if {[dict exists $attrs $k]} {
                lappend out "            $k : [liberty::q [dict get $attrs $k]];"
            }
        }
        lappend out "        \}"
    }
    lappend out "    \}"
    return $out
}
