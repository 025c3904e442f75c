source [file join [file dirname [info script]] common.tcl]

namespace eval ::t_form {
    variable repo [file normalize [file join $::skl::tests .. ]]
    variable cfg [source [file join $repo config variation.tcl]]
    variable mcfg [source [file join $repo config macro.tcl]]
    variable kit [kit::load [dict get $cfg kit]]
    variable name sram_1rw1r_32_256_8_sky130
    variable ctx [macro::configured [macro::context $kit tt_025C_1v80 $name [makeDirectory form_ctx]] $mcfg]

    # The macro's control logic alone, rbl_bl (the replica bitline) taken
    # as a mode pin so that standby holds it at its precharged level.
    variable block_pins [dict create power vdd ground gnd \
        inputs [dict create csb csb web web clk clk rbl_bl rbl_bl] \
        outputs [dict create s_en s_en w_en w_en p_en_bar p_en_bar wl_en wl_en clk_buf clk_buf] \
        bus_type {} clocks {clk} mode_pins {csb web rbl_bl} word_width 0]

    proc block {} {
        variable kit
        variable name
        variable mcfg
        variable block_pins
        return [macro::configured [macro::context $kit tt_025C_1v80 $name [makeDirectory form_block] \
            [dict create top control_logic_rw pins $block_pins]] $mcfg]
    }

    # A result as macro::direct gives it, for the judge: currents at two
    # times and two read-back nodes. The vdd reading is the supply's unless
    # given.
    proc result {supply ground q qb {read ""}} {
        if {$read eq ""} { set read $supply }
        set at [dict create supply $supply ground $ground vdd_read $read]
        return [dict create label r times_s {4e-8 6e-8} \
            plan [dict create checks {{xm.q 0 q} {xm.qb 1 qb}}] \
            leakage [dict create at [dict create t40n $at t60n $at]] \
            values [dict create t60n_vnode_0_v $q t60n_vnode_1_v $qb]]
    }

    proc expected {supply ground q qb} {
        set at [dict create supply $supply ground $ground vdd_read $supply]
        return [dict create currents [dict create t40n $at t60n $at] nodes [dict create xm.q $q xm.qb $qb]]
    }

    # Data of one point in the file format.
    proc data {lines} {
        set sha [string repeat a 64]
        return "# test data\nrun r1\npoint m01_n40 -40 1e-17 $sha $sha\n[join $lines \n]\n"
    }

    variable good {
        {current m01_n40 supply t40n 1e-7} {current m01_n40 ground t40n -1e-7}
        {current m01_n40 vdd_read t40n 1.1e-7} {node m01_n40 xm.q 0.0}
    }

    proc instance {path ports internal} {
        return [dict create kind cell path $path block array ports $ports internal $internal]
    }
}

# FIXED SAMPLE

test macro_form-1.1 {fixed_sample: the first N items in the list's order, the same on two runs} -body {
    set items {c a d b e}
    list [util::fixed_sample $items 3 t] [util::fixed_sample $items 3 t] [util::fixed_sample $items 5 t]
} -result {{c a d} {c a d} {c a d b e}}

test macro_form-1.2 {fixed_sample: N past the list's length is refused, and so is no count} -body {
    list [catch {util::fixed_sample {a b} 3 "macro CI modes"} m1] $m1 [catch {util::fixed_sample {a b} 0 t} m2] $m2 \
        [catch {util::fixed_sample {a b} two t} m3] $m3
} -result {1 {macro CI modes: a sample of 3 from 2 items} 1 {t: sample size '0' is not a count of 1 or more} 1 {t: sample size 'two' is not a count of 1 or more}}

# MODES, POINTS AND GMINS

test macro_form-2.1 {mode order: every mode once; the CI sample is the 8 combinations with clocks low and alternating, then standby at the 7 other settings} -body {
    set all [macro::mode_order $::t_form::ctx]
    set ci [macro::ci_modes $::t_form::ctx]
    list [llength $all] [llength [lsort -unique [lmap m $all {macro::mode_text $m}]]] [llength $ci] \
        [lsort -unique [lmap m [lrange $ci 0 7] {macro::setting_text $m}]] \
        [lsort -unique [lmap m [lrange $ci 8 end] {dict get $m pins}]] [llength [lsort -unique [lmap m [lrange $ci 8 end] {macro::setting_text $m}]]] \
        [expr {[lrange $all 0 14] eq $ci}]
} -result {64 64 15 {{clk0=0 clk1=0, alternating}} {{csb0 1 csb1 1 web0 1}} 7 1}

test macro_form-2.2 {form points: standby first at the coldest and hottest grid temperatures, every CI mode at both} -body {
    set points [macro::form_points $::t_form::ctx [macro::form_temps $::t_form::mcfg]]
    list [llength $points] [lmap p [lrange $points 0 3] {dict get $p id}] [lmap p [lrange $points 0 1] {macro::form_point_text $p}] \
        [lsort -unique [lmap p $points {dict get $p temp_c}]]
} -result {30 {m01_n40 m01_125 m02_n40 m02_125} {{csb0=1 csb1=1 web0=1, clk0=0 clk1=0, alternating, -40 C} {csb0=1 csb1=1 web0=1, clk0=0 clk1=0, alternating, 125 C}} {-40 125}}

test macro_form-2.3 {study gmins: CI runs the configured gmin and the next tenfold step; the whole study every step} -body {
    list [macro::study_gmins $::t_form::ctx 0] [macro::study_gmins $::t_form::ctx 1] [dict get $::t_form::ctx gmin_run]
} -result {{1e-14 1e-15} {1e-12 1e-13 1e-14 1e-15 1e-16 1e-17} macro-model-20261224T083827Z-vm-2307}

test macro_form-2.4 {study gmins: a configured gmin that is no step, or the last step with none after it, is refused} -body {
    list [catch {macro::study_gmins [dict replace $::t_form::ctx gmin 3e-14] 0} m1] $m1 \
        [catch {macro::study_gmins [dict replace $::t_form::ctx gmin 1e-17] 0} m2] $m2
} -result {1 {sram_1rw1r_32_256_8_sky130: the configured gmin 3e-14 is no step of the gmin study (1e-12, 1e-13, 1e-14, 1e-15, 1e-16, 1e-17)} 1 {macro gmin check at 1e-17: a sample of 2 from 1 items}}

test macro_form-2.5 {the configured gmin run and the set's standby run are one deck} -body {
    set standby [macro::standby $::t_form::ctx alternating 0]
    set plan [macro::plan $::t_form::ctx $standby]
    set gmin [dict get $::t_form::ctx gmin]
    set a [macro::deck $::t_form::ctx $plan [macro::insitu_run gmin[format %g $gmin] $standby $gmin]]
    set b [macro::deck $::t_form::ctx $plan [macro::insitu_run mode8 $standby $gmin]]
    list [expr {[dict get $a text] eq [dict get $b text]}] [dict get $a insitu]
} -result {1 1}

test macro_form-2.6 {configured: the context takes the form and gmin of config/macro.tcl; a form or gmin it does not know is refused} -body {
    set ctx [dict create name m]
    list [dict get [macro::configured $ctx $::t_form::mcfg] form] \
        [catch {macro::configured $ctx [dict replace $::t_form::mcfg form fast]} m1] $m1 \
        [catch {macro::configured $ctx [dict replace $::t_form::mcfg gmin -1e-14]} m2] $m2 \
        [catch {macro::configured $ctx [dict remove $::t_form::mcfg gmin]} m3] $m3
} -result {cut 1 {config/macro.tcl: form 'fast' is none of present, cut} 1 {config/macro.tcl: gmin -1e-14 is not above zero} 1 {config/macro.tcl gives no gmin}}

test macro_form-2.7 {run form: the run's own form over the context's, its step and method over the form's; no form at all fails} -body {
    set ctx [dict create name m form present]
    list [macro::run_form $ctx {id r}] [macro::run_form $ctx {id r form cut method gear}] [macro::run_form $ctx {id r form cut step_s 1e-9}] \
        [catch {macro::run_form [dict create name m] {id r}} m1] $m1
} -result {{name present step_s 1e-10 method trap} {name cut step_s 1e-8 method gear} {name cut step_s 1e-9 method trap} 1 {m: run r names no form and its context none either}}

# THE DECK HASH

test macro_form-3.1 {deck hash: title and comment lines do not count; any other change does} -body {
    set text "* title one\n.option gmin=1e-17\n* a comment\nv1 a 0 dc 1\n.end\n"
    set a [macro::deck_sha $text]
    list [expr {$a eq [macro::deck_sha [string map {{title one} {title two} {a comment} {other}} $text]]}] \
        [expr {$a eq [macro::deck_sha [string map {1e-17 1e-16} $text]]}] [regexp {^[0-9a-f]{64}$} $a]
} -result {1 0 1}

test macro_form-3.2 {deck hash: the present form's deck of a CI point changes with its gmin, temperature and form} -body {
    set point [lindex [macro::form_points $::t_form::ctx {-40 125}] 0]
    set plan [macro::plan $::t_form::ctx [dict get $point mode]]
    set sha {{gmin temp form} {
        set run [macro::form_run x [dict get $::point mode] $gmin $temp $form trap 1]
        macro::deck_sha [dict get [macro::deck $::t_form::ctx $::plan $run] text]
    }}
    set base [apply $sha 1e-17 -40 present]
    list [expr {$base eq [apply $sha 1e-17 -40 present]}] [expr {$base eq [apply $sha 1e-16 -40 present]}] \
        [expr {$base eq [apply $sha 1e-17 125 present]}] [expr {$base eq [apply $sha 1e-17 -40 cut]}]
} -result {1 0 0 0}

# THE DATA OF THE CI POINTS

test macro_form-4.1 {data: written and read back, currents by time and role, nodes by name} -body {
    set r [::t_form::result 1.2345678901234e-7 -1.2345e-7 0.00012 1.79988 1.3e-7]
    dict set r mode [dict create pins {} clocks {} pattern zero]
    set point [dict create id m01_n40 temp_c -40 gmin 1e-17 run $r deck_sha [string repeat a 64] netlist_sha [string repeat b 64]]
    set path [makeFile [macro::form_data_text "generated for a test" r1 [list $point]] form.data]
    set d [macro::form_data_read $path]
    list [dict get $d run] [dict get $d points m01_n40 temp_c] [dict get $d points m01_n40 currents t60n] \
        [dict get $d points m01_n40 nodes] [string range [util::read_file $path] 0 21]
} -result {r1 -40.0 {supply 1.2345678901234e-7 ground -1.2345e-7 vdd_read 1.3e-7} {xm.q 0.00012 xm.qb 1.79988} {# generated for a test}}

test macro_form-4.2 {data: a missing file fails, naming the verb that writes it} -body {
    macro::form_data_read [file join [temporaryDirectory] none.data]
} -returnCodes error -errorCode SKLEAKMAP -match glob -result {form check: */none.data not found; run bin/skleakmap macro form --full --publish}

test macro_form-4.3 {data: a garbled line, a value that is no number, a bad hash, a point without its nodes or one of its currents, or an unknown role fails} -body {
    set cases [list \
        [::t_form::data [concat $::t_form::good {{nonsense here}}]] \
        [::t_form::data [concat $::t_form::good {{node m01_n40 xm.qb 1.8x}}]] \
        [string map [list [string repeat a 64] abc] [::t_form::data $::t_form::good]] \
        [::t_form::data [lrange $::t_form::good 0 2]] \
        [::t_form::data [lrange $::t_form::good 1 3]] \
        [::t_form::data [concat $::t_form::good {{node m09_n40 xm.q 0.0}}]] \
        [string map {{run r1} {}} [::t_form::data $::t_form::good]] \
        [::t_form::data [concat [lreplace $::t_form::good 2 2] {{current m01_n40 kcl t40n 0.0}}]] \
        [::t_form::data [lreplace $::t_form::good 2 2]]]
    set k 0
    lmap text $cases {
        set path [makeFile $text bad[incr k].data]
        catch {macro::form_data_read $path} m
        string map [list $path F] $m
    }
} -result {{form check: F:8: the line does not parse} {form check: F:8: '1.8x' is not a number} {form check: F:3: 'abc' is no sha256} {form check: F: point m01_n40 has no currents or no nodes} {form check: F: point m01_n40 at t40n lacks its supply, ground or vdd reading} {form check: F:8: the node line does not parse} {form check: F names no run} {form check: F:7: the current line does not parse} {form check: F: point m01_n40 at t40n lacks its supply, ground or vdd reading}}

# THE JUDGE

test macro_form-5.1 {judge: a supply current just inside 0.1% passes, just past fails, either side} -body {
    set want [::t_form::expected 1e-7 -1e-7 0.0 1.8]
    lmap supply {1.0009e-7 0.9991e-7 1.0011e-7 0.9989e-7} {
        dict get [macro::form_judge $want [::t_form::result $supply -1e-7 0.0 1.8]] pass
    }
} -result {1 1 0 0}

test macro_form-5.2 {judge: a read-back node just inside 1 mV passes, just past fails} -body {
    set want [::t_form::expected 1e-7 -1e-7 0.0 1.8]
    set out [lmap q {0.0009 0.0011} {dict get [macro::form_judge $want [::t_form::result 1e-7 -1e-7 $q 1.8]] pass}]
    lappend out [lindex [dict get [macro::form_judge $want [::t_form::result 1e-7 -1e-7 0.0011 1.8]] fails] 0]
} -result {1 0 {node xm.q at 0.0011 V against 0 V (limit 0.001 V)}}

test macro_form-5.3 {judge: the worst current and node over unequal differences, in both orders} -body {
    set want [::t_form::expected 1e-7 -1e-7 0.0 1.8]
    set a [macro::form_judge $want [::t_form::result 1.0002e-7 -1.0005e-7 0.0002 1.7995]]
    set b [macro::form_judge $want [::t_form::result 1.0005e-7 -1.0002e-7 0.0005 1.7998]]
    list [format %.2g [lindex [dict get $a current] 0]] [lindex [dict get $a current] 2] [format %.2g [lindex [dict get $a node] 0]] [lindex [dict get $a node] 1] \
        [format %.2g [lindex [dict get $b current] 0]] [lindex [dict get $b current] 2] [format %.2g [lindex [dict get $b node] 0]] [lindex [dict get $b node] 1]
} -result {0.0005 ground 0.0005 xm.qb 0.0005 supply 0.0005 xm.q}

# A vdd reading 15% off the data's (the cut form's at -40 C) is reported
# and does not fail; the worst of two unequal ones is found in both orders.
test macro_form-5.5 {judge: the vdd reading's difference is reported, not judged} -body {
    set want [::t_form::expected 1e-7 -1e-7 0.0 1.8]
    set off [::t_form::result 1e-7 -1e-7 0.0 1.8 1.15e-7]
    dict set off leakage at t40n vdd_read 1.05e-7
    set back [::t_form::result 1e-7 -1e-7 0.0 1.8 1.05e-7]
    dict set back leakage at t40n vdd_read 1.15e-7
    set a [macro::form_judge $want $off]
    set b [macro::form_judge $want $back]
    list [dict get $a pass] [format %.3g [lindex [dict get $a read] 0]] [lindex [dict get $a read] 1] \
        [dict get $b pass] [format %.3g [lindex [dict get $b read] 0]] [lindex [dict get $b read] 1] [dict get $a fails]
} -result {1 0.15 t60n 1 0.15 t40n {}}

test macro_form-5.4 {judge: a failed run, a node the run does not read back and a time it does not read each fail} -body {
    set want [::t_form::expected 1e-7 -1e-7 0.0 1.8]
    set failed [dict create label r error "ngspice exited with code 1"]
    set fewer [::t_form::result 1e-7 -1e-7 0.0 1.8]
    dict set fewer plan checks {{xm.q 0 q}}
    set late [::t_form::result 1e-7 -1e-7 0.0 1.8]
    dict unset late leakage at t40n
    list [dict get [macro::form_judge $want $failed] fails] [dict get [macro::form_judge $want $fewer] fails] \
        [dict get [macro::form_judge $want $late] fails]
} -result {{{run r failed: ngspice exited with code 1}} {{node xm.qb is not read back} {1 nodes read back, 2 in the data}} {{no reading at t40n}}}

# READINGS FROM THE RAW FILE

test macro_form-6.1 {raw readings: a current and a node at their points, the current's sign turned} -body {
    set reads {{t1_isup_v1_a i(v1) 1 5e-10 -1.0} {t2_vnode_0_v b 2 1e-9 1.0} {t2_isup_v1_a i(v1) 2 1e-9 -1.0}}
    set v [macro::raw_readings [skl::case insitu_divider.raw] $reads]
    lmap k {t1_isup_v1_a t2_vnode_0_v t2_isup_v1_a} {format %.6g [dict get $v $k]}
} -result {0.00045 0.9 0.0009}

test macro_form-6.2 {raw readings: a point stored at another time, a vector the file lacks and a point it lacks each fail} -body {
    set raw [skl::case insitu_divider.raw]
    list [catch {macro::raw_readings $raw {{r i(v1) 1 6e-10 -1.0}}} m1] [string match {*point 1 is stored at 5.000000000000000e-10 s, not at the read time 6e-10 s} $m1] \
        [catch {macro::raw_readings $raw {{r c 1 5e-10 1.0}}} m2] [string match {*no vector c for r} $m2] \
        [catch {macro::raw_readings $raw {{r b 3 1.5e-9 1.0}}} m3] [string match {*holds no point 3 (3 stored)} $m3]
} -result {1 1 1 1 1 1}

# STATES AT TWO TEMPERATURES

test macro_form-7.1 {states: the same grouping with levels moved, and a regrouping, found in both orders} -body {
    set a1 [::t_form::instance {x a} {{bl counted 1.000}} {{q 0.000 0.0}}]
    set b1 [::t_form::instance {x b} {{bl counted 1.000}} {{q 0.000 0.0}}]
    set c1 [::t_form::instance {x c} {{bl counted 0.500}} {{q 1.000 1.8}}]
    set a2 [::t_form::instance {x a} {{bl counted 0.998}} {{q 0.000 0.0}}]
    set b2 [::t_form::instance {x b} {{bl counted 0.998}} {{q 0.000 0.0}}]
    set c2 [::t_form::instance {x c} {{bl counted 0.500}} {{q 0.997 1.79}}]
    set b3 [::t_form::instance {x b} {{bl counted 0.500}} {{q 0.000 0.0}}]
    set same [macro::compare_states [list $a1 $b1 $c1] [list $a2 $b2 $c2]]
    set back [macro::compare_states [list $a2 $b2 $c2] [list $a1 $b1 $c1]]
    set split [macro::compare_states [list $a1 $b1 $c1] [list $a1 $b3 $c1]]
    list [dict get $same same] [dict get $same states] [format %.3f [lindex [dict get $same level] 0]] [lrange [dict get $same level] 1 2] \
        [dict get $back same] [format %.3f [lindex [dict get $back level] 0]] [lrange [dict get $back level] 1 2] \
        [dict get $split same] [dict get $split split] [dict get $split states]
} -result {1 {2 2} 0.003 {x.c q} 1 0.003 {x.c q} 0 2 {2 3}}

test macro_form-7.2 {states: an instance in one run only fails} -body {
    set a [::t_form::instance {x a} {{bl counted 1.000}} {}]
    set b [::t_form::instance {x b} {{bl counted 1.000}} {}]
    macro::compare_states [list $a] [list $b]
} -returnCodes error -errorCode SKLEAKMAP -result {in-situ states: instance x.a is in one run only}

# NGSPICE'S FIGURES

test macro_form-8.1 {usage: parse, analysis, transient, after, elapsed, iterations and time points from rusage} -body {
    set text "Total elapsed time (seconds) = 40.1 \nNetlist loading time = 1.5\nSubckt and Param expansion time = 2.0\nNetlist parsing time = 0.5\nTotal iterations = 166\nTransient timepoints = 41\nTotal analysis time (seconds) = 30.0\nTransient analysis time = 22.0\nMaximum ngspice program size =   812.5 MB.\nelapsed time since last call (seconds) = 3.25 \n\nTotal elapsed time (seconds) = 43.4 \n"
    set u [macro::usage $text]
    lmap k {parse_s analysis_s transient_s after_s elapsed_s iterations timepoints max_mb} {dict get $u $k}
} -result {4.0 30.0 22.0 3.25 43.4 166 41 812.5}

# THE CI CHECK ON A BLOCK IN NGSPICE

test macro_form-9.1 {CI check on the control logic: the cut form against the present form's data passes; a node moved by 2 mV fails} -body {
    skl::need_ngspice
    set ctx [::t_form::block]
    set gmin [dict get $::t_form::mcfg form_gmin]
    set points [util::fixed_sample [macro::form_points $ctx [macro::form_temps $::t_form::mcfg]] $macro::form_ci_points "form points"]
    set runs [lmap p $points {macro::form_run [dict get $p id]_present [dict get $p mode] $gmin [dict get $p temp_c] present trap 1}]
    set results [dict create]
    foreach r [macro::direct $ctx $runs "form check test"] {
        dict set results [dict get $r id] $r
    }
    set data [macro::form_data_points $ctx $points $results $gmin]
    set path [makeFile [macro::form_data_text "test data" r1 $data] block.data]
    set expected [macro::form_data_read $path]
    lassign [macro::form_check $ctx $::t_form::mcfg $expected $path] good lines
    puts "    form check: [join $lines {; }]"
    set node [lindex [dict keys [dict get $expected points m01_n40 nodes]] 0]
    dict set expected points m01_n40 nodes $node [expr {[dict get $expected points m01_n40 nodes $node] + 0.002}]
    lassign [macro::form_check $ctx $::t_form::mcfg $expected $path] bad lines
    list [lmap p $points {dict get $p id}] $good $bad [llength [lsearch -all -glob $lines "  node $node *"]]
} -result {{m01_n40 m01_125} 0 1 1}

test macro_form-9.2 {CI check on the control logic: a changed present-form deck or netlist makes the named run stale} -body {
    skl::need_ngspice
    set ctx [::t_form::block]
    set sha [string repeat 0 64]
    set point [dict create temp_c -40.0 gmin 1e-17 deck_sha $sha netlist_sha [macro::netlist_sha $ctx] \
        currents {t40n {supply 1e-9 ground -1e-9}} nodes {x 0.0}]
    set expected [dict create run r1 points [dict create m01_n40 $point m01_125 [dict replace $point temp_c 125.0]]]
    set stale_deck [catch {macro::form_check $ctx $::t_form::mcfg $expected data} m1]

    # the right deck hash, a netlist that has changed
    set plan [macro::plan $ctx [macro::standby $ctx alternating 0]]
    set run [macro::form_run m01_n40 [macro::standby $ctx alternating 0] 1e-17 -40 present trap 1]
    dict set expected points m01_n40 deck_sha [macro::deck_sha [dict get [macro::deck $ctx $plan $run] text]]
    dict set expected points m01_n40 netlist_sha $sha
    set stale_netlist [catch {macro::form_check $ctx $::t_form::mcfg $expected data} m2]
    list $stale_deck $m1 $stale_netlist $m2
} -result {1 {form check: the present-form deck of point m01_n40 has changed since run r1: repeat bin/skleakmap macro form --full} 1 {form check: the netlist of point m01_n40 has changed since run r1: repeat bin/skleakmap macro form --full}}

# THE VERB

test macro_form-10.1 {verb: a check whose data is missing or garbled fails with one line and MACRO-FORM FAIL last} -body {
    set dir [makeDirectory form_checkout]
    foreach part {bin lib config decks} {
        file delete -force [file join $dir $part]
        file copy [file join $::t_form::repo $part] [file join $dir $part]
    }
    file delete -force [file join $dir reports]
    set tclsh [info nameofexecutable]
    set out {}
    foreach data [list "" "run r1\npoint m01_n40 -40 1e-17\n"] {
        if {$data ne ""} {
            util::write_file [file join $dir reports macro_form_tt_025C_1v80.data] $data
        }
        set code [catch {exec env -C $dir $tclsh bin/skleakmap macro form > [file join $dir stdout.txt] 2> [file join $dir stderr.txt]}]
        set last [lindex [split [string trim [util::read_file [file join $dir stdout.txt]]] \n] end]
        set err [lindex [split [string trim [util::read_file [file join $dir stderr.txt]]] \n] end]
        lappend out $code $last $err
    }
    set out
} -result {1 {MACRO-FORM FAIL} {skleakmap: form check: reports/macro_form_tt_025C_1v80.data not found; run bin/skleakmap macro form --full --publish} 1 {MACRO-FORM FAIL} {skleakmap: form check: reports/macro_form_tt_025C_1v80.data:2: the point line does not parse}}

test macro_form-10.2 {verb: a config/macro.tcl without the form, or with an unknown one, fails the check with one line and MACRO-FORM FAIL last} -body {
    set dir [makeDirectory form_config]
    foreach part {bin lib config decks reports} {
        file delete -force [file join $dir $part]
        file copy [file join $::t_form::repo $part] [file join $dir $part]
    }
    set text [util::read_file [file join $::t_form::repo config macro.tcl]]
    set tclsh [info nameofexecutable]
    set out {}
    foreach form {"" fast} {
        set line [expr {$form eq "" ? "" : "    form $form \\\n"}]
        util::write_file [file join $dir config macro.tcl] [string map [list "    form cut \\\n" $line] $text]
        set code [catch {exec env -C $dir $tclsh bin/skleakmap macro form > [file join $dir stdout.txt] 2> [file join $dir stderr.txt]}]
        set last [lindex [split [string trim [util::read_file [file join $dir stdout.txt]]] \n] end]
        set err [lindex [split [string trim [util::read_file [file join $dir stderr.txt]]] \n] end]
        lappend out $code $last $err
    }
    set out
} -result {1 {MACRO-FORM FAIL} {skleakmap: config/macro.tcl: the dict has no form} 1 {MACRO-FORM FAIL} {skleakmap: config/macro.tcl: form 'fast' is none of present, cut}}

cleanupTests
