# macro.tcl - the direct run of an SRAM macro in one mode (architecture
# section 4, "states" and "macro"; design-review findings 2 and 3): the
# macro as the kit ships it, hierarchy unchanged, its device calls in the
# fast exact form (fastform::rewrite_netlist), every supply and mode pin by
# a source, every flop's registered value by nodesets on both its latches,
# the stored data by bitcell nodesets, one op. After the op the control
# logic's chip-select and write-enable nets, every flop's slave node and a
# sample of stored nodes are read back against the mode and the data; a
# node off its rail by more than rail_frac of VDD fails the run. Leakage is
# the power out of every supply source (V x I), with each supply's share.
#
# The smallest-macro rule (kit::smallest_macro) picks
# sram_1rw1r_32_256_8_sky130, whose bitcell calls
# sky130_fd_pr__special_pfet_pass, which ngspice 45 refuses as the kit ships
# it; the standby run takes sky130_sram_1kbyte_1rw1r_8x1024_8 instead.

namespace eval macro {
    # A read-back node may sit at most this fraction of VDD off its rail.
    variable rail_frac 0.1
    # The macro's flop and its latch nodes (the kit's
    # sky130_fd_bd_sram__openram_dff, read from its netlist): with CLK low
    # the master (a_11_624# = !D, a_n8_115# = D) is transparent and the
    # slave (ON = !Q, Q) holds the registered value. Each node with the
    # level it takes for a registered 1 (1: VDD, 0: ground); Q is the
    # flop's port, resolved to the net it drives.
    variable flop_kind sky130_fd_bd_sram__openram_dff
    variable flop_latches {master {a_n8_115# 1 a_11_624# 0} slave {q 1 on 0}}
    # The node of the slave latch read back after the op (internal, so its
    # hierarchical name holds no bus brackets, which ngspice vectors cannot
    # name).
    variable flop_readback on
    # The bitcell and its stored nodes: Q at VDD for a stored 1.
    variable bitcell_kind sky130_fd_bd_sram__openram_dp_cell
    variable bitcell_nodes {q q_bar}
    # Control-logic subckts and the nets read back in each: net -> {port
    # invert}, the net's level being the port's mode level (inverted when
    # invert is 1). control_logic_rw registers csb and web in dff_buf_array,
    # whose outputs are cs_bar/cs and we_bar/we; control_logic_r registers
    # csb only.
    variable controls {
        control_logic_rw {cs {csb 1} cs_bar {csb 0} we {web 1} we_bar {web 0}}
        control_logic_r {cs {csb 1} cs_bar {csb 0}}
    }
    # The name of the macro's instance in a deck.
    variable top_inst xmacro
    # The checkout's build folder (generated netlists and runs).
    variable build [file normalize [file join [file dirname [info script]] .. .. build]]
}

# --- the hierarchy ----------------------------------------------------------------

# Subckts reached from top (lower-case names, top included).
proc macro::reached {nl top} {
    set seen [dict create]
    set todo [list [string tolower $top]]
    while {[llength $todo]} {
        set name [lindex $todo end]
        set todo [lrange $todo 0 end-1]
        if {[dict exists $seen $name]} continue
        dict set seen $name 1
        foreach inst [dict get [netlist::subckt $nl $name] instances] {
            set m [string tolower [dict get $inst model]]
            if {[dict get $inst kind] eq "x" && [dict exists $nl subckts $m] && ![dict exists $seen $m]} {
                lappend todo $m
            }
        }
    }
    return [dict keys $seen]
}

# The SPICE text of the subckts reached from top, each as written
# (comments dropped, continuations joined): a block of a macro as a
# netlist of its own.
proc macro::block_text {text where top} {
    set nl [netlist::parse $text $where]
    set keep [macro::reached $nl $top]
    set out [list "* $where: subckts reached from $top (lib/skleakmap/macro.tcl)"]
    set on 0
    foreach item [netlist::logical_lines $text $where] {
        set line [lindex $item 1]
        set w [netlist::words $line]
        set head [string tolower [lindex $w 0]]
        if {$head eq ".subckt"} {
            set on [expr {[string tolower [lindex $w 1]] in $keep}]
        }
        if {$on} {
            lappend out $line
        }
        if {$head eq ".ends"} {
            set on 0
        }
    }
    return "[join $out \n]\n"
}

# Does a subckt hold (at any depth) an instance of one of the subckts in
# kinds (lower case)? Memoised in memoVar.
proc macro::holds {nl name kinds memoVar} {
    upvar 1 $memoVar memo
    set key [string tolower $name]
    if {[dict exists $memo $key]} {
        return [dict get $memo $key]
    }
    dict set memo $key 0
    set r 0
    foreach inst [dict get [netlist::subckt $nl $name] instances] {
        set m [string tolower [dict get $inst model]]
        if {[dict get $inst kind] ne "x" || ![dict exists $nl subckts $m]} continue
        if {$m in $kinds || [macro::holds $nl $m $kinds memo]} {
            set r 1
            break
        }
    }
    dict set memo $key $r
    return $r
}

# Every instance of a subckt kind under top, in netlist order: dicts with
# path (instance names, lower case, from below top), kind, and nets (port,
# lower case -> the node's name in a deck whose top instance is top_inst
# and whose nodes are top's ports). A top of one of the kinds is its own
# one instance (path {}).
proc macro::instances_of {nl top kinds} {
    variable top_inst
    set kinds [lmap k $kinds {string tolower $k}]
    set ports [dict create]
    foreach p [dict get [netlist::subckt $nl $top] ports] {
        dict set ports [string tolower $p] [string tolower $p]
    }
    # a block run of the kind itself: its top instance is the one instance
    if {[string tolower $top] in $kinds} {
        return [list [dict create path {} kind [string tolower $top] nets $ports]]
    }
    set memo [dict create]
    set out {}
    macro::instances_walk $nl $top {} $ports $kinds memo out 0
    return $out
}

proc macro::instances_walk {nl name path map kinds memoVar outVar depth} {
    upvar 1 $memoVar memo $outVar out
    variable top_inst
    if {$depth > 64} {
        util::fail "[dict get $nl file]: hierarchy under $name is deeper than 64 (a loop?)"
    }
    set prefix [join [concat $top_inst $path] .]
    foreach inst [dict get [netlist::subckt $nl $name] instances] {
        set m [string tolower [dict get $inst model]]
        if {[dict get $inst kind] ne "x" || ![dict exists $nl subckts $m]} continue
        set is [expr {$m in $kinds}]
        if {!$is && ![macro::holds $nl $m $kinds memo]} continue
        set sub [netlist::subckt $nl $m]
        set nodes [dict get $inst nodes]
        if {[llength $nodes] != [llength [dict get $sub ports]]} {
            util::fail "[dict get $nl file]:[dict get $inst line]: [dict get $inst name] gives [llength $nodes] nodes to $m of [llength [dict get $sub ports]] ports"
        }
        set nets [dict create]
        foreach p [dict get $sub ports] n $nodes {
            set n [string tolower $n]
            if {[dict exists $map $n]} {
                set deckn [dict get $map $n]
            } elseif {$n eq "0"} {
                set deckn 0
            } else {
                set deckn "$prefix.$n"
            }
            dict set nets [string tolower $p] $deckn
        }
        set ipath [concat $path [list [string tolower [dict get $inst name]]]]
        if {$is} {
            lappend out [dict create path $ipath kind $m nets $nets]
        } else {
            macro::instances_walk $nl $m $ipath $nets $kinds memo out [expr {$depth + 1}]
        }
    }
}

# The name in a deck of an internal node of an instance.
proc macro::node {path node} {
    variable top_inst
    return [string tolower [join [concat $top_inst $path [list $node]] .]]
}

# --- the mode -----------------------------------------------------------------------

# The logic level (0 or 1) of a deck node in a mode: the node must be a
# mode pin (pins: lower-case pin -> V) at ground or at VDD.
proc macro::pin_level {pins node vdd what} {
    if {![dict exists $pins $node]} {
        util::fail "$what: net $node is no mode pin; its level in the mode is unknown"
    }
    set v [dict get $pins $node]
    if {$v == 0.0} { return 0 }
    if {$v == $vdd} { return 1 }
    util::fail "$what: pin $node at $v V is neither ground nor VDD ($vdd V)"
}

# The flops under top with their registered values: each a dict path,
# nets, reg (0|1). A flop's registered value is the mode level of the pin
# its D reaches (with the clocks low the master follows D and the slave
# holds what D last gave). regs: flop path (joined by '.') -> 0|1 in place
# of that (a deck that disagrees with its mode, for the read-back test).
proc macro::flops {nl top pins vdd {regs {}}} {
    variable flop_kind
    set out {}
    foreach f [macro::instances_of $nl $top [list $flop_kind]] {
        set key [join [dict get $f path] .]
        set r [macro::pin_level $pins [dict get $f nets d] $vdd "flop $key, D"]
        if {[dict exists $regs $key]} {
            set r [dict get $regs $key]
        }
        dict set f reg $r
        lappend out $f
    }
    if {![llength $out]} {
        util::fail "[dict get $nl file]: no $flop_kind under $top; no registered value can be set"
    }
    foreach k [dict keys $regs] {
        if {$k ni [lmap f $out {join [dict get $f path] .}]} {
            util::fail "regs: no flop $k under $top"
        }
    }
    return $out
}

# The nodes of a flop's latches with their levels for its registered
# value: {node level} pairs, master then slave.
proc macro::flop_nodes {flop} {
    variable flop_latches
    set r [dict get $flop reg]
    set out {}
    dict for {latch nodes} $flop_latches {
        foreach {n one} $nodes {
            if {[dict exists [dict get $flop nets] $n]} {
                set name [dict get $flop nets $n]
            } else {
                set name [macro::node [dict get $flop path] $n]
            }
            lappend out $name [expr {$r ? $one : !$one}]
        }
    }
    return $out
}

# The read-back nets of the control logic under top: each a dict path,
# net (deck node), want (0|1), what.
proc macro::control_nets {nl top pins vdd} {
    variable controls
    set out {}
    set insts [macro::instances_of $nl $top [dict keys $controls]]
    foreach c $insts {
        dict for {net spec} [dict get $controls [dict get $c kind]] {
            lassign $spec port invert
            set key [join [dict get $c path] .]
            set lvl [macro::pin_level $pins [dict get $c nets $port] $vdd "$key ([dict get $c kind]), $port"]
            lappend out [dict create path [dict get $c path] net [macro::node [dict get $c path] $net] \
                want [expr {$invert ? !$lvl : $lvl}] what "[expr {$key eq "" ? "" : "$key."}]$net ([dict get $c kind]; $port=[dict get $c nets $port] at $lvl)"]
        }
    }
    if {![llength $out]} {
        util::fail "[dict get $nl file]: no control logic ([join [dict keys $controls] {, }]) under $top; the mode cannot be read back"
    }
    return $out
}

# Stored bit of cell i: data is 0, 1 (every cell) or a list of bits.
proc macro::data_bit {data i} {
    if {[llength $data] == 1} {
        return [expr {$data ? 1 : 0}]
    }
    return [lindex $data $i]
}

# Indices of the read-back sample of n cells: every step-th and the last.
proc macro::sample_cells {n count} {
    if {$n == 0} { return {} }
    set step [expr {max(1, $n / max(1, $count))}]
    set out {}
    for {set i 0} {$i < $n} {incr i $step} { lappend out $i }
    if {[lindex $out end] != $n - 1} { lappend out [expr {$n - 1}] }
    return $out
}

# --- the deck -----------------------------------------------------------------------

# The deck of one mode. spec: a dict
#   netlist  path of the rewritten netlist (fast form), written by the caller
#   cards    fastform::geometry_cards text
#   nl       netlist::parse of the netlist as shipped (for the hierarchy)
#   top ports pins (lower-case pin -> V, supplies included) supplies (pins)
#   vdd_v temp_c gmin scale options title run
#   regs     flop path -> 0|1 overriding the mode (a test's wrong flop)
#   data     stored bits (0, 1 or a list, by bitcell in netlist order)
#   sample   bitcells read back
# Returns a dict: text names checks (each {name want what}) supplies.
proc macro::deck {spec} {
    variable bitcell_kind
    variable bitcell_nodes
    variable flop_readback
    set nl [dict get $spec nl]
    set top [dict get $spec top]
    set pins [dict get $spec pins]
    set vdd [dict get $spec vdd_v]
    set regs [expr {[dict exists $spec regs] ? [dict get $spec regs] : {}}]
    set src {}
    set lets {}
    set names {}
    set nodes {}
    foreach p [dict get $spec ports] {
        set n [string tolower $p]
        lappend nodes $p
        if {![dict exists $pins $n]} continue
        set id [deck::id $p]
        lappend src "v_$id $p 0 dc [format %.12g [dict get $pins $n]]"
        lappend lets "let i_${id}_a = i(v_$id)"
        lappend names "i_${id}_a"
    }
    foreach s [dict get $spec supplies] {
        if {![dict exists $pins [string tolower $s]]} {
            util::fail "supply $s has no level in the mode"
        }
    }
    # the checks, in the order they are judged: control logic, flops, cells
    set checks {}
    set k 0
    foreach c [macro::control_nets $nl $top $pins $vdd] {
        set nm "ctl[incr k]_v"
        lappend lets "let $nm = v([dict get $c net])"
        lappend names $nm
        lappend checks [list $nm [dict get $c want] "control net [dict get $c what]"]
    }
    set ns {}
    set k 0
    foreach f [macro::flops $nl $top $pins $vdd $regs] {
        set vs {}
        foreach {n lvl} [macro::flop_nodes $f] {
            lappend vs "v($n)=[format %.6g [expr {$lvl * $vdd}]]"
        }
        lappend ns ".nodeset [join $vs { }]"
        set nm "flop[incr k]_v"
        lappend lets "let $nm = v([macro::node [dict get $f path] $flop_readback])"
        lappend names $nm
        # the slave's internal node sits at the inverse of the registered
        # value (flop_latches); judged against the mode's own value
        set mode_reg [macro::pin_level $pins [dict get $f nets d] $vdd "flop [join [dict get $f path] .], D"]
        lappend checks [list $nm [expr {!$mode_reg}] "flop [join [dict get $f path] .] slave node $flop_readback (registered [dict get $f reg], D=[dict get $f nets d])"]
    }
    set cells {}
    if {[dict exists [netlist::leaf_census $nl $top 0] $bitcell_kind]} {
        set cells [netlist::leaf_paths $nl $top $bitcell_kind]
    }
    set data [dict get $spec data]
    if {[llength $data] != 1 && [llength $data] != [llength $cells]} {
        util::fail "data: [llength $data] bits for [llength $cells] bitcells"
    }
    lassign $bitcell_nodes q qb
    set i 0
    foreach c $cells {
        set path [split [string tolower $c] .]
        set bit [macro::data_bit $data $i]
        lappend ns ".nodeset v([macro::node $path $q])=[format %.6g [expr {$bit * $vdd}]] v([macro::node $path $qb])=[format %.6g [expr {!$bit * $vdd}]]"
        incr i
    }
    foreach i [macro::sample_cells [llength $cells] [dict get $spec sample]] {
        set path [split [string tolower [lindex $cells $i]] .]
        set bit [macro::data_bit $data $i]
        foreach node [list $q $qb] want [list $bit [expr {!$bit}]] {
            set nm "cell${i}_[deck::id $node]_v"
            lappend lets "let $nm = v([macro::node $path $node])"
            lappend names $nm
            lappend checks [list $nm $want "bitcell $i ([lindex $cells $i]) node $node, stored $bit"]
        }
    }
    set text [deck::fill [deck::template macro.sp] [list \
        @TITLE@ [dict get $spec title] @RUN@ [dict get $spec run] \
        @SCALE@ [format %.15g [dict get $spec scale]] @CARDS@ [dict get $spec cards] \
        @NETLIST@ [dict get $spec netlist] \
        @GMIN@ [format %.6g [dict get $spec gmin]] @OPTIONS@ [dict get $spec options] \
        @TEMP_C@ [format %.6g [dict get $spec temp_c]] @SOURCES@ [join $src \n] \
        @MACRO@ "[set ::macro::top_inst] [join $nodes { }] $top" \
        @NODESETS@ [join $ns \n] @PRINTS@ [join [deck::print_groups $lets] \n]]]
    return [dict create text $text names $names checks $checks ncells [llength $cells] \
                nflops $k supplies [dict get $spec supplies]]
}

# --- the result ---------------------------------------------------------------------

# The read-back of a run: every check {name want what} against its rail
# (want 1: VDD, 0: ground) within rail_frac of VDD; the first miss fails
# the run. Returns the number of nodes checked.
proc macro::readback {checks vals vdd where} {
    variable rail_frac
    foreach c $checks {
        lassign $c nm want what
        set v [dict get $vals $nm]
        if {abs($v - $want * $vdd) > $rail_frac * $vdd} {
            util::fail "$where: read-back: $what is at [format %.4g $v] V, the mode wants [expr {$want ? $vdd : 0}] V"
        }
    }
    return [llength $checks]
}

# Leakage from a run's currents: per supply the power out of its source
# (V x current out, W) and its share; the total; the current into every
# other pin's source and the sum of all source currents (the KCL residual).
proc macro::leakage {ports pins supplies vals} {
    set per [dict create]
    set total_w 0.0
    set sum_a 0.0
    set pins_w 0.0
    foreach p $ports {
        set n [string tolower $p]
        if {![dict exists $pins $n]} continue
        set i_a [dict get $vals "i_[deck::id $p]_a"]
        set sum_a [expr {$sum_a + $i_a}]
        set p_w [expr {-[dict get $pins $n] * $i_a}]
        if {[lsearch -exact [lmap s $supplies {string tolower $s}] $n] >= 0} {
            dict set per $n [dict create v [dict get $pins $n] i_out_a [expr {-$i_a}] p_w $p_w]
            set total_w [expr {$total_w + $p_w}]
        } else {
            set pins_w [expr {$pins_w + $p_w}]
        }
    }
    if {!($total_w > 0.0)} {
        util::fail "leakage: the supplies give [format %.4g $total_w] W, not above zero"
    }
    dict for {n d} $per {
        dict set per $n share [expr {[dict get $d p_w] / $total_w}]
    }
    return [dict create total_w $total_w supplies $per pins_w $pins_w kcl_a $sum_a]
}

# ngspice's own figures from its output: the analysis time (s), the
# largest program size (MB) after the op, the Newton iterations, and
# stepping: the gmin or source stepping ngspice started when the first
# Newton run failed (its steps start afresh and the nodesets no longer
# hold the state: measured on the control logic, where a flop nodeset lost
# under gmin stepping; the read-back is then the only judge of the state).
proc macro::usage {output} {
    set out [dict create analysis_s "" max_mb "" iterations "" stepping {}]
    foreach line [split $output \n] {
        if {[regexp -nocase {Note: Starting (.*stepping)} $line -> what]} { dict lappend out stepping [string trim $what] }
        if {[regexp {Total analysis time \(seconds\) = (\S+)} $line -> t]} { dict set out analysis_s $t }
        if {[regexp {Maximum ngspice program size =\s*(\S+) MB} $line -> m]} { dict set out max_mb $m }
        if {[regexp {Total iterations = (\d+)} $line -> n]} { dict set out iterations $n }
    }
    return $out
}

# --- the run ------------------------------------------------------------------------

# One direct run of a netlist's top in one mode. cfg: a dict
#   lib section     the model library and section of the fast form
#   spice top       the netlist as shipped (path) and its top subckt
#   pins            lower-case pin -> V (the mode, supplies included)
#   supplies        the supply pins (their sources' power is the leakage)
#   vdd_v temp_c gmin options
#   data sample regs    as macro::deck
#   dir             a folder under build/ for the rewritten netlist and run
#   run label
# Returns a dict: leakage (macro::leakage), checked (nodes read back),
# wall_s, usage (macro::usage), deck (path), flops, cells.
proc macro::direct_run {cfg} {
    set t0 [clock milliseconds]
    set dir [file normalize [dict get $cfg dir]]
    file mkdir $dir
    set spice [dict get $cfg spice]
    set top [dict get $cfg top]
    set text [macro::block_text [util::read_file $spice] $spice $top]
    set nl [netlist::parse $text $spice]
    lassign [fastform::rewrite_netlist [dict get $cfg lib] [dict get $cfg section] $text $top] fast geos
    set fastpath [file join $dir [deck::id $top]_fast.sp]
    util::write_file $fastpath $fast
    set cards [fastform::geometry_cards [dict get $cfg lib] [dict get $cfg section] $geos]
    set sec [fastform::fixed_section [dict get $cfg lib] [dict get $cfg section]]
    set ports [dict get [netlist::subckt $nl $top] ports]
    set spec [dict merge $cfg [dict create netlist $fastpath cards $cards nl $nl ports $ports \
        scale [dict get $sec scale] title "$top, [dict get $cfg label]" run [dict get $cfg run]]]
    set d [macro::deck $spec]
    set t1 [clock milliseconds]
    set id [deck::id $top]
    set jobs [list [dict create id $id argv [ngspice::argv $id.sp] \
        files [dict create .spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\n" $id.sp [dict get $d text]]]]
    # one run, one process (one thread, ngspice::argv)
    set res [dict get [pool::run $jobs 1 [file join $dir run] [dict get $cfg label]] $id]
    set t2 [clock milliseconds]
    set where "[dict get $res dir]/$id.sp"
    set vals [ngspice::parse [dict get $res output] [dict get $res exit] [dict get $d names] $where]
    set checked [macro::readback [dict get $d checks] $vals [dict get $cfg vdd_v] $where]
    set leak [macro::leakage $ports [dict get $cfg pins] [dict get $cfg supplies] $vals]
    return [dict create leakage $leak checked $checked deck $where \
        build_s [expr {($t1 - $t0) / 1000.0}] ngspice_s [expr {($t2 - $t1) / 1000.0}] \
        usage [macro::usage [dict get $res output]] flops [dict get $d nflops] cells [dict get $d ncells] \
        geometries [llength $geos]]
}

# The standby mode of a macro's pins: csb* and web* at VDD, every other
# input (clocks, address, data, wmask) at ground, the supply at VDD and the
# ground pin at 0; outputs (dout*) left to the macro.
proc macro::standby_pins {ports vdd supply ground} {
    set pins [dict create]
    foreach p $ports {
        set n [string tolower $p]
        if {[string match dout* $n]} continue
        if {$n eq [string tolower $supply]} {
            dict set pins $n $vdd
        } elseif {$n eq [string tolower $ground]} {
            dict set pins $n 0.0
        } elseif {[regexp {^(csb|web)\d*$} $n]} {
            dict set pins $n $vdd
        } else {
            dict set pins $n 0.0
        }
    }
    return $pins
}

# The whole 8x1024 macro in standby (csb0 = csb1 = web0 = 1, clocks and
# every other input at 0), all zeros stored, at a corner of the kit, in
# the fast exact form. About 80 s and 550 MB of one ngspice process.
# Returns macro::direct_run's dict with the macro and corner.
proc macro::standby_run {{kitname sky130A} {corner tt_025C_1v80} {dir ""} {data 0} {sample 128}} {
    set kit [kit::load $kitname]
    set c [kit::corner $corner]
    set name sky130_sram_1kbyte_1rw1r_8x1024_8
    set spice [file join [dict get $kit path] libs.ref sky130_sram_macros spice $name.spice]
    if {![file exists $spice]} {
        util::fail "kit $kitname has no $spice"
    }
    if {$dir eq ""} {
        set dir [file join $::macro::build macro_run $corner]
    }
    set nl [netlist::load $spice]
    set ports [dict get [netlist::subckt $nl $name] ports]
    set vdd [dict get $c vdd_v]
    set run [util::run_id macro-standby]
    set r [macro::direct_run [dict create lib [dict get $kit model_lib] section [dict get $c process] \
        spice $spice top $name pins [macro::standby_pins $ports $vdd vccd1 vssd1] supplies {vccd1 vssd1} \
        vdd_v $vdd temp_c [dict get $c temp_c] gmin 1e-12 options {klu itl1=1000} data $data sample $sample regs {} \
        dir $dir run $run label "standby $corner"]]
    return [dict merge $r [dict create macro $name corner $corner mode standby run $run]]
}

# A short report of a run's dict (macro::standby_run).
proc macro::report {r} {
    set l [dict get $r leakage]
    set out [list "[dict get $r macro] [dict get $r mode] at [dict get $r corner] (run [dict get $r run]):" \
        "  leakage [format %.6g [dict get $l total_w]] W"]
    dict for {s d} [dict get $l supplies] {
        lappend out "  $s [format %.4g [dict get $d v]] V: current out [format %.6g [dict get $d i_out_a]] A, [format %.6g [dict get $d p_w]] W, share [format %.4g [expr {100.0 * [dict get $d share]}]] %"
    }
    lappend out "  mode pins' sources [format %.4g [dict get $l pins_w]] W (not counted); sum of source currents [format %.3g [dict get $l kcl_a]] A" \
        "  read back [dict get $r checked] nodes ([dict get $r flops] flops, a sample of [dict get $r cells] bitcells, the control nets) within 10% of VDD" \
        "  stepping: [expr {[llength [dict get $r usage stepping]] ? [join [dict get $r usage stepping] {, }] : "none (the nodesets held through one Newton run)"}]" \
        "  ngspice [format %.1f [dict get $r ngspice_s]] s wall ([dict get $r usage analysis_s] s analysis, [dict get $r usage max_mb] MB largest), deck built in [format %.1f [dict get $r build_s]] s"
    return [join $out \n]
}
