namespace eval bitcell {}

# The bitcell as the decks need it: cfg holds library (the kit's folder
# under libs.ref), netlist (file under its spice/), subckt, supply, ground,
# bitlines, wordlines, stored nodes {Q Q_bar}.
proc bitcell::view {kit cfg} {
    set path [file join [dict get $kit path] libs.ref [dict get $cfg library] spice [dict get $cfg netlist]]
    if {![file exists $path]} {
        util::fail "bitcell netlist not found: $path"
    }
    set nl [characterise::netlist_of $path]
    set sub [netlist::subckt $nl [dict get $cfg subckt]]
    set ports [dict get $sub ports]
    foreach p [concat [list [dict get $cfg supply] [dict get $cfg ground]] [dict get $cfg bitlines] [dict get $cfg wordlines]] {
        if {$p ni $ports} {
            util::fail "$path: [dict get $cfg subckt] has no port $p (ports: $ports)"
        }
    }
    set nodes {}
    foreach inst [dict get $sub instances] {
        lappend nodes {*}[dict get $inst nodes]
    }
    foreach n [dict get $cfg stored] {
        if {$n ni $nodes} {
            util::fail "$path: [dict get $cfg subckt] has no node $n"
        }
    }
    return [dict merge $cfg [dict create path $path ports $ports instances [dict get $sub instances]]]
}

# The stored states: q0 (Q low) and q1 (Q high); dict node -> 0|1.
proc bitcell::states {view} {
    lassign [dict get $view stored] q qb
    return [dict create q0 [dict create $q 0 $qb 1] q1 [dict create $q 1 $qb 0]]
}

# Port levels of a copy: supply and bitlines at VDD, wordlines and ground 0.
proc bitcell::port_level {view port vdd} {
    if {$port eq [dict get $view supply] || $port in [dict get $view bitlines]} {
        return $vdd
    }
    return 0.0
}

# The deck of one stored state over copies. copies: list of dicts with id
# (lower-case name) and subckt (the kit's cell, or a shifted copy whose
# definition is in defs and keeps the stored node names). Returns
# {text expected_names}.
proc bitcell::deck {view copies state setup defs} {
    set vdd [dict get $setup vdd_v]
    set levels [dict create]
    foreach port [dict get $view ports] {
        if {$port ne [dict get $view ground]} {
            dict set levels $port [bitcell::port_level $view $port $vdd]
        }
    }
    set stored [dict map {node bit} [dict get [bitcell::states $view] $state] {deck::rail $bit $vdd}]
    set cell [dict create ports [dict get $view ports] ground [dict get $view ground] \
                  levels $levels stored $stored netlist [dict get $view path]]
    return [deck::bitcell $cell $copies [dict merge $setup [dict create state $state defs $defs]]]
}

# Figures of each copy from a deck's printed values: p_w and the stored
# nodes, each node checked against its intended rail (within 10% of VDD);
# a copy on the wrong rail fails the deck, naming it.
proc bitcell::results {view copies state vals vdd where} {
    set levels [dict get [bitcell::states $view] $state]
    set out [dict create]
    foreach copy $copies {
        set id [dict get $copy id]
        set p_w 0.0
        foreach port [dict get $view ports] {
            if {$port eq [dict get $view ground]} continue
            set volts [bitcell::port_level $view $port $vdd]
            set p_w [expr {$p_w + $volts * [dict get $vals [deck::reading $id isup $port a]]}]
        }
        set index 0
        dict for {node bit} $levels {
            set volts [dict get $vals [deck::reading $id vnode $index v]]
            if {abs($volts - $bit * $vdd) > 0.1 * $vdd} {
                util::fail "$where: copy $id state $state: stored node $node is at [format %.4g $volts] V, not at its rail ([expr {$bit ? $vdd : 0}] V)"
            }
            incr index
        }
        if {!($p_w > 0.0)} {
            util::fail "$where: copy $id state $state: power [format %.4g $p_w] W is not above zero"
        }
        dict set out $id $p_w
    }
    return $out
}

# Run a list of decks, each {id state copies defs ?over? ?transform?};
# over: setup of this deck alone (temp_c, gmin); transform: a command
# prefix applied to the filled deck text (the fast exact form's kit-free
# rewrite). Returns id -> copy -> p_w.
proc bitcell::run {kit view corner gmin decks rundir run_id label} {
    set setup [dict create model_lib [dict get $kit model_lib] section [dict get $corner process] \
                   vdd_v [dict get $corner vdd_v] temp_c [dict get $corner temp_c] gmin $gmin run $run_id]
    set spinit [ngspice::spiceinit [kit::spinit_lines $kit]]
    set texts [dict create]
    set expect [dict create]
    foreach d $decks {
        lassign $d id state copies defs over transform
        set s [dict merge $setup $over]
        dict set s title "[dict get $view subckt] $state, [llength $copies] copies"
        lassign [bitcell::deck $view $copies $state $s $defs] text names
        if {$transform ne ""} {
            set text [{*}$transform $text]
        }
        dict set texts $id $text
        dict set expect $id $names
    }
    set res [ngspice::run_decks $texts $expect $spinit $rundir $label]
    set out [dict create]
    foreach d $decks {
        lassign $d id state copies
        dict set out $id [bitcell::results $view $copies $state [dict get $res $id vals] \
                              [dict get $corner vdd_v] [dict get $res $id where]]
    }
    return $out
}

# THE BITCELL UNDER VARIATION
# Draws of the per-cell Monte Carlo (paper, section 2.1.1: L shared by the
# cell's devices, Vt independent per device): n samples from one seeded
# generator, each {dl_um dl_by_family dvth0_by_instance}. sigmas: list of
# dicts from statistics::device_sigmas; sigma_l: family -> sd of its Leff
# shift (um); ref: the family whose shift is the sample's dL (the others
# move with it, fully correlated, each by its own sd). with_vt 0 gives
# L-only samples (every dVt zero) with the same L draws.
proc bitcell::draws {sigmas sigma_l ref n seed with_vt} {
    if {![dict exists $sigma_l $ref]} {
        util::fail "bitcell draws: no L sigma for the reference family $ref"
    }
    set gen [rng::make $seed]
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set z [rng::normal gen]
        set dl [dict map {f sd} $sigma_l {expr {$z * $sd}}]
        set dv [dict create]
        foreach s $sigmas {
            set x [expr {[dict get $s dvt_mm_sigma_v] * [rng::normal gen]}]
            dict set dv [dict get $s instance] [expr {$with_vt ? $x : 0.0}]
        }
        lappend out [list [dict get $dl $ref] $dl $dv]
    }
    return $out
}

# Decks of a list of samples for one stored state, K copies a deck, each
# copy a shifted subckt of its own. prefix names the decks. Returns a list
# of {id state copies defs} for bitcell::run and the copy -> sample map.
proc bitcell::sample_decks {view sub families wrappers samples k state prefix} {
    set decks {}
    set i 0
    set d 0
    while {$i < [llength $samples]} {
        set copies {}
        set defs [list $wrappers]
        foreach s [lrange $samples $i [expr {$i + $k - 1}]] {
            lassign $s dl_ref dl dv
            set id "s$i"
            set name "skl_cell_${prefix}_$i"
            lappend defs [shift::copy $sub $name $dv $dl $families]
            lappend copies [dict create id $id subckt $name sample $i]
            incr i
        }
        lappend decks [list "${prefix}_${state}_d$d" $state $copies [join $defs \n]]
        incr d
    }
    return $decks
}

# Mean, sigma and the conditional mean E[X | dL] of one stored state from
# paired lists of dL and power. E[ln X | dL] is a least-squares quadratic
# in dL; the residual (the devices' Vt draws, independent of dL) is taken
# as normal of variance s2, so E[X | dL] = exp(c0 + s2/2) exp(c1 dL + c2 dL^2)
# (the lognormal mean; the paper's section 2.1 "multiplicative term" of Vt).
proc bitcell::mc_stats {dls pws} {
    lassign [fit::mean_sd $pws] mu sigma
    lassign [fit::quadratic $dls [lmap p $pws {expr {log($p)}}]] c0 c1 c2 s2
    # standard error of the slope, from its linear term alone (approximate):
    # the Vt draws make the regression noisy, which is why the estimator
    # takes the conditional mean from the L sweep (bitcell::cmean_from_sweep)
    lassign [fit::mean_sd $dls] dm dsd
    set b_se [expr {sqrt($s2 / (([llength $dls] - 1) * $dsd * $dsd))}]
    return [dict create mu $mu sigma $sigma n [llength $pws] \
                cmean [list [expr {exp($c0 + $s2 / 2.0)}] $c1 $c2] ln_resid_var $s2 b_se $b_se]
}

# The conditional mean E[X | dL] from the L sweep (Vt nominal, exact in dL):
# the devices' Vt draws are independent of dL and act on subthreshold
# current as a factor (paper, section 2.1: the mean's "multiplicative term"
# of Vt), so E[X | dL] = X_sweep(dL) x mu_mc / E[X_sweep]. fitted: {a b c}
# of the sweep; fitted_mean_w: its mean over dL; mu_w: the full Monte
# Carlo mean. Returns {a b c}.
proc bitcell::cmean_from_sweep {fitted fitted_mean_w mu_w} {
    lassign $fitted a b c
    if {!($fitted_mean_w > 0) || !($mu_w > 0)} {
        util::fail "conditional mean: means $fitted_mean_w and $mu_w must be above zero"
    }
    return [list [expr {$a * $mu_w / $fitted_mean_w}] $b $c]
}

# THE DIE-WIDE THRESHOLD SHIFT
# The kit's process (mc section) vth0 of each family, as statistics::family
# reads it: a polynomial of degree two at most in its process variables.
# Returns family -> {var b a} (the shift at z standard deviations of the
# variable is b z + a z^2, V), or family -> {} where the section gives the
# family no process vth0. Families that depend on the same variable move
# together; a family that depends on more than one variable, or two
# families on different ones, are refused (one quadrature variable).
proc bitcell::vt_d2d {fstats} {
    set out [dict create]
    set vars {}
    dict for {f st} $fstats {
        if {![dict exists $st dvt_process_terms]} {
            dict set out $f {}
            continue
        }
        set terms [dict get $st dvt_process_terms]
        if {[llength $terms] != 1} {
            util::fail "die-wide threshold of $f: its vth0 depends on [llength $terms] process variables ([join [lmap t $terms {dict get $t var}] {, }]); one is supported"
        }
        set t [lindex $terms 0]
        dict set out $f [list [dict get $t var] [dict get $t b] [dict get $t a]]
        if {[dict get $t var] ni $vars} {
            lappend vars [dict get $t var]
        }
    }
    if {[llength $vars] > 1} {
        util::fail "die-wide threshold: the families' vth0 depend on different process variables ([join $vars {, }]); one is supported"
    }
    return $out
}

# The die-wide vth0 shift of each family at z standard deviations of the
# process variable: family -> V (0 for a family without one).
proc bitcell::vt_shift {vtd z} {
    util::real $z "die-wide threshold: z"
    return [dict map {f t} $vtd {
        if {![llength $t]} {
            expr {0.0}
        } else {
            lassign $t var b a
            expr {$b * $z + $a * $z * $z}
        }
    }]
}

# Samples {dl_ref dl dv} with the die-wide shift added to every device of
# each family: sigmas gives each instance's family (statistics::device_sigmas).
proc bitcell::with_vt {samples sigmas shift} {
    set fam [dict create]
    foreach s $sigmas {
        dict set fam [dict get $s instance] [dict get $s family]
    }
    return [lmap sample $samples {
        lassign $sample dl_ref dl dv
        set dv [dict map {inst v} $dv {
            if {![dict exists $fam $inst] || ![dict exists $shift [dict get $fam $inst]]} {
                util::fail "die-wide threshold: no family shift for device $inst"
            }
            expr {$v + [dict get $shift [dict get $fam $inst]]}
        }]
        list $dl_ref $dl $dv
    }]
}

# Decks of a list of samples in the fast exact form (one resolved card a
# device, the shifts as the cell call's parameters, no kit library): K
# copies a deck, for bitcell::run. Returns a list of {id state copies
# defs over transform}.
proc bitcell::fast_decks {form samples k state prefix} {
    set defs [fastform::cell_def $form]
    set decks {}
    set d 0
    for {set i 0} {$i < [llength $samples]} {incr i $k} {
        set copies {}
        set j $i
        foreach s [lrange $samples $i [expr {$i + $k - 1}]] {
            lassign $s dl_ref dl dv
            lappend copies [dict create id "s$j" subckt [fastform::call $form $dv $dl] sample $j]
            incr j
        }
        lappend decks [list "${prefix}_${state}_d$d" $state $copies $defs {} [list fastform::kit_free $form]]
        incr d
    }
    return $decks
}

# The conditional mean at one die-wide node from common random numbers:
# the same mismatch draws at each dL of the grid, m(dL) their mean power.
# E[ln m | dL] is fitted by a quadratic (the shape), and its level set so
# that its mean over dL ~ N(0, sigma_L) is the node's Monte Carlo mean mu_w
# (bitcell::cmean_from_sweep). Returns {cmean shape rms_ln}: rms_ln is the
# fit's root-mean-square residual in ln m.
proc bitcell::node_cmean {dls means sigma_L mu_w} {
    if {[llength $dls] != [llength $means] || [llength $dls] < 4} {
        util::fail "conditional mean: [llength $dls] grid points and [llength $means] means; at least 4 are needed"
    }
    foreach m $means {
        if {!($m > 0)} {
            util::fail "conditional mean: a grid mean $m is not above zero"
        }
    }
    set lns [lmap m $means {expr {log($m)}}]
    lassign [fit::quadratic $dls $lns] c0 c1 c2 rv
    set shape [list [expr {exp($c0)}] $c1 $c2]
    set ss 0.0
    foreach x $dls y $lns {
        set ss [expr {$ss + ($y - ($c0 + $c1 * $x + $c2 * $x * $x)) ** 2}]
    }
    set fm [estimator::fitted_moments {*}$shape 0.0 $sigma_L]
    return [list [bitcell::cmean_from_sweep $shape [dict get $fm mean] $mu_w] $shape [expr {sqrt($ss / [llength $dls])}]]
}

# Mean and sigma over the die-wide nodes: nodes a list of {weight mu sigma};
# mu = sum w mu_q, sigma^2 = sum w (sigma_q^2 + mu_q^2) - mu^2.
proc bitcell::mixture {nodes} {
    set mu 0.0
    set m2 0.0
    set sw 0.0
    foreach node $nodes {
        lassign $node w m s
        set mu [expr {$mu + $w * $m}]
        set m2 [expr {$m2 + $w * ($s * $s + $m * $m)}]
        set sw [expr {$sw + $w}]
    }
    if {abs($sw - 1.0) > 1e-9} {
        util::fail "mixture: the weights sum to $sw, not 1"
    }
    return [list $mu [expr {sqrt(max(0.0, $m2 - $mu * $mu))}]]
}

# THE KIT'S OWN PROCESS SAMPLING (THE SECOND SIMULATION)
# Parameters of the cell's families that the kit's process section lacks
# but its nominal section defines, as .param lines at the nominal values:
# the combined library's mc section gives the pfet latch no ajunction_mult,
# overlap_mult, pjunction_mult, u0_diff_0 or vth0_diff_0, and ngspice stops
# on the first. Returns {lines names}.
proc bitcell::kit_mc_fill {lib process_section nominal_section families} {
    set pr [dict get [models::section $lib $process_section] params]
    set nom [dict get [models::section $lib $nominal_section] params]
    set lines {}
    set names {}
    foreach f $families {
        set f [string tolower $f]
        foreach name [lsort [dict keys $nom ${f}__*]] {
            if {[dict exists $pr $name]} continue
            set where "[dict get $nom $name file]:[dict get $nom $name line]"
            set v [models::value $nom [dict get $nom $name expr] {} {} $where]
            lappend lines ".param $name=[format %.10g $v]"
            lappend names $name
        }
    }
    return [list $lines $names]
}

# The kit's process sampling of the cell as shipped in the process
# section, in each stored state of states, one deck a list of seeds
# (deck::resample). Returns state -> the power of each sample, in seed
# order.
proc bitcell::kit_mc {kit view corner gmin section fill seed_lists rundir run_id states} {
    set setup [dict create model_lib [dict get $kit model_lib] section $section \
                   vdd_v [dict get $corner vdd_v] temp_c [dict get $corner temp_c] gmin $gmin run $run_id]
    set copies [list [dict create id k0 subckt [dict get $view subckt]]]
    set texts [dict create]
    set expect [dict create]
    set renames [dict create]
    foreach state $states {
        foreach seeds $seed_lists d [lsearch -all $seed_lists *] {
            dict set setup state $state
            dict set setup title "[dict get $view subckt] $state, the kit's $section section, seeds [lindex $seeds 0] to [lindex $seeds end]"
            lassign [bitcell::deck $view $copies $state $setup ""] text names
            lassign [deck::resample $text $names $seeds $fill] text rename
            set id "kitmc_${state}_d$d"
            dict set texts $id $text
            dict set expect $id [concat {*}[lmap r $rename {dict keys $r}]]
            dict set renames $id [list $state $rename]
        }
    }
    set spinit [ngspice::spiceinit [kit::spinit_lines $kit]]
    set res [ngspice::run_decks $texts $expect $spinit $rundir "kit process sampling"]
    set out [dict create]
    dict for {id sr} $renames {
        lassign $sr state rename
        foreach r $rename {
            set vals [dict create {*}[concat {*}[lmap {new old} $r {list $old [dict get $res $id vals $new]}]]]
            dict lappend out $state [dict get [bitcell::results $view $copies $state $vals [dict get $corner vdd_v] [dict get $res $id where]] k0]
        }
    }
    return $out
}
