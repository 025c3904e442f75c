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

test ngspice-2.6 {parse: the transient-op fallback note fails the run though every value is there, naming the limits} -body {
    set out [string map [list "No. of Data Rows" "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\nNo. of Data Rows"] $::t_ngspice::good]
    ngspice::parse $out 0 $::t_ngspice::names run.sp "itl1=100 itl2=50"
} -returnCodes error -errorCode SKLEAKMAP -result {run.sp: no solution within the iteration limits (itl1=100 itl2=50): Warning: source stepping failed; Note: Transient op started; Note: Transient op finished successfully}

test ngspice-2.11 {parse: each of ngspice's lines for a failed solution fails the run on its own} -body {
    lmap line {
        "Warning: Dynamic gmin stepping failed"
        "Warning: True gmin stepping failed"
        "Warning: source stepping failed"
        "Warning: iteration limit reached"
        "doAnalyses: TRAN:  Timestep too small; time = 1e-09"
        "Note: Transient op started"
    } {
        catch {ngspice::parse "$::t_ngspice::good\n$line\n" 0 $::t_ngspice::names run.sp "itl1=100"} message
        string equal $message "run.sp: no solution within the iteration limits (itl1=100): [string trim $line]"
    }
} -result {1 1 1 1 1 1}

test ngspice-2.12 {limits: the iteration limits of a deck's option lines; a deck without them says so} -body {
    list [ngspice::limits "* t\n.option gmin=1e-15\n.OPTION ITL1=100 itl2 = 50 itl4=10 gminsteps=1 srcsteps=1 klu\n.end\n"] \
        [ngspice::limits "* t\n.options itl1=7\n"] [ngspice::limits "* t\n* .option itl1=100\n.option gmin=1e-15\n"]
} -result {{itl1=100 itl2=50 itl4=10 gminsteps=1 srcsteps=1} itl1=7 {none set in the deck}}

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

# ITERATION LIMITS IN NGSPICE

namespace eval ::t_ngspice {
    # A deck that cannot converge: the source's output jumps with its own
    # input, so Newton's iterations cycle.
    proc unconverged {title} {
        return "* $title\n.option $deck::limits\nv1 in 0 dc 1\nb1 a 0 v = v(a) > 0.5 ? 0 : 1\nr1 a in 1k\n.control\nset num_threads=1\nop\nlet a_v = v(a)\nprint a_v\n.endc\n.end\n"
    }
}

test ngspice-4.2 {a deck that cannot converge ends by count and fails naming the deck and its limits; it is not stored, so the next call runs it again} -setup {
    skl::need_ngspice
    set dir [makeDirectory ngspice_unconverged]
} -body {
    set settings [dict create label unconverged rundir [file join $dir run] spinit ""]
    set deck [dict create id cycle text [::t_ngspice::unconverged "ngspice.test: cycles"] names a_v]
    set first [dict get [ngspice::run [list $deck] $settings] cycle]
    set again [dict get [ngspice::run [list $deck] $settings] cycle]
    set log [lmap line [split [string trim [util::read_file [file join $cache::dir runs.log]]] \n] {
        expr {[lindex $line 2] eq "unconverged" ? [lindex $line end] : [continue]}
    }]
    list [string match "[file join $dir run w0 cycle.sp]: no solution within the iteration limits (itl1=100 itl2=50 itl4=10 gminsteps=1 srcsteps=1): *gmin stepping failed*source stepping failed*Transient op*" [dict get $first error]] \
        [dict get $first cached] [dict get $again cached] [dict exists $again vals] $log [file exists [cache::entry [dict get $first key]]]
} -cleanup {
    removeDirectory ngspice_unconverged
} -result {1 0 0 0 {failed failed} 0}

test ngspice-5.1 {a held deck (decks/held.sp) of the control logic's pnand2_0 in four states at two points reads the same with and without its iteration-limit line} -setup {
    skl::need_ngspice
    set dir [makeDirectory ngspice_held]
} -body {
    set kit [kit::load sky130A]
    set pins [dict create power vdd ground gnd inputs [dict create csb csb web web clk clk rbl_bl rbl_bl] \
        outputs [dict create s_en s_en w_en w_en p_en_bar p_en_bar wl_en wl_en clk_buf clk_buf] \
        bus_type {} clocks {clk} mode_pins {csb web} word_width 0]
    set ctx [macro::context $kit tt_025C_1v80 sram_1rw1r_32_256_8_sky130 [file join $dir ctx] [dict create top control_logic_rw pins $pins]]
    set states {}
    foreach {id a b z} {s1 0.000 0.000 1.000 s2 0.000 1.000 1.000 s3 1.000 0.000 1.000 s4 1.000 1.000 0.000} {
        lappend states [list $id [dict create kind pnand2_0 internal {} \
            ports [list [list A counted $a] [list B counted $b] [list Z counted $z] {vdd supply 1.000} {skl_gnd ground 0.000}]]]
    }
    set points [list [dict create id v1p65_tn20 vdd_v 1.65 temp_c -20] [dict create id v1p93_t112 vdd_v 1.93 temp_c 112]]
    lassign [insitu::kind_deck $ctx pnand2_0 $states $points 1e-14] text names
    set bare [regsub -line {^\.option itl1=.*$} $text "* no iteration limits"]
    set res [ngspice::run [list [dict create id with text $text names $names] [dict create id without text $bare names $names]] \
        [dict create label "held deck limits" rundir [file join $dir run] spinit "set ngbehavior=hsa\nset ng_nomodcheck\n"]]
    set with [dict get $res with vals]
    set without [dict get $res without vals]
    puts "    held deck, with and without the limits: [join [lmap name $names {format {%s %.10g %.10g} $name [dict get $with $name] [dict get $without $name]}] {; }]"
    list [regexp -all -line {^\.option itl1} $text] [regexp -all -line {^\.option itl1} $bare] [llength $names] \
        [expr {[dict get $res with key] ne [dict get $res without key]}] [expr {$with eq $without}]
} -cleanup {
    removeDirectory ngspice_held
} -result {1 0 8 1 1}

cleanupTests
