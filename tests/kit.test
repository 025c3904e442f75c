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
    set missing [file join [::tcltest::temporaryDirectory] no_such_folder pdk]
    list [catch {::t_kit::with_pdk_root [list $missing] { kit::root }} message options] [dict get $options -errorcode] \
        [expr {$message eq "PDK_ROOT '$missing' is not a folder"}]
} -result {1 SKLEAKMAP 1}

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
    set missing [file join [::tcltest::temporaryDirectory] no_such_folder spinit]
    list [catch {kit::spinit_lines [dict create spinit $missing]} message options] [dict get $options -errorcode] \
        [expr {$message eq "file not found: $missing"}]
} -result {1 SKLEAKMAP 1}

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
    set missing [file join [::tcltest::temporaryDirectory] no_such_folder cells.lef]
    list [catch {kit::lef_size $missing handres_1} message options] [dict get $options -errorcode] \
        [expr {$message eq "file not found: $missing"}]
} -result {1 SKLEAKMAP 1}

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

# CORNERS OF A LIBRARY

namespace eval ::t_kit {
    # A library folder with Liberty files of the given corners (and a
    # ccsnoise file, which is no corner of its own).
    proc library {name corners} {
        set base [makeDirectory $name]
        file mkdir [file join $base lib]
        foreach corner $corners {
            util::write_file [file join $base lib lib1__$corner.lib] "library (lib1__$corner) {}\n"
        }
        util::write_file [file join $base lib lib1__ff_n40C_1v95_ccsnoise.lib] "library (x) {}\n"
        return $base
    }
}

test kit-6.1 {cell_corners: the corners of the library's Liberty files in name order, a ccsnoise file left out} -body {
    kit::cell_corners [::t_kit::library kit_corners {tt_025C_1v80 ff_n40C_1v95 ss_100C_1v60}] lib1
} -cleanup {
    removeDirectory kit_corners
} -result {ff_n40C_1v95 ss_100C_1v60 tt_025C_1v80}

test kit-6.2 {corners_text: the nearest corner of a list in either order; every equal one is named; none past the limit} -body {
    list [kit::corners_text tt_025C_1v8 {tt_100C_1v80 tt_025C_1v80}] [kit::corners_text tt_025C_1v8 {tt_025C_1v80 tt_100C_1v80}] \
        [kit::corners_text tt_999C_1v80 {tt_100C_1v80 tt_025C_1v80}] [kit::corners_text xx {tt_025C_1v80}] [kit::corners_text tt_025C_1v8 {}]
} -result {{; its corners: tt_100C_1v80, tt_025C_1v80 (nearest: tt_025C_1v80)} {; its corners: tt_025C_1v80, tt_100C_1v80 (nearest: tt_025C_1v80)} {; its corners: tt_100C_1v80, tt_025C_1v80 (nearest: tt_025C_1v80 or tt_100C_1v80)} {; its corners: tt_025C_1v80} {; it has none at any corner}}

test kit-6.3 {corner_of_tag: SRAM Liberty tags as the cell libraries name corners; another form gives ""} -body {
    lmap tag {TT_1p8V_25C FF_1p95V_n40C TT_1p7V_0C ss_1p8V_100C TT_1p8V tt_025C_1v80} {kit::corner_of_tag $tag}
} -result {tt_025C_1v80 ff_n40C_1v95 tt_000C_1v70 ss_100C_1v80 {} {}}

test kit-6.4 {check_sram_corner: a corner the macro ships passes; tt_025C_1v8 is refused with the macro's corners and the nearest} -body {
    set macro [dict create name sram1 liberty x.lib libs {lib/sram1_TT_1p8V_25C.lib lib/sram1_FF_1p8V_25C.lib lib/sram1_TT_1p8V_100C.lib}]
    list [kit::check_sram_corner $macro tt_025C_1v80] [catch {kit::check_sram_corner $macro tt_025C_1v8} message options] \
        [dict get $options -errorcode] $message
} -result {{} 1 SKLEAKMAP {sram1 has no Liberty at corner tt_025C_1v8; its corners: ff_025C_1v80, tt_025C_1v80, tt_100C_1v80 (nearest: tt_025C_1v80)}}

test kit-6.5 {check_sram_corner: a macro with no Liberty at the corner is refused even where the name is in its list} -body {
    kit::check_sram_corner [dict create name sram1 liberty "" libs {lib/sram1_TT_1p8V_25C.lib}] tt_025C_1v80
} -returnCodes error -errorCode SKLEAKMAP -result {sram1 has no Liberty at corner tt_025C_1v80; its corners: tt_025C_1v80 (nearest: tt_025C_1v80)}

test kit-6.6 {cell_views: a corner the library lacks names the Liberty path, the library's corners and the nearest} -body {
    kit::cell_views [kit::load sky130A] sky130_fd_sc_hd tt_025C_1v8
} -returnCodes error -errorCode SKLEAKMAP -match kit -result {kit sky130A has no liberty view of sky130_fd_sc_hd at corner tt_025C_1v8: $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v8.lib; its corners: ff_100C_1v65, *, tt_025C_1v80, tt_100C_1v80 (nearest: tt_025C_1v80)}

cleanupTests
