namespace eval ngspice {
    variable exe ngspice
    variable run_id ""      ;# the verb's run, recorded with each deck it stores
    variable finished       ;# id -> result, filled as the pool's runs end
}

# The command line of one run: one thread (OMP_NUM_THREADS=1 here,
# num_threads=1 in the deck), batch mode, started in the run folder (the
# pool puts the worker's folder in place of @DIR@).
proc ngspice::argv {deck {dir @DIR@}} {
    variable exe
    return [list env -C $dir OMP_NUM_THREADS=1 $exe -b $deck]
}

# The .spiceinit of a run folder: the kit's start-up lines.
proc ngspice::spiceinit {lines} {
    return "[join [concat {{* skleakmap run folder: the kit's ngspice start-up lines}} $lines] \n]\n"
}

# Lines of ngspice output that void a run.
proc ngspice::fatal_line {line} {
    if {[regexp -nocase {^\s*(\*\*\s*)?(error|fatal)\M} $line]} { return 1 }
    if {[regexp -nocase {\merror\s*(on line|:)} $line]} { return 1 }
    if {[regexp -nocase {could not find a valid modelname|unknown (subckt|model)|singular matrix|simulation interrupted} $line]} { return 1 }
    return [ngspice::unconverged_line $line]
}

# ngspice's own lines for a solution that was not found within the
# iteration limits. When op fails, ngspice falls back to a transient op
# and says so only in a Note; the landing of such a run is not a DC
# operating point either.
proc ngspice::unconverged_line {line} {
    return [regexp -nocase {gmin stepping failed|source stepping failed|iteration limit reached|timestep too small|no convergence|transient op} $line]
}

# The iteration limits a deck sets on its .option lines, as one text.
proc ngspice::limits {text} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.options?\s} $line]} continue
        foreach word [regexp -all -inline -nocase {\m(?:itl[1-6]|gminsteps|srcsteps)\s*=\s*\S+} $line] {
            lappend found [string map {" " ""} [string tolower $word]]
        }
    }
    if {![llength $found]} {
        return "none set in the deck"
    }
    return [join $found " "]
}

# Parse a run's output. exit is the process's exit code; expected is the
# list of names (lower case) that must each be printed once as a number;
# limits names the deck's iteration limits in the message of a run that
# did not converge. Returns a dict name -> value.
proc ngspice::parse {output exit expected where {limits ""}} {
    set unconverged {}
    foreach line [split $output \n] {
        set line [string trim $line]
        if {[ngspice::unconverged_line $line] && $line ni $unconverged} {
            lappend unconverged $line
        }
    }
    if {[llength $unconverged]} {
        set under [expr {$limits eq "" ? "" : " ($limits)"}]
        util::fail "$where: no solution within the iteration limits$under: [join [lrange $unconverged 0 5] {; }]"
    }
    set n 0
    foreach line [split $output \n] {
        incr n
        if {[ngspice::fatal_line $line]} {
            util::fail "$where: ngspice line $n: [string trim $line]"
        }
    }
    if {$exit != 0} {
        util::fail "$where: ngspice exited with code $exit"
    }
    set want [dict create]
    foreach name $expected {
        dict set want [string tolower $name] 1
    }
    set values [dict create]
    foreach line [split $output \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$} $line -> name value]} continue
        set name [string tolower $name]
        if {![dict exists $want $name]} continue
        if {[dict exists $values $name]} {
            util::fail "$where: $name printed twice"
        }
        dict set values $name [util::real $value "$where: $name"]
    }
    set missing {}
    foreach name [dict keys $want] {
        if {![dict exists $values $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        util::fail "$where: ngspice printed no value for [join [lrange $missing 0 4] {, }][expr {[llength $missing] > 5 ? " and [expr {[llength $missing] - 5}] more" : ""}]"
    }
    return $values
}

# THE DECK RUNNER

# Every deck of every verb runs here: through the pool, one run folder a
# worker, each deck looked up in the run cache first and stored there when
# every reading parsed.
# decks: list of dicts of
#   id      the deck's name (ID.sp in the run folder)
#   text    the deck
#   names   the readings it must print
#   files   optional, name -> {text TEXT} or {copy PATH}, put in the run
#           folder beside the deck
#   keep    optional, files the run writes that are kept with its readings
# settings: label, rundir, spinit (the .spiceinit text), and optionally
# run (the run id recorded with a stored deck), workers, or mb (one run's
# memory, for the worker count).
# Returns id -> dict of vals output exit dir deck (its path) wall_s cached
# run (the run id that made it) key kept (name -> path); a deck that failed
# has error (one line) and no vals.
proc ngspice::run {decks settings} {
    variable run_id
    set label [dict get $settings label]
    set spinit [dict get $settings spinit]
    set run [expr {[dict exists $settings run] ? [dict get $settings run] : $run_id}]
    if {$run eq ""} {
        set run "no run id"
    }
    cache::forget

    # keys and hits
    set out [dict create]
    set plan [dict create]
    set first [dict create]
    set jobs {}
    set hits 0
    foreach deck $decks {
        set id [dict get $deck id]
        if {[dict exists $plan $id]} {
            util::fail "$label: deck id $id given twice"
        }
        set files [expr {[dict exists $deck files] ? [dict get $deck files] : {}}]
        set keep [expr {[dict exists $deck keep] ? [dict get $deck keep] : {}}]
        set key [cache::key [dict get $deck text] [dict get $deck names] $spinit $files $keep]
        dict set plan $id [dict merge $deck [dict create key $key files $files keep $keep]]
        set hit [expr {$cache::fresh ? "" : [cache::load $key [dict get $deck names] $keep]}]
        if {$hit ne ""} {
            dict set out $id [dict merge $hit [dict create exit 0 cached 1 key $key]]
            cache::log $label $id $key hit
            incr hits
            puts stderr "skleakmap: $label: $hits of [llength $decks] done"
            continue
        }
        if {[dict exists $first $key]} {
            continue
        }
        dict set first $key $id
        set texts [dict create .spiceinit $spinit $id.sp [dict get $deck text]]
        set copies [dict create]
        dict for {name how} $files {
            lassign $how kind what
            if {$kind eq "copy"} {
                dict set copies $name $what
            } else {
                dict set texts $name $what
            }
        }
        lappend jobs [dict create id $id argv [ngspice::argv $id.sp] files $texts copies $copies clear $keep]
    }

    # the runs, each stored as it ends
    if {[llength $jobs]} {
        if {[dict exists $settings workers]} {
            set workers [dict get $settings workers]
        } else {
            set workers [pool::workers {*}[expr {[dict exists $settings mb] ? [dict get $settings mb] : ""}]]
        }
        variable finished [dict create]
        pool::run $jobs $workers [dict get $settings rundir] $label \
            [dict create before $hits total [llength $decks] done [list ngspice::collected $label $run $plan]]
        set out [dict merge $out $finished]
    }

    # a deck whose key another deck of this call ran
    foreach deck $decks {
        set id [dict get $deck id]
        if {[dict exists $out $id]} continue
        set key [dict get $plan $id key]
        set done [dict get $out [dict get $first $key]]
        if {[dict exists $done error]} {
            dict set out $id $done
            cache::log $label $id $key failed
            continue
        }
        set hit [cache::load $key [dict get $deck names] [dict get $plan $id keep]]
        if {$hit eq ""} {
            util::fail "$label: deck $id: the entry [cache::entry $key] of deck [dict get $first $key] is gone"
        }
        dict set out $id [dict merge $hit [dict create exit 0 cached 1 key $key]]
        cache::log $label $id $key hit
        incr hits
    }
    puts stderr "skleakmap: $label: [llength $decks] decks, $hits from the run cache, [llength $jobs] run"
    return $out
}

# The pool's done command: parse a run, store it when every reading
# parsed, log it.
proc ngspice::collected {label run plan id result} {
    variable finished
    set deck [dict get $plan $id]
    set key [dict get $deck key]
    set dir [dict get $result dir]
    set where [file join $dir $id.sp]
    set wall_s [format %.1f [expr {[dict get $result wall_ms] / 1000.0}]]
    set one [dict create output [dict get $result output] exit [dict get $result exit] dir $dir deck $where \
        wall_s $wall_s cached 0 run $run key $key kept [dict create]]
    set failed [catch {
        set vals [ngspice::parse [dict get $result output] [dict get $result exit] [dict get $deck names] $where \
            [ngspice::limits [dict get $deck text]]]
        foreach name [dict get $deck keep] {
            if {![file isfile [file join $dir $name]]} {
                util::fail "$where: the run wrote no $name"
            }
        }
    } message options]
    if {$failed} {
        if {[dict get $options -errorcode] ne "SKLEAKMAP"} {
            return -options $options $message
        }
        dict set one error $message
        dict set finished $id $one
        cache::log $label $id $key failed $wall_s
        return
    }
    set kept [dict create]
    foreach name [dict get $deck keep] {
        dict set kept $name [file join $dir $name]
    }
    lassign [cache::store $key [dict get $deck text] [dict get $result output] $vals $wall_s $run $kept] entry stored
    foreach name [dict get $deck keep] {
        dict set one kept $name [file join $entry $name]
    }
    dict set one vals $vals
    dict set finished $id $one
    cache::log $label $id $key [expr {$stored ? "stored" : "run"}] $wall_s
}

# The strict form: every deck must pass, the first that failed fails the
# call. texts: id -> deck text; expect: id -> expected names; spinit: the
# .spiceinit text; files: id -> the files placed beside that deck (as
# ngspice::run takes them). Returns id -> {vals DICT where DECKPATH ...} as
# ngspice::run gives it.
proc ngspice::run_decks {texts expect spinit rundir label {files {}}} {
    set decks [lmap {id text} $texts {
        dict create id $id text $text names [dict get $expect $id] \
            files [expr {[dict exists $files $id] ? [dict get $files $id] : {}}]
    }]
    set res [ngspice::run $decks [dict create label $label rundir $rundir spinit $spinit]]
    foreach id [dict keys $texts] {
        if {[dict exists $res $id error]} {
            util::fail [dict get $res $id error]
        }
        dict set res $id where [dict get $res $id deck]
    }
    return $res
}
