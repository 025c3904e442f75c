namespace eval kit {
    # The model library of libs.tech/combined loads several times faster in
    # ngspice than libs.tech/ngspice's (architecture section 2).
    variable model_lib_rel libs.tech/combined/sky130.lib.spice
    variable spinit_rel libs.tech/ngspice/spinit
}

# The folder of the process kits: $PDK_ROOT, or /opt/pdk (where the kits
# lie on this machine) when PDK_ROOT is unset.
proc kit::root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        if {[file isdirectory /opt/pdk]} {
            return /opt/pdk
        }
        util::fail "PDK_ROOT is not set and /opt/pdk is no folder: PDK_ROOT must name the folder that holds the process kits"
    }
    if {![file isdirectory $::env(PDK_ROOT)]} {
        util::fail "PDK_ROOT '$::env(PDK_ROOT)' is not a folder"
    }
    return $::env(PDK_ROOT)
}

# A kit by name, as a dict: name, path, model_lib, spinit.
proc kit::load {name} {
    variable model_lib_rel
    variable spinit_rel
    set root [kit::root]
    set path [file join $root $name]
    set lib [file join $path $model_lib_rel]
    if {![file isdirectory $path] || ![file exists $lib]} {
        set found {}
        foreach d [lsort [glob -nocomplain -directory $root -type d *]] {
            if {[file exists [file join $d $model_lib_rel]]} {
                lappend found [file tail $d]
            }
        }
        if {![llength $found]} { set found none }
        util::fail "kit '$name' not found under $root (no $model_lib_rel there); kits found: [join $found {, }]"
    }
    return [dict create name $name path $path model_lib $lib \
                spinit [file join $path $spinit_rel]]
}

# A corner named as the kit names its Liberty files: tt_025C_1v80,
# tt_n40C_1v80, ss_100C_1v60. The process is the model library's section.
proc kit::corner {name} {
    if {![regexp {^(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d+)v(\d+)$} $name -> proc neg t vi vf]} {
        util::fail "corner '$name' is not of the form PROCESS_TEMPC_VvVV (such as tt_025C_1v80)"
    }
    set temp [scan $t %d]
    if {$neg eq "n"} { set temp [expr {-$temp}] }
    set vdd [expr {double("$vi.$vf")}]
    return [dict create name $name process $proc temp_c $temp vdd_v $vdd]
}

# The views of one standard-cell library of a kit.
proc kit::cell_views {kit libname corner} {
    set base [file join [dict get $kit path] libs.ref $libname]
    if {![file isdirectory $base]} {
        util::fail "cell library '$libname' not found in kit [dict get $kit name] ($base)"
    }
    set views [dict create \
        spice   [file join $base spice $libname.spice] \
        liberty [file join $base lib ${libname}__$corner.lib] \
        lef     [file join $base lef $libname.lef] \
        verilog [file join $base verilog $libname.v]]
    dict for {view path} $views {
        if {[file exists $path]} continue
        set text "kit [dict get $kit name] has no $view view of $libname at corner $corner: $path"
        if {$view eq "liberty"} {
            append text [kit::corners_text $corner [kit::cell_corners $base $libname]]
        }
        util::fail $text
    }
    return $views
}

# CORNERS OF A LIBRARY

# The corners a standard-cell library has a Liberty of
# (lib/<library>__<corner>.lib), in name order.
proc kit::cell_corners {base libname} {
    set corners {}
    foreach path [glob -nocomplain -directory [file join $base lib] -type f ${libname}__*.lib] {
        set name [string range [file rootname [file tail $path]] [string length ${libname}__] end]
        if {![catch {kit::corner $name}]} {
            lappend corners $name
        }
    }
    return [lsort $corners]
}

# The corner of an SRAM macro Liberty's tag as the cell libraries name
# it: TT_1p8V_25C -> tt_025C_1v80, FF_1p95V_n40C -> ff_n40C_1v95. "" for a
# tag of another form.
proc kit::corner_of_tag {tag} {
    if {![regexp -nocase {^(tt|ss|ff|sf|fs)_(\d+)p(\d+)V_(n?)(\d+)C$} $tag -> process whole fraction negative temp]} {
        return ""
    }
    set fraction [string range ${fraction}00 0 1]
    set temp [format [expr {$negative ne "" ? "n%02d" : "%03d"}] [scan $temp %d]]
    return "[string tolower $process]_${temp}C_${whole}v$fraction"
}

# The corners of an SRAM macro (a dict of kit::sram_macros), in name order.
proc kit::sram_corners {macro} {
    set prefix [string tolower [dict get $macro name]]_
    set corners {}
    foreach path [dict get $macro libs] {
        set tail [file rootname [file tail $path]]
        set corner [kit::corner_of_tag [string range $tail [string length $prefix] end]]
        if {$corner ne ""} {
            lappend corners $corner
        }
    }
    return [lsort -unique $corners]
}

# An SRAM macro must ship a Liberty at the corner, named exactly as
# kit::corner_of_tag names it, so that tt_025C_1v8 is not taken for
# tt_025C_1v80.
proc kit::check_sram_corner {macro corner} {
    set corners [kit::sram_corners $macro]
    if {$corner in $corners && [dict get $macro liberty] ne ""} {
        return
    }
    util::fail "[dict get $macro name] has no Liberty at corner $corner[kit::corners_text $corner $corners]"
}

# The corners there are and the nearest to a corner that is not there.
proc kit::corners_text {corner corners} {
    if {![llength $corners]} {
        return "; it has none at any corner"
    }
    set text "; its corners: [join $corners {, }]"
    set nearest [util::close_matches $corner $corners]
    if {[llength $nearest]} {
        append text " (nearest: [join $nearest { or }])"
    }
    return $text
}

# The ngspice start-up lines of the kit (its spinit), comments dropped. They
# go into the .spiceinit of every run folder and into signoff's [spice] init.
proc kit::spinit_lines {kit} {
    set path [dict get $kit spinit]
    set lines {}
    foreach line [split [util::read_file $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} continue
        lappend lines $line
    }
    return $lines
}

# Width, height and area (um, um2) of a cell from a LEF file.
proc kit::lef_size {lef cell} {
    set text [util::read_file $lef]
    if {![regexp -indices -line "^MACRO\\s+[kit::re_quote $cell]\\s*\$" $text m]} {
        util::fail "$lef: no MACRO $cell"
    }
    set start [lindex $m 1]
    if {![regexp -indices -line -start $start "^END\\s+[kit::re_quote $cell]\\s*\$" $text e]} {
        util::fail "$lef: MACRO $cell has no END line"
    }
    set body [string range $text $start [lindex $e 0]]
    if {![regexp -line {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body -> w h]} {
        util::fail "$lef: MACRO $cell has no SIZE line"
    }
    set w [util::real $w "$lef: $cell SIZE width"]
    set h [util::real $h "$lef: $cell SIZE height"]
    return [dict create width_um $w height_um $h area_um2 [expr {$w * $h}]]
}

# Width, height and area of a cell from its magic layout's FIXED_BBOX (the
# abutment box). Magic's sky130A unit is 0.01 um at magscale 1 1; a
# "magscale N D" line scales it by N/D.
proc kit::mag_size {mag} {
    set text [util::read_file $mag]
    if {![regexp -line {^tech\s+sky130} $text]} {
        util::fail "$mag: no 'tech sky130...' line; the unit of this layout is not known"
    }
    set num 1
    set den 1
    if {[regexp -line {^magscale\s+(\d+)\s+(\d+)\s*$} $text -> num den]} {
        if {$den == 0} {
            util::fail "$mag: magscale $num $den"
        }
    }
    if {![regexp -line {^string\s+FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s*$} $text -> x0 y0 x1 y1]} {
        util::fail "$mag: no FIXED_BBOX property"
    }
    set unit [expr {0.01 * $num / double($den)}]
    set w [expr {($x1 - $x0) * $unit}]
    set h [expr {($y1 - $y0) * $unit}]
    if {!($w > 0 && $h > 0)} {
        util::fail "$mag: FIXED_BBOX $x0 $y0 $x1 $y1 has no area"
    }
    return [dict create width_um $w height_um $h area_um2 [expr {$w * $h}]]
}

proc kit::re_quote {s} {
    return [regsub -all {[][\\.*+?(){}|^$]} $s {\\&}]
}

# SRAM MACROS
namespace eval kit {
    variable sram_rel libs.ref/sky130_sram_macros
}

# The file name part of a corner as the SRAM macros' Liberty files write it:
# tt_025C_1v80 -> TT_1p8V_25C (process upper case, volts with 'p' for the
# point and trailing zeros dropped, whole degrees C, a negative one as n40C).
proc kit::sram_corner_tag {corner} {
    set c [kit::corner $corner]
    set v [string map {. p} [format %g [dict get $c vdd_v]]]
    if {![string match *p* $v]} { append v p0 }
    set t [dict get $c temp_c]
    set t [expr {$t < 0 ? "n[expr {-$t}]" : $t}]
    return "[string toupper [dict get $c process]]_${v}V_${t}C"
}

# The Liberty of one macro at a corner, by this rule: the file
# lib/<macro>_<TAG>.lib where TAG is kit::sram_corner_tag of the corner
# (sky130_sram_1kbyte_1rw1r_8x1024_8_TT_1p8V_25C.lib), matched without
# regard to case. "" when the macro ships none at that corner.
proc kit::sram_liberty {libdir macro corner} {
    set want [string tolower "${macro}_[kit::sram_corner_tag $corner].lib"]
    foreach f [lsort [glob -nocomplain -directory $libdir -type f *.lib]] {
        if {[string tolower [file tail $f]] eq $want} {
            return $f
        }
    }
    return ""
}

# The SRAM macros installed in a kit: the names of every file under
# spice/, lef/, gds/ and verilog/ (extension dropped) and of every
# lib/<macro>_<corner tag>.lib, in name order. Each macro is a dict:
#   name, spice, lef, liberty (paths, "" where the kit has none),
#   libs (every Liberty of the macro), devices (the netlist census summed,
#   m= included; "" with no SPICE), width_um height_um area_um2 (LEF SIZE;
#   "" with no LEF), load_ms census_ms (the time to read and count).
# The netlist's top subckt is the one named as the macro.
proc kit::sram_macros {kit {corner tt_025C_1v80}} {
    variable sram_rel
    set base [file join [dict get $kit path] $sram_rel]
    if {![file isdirectory $base]} {
        util::fail "kit [dict get $kit name] has no SRAM macros: $base is no folder"
    }
    set names {}
    foreach {view ext} {spice spice lef lef gds gds verilog v} {
        foreach f [glob -nocomplain -directory [file join $base $view] -type f *.$ext] {
            lappend names [file rootname [file tail $f]]
        }
    }
    set tag_re {^(.+)_(?:tt|ss|ff|sf|fs)_\d+p\d+V_n?\d+C\.lib$}
    foreach f [glob -nocomplain -directory [file join $base lib] -type f *.lib] {
        if {[regexp -nocase $tag_re [file tail $f] -> n]} {
            lappend names $n
        }
    }
    set out {}
    foreach name [lsort -unique $names] {
        set m [dict create name $name spice "" lef "" liberty "" libs {} \
                   devices "" width_um "" height_um "" area_um2 "" load_ms "" census_ms ""]
        set sp [file join $base spice $name.spice]
        set lef [file join $base lef $name.lef]
        dict set m liberty [kit::sram_liberty [file join $base lib] $name $corner]
        foreach f [lsort [glob -nocomplain -directory [file join $base lib] -type f *.lib]] {
            if {[regexp -nocase $tag_re [file tail $f] -> n] && $n eq $name} {
                dict lappend m libs $f
            }
        }
        if {[file exists $lef]} {
            dict set m lef $lef
            dict for {k v} [kit::lef_size $lef $name] {
                dict set m $k $v
            }
        }
        if {[file exists $sp]} {
            dict set m spice $sp
            set t0 [clock microseconds]
            set nl [netlist::load $sp]
            set t1 [clock microseconds]
            netlist::subckt $nl $name
            dict set m devices [netlist::device_count $nl $name]
            set t2 [clock microseconds]
            dict set m load_ms [expr {($t1 - $t0) / 1000}]
            dict set m census_ms [expr {($t2 - $t1) / 1000}]
        }
        lappend out $m
    }
    return $out
}

# The rule for "the smallest SRAM macro that ships a SPICE netlist": among
# the macros with a SPICE netlist, the fewest devices, then the least area,
# then the first name in code-point order (a full tie on devices and area).
# A pure function of the list, so the order of the list never matters.
# Returns the chosen macro's dict with decided_by: only (one candidate),
# devices, area or name - the first key that told it from the runner-up.
proc kit::smallest_macro {macros} {
    set cands {}
    foreach m $macros {
        if {![dict exists $m name]} {
            util::fail "smallest_macro: a macro with no name: $m"
        }
        if {![dict exists $m spice] || [dict get $m spice] eq ""} continue
        foreach k {devices area_um2} {
            if {![dict exists $m $k] || ![string is double -strict [dict get $m $k]]} {
                util::fail "smallest_macro: macro [dict get $m name] has SPICE but no number for $k"
            }
        }
        lappend cands $m
    }
    if {![llength $cands]} {
        util::fail "smallest_macro: no macro with a SPICE netlist among [llength $macros] macros"
    }
    set sorted [lsort -command kit::macro_order $cands]
    set best [lindex $sorted 0]
    if {[llength $sorted] == 1} {
        dict set best decided_by only
        return $best
    }
    set next [lindex $sorted 1]
    if {[dict get $best devices] != [dict get $next devices]} {
        dict set best decided_by devices
    } elseif {[dict get $best area_um2] != [dict get $next area_um2]} {
        dict set best decided_by area
    } else {
        dict set best decided_by name
    }
    return $best
}

proc kit::macro_order {a b} {
    foreach k {devices area_um2} {
        set x [dict get $a $k]
        set y [dict get $b $k]
        if {$x < $y} { return -1 }
        if {$x > $y} { return 1 }
    }
    return [string compare [dict get $a name] [dict get $b name]]
}

# The mode pins of a macro from the `when` strings of its shipped Liberty:
# every group of the cell that carries a `when` (leakage_power at the cell,
# internal_power under a pin), each parsed as one input vector. Returns:
#   pins        the pins the when strings name, sorted
#   when_groups list of dicts: group, pin ("" at cell level), when, vector
#               (pin -> 0|1), values (attribute or table -> value as shipped),
#               line
#   leakage     the leakage_power groups: when ("" when none), value, line
#   leakage_power_unit  from the library header
# A when that is not a conjunction of pins fails naming the file and line.
proc kit::macro_modes {liberty cell} {
    set head [liberty::read_header $liberty]
    set unit [liberty::attr $head leakage_power_unit ""]
    set c [liberty::read_cell $liberty $cell]
    set groups {}
    kit::when_walk $c "" $liberty groups
    set leakage {}
    foreach g [liberty::groups $c leakage_power] {
        lappend leakage [dict create when [liberty::attr $g when ""] \
            value [liberty::attr $g value ""] line [dict get $g line]]
    }
    set pins {}
    foreach g $groups {
        lappend pins {*}[dict keys [dict get $g vector]]
    }
    return [dict create pins [lsort -unique $pins] when_groups $groups \
                leakage $leakage leakage_power_unit $unit]
}

proc kit::when_walk {group pin liberty outVar} {
    upvar 1 $outVar out
    foreach it [dict get $group items] {
        if {[lindex $it 0] ne "group"} continue
        set g [lindex $it 2]
        set type [dict get $g type]
        set here $pin
        if {$type in {pin bus bundle}} {
            set here [lindex [dict get $g args] 0]
        }
        set found [liberty::items [dict get $g items] attr when]
        if {[llength $found]} {
            lassign [lindex $found end] - - when wline
            if {[catch {states::parse_when $when} vec]} {
                util::fail "$liberty:$wline: $type group's when \"$when\": $vec"
            }
            set values [dict create]
            foreach sub [dict get $g items] {
                lassign $sub kind name value
                if {$kind eq "attr" && $name ne "when"} {
                    dict set values $name $value
                } elseif {$kind eq "group"} {
                    foreach v [liberty::complex $value values] {
                        dict set values $name [join $v ,]
                    }
                }
            }
            lappend out [dict create group $type pin $pin when $when vector $vec \
                             values $values line [dict get $g line]]
        }
        kit::when_walk $g $here $liberty out
    }
}

# Everything the macro report shows, as a dict: corner, macros (from
# kit::sram_macros), chosen (kit::smallest_macro), census (the chosen
# macro's netlist::leaf_census), modes (kit::macro_modes of its Liberty at
# the corner; "" when it ships none there) and the time of each step in ms.
proc kit::macro_survey {kit {corner tt_025C_1v80}} {
    set t0 [clock microseconds]
    set macros [kit::sram_macros $kit $corner]
    set t1 [clock microseconds]
    set chosen [kit::smallest_macro $macros]
    set name [dict get $chosen name]
    set nl [netlist::load [dict get $chosen spice]]
    set t2 [clock microseconds]
    set census [netlist::leaf_census $nl $name]
    set t3 [clock microseconds]
    set modes ""
    if {[dict get $chosen liberty] ne ""} {
        set modes [kit::macro_modes [dict get $chosen liberty] $name]
    }
    return [dict create kit [dict get $kit name] corner $corner macros $macros \
        chosen $chosen census $census modes $modes \
        macros_ms [expr {($t1 - $t0) / 1000}] load_ms [expr {($t2 - $t1) / 1000}] \
        leaf_census_ms [expr {($t3 - $t2) / 1000}]]
}

# The macro report in markdown, from kit::macro_survey.
proc kit::macro_report {survey} {
    set out {}
    set chosen [dict get $survey chosen]
    lappend out "# SRAM macro: the smallest with a SPICE netlist" ""
    lappend out "Kit [dict get $survey kit], corner [dict get $survey corner]." ""
    lappend out "## Macros installed" ""
    lappend out "| macro | SPICE | devices | LEF area (um2) | Liberty at the corner | read + count (ms) |"
    lappend out "|---|---|---:|---:|---|---:|"
    set none {}
    foreach m [dict get $survey macros] {
        set has [expr {[dict get $m spice] ne ""}]
        if {!$has} { lappend none [dict get $m name] }
        set area [expr {[dict get $m area_um2] eq "" ? "-" : [format %.1f [dict get $m area_um2]]}]
        set lib [expr {[dict get $m liberty] eq "" ? "none" : [file tail [dict get $m liberty]]}]
        set ms [expr {$has ? "[dict get $m load_ms] + [dict get $m census_ms]" : "-"}]
        lappend out "| [dict get $m name] | [expr {$has ? "yes" : "no"}] | [expr {$has ? [dict get $m devices] : "-"}] | $area | $lib | $ms |"
    }
    lappend out ""
    lappend out "Macros with no SPICE netlist: [expr {[llength $none] ? [join $none {, }] : "none"}]."
    lappend out ""
    lappend out "## Rule and choice" ""
    lappend out "Among the macros with a SPICE netlist: fewest devices (the netlist census summed, m= included), then least LEF area, then the first name for a full tie."
    lappend out ""
    lappend out "Chosen: **[dict get $chosen name]**, [dict get $chosen devices] devices, [format %.1f [dict get $chosen area_um2]] um2 (decided by [dict get $chosen decided_by])."
    lappend out ""
    lappend out "## Census of [dict get $chosen name]" ""
    lappend out "Leaf kinds: subckts that call devices only, and device models called outside them. Netlist read in [dict get $survey load_ms] ms, leaf census in [dict get $survey leaf_census_ms] ms."
    lappend out ""
    lappend out "| kind | type | count | devices each | example path |"
    lappend out "|---|---|---:|---:|---|"
    set census [dict get $survey census]
    set rows {}
    dict for {k v} $census {
        lappend rows [list $k [dict get $v type] [dict get $v count] [dict get $v devices] [lindex [dict get $v paths] 0]]
    }
    set total 0
    foreach r [lsort -index 2 -integer -decreasing [lsort -index 0 $rows]] {
        lassign $r k type n d p
        set total [expr {$total + $n * $d}]
        lappend out "| $k | $type | $n | $d | $p |"
    }
    lappend out "" "Devices in all: $total."
    lappend out "" "## Mode pins" ""
    set modes [dict get $survey modes]
    if {$modes eq ""} {
        lappend out "No Liberty of [dict get $chosen name] at [dict get $survey corner]."
    } else {
        lappend out "From [file tail [dict get $chosen liberty]]: mode pins [join [dict get $modes pins] {, }]."
        lappend out ""
        foreach l [dict get $modes leakage] {
            set w [expr {[dict get $l when] eq "" ? "no when" : "when \"[dict get $l when]\""}]
            lappend out "- leakage_power (line [dict get $l line]): $w, value [dict get $l value] ([dict get $modes leakage_power_unit])"
        }
        lappend out ""
        lappend out "| group | pin | when | values as shipped | line |"
        lappend out "|---|---|---|---|---:|"
        foreach g [dict get $modes when_groups] {
            set vals [join [lmap {k v} [dict get $g values] {string cat "$k $v"}] "; "]
            lappend out "| [dict get $g group] | [dict get $g pin] | [dict get $g when] | $vals | [dict get $g line] |"
        }
    }
    return "[join $out \n]\n"
}
