namespace eval util {
    namespace export *
}

# Every refusal of the tool goes through here, so that the command line can
# tell the tool's own messages from a Tcl crash.
proc util::fail {msg} {
    return -code error -level 2 -errorcode {SKLEAKMAP} $msg
}

proc util::read_file {path} {
    if {![file exists $path]} {
        util::fail "file not found: $path"
    }
    if {![file readable $path]} {
        util::fail "file not readable: $path"
    }
    set f [open $path r]
    fconfigure $f -encoding utf-8
    set text [read $f]
    close $f
    return $text
}

proc util::write_file {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    fconfigure $f -encoding utf-8 -translation lf
    puts -nonewline $f $text
    close $f
    return $path
}

# Every member a finite number, or the tool's refusal naming the first that
# is not (a statistic over inf or nan is no figure).
proc util::finite_list {values what} {
    foreach v $values {
        if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
            util::fail "$what of a list holding '$v', which is not a finite number"
        }
    }
}

# Median of a non-empty list of numbers; the mean of the two middle values
# for an even count.
proc util::median {values} {
    util::finite_list $values median
    set n [llength $values]
    if {$n == 0} {
        util::fail "median of an empty list"
    }
    set s [lsort -real $values]
    if {$n % 2} {
        return [lindex $s [expr {$n / 2}]]
    }
    return [expr {([lindex $s [expr {$n/2 - 1}]] + [lindex $s [expr {$n/2}]]) / 2.0}]
}

proc util::mean {values} {
    util::finite_list $values mean
    set n [llength $values]
    if {$n == 0} {
        util::fail "mean of an empty list"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double($n)}]
}

# A number as ngspice or a file prints it: refuse anything that is not a
# finite real (nan, inf, empty, words).
proc util::real {text what} {
    if {![string is double -strict $text]} {
        util::fail "$what: '$text' is not a number"
    }
    if {[string match -nocase *nan* $text] || [string match -nocase *inf* $text]} {
        util::fail "$what: '$text' is not a finite number"
    }
    return [expr {double($text)}]
}

# Run id: the verb, the UTC time, the host and the pid, so that runs
# started in one second never share a run folder. An id asked for again in
# the same process and second takes a count after the pid. The id names
# the run in every report and committed sample, and output::run_folders
# parses it.
namespace eval util {
    variable run_ids {}
}

proc util::run_id {verb} {
    variable run_ids
    set time [clock format [clock seconds] -gmt 1 -format %Y%m%dT%H%M%SZ]
    set id "$verb-$time-[info hostname]-[pid]"
    set base $id
    for {set count 2} {$id in $run_ids} {incr count} {
        set id $base-$count
    }
    lappend run_ids $id
    return $id
}

# The cores this process may run on: its affinity list, as nproc counts.
proc util::cores {} {
    if {[file readable /proc/self/status]
        && [regexp -line {^Cpus_allowed_list:\s*(\S+)} [util::read_file /proc/self/status] -> list]} {
        set n 0
        foreach range [split $list ,] {
            if {[regexp {^(\d+)-(\d+)$} $range -> first last]} {
                incr n [expr {$last - $first + 1}]
            } elseif {[string is integer -strict $range]} {
                incr n
            } else {
                util::fail "cannot count the cores: Cpus_allowed_list '$list' of /proc/self/status"
            }
        }
        if {$n > 0} { return $n }
    }
    if {[file readable /proc/cpuinfo]} {
        set n [regexp -all -line {^processor\s*:} [util::read_file /proc/cpuinfo]]
        if {$n > 0} { return $n }
    }
    util::fail "cannot count the cores: neither /proc/self/status nor /proc/cpuinfo gives them"
}

# Edit distance of two words (insertions, deletions, substitutions).
proc util::distance {a b} {
    set la [string length $a]
    set lb [string length $b]
    set row {}
    for {set j 0} {$j <= $lb} {incr j} { lappend row $j }
    for {set i 1} {$i <= $la} {incr i} {
        set next [list $i]
        set ca [string index $a [expr {$i - 1}]]
        for {set j 1} {$j <= $lb} {incr j} {
            set cost [expr {$ca eq [string index $b [expr {$j - 1}]] ? 0 : 1}]
            lappend next [expr {min([lindex $row $j] + 1, [lindex $next end] + 1, [lindex $row [expr {$j - 1}]] + $cost)}]
        }
        set row $next
    }
    return [lindex $row end]
}

# The known words nearest to a mistyped one: those at the least distance,
# at most count of them, and none farther than a third of the word's length
# (2 edits for short words).
proc util::close_matches {word known {count 3}} {
    set limit [expr {max(2, [string length $word] / 3)}]
    set best ""
    set matches {}
    foreach k [lsort -unique $known] {
        set d [util::distance $word $k]
        if {$d > $limit} continue
        if {$best eq "" || $d < $best} {
            set best $d
            set matches [list $k]
        } elseif {$d == $best} {
            lappend matches $k
        }
    }
    return [lrange $matches 0 [expr {$count - 1}]]
}

proc util::mem_available_mb {} {
    set text [util::read_file /proc/meminfo]
    if {![regexp -line {^MemAvailable:\s+(\d+)\s+kB} $text -> kb]} {
        util::fail "/proc/meminfo has no MemAvailable line"
    }
    return [expr {$kb / 1024}]
}

# A path under the kits' folder as $PDK_ROOT/..., as reports name kit files.
proc util::relative_to_pdk {path} {
    set root [file normalize [kit::root]]
    set path [file normalize $path]
    if {[string first "$root/" $path] == 0} {
        return "\$PDK_ROOT/[string range $path [string length $root]+1 end]"
    }
    return $path
}

# Greatest common divisor of two positive integers.
proc util::gcd {a b} {
    if {$a <= 0 || $b <= 0} {
        util::fail "gcd of $a and $b: both must be positive"
    }
    while {$b} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

# A fixed sample: the first count items of a list in its configured order,
# never chosen by time, date or commit. A count past the list is refused.
proc util::fixed_sample {items count what} {
    if {![string is integer -strict $count] || $count < 1} {
        util::fail "$what: sample size '$count' is not a count of 1 or more"
    }
    if {$count > [llength $items]} {
        util::fail "$what: a sample of $count from [llength $items] items"
    }
    return [lrange $items 0 [expr {$count - 1}]]
}

# CONFIG FILES

# A config file is a Tcl script whose result is a dict. A mistake in it is
# refused as "PATH: line N: what" with no Tcl stack; keys are the entries
# the caller reads, each of which must be there. A refusal the script
# makes itself (util::fail) passes through as it is.
proc util::load_config {path {keys {}}} {
    if {![file isfile $path]} {
        util::fail "$path: no such config file"
    }
    set text [util::read_file $path]
    if {![info complete $text]} {
        lassign [util::incomplete $text] line what
        util::fail "$path: line $line: $what"
    }
    set code [catch {uplevel #0 [list source -encoding utf-8 $path]} result options]
    if {$code == 1 && [lindex [dict get $options -errorcode] 0] eq "SKLEAKMAP"} {
        return -options $options $result
    }
    if {$code == 1} {
        set pattern "\\(file \"[util::re_quote $path]\" line (\\d+)\\)"
        if {![regexp $pattern [dict get $options -errorinfo] -> line]} {
            set line [dict get $options -errorline]
        }
        util::fail "$path: line $line: [lindex [split $result \n] 0]"
    }
    if {$code != 0} {
        util::fail "$path: the script ends with [lindex {ok error return break continue} $code] instead of a dict"
    }
    if {[catch {dict size $result}]} {
        util::fail "$path: its result is not a dict of names and values: '[string range $result 0 60]'"
    }
    foreach key $keys {
        if {![dict exists $result $key]} {
            util::fail "$path: the dict has no $key"
        }
    }
    return $result
}

# Where an incomplete script goes wrong, as {line what}: the line of the
# innermost brace, bracket or quote left open. Inside braces only braces
# count, inside quotes brackets and the closing quote, and a comment runs
# to the end of its line.
proc util::incomplete {text} {
    set open {}
    set line 1
    set start 1
    set length [string length $text]
    for {set i 0} {$i < $length} {incr i} {
        set c [string index $text $i]
        set inner [lindex $open end 0]
        if {$c eq "\\"} {
            if {[string index $text [expr {$i + 1}]] eq "\n"} { incr line }
            incr i
            continue
        }
        if {$c eq "\n"} {
            incr line
        }

        # comment at the start of a command
        if {$start && $c eq "#" && $inner in {"" "\["}} {
            while {$i + 1 < $length && [string index $text [expr {$i + 1}]] ne "\n"} {
                incr i
                if {[string index $text $i] eq "\\"} {
                    if {[string index $text [expr {$i + 1}]] eq "\n"} { incr line }
                    incr i
                }
            }
            continue
        }
        if {[string is space $c]} {
            if {$c eq "\n" && $inner in {"" "\["}} { set start 1 }
            continue
        }
        set start [expr {$c eq ";" && $inner in {"" "\["}}]

        switch -- $inner {
            "\{" {
                if {$c eq "\{"} { lappend open [list $c $line] }
                if {$c eq "\}"} { set open [lrange $open 0 end-1] }
            }
            "\"" {
                if {$c eq "\["} { lappend open [list $c $line] }
                if {$c eq "\""} { set open [lrange $open 0 end-1] }
            }
            default {
                if {$c in {"\{" "\[" "\""}} {
                    lappend open [list $c $line]
                    set start [expr {$c eq "\["}]
                }
                if {$c eq "\]" && $inner eq "\["} { set open [lrange $open 0 end-1] }
            }
        }
    }
    if {![llength $open]} {
        return [list $line "the script is not complete"]
    }
    lassign [lindex $open end] kind at
    switch -- $kind {
        "\{" { set what "missing close-brace" }
        "\[" { set what "missing close-bracket" }
        default { set what "missing close-quote" }
    }
    return [list $at "$what (opened on this line)"]
}

proc util::re_quote {text} {
    return [regsub -all {[][\\.*+?(){}|^$]} $text {\\&}]
}
