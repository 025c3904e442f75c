source [file join [file dirname [info script]] common.tcl]

namespace eval ::t_cli {
    variable repo [file normalize [file join $::skl::tests ..]]
    variable tclsh [info nameofexecutable]

    # A copy of the tool in a folder of its own, with a previous output of
    # the configured list and of a named list in build/cells.
    proc checkout {{name cli_checkout}} {
        variable repo
        set dir [makeDirectory $name]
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

    # A folder to stand for PATH, holding links to the named tools of the
    # test's own PATH and nothing else, so a case does not depend on where
    # the machine keeps its tools.
    proc tools {dir name args} {
        set bin [file join $dir $name]
        file delete -force $bin
        file mkdir $bin
        foreach tool $args {
            set path [auto_execok $tool]
            if {$path eq ""} {
                error "$tool is not on PATH"
            }
            exec ln -s $path [file join $bin $tool]
        }
        return $bin
    }

    # Root ignores the mode bits, so as root the folder is made immutable
    # (chattr +i) instead. A file system where neither stops a write makes
    # the test fail, not pass: the probe must be refused.
    proc read_only {dir on} {
        if {[exec id -u] == 0} {
            exec chattr [expr {$on ? "+i" : "-i"}] $dir
        } else {
            file attributes $dir -permissions [expr {$on ? "a-w" : "u+w"}]
        }
        if {$on && ![catch {close [open [file join $dir probe] w]}]} {
            file delete [file join $dir probe]
            read_only $dir 0
            error "$dir could not be made read-only on this file system"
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
    variable no_folder [file join [::tcltest::temporaryDirectory] no_such_folder pdk]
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
    1.9 {} {cells --corner tt_999C_1v80 inv_1} 1 {skleakmap: kit sky130A has no liberty view of sky130_fd_sc_hd at corner tt_999C_1v80: *; its corners: *tt_025C_1v80* (nearest: tt_025C_1v80 or tt_100C_1v80)} \
    1.10 {} {cells --corner hot inv_1} 1 {skleakmap: corner 'hot' is not of the form PROCESS_TEMPC_VvVV (such as tt_025C_1v80)} \
    1.11 {PATH=@NO_TOOLS@} {cells inv_1} 1 {skleakmap: ngspice is not on PATH (bin/setup installs or checks it)} \
    1.12 {PATH=@ONLY_NGSPICE@} {cells} 1 {skleakmap: yosys is not on PATH (bin/setup installs or checks it)} \
    1.13 {PDK_ROOT=@NO_FOLDER@} {cells inv_1} 1 {skleakmap: PDK_ROOT '@NO_FOLDER@' is not a folder} \
    1.14 {} {compare liberty --lib no_such.lib} 2 {skleakmap: compare liberty: --lib: no file 'no_such.lib'} \
    1.17 {} {cells --output ../elsewhere inv_1} 2 {skleakmap: cells: --output '../elsewhere' is not a plain folder name} \
] {
    test cli-$number "bad input: [join $case_env { }] skleakmap [join $case_args { }]" -body {
        set changes [string map [list @ONLY_NGSPICE@ [::t_cli::tools $::t_cli::dir only_ngspice ngspice] \
            @NO_TOOLS@ [::t_cli::tools $::t_cli::dir no_tools] @NO_FOLDER@ $::t_cli::no_folder] $case_env]
        lassign [::t_cli::run $::t_cli::dir $changes {*}$case_args] code out err
        set err [string map [list $::t_cli::pdk {$PDK_ROOT} $::t_cli::no_folder @NO_FOLDER@] $err]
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

# CONFIG FILES
# A garbled config file is one line naming the file and the line, exit 1,
# and build/ as it was.

namespace eval ::t_cli {
    # Runs a verb with one config file of the checkout changed by script
    # (which gets the file's text and returns the new one); the file is
    # put back after. Returns {exit stdout stderr}.
    proc with_config {name script args} {
        variable dir
        set path [file join $dir config $name]
        set text [util::read_file $path]
        util::write_file $path [apply [list text $script] $text]
        set code [catch {run $dir {} {*}$args} result options]
        util::write_file $path $text
        return -options $options $result
    }

    # The line of the first line of text that matches pattern.
    proc line_of {text pattern} {
        set number 0
        foreach line [split $text \n] {
            incr number
            if {[string match $pattern $line]} {
                return $number
            }
        }
        error "no line matches $pattern"
    }
}

test cli-6.1 {config: an unbalanced brace in config/cells.tcl is one line naming the file and the brace's line, no Tcl stack} -body {
    set line [::t_cli::line_of [util::read_file [file join $::t_cli::dir config cells.tcl]] "    cells \{*"]
    lassign [::t_cli::with_config cells.tcl {string map [list "    cells \{" "    cells \{\{"] $text} cells inv_1] code out err
    list $code [expr {$err eq "skleakmap: config/cells.tcl: line $line: missing close-brace (opened on this line)"}] $err \
        [expr {[::t_cli::checksums $::t_cli::dir] eq $::t_cli::before}]
} -match glob -result {1 1 * 1}

test cli-6.2 {config: an unbalanced brace at the end of config/variation.tcl is named by line for bitcell} -body {
    set last [llength [split [util::read_file [file join $::t_cli::dir config variation.tcl]] \n]]
    lassign [::t_cli::with_config variation.tcl {string cat $text "set extra \{\n"} bitcell] code out err
    list $code [expr {$err eq "skleakmap: config/variation.tcl: line $last: missing close-brace (opened on this line)"}] $err \
        [expr {[::t_cli::checksums $::t_cli::dir] eq $::t_cli::before}]
} -match glob -result {1 1 * 1}

test cli-6.3 {config: an unknown command in config/macro.tcl is named by line for macro model} -body {
    set line [::t_cli::line_of [util::read_file [file join $::t_cli::dir config macro.tcl]] "    held_out *"]
    lassign [::t_cli::with_config macro.tcl {string map [list "    held_out " "    held_out \[no_such_command\] "] $text} macro model] code out err
    list $code $err [expr {[::t_cli::checksums $::t_cli::dir] eq $::t_cli::before}]
} -result [list 1 "skleakmap: config/macro.tcl: line [::t_cli::line_of [util::read_file [file join $::t_cli::dir config macro.tcl]] "    held_out *"]: invalid command name \"no_such_command\"" 1]

test cli-6.4 {config: an estimate config given on the command line is named with its line; one the estimator refuses is named too} -setup {
    util::write_file [file join $::t_cli::dir garbled_estimate.tcl] "dict create \\\n    sites \[dict create rows 4\n"
    util::write_file [file join $::t_cli::dir short_estimate.tcl] "dict create sigma_L 0.001\n"
} -body {
    lassign [::t_cli::run $::t_cli::dir {} estimate [file join $::t_cli::dir garbled_estimate.tcl]] code_garbled - garbled
    lassign [::t_cli::run $::t_cli::dir {} estimate [file join $::t_cli::dir short_estimate.tcl]] code_short - short
    list $code_garbled $garbled $code_short $short [expr {[::t_cli::checksums $::t_cli::dir] eq $::t_cli::before}]
} -cleanup {
    file delete [file join $::t_cli::dir garbled_estimate.tcl] [file join $::t_cli::dir short_estimate.tcl]
} -match glob -result {1 {skleakmap: garbled_estimate.tcl: line 2: missing close-bracket (opened on this line)} 1 {skleakmap: short_estimate.tcl: estimator config: *sites*} 1}

# INTERNAL ERRORS
# A fault of the tool is one line on stderr naming a log that holds the
# Tcl stack: the failed run's folder, or build/logs with no run folder.

namespace eval ::t_cli {
    # A second checkout whose run.tcl carries a deliberate test bug: the
    # verb compare a3 and the Yosys part of compare yosys divide by zero.
    proc faulty {} {
        set dir [checkout cli_fault]
        set file [open [file join $dir lib skleakmap run.tcl] a]
        puts $file {
# Deliberate test bug, written by tests/cli.test into its own copy of the
# tool: two verbs divide by zero, so that the handling of a fault shows.
proc run::verb_compare_a3 {options words} {
    return [expr {1 / 0}]
}
proc run::compare_yosys_in {lib dir} {
    util::write_file [file join $dir started] "started\n"
    return [expr {1 / 0}]
}
}
        close $file
        return $dir
    }
    variable fault_dir [faulty]
    variable fault_before [checksums $fault_dir]
}

test cli-7.1 {internal error: one line naming build/logs/..., which holds the Tcl stack; nothing else in build/ changes} -body {
    lassign [::t_cli::run $::t_cli::fault_dir {} compare a3] code out err
    regexp {\(Tcl stack in (\S+)\)$} $err -> log
    set after [dict remove [::t_cli::checksums $::t_cli::fault_dir] build/logs $log]
    list $code [llength [split $err \n]] [string match "skleakmap: internal error: divide by zero (Tcl stack in build/logs/internal_error-*.log)" $err] \
        [string match "*run::verb_compare_a3*" [util::read_file [file join $::t_cli::fault_dir $log]]] \
        [expr {$after eq $::t_cli::fault_before}]
} -result {1 1 1 1 1}

test cli-7.2 {internal error in a run: the stack is in the kept run folder, the previous output stays byte for byte} -setup {
    set lib [file join $::t_cli::fault_dir liberty skleakmap_sky130_fd_sc_hd__tt_025C_1v80.lib]
    file mkdir [file dirname $lib]
    file copy -force [file join $::t_cli::repo liberty skleakmap_sky130_fd_sc_hd__tt_025C_1v80.lib] $lib
    set output build/compare/tt_025C_1v80/yosys_skleakmap_sky130_fd_sc_hd__tt_025C_1v80
    set previous [file join $::t_cli::fault_dir $output.compare-yosys-20261223T000000Z-previous]
    util::write_file [file join $previous map.txt] "previous\n"
    exec ln -s [file tail $previous] [file join $::t_cli::fault_dir $output]
    set before [::t_cli::checksums $::t_cli::fault_dir]
} -body {
    lassign [::t_cli::run $::t_cli::fault_dir {} compare yosys --lib $lib] code out err
    set last [lindex [split $err \n] end]
    regexp {\(Tcl stack in (\S+)\)$} $last -> log
    list $code [string match "skleakmap: internal error: divide by zero (Tcl stack in $output.compare-yosys-*/internal_error.log)" $last] \
        [string match "*run::compare_yosys_in*" [util::read_file [file join $::t_cli::fault_dir $log]]] \
        [file exists [file join $::t_cli::fault_dir [file dirname $log] started]] \
        [dict get [::t_cli::checksums $::t_cli::fault_dir] $output] [dict get $before $output] \
        [dict get [::t_cli::checksums $::t_cli::fault_dir] [file join [file dirname $output] [file tail $previous] map.txt]]
} -cleanup {
    file delete -force [file join $::t_cli::fault_dir build compare]
} -match glob -result {1 1 1 1 yosys_*-previous yosys_*-previous *}

# BUILD FOLDER, CORNERS

test cli-8.1 {build/ as a plain file: one line saying it is not a folder; the file stays as it was} -setup {
    file rename [file join $::t_cli::dir build] [file join $::t_cli::dir build.aside]
    util::write_file [file join $::t_cli::dir build] "a plain file\n"
} -body {
    lassign [::t_cli::run $::t_cli::dir {} cells inv_1] code out err
    list $code $err [util::read_file [file join $::t_cli::dir build]]
} -cleanup {
    file delete [file join $::t_cli::dir build]
    file rename [file join $::t_cli::dir build.aside] [file join $::t_cli::dir build]
} -result [list 1 "skleakmap: cannot write in build/cells: $::t_cli::dir/build is a file, not a folder" "a plain file\n"]

test cli-8.2 {unknown corner tt_025C_1v8 of the cells: the kit's corners of the library and the nearest, one line} -body {
    lassign [::t_cli::run $::t_cli::dir {} cells --corner tt_025C_1v8 inv_1] code out err
    set err [string map [list $::t_cli::pdk {$PDK_ROOT}] $err]
    list $code $err [expr {[::t_cli::checksums $::t_cli::dir] eq $::t_cli::before}]
} -match glob -result {1 {skleakmap: kit sky130A has no liberty view of sky130_fd_sc_hd at corner tt_025C_1v8: $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v8.lib; its corners: ff_100C_1v65, *, tt_025C_1v80, tt_100C_1v80 (nearest: tt_025C_1v80)} 1}

test cli-8.3 {unknown corner tt_025C_1v8 of the macro: its corners and the nearest, not taken for tt_025C_1v80} -body {
    lassign [::t_cli::run $::t_cli::dir {} macro direct --corner tt_025C_1v8] code out err
    list $code $err [expr {[::t_cli::checksums $::t_cli::dir] eq $::t_cli::before}]
} -result {1 {skleakmap: sram_1rw1r_32_256_8_sky130 has no Liberty at corner tt_025C_1v8; its corners: ff_025C_1v80, ss_025C_1v80, tt_000C_1v80, tt_025C_1v70, tt_025C_1v80, tt_025C_1v90, tt_100C_1v80 (nearest: tt_025C_1v80)} 1}

# MACRO OUTPUTS

namespace eval ::t_cli {
    # A previous output of macro model and of macro direct, and a PATH whose
    # ngspice fails at once, so that a macro verb gets past its lock and
    # fails in its first runs.
    proc macro_outputs {dir} {
        foreach {verb run} {macro macro-model-20261223T000000Z-previous macro-direct macro-direct-20261223T000000Z-previous} {
            set folder [file join $dir build $verb tt_025C_1v80.$run]
            util::write_file [file join $folder checks.tcl] "previous $verb\n"
            file delete [file join $dir build $verb tt_025C_1v80]
            exec ln -s [file tail $folder] [file join $dir build $verb tt_025C_1v80]
        }
        set bin [file join $dir failing_ngspice]
        file mkdir $bin
        util::write_file [file join $bin ngspice] "#!/bin/sh\necho 'a failing ngspice of tests/cli.test' >&2\nexit 1\n"
        file attributes [file join $bin ngspice] -permissions 0755
        return $bin
    }

    # The entries of checksums under one folder of build/.
    proc under {sums prefix} {
        dict filter $sums key $prefix*
    }
}

foreach {number verb other} {9.1 {macro direct} build/macro/tt_025C_1v80 9.2 {macro model} build/macro-direct/tt_025C_1v80} {
    test cli-$number "macro outputs: [join $verb { }] runs while a live run holds the lock of the other macro verb, whose output stays byte for byte" -setup {
        set bin [::t_cli::macro_outputs $::t_cli::dir]
        set holder [open "|sleep 600" r]
        set holder_pid [pid $holder]
        set lock [file join $::t_cli::dir $other.lock]
        util::write_file $lock "run holder-20261223T000009Z-vm pid $holder_pid host [info hostname] start [output::start_ticks $holder_pid]\n"
        set before [::t_cli::under [::t_cli::checksums $::t_cli::dir] $other]
    } -body {
        lassign [::t_cli::run $::t_cli::dir [list PATH=$bin:$::env(PATH)] {*}$verb --jobs 1] code out err
        set own [expr {$other eq "build/macro/tt_025C_1v80" ? "build/macro-direct" : "build/macro"}]
        list $code [string match "skleakmap: run * in $own/tt_025C_1v80.*" [lindex [split $err \n] 0]] \
            [string match "*in use*" $err] [expr {[::t_cli::under [::t_cli::checksums $::t_cli::dir] $other] eq $before}]
    } -cleanup {
        exec kill $holder_pid
        catch {close $holder}
        file delete -force $lock [file join $::t_cli::dir build macro] [file join $::t_cli::dir build macro-direct]
    } -result {1 1 0 1}
}

# TEMPORARY FILES

test cli-10.1 {compare yosys: ABC's temporary folders stay in the run folder, none under TMPDIR; a failed map exits 1 naming why and the previous output stays} -setup {
    set tmp [file join $::t_cli::dir tmp_of_the_test]
    file mkdir $tmp
    set lib [file join $::t_cli::dir liberty skleakmap_sky130_fd_sc_hd__tt_025C_1v80.lib]
    file mkdir [file dirname $lib]
    file copy -force [file join $::t_cli::repo liberty skleakmap_sky130_fd_sc_hd__tt_025C_1v80.lib] $lib
    set output build/compare/tt_025C_1v80/yosys_skleakmap_sky130_fd_sc_hd__tt_025C_1v80
    set previous [file join $::t_cli::dir $output.compare-yosys-20261223T000000Z-previous]
    util::write_file [file join $previous map.txt] "previous\n"
    exec ln -s [file tail $previous] [file join $::t_cli::dir $output]
    set before [::t_cli::under [::t_cli::checksums $::t_cli::dir] $output]
} -body {
    lassign [::t_cli::run $::t_cli::dir [list TMPDIR=$tmp] compare yosys --lib $lib] code out err
    set kept [lsearch -inline -not [glob -directory [file join $::t_cli::dir [file dirname $output]] -types d [file tail $output].compare-yosys-*] *-previous]
    set after [dict filter [::t_cli::under [::t_cli::checksums $::t_cli::dir] $output] key *-previous*]
    list $code [string match "*YOSYS FAIL *: designs/mapcheck.v does not map: Yosys stops with 'ERROR: ABC failed*" $out] \
        [glob -nocomplain -tails -directory $tmp *] [expr {[llength [glob -nocomplain -directory [file join $kept tmp] yosys-abc-*]] > 0}] \
        [string match "skleakmap: run * failed; its folder * is kept, $output is unchanged" [lindex [split $err \n] end]] \
        [expr {$after eq [dict filter $before key *-previous*]}] [file readlink [file join $::t_cli::dir $output]]
} -cleanup {
    file delete -force $tmp [file join $::t_cli::dir build compare]
} -result {1 1 {} 1 1 1 yosys_skleakmap_sky130_fd_sc_hd__tt_025C_1v80.compare-yosys-20261223T000000Z-previous}

# HELP

test cli-2.1 {help: every verb of the table in the usage text; a verb's --help and help VERB agree and describe that verb} -body {
    lassign [::t_cli::run $::t_cli::dir {} help] code usage
    lassign [::t_cli::run $::t_cli::dir {} compare liberty --help] code_a one
    lassign [::t_cli::run $::t_cli::dir {} help compare liberty] code_b two
    set verbs [lmap entry [cli::entries] {join [dict get $entry words] " "}]
    set missing [lmap verb $verbs {expr {[string first "skleakmap $verb" $usage] >= 0 ? [continue] : $verb}}]
    list $code $code_a $code_b [expr {$one eq $two}] $missing [expr {[llength $verbs] > 20}] \
        [string match "skleakmap compare liberty \\\[--lib FILE\\\] *\n  a Liberty read back against direct ngspice runs of each state\n    --lib *" $one]
} -result {0 0 0 1 {} 1 1}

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

test cli-3.3 {interrupt: SIGINT during macro direct ends its ngspice run and removes every file the run made; build/ as it was, exit 130} -setup {
    ::t_cli::macro_outputs $::t_cli::dir
    set before [::t_cli::checksums $::t_cli::dir]
} -body {
    set channel [open "|[list $::t_cli::tclsh [file join $::t_cli::dir bin skleakmap] macro direct --jobs 1] 2>@1" r]
    # polled by count: the macro's netlist is read before its first run
    for {set look 0} {$look < 3000 && ![llength [::t_cli::ngspice_in $::t_cli::dir]]} {incr look} {
        after 100
    }
    set started [llength [::t_cli::ngspice_in $::t_cli::dir]]
    exec kill -INT [pid $channel]
    set seen [read $channel]
    set code 0
    if {[catch {close $channel} message options]} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    set after [::t_cli::checksums $::t_cli::dir]
    list $started $code [::t_cli::processes_in $::t_cli::dir] \
        [lmap key [dict keys $after] {expr {[dict exists $before $key] ? [continue] : $key}}] [expr {$after eq $before}]
} -cleanup {
    file delete -force [file join $::t_cli::dir build macro] [file join $::t_cli::dir build macro-direct]
} -result {1 130 {} {} 1}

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
