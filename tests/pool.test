source [file join [file dirname [info script]] common.tcl]

test pool-1.1 {run: exit codes and output by job id, files written into the worker folder} -setup {
    set d [makeDirectory pool_run]
} -body {
    set jobs [list \
        [dict create id ok files {in.txt hello} argv {sh -c "cat @DIR@/in.txt"}] \
        [dict create id bad argv {sh -c "echo out; exit 3"}]]
    set r [pool::run $jobs 2 $d pool.test]
    list [dict get $r ok exit] [string trim [dict get $r ok output]] \
         [dict get $r bad exit] [string trim [dict get $r bad output]]
} -cleanup {
    removeDirectory pool_run
} -result {0 hello 3 out}

test pool-1.4 {run: standard error written in the middle of an output line lands after the output, whole} -setup {
    set d [makeDirectory pool_stderr]
} -body {
    set jobs [list [dict create id mix argv {sh -c "printf 'v = 1.5e'; echo 'Note: gmin stepping' >&2; printf '%s\\n' -12"}]]
    set r [pool::run $jobs 1 $d pool.test]
    set out [dict get $r mix output]
    list [lindex [split $out \n] 0] [string match "*the standard error stream of the run follows\nNote: gmin stepping*" $out] \
        [ngspice::parse $out 0 v pool.test]
} -cleanup {
    removeDirectory pool_stderr
} -result {{v = 1.5e-12} 1 {v 1.5e-12}}

test pool-1.2 {run: a job id given twice is refused} -setup {
    set d [makeDirectory pool_twice]
} -body {
    pool::run [list [dict create id a argv true] [dict create id a argv true]] 1 $d pool.test
} -cleanup {
    removeDirectory pool_twice
} -returnCodes error -errorCode SKLEAKMAP -result {pool: job id a given twice}

test pool-1.3 {run: no workers is refused} -body {
    pool::run [list [dict create id a argv true]] 0 [file join [temporaryDirectory] absent] pool.test
} -returnCodes error -errorCode SKLEAKMAP -result {pool: 0 workers}

test pool-2.1 {parallel_lines: one command a line, words quoted where the shell needs it} -body {
    pool::parallel_lines [list [dict create id c1 argv [ngspice::argv c1.sp]] \
        [dict create id c2 argv {echo "a b" it's}]] /run
} -result "env -C /run/c1 OMP_NUM_THREADS=1 ngspice -b c1.sp\necho 'a b' 'it'\\''s'"

test pool-3.1 {set_jobs: 1 is taken and bounds the workers; 0, -1 and a word are refused} -body {
    pool::set_jobs 1
    set one [pool::workers 1]
    set refused [lmap count {0 -1 two 1.5} {catch {pool::set_jobs $count} message; set message}]
    set pool::jobs ""
    list $one $refused
} -result {1 {{--jobs '0' is not a count of 1 or more} {--jobs '-1' is not a count of 1 or more} {--jobs 'two' is not a count of 1 or more} {--jobs '1.5' is not a count of 1 or more}}}

test pool-3.2 {stop: a running job is ended by its pid and counted} -body {
    set pool::state(pids,probe) [pid [set channel [open "|sleep 600" r]]]
    set ended [pool::stop]
    # the kill lands a little later: look again, by count
    for {set look 0} {$look < 1000} {incr look} {
        set pid_gone [expr {[output::start_ticks [pid $channel]] eq "" || [lindex [split [util::read_file /proc/[pid $channel]/stat] " "] 2] eq "Z"}]
        if {$pid_gone} break
        after 10
    }
    catch {close $channel}
    list $ended $pid_gone [array names pool::state pids,*]
} -result {1 1 {}}

# A FULL DISK

namespace eval ::t_pool {
    variable repo [file normalize [file join $::skl::tests ..]]
    variable tclsh [info nameofexecutable]

    # Runs a command under a file-size limit of blocks (512 bytes each), with
    # SIGXFSZ ignored so that a write past it fails with EFBIG as on a full
    # disk. Returns {exit stderr}.
    proc limited {blocks dir args} {
        set command [list sh -c {trap "" XFSZ; ulimit -f "$0" || exit 97; exec "$@"} $blocks {*}$args]
        set code [catch {exec {*}$command 2> [file join $dir stderr.txt]} out options]
        set exit 0
        if {$code} {
            if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
                error "the limited command did not run: $out"
            }
            set exit [lindex [dict get $options -errorcode] 2]
        }
        if {$exit == 97} {
            error "ulimit -f $blocks could not be set"
        }
        return [list $exit [string trim [util::read_file [file join $dir stderr.txt]]]]
    }

    # Processes whose command line holds text.
    proc processes_with {text} {
        set out {}
        foreach path [glob -nocomplain /proc/\[0-9\]*/cmdline] {
            if {[catch {util::read_file $path} line]} continue
            if {[string first $text [string map [list \0 " "] $line]] >= 0} {
                lappend out [lindex [file split $path] 2]
            }
        }
        return $out
    }

    # Every file of a folder with its checksum, a link with its target.
    proc checksums {dir} {
        set out {}
        foreach path [lsort [exec find $dir -mindepth 1]] {
            if {[file type $path] eq "link"} {
                lappend out $path [file readlink $path]
            } elseif {[file isfile $path]} {
                lappend out $path [lindex [exec sha256sum $path] 0]
            }
        }
        return $out
    }
}

test pool-4.1 {run: a job log that cannot be written (a file-size limit) ends the run with one line naming the cause and the path, and ends the other running job} -setup {
    set dir [makeDirectory pool_full]
    set script [file join $dir pool_full.tcl]
    util::write_file $script [join [list \
        [list lappend auto_path [file join $::t_pool::repo lib]] \
        "package require skleakmap" \
        [list set jobs [list [dict create id big argv {sh -c "head -c 200000 /dev/zero | tr '\\0' x"}] [dict create id slow argv {sleep 613.25}]]] \
        "if {\[catch {pool::run \$jobs 2 [list [file join $dir run]] pool.test} message\]} { puts stderr \$message; exit 1 }" \
        "exit 0"] \n]
} -body {
    lassign [::t_pool::limited 20 $dir $::t_pool::tclsh $script] code err
    list $code [lindex [split $err \n] end] [::t_pool::processes_with 613.25]
} -cleanup {
    foreach pid [::t_pool::processes_with 613.25] { catch {exec kill $pid} }
    removeDirectory pool_full
} -result [list 1 "pool.test: cannot write [file join [temporaryDirectory] pool_full run w0 big.log]: file too large" {}]

test pool-4.3 {run: a file to copy into the worker's folder that is missing fails the run, naming both paths} -setup {
    set dir [makeDirectory pool_copy]
} -body {
    pool::run [list [dict create id a argv true copies [dict create part.sp [file join $dir no_such.sp]]]] 1 $dir pool.test
} -cleanup {
    removeDirectory pool_copy
} -returnCodes error -errorCode SKLEAKMAP -result "pool.test: cannot copy [file join [temporaryDirectory] pool_copy no_such.sp] to [file join [temporaryDirectory] pool_copy w0 part.sp]: no such file or directory"

test pool-4.2 {a verb whose deck cannot be written (a file-size limit) fails in one line naming the cause and the path; the previous output stays byte-identical} -setup {
    skl::need_ngspice
    set dir [makeDirectory pool_full_verb]
    file delete -force $dir
    file mkdir $dir
    foreach part {bin lib config decks synth sta designs} {
        file copy [file join $::t_pool::repo $part] [file join $dir $part]
    }
    set text [util::read_file [file join $::t_pool::repo liberty skleakmap_sky130_fd_sc_hd__tt_025C_1v80.lib]]
    regexp {\n    cell \("sky130_fd_sc_hd__a21oi_1"\) \{.*?\n    \}\n} $text cell
    set lib [util::write_file [file join [temporaryDirectory] pool_one_cell.lib] \
        "[string range $text 0 [string first "    cell (" $text]-1][string trimleft $cell \n]\}\n"]
} -body {
    set verb [list $::t_pool::tclsh [file join $dir bin skleakmap] compare liberty --lib $lib --gmin 1e-16 --jobs 1]
    lassign [::t_pool::limited 1000000 $dir {*}$verb] code_before
    set output [file join $dir build compare tt_025C_1v80]
    set link [file join $output liberty_pool_one_cell]
    set before [::t_pool::checksums [file join $output [file readlink $link]]]
    lappend before $link [file readlink $link]
    lassign [::t_pool::limited 4 $dir {*}$verb --fresh] code err
    set after [::t_pool::checksums [file join $output [file readlink $link]]]
    lappend after $link [file readlink $link]
    list $code_before $code [regexp {^skleakmap: direct decks: cannot write \S+/run/w0/sky130_fd_sc_hd__a21oi_1\.sp: file too large$} [lindex [split $err \n] end]] \
        [expr {$before eq $after}] [llength $before]
} -cleanup {
    removeDirectory pool_full_verb
    file delete [file join [temporaryDirectory] pool_one_cell.lib]
} -result {0 1 1 1 12}

cleanupTests
