source [file join [file dirname [info script]] common.tcl]

namespace eval ::t_out {
    variable home [pwd]

    # A fresh folder to run in, with build/cells/tt_025C_1v80 switched to a
    # run folder holding one file.
    proc fresh {} {
        variable home
        cd $home
        set dir [makeDirectory output_[incr ::t_out::count]]
        file delete -force $dir
        file mkdir $dir
        cd $dir
        set stage [output::begin cells tt_025C_1v80 cells-20261223T000000Z-first]
        util::write_file [file join $stage lib.lib] "library (first) {}\n"
        output::commit
        return $dir
    }

    proc back {} {
        variable home
        output::abort
        cd $home
    }

    proc listing {} {
        lsort [glob -nocomplain -tails -directory build/cells *]
    }

    # A process that stays alive while a test needs a live lock holder.
    proc holder {} {
        set channel [open "|sleep 600" r]
        return [list $channel [pid $channel]]
    }

    proc lock_line {run pid} {
        return "run $run pid $pid host [info hostname] start [output::start_ticks $pid]\n"
    }
    variable count 0
}

test output-1.1 {begin and commit: the link names the new run folder, the old one is removed, the lock is gone} -setup {
    ::t_out::fresh
} -body {
    set before [::t_out::listing]
    set stage [output::begin cells tt_025C_1v80 cells-20261223T000001Z-second]
    set during [::t_out::listing]
    util::write_file [file join $stage lib.lib] "library (second) {}\n"
    output::commit
    list $before $during [::t_out::listing] [file readlink build/cells/tt_025C_1v80] \
        [util::read_file build/cells/tt_025C_1v80/lib.lib]
} -cleanup {
    ::t_out::back
} -result {{tt_025C_1v80 tt_025C_1v80.cells-20261223T000000Z-first} {tt_025C_1v80 tt_025C_1v80.cells-20261223T000000Z-first tt_025C_1v80.cells-20261223T000001Z-second tt_025C_1v80.lock} {tt_025C_1v80 tt_025C_1v80.cells-20261223T000001Z-second} tt_025C_1v80.cells-20261223T000001Z-second {library (second) {}
}}

test output-1.2 {abort: the run folder goes, the link and what it names stay byte for byte} -setup {
    ::t_out::fresh
} -body {
    set before [util::read_file build/cells/tt_025C_1v80/lib.lib]
    set stage [output::begin cells tt_025C_1v80 cells-20261223T000001Z-second]
    util::write_file [file join $stage lib.lib] "library (half) {}\n"
    output::abort
    list [::t_out::listing] [expr {[util::read_file build/cells/tt_025C_1v80/lib.lib] eq $before}]
} -cleanup {
    ::t_out::back
} -result {{tt_025C_1v80 tt_025C_1v80.cells-20261223T000000Z-first} 1}

test output-1.3 {commit: a real folder of the layout before run folders is replaced by the link} -setup {
    ::t_out::back
    set dir [makeDirectory output_real]
    file delete -force $dir
    file mkdir [file join $dir build cells tt_025C_1v80]
    cd $dir
    util::write_file build/cells/tt_025C_1v80/old.lib "old\n"
} -body {
    set stage [output::begin cells tt_025C_1v80 cells-20261223T000001Z-second]
    util::write_file [file join $stage lib.lib] "new\n"
    output::commit
    list [::t_out::listing] [file type build/cells/tt_025C_1v80] [file exists build/cells/tt_025C_1v80/old.lib]
} -cleanup {
    ::t_out::back
} -result {{tt_025C_1v80 tt_025C_1v80.cells-20261223T000001Z-second} link 0}

test output-1.4 {begin: run folders left by a run that died without its lock are removed; other outputs' folders stay} -setup {
    ::t_out::fresh
    file mkdir build/cells/tt_025C_1v80.cells-20261223T000002Z-dead
    file mkdir build/cells/tt_025C_1v80-named.cells-20261223T000003Z-other
} -body {
    set stage [output::begin cells tt_025C_1v80 cells-20261223T000004Z-third]
    set seen [::t_out::listing]
    output::abort
    set seen
} -cleanup {
    ::t_out::back
} -result {tt_025C_1v80 tt_025C_1v80-named.cells-20261223T000003Z-other tt_025C_1v80.cells-20261223T000000Z-first tt_025C_1v80.cells-20261223T000004Z-third tt_025C_1v80.lock}

test output-1.5 {begin: a second begin while a run is open is refused} -setup {
    ::t_out::fresh
} -body {
    output::begin cells tt_025C_1v80 cells-20261223T000001Z-second
    output::begin cells other cells-20261223T000001Z-third
} -cleanup {
    ::t_out::back
} -returnCodes error -errorCode SKLEAKMAP -result {output: run cells-20261223T000001Z-second is still open}

test output-1.6 {begin: a run id not of the form VERB-TIME-HOST is refused} -setup {
    ::t_out::fresh
} -body {
    output::begin cells tt_025C_1v80 nonsense
} -cleanup {
    ::t_out::back
} -returnCodes error -errorCode SKLEAKMAP -match glob -result {output: run id 'nonsense' is not VERB-YYYYMMDDTHHMMSSZ-HOST}

test output-1.7 {keep: a failed run's folder stays for its logs, the link does not move, the next run of the output removes it} -setup {
    ::t_out::fresh
} -body {
    set stage [output::begin cells tt_025C_1v80 cells-20261223T000001Z-failed]
    util::write_file [file join $stage run.log] "log\n"
    output::keep
    set kept [::t_out::listing]
    set target [file readlink build/cells/tt_025C_1v80]
    output::begin cells tt_025C_1v80 cells-20261223T000002Z-next
    set next [::t_out::listing]
    list $kept $target $next
} -cleanup {
    ::t_out::back
} -result {{tt_025C_1v80 tt_025C_1v80.cells-20261223T000000Z-first tt_025C_1v80.cells-20261223T000001Z-failed} tt_025C_1v80.cells-20261223T000000Z-first {tt_025C_1v80 tt_025C_1v80.cells-20261223T000000Z-first tt_025C_1v80.cells-20261223T000002Z-next tt_025C_1v80.lock}}

# LOCKS

test output-2.1 {lock: a live holder refuses a second run, naming its run id and pid; nothing changes} -setup {
    ::t_out::fresh
    lassign [::t_out::holder] channel holder_pid
    util::write_file build/cells/tt_025C_1v80.lock [::t_out::lock_line cells-20261223T000009Z-holder $holder_pid]
} -body {
    set code [catch {output::begin cells tt_025C_1v80 cells-20261223T000010Z-second} message]
    list $code [string match "build/cells/tt_025C_1v80 is in use by run cells-20261223T000009Z-holder (pid $holder_pid on *" $message] \
        [::t_out::listing] [file exists build/cells/tt_025C_1v80.lock]
} -cleanup {
    exec kill $holder_pid
    catch {close $channel}
    ::t_out::back
} -result {1 1 {tt_025C_1v80 tt_025C_1v80.cells-20261223T000000Z-first tt_025C_1v80.lock} 1}

test output-2.2 {lock: a stale lock (its process gone) is taken over, and its run folder removed} -setup {
    ::t_out::fresh
    lassign [::t_out::holder] channel holder_pid
    set line [::t_out::lock_line cells-20261223T000009Z-dead $holder_pid]
    exec kill $holder_pid
    catch {close $channel}
    util::write_file build/cells/tt_025C_1v80.lock $line
    file mkdir build/cells/tt_025C_1v80.cells-20261223T000009Z-dead
} -body {
    set stage [output::begin cells tt_025C_1v80 cells-20261223T000010Z-second]
    set lock [util::read_file build/cells/tt_025C_1v80.lock]
    set seen [::t_out::listing]
    output::abort
    list [string match "run cells-20261223T000010Z-second pid [pid] *" $lock] $seen
} -cleanup {
    ::t_out::back
} -result {1 {tt_025C_1v80 tt_025C_1v80.cells-20261223T000000Z-first tt_025C_1v80.cells-20261223T000010Z-second tt_025C_1v80.lock}}

test output-2.3 {lock: a pid that lives but started at another time is not the holder (stale)} -setup {
    ::t_out::fresh
    util::write_file build/cells/tt_025C_1v80.lock "run cells-20261223T000009Z-old pid [pid] host [info hostname] start 1\n"
} -body {
    output::begin cells tt_025C_1v80 cells-20261223T000010Z-second
    string match "run cells-20261223T000010Z-second *" [util::read_file build/cells/tt_025C_1v80.lock]
} -cleanup {
    ::t_out::back
} -result 1

test output-2.4 {lock: a garbled lock is refused, naming the file; nothing changes} -setup {
    ::t_out::fresh
    util::write_file build/cells/tt_025C_1v80.lock "run x pid twelve\n"
} -body {
    set code [catch {output::begin cells tt_025C_1v80 cells-20261223T000010Z-second} message]
    list $code $message [::t_out::listing]
} -cleanup {
    file delete build/cells/tt_025C_1v80.lock
    ::t_out::back
} -result {1 {lock file build/cells/tt_025C_1v80.lock is garbled ('run x pid twelve'): remove it if no skleakmap run is writing build/cells/tt_025C_1v80} {tt_025C_1v80 tt_025C_1v80.cells-20261223T000000Z-first tt_025C_1v80.lock}}

test output-2.5 {lock: an empty lock file is garbled too} -setup {
    ::t_out::fresh
    util::write_file build/cells/tt_025C_1v80.lock ""
} -body {
    output::begin cells tt_025C_1v80 cells-20261223T000010Z-second
} -cleanup {
    file delete build/cells/tt_025C_1v80.lock
    ::t_out::back
} -returnCodes error -errorCode SKLEAKMAP -match glob -result {lock file build/cells/tt_025C_1v80.lock is garbled ('')*}

test output-2.6 {lock: a holder on another host is taken as alive} -setup {
    ::t_out::fresh
    util::write_file build/cells/tt_025C_1v80.lock "run cells-20261223T000009Z-far pid 1 host nohost start 1\n"
} -body {
    output::begin cells tt_025C_1v80 cells-20261223T000010Z-second
} -cleanup {
    file delete build/cells/tt_025C_1v80.lock
    ::t_out::back
} -returnCodes error -errorCode SKLEAKMAP -result {build/cells/tt_025C_1v80 is in use by run cells-20261223T000009Z-far (pid 1 on nohost); its lock is build/cells/tt_025C_1v80.lock}

test output-2.7 {lock: with no lock file the run goes ahead and writes one naming itself} -setup {
    ::t_out::fresh
} -body {
    output::begin cells tt_025C_1v80 cells-20261223T000010Z-second
    output::read_lock build/cells/tt_025C_1v80.lock
} -cleanup {
    ::t_out::back
} -match glob -result [list cells-20261223T000010Z-second [pid] [info hostname] *]

# READ-ONLY FOLDERS

namespace eval ::t_out {
    # root ignores modes, so it makes the folder immutable instead
    proc read_only {dir on} {
        if {[exec id -u] == 0} {
            exec chattr [expr {$on ? "+i" : "-i"}] $dir
        } else {
            file attributes $dir -permissions [expr {$on ? "a-w" : "u+w"}]
        }
    }
}

test output-3.1 {begin: a read-only build folder is refused in one line naming it; nothing changes} -setup {
    ::t_out::fresh
    ::t_out::read_only build/cells 1
} -body {
    set code [catch {output::begin cells tt_025C_1v80 cells-20261223T000010Z-second} message]
    list $code [string match "cannot write in */build/cells: it is read-only" $message] [::t_out::listing]
} -cleanup {
    ::t_out::read_only build/cells 0
    ::t_out::back
} -result {1 1 {tt_025C_1v80 tt_025C_1v80.cells-20261223T000000Z-first}}

cleanupTests
