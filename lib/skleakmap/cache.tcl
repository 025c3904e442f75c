namespace eval cache {
    variable version "skleakmap run cache 1"
    # SKLEAKMAP_CACHE moves the store, so that tests and signoff's fault
    # builds (which run in a copy of the project) can name one of their own.
    variable dir [file normalize [expr {[info exists ::env(SKLEAKMAP_CACHE)] && $::env(SKLEAKMAP_CACHE) ne ""
        ? $::env(SKLEAKMAP_CACHE) : [file join [file dirname [info script]] .. .. build cache]}]]
    variable fresh 0        ;# --fresh: look nothing up, store every new result
    variable stored 0       ;# entries written by this process, for temporary names
    variable kit_hashes     ;# path -> sha256, kit files, once a process
    variable kit_reach      ;# path,section -> reached includes, kit files
    variable call_hashes    ;# path -> sha256, other files, once a runner call
    variable call_reach
    variable engine ""      ;# ngspice -v, once a process
    variable reader ""      ;# hash of the code that reads a run, once a process
    array set kit_hashes {}
    array set kit_reach {}
    array set call_hashes {}
    array set call_reach {}
}

proc cache::set_dir {path} {
    variable dir
    set dir [file normalize $path]
}

proc cache::set_fresh {on} {
    variable fresh
    set fresh [expr {$on ? 1 : 0}]
}

# Hashes of files other than the kit's are taken again on each runner call.
proc cache::forget {} {
    variable call_hashes
    variable call_reach
    array unset call_hashes
    array unset call_reach
}

# HASHES

proc cache::text_hash {text} {
    return [lindex [exec sha256sum << $text] 0]
}

proc cache::in_kit {path} {
    if {[catch {kit::root} root]} {
        return 0
    }
    return [string match [file normalize $root]/* $path]
}

# sha256 of files by path, one sha256sum for every file not yet hashed.
proc cache::file_hashes {paths} {
    variable kit_hashes
    variable call_hashes
    set todo {}
    foreach path $paths {
        if {![info exists kit_hashes($path)] && ![info exists call_hashes($path)] && $path ni $todo} {
            lappend todo $path
        }
    }
    if {[llength $todo]} {
        if {[catch {exec sha256sum -- {*}$todo} lines]} {
            util::fail "run cache: sha256sum of [join $todo {, }] failed: $lines"
        }
        foreach line [split $lines \n] path $todo {
            if {![regexp {^\\?([0-9a-f]{64})\s} $line -> hash]} {
                util::fail "run cache: sha256sum gave no hash for $path: '$line'"
            }
            if {[cache::in_kit $path]} {
                set kit_hashes($path) $hash
            } else {
                set call_hashes($path) $hash
            }
        }
    }
    return [lmap path $paths {
        expr {[info exists kit_hashes($path)] ? $kit_hashes($path) : $call_hashes($path)}
    }]
}

proc cache::engine {} {
    variable engine
    if {$engine eq ""} {
        if {[catch {exec $ngspice::exe -v 2>@1} text]} {
            util::fail "run cache: '$ngspice::exe -v' did not run: $text"
        }
        set engine [string trim $text]
    }
    return $engine
}

# A stored run's readings are what the reader made of its output, so a
# change to the reader (a planted bug in a copy, say) must change the keys.
proc cache::reader {} {
    variable reader
    if {$reader eq ""} {
        set code {}
        foreach name {ngspice::parse ngspice::fatal_line ngspice::unconverged_line util::real} {
            lappend code [list $name [info args $name] [info body $name]]
        }
        set reader [cache::text_hash [join $code \n]]
    }
    return $reader
}

# FILES A DECK REACHES

# The include and library calls of SPICE text: {word path section} each,
# word .include or .lib. section "" takes the text whole; otherwise only
# the lines between .lib SECTION and its .endl.
proc cache::calls {text section} {
    set out {}
    set inside [expr {$section eq ""}]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![regexp -nocase {^\.(inc\w*|lib|endl)(\s+(.*))?$} $line -> word - rest]} continue
        set word [string tolower $word]
        set words [cache::words $rest]
        if {$word eq "endl"} {
            if {$section ne ""} { set inside 0 }
            continue
        }
        if {$word eq "lib" && [llength $words] == 1} {
            # a section of this library begins
            if {$section ne "" && [string equal -nocase [lindex $words 0] $section]} {
                set inside 1
            }
            continue
        }
        if {!$inside || ![llength $words]} continue
        if {$word eq "lib"} {
            lappend out [list .lib [lindex $words 0] [lindex $words 1]]
        } else {
            lappend out [list .include [lindex $words 0] ""]
        }
    }
    return $out
}

# Words of a SPICE line's arguments, a quoted path as one word.
proc cache::words {text} {
    set out {}
    foreach {all double single bare} [regexp -all -inline {"([^"]*)"|'([^']*)'|(\S+)} $text] {
        lappend out [expr {$double ne "" ? $double : ($single ne "" ? $single : $bare)}]
    }
    return $out
}

# Where ngspice finds a called file: an absolute path as it is; a relative
# one beside the calling file, then in the run folder (files placed
# there: name -> {text TEXT} | {copy PATH}). Returns {kind where}: kind is
# path, placed (a file name of the run folder) or missing.
proc cache::resolve {name from files} {
    if {[file pathtype $name] eq "absolute"} {
        return [expr {[file isfile $name] ? [list path [file normalize $name]] : [list missing $name]}]
    }
    if {$from ne ""} {
        set beside [file join [file dirname $from] $name]
        if {[file isfile $beside]} {
            return [list path [file normalize $beside]]
        }
    }
    set placed [file join {*}[lmap part [file split $name] {expr {$part eq "." ? [continue] : $part}}]]
    if {[dict exists $files $placed]} {
        set how [dict get $files $placed]
        if {[lindex $how 0] eq "copy"} {
            return [list path [file normalize [lindex $how 1]]]
        }
        return [list placed $placed]
    }
    return [list missing $name]
}

# The calls of a file, kept a process for the kit's files and a runner
# call for the others.
proc cache::file_calls {path section} {
    variable kit_reach
    variable call_reach
    if {[cache::in_kit $path]} {
        if {![info exists kit_reach($path,$section)]} {
            set kit_reach($path,$section) [cache::calls [util::read_file $path] $section]
        }
        return $kit_reach($path,$section)
    }
    if {![info exists call_reach($path,$section)]} {
        set call_reach($path,$section) [cache::calls [util::read_file $path] $section]
    }
    return $call_reach($path,$section)
}

# The files one call reaches, itself first, recursively: a list of
# {kind where section}.
proc cache::reach {kind where section files seenVar} {
    upvar 1 $seenVar seen
    set tag [list $kind $where $section]
    if {[info exists seen($tag)]} {
        return {}
    }
    set seen($tag) 1
    set out [list $tag]
    switch -- $kind {
        missing { return $out }
        placed {
            set calls [cache::calls [lindex [dict get $files $where] 1] $section]
            set from ""
        }
        path {
            set calls [cache::file_calls $where $section]
            set from $where
        }
    }
    foreach call $calls {
        lassign $call word name sub
        lassign [cache::resolve $name $from $files] next_kind next_where
        lappend out {*}[cache::reach $next_kind $next_where $sub $files seen]
    }
    return $out
}

# KEY

# The key of a run: sha256 over the cache version, the deck less its title
# line and its comment lines, each file the deck reaches by content (an
# include path stands in the deck as the hash of what it names, so that a
# run folder or run id in a path does not change the key), the files placed
# in the run folder, the .spiceinit text, the readings asked for, the kept
# files, ngspice's version and the code that reads the run.
proc cache::key {text names spinit files keep} {
    variable version
    set body {}
    set reached {}
    array set seen {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$number == 1 || [string index [string trimleft $line] 0] eq "*"} continue
        set calls [cache::calls $line ""]
        if {[llength $calls]} {
            lassign [lindex $calls 0] word name section
            lassign [cache::resolve $name "" $files] kind where
            lappend reached {*}[cache::reach $kind $where $section $files seen]
            lappend body [list call $word [list $kind $where $section]]
        } else {
            lappend body [list line $line]
        }
    }
    set placed [lmap name [lsort [dict keys $files]] {list $name [list {*}[cache::resolve $name "" $files] ""]}]

    # every file reached, hashed in one sha256sum
    set paths [lmap tag [concat $reached [lmap item $placed {lindex $item 1}]] {
        expr {[lindex $tag 0] eq "path" ? [lindex $tag 1] : [continue]}
    }]
    cache::file_hashes $paths

    set lines [list $version "reader [cache::reader]"]
    foreach item $body {
        if {[lindex $item 0] eq "call"} {
            lappend lines "[lindex $item 1] [cache::tag_text [lindex $item 2] $files]"
        } else {
            lappend lines [lindex $item 1]
        }
    }
    lappend lines "--- files reached"
    foreach tag $reached {
        lappend lines [cache::tag_text $tag $files]
    }
    lappend lines "--- files placed"
    foreach item $placed {
        lappend lines "[lindex $item 0] [cache::tag_text [lindex $item 1] $files]"
    }
    lappend lines "--- spiceinit" {*}[split $spinit \n]
    lappend lines "--- readings [lsort -unique [lmap name $names {string tolower $name}]]"
    lappend lines "--- kept [lsort $keep]"
    lappend lines "--- ngspice" [cache::engine]
    return [cache::text_hash [join $lines \n]]
}

# A reached file as it enters the key: its content's hash.
proc cache::tag_text {tag files} {
    lassign $tag kind where section
    switch -- $kind {
        path { set hash [lindex [cache::file_hashes [list $where]] 0] }
        placed { set hash [cache::text_hash [lindex [dict get $files $where] 1]] }
        missing { return "missing $where" }
    }
    return [string trim "$hash $section"]
}

# ENTRIES

proc cache::entry {key} {
    variable dir
    return [file join $dir $key]
}

# A stored entry's readings, output and kept files, checked against its
# manifest. Returns "" when the key has no entry, else a dict of vals
# output wall_s run dir deck kept (name -> path). An entry that does not
# match its manifest fails, naming the entry and the remedy.
proc cache::load {key names keep} {
    set entry [cache::entry $key]
    if {![file isdirectory $entry]} {
        return ""
    }
    set manifest [file join $entry manifest]
    if {![file isfile $manifest]} {
        cache::damaged $entry "no manifest"
    }
    set listed [dict create]
    foreach line [split [string trimright [util::read_file $manifest] \n] \n] {
        if {![regexp {^(\d+) ([0-9a-f]{64}) (\S+)$} $line -> size hash name]} {
            cache::damaged $entry "manifest line '$line'"
        }
        dict set listed $name [list $size $hash]
    }
    foreach name [concat {deck.sp output readings meta} $keep] {
        if {![dict exists $listed $name]} {
            cache::damaged $entry "$name is not in its manifest"
        }
    }
    set paths {}
    dict for {name expected} $listed {
        set path [file join $entry $name]
        if {![file isfile $path]} {
            cache::damaged $entry "$name is missing"
        }
        if {[file size $path] != [lindex $expected 0]} {
            cache::damaged $entry "$name holds [file size $path] bytes, its manifest [lindex $expected 0]"
        }
        lappend paths $path
    }
    if {[catch {exec sha256sum -- {*}$paths} lines]} {
        cache::damaged $entry "sha256sum failed: $lines"
    }
    foreach line [split $lines \n] name [dict keys $listed] {
        if {[lindex $line 0] ne [lindex [dict get $listed $name] 1]} {
            cache::damaged $entry "$name does not match its hash"
        }
    }

    # readings: exactly the names asked for, each a finite number
    set vals [dict create]
    foreach line [split [string trimright [util::read_file [file join $entry readings]] \n] \n] {
        if {![regexp {^(\S+) (\S+)$} $line -> name value]
            || ![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            cache::damaged $entry "readings line '$line'"
        }
        dict set vals $name [expr {double($value)}]
    }
    set wanted [lsort -unique [lmap name $names {string tolower $name}]]
    if {[lsort [dict keys $vals]] ne $wanted} {
        cache::damaged $entry "its readings are not the [llength $wanted] asked for"
    }
    set meta [util::read_file [file join $entry meta]]
    if {[catch {dict size $meta}] || ![dict exists $meta run] || ![dict exists $meta wall_s]} {
        cache::damaged $entry "meta is no dict of run and wall_s"
    }
    set kept [dict create]
    foreach name $keep {
        dict set kept $name [file join $entry $name]
    }
    return [dict create vals $vals output [util::read_file [file join $entry output]] \
        wall_s [dict get $meta wall_s] run [dict get $meta run] dir $entry \
        deck [file join $entry deck.sp] kept $kept]
}

proc cache::damaged {entry why} {
    util::fail "run cache entry $entry is damaged ($why); run again with --fresh"
}

# Store a run whose every reading parsed: written under a temporary name
# in the cache folder and renamed into place. Kept files are moved in from
# the run folder (kept: name -> path). An entry that another worker stored
# first is kept and this one dropped; with --fresh the new one replaces it.
# Returns {entry stored}, stored 0 when the entry was another's.
proc cache::store {key text output vals wall_s run kept} {
    variable dir
    variable fresh
    variable stored
    file mkdir $dir
    set entry [cache::entry $key]
    set temporary [file join $dir tmp.[pid].[incr stored].$key]
    file delete -force $temporary
    file mkdir $temporary
    # an interrupt removes a half-written entry with the run's own files
    if {[dict size $output::current]} {
        output::own $temporary
    }
    cache::write [file join $temporary deck.sp] $text
    cache::write [file join $temporary output] $output
    cache::write [file join $temporary readings] [join [lmap {name value} $vals {list $name $value}] \n]\n
    cache::write [file join $temporary meta] [list run $run wall_s $wall_s key $key]\n
    dict for {name path} $kept {
        if {[catch {file rename -force $path [file join $temporary $name]} message]} {
            file delete -force $temporary
            util::fail "run cache: cannot move $path into $temporary: $message"
        }
    }
    set names [lsort [glob -nocomplain -tails -directory $temporary *]]
    set hashes [exec sha256sum -- {*}[lmap name $names {file join $temporary $name}]]
    set lines {}
    foreach name $names line [split $hashes \n] {
        lappend lines "[file size [file join $temporary $name]] [lindex $line 0] $name"
    }
    cache::write [file join $temporary manifest] [join $lines \n]\n

    # into place
    if {$fresh && [file exists $entry]} {
        set old [file join $dir tmp.[pid].[incr stored].old.$key]
        catch {file rename $entry $old}
        catch {file delete -force $old}
    }
    set moved [expr {![catch {exec mv -T -- $temporary $entry} message]}]
    if {[dict size $output::current]} {
        output::disown $temporary
    }
    if {!$moved} {
        file delete -force $temporary
        if {[file isdirectory $entry]} {
            return [list $entry 0]
        }
        util::fail "run cache: cannot rename $temporary to $entry: $message"
    }
    return [list $entry 1]
}

# A file write that names its path when it fails (a full disk, a size limit).
proc cache::write {path text} {
    if {[catch {util::write_file $path $text} message]} {
        util::fail "cannot write $path: [cache::reason $message]"
    }
}

proc cache::reason {message} {
    if {[regexp {: ([^:]+)$} $message -> why]} {
        return $why
    }
    return $message
}

# THE RUN LOG

# One line a deck in runs.log of the cache folder: time, pid, label, deck
# id, key, the run's wall seconds (- for a hit) and hit, run (ran, another
# worker's entry kept), stored or failed.
proc cache::log {label id key status {wall_s -}} {
    variable dir
    file mkdir $dir
    set path [file join $dir runs.log]
    set line [list [clock format [clock seconds] -gmt 1 -format %Y-%m-%dT%H:%M:%SZ] [pid] $label $id $key $wall_s $status]
    if {[catch {
        set channel [open $path a]
        fconfigure $channel -translation lf
        puts $channel $line
        close $channel
    } message]} {
        catch {close $channel}
        util::fail "cannot write $path: [cache::reason $message]"
    }
}
