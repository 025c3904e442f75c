# util.tcl - small helpers shared by the parts: file I/O, errors, statistics.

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

# Run id: the verb, the UTC time and the host; it names the run in every
# report and committed sample.
proc util::run_id {verb} {
    set t [clock format [clock seconds] -gmt 1 -format %Y%m%dT%H%M%SZ]
    return "$verb-$t-[info hostname]"
}

proc util::cores {} {
    if {[file readable /proc/cpuinfo]} {
        set n [regexp -all -line {^processor\s*:} [util::read_file /proc/cpuinfo]]
        if {$n > 0} { return $n }
    }
    util::fail "cannot count the cores: /proc/cpuinfo has no processor line"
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
