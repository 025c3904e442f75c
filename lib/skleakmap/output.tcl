namespace eval output {
    variable current {}
}

# RUN FOLDERS

# A run writes only in build/<verb>/<name>.<run id>/; when every step has
# passed, the symlink build/<verb>/<name> is switched to it in one rename.
# Returns the run folder.
proc output::begin {verb name run_id} {
    variable current
    if {[dict size $current]} {
        util::fail "output: run [dict get $current run] is still open"
    }
    set link [file join build $verb $name]
    set parent [file dirname $link]
    output::writable $parent
    set lock "$link.lock"
    output::take_lock $lock $run_id
    set current [dict create link $link lock $lock run $run_id stage "$link.$run_id"]

    # run folders left by a run that died without its lock
    set target [output::target $link]
    foreach dir [output::run_folders $link $run_id] {
        if {[file tail $dir] ne $target} {
            file delete -force $dir
        }
    }

    file mkdir [dict get $current stage]
    return [dict get $current stage]
}

# The folders a run of this kind may have left: <name>.<verb part of the run id>-*.
proc output::run_folders {link run_id} {
    if {![regexp {^(.+)-\d{8}T\d{6}Z-} $run_id -> prefix]} {
        util::fail "output: run id '$run_id' is not VERB-YYYYMMDDTHHMMSSZ-HOST"
    }
    set pattern [string map {* \\* ? \\? [ \\[ ] \\] \\ \\\\} "[file tail $link].$prefix-"]*
    return [glob -nocomplain -types d -directory [file dirname $link] $pattern]
}

# The folder name a link points at, or "" when there is no link.
proc output::target {link} {
    if {[catch {file type $link} type] || $type ne "link"} {
        return ""
    }
    return [file tail [file readlink $link]]
}

proc output::writable {dir} {
    set probe $dir
    while {![file exists $probe]} {
        set up [file dirname $probe]
        if {$up eq $probe} break
        set probe $up
    }
    if {![file isdirectory $probe] || ![file writable $probe]} {
        util::fail "cannot write in [file normalize $probe]: it is read-only"
    }
    file mkdir $dir
}

# Switches the link to the run folder and removes the folder it named.
proc output::commit {} {
    variable current
    if {![dict size $current]} {
        util::fail "output: no run is open"
    }
    set link [dict get $current link]
    set stage [dict get $current stage]
    set old [output::target $link]

    # A real folder in place of the link is the layout before run folders:
    # it is moved aside once, then removed with the switch.
    if {![catch {file type $link} type] && $type eq "directory"} {
        set old [file tail $link].before-[dict get $current run]
        file rename $link [file join [file dirname $link] $old]
    }

    # new link beside the old one, renamed over it (rename(2) is atomic)
    set fresh "$link.switch-[pid]"
    file delete $fresh
    exec ln -s [file tail $stage] $fresh
    exec mv -T $fresh $link

    if {$old ne "" && $old ne [file tail $stage]} {
        file delete -force [file join [file dirname $link] $old]
    }
    output::release
    return $link
}

# Leaves the run folder for its logs and releases the lock; the link and
# what it names stay as they were. The next run of the output removes it.
proc output::keep {} {
    output::release
}

# Removes the run folder; the link and what it names stay as they were.
proc output::abort {} {
    variable current
    if {![dict size $current]} return
    file delete -force [dict get $current stage]
    output::release
}

proc output::release {} {
    variable current
    if {[dict size $current]} {
        file delete [dict get $current lock]
    }
    set current {}
}

# LOCK FILES

# One line: run RUN_ID pid PID host HOST start TICKS, where TICKS is the
# process's start time from /proc, so that a pid taken again by another
# process is not mistaken for the holder. A lock whose process is gone on
# this host is stale and is taken over; a garbled one is refused, since no
# one can tell whether its run is alive.
proc output::take_lock {lock run_id} {
    set line "run $run_id pid [pid] host [info hostname] start [output::start_ticks [pid]]\n"
    for {set attempt 0} {$attempt < 2} {incr attempt} {
        if {![catch {open $lock {WRONLY CREAT EXCL}} channel]} {
            puts -nonewline $channel $line
            close $channel
            return
        }
        if {![file exists $lock]} {
            util::fail "cannot create the lock file [file normalize $lock]: $channel"
        }
        lassign [output::read_lock $lock] holder_run holder_pid holder_host holder_start
        if {[output::alive $holder_pid $holder_host $holder_start]} {
            util::fail "[file rootname $lock] is in use by run $holder_run (pid $holder_pid on $holder_host); its lock is $lock"
        }
        puts stderr "skleakmap: the lock $lock of run $holder_run is stale (pid $holder_pid no longer runs it): taken over"
        file delete $lock
    }
    util::fail "cannot take the lock $lock: another run took it first"
}

# The holder of a lock as {run pid host start}; a garbled lock is refused.
proc output::read_lock {lock} {
    set text [string trim [util::read_file $lock]]
    if {![regexp {^run (\S+) pid (\d+) host (\S+) start (\d+)$} $text -> run pid host start]} {
        util::fail "lock file $lock is garbled ('[string range $text 0 60]'): remove it if no skleakmap run is writing [file rootname $lock]"
    }
    return [list $run $pid $host $start]
}

# A process's start time in clock ticks since boot, "" when it is gone.
proc output::start_ticks {pid} {
    if {[catch {open /proc/$pid/stat r} channel]} {
        return ""
    }
    set text [read $channel]
    close $channel
    set fields [string range $text [string last ")" $text]+2 end]
    return [lindex $fields 19]
}

# A pid on another host is taken as alive: it cannot be looked at.
proc output::alive {pid host start} {
    if {$host ne [info hostname]} {
        return 1
    }
    return [expr {[output::start_ticks $pid] eq $start}]
}

# INTERRUPTS

# The signal handler of bin/skleakmap: ends the ngspice runs by their
# pids, removes the run folder and exits 130.
proc output::interrupted {signal} {
    variable current
    set ended [pool::stop]
    set what ""
    if {[dict size $current]} {
        set what "; run folder [dict get $current stage] removed, [dict get $current link] unchanged"
        set run [dict get $current run]
    } else {
        set run "the run"
    }
    output::abort
    puts stderr "skleakmap: $signal: $run stopped, $ended ngspice runs ended$what"
    exit 130
}
