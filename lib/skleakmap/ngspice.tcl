# ngspice.tcl - runs ngspice in batch with one thread in its own run folder
# and reads what it printed. A run fails on a missing, repeated or unparsed
# value, an ngspice error line, a non-zero exit or a transient-op fallback
# note; no value is ever defaulted.

namespace eval ngspice {
    variable exe ngspice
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
    if {[regexp -nocase {could not find a valid modelname|unknown (subckt|model)|singular matrix|timestep too small|simulation interrupted|iteration limit reached|no convergence} $line]} { return 1 }
    # ngspice falls back to a transient op when op fails, and says so only
    # in a Note; the landing of such a run is not a DC operating point.
    if {[regexp -nocase {transient op} $line]} { return 1 }
    return 0
}

# Parse a run's output. exit is the process's exit code; expected is the
# list of names (lower case) that must each be printed once as a number.
# Returns a dict name -> value.
proc ngspice::parse {output exit expected where} {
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

# Run decks through the pool, one run folder a worker, and parse each.
# texts: id -> deck text; expect: id -> expected names; spinit: the
# .spiceinit text. Returns id -> {vals DICT where DECKPATH}.
proc ngspice::run_decks {texts expect spinit rundir label} {
    set jobs {}
    dict for {id text} $texts {
        lappend jobs [dict create id $id argv [ngspice::argv $id.sp] \
                          files [dict create .spiceinit $spinit $id.sp $text]]
    }
    set res [pool::run $jobs [pool::workers] $rundir $label]
    set out [dict create]
    dict for {id text} $texts {
        set r [dict get $res $id]
        set where "[dict get $r dir]/$id.sp"
        dict set out $id [dict create where $where \
            vals [ngspice::parse [dict get $r output] [dict get $r exit] [dict get $expect $id] $where]]
    }
    return $out
}
