source [file join [file dirname [info script]] common.tcl]

namespace eval ::t_cli {
    variable repo [file normalize [file join $::skl::tests ..]]
    variable tclsh [info nameofexecutable]

    # A copy of the tool in a folder of its own, with a previous output of
    # the configured list and of a named list in build/cells.
    proc checkout {} {
        variable repo
        set dir [makeDirectory cli_checkout]
        file delete -force $dir
        file mkdir $dir
        foreach part {bin lib config decks synth sta designs} {
            file copy [file join $repo $part] [file join $dir $part]
        }
        foreach name {tt_025C_1v80 tt_025C_1v80-named} {
            set run [file join $dir build cells $name.cells-20261223T000000Z-previous]
            util::write_file [file join $run skleakmap_sky130_fd_sc_hd__tt_025C_1v80.lib] "library (previous) {}\n"
            util::write_file [file join $run gmin] "sky130_fd_sc_hd__inv_1 1e-16\n"
            exec ln -s [file tail $run] [file join $dir build cells $name]
        }
        return $dir
    }

    # Every path under build/ with its link target or checksum.
    proc checksums {dir} {
        set out {}
        foreach path [lsort [exec find [file join $dir build] -mindepth 1]] {
            set relative [string range $path [string length $dir]+1 end]
            if {[file type $path] eq "link"} {
                lappend out $relative [file readlink $path]
            } elseif {[file isfile $path]} {
                lappend out $relative [lindex [exec sha256sum $path] 0]
            } else {
                lappend out $relative folder
            }
        }
        return $out
    }

    # Runs bin/skleakmap of the checkout; returns {exit stdout stderr}.
    proc run {dir env_changes args} {
        variable tclsh
        set command [list env {*}$env_changes $tclsh [file join $dir bin skleakmap] {*}$args]
        set code [catch {exec {*}$command 2> [file join $dir stderr.txt]} out options]
        set exit 0
        if {$code} {
            set errorcode [dict get $options -errorcode]
            if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
                error "bin/skleakmap did not run: $out"
            }
            set exit [lindex $errorcode 2]
        }
        return [list $exit $out [string trim [util::read_file [file join $dir stderr.txt]]]]
    }

    # A folder of tool links: ngspice only, so that yosys is missing.
    proc only_ngspice {dir} {
        set bin [file join $dir only_ngspice]
        file mkdir $bin
        exec ln -sf [auto_execok ngspice] [file join $bin ngspice]
        return $bin
    }

    proc read_only {dir on} {
        if {[exec id -u] == 0} {
            exec chattr [expr {$on ? "+i" : "-i"}] $dir
        } else {
            file attributes $dir -permissions [expr {$on ? "a-w" : "u+w"}]
        }
    }

    # The processes whose working folder lies under dir.
    proc processes_in {dir} {
        set found {}
        foreach proc_dir [glob -nocomplain -types d /proc/\[0-9\]*] {
            if {[catch {file readlink [file join $proc_dir cwd]} cwd]} continue
            if {[string first $dir/ $cwd/] == 0} {
                lappend found [file tail $proc_dir]
            }
        }
        return $found
    }

    proc ngspice_in {dir} {
        lmap pid [processes_in $dir] {
            expr {[catch {util::read_file /proc/$pid/cmdline} line] || ![string match *ngspice* $line] ? [continue] : $pid}
        }
    }

    variable dir [checkout]
    variable before [checksums $dir]
    variable pdk [kit::root]
}

# BAD INPUT
# Each case fails with one line naming the word or the thing that is wrong,
# exits 2 for usage and 1 otherwise, and leaves build/ as it was.

foreach {number case_env case_args exit_code pattern} [list \
    1.1 {} {cels} 2 {skleakmap: unknown verb 'cels' (did you mean cells?); 'skleakmap help' lists the verbs} \
    1.2 {} {cells --corenr tt_025C_1v80} 2 {skleakmap: cells: unknown option '--corenr' (did you mean --corner?)*} \
    1.3 {} {cells --corner} 2 {skleakmap: cells: option --corner needs a value} \
    1.4 {} {cells --jobs 0 inv_1} 2 {skleakmap: cells: --jobs '0' is not a count of 1 or more} \
    1.5 {} {compare libert} 2 {skleakmap: unknown compare 'libert' (did you mean liberty?); one of: *} \
    1.6 {} {cells sky130_fd_sc_hd__nand2_l} 1 {skleakmap: cell 'sky130_fd_sc_hd__nand2_l' is not in sky130_fd_sc_hd (searched $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib); close matches: sky130_fd_sc_hd__nand2_1, *} \
    1.7 {} {cells nokit__inv_1} 1 {skleakmap: cell 'nokit__inv_1' names library 'nokit', which is not in kit sky130A on this machine (libraries there: *sky130_fd_sc_hd*)} \
    1.8 {} {cells --kit nokit inv_1} 1 {skleakmap: kit 'nokit' not found under * kits found: *sky130A*} \
    1.9 {} {cells --corner tt_999C_1v80 inv_1} 1 {skleakmap: kit sky130A has no liberty view of sky130_fd_sc_hd at corner tt_999C_1v80: *} \
    1.10 {} {cells --corner hot inv_1} 1 {skleakmap: corner 'hot' is not of the form PROCESS_TEMPC_VvVV (such as tt_025C_1v80)} \
    1.11 {PATH=/usr/bin:/bin} {cells inv_1} 1 {skleakmap: ngspice is not on PATH (bin/setup installs or checks it)} \
    1.12 {PATH=@ONLY_NGSPICE@:/usr/bin:/bin} {cells} 1 {skleakmap: yosys is not on PATH (bin/setup installs or checks it)} \
    1.13 {PDK_ROOT=/nonexistent/pdk} {cells inv_1} 1 {skleakmap: PDK_ROOT '/nonexistent/pdk' is not a folder} \
    1.14 {} {compare liberty --lib no_such.lib} 2 {skleakmap: compare liberty: --lib: no file 'no_such.lib'} \
    1.17 {} {cells --output ../elsewhere inv_1} 2 {skleakmap: cells: --output '../elsewhere' is not a plain folder name} \
] {
    test cli-$number "bad input: [join $case_env { }] skleakmap [join $case_args { }]" -body {
        set changes [string map [list @ONLY_NGSPICE@ [::t_cli::only_ngspice $::t_cli::dir]] $case_env]
        lassign [::t_cli::run $::t_cli::dir $changes {*}$case_args] code out err
        set err [string map [list $::t_cli::pdk {$PDK_ROOT}] $err]
        list $code [string match $pattern $err] [llength [split $err \n]] \
            [expr {[::t_cli::checksums $::t_cli::dir] eq $::t_cli::before}] $err
    } -match glob -result [list $exit_code 1 1 1 *]
}

test cli-1.15 {bad input: a read-only build folder gives one line naming it, no Tcl stack; build/ as it was} -setup {
    ::t_cli::read_only [file join $::t_cli::dir build cells] 1
} -body {
    lassign [::t_cli::run $::t_cli::dir {} cells inv_1] code out err
    list $code [string match "skleakmap: cannot write in */build/cells: it is read-only" $err] [llength [split $err \n]] \
        [expr {[::t_cli::checksums $::t_cli::dir] eq $::t_cli::before}]
} -cleanup {
    ::t_cli::read_only [file join $::t_cli::dir build cells] 0
} -result {1 1 1 1}

test cli-1.16 {bad input: a second run on a locked output is refused, naming the holder's run id and pid} -setup {
    set holder [open "|sleep 600" r]
    set holder_pid [pid $holder]
    util::write_file [file join $::t_cli::dir build cells tt_025C_1v80-named.lock] \
        "run cells-20261223T000009Z-holder pid $holder_pid host [info hostname] start [output::start_ticks $holder_pid]\n"
    set ::t_cli::locked [::t_cli::checksums $::t_cli::dir]
} -body {
    lassign [::t_cli::run $::t_cli::dir {} cells inv_1] code out err
    list $code [string match "skleakmap: build/cells/tt_025C_1v80-named is in use by run cells-20261223T000009Z-holder (pid $holder_pid on *" $err] \
        [expr {[::t_cli::checksums $::t_cli::dir] eq $::t_cli::locked}]
} -cleanup {
    exec kill $holder_pid
    catch {close $holder}
    file delete [file join $::t_cli::dir build cells tt_025C_1v80-named.lock]
} -result {1 1 1}

# HELP

test cli-2.1 {help: every verb of the table in the usage text; a verb's --help and help VERB agree} -body {
    lassign [::t_cli::run $::t_cli::dir {} help] code usage
    lassign [::t_cli::run $::t_cli::dir {} compare liberty --help] code_a one
    lassign [::t_cli::run $::t_cli::dir {} help compare liberty] code_b two
    set verbs [lmap entry [cli::entries] {join [dict get $entry words] " "}]
    list $code $code_a $code_b [expr {$one eq $two}] \
        [llength [lmap verb $verbs {expr {[string first "skleakmap $verb" $usage] >= 0 ? $verb : [continue]}}]] [llength $verbs]
} -match glob -result {0 0 0 1 * *}

test cli-2.2 {help: the count of verbs listed equals the table's} -body {
    lassign [::t_cli::run $::t_cli::dir {} help] code usage
    expr {[regexp -all -line {^  skleakmap } $usage] == [llength [cli::entries]]}
} -result 1

# INTERRUPTS

namespace eval ::t_cli {
    # Starts a run of four cells on one worker and sends signal once the
    # first deck is done. Returns {exit stderr}.
    proc interrupt {signal} {
        variable dir
        variable tclsh
        set channel [open "|[list $tclsh [file join $dir bin skleakmap] cells inv_1 nand2_1 nor2_1 a21oi_1 --jobs 1] 2>@1" r]
        set tool_pid [pid $channel]
        set seen ""
        while {[gets $channel line] >= 0} {
            append seen $line\n
            if {[string match "*gmin study decks: 1 of 4 done*" $line]} {
                # the next deck starts just after the line: wait for it, by count
                for {set look 0} {$look < 1000 && ![llength [ngspice_in $dir]]} {incr look} {
                    after 10
                }
                exec kill -$signal $tool_pid
                break
            }
        }
        append seen [read $channel]
        set exit 0
        if {[catch {close $channel} message options]} {
            set exit [lindex [dict get $options -errorcode] 2]
        }
        return [list $exit $seen]
    }
}

foreach {number signal} {3.1 INT 3.2 TERM} {
    test cli-$number "interrupt: SIG$signal after the first deck ends every ngspice run, removes the run folder, leaves build/ as it was, exits 130" -body {
        lassign [::t_cli::interrupt $signal] code seen
        list $code [regexp "SIG$signal: cells-\\S+ stopped, 1 ngspice runs ended; run folder \\S+ removed, build/cells/tt_025C_1v80-named unchanged" $seen] \
            [::t_cli::processes_in $::t_cli::dir] [expr {[::t_cli::checksums $::t_cli::dir] eq $::t_cli::before}]
    } -result {130 1 {} 1}
}

# FIGURES OF A CELL

namespace eval ::t_cli {
    # The leakage values of a cell in a Liberty file: when -> value.
    proc values {path cell} {
        set out {}
        foreach group [dict get [liberty::cell_info [liberty::read_cell $path $cell]] leakage] {
            lappend out [lindex $group 0] [lindex $group 1]
        }
        return $out
    }
}

test cli-4.1 {a one-cell run gives that cell the same figures and gmin as a run with another cell; the named output is switched, the configured one stays} -body {
    set library build/cells/tt_025C_1v80-named/skleakmap_sky130_fd_sc_hd__tt_025C_1v80.candidate.lib
    lassign [::t_cli::run $::t_cli::dir {} cells inv_1] code_one
    set one [::t_cli::values [file join $::t_cli::dir $library] sky130_fd_sc_hd__inv_1]
    set gmin_one [util::read_file [file join $::t_cli::dir build cells tt_025C_1v80-named gmin]]
    lassign [::t_cli::run $::t_cli::dir {} cells nand2_1 inv_1] code_two
    set two [::t_cli::values [file join $::t_cli::dir $library] sky130_fd_sc_hd__inv_1]
    set gmin_two [util::read_file [file join $::t_cli::dir build cells tt_025C_1v80-named gmin]]
    set configured [lrange [::t_cli::checksums $::t_cli::dir] 0 end]
    list $code_one $code_two [expr {$one eq $two}] [llength $one] \
        [lindex $gmin_one 1] [expr {[lindex $gmin_one 1] eq [dict get $gmin_two sky130_fd_sc_hd__inv_1]}] \
        [dict get $configured build/cells/tt_025C_1v80] \
        [llength [glob -directory [file join $::t_cli::dir build cells] tt_025C_1v80-named.*]]
} -match glob -result {0 0 1 4 1e-* 1 tt_025C_1v80.cells-20261223T000000Z-previous 1}

# PARSING

namespace eval ::t_cli {
    proc entry {words} {
        foreach entry [cli::entries] {
            if {[dict get $entry words] eq $words} { return $entry }
        }
    }
}

test cli-5.1 {parse: --name value and --name=value give the same; a count of 1 is taken, 0 is refused} -body {
    set tile [::t_cli::entry tile]
    list [cli::parse $tile {--rows 1 --publish}] [cli::parse $tile {--rows=1 --publish}] \
        [catch {cli::parse $tile {--rows 0}} message] $message
} -result {{{rows 1 publish 1} {}} {{rows 1 publish 1} {}} 1 {tile: --rows '0' is not a count of 1 or more}}

test cli-5.2 {parse: a flag given a value and a word where none is taken are refused} -body {
    set tile [::t_cli::entry tile]
    list [catch {cli::parse $tile {--publish=1}} one] $one [catch {cli::parse $tile {extra}} two] $two
} -result {1 {tile: --publish takes no value} 1 {tile: unexpected word 'extra'; it takes only options}}

test cli-5.3 {parse: --gmin must be a finite number above zero} -body {
    set entry [::t_cli::entry {compare liberty}]
    lmap value {1e-15 0 nan abc} {
        if {[catch {cli::parse $entry [list --gmin $value]} message]} { set message } else { lindex $message 0 }
    }
} -result {{gmin 1e-15} {compare liberty: --gmin '0' is not above zero} {compare liberty: --gmin 'nan' is not a number} {compare liberty: --gmin 'abc' is not a number}}

test cli-5.4 {usage errors carry the code that exits 2; the tool's own refusals carry SKLEAKMAP} -body {
    catch {cli::find cels} message options
    list [dict get $options -errorcode] [catch {apply {{} {util::fail x}}} m o] [dict get $o -errorcode]
} -result {{SKLEAKMAP USAGE} 1 SKLEAKMAP}

cleanupTests
