namespace eval cli {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # VERB TABLE
    # verb words, arguments, options (name kind help), summary, handler.
    # Option kinds: flag, text, file, count, real.
    variable verbs {
        {cells} {[CELL ...]} {
            {corner text "corner as the kit names it (default tt_025C_1v80)"}
            {kit text "process kit under $PDK_ROOT (default sky130A)"}
            {output text "output under build/cells (default: the corner, or CORNER-named for cells named here)"}
            {publish flag "copy the written Liberty and the reports into liberty/ and reports/"}
            {jobs count "ngspice runs at once (default: the cores this process may use)"}
        } "per-state leakage Liberty of kit cells: the configured list and the UC2 design's kinds, or the cells named" run::verb_cells
        {compare liberty} {} {
            {lib file "Liberty to read back (default: the written library)"}
            {gmin real "one gmin for every cell (default: each cell's own from the cells run)"}
            {corner text "corner"}
            {kit text "process kit"}
            {publish flag "copy the report into reports/"}
            {jobs count "ngspice runs at once"}
        } "a Liberty read back against direct ngspice runs of each state" run::verb_compare_liberty
        {compare opensta} {} {
            {lib file "Liberty to check (default: the written library)"}
            {gmin real "one gmin for every cell (default: each cell's own)"}
            {corner text "corner"}
            {kit text "process kit"}
            {publish flag "copy the report into reports/"}
            {jobs count "ngspice runs at once"}
        } "OpenSTA report_power of each state under set_case_analysis against direct runs" run::verb_compare_opensta
        {compare yosys} {} {
            {lib file "Liberty to map with (default: the written library)"}
            {corner text "corner"}
            {pending file "pending list that may hold the written library's failure (default signoff/pending)"}
        } "Yosys maps designs/mapcheck.v with the Liberty alone (abc -script +strash;amap;)" run::verb_compare_yosys
        {compare kit-timing} {} {
            {lib file "Liberty to read beside the kit's (default: the written library)"}
            {gmin real "one gmin for every cell (default: each cell's own)"}
            {corner text "corner"}
            {kit text "process kit"}
            {jobs count "ngspice runs at once"}
        } "the kit's timing and our leakage in one OpenSTA run, with no warning" run::verb_compare_kit_timing
        {compare a5} {} {
            {corner text "corner"}
            {kit text "process kit"}
            {pending file "pending list (default signoff/pending)"}
        } "A5: median error per cell against the kit's when groups, on the written library" run::verb_compare_a5
        {compare gmin} {} {
            {corner text "corner"}
        } "signoff's gmin against the smallest gmin the cells run chose" run::verb_compare_gmin
        {compare a2} {} {} "A2: the tile Monte Carlo against the estimator, from the last tile run" run::verb_compare_a2
        {compare a3} {} {} "A3: the polar single integral against the rectangular double integral" run::verb_compare_a3
        {compare handworked} {} {} "the estimator's hand-worked cases" run::verb_compare_handworked
        {compare estimator} {} {
            {publish flag "copy the report into reports/"}
        } "the estimator's report: A3, hand-worked cases, timing" run::verb_compare_estimator
        {compare variation} {} {
            {publish flag "copy the report into reports/"}
            {jobs count "ngspice runs at once"}
        } "the kit's statistics and the shift mechanism against second simulations" run::verb_compare_variation
        {bitcell} {} {
            {publish flag "copy the report into reports/"}
            {jobs count "ngspice runs at once"}
        } "the bitcell per stored state, nominal and under variation" run::verb_bitcell
        {tile} {} {
            {rows count "rows of the tile"}
            {cols count "columns of the tile"}
            {samples count "Monte Carlo samples"}
            {seed count "seed of the draws"}
            {publish flag "copy the report into reports/"}
            {jobs count "ngspice runs at once"}
        } "the bitcell tile: A1 nominal and the Monte Carlo for A2" run::verb_tile
        {macro survey} {} {
            {publish flag "copy the report into reports/"}
        } "the SRAM macros installed, the smallest-macro rule, the chosen macro's census" run::verb_macro_survey
        {macro direct} {} {
            {full flag "every mode, clock and pattern, the drift and the long-time level"}
            {corner text "corner"}
            {publish flag "copy the report into reports/ (with --full only)"}
            {jobs count "ngspice runs at once"}
        } "the smallest macro's direct runs by hold and release" run::verb_macro_direct
        {macro model} {} {
            {full flag "every mode, clock and pattern, and A1 on every combination of the mode pins at every held-out point"}
            {corner text "corner"}
            {publish flag "copy the reports and the candidate Liberty into reports/ and liberty/"}
            {jobs count "ngspice runs at once"}
        } "the smallest macro's leakage model per mode, its grid by the grid rule, A1, the array item and its candidate Liberty" run::verb_macro_model
        {macro regions} {} {
            {corner text "corner"}
            {publish flag "copy the report into reports/"}
        } "the smallest macro's regions from the kit's layout, against its census and beside the last macro model run's leakage per block" run::verb_macro_regions
        {macro sigma} {} {
            {corner text "corner"}
            {publish flag "copy the report into reports/ and the side file into liberty/"}
            {jobs count "ngspice runs at once"}
        } "the smallest macro's leakage mean and sigma per mode: its in-situ states under variation and the estimator by region, with the side file" run::verb_macro_sigma
        {macro form} {} {
            {full flag "the named run: the present and the cut form at every point of the check, the report and its data"}
            {corner text "corner"}
            {publish flag "copy the report and its data into reports/ (with --full only)"}
            {jobs count "ngspice runs at once"}
        } "the cut form of a whole-macro run against the present form, at the CI points or with --full everywhere" run::verb_macro_form
        {compare macro-a1} {} {
            {corner text "corner"}
            {pending file "pending list (default signoff/pending)"}
        } "the macro model's scan between grid points, A1 of every written mode at held-out and worst scan points, and the array item, from the last macro model run" run::verb_compare_macro_a1
        {compare macro-liberty} {} {
            {lib file "macro Liberty to read back (default: the last macro model run's candidate)"}
            {corner text "corner"}
        } "the macro Liberty read back against the direct runs of each when" run::verb_compare_macro_liberty
        {compare macro-opensta} {} {
            {lib file "macro Liberty to check (default: the last macro model run's candidate)"}
            {corner text "corner"}
        } "OpenSTA report_power of each macro mode under set_case_analysis against its direct run" run::verb_compare_macro_opensta
        {estimate} {CONFIG} {} "the random-gate estimator alone on a Tcl config file" run::verb_estimate
        {help} {[VERB]} {} "this text, or one verb's" cli::help
    }
}

# ERRORS

# A mistake on the command line: one line, exit 2.
proc cli::usage_error {msg} {
    return -code error -level 1 -errorcode {SKLEAKMAP USAGE} $msg
}

# Runs argv as bin/skleakmap does and returns its exit code. Every failure
# is one line on stderr: a usage error exits 2, the tool's own refusals and
# the system's errors exit 1. Anything else is a fault of the tool, whose
# Tcl stack goes to a log that the line names.
proc cli::run {argv} {
    set code [catch {cli::main $argv} result options]
    if {$code == 0} {
        return $result
    }
    set message [lindex [split [string trim $result] \n] 0]
    switch -glob -- [dict get $options -errorcode] {
        {SKLEAKMAP USAGE} {
            puts stderr "skleakmap: $message"
            return 2
        }
        SKLEAKMAP* - {POSIX *} {
            puts stderr "skleakmap: $message"
            return 1
        }
    }
    set log [cli::crash_log $argv [dict get $options -errorinfo]]
    puts stderr "skleakmap: internal error: $message (Tcl stack in $log)"
    return 1
}

# Writes the Tcl stack of a fault to the run folder of the failed run, or
# to build/logs when no run folder stands, else to a temp file. Returns
# the log's path, relative to the project when it lies inside it.
proc cli::crash_log {argv stack} {
    variable root
    set text "skleakmap [join $argv { }]\n\n$stack\n"
    set folder [output::last_folder]
    set tries {}
    if {$folder ne ""} {
        lappend tries [file join $folder internal_error.log]
    }
    set time [clock format [clock seconds] -gmt 1 -format %Y%m%dT%H%M%SZ]
    lappend tries [file join $root build logs internal_error-$time-[pid].log]
    foreach path $tries {
        if {![catch {util::write_file $path $text}]} {
            return [cli::shown_path $path]
        }
    }
    if {![catch {file tempfile path skleakmap-internal_error-} channel]} {
        puts -nonewline $channel $text
        close $channel
        return $path
    }
    return "no log: neither [join $tries { nor }] nor a temp file could be written"
}

proc cli::shown_path {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root]+1 end]
    }
    return $path
}

# VERBS

# Options every verb but help takes.
proc cli::global_options {} {
    return {{fresh flag "run every ngspice deck again, not taking it from the run cache (build/cache), and store the new results"}}
}

proc cli::entries {} {
    variable verbs
    set out {}
    foreach {words arguments options summary handler} $verbs {
        if {$words ne "help"} {
            lappend options {*}[cli::global_options]
        }
        lappend out [dict create words $words arguments $arguments options $options \
                         summary $summary handler $handler]
    }
    return $out
}

# The entry that argv names and the rest of argv, or a usage error naming
# the word that matches no verb.
proc cli::find {argv} {
    set entries [cli::entries]
    set firsts [lsort -unique [lmap entry $entries {lindex [dict get $entry words] 0}]]
    set first [lindex $argv 0]
    if {$first eq ""} {
        cli::usage_error "no verb given; 'skleakmap help' lists the verbs"
    }
    if {$first ni $firsts} {
        set close [util::close_matches $first $firsts]
        cli::usage_error "unknown verb '$first'[cli::close_text $close]; 'skleakmap help' lists the verbs"
    }
    set seconds [lmap entry $entries {
        expr {[lindex [dict get $entry words] 0] eq $first && [llength [dict get $entry words]] == 2 ? [lindex [dict get $entry words] 1] : [continue]}
    }]
    if {![llength $seconds]} {
        foreach entry $entries {
            if {[dict get $entry words] eq [list $first]} {
                return [list $entry [lrange $argv 1 end]]
            }
        }
    }
    set second [lindex $argv 1]
    if {$second eq "" || $second in {--help -h}} {
        if {$second ne ""} {
            return [list [dict create words [list $first] help_only 1] {}]
        }
        cli::usage_error "$first needs one of: [join $seconds {, }]"
    }
    if {$second ni $seconds} {
        set close [util::close_matches $second $seconds]
        cli::usage_error "unknown $first '$second'[cli::close_text $close]; one of: [join $seconds {, }]"
    }
    foreach entry $entries {
        if {[dict get $entry words] eq [list $first $second]} {
            return [list $entry [lrange $argv 2 end]]
        }
    }
}

proc cli::close_text {close} {
    if {![llength $close]} {
        return ""
    }
    return " (did you mean [join $close { or }]?)"
}

# Options and words of one verb. Returns {options words}; options is a
# dict name -> value (flags -> 1).
proc cli::parse {entry argv} {
    set verb [join [dict get $entry words] " "]
    set kinds [dict create]
    foreach option [dict get $entry options] {
        lassign $option name kind
        dict set kinds $name $kind
    }
    set options [dict create]
    set words {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set word [lindex $argv $i]
        if {$word in {--help -h}} {
            dict set options help 1
            continue
        }
        if {![string match --* $word]} {
            lappend words $word
            continue
        }
        set name [string range $word 2 end]
        if {[regexp {^([^=]+)=(.*)$} $name -> name value]} {
            set inline 1
        } else {
            set inline 0
        }
        if {![dict exists $kinds $name]} {
            set close [util::close_matches --$name [lmap n [dict keys $kinds] {format --%s $n}]]
            cli::usage_error "$verb: unknown option '--$name'[cli::close_text $close][expr {[dict size $kinds] ? "; options: [join [lmap n [dict keys $kinds] {format --%s $n}] {, }]" : "; it takes no options"}]"
        }
        set kind [dict get $kinds $name]
        if {$kind eq "flag"} {
            if {$inline} {
                cli::usage_error "$verb: --$name takes no value"
            }
            dict set options $name 1
            continue
        }
        if {!$inline} {
            incr i
            if {$i >= [llength $argv]} {
                cli::usage_error "$verb: option --$name needs a value"
            }
            set value [lindex $argv $i]
        }
        dict set options $name [cli::value $verb $name $kind $value]
    }
    cli::check_words $entry $words
    return [list $options $words]
}

proc cli::value {verb name kind value} {
    switch -- $kind {
        count {
            if {![string is integer -strict $value] || $value < 1} {
                cli::usage_error "$verb: --$name '$value' is not a count of 1 or more"
            }
        }
        real {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                cli::usage_error "$verb: --$name '$value' is not a number"
            }
            if {$value <= 0} {
                cli::usage_error "$verb: --$name '$value' is not above zero"
            }
        }
        file {
            if {![file isfile $value]} {
                cli::usage_error "$verb: --$name: no file '$value'"
            }
            set value [cli::path $value]
        }
        text {
            if {$value eq "" || [string match -* $value]} {
                cli::usage_error "$verb: --$name needs a value, not '$value'"
            }
        }
    }
    return $value
}

# A path given on the command line, made to hold after the tool changes to
# its own folder: relative to that folder when it lies inside it, else
# absolute. Links in it are kept, not resolved.
proc cli::path {value} {
    variable root
    set absolute [file join [pwd] $value]
    set parts [file split $absolute]
    set clean {}
    foreach part $parts {
        if {$part eq "."} continue
        if {$part eq ".." && [llength $clean] > 1} {
            set clean [lrange $clean 0 end-1]
            continue
        }
        lappend clean $part
    }
    set absolute [file join {*}$clean]
    if {[string first $root/ $absolute] == 0} {
        return [string range $absolute [string length $root]+1 end]
    }
    return $absolute
}

proc cli::check_words {entry words} {
    set verb [join [dict get $entry words] " "]
    set arguments [dict get $entry arguments]
    if {$arguments eq ""} {
        if {[llength $words]} {
            cli::usage_error "$verb: unexpected word '[lindex $words 0]'; it takes [expr {[llength [dict get $entry options]] ? "only options" : "nothing"}]"
        }
    } elseif {$arguments eq "CONFIG"} {
        if {[llength $words] != 1} {
            cli::usage_error "$verb: needs one CONFIG file, got [llength $words] words"
        }
    } elseif {$arguments eq {[VERB]}} {
        return
    }
}

# HELP

proc cli::usage_line {entry} {
    set line "skleakmap [join [dict get $entry words] { }]"
    if {[dict get $entry arguments] ne ""} {
        append line " [dict get $entry arguments]"
    }
    foreach option [dict get $entry options] {
        lassign $option name kind
        append line [expr {$kind eq "flag" ? " \[--$name\]" : " \[--$name [string toupper [expr {$kind eq "text" ? "value" : $kind}]]\]"}]
    }
    return $line
}

proc cli::help_text {{words {}}} {
    set entries [cli::entries]
    if {![llength $words]} {
        set lines {"usage:"}
        foreach entry $entries {
            lappend lines "  [cli::usage_line $entry]"
        }
        lappend lines "" "'skleakmap help VERB' or 'skleakmap VERB --help' describes one verb. Exit 0 on success, 1 on a failed run or check, 2 on a usage error, 130 on an interrupt."
        return [join $lines \n]
    }
    set matching [lmap entry $entries {
        expr {[lrange [dict get $entry words] 0 [llength $words]-1] eq $words ? $entry : [continue]}
    }]
    if {![llength $matching]} {
        cli::find $words
        cli::usage_error "no verb '[join $words { }]'"
    }
    set lines {}
    foreach entry $matching {
        lappend lines [cli::usage_line $entry] "  [dict get $entry summary]"
        foreach option [dict get $entry options] {
            lassign $option name kind help
            lappend lines [format "    --%-10s %s" $name $help]
        }
        lappend lines ""
    }
    return [string trimright [join $lines \n]]
}

proc cli::help {options words} {
    puts [cli::help_text $words]
    return 0
}

# MAIN

# Runs argv; returns the exit code. A usage error is raised with errorcode
# {SKLEAKMAP USAGE}.
proc cli::main {argv} {
    variable root
    if {[lindex $argv 0] in {--help -h}} {
        set argv [list help {*}[lrange $argv 1 end]]
    }
    lassign [cli::find $argv] entry rest
    if {[dict exists $entry help_only]} {
        puts [cli::help_text [dict get $entry words]]
        return 0
    }
    lassign [cli::parse $entry $rest] options words
    if {[dict exists $options help]} {
        puts [cli::help_text [dict get $entry words]]
        return 0
    }
    if {[dict get $entry arguments] eq "CONFIG"} {
        set words [list [cli::path [lindex $words 0]]]
    }
    cd $root
    if {[dict exists $options jobs]} {
        pool::set_jobs [dict get $options jobs]
    }
    if {[dict exists $options fresh]} {
        cache::set_fresh 1
    }
    set code [[dict get $entry handler] $options $words]
    if {$code eq ""} {
        set code 0
    }
    return $code
}
