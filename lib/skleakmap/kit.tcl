# kit.tcl - where the process kit keeps what skleakmap reads: the model
# library and its sections, the standard-cell SPICE, Liberty and LEF, and the
# ngspice start-up lines. Every error names the missing file or kit.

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
        if {![file exists $path]} {
            util::fail "kit [dict get $kit name] has no $view view of $libname at corner $corner: $path"
        }
    }
    return $views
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
