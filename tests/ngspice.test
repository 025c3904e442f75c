source [file join [file dirname [info script]] common.tcl]

namespace eval ::t_ngspice {
    # Output as ngspice prints two values of a good run.
    variable good "\nNote: No compatibility mode selected!\n\nCircuit: * deck\n\nDoing analysis at TEMP = 25.000000 and TNOM = 27.000000\n\nNo. of Data Rows : 1\np0_isup_vpwr_a = 9.0000000000e-10\np0_vout_y_v = 1.8000000000e+00\nNote: Simulation executed from .control section \n"
    variable names {p0_isup_vpwr_a p0_vout_y_v}
}

test ngspice-1.1 {fatal_line: error lines, a missing model or subckt, a singular matrix, the transient-op notes} -body {
    lmap l {
        "Error: unknown subckt: xdut a 0 no_such_cell"
        "Error on line 3 or its substitute:"
        "could not find a valid modelname"
        "    Simulation interrupted due to error!"
        "Warning: singular matrix:  check node 1"
        "doAnalyses: TRAN:  Timestep too small; time = 1e-09"
        "Note: Transient op started"
        "Note: Transient op finished successfully"
        "** fatal: out of memory"
    } {ngspice::fatal_line $l}
} -result {1 1 1 1 1 1 1 1 1}

test ngspice-1.2 {fatal_line: the lines of a good run do not void it} -body {
    lmap l [split $::t_ngspice::good \n] {ngspice::fatal_line $l}
} -result [lrepeat 12 0]

test ngspice-2.1 {parse: the values of a good run, names in any case} -body {
    ngspice::parse $::t_ngspice::good 0 {P0_ISUP_VPWR_A p0_vout_y_v} run.sp
} -result {p0_isup_vpwr_a 9e-10 p0_vout_y_v 1.8}

test ngspice-2.2 {parse: an expected name not printed fails the run} -body {
    ngspice::parse $::t_ngspice::good 0 [concat $::t_ngspice::names p0_isup_vgnd_a] run.sp
} -returnCodes error -errorCode SKLEAKMAP -result {run.sp: ngspice printed no value for p0_isup_vgnd_a}

test ngspice-2.3 {parse: a name printed with no value is not defaulted} -body {
    ngspice::parse "$::t_ngspice::good\np0_isup_vgnd_a = \n" 0 [concat $::t_ngspice::names p0_isup_vgnd_a] run.sp
} -returnCodes error -errorCode SKLEAKMAP -result {run.sp: ngspice printed no value for p0_isup_vgnd_a}

test ngspice-2.4 {parse: an ngspice error line fails the run, naming the line} -body {
    ngspice::parse "$::t_ngspice::good\nError: unknown subckt: xdut a 0 no_such_cell\n" 0 $::t_ngspice::names run.sp
} -returnCodes error -errorCode SKLEAKMAP -result {run.sp: ngspice line 13: Error: unknown subckt: xdut a 0 no_such_cell}

test ngspice-2.5 {parse: a non-zero exit fails the run though every value is there} -body {
    ngspice::parse $::t_ngspice::good 1 $::t_ngspice::names run.sp
} -returnCodes error -errorCode SKLEAKMAP -result {run.sp: ngspice exited with code 1}

test ngspice-2.6 {parse: the transient-op fallback note fails the run though every value is there} -body {
    set out [string map [list "No. of Data Rows" "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\nNo. of Data Rows"] $::t_ngspice::good]
    ngspice::parse $out 0 $::t_ngspice::names run.sp
} -returnCodes error -errorCode SKLEAKMAP -result {run.sp: ngspice line 9: Note: Transient op started}

test ngspice-2.7 {parse: a name printed twice fails the run} -body {
    ngspice::parse "$::t_ngspice::good\np0_vout_y_v = 1.8000000000e+00\n" 0 $::t_ngspice::names run.sp
} -returnCodes error -errorCode SKLEAKMAP -result {run.sp: p0_vout_y_v printed twice}

test ngspice-2.8 {parse: a nan value fails the run} -body {
    set out [string map {"9.0000000000e-10" "nan"} $::t_ngspice::good]
    ngspice::parse $out 0 $::t_ngspice::names run.sp
} -returnCodes error -errorCode SKLEAKMAP -result {run.sp: p0_isup_vpwr_a: 'nan' is not a finite number}

test ngspice-2.9 {parse: -nan, inf and a word as a value each fail the run} -body {
    lmap v {-nan inf -inf 1.8V} {
        set out [string map [list "9.0000000000e-10" $v] $::t_ngspice::good]
        list [catch {ngspice::parse $out 0 $::t_ngspice::names run.sp} m] [lindex $::errorCode 0]
    }
} -result [lrepeat 4 {1 SKLEAKMAP}]

test ngspice-2.10 {parse: more than five names missing are counted} -body {
    ngspice::parse "" 0 {a b c d e f g} run.sp
} -returnCodes error -errorCode SKLEAKMAP -result {run.sp: ngspice printed no value for a, b, c, d, e and 2 more}

test ngspice-3.1 {argv and spiceinit: one thread, batch mode, started in the run folder} -body {
    list [ngspice::argv x.sp] [ngspice::spiceinit {{set ngbehavior=hsa}}]
} -result [list {env -C @DIR@ OMP_NUM_THREADS=1 ngspice -b x.sp} "* skleakmap run folder: the kit's ngspice start-up lines\nset ngbehavior=hsa\n"]

test ngspice-4.1 {a real ngspice run of a deck that calls an unknown subckt fails in parse} -setup {
    skl::need_ngspice
    set d [makeDirectory ngspice_real]
} -body {
    set deck "* ngspice.test: a deck that calls a subckt nothing defines\nv1 a 0 dc 1.8\nxdut a 0 no_such_cell\n.control\nop\nlet x_a = -i(v1)\nprint x_a\n.endc\n.end\n"
    set jobs [list [dict create id bad argv [ngspice::argv bad.sp] \
        files [dict create .spiceinit [ngspice::spiceinit {}] bad.sp $deck]]]
    set r [dict get [pool::run $jobs 1 $d "ngspice.test"] bad]
    list [expr {[dict get $r exit] != 0}] \
        [catch {ngspice::parse [dict get $r output] [dict get $r exit] {x_a} bad.sp} m] \
        [lindex $::errorCode 0] [string match "bad.sp: ngspice line *unknown subckt*" $m]
} -cleanup {
    removeDirectory ngspice_real
} -result {1 1 SKLEAKMAP 1}

cleanupTests
