source [file join [file dirname [info script]] common.tcl]

namespace eval ::t_kit {
    # Run a script with PDK_ROOT set to value, or unset when value is the
    # empty list; the environment is put back after.
    proc with_pdk_root {value script} {
        set had [info exists ::env(PDK_ROOT)]
        if {$had} { set old $::env(PDK_ROOT) }
        if {[llength $value]} {
            set ::env(PDK_ROOT) [lindex $value 0]
        } else {
            unset -nocomplain ::env(PDK_ROOT)
        }
        set code [catch {uplevel 1 $script} res opts]
        if {$had} { set ::env(PDK_ROOT) $old } else { unset -nocomplain ::env(PDK_ROOT) }
        return -options $opts $res
    }

    # What kit::root must answer with PDK_ROOT unset or empty on this
    # machine: /opt/pdk where that is a folder, a refusal where it is not.
    proc default_root {} {
        if {[file isdirectory /opt/pdk]} {
            return {0 /opt/pdk}
        }
        return {1 {PDK_ROOT is not set and /opt/pdk is no folder: PDK_ROOT must name the folder that holds the process kits}}
    }
}

test kit-1.1 {root: /opt/pdk when PDK_ROOT is unset, refused where /opt/pdk is no folder} -body {
    list [catch {::t_kit::with_pdk_root {} { kit::root }} m] $m
} -result [::t_kit::default_root]

test kit-1.2 {root: /opt/pdk when PDK_ROOT is empty, refused where /opt/pdk is no folder} -body {
    list [catch {::t_kit::with_pdk_root {{}} { kit::root }} m] $m
} -result [::t_kit::default_root]

test kit-1.3 {root: a PDK_ROOT that is no folder is refused} -body {
    ::t_kit::with_pdk_root /nonexistent/pdk { kit::root }
} -returnCodes error -errorCode SKLEAKMAP -result {PDK_ROOT '/nonexistent/pdk' is not a folder}

test kit-2.1 {load: sky130A, its model library and spinit} -body {
    set k [kit::load sky130A]
    list [dict get $k name] [dict get $k model_lib] [dict get $k spinit] \
        [file exists [dict get $k model_lib]]
} -match kit -result {sky130A $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $PDK_ROOT/sky130A/libs.tech/ngspice/spinit 1}

test kit-2.2 {load: a wrong kit name fails naming it and the kits found} -body {
    kit::load nokit
} -returnCodes error -errorCode SKLEAKMAP -match kit \
    -result {kit 'nokit' not found under $PDK_ROOT (no libs.tech/combined/sky130.lib.spice there); kits found: *sky130A*}

test kit-2.3 {load: a kit under a PDK_ROOT with no kits names none found} -setup {
    set d [makeDirectory kit_empty_root]
} -body {
    ::t_kit::with_pdk_root [list $d] { kit::load nokit }
} -cleanup {
    removeDirectory kit_empty_root
} -returnCodes error -errorCode SKLEAKMAP -match glob -result {kit 'nokit' not found under *kit_empty_root *; kits found: none}

test kit-3.1 {corner: tt_025C_1v80} -body {
    kit::corner tt_025C_1v80
} -result {name tt_025C_1v80 process tt temp_c 25 vdd_v 1.8}

test kit-3.2 {corner: a negative temperature and another voltage} -body {
    list [dict get [kit::corner tt_n40C_1v80] temp_c] [dict get [kit::corner ss_100C_1v60] temp_c] \
        [dict get [kit::corner ss_100C_1v60] vdd_v] [dict get [kit::corner ff_n40C_1v95] process]
} -result {-40 100 1.6 ff}

test kit-3.3 {corner: garbled names are refused, each named} -body {
    lmap c {tt_25C_1.8 xx_025C_1v80 tt_025_1v80 tt_025C_1v80_x TT_025C_1v80 ""} {
        list [catch {kit::corner $c} m] [string match "corner '$c' is not of the form*" $m]
    }
} -result [lrepeat 6 {1 1}]

test kit-4.1 {cell_views: sky130_fd_sc_hd at tt_025C_1v80, every view there} -body {
    set k [kit::load sky130A]
    set v [kit::cell_views $k sky130_fd_sc_hd tt_025C_1v80]
    list [lsort [dict keys $v]] [file tail [dict get $v liberty]]
} -result {{lef liberty spice verilog} sky130_fd_sc_hd__tt_025C_1v80.lib}

test kit-4.2 {cell_views: a missing library and a missing corner are refused} -body {
    set k [kit::load sky130A]
    list [catch {kit::cell_views $k no_such_lib tt_025C_1v80} m1] [string match "cell library 'no_such_lib' not found*" $m1] \
         [catch {kit::cell_views $k sky130_fd_sc_hd tt_999C_9v99} m2] [string match "kit sky130A has no liberty view*" $m2]
} -result {1 1 1 1}

test kit-5.1 {spinit_lines: the kit's start-up lines, comments dropped} -body {
    kit::spinit_lines [kit::load sky130A]
} -result {{set ngbehavior=hsa} {set ng_nomodcheck}}

test kit-5.2 {spinit_lines: a spinit of comments only gives no lines} -body {
    kit::spinit_lines [dict create spinit [skl::case handres_spinit]]
} -result {}

test kit-5.3 {spinit_lines: a missing spinit fails naming it} -body {
    kit::spinit_lines [dict create spinit /nonexistent/spinit]
} -returnCodes error -errorCode SKLEAKMAP -result {file not found: /nonexistent/spinit}

test kit-6.1 {lef_size: the fixture LEF's SIZE} -body {
    set s [kit::lef_size [skl::case handres_1.lef] handres_1]
    list [dict get $s width_um] [dict get $s height_um] [format %.6g [dict get $s area_um2]]
} -result {1.38 2.72 3.7536}

test kit-6.2 {lef_size: a missing cell fails naming the file and cell} -body {
    kit::lef_size [skl::case handres_1.lef] handres_2
} -returnCodes error -errorCode SKLEAKMAP -match glob -result {*/tests/cases/handres_1.lef: no MACRO handres_2}

test kit-6.3 {lef_size: a name that only begins a MACRO's name is not that MACRO} -body {
    kit::lef_size [skl::case handres_1.lef] handres
} -returnCodes error -errorCode SKLEAKMAP -match glob -result {*: no MACRO handres}

test kit-6.4 {lef_size: a missing LEF fails naming it} -body {
    kit::lef_size /nonexistent/cells.lef handres_1
} -returnCodes error -errorCode SKLEAKMAP -result {file not found: /nonexistent/cells.lef}

test kit-6.5 {lef_size: a MACRO with no SIZE, and one with no END, are refused} -setup {
    set f1 [makeFile "MACRO c_1\n  CLASS CORE ;\nEND c_1\n" kit_nosize.lef]
    set f2 [makeFile "MACRO c_1\n  SIZE 1 BY 2 ;\n" kit_noend.lef]
} -body {
    list [catch {kit::lef_size $f1 c_1} m1] [string match "*: MACRO c_1 has no SIZE line" $m1] \
         [catch {kit::lef_size $f2 c_1} m2] [string match "*: MACRO c_1 has no END line" $m2]
} -cleanup {
    removeFile kit_nosize.lef
    removeFile kit_noend.lef
} -result {1 1 1 1}

cleanupTests
