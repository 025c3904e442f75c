namespace eval output {
    variable current {}
    variable last ""        ;# run folder of the last run this process began
    variable owned {}       ;# the open run's files outside its run folder
}

# RUN FOLDERS

# A run writes only in build/<verb>/<name>.<run id>/; when every step has
# passed, the symlink build/<verb>/<name> is switched to it in one rename.
# Returns the run folder.
proc output::begin {verb name run_id} {
    variable current
    variable last
    variable owned
    if {[dict size $current]} {
        util::fail "output: run [dict get $current run] is still open"
    }
    set link [file join build $verb $name]
    output::run_folders $link $run_id
    set parent [file dirname $link]
    output::writable $parent
    set lock "$link.lock"
    set channel [output::take_lock $lock $run_id]
    set current [dict create link $link lock $lock channel $channel run $run_id stage "$link.$run_id"]
    set owned {}

    # run folders left by a run that died without its lock
    set target [output::target $link]
    foreach dir [output::run_folders $link $run_id] {
        if {[file tail $dir] ne $target} {
            file delete -force $dir
        }
    }

    file mkdir [dict get $current stage]
    set last [file normalize [dict get $current stage]]
    return [dict get $current stage]
}

# The folders a run of this kind may have left: <name>.<verb part of the
# run id>-*. A run id is VERB-YYYYMMDDTHHMMSSZ-HOST-PID (util::run_id).
proc output::run_folders {link run_id} {
    if {![regexp {^(.+)-\d{8}T\d{6}Z-} $run_id -> prefix]} {
        util::fail "output: run id '$run_id' is not VERB-YYYYMMDDTHHMMSSZ-HOST-PID"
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

# The nearest folder on the way to dir that exists must be a folder and
# writable; the refusal names the first part of the path that is not.
proc output::writable {dir} {
    set probe $dir
    while {![file exists $probe]} {
        set up [file dirname $probe]
        if {$up eq $probe} break
        set probe $up
    }
    if {![file isdirectory $probe]} {
        util::fail "cannot write in $dir: [file normalize $probe] is a [file type $probe], not a folder"
    }
    if {![file writable $probe]} {
        util::fail "cannot write in [file normalize $probe]: it is read-only"
    }
    if {[catch {file mkdir $dir} message]} {
        util::fail "cannot make the folder $dir: $message"
    }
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

# Removes the run folder and the run's own files; the link and what it
# names stay as they were.
proc output::abort {} {
    variable current
    variable owned
    if {![dict size $current]} return
    foreach path $owned {
        file delete -force $path
    }
    set owned {}
    file delete -force [dict get $current stage]
    output::release
}

proc output::release {} {
    variable current
    variable owned
    if {[dict size $current]} {
        file delete [dict get $current lock]
        close [dict get $current channel]
    }
    set current {}
    set owned {}
}

# The run folder of the last run this process began, "" when it is gone.
proc output::last_folder {} {
    variable last
    if {$last ne "" && [file isdirectory $last]} {
        return $last
    }
    return ""
}

# FILES OUTSIDE THE RUN FOLDER

# A path the open run makes outside its run folder (a temporary beside a
# shared store, say). An interrupt or abort removes it; disown hands it
# over once it is complete.
proc output::own {path} {
    variable current
    variable owned
    if {![dict size $current]} {
        util::fail "output: no run is open to own $path"
    }
    lappend owned [file normalize $path]
}

proc output::disown {path} {
    variable owned
    set path [file normalize $path]
    set owned [lmap p $owned {expr {$p eq $path ? [continue] : $p}}]
}

# LOCK FILES

# The lock file holds one line, run RUN_ID pid PID host HOST start TICKS,
# where TICKS is the process's start time from /proc, and its holder keeps
# a POSIX write lock on it (Tclx flock) for the life of the run; the kernel
# drops that lock when the holder dies. A lock file is made whole beside
# the path and linked in (link(2) fails when the path exists), so a reader
# never sees it half written. A stale one is taken over only by the run
# that holds its flock, by renaming a new whole file over it, so two runs
# can never both take it. A line that names a live process on this host,
# or any process on another host, is still refused (a run of an older
# version holds no flock), and so is a garbled line, since no one can tell
# whether its run is alive. Returns the open channel that holds the lock.
proc output::take_lock {lock run_id} {
    package require Tclx
    set line "run $run_id pid [pid] host [info hostname] start [output::start_ticks [pid]]\n"
    set fresh "$lock.[pid]"
    if {[catch {open $fresh {RDWR CREAT TRUNC}} channel]} {
        util::fail "cannot create the lock file [file normalize $lock]: $channel"
    }
    flock -write $channel
    puts -nonewline $channel $line
    flush $channel

    # The holder removes the file before it closes, so a flock taken on a
    # file that is no longer at the path is let go and the path tried again.
    # Tries are counted, not timed.
    for {set attempt 0} {$attempt < 50} {incr attempt} {
        if {![catch {file link -hard $lock $fresh}]} {
            file delete $fresh
            return $channel
        }
        if {[catch {open $lock RDWR} old]} {
            continue
        }
        if {![flock -write -nowait $old]} {
            set text [string trim [read $old]]
            close $old
            if {[catch {output::parse_lock $lock $text} holder options]} {
                output::drop $channel $fresh
                return -options $options $holder
            }
            lassign $holder holder_run holder_pid holder_host holder_start

            # A stale line under someone's flock is a takeover in progress:
            # its new line is about to be renamed over the path.
            if {![output::alive $holder_pid $holder_host $holder_start]} {
                after 20
                continue
            }
            output::drop $channel $fresh
            util::fail "[file rootname $lock] is in use by run $holder_run (pid $holder_pid on $holder_host); its lock is $lock"
        }
        if {[catch {file stat $lock status}] || $status(ino) != [fstat $old ino]} {
            close $old
            continue
        }

        # the flock is ours: the line is a run that died, or one of an
        # older version
        set text [string trim [read $old]]
        if {[catch {output::parse_lock $lock $text} holder options]} {
            close $old
            output::drop $channel $fresh
            return -options $options $holder
        }
        lassign $holder holder_run holder_pid holder_host holder_start
        if {[output::alive $holder_pid $holder_host $holder_start]} {
            close $old
            output::drop $channel $fresh
            util::fail "[file rootname $lock] is in use by run $holder_run (pid $holder_pid on $holder_host); its lock is $lock"
        }
        file rename -force $fresh $lock
        close $old
        puts stderr "skleakmap: the lock $lock of run $holder_run is stale (pid $holder_pid no longer runs it): taken over"
        return $channel
    }
    output::drop $channel $fresh
    util::fail "cannot take the lock $lock: it changed hands $attempt times while this run tried"
}

proc output::drop {channel path} {
    file delete $path
    close $channel
}

# The holder of a lock as {run pid host start}; a garbled lock is refused.
# Note that a run must not read its own lock this way: closing any channel
# of the file drops the process's lock.
proc output::read_lock {lock} {
    return [output::parse_lock $lock [string trim [util::read_file $lock]]]
}

proc output::parse_lock {lock text} {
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
# pids, removes the run folder and the run's own files, and exits 130.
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
