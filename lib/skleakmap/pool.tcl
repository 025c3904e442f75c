namespace eval pool {
    variable state
    variable jobs ""    ;# --jobs of the command line; "" is the cores
}

# Workers: --jobs or the cores this process may run on, bounded by free
# memory over the job's estimate.
proc pool::workers {{mb_per_job 400}} {
    variable jobs
    set cores [expr {$jobs eq "" ? [util::cores] : $jobs}]
    set bymem [expr {max(1, [util::mem_available_mb] / $mb_per_job)}]
    return [expr {min($cores, $bymem)}]
}

proc pool::set_jobs {count} {
    variable jobs
    if {![string is integer -strict $count] || $count < 1} {
        util::fail "--jobs '$count' is not a count of 1 or more"
    }
    set jobs $count
}

# Ends every running job by its pids; returns how many jobs were ended.
proc pool::stop {} {
    variable state
    set ended 0
    foreach key [array names state pids,*] {
        foreach pid $state($key) {
            catch {exec kill -KILL $pid}
        }
        foreach pid $state($key) {
            catch {wait $pid}
        }
        unset state($key)
        incr ended
    }
    return $ended
}

# jobs: list of dicts of id and argv (each word @DIR@ becomes the worker's
# folder), and optionally files (name -> text) and copies (name -> path)
# put in the worker's folder before the start and clear (names removed
# from it first). options: done, a command called with the id and result
# of each job as it ends; before and total, the jobs counted as done and
# in all on the progress line. An error while starting or collecting a job
# (a write on a full disk) ends every running job and fails, naming it.
# Returns a dict id -> {exit code output text dir folder wall_ms}.
proc pool::run {jobs workers rundir {label jobs} {options {}}} {
    variable state
    if {$workers < 1} {
        util::fail "pool: $workers workers"
    }
    set ids {}
    foreach j $jobs {
        set id [dict get $j id]
        if {$id in $ids} {
            util::fail "pool: job id $id given twice"
        }
        lappend ids $id
    }
    array unset state
    set state(queue) $jobs
    set state(results) [dict create]
    set state(running) 0
    set state(done) [expr {[dict exists $options before] ? [dict get $options before] : 0}]
    set state(total) [expr {[dict exists $options total] ? [dict get $options total] : [llength $jobs]}]
    set state(label) $label
    set state(done_command) [expr {[dict exists $options done] ? [dict get $options done] : ""}]
    set state(error) ""
    set state(free) {}
    if {[catch {
        for {set w 0} {$w < min($workers, max(1, [llength $jobs]))} {incr w} {
            set dir [file join $rundir w$w]
            file mkdir $dir
            lappend state(free) $dir
        }
        pool::fill
    } message]} {
        pool::abort $message
    }
    while {$state(running) > 0} {
        vwait pool::state(running)
    }
    if {$state(error) ne ""} {
        util::fail "$label: $state(error)"
    }
    return $state(results)
}

proc pool::fill {} {
    variable state
    while {$state(error) eq "" && [llength $state(queue)] && [llength $state(free)]} {
        set job [lindex $state(queue) 0]
        set state(queue) [lrange $state(queue) 1 end]
        set dir [lindex $state(free) 0]
        set state(free) [lrange $state(free) 1 end]
        pool::start $job $dir
    }
}

proc pool::start {job dir} {
    variable state
    set id [dict get $job id]
    foreach name [expr {[dict exists $job clear] ? [dict get $job clear] : {}}] {
        file delete -force [file join $dir $name]
    }
    if {[dict exists $job files]} {
        dict for {name text} [dict get $job files] {
            pool::write [file join $dir $name] $text
        }
    }
    if {[dict exists $job copies]} {
        dict for {name path} [dict get $job copies] {
            if {[catch {file copy -force $path [file join $dir $name]} message]} {
                error "cannot copy $path to [file join $dir $name]: [pool::reason $message]"
            }
        }
    }
    set argv [lmap w [dict get $job argv] {string map [list @DIR@ $dir] $w}]
    # Standard error goes to a file of its own and is appended after the
    # standard output when the job ends: a message written to it mid-line
    # (ngspice's gmin-stepping notes) can then never split a printed value.
    set errfile [file join $dir $id.stderr]
    file delete -force $errfile
    if {[catch {open "|[list {*}$argv 2> $errfile]" r} ch]} {
        pool::finish $id [dict create exit -1 output "cannot start: $ch" dir $dir wall_ms 0] $dir
        pool::fill
        return
    }
    fconfigure $ch -blocking 0 -translation auto
    set state(out,$id) ""
    set state(pids,$id) [pid $ch]
    set state(channel,$id) $ch
    set state(start,$id) [clock milliseconds]
    incr state(running)
    fileevent $ch readable [list pool::readable $ch $id $dir]
}

# An error in a fileevent handler would go to bgerror and leave vwait
# waiting, so it ends the run here instead.
proc pool::readable {ch id dir} {
    if {[catch {pool::collect $ch $id $dir} message]} {
        pool::abort $message
    }
}

proc pool::collect {ch id dir} {
    variable state
    append state(out,$id) [read $ch]
    if {![eof $ch]} return
    unset state(pids,$id) state(channel,$id)
    fconfigure $ch -blocking 1
    set code 0
    if {[catch {close $ch} msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} {
            set code [lindex $ec 2]
        } elseif {[lindex $ec 0] eq "CHILDKILLED"} {
            set code -1
            append state(out,$id) "\nkilled by [lindex $ec 2]"
        } else {
            set code -1
            append state(out,$id) "\n$msg"
        }
    }
    set errfile [file join $dir $id.stderr]
    if {[file exists $errfile]} {
        set err [util::read_file $errfile]
        if {$err ne ""} {
            append state(out,$id) "\n* the standard error stream of the run follows\n$err"
        }
        file delete -force $errfile
    }
    set output $state(out,$id)
    set wall_ms [expr {[clock milliseconds] - $state(start,$id)}]
    unset state(out,$id) state(start,$id)
    pool::write [file join $dir $id.log] $output
    pool::finish $id [dict create exit $code output $output dir $dir wall_ms $wall_ms] $dir
    pool::fill
    incr state(running) -1
}

# A job's result: recorded, passed to the done command, counted.
proc pool::finish {id result dir} {
    variable state
    dict set state(results) $id $result
    if {$state(done_command) ne ""} {
        {*}$state(done_command) $id $result
    }
    incr state(done)
    puts stderr "skleakmap: $state(label): $state(done) of $state(total) done"
    lappend state(free) $dir
}

# Ends the run on an error: every running job is ended by its pids and its
# channel closed, and vwait returns.
proc pool::abort {message} {
    variable state
    if {$state(error) eq ""} {
        set state(error) $message
    }
    foreach key [array names state channel,*] {
        set id [string range $key 8 end]
        fileevent $state($key) readable {}
        foreach pid $state(pids,$id) {
            catch {exec kill -KILL $pid}
        }
        catch {fconfigure $state($key) -blocking 1}
        catch {close $state($key)}
        unset state($key) state(pids,$id)
    }
    set state(queue) {}
    set state(running) 0
}

# A file write that names its path when it fails.
proc pool::write {path text} {
    if {[catch {util::write_file $path $text} message]} {
        error "cannot write $path: [pool::reason $message]"
    }
}

# The system's reason at the end of a Tcl file error.
proc pool::reason {message} {
    if {[regexp {: ([^:]+)$} $message -> why]} {
        return $why
    }
    return $message
}

# The job list as GNU parallel input: one shell command a line.
proc pool::parallel_lines {jobs rundir} {
    set out {}
    foreach j $jobs {
        set dir [file join $rundir [dict get $j id]]
        set argv [lmap w [dict get $j argv] {string map [list @DIR@ $dir] $w}]
        lappend out [join [lmap w $argv {
            if {[regexp {^[A-Za-z0-9_./=+:-]+$} $w]} { set w } else { format '%s' [string map {' '\\''} $w] }
        }] " "]
    }
    return [join $out \n]
}
