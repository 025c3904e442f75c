namespace eval montecarlo {}

# A seeded data pattern of n bits with n/2 ones (n even): a Fisher-Yates
# shuffle of n/2 ones and n/2 zeros by rng::uniform.
proc montecarlo::pattern {n seed} {
    if {$n <= 0 || $n % 2} {
        util::fail "data pattern: $n bits; an even count above zero is needed for half ones"
    }
    set bits [concat [lrepeat [expr {$n / 2}] 1] [lrepeat [expr {$n / 2}] 0]]
    set gen [rng::make $seed]
    for {set i [expr {$n - 1}]} {$i > 0} {incr i -1} {
        set j [expr {int([rng::uniform gen] * ($i + 1))}]
        set t [lindex $bits $i]
        lset bits $i [lindex $bits $j]
        lset bits $j $t
    }
    return $bits
}

# Array wiring: the cell's supply port to one VDD source, its bitline
# ports to one source per column and port (held at VDD), its wordline ports
# to one source per row and port (0 V), its ground port to node 0. Sites
# are numbered row-major: site i is row i / cols, column i % cols.
proc montecarlo::port_node {view port row column} {
    if {$port eq [dict get $view supply]} { return vdd }
    if {$port eq [dict get $view ground]} { return 0 }
    if {$port in [dict get $view bitlines]} { return "[deck::id $port]_c$column" }
    if {$port in [dict get $view wordlines]} { return "[deck::id $port]_r$row" }
    util::fail "tile: port $port of [dict get $view subckt] is neither supply, ground, bitline nor wordline"
}

# The sources of the tile: {node volts}, each source named by its node.
proc montecarlo::sources {view rows cols vdd} {
    set out [list [list vdd $vdd]]
    for {set column 0} {$column < $cols} {incr column} {
        foreach port [dict get $view bitlines] {
            lappend out [list "[deck::id $port]_c$column" $vdd]
        }
    }
    for {set row 0} {$row < $rows} {incr row} {
        foreach port [dict get $view wordlines] {
            lappend out [list "[deck::id $port]_r$row" 0.0]
        }
    }
    return $out
}

# The deck of one tile. cells: one subckt name a site (row-major); pattern:
# one bit a site (Q high for 1). Returns {text expected_names}.
proc montecarlo::tile_deck {view rows cols cells pattern setup defs} {
    set count [expr {$rows * $cols}]
    if {[llength $cells] != $count || [llength $pattern] != $count} {
        util::fail "tile deck: $rows x $cols sites, [llength $cells] cells and [llength $pattern] pattern bits"
    }
    set vdd [dict get $setup vdd_v]
    lassign [dict get $view stored] q qb
    set supplies [lmap source [montecarlo::sources $view $rows $cols $vdd] {
        lassign $source node volts
        list $node $node $volts
    }]
    set sites {}
    for {set i 0} {$i < $count} {incr i} {
        set row [expr {$i / $cols}]
        set column [expr {$i % $cols}]
        set bit [lindex $pattern $i]
        lappend sites [dict create id c$i subckt [lindex $cells $i] \
            nodes [lmap port [dict get $view ports] {montecarlo::port_node $view $port $row $column}] \
            stored [dict create $q [deck::rail $bit $vdd] $qb [deck::rail [expr {!$bit}] $vdd]]]
    }
    return [deck::tile $supplies $sites [dict merge $setup [dict create netlist [dict get $view path] defs $defs]]]
}

# The tile's power from a deck's printed values, every cell's stored nodes
# checked against the pattern (within 10% of VDD): a cell on the wrong rail
# fails the sample and the run; no sample is dropped.
proc montecarlo::tile_result {view rows cols pattern vals vdd where} {
    set p_w 0.0
    foreach source [montecarlo::sources $view $rows $cols $vdd] {
        lassign $source node volts
        set p_w [expr {$p_w + $volts * [dict get $vals [deck::reading tile isup $node a]]}]
    }
    lassign [dict get $view stored] q qb
    set count [expr {$rows * $cols}]
    for {set i 0} {$i < $count} {incr i} {
        set bit [lindex $pattern $i]
        foreach node [list $q $qb] want [list $bit [expr {!$bit}]] index {0 1} {
            set volts [dict get $vals [deck::reading c$i vnode $index v]]
            if {abs($volts - $want * $vdd) > 0.1 * $vdd} {
                util::fail "$where: cell $i (row [expr {$i / $cols}], column [expr {$i % $cols}]): stored node $node is at [format %.4g $volts] V, the pattern wants [expr {$want ? $vdd : 0}] V"
            }
        }
    }
    if {!($p_w > 0.0)} {
        util::fail "$where: tile power [format %.4g $p_w] W is not above zero"
    }
    return $p_w
}

# Run tile decks: decks is a list of {id cells defs ?transform?}, where
# transform is a command prefix applied to the filled deck text (the fast
# exact form's kit-free rewrite); returns id -> p_w.
proc montecarlo::run {kit view corner gmin rows cols pattern decks rundir run_id label} {
    set setup [dict create model_lib [dict get $kit model_lib] section [dict get $corner process] \
                   vdd_v [dict get $corner vdd_v] temp_c [dict get $corner temp_c] gmin $gmin run $run_id]
    set spinit [ngspice::spiceinit [kit::spinit_lines $kit]]
    set texts [dict create]
    set expect [dict create]
    foreach d $decks {
        lassign $d id cells defs transform
        dict set setup title "$rows x $cols tile of [dict get $view subckt], $id"
        lassign [montecarlo::tile_deck $view $rows $cols $cells $pattern $setup $defs] text names
        if {$transform ne ""} {
            set text [{*}$transform $text]
        }
        dict set texts $id $text
        dict set expect $id $names
    }
    set res [ngspice::run_decks $texts $expect $spinit $rundir $label]
    set out [dict create]
    foreach d $decks {
        set id [lindex $d 0]
        dict set out $id [montecarlo::tile_result $view $rows $cols $pattern [dict get $res $id vals] \
                              [dict get $corner vdd_v] [dict get $res $id where]]
    }
    return $out
}

# A2 (the specification's bounds): Monte Carlo mean within 5% and sigma
# within 15% of the estimate; with the die-wide threshold, the sigma given
# it (the part the field and the mismatch make) within 15% too. Returns a
# dict with the errors (percent, Monte Carlo against the estimate) and ok.
proc montecarlo::a2_judge {mc_mean mc_sigma est_mean est_sigma {mc_given ""} {est_given ""}} {
    foreach {n v} [list "Monte Carlo mean" $mc_mean "Monte Carlo sigma" $mc_sigma "estimated mean" $est_mean "estimated sigma" $est_sigma] {
        util::real $v "A2: $n"
    }
    if {!($est_mean > 0) || !($est_sigma > 0)} {
        util::fail "A2: the estimate (mean $est_mean, sigma $est_sigma) is not above zero"
    }
    set em [expr {100.0 * ($mc_mean / $est_mean - 1.0)}]
    set es [expr {100.0 * ($mc_sigma / $est_sigma - 1.0)}]
    set out [dict create mean_err_pct $em sigma_err_pct $es \
                 mean_ok [expr {abs($em) <= 5.0}] sigma_ok [expr {abs($es) <= 15.0}] \
                 ok [expr {abs($em) <= 5.0 && abs($es) <= 15.0}]]
    if {$mc_given ne "" || $est_given ne ""} {
        util::real $mc_given "A2: Monte Carlo sigma given the die-wide threshold"
        util::real $est_given "A2: estimated sigma given the die-wide threshold"
        if {!($est_given > 0)} {
            util::fail "A2: the estimated sigma given the die-wide threshold ($est_given) is not above zero"
        }
        set eg [expr {100.0 * ($mc_given / $est_given - 1.0)}]
        dict set out given_err_pct $eg
        dict set out given_ok [expr {abs($eg) <= 15.0}]
        dict set out ok [expr {[dict get $out ok] && abs($eg) <= 15.0}]
    }
    return $out
}

# THE DIE-WIDE THRESHOLD IN THE TILE MONTE CARLO
# The samples are stratified on the estimator's Gauss-Hermite nodes of the
# die-wide threshold (every device of a family in a sample shifted alike):
# a common shift moves the leakage of all 256 cells at once, and drawn at
# random it would leave the Monte Carlo mean a sampling error near A2's
# bound. Samples a node: in proportion to sqrt(weight), at least `least`,
# the remainder by largest fraction. Returns one count a node.
proc montecarlo::allocate {weights samples least} {
    if {![string is integer -strict $samples] || $samples < $least * [llength $weights]} {
        util::fail "tile: $samples samples cannot give [llength $weights] die-wide nodes $least each"
    }
    set roots [lmap w $weights {expr {sqrt(max(0.0, $w))}}]
    set sum [tcl::mathop::+ {*}$roots]
    set free [expr {$samples - $least * [llength $weights]}]
    set counts {}
    set fracs {}
    foreach r $roots i [lsearch -all $roots *] {
        set x [expr {$free * $r / $sum}]
        lappend counts [expr {$least + int(floor($x))}]
        lappend fracs [list $i [expr {$x - floor($x)}]]
    }
    set left [expr {$samples - [tcl::mathop::+ {*}$counts]}]
    foreach f [lsort -real -decreasing -index 1 [lsort -integer -index 0 $fracs]] {
        if {$left <= 0} break
        lset counts [lindex $f 0] [expr {[lindex $counts [lindex $f 0]] + 1}]
        incr left -1
    }
    return $counts
}

# Mean, sigma and the sigma given the node of stratified totals: nodes one
# index a total, weights one a node. mean = sum w m_q, var = sum w (s_q^2 +
# m_q^2) - mean^2, given = sqrt(sum w s_q^2) (s_q the sample sd, n - 1).
# Returns {mean sigma given per_node}, per_node one {count mean sd} a node.
proc montecarlo::stratified {totals nodes weights} {
    if {[llength $totals] != [llength $nodes]} {
        util::fail "stratified: [llength $totals] totals and [llength $nodes] node indices"
    }
    set per [lrepeat [llength $weights] {}]
    foreach t $totals q $nodes {
        if {![string is integer -strict $q] || $q < 0 || $q >= [llength $weights]} {
            util::fail "stratified: node index '$q' is not one of the [llength $weights] nodes"
        }
        lset per $q [concat [lindex $per $q] [list $t]]
    }
    set mean 0.0
    set m2 0.0
    set given 0.0
    set rows {}
    foreach list $per w $weights q [lsearch -all $weights *] {
        if {[llength $list] < 2} {
            util::fail "stratified: node $q has [llength $list] samples; at least 2 are needed"
        }
        lassign [fit::mean_sd $list] m sd
        set mean [expr {$mean + $w * $m}]
        set m2 [expr {$m2 + $w * ($sd * $sd + $m * $m)}]
        set given [expr {$given + $w * $sd * $sd}]
        lappend rows [list [llength $list] $m $sd]
    }
    return [list $mean [expr {sqrt(max(0.0, $m2 - $mean * $mean))}] [expr {sqrt($given)}] $rows]
}

# The slope of the total on its L part within the nodes: with each node's
# means taken out, y = T / P_q and x = P / P_q (P_q the node's mean L part,
# so that the nodes count alike), beta = sum x y / sum x^2 and its standard
# error from the residuals (n - nodes - 1 degrees of freedom). 1 is
# expected when the conditional means are right. Returns {beta se}.
proc montecarlo::slope {totals lparts nodes} {
    set groups [dict create]
    foreach t $totals p $lparts q $nodes {
        dict lappend groups $q [list $t $p]
    }
    set xs {}
    set ys {}
    dict for {q pairs} $groups {
        set pm [lindex [fit::mean_sd [lmap pr $pairs {lindex $pr 1}]] 0]
        set tm [lindex [fit::mean_sd [lmap pr $pairs {lindex $pr 0}]] 0]
        foreach pr $pairs {
            lappend ys [expr {([lindex $pr 0] - $tm) / $pm}]
            lappend xs [expr {([lindex $pr 1] - $pm) / $pm}]
        }
    }
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    if {!($sxx > 0)} {
        util::fail "slope: the L parts do not vary within the nodes"
    }
    set beta [expr {$sxy / $sxx}]
    set ss 0.0
    foreach x $xs y $ys {
        set ss [expr {$ss + ($y - $beta * $x) ** 2}]
    }
    set dof [expr {[llength $xs] - [dict size $groups] - 1}]
    if {$dof < 1} {
        util::fail "slope: [llength $xs] samples in [dict size $groups] nodes leave no degree of freedom"
    }
    return [list $beta [expr {sqrt($ss / $dof / $sxx)}]]
}

# A2 of one Dmax: the Monte Carlo totals (one die-wide node index a total)
# against the O(n) estimate of the tile with the pattern's state mix (ones:
# cells storing Q = 1).
proc montecarlo::a2_of {stats rows cols ones share dmax totals nodes} {
    set n [expr {$rows * $cols}]
    set cfg [report::tile_config $stats $rows $cols $share $dmax]
    set vt {}
    foreach node [dict get $cfg vt_nodes] {
        lassign $node w kinds
        dict set kinds q0 alpha [expr {double($n - $ones) / $n}]
        dict set kinds q1 alpha [expr {double($ones) / $n}]
        lappend vt [list $w $kinds]
    }
    dict set cfg vt_nodes $vt
    lassign [montecarlo::stratified $totals $nodes [lmap node $vt {lindex $node 0}]] mm ms mg per
    set e [estimator::estimate $cfg]
    set j [montecarlo::a2_judge $mm $ms [dict get $e forms on mean] [dict get $e forms on sigma] \
               $mg [dict get $e forms on given_vt_sigma]]
    return [dict create dmax_um $dmax mc_mean_w $mm mc_sigma_w $ms mc_given_w $mg per_node $per \
                totals_w $totals nodes $nodes estimate $e judge $j]
}

# THE KIT'S OWN PROCESS SAMPLING AGAINST THE ESTIMATOR
# The kit's mc section draws its process parameters once a run, common to
# every device: a tile sample is one process point, its total (n - ones)
# X_q0 + ones X_q1 of one cell's two states at the same seed. The
# estimator's figure of the same variation: the die-wide threshold by its
# nodes, L wholly die-wide (D2D share 1) and no mismatch, each node's kinds
# the bitcell's L sweep at the node (its fitted form's moments). Judged by
# A2's bounds (mean 5%, sigma 15%). totals: the sampled tile totals.
proc montecarlo::kit_mc_of {stats rows cols ones totals} {
    set n [expr {$rows * $cols}]
    set cfg [report::tile_config $stats $rows $cols 1.0 [expr {[dict get $stats size width_um] * $cols}]]
    set vt {}
    set states [dict get $stats states]
    set count [llength [dict get $states q0 nodes]]
    for {set q 0} {$q < $count} {incr q} {
        set kinds [dict create]
        foreach st {q0 q1} alpha [list [expr {double($n - $ones) / $n}] [expr {double($ones) / $n}]] {
            set node [lindex [dict get $states $st nodes] $q]
            dict set kinds $st [dict create alpha $alpha fitted [dict get $node sweep_fit]]
            set w [dict get $node weight]
        }
        lappend vt [list $w $kinds]
    }
    dict set cfg vt_nodes $vt
    lassign [fit::mean_sd $totals] mm ms
    set e [estimator::estimate $cfg]
    set j [montecarlo::a2_judge $mm $ms [dict get $e forms on mean] [dict get $e forms on sigma]]
    return [dict create mc_mean_w $mm mc_sigma_w $ms samples [llength $totals] totals_w $totals estimate $e judge $j]
}

# THE FIELD AT THE LEAVES' OWN POSITIONS
# A Monte Carlo over the field alone, no SPICE: each sample draws dL at
# every leaf (field::sample, D2D and WID) and sums the leaves' conditional
# means, T = sum_i Xbar_k(i)(dL_i). Its variance is the regions estimate's
# d2d + wid (the per-leaf part given dL, the diagonal, is not in it).
# leaves: {x_um y_um KIND} each; kinds: KIND -> {terms ...} (estimator::xbar
# terms). Returns {mean var se_var samples}, se_var the standard error of
# var from the samples' fourth moment.
proc montecarlo::leaves_field {leaves kinds sigma_L d2d_share dmax seed samples} {
    if {![string is integer -strict $samples] || $samples < 2} {
        util::fail "leaves field Monte Carlo: samples '$samples' is not a whole number of at least 2"
    }
    if {![llength $leaves]} {
        util::fail "leaves field Monte Carlo: no leaves"
    }
    set sites {}
    set terms {}
    set k 0
    foreach leaf $leaves {
        incr k
        if {[catch {llength $leaf} m] || $m != 3} {
            util::fail "leaves field Monte Carlo: leaf $k '$leaf' is not {x_um y_um KIND}"
        }
        lassign $leaf x y kind
        if {![dict exists $kinds $kind terms]} {
            util::fail "leaves field Monte Carlo: leaf $k names kind '$kind', which has no terms"
        }
        lappend sites [list $x $y]
        lappend terms [dict get $kinds $kind terms]
    }
    lassign [field::split $sigma_L $d2d_share] s_dd s_wd
    set factor [field::factor $sites $dmax]
    set gen [rng::make $seed]
    set totals {}
    for {set s 0} {$s < $samples} {incr s} {
        lassign [field::sample gen $factor $s_dd $s_wd] - - dl
        set total 0.0
        foreach t $terms d $dl {
            set total [expr {$total + [estimator::xbar $t $d]}]
        }
        lappend totals $total
    }
    set mean [expr {[tcl::mathop::+ {*}$totals] / $samples}]
    set m2 0.0
    set m4 0.0
    foreach t $totals {
        set d2 [expr {($t - $mean) ** 2}]
        set m2 [expr {$m2 + $d2}]
        set m4 [expr {$m4 + $d2 * $d2}]
    }
    set var [expr {$m2 / ($samples - 1)}]
    set m2n [expr {$m2 / $samples}]
    set m4n [expr {$m4 / $samples}]
    set se [expr {sqrt(max(0.0, $m4n - $m2n * $m2n) / $samples)}]
    return [dict create mean $mean var $var se_var $se samples $samples]
}
