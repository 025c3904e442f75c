source [file join [file dirname [info script]] common.tcl]

namespace eval ::t_cache {
    variable repo [file normalize [file join $::skl::tests ..]]
    variable tclsh [info nameofexecutable]
    variable body ".include \"part.sp\"\nv1 a 0 1\n.control\nop\nlet cur_a = i(v1)\nprint cur_a\n.endc\n.end\n"

    # A folder of small files for the keys: a project netlist, a copy of
    # the kit's inv_1, and a model library of two sections, each including
    # a copy of the kit's corner file.
    proc files {dir} {
        set corners [::skl::kit_file libs.tech/combined/corners]
        util::write_file [file join $dir part.sp] "r1 a 0 1k\n"
        set kit_cells [util::read_file [::skl::kit_file libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]]
        regexp {\.subckt sky130_fd_sc_hd__inv_1 .*?\.ends} $kit_cells inv
        util::write_file [file join $dir cells.spice] "$inv\n"
        file copy -force [file join $corners tt.spice] [file join $dir models_tt.spice]
        file copy -force [file join $corners ff.spice] [file join $dir models_ff.spice]
        util::write_file [file join $dir models.lib] ".lib tt\n.include models_tt.spice\n.endl tt\n.lib ff\n.include models_ff.spice\n.endl ff\n"
    }

    # A deck over those files, with its title.
    proc deck {dir title} {
        return "* $title\n.lib \"[file join $dir models.lib]\" tt\n.include \"[file join $dir cells.spice]\"\n* run $title\n.include \"part.sp\"\nv1 a 0 1\nxinv a 0 0 a a y sky130_fd_sc_hd__inv_1\n.end\n"
    }

    proc key {dir text {part ""}} {
        if {$part eq ""} {
            set part [file join $dir part.sp]
        }
        return [cache::key $text {cur_a} "set ngbehavior=hsa\n" [dict create part.sp [list copy $part]] {}]
    }

    # One byte of a file changed in place.
    proc poke {path} {
        set text [util::read_file $path]
        set at [expr {[string length $text] / 2}]
        set old [string index $text $at]
        util::write_file $path [string replace $text $at $at [expr {$old eq "x" ? "y" : "x"}]]
    }

    # The statuses of runs.log lines of a label.
    proc statuses {label} {
        set path [file join $cache::dir runs.log]
        if {![file exists $path]} {
            return {}
        }
        return [lmap line [split [string trim [util::read_file $path]] \n] {
            expr {[lindex $line 2] eq $label ? [lindex $line end] : [continue]}
        }]
    }

    proc reached {path section} {
        array set seen {}
        return [cache::reach path $path $section {} seen]
    }

    proc run {id text names {label cache.test} {files {}} {keep {}}} {
        set deck [dict create id $id text $text names $names files $files keep $keep]
        return [dict get [ngspice::run [list $deck] [dict create label $label rundir [makeDirectory cache_run] spinit ""]] $id]
    }

    # A copy of the tool in a folder of its own (the cache stays the test
    # file's, through the environment).
    proc checkout {} {
        variable repo
        set dir [makeDirectory cache_checkout]
        file delete -force $dir
        file mkdir $dir
        foreach part {bin lib config decks synth sta designs} {
            file copy [file join $repo $part] [file join $dir $part]
        }
        return $dir
    }

    # The committed library's a21oi_1 alone, in a file of the test's.
    proc one_cell_lib {path} {
        set text [util::read_file [file join $::t_cache::repo liberty skleakmap_sky130_fd_sc_hd__tt_025C_1v80.lib]]
        set start [string first "    cell (" $text]
        regexp {\n    cell \("sky130_fd_sc_hd__a21oi_1"\) \{.*?\n    \}\n} $text cell
        util::write_file $path "[string range $text 0 $start-1][string trimleft $cell \n]\}\n"
        return $path
    }

    proc tool {dir args} {
        variable tclsh
        set code [catch {exec $tclsh [file join $dir bin skleakmap] {*}$args 2> [file join $dir stderr.txt]} out options]
        set exit 0
        if {$code} {
            set exit [lindex [dict get $options -errorcode] 2]
        }
        return [list $exit [string trim [util::read_file [file join $dir stderr.txt]]]]
    }
}

# KEYS

test cache-1.1 {key: two run ids in the title and a comment give one key; one changed byte of the deck body gives a new one} -setup {
    set dir [makeDirectory cache_keys]
    ::t_cache::files $dir
} -body {
    set one [::t_cache::key $dir [::t_cache::deck $dir cells-20261224T000000Z-a]]
    set two [::t_cache::key $dir [::t_cache::deck $dir cells-20261224T000001Z-b]]
    set body [::t_cache::key $dir [string map {{v1 a 0 1} {v1 a 0 2}} [::t_cache::deck $dir cells-20261224T000000Z-a]]]
    list [expr {$one eq $two}] [expr {$body ne $one}] [regexp {^[0-9a-f]{64}$} $one]
} -cleanup {
    removeDirectory cache_keys
} -result {1 1 1}

test cache-1.2 {key: one changed byte of an included project netlist, of a copy of a kit cell netlist or of a model file in the section called gives a new key; a file of another section does not} -setup {
    set dir [makeDirectory cache_bytes]
    ::t_cache::files $dir
} -body {
    set text [::t_cache::deck $dir run-a]
    set keys [list [::t_cache::key $dir $text]]
    foreach name {part.sp cells.spice models_tt.spice} {
        cache::forget
        ::t_cache::poke [file join $dir $name]
        lappend keys [::t_cache::key $dir $text]
    }
    cache::forget
    ::t_cache::poke [file join $dir models_ff.spice]
    lappend keys [::t_cache::key $dir $text]
    list [llength [lsort -unique [lrange $keys 0 3]]] [expr {[lindex $keys 3] eq [lindex $keys 4]}]
} -cleanup {
    removeDirectory cache_bytes
} -result {4 1}

test cache-1.3 {key: the same netlist under another run folder's path gives one key; another .spiceinit, kept file or reading list gives a new one} -setup {
    set dir [makeDirectory cache_paths]
    ::t_cache::files $dir
    file mkdir [file join $dir run-b]
    file copy [file join $dir part.sp] [file join $dir run-b part.sp]
} -body {
    set text [::t_cache::deck $dir run-a]
    set base [::t_cache::key $dir $text]
    set moved [::t_cache::key $dir $text [file join $dir run-b part.sp]]
    set files [dict create part.sp [list copy [file join $dir part.sp]]]
    set others [list [cache::key $text {cur_a} "set ngbehavior=hsa\nset ng_nomodcheck\n" $files {}] \
        [cache::key $text {cur_a} "set ngbehavior=hsa\n" $files {kept.raw}] \
        [cache::key $text {cur_a cur_b} "set ngbehavior=hsa\n" $files {}]]
    list [expr {$base eq $moved}] [llength [lsort -unique [concat $base $others]]]
} -cleanup {
    removeDirectory cache_paths
} -result {1 4}

test cache-1.4 {key: the kit's own model library and cell netlist are followed, section by section; an include that names no file still gives a key} -body {
    set kit [kit::load sky130A]
    set cells [::skl::kit_file libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]
    set text "* t\n.lib \"[dict get $kit model_lib]\" tt\n.include \"$cells\"\n.end\n"
    set names [lmap tag [::t_cache::reached [file normalize [dict get $kit model_lib]] tt] {file tail [lindex $tag 1]}]
    set key [cache::key $text {} "" {} {}]
    list [expr {$key eq [cache::key $text {} "" {} {}]}] [expr {"tt.spice" in $names}] [expr {"ff.spice" in $names}] \
        [regexp {^[0-9a-f]{64}$} [cache::key "* t\n.include \"no_such_file.sp\"\n.end\n" {} "" {} {}]]
} -result {1 1 0 1}

# WHAT IS STORED

test cache-2.1 {a run that failed, a run that left a reading unparsed and a killed run store no entry; the next call runs each again} -setup {
    skl::need_ngspice
    set dir [makeDirectory cache_failed]
    set fake [file join $dir fake_ngspice]
    util::write_file $fake "#!/bin/sh\necho 'cur_a = 1.0'\nkill -KILL \$\$\n"
    file attributes $fake -permissions 0755
    set saved $ngspice::exe
} -body {
    set bad "* cache.test: unknown subckt\nv1 a 0 1\nx1 a 0 no_such_cell\n.control\nop\nlet cur_a = i(v1)\nprint cur_a\n.endc\n.end\n"
    set short "* cache.test: one reading short\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet cur_a = i(v1)\nprint cur_a\n.endc\n.end\n"
    set out {}
    foreach pass {1 2} {
        set failed [::t_cache::run failed $bad {cur_a} failed]
        set unparsed [::t_cache::run unparsed $short {cur_a cur_b} unparsed]
        set ngspice::exe $fake
        set killed [::t_cache::run killed $short {cur_a} killed]
        set ngspice::exe $saved
        lappend out [lmap r [list $failed $unparsed $killed] {
            list [dict get $r cached] [dict exists $r vals] [file exists [cache::entry [dict get $r key]]]
        }]
    }
    list $out [::t_cache::statuses failed] [::t_cache::statuses unparsed] [::t_cache::statuses killed] \
        [string match "*printed no value for cur_b" [dict get $unparsed error]] [string match "*exited with code -1" [dict get $killed error]]
} -cleanup {
    set ngspice::exe $saved
    removeDirectory cache_failed
} -result {{{{0 0 0} {0 0 0} {0 0 0}} {{0 0 0} {0 0 0} {0 0 0}}} {failed failed} {failed failed} {failed failed} 1 1}

test cache-2.2 {a passing run is stored with its readings and kept file; the next call takes both from the entry, and a run that did not write its kept file fails by name} -setup {
    skl::need_ngspice
} -body {
    set text "* cache.test: kept file\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet cur_a = i(v1)\nprint cur_a\nset filetype=ascii\nwrite kept.raw v(a)\n.endc\n.end\n"
    set first [::t_cache::run kept $text {cur_a} kept {} {kept.raw}]
    set again [::t_cache::run kept $text {cur_a} kept {} {kept.raw}]
    set none [::t_cache::run kept [string map {{write kept.raw v(a)} {}} $text] {cur_a} kept {} {kept.raw}]
    set raw [dict get $again kept kept.raw]
    list [dict get $first cached] [dict get $again cached] [dict get $again vals] \
        [expr {$raw eq [file join [cache::entry [dict get $first key]] kept.raw]}] [string match "*Values:*" [util::read_file $raw]] \
        [string match "*: the run wrote no kept.raw" [dict get $none error]] [::t_cache::statuses kept]
} -result {0 1 {cur_a -0.001} 1 1 1 {stored hit failed}}

test cache-2.3 {two workers storing one key at once leave one whole entry and no temporary folder} -setup {
    set dir [makeDirectory cache_race]
    set start [file join $dir start]
} -body {
    set key [string repeat ab 32]
    set script [file join $dir store.tcl]
    util::write_file $script [join [list \
        [list lappend auto_path [file join $::t_cache::repo lib]] \
        "package require skleakmap" \
        [list cache::set_dir [file join $dir cache]] \
        "for {set look 0} {\$look < 100000 && !\[file exists [list $start]\]} {incr look} { after 1 }" \
        "set mark \[lindex \$argv 0\]" \
        "lassign \[cache::store $key deck \[string repeat \$mark 4000000\] {cur_a 1.5} 0.1 run-\$mark {}\] entry stored" \
        "puts \$stored"] \n]
    set a [open "|[list $::t_cache::tclsh $script a]" r]
    set b [open "|[list $::t_cache::tclsh $script b]" r]
    util::write_file $start go
    set stored [lsort [list [string trim [read $a]] [string trim [read $b]]]]
    close $a
    close $b
    cache::set_dir [file join $dir cache]
    set entry [cache::load $key {cur_a} {}]
    set output [dict get $entry output]
    set mark [string index $output 0]
    list $stored [expr {$output eq [string repeat $mark 4000000]}] [expr {[dict get $entry run] eq "run-$mark"}] \
        [lsort [glob -nocomplain -tails -directory [file join $dir cache] *]]
} -cleanup {
    cache::set_dir $::skl::cache
    removeDirectory cache_race
} -result [list {0 1} 1 1 [string repeat ab 32]]

test cache-2.4 {a truncated, incomplete or garbled entry or manifest fails naming the entry and --fresh; --fresh runs the deck and stores it whole again} -setup {
    skl::need_ngspice
} -body {
    set text "* cache.test: damaged\nv1 a 0 1\nr1 a 0 2k\n.control\nop\nlet cur_a = i(v1)\nprint cur_a\n.endc\n.end\n"
    set first [::t_cache::run damaged $text {cur_a} damaged]
    set entry [cache::entry [dict get $first key]]
    set output [util::read_file [file join $entry output]]
    set out {}

    # truncated
    util::write_file [file join $entry output] [string range $output 0 20]
    lappend out [list [catch {::t_cache::run damaged $text {cur_a} damaged} message] \
        [string equal $message "run cache entry $entry is damaged (output holds 21 bytes, its manifest [string length $output]); run again with --fresh"]]

    # a file missing, readings garbled under a manifest that matches them
    util::write_file [file join $entry output] $output
    file rename [file join $entry readings] [file join $entry readings.away]
    lappend out [list [catch {::t_cache::run damaged $text {cur_a} damaged} message] [string match "*damaged (readings is missing); run again with --fresh" $message]]
    util::write_file [file join $entry readings] "cur_a nan\n"
    set manifest [lmap line [split [string trim [util::read_file [file join $entry manifest]]] \n] {
        if {[lindex $line 2] eq "readings"} {
            set line "[file size [file join $entry readings]] [lindex [exec sha256sum [file join $entry readings]] 0] readings"
        }
        set line
    }]
    util::write_file [file join $entry manifest] [join $manifest \n]\n
    lappend out [list [catch {::t_cache::run damaged $text {cur_a} damaged} message] [string match "*damaged (readings line 'cur_a nan'); run again with --fresh" $message]]
    util::write_file [file join $entry manifest] "[join $manifest \n]\nno manifest line\n"
    lappend out [list [catch {::t_cache::run damaged $text {cur_a} damaged} message] [string match "*damaged (manifest line 'no manifest line'); run again with --fresh" $message]]

    # --fresh
    cache::set_fresh 1
    set fresh [::t_cache::run damaged $text {cur_a} damaged]
    cache::set_fresh 0
    set again [::t_cache::run damaged $text {cur_a} damaged]
    list $out [dict get $fresh cached] [dict get $again cached] [dict get $again vals] [::t_cache::statuses damaged]
} -cleanup {
    cache::set_fresh 0
} -result {{{1 1} {1 1} {1 1} {1 1}} 0 1 {cur_a -0.0005} {stored stored hit}}

test cache-2.5 {the runner: a deck given twice in one call runs once; one summary line a call on stderr} -setup {
    skl::need_ngspice
    set dir [makeDirectory cache_twice]
} -body {
    set script [file join $dir twice.tcl]
    set text "* cache.test: twice\nv1 a 0 1\nr1 a 0 4k\n.control\nop\nlet cur_a = i(v1)\nprint cur_a\n.endc\n.end\n"
    util::write_file $script [join [list \
        [list lappend auto_path [file join $::t_cache::repo lib]] \
        "package require skleakmap" \
        [list cache::set_dir [file join $dir cache]] \
        [list set decks [list [dict create id one text $text names cur_a] [dict create id two text "* another title\n$text" names cur_a]]] \
        "foreach pass {1 2} { ngspice::run \$decks [list [dict create label twice rundir [file join $dir run] spinit {}]] }"] \n]
    exec $::t_cache::tclsh $script 2> [file join $dir stderr.txt]
    set summary [lmap line [split [util::read_file [file join $dir stderr.txt]] \n] {
        expr {[string match "*decks,*" $line] ? $line : [continue]}
    }]
    set log [lmap line [split [string trim [util::read_file [file join $dir cache runs.log]]] \n] {
        list [lindex $line 2] [lindex $line 3] [lindex $line end] [llength $line]
    }]
    list $summary $log
} -cleanup {
    removeDirectory cache_twice
} -result {{{skleakmap: twice: 2 decks, 1 from the run cache, 1 run} {skleakmap: twice: 2 decks, 2 from the run cache, 0 run}} {{twice one stored 7} {twice two hit 7} {twice one hit 7} {twice two hit 7}}}

# VERBS AND THE CACHE

test cache-3.1 {compare opensta after compare liberty on the same library runs no ngspice deck, by the run log} -setup {
    skl::need_ngspice
    set dir [::t_cache::checkout]
    set lib [::t_cache::one_cell_lib [file join [temporaryDirectory] cache_one_cell.lib]]
} -body {
    lassign [::t_cache::tool $dir compare liberty --lib $lib --gmin 1e-16 --jobs 2] code_liberty
    set after_liberty [llength [split [string trim [util::read_file [file join $cache::dir runs.log]]] \n]]
    lassign [::t_cache::tool $dir compare opensta --lib $lib --gmin 1e-16 --jobs 2] code_opensta err
    set lines [lrange [split [string trim [util::read_file [file join $cache::dir runs.log]]] \n] $after_liberty end]
    list $code_liberty $code_opensta [lsort -unique [lmap line $lines {lindex $line end}]] [llength $lines] \
        [regexp {skleakmap: direct decks: 1 decks, 1 from the run cache, 0 run} $err]
} -cleanup {
    removeDirectory cache_checkout
    file delete [file join [temporaryDirectory] cache_one_cell.lib]
} -result {0 0 hit 1 1}

test cache-3.2 {a second direct run of the control logic with its in-situ levels runs no deck: the readings and the kept raw file come from the run cache} -setup {
    skl::need_ngspice
    set dir [makeDirectory cache_macro]
} -body {
    set kit [kit::load sky130A]
    set pins [dict create power vdd ground gnd inputs [dict create csb csb web web clk clk rbl_bl rbl_bl] \
        outputs [dict create s_en s_en w_en w_en p_en_bar p_en_bar wl_en wl_en clk_buf clk_buf] \
        bus_type {} clocks {clk} mode_pins {csb web} word_width 0]
    set ctx [macro::configured [macro::context $kit tt_025C_1v80 sram_1rw1r_32_256_8_sky130 $dir [dict create top control_logic_rw pins $pins]] \
        [source [file join $::skl::tests .. config macro.tcl]]]
    dict set ctx run macro-test-1
    set mode [dict create pins {csb 1 web 1} clocks {clk 0} levels {rbl_bl 1} pattern zero]
    set run [dict merge [macro::quasi_static block $mode 1e-14] {insitu 1}]
    set first [lindex [macro::direct $ctx [list $run] "macro cache test"] 0]
    dict set ctx run macro-test-2
    set again [lindex [macro::direct $ctx [list $run] "macro cache test"] 0]
    list [dict exists $first error] [dict get $first cached] [dict get $again cached] [dict get $again made_by] \
        [expr {[dict get $first leakage] eq [dict get $again leakage]}] \
        [expr {[insitu::read_raw [dict get $first raw]] eq [insitu::read_raw [dict get $again raw]]}] \
        [string match [file join $cache::dir *] [dict get $again raw]] [::t_cache::statuses "macro cache test"]
} -cleanup {
    removeDirectory cache_macro
} -result {0 0 1 macro-test-1 1 1 1 {stored hit}}

cleanupTests
