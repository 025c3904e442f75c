# THE MACRO LIBERTY

# A macro's Liberty with one leakage_power group per mode. lib is a dict:
#   name, comment (lines), kit_liberty (the kit's Liberty of the macro at
#   the corner), cell, area (um2, from the LEF), modes (list of dicts: pins
#   (mode pin -> 0|1), p_w, comment (lines)).
# The header units and conditions, the bus types, the pins and the pg_pins
# come from kit_liberty; none of its tables or figures is copied.
proc liberty::write_macro {path lib} {
    set text [liberty::macro_library $lib]
    util::write_file $path $text
    return $path
}

proc liberty::macro_library {lib} {
    set kitlib [dict get $lib kit_liberty]
    set name [dict get $lib cell]
    set head [liberty::read_header $kitlib]
    set info [liberty::header_info $head]
    set unit [dict get $info units leakage_power_unit]
    set cell [liberty::read_cell $kitlib $name]
    set area [dict get $lib area]
    if {[catch {util::real $area area}] || !($area > 0)} {
        util::fail "macro $name: area '$area' is not a positive number of um2"
    }

    # modes
    set mode_pins [liberty::macro_mode_pins $kitlib $name]
    set modes [dict get $lib modes]
    if {![llength $modes]} {
        util::fail "macro $name: no modes to write"
    }
    set seen [dict create]
    set whens {}
    set values {}
    foreach mode $modes {
        set pins [dict get $mode pins]
        if {[catch {dict size $pins}]} {
            util::fail "macro $name: mode pins '$pins' are not pairs of pin and level"
        }
        foreach pin [dict keys $pins] {
            if {$pin ni $mode_pins} {
                util::fail "macro $name: mode [liberty::mode_text $pins] names $pin, which is not a mode pin ([join $mode_pins {, }])"
            }
            if {[dict get $pins $pin] ni {0 1}} {
                util::fail "macro $name: mode [liberty::mode_text $pins] holds $pin at '[dict get $pins $pin]', not 0 or 1"
            }
        }
        foreach pin $mode_pins {
            if {![dict exists $pins $pin]} {
                util::fail "macro $name: mode [liberty::mode_text $pins] gives no level for mode pin $pin"
            }
        }
        set p_w [dict get $mode p_w]
        if {[catch {util::real $p_w p_w}] || !($p_w > 0)} {
            util::fail "macro $name: mode [liberty::mode_text $pins] has p_w '$p_w', not a positive number of watts"
        }
        set when [states::when $pins $mode_pins]
        if {[dict exists $seen $when]} {
            util::fail "macro $name: two modes with when \"$when\""
        }
        dict set seen $when 1
        lappend whens $when
        lappend values [liberty::to_unit $p_w $unit]
    }

    # header
    set out {}
    foreach line [dict get $lib comment] {
        lappend out "/* [liberty::comment_text $line] */"
    }
    # pins and buses the netlist has (ports: its ports, when given)
    set dropped {}
    set kept {}
    foreach item [dict get $cell items] {
        lassign $item kind key group
        if {$kind ne "group" || $key ni {pin bus}} continue
        set pin_name [lindex [dict get $group args] 0]
        if {[dict exists $lib ports]} {
            set ports [lmap p [dict get $lib ports] {string tolower $p}]
            set bits [expr {$key eq "bus" ? [lsearch -all -inline -glob $ports "[string tolower $pin_name]\\\[*"] : [lsearch -all -inline -exact $ports [string tolower $pin_name]]}]
            if {![llength $bits]} {
                lappend dropped $pin_name
                continue
            }
        }
        lappend kept $pin_name
    }
    foreach pin_name $dropped {
        lappend out "/* [liberty::comment_text "The shipped Liberty's $pin_name is left out: the netlist has no such port."] */"
    }
    lappend out "library ([liberty::q [dict get $lib name]]) \{"
    lappend out "    delay_model : \"table_lookup\";"
    set bus_types [lsort -unique [lmap bus [liberty::groups $cell bus] {
        expr {[lindex [dict get $bus args] 0] in $kept ? [liberty::attr $bus bus_type] : [continue]}
    }]]
    set types_written {}
    foreach item [dict get $head items] {
        lassign $item kind key value
        if {$kind eq "attr" && ([string match *_unit $key] || $key eq "default_operating_conditions")} {
            lappend out "    $key : [liberty::q $value];"
        } elseif {$kind eq "attr" && $key in {nom_process nom_temperature nom_voltage}} {
            lappend out "    $key : [liberty::num [dict get $info nom $key]];"
        } elseif {$kind eq "complex" && $key eq "capacitive_load_unit"} {
            lassign $value cv cu
            lappend out "    capacitive_load_unit ($cv, [liberty::q $cu]);"
        } elseif {$kind eq "complex" && $key eq "voltage_map"} {
            lassign $value volt_name volts
            lappend out "    voltage_map ([liberty::q $volt_name], [liberty::num [dict get $info voltage_map $volt_name]]);"
        } elseif {$kind eq "group" && $key eq "operating_conditions"} {
            lappend out "    operating_conditions ([liberty::q [lindex [dict get $value args] 0]]) \{"
            dict for {k v} [dict get $info operating_conditions attrs] {
                lappend out "        $k : [expr {[string is double -strict $v] ? $v : [liberty::q $v]}];"
            }
            lappend out "    \}"
        } elseif {$kind eq "group" && $key eq "type"} {
            set type [lindex [dict get $value args] 0]
            if {$type ni $bus_types} continue
            lappend out "    type ([liberty::q $type]) \{"
            foreach k {base_type data_type bit_width bit_from bit_to downto} {
                set v [liberty::attr $value $k ""]
                if {$v ne ""} {
                    lappend out "        $k : $v;"
                } elseif {$k ne "downto"} {
                    util::fail "$kitlib: type $type has no $k"
                }
            }
            lappend out "    \}"
            lappend types_written $type
        }
    }
    foreach type $bus_types {
        if {$type ni $types_written} {
            util::fail "$kitlib: bus type $type has no type group in the header"
        }
    }

    # cell
    lappend out "    cell ([liberty::q $name]) \{"
    lappend out "        area : [format %.10g $area];"
    foreach memory [liberty::groups $cell memory] {
        lappend out "        memory () \{"
        foreach k {type address_width word_width} {
            lappend out "            $k : [liberty::attr $memory $k];"
        }
        lappend out "        \}"
    }
    set primary {}
    foreach pg [liberty::groups $cell pg_pin] {
        set pg_name [lindex [dict get $pg args] 0]
        set pg_type [liberty::attr $pg pg_type]
        set voltage [liberty::attr $pg voltage_name]
        if {![dict exists $info voltage_map $voltage]} {
            util::fail "$kitlib: pg_pin $pg_name has voltage_name $voltage, which the voltage_map lacks"
        }
        if {$pg_type eq "primary_power"} {
            lappend primary $pg_name
        }
        lappend out "        pg_pin ([liberty::q $pg_name]) \{"
        lappend out "            pg_type : $pg_type;"
        lappend out "            voltage_name : [liberty::q $voltage];"
        lappend out "        \}"
    }
    if {[llength $primary] != 1} {
        util::fail "$kitlib: cell $name has [llength $primary] primary_power pg_pins, not one"
    }
    lappend out "        /* cell_leakage_power: the mean of the [llength $values] modes below */"
    lappend out "        cell_leakage_power : [liberty::num [util::mean $values]];"
    foreach mode $modes when $whens value $values {
        lappend out "        leakage_power () \{"
        foreach line [expr {[dict exists $mode comment] ? [dict get $mode comment] : {}}] {
            lappend out "            /* [liberty::comment_text $line] */"
        }
        lappend out "            when : [liberty::q $when];"
        lappend out "            value : [liberty::num $value];"
        lappend out "            related_pg_pin : [liberty::q [lindex $primary 0]];"
        lappend out "        \}"
    }
    foreach item [dict get $cell items] {
        lassign $item kind key group
        if {$kind ne "group" || $key ni {pin bus}} continue
        if {[lindex [dict get $group args] 0] ni $kept} continue
        lappend out "        $key ([liberty::q [lindex [dict get $group args] 0]]) \{"
        if {$key eq "bus"} {
            lappend out "            bus_type : [liberty::attr $group bus_type];"
        }
        lappend out "            direction : [liberty::attr $group direction];"
        if {[liberty::attr $group clock false] eq "true"} {
            lappend out "            clock : true;"
        }
        lappend out "        \}"
    }
    lappend out "    \}"
    lappend out "\}"
    return "[join $out \n]\n"
}

# The mode pins of a macro in the order its shipped `when` strings first
# name them (csb0, web0, csb1 on the sky130 macros).
proc liberty::macro_mode_pins {kitlib cell} {
    set modes [kit::macro_modes $kitlib $cell]
    set pins {}
    foreach group [dict get $modes when_groups] {
        foreach pin [dict keys [dict get $group vector]] {
            if {$pin ni $pins} {
                lappend pins $pin
            }
        }
    }
    if {![llength $pins]} {
        util::fail "$kitlib: cell $cell has no when strings to name its mode pins"
    }
    return $pins
}

proc liberty::mode_text {pins} {
    return "{[join [lmap {pin level} $pins {string cat $pin=$level}] { }]}"
}

# A comment line must not end the comment early.
proc liberty::comment_text {line} {
    if {[string first "*/" $line] >= 0} {
        util::fail "comment line '$line' holds '*/'"
    }
    return $line
}

proc macro::lib_name {name corner} {
    return "skleakmap_${name}__$corner"
}

# The candidate Liberty of a model run at path: the written combinations
# (run::macro_written), each at its model's mean at the corner. Nothing is
# written when no combination is. Returns the modes written.
proc macro::write_candidate {path kit ctx model written full run_id} {
    set name [dict get $ctx name]
    set lef [file join [dict get $kit path] libs.ref sky130_sram_macros lef $name.lef]
    set size [kit::lef_size $lef $name]
    set modes [lmap c $written {
        dict create pins [dict get $c pins] p_w [dict get $c model_w] comment [dict get $c comment]
    }]
    if {[llength $modes]} {
        liberty::write_macro $path [dict create name [macro::lib_name $name [dict get $ctx corner]] cell $name kit_liberty [dict get $ctx liberty] \
            area [dict get $size area_um2] modes $modes ports [dict get $ctx ports] comment [list \
            "Generated by bin/skleakmap macro model[expr {$full ? " --full" : ""}] (lib/skleakmap/macro/model.tcl, lib/skleakmap/macro/liberty.tcl) in run $run_id." \
            "A candidate: leakage per mode of the macro's pins from the project's own ngspice runs at [dict get $ctx corner], kit $name netlist ([util::relative_to_pdk [dict get $ctx spice]])." \
            "Header, pins and buses read from [util::relative_to_pdk [dict get $ctx liberty]]; area from [util::relative_to_pdk $lef]; no timing or power table copied." \
            "Each value is the sum over the leaf kinds' in-situ states of count x leakage (leaf decks over the bias grid) at the corner's grid point, leaf gmin [format %g [dict get $model gmin]]." \
            "Each value models the quasi-static level: the in-situ states come from whole-macro runs that hold storage nodes and floating nets until [format %g $macro::release_s] s and read the supply at [join [lmap t $macro::settle_s {format %g $t}] { and }] s. A mode that leaves a net floating may leave that level as the net settles by leakage; no settled level is characterised."]]
    }
    return $modes
}

# READ BACK

# The leakage_power groups of a written macro Liberty against the direct
# run of each mode. direct: list of {pins p_w}, pins a dict mode pin ->
# 0|1; the pins the direct runs name are the mode pins. A group passes when
# |lib - direct| <= max(rel * direct, abs_w). Groups with no `when` are not
# modes and are left out. Returns one row per mode group in file order:
# dicts of when, lib_w, direct_w, diff_w (lib - direct), rel_pct, ok.
proc compare::macro_liberty_direct {libpath cell direct rel abs_w} {
    foreach {what limit} [list rel $rel abs_w $abs_w] {
        if {[catch {util::real $limit $what}] || $limit < 0} {
            util::fail "macro read back: $what '$limit' is not a number of zero or more"
        }
    }

    # direct runs
    if {![llength $direct]} {
        util::fail "macro read back: no direct runs to compare $libpath with"
    }
    set mode_pins {}
    set runs [dict create]
    foreach run $direct {
        lassign $run pins p_w
        if {[catch {dict size $pins}] || ![dict size $pins]} {
            util::fail "macro read back: direct run pins '$pins' are not pairs of pin and level"
        }
        dict for {pin level} $pins {
            if {$level ni {0 1}} {
                util::fail "macro read back: a direct run holds $pin at '$level', not 0 or 1"
            }
        }
        if {[catch {util::real $p_w "direct run"}] || !($p_w > 0)} {
            util::fail "macro read back: direct run [states::when $pins [dict keys $pins]] has p_w '$p_w', not a positive number"
        }
        set key [states::key $pins]
        if {[dict exists $runs $key]} {
            util::fail "macro read back: two direct runs of [states::when $pins [dict keys $pins]]"
        }
        dict set runs $key $p_w
        foreach pin [dict keys $pins] {
            if {$pin ni $mode_pins} {
                lappend mode_pins $pin
            }
        }
    }

    # the written file
    set lib [liberty::load $libpath]
    set unit [liberty::attr $lib leakage_power_unit]
    set rows {}
    set seen [dict create]
    foreach group [liberty::groups [compare::macro_cell $lib $libpath $cell] leakage_power] {
        set when [liberty::attr $group when ""]
        if {$when eq ""} continue
        set where "$libpath:[dict get $group line]"
        set vec [states::parse_when $when]
        foreach pin [dict keys $vec] {
            if {$pin ni $mode_pins} {
                util::fail "$where: when \"$when\" names $pin, which is not a mode pin ([join $mode_pins {, }])"
            }
        }
        set key [states::key $vec]
        if {[dict exists $seen $key]} {
            util::fail "$where: a second leakage_power group with when \"$when\""
        }
        dict set seen $key 1
        if {![dict exists $runs $key]} {
            util::fail "$where: when \"$when\" has no direct run"
        }
        set lib_w [liberty::from_unit [util::real [liberty::attr $group value] "$where: value"] $unit]
        set direct_w [dict get $runs $key]
        set diff_w [expr {$lib_w - $direct_w}]
        # The limit is widened by 1e-12 of itself, so that a difference
        # exactly at it in decimal still passes after binary rounding.
        set limit_w [expr {max($rel * $direct_w, $abs_w) * (1.0 + 1e-12)}]
        set ok [expr {abs($diff_w) <= $limit_w}]
        lappend rows [dict create when $when lib_w $lib_w direct_w $direct_w diff_w $diff_w \
                          rel_pct [expr {100.0 * $diff_w / $direct_w}] ok $ok]
    }
    if {![llength $rows]} {
        util::fail "$libpath: cell $cell has no leakage_power group with a when"
    }
    return $rows
}

# The one cell group of a parsed library named cell.
proc compare::macro_cell {lib libpath cell} {
    set found {}
    foreach group [liberty::groups $lib cell] {
        if {[lindex [dict get $group args] 0] eq $cell} {
            lappend found $group
        }
    }
    if {[llength $found] != 1} {
        util::fail "$libpath: [llength $found] cells $cell, not one"
    }
    return [lindex $found 0]
}

# The macro Liberty (checks lib) read back against the direct runs of each
# when, within A1's bound at the corner. Returns 1 when a mode fails.
proc macro::liberty_verdict {checks} {
    set abs_w [expr {[dict get $checks a1_abs_a] * [dict get $checks vdd_v]}]
    set rows [compare::macro_liberty_direct [dict get $checks lib] [dict get $checks cell] [dict get $checks direct] \
        [dict get $checks a1_rel] $abs_w]
    set fails 0
    puts "[dict get $checks lib] read back against the direct runs of run [dict get $checks run]"
    foreach row $rows {
        puts [format "  %-22s library %.6g W  direct %.6g W  %+.3f%%  %s" [dict get $row when] [dict get $row lib_w] \
            [dict get $row direct_w] [dict get $row rel_pct] [expr {[dict get $row ok] ? "pass" : "FAIL"}]]
        if {![dict get $row ok]} { incr fails }
    }
    puts [expr {$fails ? "MACRO-LIBERTY FAIL" : "MACRO-LIBERTY PASS"}]
    return [expr {$fails ? 1 : 0}]
}

# OPENSTA CASE CHECK

# OpenSTA's leakage of a macro Liberty in each case: one instance of the
# cell in a generated netlist (buses as vectors), every mode pin held at its
# port by set_case_analysis (sta/macro_cases.tcl). cases: list of dicts mode
# pin -> 0|1, where the mode pins are those the file's `when` strings name.
# Returns watts per case, in order. A missing sta, a case not printed, a
# line that does not parse, or an OpenSTA warning fails.
proc compare::opensta_macro {libpath cell cases dir run_id} {
    if {[auto_execok sta] eq ""} {
        util::fail "opensta: sta (OpenSTA) is not on PATH"
    }
    if {![llength $cases]} {
        util::fail "opensta: no cases for $cell"
    }
    set lib [liberty::load $libpath]
    set cell_group [compare::macro_cell $lib $libpath $cell]
    set types [dict create]
    foreach type [liberty::groups $lib type] {
        dict set types [lindex [dict get $type args] 0] $type
    }

    # ports of the netlist
    set ports {}
    set decls {}
    set directions [dict create]
    foreach item [dict get $cell_group items] {
        lassign $item kind key group
        if {$kind ne "group" || $key ni {pin bus}} continue
        set pin [lindex [dict get $group args] 0]
        set direction [liberty::attr $group direction]
        if {$direction ni {input output inout}} {
            util::fail "$libpath: $key $pin has direction '$direction'"
        }
        set range ""
        if {$key eq "bus"} {
            set type_name [liberty::attr $group bus_type]
            if {![dict exists $types $type_name]} {
                util::fail "$libpath: bus $pin has bus_type $type_name, which no type group defines"
            }
            set type [dict get $types $type_name]
            set from [liberty::attr $type bit_from]
            set to [liberty::attr $type bit_to]
            set range "\[[expr {max($from, $to)}]:[expr {min($from, $to)}]\] "
        }
        lappend ports $pin
        lappend decls "  $direction $range$pin;"
        dict set directions $pin $direction
    }

    # mode pins and cases
    set mode_pins {}
    foreach group [liberty::groups $cell_group leakage_power] {
        set when [liberty::attr $group when ""]
        if {$when eq ""} continue
        foreach pin [dict keys [states::parse_when $when]] {
            # OpenSTA crashes on a when that names a pin the cell lacks.
            if {![dict exists $directions $pin] || [dict get $directions $pin] ne "input"} {
                util::fail "$libpath:[dict get $group line]: when \"$when\" names $pin, which is no input pin of $cell"
            }
            if {$pin ni $mode_pins} {
                lappend mode_pins $pin
            }
        }
    }
    if {![llength $mode_pins]} {
        util::fail "$libpath: cell $cell has no leakage_power group with a when"
    }
    set body {}
    set i 0
    foreach case $cases {
        if {[catch {dict size $case}]} {
            util::fail "opensta: case '$case' is not pairs of pin and level"
        }
        foreach pin [dict keys $case] {
            if {$pin ni $mode_pins} {
                util::fail "opensta: case [liberty::mode_text $case] names $pin, which is not a mode pin ([join $mode_pins {, }])"
            }
            if {[dict get $case $pin] ni {0 1}} {
                util::fail "opensta: case [liberty::mode_text $case] holds $pin at '[dict get $case $pin]', not 0 or 1"
            }
        }
        set levels {}
        foreach pin $mode_pins {
            if {![dict exists $case $pin]} {
                util::fail "opensta: case [liberty::mode_text $case] gives no level for mode pin $pin"
            }
            lappend levels $pin [dict get $case $pin]
        }
        lappend body "$i {$levels}"
        incr i
    }

    # netlist and script
    file mkdir $dir
    set top skleakmap_macro
    set instance u0
    set conns [lmap pin $ports {format ".%s(%s)" $pin $pin}]
    set verilog [list "// skleakmap OpenSTA macro case netlist, run $run_id" \
        "module $top ([join $ports {, }]);" {*}$decls \
        "  $cell $instance ([join $conns {, }]);" "endmodule"]
    set vpath [file join $dir macro_cases.v]
    util::write_file $vpath "[join $verilog \n]\n"
    set script [deck::fill [util::read_file [file join $::deck::dir .. sta macro_cases.tcl]] [list \
        @TITLE@ "[llength $cases] cases of $cell in [file tail $libpath]" @RUN@ $run_id \
        @LIBERTY@ [file normalize $libpath] @VERILOG@ [file normalize $vpath] @TOP@ $top \
        @INSTANCE@ $instance @CASES@ "\n    [join $body "\n    "]\n"]]
    set spath [file join $dir macro_cases.tcl]
    util::write_file $spath $script
    if {[catch {exec sta -no_init -no_splash -exit $spath 2>@1} out]} {
        util::fail "opensta: sta failed on $spath: [string range $out 0 600]"
    }
    set log [file join $dir sta.log]
    util::write_file $log $out
    return [compare::opensta_parse $out [llength $cases] $log]
}

# OpenSTA's report_power of the macro Liberty with every mode pin held by
# set_case_analysis against the direct run of that mode, within A1's
# bound (opensta_macro.txt in dir). Returns 1 when a case fails.
proc macro::opensta_verdict {checks run_id dir} {
    set abs_w [expr {[dict get $checks a1_abs_a] * [dict get $checks vdd_v]}]
    set written [compare::macro_liberty_direct [dict get $checks lib] [dict get $checks cell] [dict get $checks direct] 0.0 0.0]
    set direct [dict create]
    foreach d [dict get $checks direct] {
        lassign $d pins p_w
        dict set direct [states::key $pins] $p_w
    }
    set cases {}
    foreach row $written {
        lappend cases [states::parse_when [dict get $row when]]
    }
    set sta [compare::opensta_macro [dict get $checks lib] [dict get $checks cell] $cases $dir $run_id]
    set fails 0
    set lines {}
    foreach pins $cases value $sta {
        set want [dict get $direct [states::key $pins]]
        set ok [expr {abs($value - $want) <= max([dict get $checks a1_rel] * $want, $abs_w)}]
        lappend lines [format "  %-30s OpenSTA %.6g W  direct %.6g W  %+.3f%%  %s" [join [lmap {p l} $pins {string cat $p = $l}] { }] \
            $value $want [expr {100.0 * ($value - $want) / $want}] [expr {$ok ? "pass" : "FAIL"}]]
        if {!$ok} { incr fails }
    }
    set text "OpenSTA report_power of [dict get $checks lib] under set_case_analysis against the direct runs of run [dict get $checks run]\n[join $lines \n]\n[expr {$fails ? "OPENSTA-MACRO FAIL" : "OPENSTA-MACRO PASS"}]\n"
    util::write_file [file join $dir opensta_macro.txt] $text
    puts -nonewline $text
    return [expr {$fails ? 1 : 0}]
}
