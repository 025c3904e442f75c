namespace eval sigma {
    # copies of a leaf kind a deck
    variable copies_per_deck 100
    # each mode's total of the unshifted copies against the model's total
    # of its leaf decks, relative: ngspice's reltol (default 1e-3), within
    # which the operating point's iterations stop (the copies change the
    # matrix). Judged on the total, as the model's gmin is: the smallest
    # states move by about 1e-16 A from one deck to another.
    variable zero_rel_max 1e-3
}

# THE VARIANT OF A LEAF KIND
# The fast netlist's subckt of a leaf kind (insitu::kind_text) with its
# name changed and each M element moved: onto the card of its geometry
# at a dL node (sigma::card_name) and by a vth0 shift of its own, the
# BSIM4 instance parameter delvto (added to vth0, signed as the card's
# vth0, as fastform::call shifts it). A delvto the line already carries
# is added to. shifts: device -> V; node: the dL node's suffix, "" for
# the unshifted card. geometry_of: card name -> geometry id.
proc sigma::variant {text name shifts node geometry_of} {
    set out {}
    set seen [dict create]
    foreach line [split [string trimright $text \n] \n] {
        set words [netlist::words $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            lappend out [join [lreplace $words 1 1 $name] { }]
            continue
        }
        if {$head eq ".ends"} {
            lappend out ".ends $name"
            continue
        }
        if {[string index $head 0] ne "m"} {
            lappend out $line
            continue
        }
        if {[llength $words] < 6} {
            util::fail "leaf variant $name: M element '$line' has no model"
        }
        set card [string tolower [lindex $words 5]]
        if {![dict exists $geometry_of $card]} {
            util::fail "leaf variant $name: [lindex $words 0] is on card $card, which is no geometry card"
        }
        if {![dict exists $shifts $head]} {
            util::fail "leaf variant $name: no vth0 shift for [lindex $words 0]"
        }
        dict set seen $head 1
        set dv [util::real [dict get $shifts $head] "vth0 shift of [lindex $words 0]"]
        set kept {}
        foreach w [lrange $words 6 end] {
            if {[regexp -nocase {^delvto=(.*)$} $w -> v]} {
                set dv [expr {$dv + [util::real $v "delvto of [lindex $words 0]"]}]
                continue
            }
            lappend kept $w
        }
        set model [expr {$node eq "" ? $card : [sigma::card_name $card $node]}]
        lappend out [join [concat [lrange $words 0 4] [list $model] $kept [list "delvto=[format %.10g $dv]"]] { }]
    }
    foreach device [dict keys $shifts] {
        if {![dict exists $seen $device]} {
            util::fail "leaf variant $name: a shift is given for $device, which the kind lacks"
        }
    }
    return "[join $out \n]\n"
}

# The M elements of a kind's subckt text: a list of {device card}, both
# in lower case.
proc sigma::devices {text} {
    set out {}
    foreach line [split $text \n] {
        set words [netlist::words $line]
        set head [string tolower [lindex $words 0]]
        if {[string index $head 0] eq "m" && [llength $words] >= 6} {
            lappend out [list $head [string tolower [lindex $words 5]]]
        }
    }
    return $out
}

proc sigma::card_name {card node} {
    return "${card}_$node"
}

# A geometry card moved in Leff by dl_um (lint less half of it, the
# shift of fastform::device_form): values as fastform::geometry_form
# gives them. Returns the .model text.
proc sigma::shifted_card {name type values dl_um scale} {
    set ps {}
    set found 0
    foreach {p v} $values {
        if {$p eq "lint"} {
            set v [format %.15e [expr {[util::real $v "lint of $name"] - 0.5 * $scale * $dl_um}]]
            set found 1
        }
        lappend ps "$p=$v"
    }
    if {!$found} {
        util::fail "card $name has no lint to move"
    }
    set out [list ".model $name $type"]
    for {set i 0} {$i < [llength $ps]} {incr i 4} {
        lappend out "+ [join [lrange $ps $i [expr {$i + 3}]] { }]"
    }
    return [join $out \n]
}

# THE DRAWS
# Each device of a kind: its geometry's mismatch sigma of vth0, its
# family's Leff sigma (the kit's process sigma; 0 where the kit gives
# none) and its die-wide vth0 terms. devices: {device card}; geo_stats:
# geometry id -> dict of statistics::family, or error; geometry_of: card
# -> geometry id. Returns device -> {mm_v dl_um terms}.
proc sigma::device_table {devices geo_stats geometry_of} {
    set out [dict create]
    foreach item $devices {
        lassign $item device card
        set id [dict get $geometry_of $card]
        set row [dict get $geo_stats $id]
        if {[dict exists $row error]} {
            util::fail "device $device (geometry $id): the kit's statistics are not read: [dict get $row error]"
        }
        set st [dict get $row stats]
        set dl [expr {[dict exists $st dl_process_sigma_um] ? [dict get $st dl_process_sigma_um] : 0.0}]
        set terms [expr {[dict exists $st dvt_process_terms] ? [dict get $st dvt_process_terms] : {}}]
        dict set out $device [list [dict get $st dvt_mm_sigma_v] $dl $terms]
    }
    return $out
}

# What a geometry takes from the kit, for the report: a row of
# regions::device_statistics as {id family read_as w_um l_um devices
# mm_v dl_um vt_vars missing}.
proc sigma::geometry_row {row} {
    set out [dict create id [dict get $row id] family [dict get $row family] read_as [dict get $row read_as] \
        w_um [dict get $row w_um] l_um [dict get $row l_um] devices [dict get $row devices]]
    if {[dict exists $row error]} {
        return [dict merge $out [dict create mm_v "" dl_um "" vt_vars "" missing [list [dict get $row error]]]]
    }
    set st [dict get $row stats]
    set vars [lsort -unique [lmap t [expr {[dict exists $st dvt_process_terms] ? [dict get $st dvt_process_terms] : {}}] {dict get $t var}]]
    set missing [expr {[dict exists $st process_missing] ? [dict get $st process_missing] : {}}]
    if {[dict get $st dvt_mm_sigma_v] == 0} {
        lappend missing "vth0 mismatch: [dict get $st card_source] gives none"
    }
    return [dict merge $out [dict create mm_v [dict get $st dvt_mm_sigma_v] \
        dl_um [expr {[dict exists $st dl_process_sigma_um] ? [dict get $st dl_process_sigma_um] : 0.0}] \
        vt_vars $vars missing $missing]]
}

# The die-wide vth0 shift of a device at z of the kit's process variable
# (b z + a z^2 summed over its terms, V); every term must be of var.
proc sigma::vt_shift {terms var z} {
    set shift 0.0
    foreach t $terms {
        if {[dict get $t var] ne $var} {
            util::fail "die-wide threshold: a device depends on [dict get $t var], others on $var; one process variable is supported"
        }
        set shift [expr {$shift + [dict get $t b] * $z + [dict get $t a] * $z * $z}]
    }
    return $shift
}

# The one process variable of the devices' die-wide vth0, "" for none.
proc sigma::vt_variable {table} {
    set vars {}
    dict for {device row} $table {
        foreach t [lindex $row 2] {
            if {[dict get $t var] ni $vars} {
                lappend vars [dict get $t var]
            }
        }
    }
    if {[llength $vars] > 1} {
        util::fail "die-wide threshold: the devices' vth0 depend on [join $vars {, }]; one process variable is supported"
    }
    return [lindex $vars 0]
}

# THE STATISTICS OF A STATE
# From the powers of one state at one die-wide node: powers a list over
# the dL nodes (z_L, weights w_L) of lists over the same mismatch draws.
# mean = sum w m_q; var = sum w (s_q^2 + (m_q - mean)^2) (m_q, s_q the
# draws' mean and sd at node q), and E[X | dL] by bitcell::node_cmean on
# the node means, dL = z_L sigma_ref. Returns mu sigma cmean rms means.
proc sigma::state_stats {powers zs ws sigma_ref} {
    if {[llength $powers] != [llength $zs] || [llength $zs] != [llength $ws]} {
        util::fail "state statistics: [llength $powers] node lists for [llength $zs] nodes and [llength $ws] weights"
    }
    set mu 0.0
    set within 0.0
    set means {}
    foreach ps $powers w $ws {
        foreach p $ps {
            if {![string is double -strict $p] || !($p > 0)} {
                util::fail "state statistics: a power '$p' is not above zero"
            }
        }
        lassign [fit::mean_sd $ps] m s
        lappend means $m
        set mu [expr {$mu + $w * $m}]
        set within [expr {$within + $w * $s * $s}]
    }
    # the spread of the node means about mu, summed as squares
    set var $within
    foreach m $means w $ws {
        set var [expr {$var + $w * ($m - $mu) * ($m - $mu)}]
    }
    set dls [lmap z $zs {expr {$z * $sigma_ref}}]
    lassign [bitcell::node_cmean $dls $means $sigma_ref $mu] cmean shape rms
    return [dict create mu $mu sigma [expr {sqrt($var)}] cmean $cmean rms $rms means $means]
}

# The unshifted copy of a state against the model's leaf deck: their
# relative difference (0 when both are exactly zero, a state that leaks
# nothing). A power that is no number or negative, or one of the two zero,
# fails.
proc sigma::zero_check {state kind zero_w model_w} {
    foreach {what v} [list "unshifted copy" $zero_w "model's leaf deck" $model_w] {
        if {![string is double -strict $v] || $v < 0} {
            util::fail "macro sigma: state $state ($kind): the $what's power '$v' is negative or no number"
        }
    }
    if {$zero_w == 0 && $model_w == 0} {
        return 0.0
    }
    if {$zero_w == 0 || $model_w == 0} {
        util::fail "macro sigma: state $state ($kind) unshifted reads [format %.6g $zero_w] W against the model's [format %.6g $model_w] W: one of them is zero"
    }
    return [expr {abs($zero_w - $model_w) / $model_w}]
}

# A mode's total of unshifted copies against the model's: run_blocks
# state -> block -> count; stats state -> {zero_w nominal_w}. Returns the
# relative difference; over zero_rel_max fails.
proc sigma::mode_zero_check {label run_blocks stats} {
    variable zero_rel_max
    set zero 0.0
    set model 0.0
    dict for {state blocks} $run_blocks {
        if {![dict exists $stats $state]} {
            util::fail "macro sigma: mode $label: state $state has no statistics"
        }
        set count [tcl::mathop::+ 0 {*}[dict values $blocks]]
        set zero [expr {$zero + $count * [dict get $stats $state zero_w]}]
        set model [expr {$model + $count * [dict get $stats $state nominal_w]}]
    }
    if {!($model > 0)} {
        util::fail "macro sigma: mode $label: the model's total is [format %.6g $model] W"
    }
    set rel [expr {($zero - $model) / $model}]
    if {abs($rel) > $zero_rel_max} {
        util::fail "macro sigma: mode $label: the unshifted copies total [format %.6g $zero] W against the model's leaf decks' [format %.6g $model] W, [format %+.2g $rel] apart (limit $zero_rel_max)"
    }
    return $rel
}

# The standard error of a state's mean from its draws. The same draws
# stand at every node, so the mean is the draws' mean of y_j = sum over
# die-wide nodes v and L nodes q of w_v w_q p_vqj, and its standard error
# is sd(y) / sqrt(n). by: {v q} -> powers in draw order.
proc sigma::mean_se {by vt_ws l_ws} {
    set n ""
    set ys {}
    foreach wv $vt_ws v [lsearch -all $vt_ws *] {
        foreach wq $l_ws q [lsearch -all $l_ws *] {
            if {![dict exists $by [list $v $q]]} {
                util::fail "mean's standard error: no powers at die-wide node $v, L node $q"
            }
            set ps [dict get $by [list $v $q]]
            if {$n eq ""} {
                set n [llength $ps]
                set ys [lrepeat $n 0.0]
            } elseif {[llength $ps] != $n} {
                util::fail "mean's standard error: [llength $ps] draws at die-wide node $v, L node $q, $n at the first"
            }
            set ys [lmap y $ys p $ps {expr {$y + $wv * $wq * $p}}]
        }
    }
    lassign [fit::mean_sd $ys] - sd
    return [expr {$sd / sqrt($n)}]
}

# A mode's mean's standard error: the states' draws are their own, so
# sqrt(sum over states of (count x se)^2). run_blocks: state -> block ->
# count; stats: state -> {mu_se_w}.
proc sigma::mode_mean_se {label run_blocks stats} {
    set var 0.0
    dict for {state blocks} $run_blocks {
        if {![dict exists $stats $state mu_se_w]} {
            util::fail "macro sigma: mode $label: state $state has no standard error of its mean"
        }
        set count [tcl::mathop::+ 0 {*}[dict values $blocks]]
        set var [expr {$var + ($count * [dict get $stats $state mu_se_w]) ** 2}]
    }
    return [expr {sqrt($var)}]
}

# A state that leaks nothing: every copy, shifted or not, reads exactly
# zero, else it fails. The statistics of sigma_stage with mu 0, sigma 0
# and no conditional mean at every die-wide node.
proc sigma::leakless {state kind lists vt_nodes} {
    foreach ps $lists {
        foreach p $ps {
            if {![string is double -strict $p] || $p != 0} {
                util::fail "macro sigma: state $state ($kind) reads zero unshifted but '$p' W in a shifted copy"
            }
        }
    }
    set nodes [lmap zv [lindex $vt_nodes 0] wv [lindex $vt_nodes 1] {
        dict create mu 0.0 sigma 0.0 cmean "" rms 0.0 means {} z $zv weight $wv
    }]
    return [dict create kind $kind nominal_w 0.0 zero_w 0.0 zero_rel 0.0 mu_w 0.0 mu_se_w 0.0 sigma_w 0.0 nodes $nodes]
}

# THE REGIONS OF A MODE
# The estimator's regions for one run of the model: each region of the
# layout (regions::build) with its leaf count n and, per kind placed in
# it, that kind's states in the proportions the run gives them in the
# region's block. A block's leaves of a kind that the layout does not
# place lie in a cell drawn flat: the block's one flat region, or where
# the block has none, the macro's one flat region; more than one, or
# leaves unaccounted for, fail. run_blocks:
# state -> block -> count; kinds_of: state -> kind. Returns region key ->
# {block box n states} (states: state -> count).
proc sigma::mode_regions {regions run_blocks kinds_of} {
    # the run's counts: block -> kind -> state -> count
    set by [dict create]
    dict for {state blocks} $run_blocks {
        if {![dict exists $kinds_of $state]} {
            util::fail "mode regions: state $state has no kind"
        }
        set kind [string tolower [dict get $kinds_of $state]]
        dict for {block count} $blocks {
            dict set by $block $kind $state [expr {[dict exists $by $block $kind $state] ? [dict get $by $block $kind $state] + $count : $count}]
        }
    }
    # the layout's placed leaves: block -> kind -> count, and flat regions
    set placed [dict create]
    set flat [dict create]
    dict for {key r} $regions {
        set block [dict get $r block]
        if {[dict get $r flat]} {
            dict lappend flat $block $key
        }
        dict for {kind count} [dict get $r kinds] {
            set kind [string tolower $kind]
            dict set placed $block $kind [expr {[dict exists $placed $block $kind] ? [dict get $placed $block $kind] + $count : $count}]
        }
    }
    set out [dict create]
    dict for {key r} $regions {
        dict set out $key [dict create block [dict get $r block] box [dict get $r box] n 0 states [dict create]]
    }
    dict for {block kinds} $by {
        dict for {kind states} $kinds {
            set total [tcl::mathop::+ 0 {*}[dict values $states]]
            set have [expr {[dict exists $placed $block $kind] ? [dict get $placed $block $kind] : 0}]
            if {$have > $total} {
                util::fail "mode regions: the layout places $have of $kind in $block, the run $total"
            }
            # the placed leaves, state by state in the run's proportions
            set shares [dict map {state count} $states {expr {double($count) / $total}}]
            dict for {key r} $regions {
                if {[dict get $r block] ne $block} continue
                set n 0
                dict for {k c} [dict get $r kinds] {
                    if {[string tolower $k] eq $kind} { incr n $c }
                }
                if {!$n} continue
                dict for {state share} $shares {
                    dict set out $key states $state [expr {[sigma::state_count $out $key $state] + $n * $share}]
                }
                dict set out $key n [expr {[dict get $out $key n] + $n}]
            }
            set left [expr {$total - $have}]
            if {$left == 0} continue
            if {[dict exists $flat $block]} {
                set keys [dict get $flat $block]
            } else {
                set keys [concat {*}[dict values $flat]]
            }
            if {[llength $keys] != 1} {
                set count [expr {[dict exists $flat $block] ? [llength [dict get $flat $block]] : 0}]
                util::fail "mode regions: $left of $kind in $block are not placed by the layout, and the block has $count flat regions and the macro [llength [concat {*}[dict values $flat]]], not one"
            }
            set key [lindex $keys 0]
            dict for {state share} $shares {
                dict set out $key states $state [expr {[sigma::state_count $out $key $state] + $left * $share}]
            }
            dict set out $key n [expr {[dict get $out $key n] + $left}]
        }
    }
    # a region the run leaves empty
    dict for {key r} $out {
        if {[dict get $r n] == 0} {
            dict unset out $key
        }
    }
    return $out
}

proc sigma::state_count {out key state} {
    return [expr {[dict exists $out $key states $state] ? [dict get $out $key states $state] : 0.0}]
}

# The estimator's config of a mode at one die-wide node: stats: state ->
# {mu sigma cmean} at that node.
proc sigma::regions_config {mode_regions stats outline sigma_L d2d_share dmax_um} {
    set regions [dict create]
    dict for {key r} $mode_regions {
        set n [dict get $r n]
        set kinds [dict create]
        dict for {state count} [dict get $r states] {
            if {![dict exists $stats $state]} {
                util::fail "regions config: state $state has no statistics"
            }
            set st [dict get $stats $state]
            set alpha [expr {$count / double($n)}]
            if {[dict get $st cmean] eq ""} {
                # a state that leaks nothing
                dict set kinds $state [dict create alpha $alpha mu 0 sigma 0]
                continue
            }
            dict set kinds $state [dict create alpha $alpha \
                mu [dict get $st mu] sigma [dict get $st sigma] fitted [dict get $st cmean]]
        }
        dict set regions $key [dict create box [dict get $r box] n $n kinds $kinds]
    }
    return [dict create outline $outline regions $regions sigma_L $sigma_L mu_L 0.0 \
        d2d_share $d2d_share Dmax_um $dmax_um]
}

# A mode's estimate over the die-wide nodes: ests a list of
# {weight estimate} (estimator::regions_estimate). The die-wide threshold
# is a die-to-die part: d2d = sum w d2d_v + the nodes' spread of means.
proc sigma::mixture {ests} {
    set mean 0.0
    set m2 0.0
    set d2d 0.0
    set wid 0.0
    set diag 0.0
    set sw 0.0
    foreach item $ests {
        lassign $item w e
        set m [dict get $e mean]
        set mean [expr {$mean + $w * $m}]
        set m2 [expr {$m2 + $w * ($m * $m)}]
        set d2d [expr {$d2d + $w * [dict get $e d2d]}]
        set wid [expr {$wid + $w * [dict get $e wid]}]
        set diag [expr {$diag + $w * [dict get $e diagonal]}]
        set sw [expr {$sw + $w}]
    }
    if {abs($sw - 1.0) > 1e-9} {
        util::fail "mixture: the weights sum to $sw, not 1"
    }
    set between [expr {max(0.0, $m2 - $mean * $mean)}]
    set d2d [expr {$d2d + $between}]
    set var [expr {$d2d + $wid + $diag}]
    return [dict create mean $mean var $var sigma [expr {sqrt($var)}] d2d $d2d wid $wid diagonal $diag vt_between $between]
}

# THE LEAF KINDS' MONTE CARLO
# The copies of every state of one kind: a zero copy (no shift, the
# model's own card) and, at each die-wide node and dL node, the same
# mismatch draws (common random numbers). table: device -> {mm_v dl_um
# terms}; draws: state -> list of device -> z. Returns a list of copies,
# each {id state node_v node_l draw shifts card_node}.
proc sigma::kind_copies {states table draws vt_nodes l_nodes var} {
    set out {}
    set zero [dict map {device row} $table {expr {0.0}}]
    foreach state $states {
        lappend out [dict create state $state node_v "" node_l "" draw "" shifts $zero card_node ""]
        foreach zv [lindex $vt_nodes 0] v [lsearch -all [lindex $vt_nodes 0] *] {
            set base [dict map {device row} $table {sigma::vt_shift [lindex $row 2] $var $zv}]
            foreach q [lsearch -all [lindex $l_nodes 0] *] {
                foreach z [dict get $draws $state] j [lsearch -all [dict get $draws $state] *] {
                    set shifts [dict map {device row} $table {
                        expr {[dict get $base $device] + [lindex $row 0] * [dict get $z $device]}
                    }]
                    lappend out [dict create state $state node_v $v node_l $q draw $j shifts $shifts card_node "l$q"]
                }
            }
        }
    }
    set i 0
    return [lmap c $out {dict set c id c[incr i]}]
}

# The held-port decks of one kind's copies, copies_per_deck a deck: each
# copy its own variant subckt, ports held at its state's levels, internal
# nets set and read back as insitu::kind_deck sets them. Returns a list of
# {deck_id text names}.
proc sigma::kind_decks {ctx kind model_states copies cards point gmin} {
    variable copies_per_deck
    set text [insitu::kind_text $ctx $kind]
    set out {}
    for {set first 0} {$first < [llength $copies]} {incr first $copies_per_deck} {
        set chunk [lrange $copies $first [expr {$first + $copies_per_deck - 1}]]
        set sources {}
        set instances {}
        set nodesets [dict create]
        set rails [dict create]
        set groups {}
        set subckts {}
        foreach c $chunk {
            set id [dict get $c id]
            set state [dict get $model_states [dict get $c state]]
            set name "skl_v_[deck::id $kind]_$id"
            lappend subckts [sigma::variant $text $name [dict get $c shifts] [dict get $c card_node] [dict get $cards geometry_of]]
            set nodes {}
            set counted {}
            foreach port [dict get $state ports] {
                lassign $port pname role share
                if {$role eq "ground"} {
                    lappend nodes 0
                    continue
                }
                set node "${id}_[deck::id $pname]"
                lappend nodes $node
                lappend sources [list $node $share]
                if {$role in {supply counted}} {
                    lappend counted $node
                }
            }
            lappend instances [list x$id $nodes $name]
            set at_rails {}
            foreach net [dict get $state internal] {
                lassign $net nname share volts
                dict set nodesets "x$id.$nname" [expr {$volts / [dict get $ctx vdd_v]}]
                set rail [insitu::rail $share]
                if {$rail ne ""} {
                    lappend at_rails [list "x$id.$nname" $rail]
                }
            }
            if {[llength $at_rails]} {
                dict set rails $id $at_rails
            }
            lappend groups [list $id $counted]
        }
        set deck_id "[deck::id $kind]_d[expr {$first / $copies_per_deck}]"
        set circuit [dict create title "[dict get $ctx name] leaf $kind under variation, [llength $chunk] copies" \
            scale [dict get $ctx scale] cards "[dict get $ctx cards]\n[dict get $cards shifted]" \
            subckts [join $subckts \n] gmin $gmin sources $sources instances $instances \
            nodesets $nodesets groups $groups rails $rails]
        lassign [deck::held $circuit [list $point]] deck_text names
        lappend out [list $deck_id $deck_text $names]
    }
    return $out
}

# The geometry cards of the macro at every dL node: geometry_of (card ->
# geometry id), shifted (the .model text of every card at every node).
# Each family moves by z_L times its own Leff sigma.
proc sigma::node_cards {lib section geos geo_sigma_l l_nodes scale} {
    set geometry_of [dict create]
    set shifted {}
    foreach geo $geos {
        set card [string tolower [fastform::geometry_model $section $geo]]
        dict set geometry_of $card [dict get $geo id]
        set form [fastform::geometry_form $lib $section $geo]
        set sl [dict get $geo_sigma_l [dict get $geo id]]
        foreach z [lindex $l_nodes 0] q [lsearch -all [lindex $l_nodes 0] *] {
            lappend shifted [sigma::shifted_card [sigma::card_name $card l$q] [dict get $form type] \
                [dict get $form values] [expr {$z * $sl}] $scale]
        }
    }
    return [dict create geometry_of $geometry_of shifted [join $shifted \n]]
}

# THE VERB'S STAGE
# The macro's leakage mean and sigma per mode at the corner: the in-situ
# states of the last macro model run (build/macro/CORNER/states.tcl), each
# state's Monte Carlo in its leaf deck (the kit's mismatch of vth0 per
# device, Leff at Gauss-Hermite nodes, the kit's die-wide vth0 at its
# nodes where a device has one), the regions of the layout (regions::build)
# and the estimator by region; the side file (JSON) and the report.
proc macro::sigma_stage {run_id kit corner name mcfg vcfg out} {
    set states_file [file join [run::outdir macro $corner] states.tcl]
    if {![file exists $states_file]} {
        util::fail "$states_file not found: run bin/skleakmap macro model first"
    }
    set model [source $states_file]
    foreach key {sigma_draws sigma_l_nodes sigma_seed sigma_ref_family sigma_field_samples sigma_field_nodes} {
        if {![dict exists $mcfg $key]} {
            util::fail "config/macro.tcl gives no $key"
        }
    }
    set draws_n [dict get $mcfg sigma_draws]
    if {![string is integer -strict $draws_n] || $draws_n < 2} {
        util::fail "config/macro.tcl: sigma_draws '$draws_n' is not a whole number of at least 2"
    }
    set l_nodes [estimator::normal_rule [dict get $mcfg sigma_l_nodes]]
    set vt_rule [estimator::normal_rule [dict get $vcfg vt_nodes]]
    set ctx [macro::context $kit $corner $name [file join $out netlist]]
    set lib [dict get $kit model_lib]
    set section [dict get [kit::corner $corner] process]
    set geos [fastform::geometries [dict get $ctx nl] [dict get $ctx top]]

    # the kit's statistics per geometry
    set geo_stats [dict create]
    set geo_sigma_l [dict create]
    set ref_sigma ""
    foreach row [regions::device_statistics $lib [dict get $ctx nl] [dict get $ctx top]] {
        dict set geo_stats [dict get $row id] $row
        set sl 0.0
        if {[dict exists $row stats dl_process_sigma_um]} {
            set sl [dict get $row stats dl_process_sigma_um]
        }
        dict set geo_sigma_l [dict get $row id] $sl
        if {[string equal -nocase [dict get $row family] [dict get $mcfg sigma_ref_family]]} {
            if {$ref_sigma ne "" && abs($ref_sigma - $sl) > 1e-12} {
                util::fail "macro sigma: the reference family [dict get $mcfg sigma_ref_family] has Leff sigmas $ref_sigma and $sl um over its geometries"
            }
            set ref_sigma $sl
        }
    }
    set geometries [lmap {id row} $geo_stats {sigma::geometry_row $row}]
    if {$ref_sigma eq "" || !($ref_sigma > 0)} {
        util::fail "macro sigma: the reference family [dict get $mcfg sigma_ref_family] has no Leff sigma in the macro"
    }
    set cards [sigma::node_cards $lib $section $geos $geo_sigma_l $l_nodes [dict get $ctx scale]]

    # the runs the Liberty's modes stand for: clocks low, the alternating
    # pattern (the candidate's sample, macro model without --full)
    set runs [lmap r [dict get $model runs] {
        expr {[lsort -unique [dict values [dict get $r clocks]]] eq "0" && [dict get $r pattern] eq "alternating" ? $r : [continue]}
    }]
    if {![llength $runs]} {
        util::fail "macro sigma: $states_file holds no run with the clocks low and the alternating pattern"
    }

    # the states of those runs, by kind
    set used [dict create]
    foreach r $runs {
        dict for {state blocks} [dict get $r blocks] {
            dict set used $state 1
        }
    }
    set bykind [dict create]
    foreach state [lsort -dictionary [dict keys $used]] {
        dict lappend bykind [dict get $model states $state kind] $state
    }

    # the copies and their decks
    set point [dict create id [insitu::point_id [dict get $model vdd_v] [dict get $model temp_c]] \
        vdd_v [dict get $model vdd_v] temp_c [dict get $model temp_c]]
    set gen [rng::make [dict get $mcfg sigma_seed]]
    set texts [dict create]
    set expect [dict create]
    set copy_of [dict create]
    set deck_kind [dict create]
    set tables [dict create]
    set vt_var ""
    dict for {kind states} $bykind {
        set devices [sigma::devices [insitu::kind_text $ctx $kind]]
        set table [sigma::device_table $devices $geo_stats [dict get $cards geometry_of]]
        set var [sigma::vt_variable $table]
        if {$var ne ""} {
            if {$vt_var ne "" && $vt_var ne $var} {
                util::fail "macro sigma: die-wide vth0 on $vt_var and $var; one process variable is supported"
            }
            set vt_var $var
        }
        dict set tables $kind [dict create devices [llength $devices] vt_var $var]
        set vt_nodes [expr {$var eq "" ? {{0.0} {1.0}} : $vt_rule}]
        set draws [dict create]
        foreach state $states {
            set list {}
            for {set j 0} {$j < $draws_n} {incr j} {
                lappend list [dict map {device row} $table {rng::normal gen}]
            }
            dict set draws $state $list
        }
        set copies [sigma::kind_copies $states $table $draws $vt_nodes $l_nodes $var]
        # a copy's shifts are in its deck's text; the statistics need the rest
        foreach c $copies {
            dict set copy_of $kind [dict get $c id] [dict remove $c shifts]
        }
        foreach d [sigma::kind_decks $ctx $kind [dict get $model states] $copies $cards $point [dict get $model gmin]] {
            lassign $d deck_id text names
            dict set texts $deck_id $text
            dict set expect $deck_id $names
            dict set deck_kind $deck_id $kind
        }
        dict set tables $kind vt_nodes $vt_nodes
    }
    set t0 [clock milliseconds]
    set res [ngspice::run_decks $texts $expect "set ngbehavior=hsa\nset ng_nomodcheck\n" [file join $out run] "leaf kinds under variation"]
    set decks_n [dict size $texts]
    unset texts expect
    set wall_s [expr {([clock milliseconds] - $t0) / 1000.0}]
    set core_s 0.0
    set cached 0
    set cached_runs {}
    set powers [dict create]
    dict for {deck_id r} $res {
        set kind [dict get $deck_kind $deck_id]
        if {[dict exists $r wall_s]} {
            set core_s [expr {$core_s + [dict get $r wall_s]}]
        }
        if {[dict exists $r cached] && [dict get $r cached]} {
            incr cached
            if {[dict exists $r run] && [dict get $r run] ni $cached_runs} {
                lappend cached_runs [dict get $r run]
            }
        }
        dict for {reading value} [dict get $r vals] {
            if {[regexp {_rail_(c[0-9]+)_v$} $reading -> id]} {
                set limit [expr {$insitu::readback_share * [dict get $point vdd_v]}]
                if {$value > $limit} {
                    util::fail "leaf deck $deck_id: copy $id ([dict get $copy_of $kind $id state]) left its in-situ state: its rail nets are [format %.3g $value] V from their rails in sum, over [format %.3g $limit] V"
                }
                continue
            }
            if {![regexp {_power_(c[0-9]+)_w$} $reading -> id]} {
                util::fail "leaf deck $deck_id: reading $reading is no copy's power"
            }
            dict set powers $kind $id $value
        }
    }

    # each state's statistics at each die-wide node
    set stats [dict create]
    dict for {kind states} $bykind {
        set vt_nodes [dict get $tables $kind vt_nodes]
        foreach state $states {
            set by [dict create]
            set zero ""
            dict for {id c} [dict get $copy_of $kind] {
                if {[dict get $c state] ne $state} continue
                if {![dict exists $powers $kind $id]} {
                    util::fail "macro sigma: no power of copy $id of $kind"
                }
                set p [dict get $powers $kind $id]
                if {[dict get $c node_v] eq ""} {
                    set zero $p
                    continue
                }
                dict lappend by [list [dict get $c node_v] [dict get $c node_l]] $p
            }
            set model_w [dict get $model state_w $state]
            set zero_rel [sigma::zero_check $state $kind $zero $model_w]
            if {$model_w == 0} {
                dict set stats $state [sigma::leakless $state $kind [dict values $by] $vt_nodes]
                continue
            }
            set nodes {}
            foreach zv [lindex $vt_nodes 0] wv [lindex $vt_nodes 1] v [lsearch -all [lindex $vt_nodes 0] *] {
                set lists [lmap q [lsearch -all [lindex $l_nodes 0] *] {dict get $by [list $v $q]}]
                set st [sigma::state_stats $lists [lindex $l_nodes 0] [lindex $l_nodes 1] $ref_sigma]
                lappend nodes [dict merge $st [dict create z $zv weight $wv]]
            }
            lassign [bitcell::mixture [lmap nd $nodes {list [dict get $nd weight] [dict get $nd mu] [dict get $nd sigma]}]] mu sg
            set se [sigma::mean_se $by [lindex $vt_nodes 1] [lindex $l_nodes 1]]
            dict set stats $state [dict create kind $kind nominal_w $model_w zero_w $zero zero_rel $zero_rel \
                mu_w $mu mu_se_w $se sigma_w $sg nodes $nodes]
        }
    }

    # the regions of the layout and each mode's estimate
    set counts [dict create]
    dict for {kind c} [dict get $ctx census] {
        if {[dict get $c type] eq "subckt"} {
            dict set counts [string tolower $kind] [dict get $c count]
        }
    }
    set gds [file join [dict get $kit path] libs.ref sky130_sram_macros gds $name.gds]
    set layout [regions::read $gds $name [dict keys $counts]]
    set regions [regions::build $layout [dict get $ctx kinds] [dict get $mcfg blocks]]
    set outline [dict get $layout top]
    lassign $outline ox0 oy0 ox1 oy1
    set kinds_of [dict map {state s} [dict get $model states] {dict get $s kind}]
    set vt_count [llength [lindex $vt_rule 0]]
    set modes {}
    set t1 [clock milliseconds]

    # the leaves at their places: the same for every run (a run changes
    # states, not leaves)
    set placed [dict create]
    foreach leaf [dict get $layout leaves] {
        lassign [regions::leaf_region $leaf [dict get $ctx kinds] [dict get $mcfg blocks]] block under
        lassign [lindex $leaf 2] x0 y0 x1 y1
        dict lappend placed "$block|$under" [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
    }
    set first [sigma::mode_regions $regions [dict get [lindex $runs 0] blocks] $kinds_of]
    set points [dict map {key m} $first {
        sigma::region_points [expr {[dict exists $placed $key] ? [dict get $placed $key] : {}}] [dict get $m n] [dict get $m box]
    }]
    set share [dict get $vcfg d2d_share]
    set intervals $estimator::table_intervals
    set t2 [clock milliseconds]
    set pairs [sigma::leaf_pairs $points [list [dict get $vcfg dmax_um] $share $share [expr {(1.0 - $share) / $intervals}] $intervals]]
    set pairs_s [expr {([clock milliseconds] - $t2) / 1000.0}]

    foreach r $runs {
        set mregions [sigma::mode_regions $regions [dict get $r blocks] $kinds_of]
        dict for {key m} $mregions {
            if {![dict exists $first $key] || [dict get $first $key n] != [dict get $m n]} {
                util::fail "macro sigma: run [dict get $r label] has [dict get $m n] leaves in region $key, the first run [expr {[dict exists $first $key] ? [dict get $first $key n] : 0}]"
            }
        }
        set zero_total_rel [sigma::mode_zero_check [dict get $r label] [dict get $r blocks] $stats]
        set mean_se [sigma::mode_mean_se [dict get $r label] [dict get $r blocks] $stats]
        set ests {}
        set worst_check 0.0
        set count [expr {$vt_var eq "" ? 1 : $vt_count}]
        for {set v 0} {$v < $count} {incr v} {
            set at [dict map {state s} $stats {
                set nodes [dict get $s nodes]
                set nd [lindex $nodes [expr {[llength $nodes] == 1 ? 0 : $v}]]
                dict create mu [dict get $nd mu] sigma [dict get $nd sigma] cmean [dict get $nd cmean]
            }]
            set w [expr {$vt_var eq "" ? 1.0 : [lindex $vt_rule 1 $v]}]
            set config [sigma::regions_config $mregions $at $outline $ref_sigma [dict get $vcfg d2d_share] [dict get $vcfg dmax_um]]
            set e [estimator::regions_estimate $config]
            lappend ests [list $w $e]
            if {$r eq [lindex $runs 0] && $v == $count / 2} {
                set field_at [dict create label [dict get $r label] config $config estimate $e \
                    z [expr {$vt_var eq "" ? 0.0 : [lindex $vt_rule 0 $v]}]]
            }
            # the estimate by region against the leaves at their places
            set leaves_var [sigma::leaves_var $config $pairs]
            lassign [estimator::regions_judge [dict get $e var] $leaves_var] ok error
            if {abs($error) >= abs($worst_check)} {
                set worst_check $error
                set check_leaves_var $leaves_var
                set check_regions_var [dict get $e var]
            }
        }
        set est [sigma::mixture $ests]
        set n [tcl::mathop::+ 0 {*}[lmap {k m} $mregions {dict get $m n}]]
        # the region figures at the middle die-wide node
        set mid [lindex $ests [expr {[llength $ests] / 2}] 1]
        lappend modes [dict create label [dict get $r label] pins [dict get $r pins] nominal_w [dict get $r corner_w] zero_total_rel $zero_total_rel mean_se_w $mean_se \
            mean_w [dict get $est mean] sigma_w [dict get $est sigma] d2d_var [dict get $est d2d] \
            wid_var [dict get $est wid] diagonal_var [dict get $est diagonal] vt_between_var [dict get $est vt_between] n $n \
            check_error $worst_check check_ok [expr {abs($worst_check) <= $estimator::regions_limit}] \
            check_regions_var $check_regions_var check_leaves_var $check_leaves_var \
            regions [dict map {key m} $mregions {
                dict create block [dict get $m block] box [dict get $m box] n [dict get $m n] \
                    mean_w [dict get $mid regions $key mean] sigma_w [dict get $mid regions $key sigma]
            }]]
    }
    set estimate_s [expr {([clock milliseconds] - $t1) / 1000.0}]

    # the field Monte Carlo at the leaves' places, one mode at one node
    set t3 [clock milliseconds]
    set mc [sigma::field_mc [dict get $field_at config] $points [dict get $mcfg sigma_seed] \
        [dict get $mcfg sigma_field_samples] [dict get $mcfg sigma_field_nodes]]
    set est_var [expr {[dict get $field_at estimate d2d] + [dict get $field_at estimate wid]}]
    lassign [estimator::regions_judge $est_var [dict get $mc var]] field_ok field_error
    set field_check [dict merge $mc [dict create label [dict get $field_at label] z [dict get $field_at z] \
        nodes [dict get $mcfg sigma_field_nodes] estimate_var $est_var estimate_wid [dict get $field_at estimate wid] estimate_mean [dict get $field_at estimate mean] \
        error $field_error ok $field_ok seconds [expr {([clock milliseconds] - $t3) / 1000.0}]]]

    set result [dict create run $run_id corner $corner name $name model_run [dict get $model run] vdd_v [dict get $model vdd_v] \
        gds $gds outline $outline width_um [expr {$ox1 - $ox0}] height_um [expr {$oy1 - $oy0}] \
        d2d_share [dict get $vcfg d2d_share] dmax_um [dict get $vcfg dmax_um] \
        sigma_ref_family [dict get $mcfg sigma_ref_family] sigma_l_um $ref_sigma \
        draws $draws_n l_nodes $l_nodes vt_nodes [expr {$vt_var eq "" ? 1 : $vt_count}] vt_var $vt_var seed [dict get $mcfg sigma_seed] \
        gmin [dict get $model gmin] decks $decks_n copies [tcl::mathop::+ 0 {*}[lmap {k c} $copy_of {dict size $c}]] \
        wall_s $wall_s core_s $core_s cached $cached cached_runs $cached_runs estimate_s $estimate_s pairs_s $pairs_s check_limit $estimator::regions_limit \
        kinds $tables stats $stats modes $modes geometries $geometries field_check $field_check]
    util::write_file [file join $out sigma.tcl] \
        "# Generated by bin/skleakmap macro sigma (lib/skleakmap/macro/sigma.tcl), run $run_id; do not edit.\n[list dict create {*}$result]\n"
    util::write_file [file join $out [macro::lib_name $name $corner].sigma.json] [sigma::side_file $result]
    set md [report::macro_sigma_md $result]
    util::write_file [file join $out macro_sigma.md] $md
    puts $md
    set misses 0
    if {![dict get $field_check ok]} {
        puts "MISS field Monte Carlo ([dict get $field_check label], die-wide node z = [format %g [dict get $field_check z]]): the estimate by region's D2D and WID variance differs from the field's at the leaves' places by [format %+.2f [expr {100.0 * [dict get $field_check error]}]]% (limit [format %g [expr {100.0 * $estimator::regions_limit}]]%)"
        incr misses
    }
    foreach m $modes {
        if {![dict get $m check_ok]} {
            puts "MISS [dict get $m label]: the estimate by region differs from the leaves at their places by [format %+.2f [expr {100.0 * [dict get $m check_error]}]]% in variance (limit [format %g [expr {100.0 * $estimator::regions_limit}]]%); left out of the side file"
            incr misses
        }
    }
    return [expr {$misses ? 1 : 0}]
}

# THE SIDE FILE
# JSON beside the macro Liberty: per mode (a combination of the mode pins
# and the run it stands for) the mean and sigma of the standby leakage
# power (W), the variance's parts, the leaf count, the outline, the
# field's settings, the regions and the runs. Neither OpenSTA nor Yosys
# reads it.
proc sigma::side_file {r} {
    package require json::write
    json::write indented 1
    set num {apply {{x} {format %.6g $x}}}
    set modes [lmap m [dict get $r modes] {
        if {[dict exists $m check_ok] && ![dict get $m check_ok]} continue
        set regions [lmap {key g} [dict get $m regions] {
            json::write object name [json::write string $key] block [json::write string [dict get $g block]] \
                box [json::write array {*}[lmap x [dict get $g box] {format %.3f $x}]] \
                n [format %.6g [dict get $g n]] mean_w [{*}$num [dict get $g mean_w]] sigma_w [{*}$num [dict get $g sigma_w]]
        }]
        set pins [lmap {pin level} [dict get $m pins] {json::write object pin [json::write string $pin] level $level}]
        json::write object mode [json::write string [dict get $m label]] pins [json::write array {*}$pins] \
            nominal_w [{*}$num [dict get $m nominal_w]] mean_w [{*}$num [dict get $m mean_w]] mean_se_w [{*}$num [dict get $m mean_se_w]] \
            sigma_w [{*}$num [dict get $m sigma_w]] \
            d2d_sigma_w [{*}$num [expr {sqrt([dict get $m d2d_var])}]] \
            wid_sigma_w [{*}$num [expr {sqrt(max(0.0, [dict get $m wid_var] + [dict get $m diagonal_var]))}]] \
            n [format %.6g [dict get $m n]] regions [json::write array {*}$regions]
    }]
    return "[json::write object \
        generator [json::write string "bin/skleakmap macro sigma (lib/skleakmap/macro/sigma.tcl)"] \
        run [json::write string [dict get $r run]] model_run [json::write string [dict get $r model_run]] \
        cell [json::write string [dict get $r name]] corner [json::write string [dict get $r corner]] \
        quantity [json::write string "leakage power from every supply in standby at the corner, W"] \
        W_um [format %.3f [dict get $r width_um]] H_um [format %.3f [dict get $r height_um]] \
        Dmax_um [format %.6g [dict get $r dmax_um]] d2d_share [format %.6g [dict get $r d2d_share]] \
        sigma_L_um [format %.6g [dict get $r sigma_l_um]] sigma_L_family [json::write string [dict get $r sigma_ref_family]] \
        modes [json::write array {*}$modes]]\n"
}

# The side file read back: the dict of its JSON, every field checked.
# A missing file, text that is no JSON, a missing or garbled field, or a
# sigma that is not its parts' root sum of squares fails, naming it.
proc sigma::read_side {path} {
    package require json
    if {![file isfile $path]} {
        util::fail "side file $path not found"
    }
    set text [util::read_file $path]
    if {[catch {json::json2dict $text} d] || [catch {dict size $d}]} {
        util::fail "side file $path: not a JSON object"
    }
    foreach key {generator run model_run cell corner quantity} {
        if {![dict exists $d $key] || [dict get $d $key] eq ""} {
            util::fail "side file $path: no field $key"
        }
    }
    foreach key {W_um H_um Dmax_um d2d_share sigma_L_um} {
        if {![dict exists $d $key]} {
            util::fail "side file $path: no field $key"
        }
        set v [dict get $d $key]
        if {![string is double -strict $v] || $v < 0} {
            util::fail "side file $path: $key '$v' is not a number of at least 0"
        }
    }
    if {![dict exists $d modes] || ![llength [dict get $d modes]]} {
        util::fail "side file $path: no modes"
    }
    foreach m [dict get $d modes] {
        if {[catch {dict size $m}] || ![dict exists $m mode]} {
            util::fail "side file $path: a mode without its name"
        }
        set what "side file $path: mode [dict get $m mode]"
        foreach key {nominal_w mean_w mean_se_w sigma_w d2d_sigma_w wid_sigma_w n} {
            if {![dict exists $m $key]} {
                util::fail "$what: no field $key"
            }
            set v [dict get $m $key]
            if {![string is double -strict $v] || $v < 0} {
                util::fail "$what: $key '$v' is not a number of at least 0"
            }
        }
        foreach key {pins regions} {
            if {![dict exists $m $key] || ![llength [dict get $m $key]]} {
                util::fail "$what: no field $key"
            }
        }
        set parts [expr {hypot([dict get $m d2d_sigma_w], [dict get $m wid_sigma_w])}]
        if {abs($parts - [dict get $m sigma_w]) > 1e-4 * [dict get $m sigma_w]} {
            util::fail "$what: sigma_w [dict get $m sigma_w] is not the root sum of squares of its parts ([format %.6g $parts])"
        }
    }
    return $d
}

# THE LEAVES AT THEIR OWN POSITIONS
# The check of the estimate by region: the same variance with each leaf
# at its own place (its box's centre) instead of spread evenly over its
# region, every pair of leaves by its own distance (lib/skleakmap/macro/
# pairs.py sums the pairs per region pair and table interval). A region's
# leaves the layout does not place (drawn flat) stand on an even grid of
# its box.

# Points of a region's leaves: the placed leaves' centres, then the
# unplaced on an even grid of the box. placed: list of {x y}.
proc sigma::region_points {placed n box} {
    set out $placed
    set left [expr {$n - [llength $placed]}]
    if {$left < 0} {
        util::fail "region points: $n leaves, [llength $placed] placed"
    }
    if {$left == 0} {
        return $out
    }
    lassign $box x0 y0 x1 y1
    set w [expr {$x1 - $x0}]
    set h [expr {$y1 - $y0}]
    set cols [expr {max(1, int(ceil(sqrt($left * $w / $h))))}]
    set rows [expr {int(ceil(double($left) / $cols))}]
    for {set i 0} {$i < $left} {incr i} {
        set c [expr {$i % $cols}]
        set r [expr {$i / $cols}]
        lappend out [list [expr {$x0 + ($c + 0.5) * $w / $cols}] [expr {$y0 + ($r + 0.5) * $h / $rows}]]
    }
    return $out
}

# The pair sums of pairs.py: points region -> list of {x y}; grid {dmax
# share x0 h k}. Returns {R S} -> {count moments} for every region and
# pair of regions.
proc sigma::leaf_pairs {points grid} {
    # regions by number: their keys hold spaces
    set lines [list "grid [join $grid { }]"]
    set names [dict create]
    dict for {key list} $points {
        set name r[dict size $names]
        dict set names $name $key
        foreach p $list {
            lappend lines "leaf $name [lindex $p 0] [lindex $p 1]"
        }
    }
    set script [file join $regions::here pairs.py]
    if {[catch {exec [regions::python] $script << "[join $lines \n]\n" 2>@1} text]} {
        util::fail "leaf pairs: pairs.py failed: [lindex [split [string trim $text] \n] 0]"
    }
    set out [dict create]
    dict for {rs pc} [sigma::parse_pairs $text [dict keys $names] [lindex $grid 4]] {
        lassign $rs r s
        dict set out [list [dict get $names $r] [dict get $names $s]] $pc
    }
    return $out
}

# THE FIELD MONTE CARLO
# The same variance (less the leaves' own, the diagonal) by a Monte Carlo
# over the field of L alone at the leaves' places (lib/skleakmap/macro/
# field_mc.py): each leaf adds its region's mixture of conditional means.
# config: sigma::regions_config's; points: region key -> list of {x y}.
# Returns {samples mean var wid_var nugget}.
proc sigma::field_mc {config points seed samples nodes} {
    set lines [list [format "field %.17g %.17g %.17g %d %d %d" [dict get $config sigma_L] \
        [dict get $config d2d_share] [dict get $config Dmax_um] $seed $samples $nodes]]
    set i 0
    dict for {key r} [dict get $config regions] {
        if {![dict exists $points $key]} {
            util::fail "field Monte Carlo: region $key has no leaf places"
        }
        set name r[incr i]
        dict for {state k} [dict get $r kinds] {
            if {![dict exists $k fitted]} continue
            lappend lines "term $name [dict get $k alpha] [join [dict get $k fitted] { }]"
        }
        foreach p [dict get $points $key] {
            lappend lines "leaf $name [lindex $p 0] [lindex $p 1]"
        }
    }
    set script [file join $regions::here field_mc.py]
    if {[catch {exec [regions::python] $script << "[join $lines \n]\n" 2>@1} text]} {
        util::fail "field Monte Carlo: field_mc.py failed: [lindex [split [string trim $text] \n] 0]"
    }
    return [sigma::parse_field_mc $text]
}

# The lines of field_mc.py: one mc line, then end. Any other line fails.
proc sigma::parse_field_mc {text} {
    set lines [split [string trim $text] \n]
    if {[llength $lines] != 2 || [lindex $lines 1] ne "end"} {
        util::fail "field Monte Carlo: [llength $lines] lines, not an mc line and an end line: '[string range $text 0 80]'"
    }
    set words [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $words 0] ne "mc" || [llength $words] != 6} {
        util::fail "field Monte Carlo: unparsed line '[lindex $lines 0]'"
    }
    foreach w [lrange $words 1 end] {
        util::real $w "field Monte Carlo: a number of '[lindex $lines 0]'"
    }
    lassign $words - samples mean var wid nugget
    return [dict create samples $samples mean $mean var $var wid_var $wid nugget $nugget]
}

# The lines of pairs.py: a pair line for each region and pair of regions,
# an end line last with their count. Any other line fails.
proc sigma::parse_pairs {text keys k} {
    set out [dict create]
    set ended ""
    foreach line [split [string trim $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {$ended ne ""} {
            util::fail "leaf pairs: a line after the end line: '$line'"
        }
        switch -- [lindex $words 0] {
            pair {
                if {[llength $words] != 4 + 4 * $k} {
                    util::fail "leaf pairs: '[string range $line 0 60]' has [llength $words] words, not [expr {4 + 4 * $k}]"
                }
                lassign $words - r s count
                foreach v [lrange $words 3 end] {
                    util::real $v "leaf pairs: a number of $r $s"
                }
                if {$r ni $keys || $s ni $keys} {
                    util::fail "leaf pairs: pair $r $s names a region not given"
                }
                dict set out [list $r $s] [list $count [lrange $words 4 end]]
            }
            end {
                set ended [lindex $words 1]
            }
            default {
                util::fail "leaf pairs: unparsed line '$line'"
            }
        }
    }
    set want [expr {[llength $keys] * ([llength $keys] + 1) / 2}]
    if {$ended eq "" || $ended != [dict size $out] || $ended != $want} {
        util::fail "leaf pairs: [dict size $out] pair lines, the end line says '$ended', $want expected"
    }
    return $out
}

# The variance with every leaf at its place: sum over leaves of the
# region's sigma_XI^2, and twice the sum over leaf pairs of the region
# pair's C(rho). config: sigma::regions_config's; pairs: sigma::leaf_pairs'.
proc sigma::leaves_var {config pairs} {
    set parsed [dict create]
    dict for {key r} [dict get $config regions] {
        lassign [estimator::parse_kinds [dict get $r kinds] [dict get $config mu_L] [dict get $config sigma_L] "region $key"] terms rg
        dict set parsed $key [list [dict get $r n] $terms [dict get [estimator::rg_moments $rg] sigma2]]
    }
    set var 0.0
    dict for {key p} $parsed {
        lassign $p n terms sigma2
        set var [expr {$var + $n * $sigma2}]
    }
    set intervals $estimator::table_intervals
    dict for {rs pc} $pairs {
        lassign $rs r s
        lassign $pc count m
        if {!$count} continue
        if {![dict exists $parsed $r] || ![dict exists $parsed $s]} continue
        set table [estimator::fitted_pair_table [lindex [dict get $parsed $r] 1] [lindex [dict get $parsed $s] 1] \
            [dict get $config mu_L] [dict get $config sigma_L] [dict get $config d2d_share] $intervals ::estimator::fitted_cache]
        if {$table eq ""} {
            util::fail "leaves variance: the regions $r and $s have a kind that is no fitted form"
        }
        set sum 0.0
        foreach cubic [dict get $table cubics] {m0 m1 m2 m3} $m {
            lassign $cubic c0 c1 c2 c3
            set sum [expr {$sum + $c0 * $m0 + $c1 * $m1 + $c2 * $m2 + $c3 * $m3}]
        }
        set var [expr {$var + 2.0 * $sum}]
    }
    return $var
}
