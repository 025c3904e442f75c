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
# within 15% of the estimate. Returns a dict with both errors (percent,
# Monte Carlo against the estimate) and ok.
proc montecarlo::a2_judge {mc_mean mc_sigma est_mean est_sigma} {
    foreach {n v} [list "Monte Carlo mean" $mc_mean "Monte Carlo sigma" $mc_sigma "estimated mean" $est_mean "estimated sigma" $est_sigma] {
        util::real $v "A2: $n"
    }
    if {!($est_mean > 0) || !($est_sigma > 0)} {
        util::fail "A2: the estimate (mean $est_mean, sigma $est_sigma) is not above zero"
    }
    set em [expr {100.0 * ($mc_mean / $est_mean - 1.0)}]
    set es [expr {100.0 * ($mc_sigma / $est_sigma - 1.0)}]
    return [dict create mean_err_pct $em sigma_err_pct $es \
                mean_ok [expr {abs($em) <= 5.0}] sigma_ok [expr {abs($es) <= 15.0}] \
                ok [expr {abs($em) <= 5.0 && abs($es) <= 15.0}]]
}

# A2 of one Dmax: the Monte Carlo totals against the O(n) estimate of the
# tile with the pattern's state mix (ones: cells storing Q = 1).
proc montecarlo::a2_of {stats rows cols ones share dmax totals} {
    set n [expr {$rows * $cols}]
    lassign [fit::mean_sd $totals] mm ms
    set cfg [report::tile_config $stats $rows $cols $share $dmax]
    dict set cfg kinds q0 alpha [expr {double($n - $ones) / $n}]
    dict set cfg kinds q1 alpha [expr {double($ones) / $n}]
    set e [estimator::estimate $cfg]
    set j [montecarlo::a2_judge $mm $ms [dict get $e forms on mean] [dict get $e forms on sigma]]
    return [dict create dmax_um $dmax mc_mean_w $mm mc_sigma_w $ms totals_w $totals estimate $e judge $j]
}
