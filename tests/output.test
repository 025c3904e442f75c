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

test output-1.6 {begin: a run id not of the form VERB-TIME-HOST-PID is refused, and no lock is left} -setup {
    ::t_out::fresh
} -body {
    list [catch {output::begin cells tt_025C_1v80 nonsense} message] $message [::t_out::listing]
} -cleanup {
    ::t_out::back
} -result {1 {output: run id 'nonsense' is not VERB-YYYYMMDDTHHMMSSZ-HOST-PID} {tt_025C_1v80 tt_025C_1v80.cells-20261223T000000Z-first}}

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

# RUNS AT ONCE

namespace eval ::t_out {
    # A run in a process of its own, through run::staged as the verbs use
    # it: it prints ready, begins on "go" and prints {won ID PID} or
    # {refused ID MESSAGE}; a winner writes its run id in its folder and
    # commits on the next line it reads.
    proc child {dir} {
        set script [file join [::tcltest::temporaryDirectory] output_child.tcl]
        util::write_file $script [string map [list @LIB@ [list [file normalize [file join $::skl::tests .. lib]]]] {
            lappend auto_path @LIB@
            package require skleakmap
            cd [lindex $argv 0]
            puts ready
            gets stdin
            set id [util::run_id cells]
            set code [catch {
                run::staged cells tt_025C_1v80 $id dir {
                    puts [list won $id [pid]]
                    gets stdin
                    util::write_file [file join $dir owner] "$id\n"
                    set status 0
                }
            } message]
            if {$code} {
                puts stderr "skleakmap: $message"
                puts [list refused $id $message]
                exit 1
            }
            puts [list committed $id]
        }]
        # each child its own stderr file: Tcl writes a line and its newline
        # apart, so children sharing one file interleave them
        variable children
        set channel [open |[list [info nameofexecutable] $script $dir 2> [file join $dir stderr.[incr children].txt]] r+]
        fconfigure $channel -buffering line
        if {[gets $channel] ne "ready"} {
            error "the child run did not start"
        }
        return $channel
    }

    # The children's stderr files, one after another.
    proc stderr_text {} {
        set text ""
        foreach path [lsort [glob -nocomplain stderr.*.txt]] {
            append text [util::read_file $path]
        }
        return $text
    }

    # Starts count runs on one output and lets them begin at once; the
    # winner commits. Returns their first lines and the winner's last.
    proc race {dir count} {
        set children {}
        for {set i 0} {$i < $count} {incr i} {
            lappend children [child $dir]
        }
        foreach channel $children {
            puts $channel go
        }
        set results {}
        foreach channel $children {
            lappend results [gets $channel]
        }
        set last {}
        foreach channel $children result $results {
            if {[lindex $result 0] eq "won"} {
                puts $channel finish
                set last [gets $channel]
            }
            catch {close $channel}
        }
        return [list $results $last]
    }

    # One winner, the others refused naming it; the folder under the link
    # holds the winner's id alone, and no other run folder or lock is left.
    proc judge {results last} {
        set winners [lmap r $results {expr {[lindex $r 0] eq "won" ? $r : [continue]}}]
        set ids [lmap r $results {lindex $r 1}]
        if {[llength $winners] != 1} {
            return "[llength $winners] winners: $results"
        }
        lassign [lindex $winners 0] - winner winner_pid
        set expected "build/cells/tt_025C_1v80 is in use by run $winner (pid $winner_pid on [info hostname]); its lock is build/cells/tt_025C_1v80.lock"
        foreach r $results {
            if {[lindex $r 0] eq "refused" && [lindex $r 2] ne $expected} {
                return "refused, not naming the winner: $r"
            }
        }
        set stderr_lines [lmap line [split [string trim [stderr_text]] \n] {
            expr {[string match "skleakmap: build/cells/*" $line] ? $line : [continue]}
        }]
        list [llength [lsort -unique $ids]] $last [::t_out::listing] \
            [string equal [util::read_file build/cells/tt_025C_1v80/owner] "$winner\n"] \
            [expr {[file readlink build/cells/tt_025C_1v80] eq "tt_025C_1v80.$winner"}] \
            [lsort -unique $stderr_lines] [list skleakmap: $expected]
    }
}

test output-2.8 {lock: a run that holds the flock refuses a second run by its run id; once it dies without releasing, its lock is taken over} -setup {
    ::t_out::fresh
    set holder [::t_out::child [pwd]]
    puts $holder go
    set first [gets $holder]
} -body {
    set code [catch {output::begin cells tt_025C_1v80 cells-20261223T000010Z-second} message]
    exec kill -KILL [lindex $first 2]
    catch {close $holder}
    set stage [output::begin cells tt_025C_1v80 cells-20261223T000011Z-third]
    list [lindex $first 0] $code \
        [expr {$message eq "build/cells/tt_025C_1v80 is in use by run [lindex $first 1] (pid [lindex $first 2] on [info hostname]); its lock is build/cells/tt_025C_1v80.lock"}] \
        [::t_out::listing]
} -cleanup {
    ::t_out::back
} -result {won 1 1 {tt_025C_1v80 tt_025C_1v80.cells-20261223T000000Z-first tt_025C_1v80.cells-20261223T000011Z-third tt_025C_1v80.lock}}

test output-4.1 {runs at once: of four runs begun together on one output one wins, three are refused naming it; no folder is written by two} -setup {
    ::t_out::fresh
} -body {
    lassign [::t_out::race [pwd] 4] results last
    set verdict [::t_out::judge $results $last]
    lassign $verdict count last listing owner link lines expected
    list $count [lindex $last 0] [llength $listing] $owner $link [expr {$lines eq [list [join $expected " "]]}]
} -cleanup {
    ::t_out::back
} -result {4 committed 2 1 1 1}

test output-4.2 {runs at once: four runs begun together on a stale lock; exactly one takes it over, three are refused naming it} -setup {
    ::t_out::fresh
    lassign [::t_out::holder] channel holder_pid
    set line [::t_out::lock_line cells-20261223T000009Z-dead $holder_pid]
    exec kill $holder_pid
    catch {close $channel}
    util::write_file build/cells/tt_025C_1v80.lock $line
    file mkdir build/cells/tt_025C_1v80.cells-20261223T000009Z-dead
} -body {
    lassign [::t_out::race [pwd] 4] results last
    set verdict [::t_out::judge $results $last]
    lassign $verdict count last listing owner link lines expected
    set taken [regexp -all {is stale \(pid \d+ no longer runs it\): taken over} [::t_out::stderr_text]]
    list $count [lindex $last 0] [llength $listing] $owner $link [expr {$lines eq [list [join $expected " "]]}] $taken
} -cleanup {
    ::t_out::back
} -result {4 committed 2 1 1 1 1}

# READ-ONLY FOLDERS

namespace eval ::t_out {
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

test output-3.2 {begin: build as a plain file is refused as not a folder, and the file stays as it was} -setup {
    ::t_out::back
    set dir [makeDirectory output_plain]
    file delete -force $dir
    file mkdir $dir
    cd $dir
    util::write_file build "not a folder\n"
} -body {
    set code [catch {output::begin cells tt_025C_1v80 cells-20261223T000010Z-second} message]
    list $code [string match "cannot write in build/cells: */build is a file, not a folder" $message] [util::read_file build]
} -cleanup {
    ::t_out::back
} -result [list 1 1 "not a folder\n"]

test output-3.3 {begin: a build/cells that is a plain file is refused naming it} -setup {
    ::t_out::back
    set dir [makeDirectory output_plain2]
    file delete -force $dir
    file mkdir [file join $dir build]
    cd $dir
    util::write_file build/cells "x\n"
} -body {
    output::begin cells tt_025C_1v80 cells-20261223T000010Z-second
} -cleanup {
    ::t_out::back
} -returnCodes error -errorCode SKLEAKMAP -match glob -result {cannot write in build/cells: */build/cells is a file, not a folder}

# FILES OUTSIDE THE RUN FOLDER

test output-5.1 {abort: the run folder and the files the run owns go; a file it disowned and other files stay} -setup {
    ::t_out::fresh
    util::write_file build/store/other "other\n"
} -body {
    set stage [output::begin cells tt_025C_1v80 cells-20261223T000001Z-second]
    foreach name {partial done} {
        output::own build/store/$name
        util::write_file build/store/$name "$name\n"
    }
    output::disown build/store/done
    output::abort
    list [::t_out::listing] [lsort [glob -tails -directory build/store *]]
} -cleanup {
    ::t_out::back
} -result {{tt_025C_1v80 tt_025C_1v80.cells-20261223T000000Z-first} {done other}}

test output-5.2 {own: with no run open it is refused} -body {
    output::own build/store/x
} -returnCodes error -errorCode SKLEAKMAP -result {output: no run is open to own build/store/x}

namespace eval ::t_out {
    # A run in a process of its own with the signal trap of bin/skleakmap:
    # it begins, owns build/store/partial, prints ready and waits.
    proc interruptible {dir} {
        set script [file join [::tcltest::temporaryDirectory] output_interrupt.tcl]
        util::write_file $script [string map [list @LIB@ [list [file normalize [file join $::skl::tests .. lib]]]] {
            lappend auto_path @LIB@
            package require skleakmap
            package require Tclx
            signal trap {SIGINT SIGTERM} {output::interrupted %S}
            cd [lindex $argv 0]
            set stage [output::begin cells tt_025C_1v80 [util::run_id cells]]
            util::write_file [file join $stage half.lib] "half\n"
            output::own build/store/partial
            util::write_file build/store/partial "partial\n"
            puts ready
            flush stdout
            vwait forever
        }]
        return [open |[list [info nameofexecutable] $script $dir 2>@1] r]
    }
}

test output-5.3 {interrupt: SIGINT removes the run folder and the files the run owns, and nothing else; exit 130} -setup {
    ::t_out::fresh
    util::write_file build/store/other "other\n"
    set before [util::read_file build/cells/tt_025C_1v80/lib.lib]
} -body {
    set channel [::t_out::interruptible [pwd]]
    set ready [gets $channel]
    exec kill -INT [pid $channel]
    set said [read $channel]
    set code [catch {close $channel} message options]
    list $ready [lindex [dict get $options -errorcode] 2] [string match "*SIGINT: cells-*stopped, 0 ngspice runs ended; run folder * removed, build/cells/tt_025C_1v80 unchanged*" $said] \
        [::t_out::listing] [lsort [glob -tails -directory build/store *]] \
        [string equal [util::read_file build/cells/tt_025C_1v80/lib.lib] $before]
} -cleanup {
    ::t_out::back
} -result {ready 130 1 {tt_025C_1v80 tt_025C_1v80.cells-20261223T000000Z-first} other 1}

cleanupTests
