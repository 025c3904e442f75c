namespace eval macro {
    # The name of the macro's instance in a deck.
    variable top_inst xmacro
    # The ground net takes this name in the generated netlist: ngspice
    # reads a net named gnd as node 0, so no source could measure it.
    variable ground_net skl_gnd
    # A read-back node may sit at most this fraction of VDD off its rail.
    variable rail_frac 0.1
    # Hold switches and their release.
    variable switch_model {vt=0.9 vh=0 ron=10 roff=1e15}
    variable release_s 1e-9
    variable release_edge_s 1e-11
    variable step_s 1e-10
    # The readings stay clear of the run's end: the step that lands on the
    # stop time reads a current a few percent off at -20 C.
    variable stop_s 70e-9
    # The supply currents at these times must agree within settle_rel.
    variable settle_s {40e-9 60e-9}
    variable settle_rel 1e-3
    # Bitcells read back: every n/count-th and the last (two nodes each).
    variable sample_cells 128
    variable options {klu noinit noopiter}
    # The macro's own gmin study: tenfold steps, the largest gmin whose
    # tenfold decrease moves the standby total by under settle_pct.
    variable gmin_steps {1e-12 1e-13 1e-14 1e-15 1e-16 1e-17}
    variable gmin_settle_pct 0.5
    # Drift of the quasi-static standby level, and the long-time level that
    # floating nets reach by their own leakage.
    variable drift_stop_s 100e-6
    variable long_stop_s 10.0
    variable long_times_s {5.0 10.0}
    variable long_settle_rel 1e-3
    variable long_unique_pct 0.5
    # Nets of the control logic read back in every run, by local name.
    variable control_nets {cs cs_bar we we_bar}
    # One ngspice run of the whole macro, for the pool's worker count.
    variable run_mb 800
    variable build [file normalize [file join [file dirname [info script]] .. .. build]]
}

# THE MACRO AND ITS NAMES

# The pins of a macro from its shipped Liberty cell: power and ground
# (pg_pin by pg_type), inputs and outputs (pin and bus groups, each bus
# with its bus_type), clocks (clock : true), the mode pins (the pins its
# `when` strings name) and the word width. ports: the netlist's ports,
# which the pins are matched against (a bus din0 holds din0[0] ...).
# Returns a dict: power ground (lower-case pin names), inputs outputs
# (port -> bus or pin name), bus_type (bus -> its type), clocks, mode_pins,
# word_width, liberty.
proc macro::pins {liberty cell ports} {
    set c [liberty::read_cell $liberty $cell]
    set power {}
    set ground {}
    foreach g [liberty::groups $c pg_pin] {
        set name [string tolower [lindex [dict get $g args] 0]]
        switch -- [liberty::attr $g pg_type ""] {
            primary_power { lappend power $name }
            primary_ground { lappend ground $name }
        }
    }
    if {[llength $power] != 1 || [llength $ground] != 1} {
        util::fail "$liberty: cell $cell has [llength $power] primary_power and [llength $ground] primary_ground pg_pins, not one each"
    }
    set dirs [dict create]
    set types [dict create]
    set clocks {}
    foreach kind {pin bus} {
        foreach g [liberty::groups $c $kind] {
            set name [string tolower [lindex [dict get $g args] 0]]
            dict set dirs $name [liberty::attr $g direction]
            if {$kind eq "bus"} {
                dict set types $name [string tolower [liberty::attr $g bus_type]]
            }
            if {[string tolower [liberty::attr $g clock false]] eq "true"} {
                lappend clocks $name
            }
        }
    }
    set inputs [dict create]
    set outputs [dict create]
    foreach p $ports {
        set port [string tolower $p]
        if {$port in [concat $power $ground]} continue
        set base [regsub {\[\d+\]$} $port {}]
        if {![dict exists $dirs $base]} {
            util::fail "$liberty: cell $cell has no pin or bus for the netlist's port $p"
        }
        switch -- [dict get $dirs $base] {
            input { dict set inputs $port $base }
            output { dict set outputs $port $base }
            default { util::fail "$liberty: pin $base of $cell is [dict get $dirs $base]; a direct run drives inputs and leaves outputs" }
        }
    }
    set mem [liberty::groups $c memory]
    if {[llength $mem] != 1} {
        util::fail "$liberty: cell $cell has [llength $mem] memory groups, not one"
    }
    set width [util::real [liberty::attr [lindex $mem 0] word_width] "$liberty: word_width"]
    set modes [kit::macro_modes $liberty $cell]
    return [dict create liberty $liberty power [lindex $power 0] ground [lindex $ground 0] \
        inputs $inputs outputs $outputs bus_type $types clocks $clocks \
        mode_pins [dict get $modes pins] word_width [expr {int($width)}]]
}

# SPICE text with one net renamed in every subckt and at top level. Net
# names are the node words of elements and the ports of .subckt lines;
# parameter words (name=value) and subckt or model names never match a
# net's name here, because the new name is refused if any word has it.
proc macro::rename_net {text from to where} {
    set from [string tolower $from]
    set to [string tolower $to]
    set out {}
    foreach item [netlist::logical_lines $text $where] {
        set words [netlist::words [lindex $item 1]]
        foreach w $words {
            if {[string tolower $w] eq $to} {
                util::fail "$where:[lindex $item 0]: the netlist already names '$w'; $from cannot be renamed to it"
            }
        }
        lappend out [join [lmap w $words {expr {[string tolower $w] eq $from ? $to : $w}}] " "]
    }
    return "[join $out \n]\n"
}

# The polarity (n or p) of every device model the netlist calls, from the
# type of the kit card each geometry selects.
proc macro::polarity {lib section geometries} {
    set sec [fastform::fixed_section $lib $section]
    set out [dict create]
    foreach g $geometries {
        set f [fastform::geometry_family $sec [dict get $g family]]
        dict set out [dict get $g family] [expr {[dict get $f polarity] > 0 ? "n" : "p"}]
    }
    return $out
}

# Everything a macro's runs share, built once: the kit's netlist with its
# ground renamed, parsed and flattened to switch level, the pins from the
# shipped Liberty, the leaf kinds and their storage nodes, and two
# generated netlists written to dir: the fast form the runs include and the
# kit form (the kit's device calls, its aliases defined again inside the
# subckts that call them; fastform::kit_form_netlist). block: for a run of one block of the macro alone, a
# dict of top (the block's subckt) and pins (as macro::pins gives them, the
# block's ports named). Returns a dict (the macro's context).
proc macro::context {kit corner name dir {block {}}} {
    variable ground_net
    variable top_inst
    set c [kit::corner $corner]
    set base [file join [dict get $kit path] libs.ref sky130_sram_macros]
    set spice [file join $base spice $name.spice]
    if {![file exists $spice]} {
        util::fail "kit [dict get $kit name] has no SPICE netlist of $name ($spice)"
    }
    if {[dict size $block]} {
        set liberty ""
        set pins [dict get $block pins]
        set top [string tolower [dict get $block top]]
    } else {
        set liberty [kit::sram_liberty [file join $base lib] $name $corner]
        if {$liberty eq ""} {
            util::fail "kit [dict get $kit name] ships no Liberty of $name at $corner"
        }
        set shipped [netlist::load $spice]
        set ports [dict get [netlist::subckt $shipped $name] ports]
        set pins [macro::pins $liberty $name $ports]
        set top [string tolower $name]
    }
    set text [macro::rename_net [util::read_file $spice] [dict get $pins ground] $ground_net $spice]
    if {[dict size $block]} {
        set text [macro::block_text $text $spice $top]
    }
    set nl [netlist::parse $text $spice]
    set lib [dict get $kit model_lib]
    set section [dict get $c process]
    lassign [fastform::rewrite_netlist $lib $section $text $top] fast geos
    file mkdir $dir
    set netlist [file join [file normalize $dir] [deck::id $top]_fast.sp]
    util::write_file $netlist $fast
    set cards [fastform::geometry_cards $lib $section $geos]
    set kit_netlist [file join [file normalize $dir] [deck::id $top]_kit.sp]
    util::write_file $kit_netlist [fastform::kit_form_netlist $lib $section $text]
    set polarity [macro::polarity $lib $section $geos]
    set census [netlist::leaf_census $nl $top 1]
    set leafs [lmap k [dict keys $census] {expr {[dict get $census $k type] eq "subckt" ? [string tolower $k] : [continue]}}]
    set flat [levels::flatten $nl $top $polarity $top_inst $leafs]
    set ctx [dict create name $name top $top kit [dict get $kit name] corner $corner \
        vdd_v [dict get $c vdd_v] temp_c [dict get $c temp_c] spice $spice liberty $liberty \
        pins $pins ports [lmap p [dict get [netlist::subckt $nl $top] ports] {string tolower $p}] \
        nl $nl netlist $netlist netlist_sha [macro::sha256_file $netlist] kit_netlist $kit_netlist cards $cards \
        scale [dict get [fastform::fixed_section $lib $section] scale] \
        polarity $polarity census $census flat $flat geometries [llength $geos]]
    dict set ctx kinds [macro::kinds $ctx]
    dict set ctx words_per_row [macro::words_per_row $ctx]
    return $ctx
}

# The SPICE text of the subckts reached from top, each as written
# (comments dropped, continuations joined): a block of a macro as a
# netlist of its own.
proc macro::block_text {text where top} {
    set nl [netlist::parse $text $where]
    set keep [macro::reached $nl $top]
    set out [list "* $where: subckts reached from $top"]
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

proc macro::sha256_file {path} {
    return [lindex [exec sha256sum $path] 0]
}

# The net index of a pin or net name of the flat netlist.
proc macro::net {ctx name} {
    set name [string tolower $name]
    if {![dict exists $ctx flat index $name]} {
        util::fail "[dict get $ctx name]: no net $name"
    }
    return [dict get $ctx flat index $name]
}

# KINDS AND STORAGE NODES

# The roles of the leaf kinds, from the census and the kinds' own latches:
#   bitcell   the most numerous kind with one latch
#   flop      kinds with two latches (master and slave)
#   variants  kinds named as the bitcell with a suffix (_replica, _dummy):
#             kind -> suffix
# and per kind with a latch: its latches, supply ports and, for the
# bitcell, the data node (the storage node that its first port reaches
# through one device), for a flop its clock and data ports. A kind with one
# latch that is not the bitcell has no intended level and fails. A block
# run of the periphery alone has no bitcell (bitcell "").
proc macro::kinds {ctx} {
    set nl [dict get $ctx nl]
    set census [dict get $ctx census]
    set flat [dict get $ctx flat]
    set rails [macro::rails $ctx]
    set latched [dict create]
    foreach kind [dict keys [dict get $flat leaves]] {
        lassign [lindex [dict get $flat leaves $kind] 0] path nets
        set supplies [dict create]
        dict for {port id} $nets {
            if {$port ni [lmap p [dict get [netlist::subckt $nl $kind] ports] {string tolower $p}]} continue
            if {[dict exists $rails $id]} {
                dict set supplies $port [dict get $rails $id]
            }
        }
        set l [levels::latches $nl $kind [dict get $ctx polarity] $supplies]
        if {[llength [dict get $l latches]]} {
            dict set latched $kind [dict merge $l [dict create supplies $supplies \
                count [dict get $census [dict get $nl subckts $kind name] count]]]
        }
    }
    set ones {}
    set flops {}
    dict for {kind l} $latched {
        switch -- [llength [dict get $l latches]] {
            1 { lappend ones [list $kind [dict get $l count]] }
            2 { lappend flops $kind }
            default { util::fail "[dict get $ctx name]: kind $kind holds [llength [dict get $l latches]] latches; neither a bitcell nor a flop" }
        }
    }
    set ones [lsort -integer -decreasing -index 1 $ones]
    if {[llength $ones] > 1} {
        util::fail "[dict get $ctx name]: kinds [join [lmap o $ones {lindex $o 0}] {, }] each hold one latch; only the bitcell's stored level is known"
    }
    if {![llength $flops]} {
        util::fail "[dict get $ctx name]: no leaf kind holds two latches; no flop found"
    }
    set bitcell [lindex $ones 0 0]
    set variants [dict create]
    foreach kind [dict keys [dict get $flat leaves]] {
        if {$bitcell ne "" && [string match "${bitcell}_*" $kind]} {
            dict set variants $kind [string range $kind [string length $bitcell]+1 end]
        }
    }
    set out [dict create bitcell $bitcell flop $flops variants $variants latched $latched]
    if {$bitcell ne ""} {
        dict set out latched $bitcell data [macro::data_node $ctx $bitcell [lindex [dict get $latched $bitcell latches] 0]]
    }
    foreach kind $flops {
        dict set out latched $kind ports [macro::flop_ports $ctx $kind [dict get $latched $kind]]
    }
    return $out
}

# The rails of the flat netlist: net index -> level.
proc macro::rails {ctx} {
    variable ground_net
    set pins [dict get $ctx pins]
    return [dict create [macro::net $ctx [dict get $pins power]] 1 [macro::net $ctx $ground_net] 0 [macro::net $ctx 0] 0]
}

# The bitcell's data node: of its two storage nodes, the one that shares a
# device channel with the cell's first port (bl0). Its level is the stored bit.
proc macro::data_node {ctx kind nodes} {
    set nl [dict get $ctx nl]
    set first [string tolower [lindex [dict get [netlist::subckt $nl $kind] ports] 0]]
    set found {}
    foreach inst [dict get [netlist::subckt $nl $kind] instances] {
        set n [lmap x [dict get $inst nodes] {string tolower $x}]
        lassign $n d g s
        foreach {x y} [list $d $s $s $d] {
            if {$x eq $first && $y in $nodes} { lappend found $y }
        }
    }
    set found [lsort -unique $found]
    if {[llength $found] != 1} {
        util::fail "[dict get $ctx name]: $kind: [llength $found] storage nodes share a device with its first port $first, not one"
    }
    return [lindex $found 0]
}

# A flop's clock and data ports: the clock gates devices of both latches,
# the data port of one only and is no storage node.
proc macro::flop_ports {ctx kind latched} {
    set ports [lmap p [dict get [netlist::subckt [dict get $ctx nl] $kind] ports] {string tolower $p}]
    set storage [concat {*}[dict get $latched latches]]
    set clock {}
    set data {}
    foreach p $ports {
        if {[dict exists $latched supplies $p] || $p in $storage || ![dict exists $latched gates $p]} continue
        switch -- [llength [dict get $latched gates $p]] {
            2 { lappend clock $p }
            1 { lappend data $p }
        }
    }
    if {[llength $clock] != 1 || [llength $data] != 1} {
        util::fail "[dict get $ctx name]: flop $kind: clock ports {$clock}, data ports {$data}; one of each is needed"
    }
    return [dict create clock [lindex $clock 0] data [lindex $data 0]]
}

# The levels of a flop's storage nodes once its data level has been clocked
# in and the clock stands at its static level: the flop alone at switch
# level, the clock taken through both edges (1-c, c, 1-c, c), each latch
# holding its last level while it is opaque. Returns node -> level.
proc macro::flop_levels {ctx kind data_level clock_level} {
    set nl [dict get $ctx nl]
    set l [dict get $ctx kinds latched $kind]
    set flat [levels::flatten $nl $kind [dict get $ctx polarity] x]
    set idx [dict get $flat index]
    set base [dict create]
    dict for {p v} [dict get $l supplies] {
        dict set base [dict get $idx $p] $v
    }
    dict set base [dict get $idx [dict get $l ports data]] $data_level
    set nodes [concat {*}[dict get $l latches]]
    set held [dict create]
    set c $clock_level
    foreach phase [list [expr {!$c}] $c [expr {!$c}] $c] {
        set src [dict merge $base [dict create [dict get $idx [dict get $l ports clock]] $phase]]
        set r [levels::evaluate $flat $src]
        set hold $src
        foreach n $nodes {
            set v [lindex [dict get $r values] [macro::leaf_net $idx $n]]
            if {$v == 2 && [dict exists $held $n]} {
                dict set hold [macro::leaf_net $idx $n] [dict get $held $n]
            }
        }
        set r [levels::evaluate $flat $hold]
        set next [dict create]
        foreach n $nodes {
            set v [lindex [dict get $r values] [macro::leaf_net $idx $n]]
            if {$v != 2} { dict set next $n $v }
        }
        set held $next
    }
    foreach n $nodes {
        if {![dict exists $held $n]} {
            util::fail "[dict get $ctx name]: flop $kind with data $data_level and clock $clock_level leaves $n undecided"
        }
    }
    return $held
}

# The net index of a storage node in a flop flattened alone: ports keep
# their names, inner nets carry the prefix x.
proc macro::leaf_net {index node} {
    if {[dict exists $index $node]} {
        return [dict get $index $node]
    }
    return [dict get $index x.$node]
}

# THE MODE

# The modes of a full set: every combination of the mode pins, both clock
# levels of every clock, and each data pattern. Each a dict: pins (mode
# pin -> 0|1), clocks (clock pin -> 0|1), pattern.
proc macro::modes {ctx {patterns {zero alternating}}} {
    set pins [dict get $ctx pins]
    set names [concat [dict get $pins mode_pins] [dict get $pins clocks]]
    set out {}
    set n [llength $names]
    foreach pattern $patterns {
        for {set clocks 0} {$clocks < (1 << [llength [dict get $pins clocks]])} {incr clocks} {
            for {set m 0} {$m < (1 << [llength [dict get $pins mode_pins]])} {incr m} {
                set mode [dict create pins [dict create] clocks [dict create] pattern $pattern]
                set k [llength [dict get $pins mode_pins]]
                foreach p [dict get $pins mode_pins] {
                    dict set mode pins $p [expr {($m >> [incr k -1]) & 1}]
                }
                set k [llength [dict get $pins clocks]]
                foreach p [dict get $pins clocks] {
                    dict set mode clocks $p [expr {($clocks >> [incr k -1]) & 1}]
                }
                lappend out $mode
            }
        }
    }
    return $out
}

# A mode as a short text: "csb0=1 web0=1 csb1=1, clk0=0 clk1=0, zero".
proc macro::mode_text {mode} {
    set p [join [lmap {k v} [dict get $mode pins] {string cat $k = $v}] " "]
    set c [join [lmap {k v} [dict get $mode clocks] {string cat $k = $v}] " "]
    return "$p, $c, [dict get $mode pattern]"
}

# The clocks and pattern of a mode: "clk0=0 clk1=0, alternating".
proc macro::setting_text {mode} {
    return "[join [lmap {k v} [dict get $mode clocks] {string cat $k = $v}] { }], [dict get $mode pattern]"
}

# The row and column of a bitcell instance, from its name (Xbit_r<row>_c<col>).
proc macro::cell_place {path} {
    if {![regexp {_r(\d+)_c(\d+)$} [lindex $path end] -> r c]} {
        util::fail "bitcell [join $path .]: its name gives no row and column"
    }
    return [list [scan $r %d] [scan $c %d]]
}

# A data pattern's bit at a column: zero, or alternating by data bit (the
# columns of data bit b are b*words_per_row to b*words_per_row+words_per_row-1,
# the column-mux order; a write in the planned mode would fight a cell if
# they were not, which the plan refuses as a conflict).
proc macro::pattern_bit {pattern column words_per_row} {
    switch -- $pattern {
        zero { return 0 }
        alternating { return [expr {($column / $words_per_row) % 2}] }
        default { util::fail "data pattern '$pattern' is neither zero nor alternating" }
    }
}

# The level of every input pin in a mode: the power pin at 1, mode pins and
# clocks as the mode gives them, every address bus at 0 (word 0), the data
# bus at the pattern's bits of that word, every write mask at 1 (a write
# covers the whole word and, with the word's own data, changes nothing).
# A mode may name a port's level itself (levels: port -> 0|1).
proc macro::pin_levels {ctx mode} {
    set pins [dict get $ctx pins]
    set out [dict create [dict get $pins power] 1]
    dict for {port base} [dict get $pins inputs] {
        if {[dict exists $mode levels $port]} {
            dict set out $port [dict get $mode levels $port]
        } elseif {[dict exists $mode pins $base]} {
            dict set out $port [dict get $mode pins $base]
        } elseif {[dict exists $mode clocks $base]} {
            dict set out $port [dict get $mode clocks $base]
        } elseif {[dict exists $pins bus_type $base]} {
            switch -- [dict get $pins bus_type $base] {
                addr { dict set out $port 0 }
                wmask { dict set out $port 1 }
                data {
                    if {![regexp {\[(\d+)\]$} $port -> bit]} {
                        util::fail "data bus port $port has no bit index"
                    }
                    set wpr [dict get $ctx words_per_row]
                    dict set out $port [macro::pattern_bit [dict get $mode pattern] [expr {$bit * $wpr}] $wpr]
                }
                default { util::fail "[dict get $ctx name]: bus $base of type [dict get $pins bus_type $base] has no level in a mode" }
            }
        } else {
            util::fail "[dict get $ctx name]: input $port is no mode pin, clock or bus; its level in a mode is unknown"
        }
    }
    return $out
}

# Columns of the array over the word width (0 for a block without
# bitcells).
proc macro::words_per_row {ctx} {
    if {[dict get $ctx kinds bitcell] eq ""} {
        return 0
    }
    set cols 0
    foreach cell [dict get $ctx flat leaves [dict get $ctx kinds bitcell]] {
        lassign [macro::cell_place [lindex $cell 0]] r c
        set cols [expr {max($cols, $c + 1)}]
    }
    set w [dict get $ctx pins word_width]
    if {$cols % $w} {
        util::fail "[dict get $ctx name]: $cols columns are no multiple of the word width $w"
    }
    return [expr {$cols / $w}]
}

# The plan of one mode: what each net is held at and what is read back.
#   1. rails and input pins are sources; every bitcell's storage nodes are
#      held at the pattern's bit;
#   2. each flop's data and clock levels from the netlist at switch level,
#      its storage nodes at the levels those give (macro::flop_levels);
#   3. with every storage node held, the levels of every net; a net in
#      conflict or undecided fails the plan; a net that no device drives is
#      floating and held at VDD (ground for a net only gates touch); a
#      latch the mode closes (levels::group_eval) is held at what it sensed;
#   4. read-back: every flop's storage nodes, the control nets and a
#      sample of bitcells.
# Returns a dict: sources (pin levels), holds (net -> level), roles
# (net -> role, kind), checks ({name node want what}), held (summary
# rows {role kind count}), floating (names).
proc macro::plan {ctx mode} {
    variable ground_net
    variable control_nets
    variable sample_cells
    set flat [dict get $ctx flat]
    set names [dict get $flat names]
    set kinds [dict get $ctx kinds]
    set pinlv [macro::pin_levels $ctx $mode]
    set sources [macro::rails $ctx]
    dict for {p v} $pinlv {
        dict set sources [macro::net $ctx $p] $v
    }
    set holds [dict create]
    set roles [dict create]
    set checks {}

    # bitcells at the pattern
    set bitcell [dict get $kinds bitcell]
    set cells {}
    if {$bitcell ne ""} {
        set data [dict get $kinds latched $bitcell data]
        set nodes [lindex [dict get $kinds latched $bitcell latches] 0]
        set wpr [dict get $ctx words_per_row]
        set cells [dict get $flat leaves $bitcell]
    }
    set sample [macro::sample_cells [llength $cells] $sample_cells]
    set i 0
    foreach cell $cells {
        lassign $cell path nets
        lassign [macro::cell_place $path] row col
        set bit [macro::pattern_bit [dict get $mode pattern] $col $wpr]
        foreach n $nodes {
            set id [dict get $nets $n]
            set v [expr {$n eq $data ? $bit : !$bit}]
            dict set sources $id $v
            dict set holds $id $v
            dict set roles $id [list storage $bitcell]
        }
        if {$i in $sample} {
            foreach n $nodes {
                set id [dict get $nets $n]
                lappend checks [list [lindex $names $id] [dict get $holds $id] "bitcell [join $path .] node $n, stored $bit"]
            }
        }
        incr i
    }

    # flops from their data and clock levels
    set first [levels::evaluate $flat $sources]
    set cache [dict create]
    foreach kind [dict get $kinds flop] {
        set ports [dict get $kinds latched $kind ports]
        foreach inst [dict get $flat leaves $kind] {
            lassign $inst path nets
            set lv {}
            foreach p [list [dict get $ports data] [dict get $ports clock]] {
                set v [lindex [dict get $first values] [dict get $nets $p]]
                if {$v == 2} {
                    util::fail "[dict get $ctx name] in mode [macro::mode_text $mode]: flop [join $path .] has its $p at no decided level ([lindex $names [dict get $nets $p]])"
                }
                lappend lv $v
            }
            if {![dict exists $cache $kind $lv]} {
                dict set cache $kind $lv [macro::flop_levels $ctx $kind {*}$lv]
            }
            dict for {n v} [dict get $cache $kind $lv] {
                set id [dict get $nets $n]
                dict set sources $id $v
                dict set holds $id $v
                dict set roles $id [list storage $kind]
                if {[macro::printable [lindex $names $id]]} {
                    lappend checks [list [lindex $names $id] $v "flop [join $path .] node $n (data [lindex $lv 0], clock [lindex $lv 1])"]
                }
            }
        }
    }

    # every net with the storage held
    set r [levels::evaluate $flat $sources {hold 1 idle 0 assume 1}]
    set bad [dict create]
    foreach name $names s [dict get $r state] {
        if {$s in {conflict unknown}} { dict lappend bad $s $name }
    }
    dict for {s list} $bad {
        util::fail "[dict get $ctx name] in mode [macro::mode_text $mode]: [llength $list] nets $s, such as [join [lrange $list 0 4] {, }]"
    }
    set lines [dict create]
    foreach kind [concat [expr {$bitcell eq "" ? {} : [list $bitcell]}] [dict keys [dict get $kinds variants]]] {
        foreach inst [dict get $flat leaves $kind] {
            foreach port [lmap p [dict get [netlist::subckt [dict get $ctx nl] $kind] ports] {string tolower $p}] {
                dict set lines [dict get [lindex $inst 1] $port] 1
            }
        }
    }
    set keep [macro::floating_held $r $lines]

    set floating {}
    set free 0
    set i 0
    foreach name $names s [dict get $r state] v [dict get $r values] {
        if {$s eq "bistable"} {
            # a latch the mode closes (a sense amplifier enabled): held at
            # the level it sensed, as a storage node
            dict set holds $i $v
            dict set roles $i [list storage [macro::owner $ctx $name]]
            if {[macro::printable $name]} {
                lappend checks [list $name $v "latched net $name"]
            }
        } elseif {$s eq "floating"} {
            if {[dict exists $keep $i]} {
                dict set holds $i $v
                dict set roles $i [list floating [macro::owner $ctx $name]]
                lappend floating $name
            } else {
                incr free
            }
        }
        incr i
    }

    # the control nets, at the levels the netlist gives them
    set found 0
    foreach name $names v [dict get $r values] s [dict get $r state] {
        set local [lindex [split $name .] end]
        if {$local ni $control_nets || $s ne "driven"} continue
        lappend checks [list $name $v "control net $name"]
        incr found
    }
    if {!$found} {
        util::fail "[dict get $ctx name]: no driven net named [join $control_nets {, }]; the mode cannot be read back"
    }

    set held [dict create]
    dict for {id role} $roles {
        dict incr held [concat $role [list [expr {[dict get $holds $id] ? "VDD" : "ground"}]]]
    }
    return [dict create sources $pinlv holds $holds roles $roles checks $checks \
        held [lmap {role n} $held {list {*}$role $n}] floating $floating free $free]
}

# The floating nets a run holds: each set of nets joined by conducting
# devices that holds a net gating a device (its level decides that device)
# or a net in lines (bitlines, whose precharged level defines the standby
# figure). A set that does neither (the node between two off devices of a
# stack) is left to the run's own operating point, where leakage alone
# sets it. result: levels::evaluate's. Returns net index -> 1.
proc macro::floating_held {result lines} {
    set roots [dict get $result roots]
    set fanout [dict get $result fanout]
    set held_roots [dict create]
    set i 0
    foreach s [dict get $result state] {
        if {$s eq "floating" && ([dict exists $fanout $i] || [dict exists $lines $i])} {
            dict set held_roots [lindex $roots $i] 1
        }
        incr i
    }
    set out [dict create]
    set i 0
    foreach s [dict get $result state] root $roots {
        if {$s eq "floating" && [dict exists $held_roots $root]} {
            dict set out $i 1
        }
        incr i
    }
    return $out
}

# Can ngspice's control language name a node in v()? Bus brackets and '#'
# cannot be written there.
proc macro::printable {name} {
    return [regexp {^[a-z0-9_.]+$} $name]
}

# The subckt that owns a net of the flat netlist: the kind of the instance
# whose local net it is (top for the macro's own nets).
proc macro::owner {ctx name} {
    variable top_inst
    set parts [split $name .]
    if {[llength $parts] == 1} {
        return [dict get $ctx top]
    }
    set sub [dict get $ctx top]
    set nl [dict get $ctx nl]
    foreach inst [lrange $parts 1 end-1] {
        set found ""
        foreach i [dict get [netlist::subckt $nl $sub] instances] {
            if {[string tolower [dict get $i name]] eq $inst} {
                set found [string tolower [dict get $i model]]
                break
            }
        }
        if {$found eq ""} {
            util::fail "[dict get $ctx name]: net $name: no instance $inst in $sub"
        }
        set sub $found
    }
    return $sub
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

# THE DECK

# The deck of one mode. run: a dict of
#   gmin         the run's gmin
#   stop_s       the transient's end
#   times_s      the times the supply currents are read
#   float_level  the level floating nets are held at (1 for the
#                precharged level; 0 for the other start of the long run)
#   wrong        net name -> level: holds that disagree with the plan (a
#                test of the read-back)
#   vdd_v temp_c the bias point, when not the corner's
#   insitu       1: every node's level is written for the in-situ states
# Returns deck::macro's dict with checks ({reading want what}) and
# currents (tag -> {reading role}, role supply, ground, pin or hold).
proc macro::deck {ctx plan run} {
    variable top_inst
    variable ground_net
    variable switch_model
    variable release_s
    variable release_edge_s
    variable step_s
    variable options
    set vdd [macro::run_vdd $ctx $run]
    set names [dict get $ctx flat names]
    set wrong [expr {[dict exists $run wrong] ? [dict get $run wrong] : {}}]

    # sources: the pins and ground
    set power [dict get $ctx pins power]
    set ground [dict get $ctx pins ground]
    set sources {}
    set roles [dict create]
    dict for {pin level} [dict get $plan sources] {
        if {$pin eq $power} {
            lappend sources [list sup $pin $pin [deck::rail $level $vdd]]
            dict set roles sup $pin supply
        } else {
            lappend sources [list in $pin $pin [deck::rail $level $vdd]]
            dict set roles in $pin pin
        }
    }
    lappend sources [list sup $ground $ground_net 0.0]
    dict set roles sup $ground ground

    # held nets and their levels
    set holds {}
    set float [dict get $run float_level]
    dict for {id level} [dict get $plan holds] {
        set name [lindex $names $id]
        if {[lindex [dict get $plan roles $id] 0] eq "floating" && $level == 1} {
            set level $float
        }
        if {[dict exists $wrong $name]} {
            set level [dict get $wrong $name]
        }
        lappend holds $name $level
    }
    foreach name [dict keys $wrong] {
        if {![dict exists [dict get $ctx flat index] $name] || ![dict exists [dict get $plan holds] [dict get $ctx flat index $name]]} {
            util::fail "a wrong hold on $name, which the plan does not hold"
        }
    }

    set ports [dict get [netlist::subckt [dict get $ctx nl] [dict get $ctx top]] ports]
    set circuit [dict create scale [dict get $ctx scale] cards [dict get $ctx cards] \
        netlist [file tail [dict get $ctx netlist]] options $options vdd_v $vdd \
        instance "$top_inst [join $ports { }] [dict get $ctx top]" sources $sources holds $holds \
        hold [dict create model $switch_model release_s $release_s edge_s $release_edge_s]]
    set settings [dict create title "[dict get $ctx name] [dict get $run label]" gmin [dict get $run gmin] \
        temp_c [macro::run_temp $ctx $run] insitu [expr {[dict exists $run insitu] ? [dict get $run insitu] : 0}] step_s [expr {[dict exists $run step_s] ? [dict get $run step_s] : $step_s}] \
        stop_s [dict get $run stop_s] times_s [dict get $run times_s]]
    set deck [deck::macro $circuit $settings [lmap check [dict get $plan checks] {lindex $check 0}]]

    # each reading's role and each read-back's rail
    set currents [dict create]
    dict for {tag readings} [dict get $deck currents] {
        dict set currents $tag {}
        foreach reading $readings {
            lassign $reading name kind pin
            dict lappend currents $tag $name [expr {$kind eq "hold" ? "hold" : [dict get $roles $kind $pin]}]
        }
    }
    set checks [lmap check [dict get $plan checks] name [dict get $deck readback] {
        lassign $check node want what
        list $name $want $what
    }]
    return [dict merge $deck [dict create currents $currents checks $checks vdd_v $vdd]]
}

# The bias point of a run: its own where given, else the corner's.
proc macro::run_vdd {ctx run} {
    return [expr {[dict exists $run vdd_v] ? [dict get $run vdd_v] : [dict get $ctx vdd_v]}]
}

proc macro::run_temp {ctx run} {
    return [expr {[dict exists $run temp_c] ? [dict get $run temp_c] : [dict get $ctx temp_c]}]
}

# THE RESULT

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

# The settle check: a current read at two times must agree within rel of
# the later one. Returns the ratio |late - early| / |late|.
proc macro::settled {early late rel what} {
    if {$late == 0.0} {
        util::fail "$what: the current is 0 A at the later time; no settle ratio"
    }
    set ratio [expr {abs($late - $early) / abs($late)}]
    if {$ratio > $rel} {
        util::fail "$what: [format %.6g $early] A and [format %.6g $late] A differ by [format %.3g $ratio] of the later, over the limit [format %g $rel]"
    }
    return $ratio
}

# Leakage of a run from its currents at each time: per source role the
# current out of it; the supply's power (V x current out); the KCL residual
# (every source's current summed) and the ground current against the
# supply's. The supply current must settle between the first and the last
# time (settle_rel, or rel when given; rel none reports the change and
# judges nothing, for a drift run).
proc macro::leakage {ctx deck vals {rel ""}} {
    variable settle_rel
    if {$rel eq ""} { set rel $settle_rel }
    set vdd [dict get [expr {[dict exists $deck vdd_v] ? $deck : $ctx}] vdd_v]
    set out [dict create]
    foreach tag [dict get $deck tags] {
        set sum [dict create supply 0.0 ground 0.0 pin 0.0 hold 0.0]
        foreach {name role} [dict get $deck currents $tag] {
            dict set sum $role [expr {[dict get $sum $role] + [dict get $vals $name]}]
        }
        dict set out $tag $sum
    }
    set first [lindex [dict get $deck tags] 0]
    set last [lindex [dict get $deck tags] end]
    set late [dict get $out $last]
    if {$rel eq "none"} {
        set early [dict get $out $first supply]
        set ratio [expr {abs([dict get $late supply] - $early) / abs([dict get $late supply])}]
    } else {
        set ratio [macro::settled [dict get $out $first supply] [dict get $late supply] $rel "supply current at $first and $last"]
    }
    set residual [expr {[dict get $late supply] + [dict get $late ground] + [dict get $late pin] + [dict get $late hold]}]
    set i_out [dict get $late supply]
    if {!($i_out > 0.0)} {
        util::fail "leakage: the supply gives [format %.4g $i_out] A, not above zero"
    }
    return [dict create at $out i_supply_a $i_out p_w [expr {$vdd * $i_out}] settle $ratio \
        i_ground_a [expr {-[dict get $late ground]}] i_pins_a [dict get $late pin] i_holds_a [dict get $late hold] \
        kcl_a $residual ground_rel [expr {abs(-[dict get $late ground] - $i_out) / $i_out}]]
}

# ngspice's own figures from its output: analysis time (s), the largest
# program size (MB), iterations and timepoints.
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

# RUNS

# Run decks through the pool, each in a folder named by the hash of its
# text and of the netlist it includes, with its own copy of that netlist:
# a deck run before (a mode repeated across studies, a fault build that
# leaves the netlist and decks as they are) is read from its folder, not
# run again. decks: id -> deck dict (macro::deck). Returns id -> dict of
# output exit dir wall_s cached run (the run id that made it, ctx's run).
proc macro::run_decks {ctx decks label} {
    variable build
    variable run_mb
    set run [expr {[dict exists $ctx run] ? [dict get $ctx run] : "no run id"}]
    set jobs {}
    set out [dict create]
    set root [file join $build macro runs]
    dict for {id d} $decks {
        set key [lindex [exec sha256sum << "[dict get $ctx netlist_sha]\n[dict get $d text]"] 0]
        set dir [file join $root $key]
        set complete [expr {[file exists [file join $dir exit]] && [file exists [file join $dir output]]}]
        if {$complete && [dict exists $d insitu] && [dict get $d insitu] && ![file exists [file join $dir insitu.raw]]} {
            set complete 0
        }
        if {$complete} {
            set made [file join $dir run]
            dict set out $id [dict create output [util::read_file [file join $dir output]] \
                exit [string trim [util::read_file [file join $dir exit]]] dir $dir \
                wall_s [string trim [util::read_file [file join $dir wall_s]]] cached 1 \
                run [expr {[file exists $made] ? [string trim [util::read_file $made]] : "not recorded"}]]
            continue
        }
        file delete -force $dir
        file mkdir $dir
        util::write_file [file join $dir deck.sp] [dict get $d text]
        file copy -force [dict get $ctx netlist] [file join $dir [file tail [dict get $ctx netlist]]]
        util::write_file [file join $dir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\n"
        lappend jobs [dict create id $id argv [ngspice::argv deck.sp $dir]]
        dict set out $id [dict create dir $dir cached 0]
    }
    if {[llength $jobs]} {
        set workers [pool::workers $run_mb]
        set res [pool::run $jobs $workers [file join $root pool] $label]
        dict for {id r} $res {
            set dir [dict get $out $id dir]
            set wall [format %.1f [expr {[dict get $r wall_ms] / 1000.0}]]
            util::write_file [file join $dir output] [dict get $r output]
            util::write_file [file join $dir wall_s] "$wall\n"
            util::write_file [file join $dir exit] "[dict get $r exit]\n"
            util::write_file [file join $dir run] "$run\n"
            dict set out $id run $run
            dict set out $id output [dict get $r output]
            dict set out $id exit [dict get $r exit]
            dict set out $id wall_s $wall
        }
    }
    return $out
}

# The runs of a list of modes at one setting. runs: list of dicts with id,
# mode and the deck's run settings (gmin stop_s times_s float_level label,
# wrong). Each result: the run's dict with mode, plan summary, leakage,
# checked, usage, wall_s, cached, deck (path) and, for a run that fails,
# error instead of the figures.
proc macro::direct {ctx runs label} {
    set decks [dict create]
    set plans [dict create]
    set info [dict create]
    foreach r $runs {
        set key [list [dict get $r mode]]
        if {![dict exists $plans $key]} {
            dict set plans $key [macro::plan $ctx [dict get $r mode]]
        }
        set plan [dict get $plans $key]
        set d [macro::deck $ctx $plan $r]
        dict set decks [dict get $r id] $d
        dict set info [dict get $r id] [dict create plan $plan deck $d]
    }
    set res [macro::run_decks $ctx [dict map {id d} $decks {set d}] $label]
    set out {}
    foreach r $runs {
        set id [dict get $r id]
        set d [dict get $info $id deck]
        set plan [dict get $info $id plan]
        set x [dict get $res $id]
        set where "[dict get $x dir]/deck.sp"
        set one [dict merge $r [dict create plan $plan held [dict get $plan held] floating [llength [dict get $plan floating]] \
            switches [dict get $d switches] deck $where wall_s [dict get $x wall_s] cached [dict get $x cached] made_by [dict get $x run] \
            usage [macro::usage [dict get $x output]]]]
        if {[catch {
            set vals [ngspice::parse [dict get $x output] [dict get $x exit] [dict get $d names] $where]
            set rel [expr {[dict exists $r settle_rel] ? [dict get $r settle_rel] : ""}]
            dict set one leakage [macro::leakage $ctx $d $vals $rel]
            dict set one checked [macro::readback [dict get $d checks] $vals [dict get $d vdd_v] $where]
            if {[dict get $d insitu]} {
                set raw [file join [dict get $x dir] insitu.raw]
                if {![file exists $raw]} {
                    util::fail "$where: the run wrote no insitu.raw"
                }
                dict set one raw $raw
            }
        } msg opts]} {
            if {[dict get $opts -errorcode] ne "SKLEAKMAP"} {
                return -options $opts $msg
            }
            dict set one error $msg
        }
        lappend out $one
    }
    return $out
}

# The settings of a quasi-static run at a gmin.
proc macro::quasi_static {id mode gmin} {
    variable stop_s
    variable settle_s
    return [dict create id $id mode $mode gmin $gmin stop_s $stop_s times_s $settle_s float_level 1 \
        label "[macro::mode_text $mode], gmin [format %g $gmin]"]
}

# STUDIES

# The standby mode: every chip select and write enable inactive (1), the
# clocks low, a pattern.
proc macro::standby {ctx {pattern alternating} {clock 0}} {
    set mode [dict create pins [dict create] clocks [dict create] pattern $pattern]
    foreach p [dict get $ctx pins mode_pins] { dict set mode pins $p 1 }
    foreach p [dict get $ctx pins clocks] { dict set mode clocks $p $clock }
    return $mode
}

# The gmin choice: the largest gmin whose tenfold decrease moves the total
# by under limit_pct. totals: gmin -> supply current, for tenfold steps.
# Returns {gmin shift_pct} or fails when no step settles.
proc macro::gmin_choice {totals limit_pct} {
    set gmins [lsort -real -decreasing [dict keys $totals]]
    for {set i 0} {$i < [llength $gmins] - 1} {incr i} {
        set g [lindex $gmins $i]
        set next [lindex $gmins $i+1]
        if {abs($next * 10.0 - $g) > 1e-6 * $g} {
            util::fail "gmin study: $g and $next are no tenfold step"
        }
        set a [dict get $totals $g]
        set b [dict get $totals $next]
        set shift [expr {100.0 * abs($a - $b) / abs($b)}]
        if {$shift < $limit_pct} {
            return [list $g $shift]
        }
    }
    util::fail "gmin study: no tenfold step of [join $gmins {, }] moves the total by under $limit_pct%"
}

# Per combination of mode pins, over its clocks and patterns: the mean,
# the least and the greatest, with the run that gave each. results: runs
# with leakage. Returns a list of dicts: pins runs mean least greatest
# (each {value clocks pattern}).
proc macro::by_mode_pins {results} {
    set groups [dict create]
    foreach r $results {
        if {[dict exists $r error]} continue
        dict lappend groups [dict get $r mode pins] $r
    }
    set out {}
    dict for {pins runs} $groups {
        set values [lmap r $runs {dict get $r leakage p_w}]
        set least [lindex $runs 0]
        set greatest [lindex $runs 0]
        foreach r [lrange $runs 1 end] {
            if {[dict get $r leakage p_w] < [dict get $least leakage p_w]} { set least $r }
            if {[dict get $r leakage p_w] > [dict get $greatest leakage p_w]} { set greatest $r }
        }
        set pick {r {list [dict get $r leakage p_w] [dict get $r mode clocks] [dict get $r mode pattern]}}
        lappend out [dict create pins $pins runs [llength $runs] mean [util::mean $values] \
            least [apply $pick $least] greatest [apply $pick $greatest]]
    }
    return $out
}

# The direct runs of a macro at a corner: the gmin study in standby, the
# chosen gmin, and at that gmin the runs of the CI sample (every
# combination of the mode pins with the clocks low and the alternating
# pattern, and standby at every other clock and pattern) or with full the
# whole set, the drift of standby to drift_stop_s and its long-time level
# from two starts of the floating nets (VDD and ground). The runs of the
# set write every node's level (insitu). extra: a command prefix that,
# given the chosen gmin, returns more runs to make beside the set (the
# held-out points of A1); long 0 leaves out the drift and long-time runs.
# Returns a dict: gmin_runs choice gmin runs by_pins drift long full extra.
proc macro::study {ctx full {extra {}} {long 1}} {
    variable gmin_steps
    variable gmin_settle_pct
    variable drift_stop_s
    variable long_stop_s
    variable long_times_s
    variable long_settle_rel
    set standby [macro::standby $ctx alternating 0]

    # gmin study
    set runs [lmap g $gmin_steps {macro::quasi_static gmin[format %g $g] $standby $g}]
    if {[llength $extra]} {
        set runs [lmap r $runs {dict merge $r {insitu 1}}]
    }
    set gruns [macro::direct $ctx $runs "macro gmin study"]
    set totals [dict create]
    foreach r $gruns {
        if {[dict exists $r error]} {
            util::fail "[dict get $ctx name]: gmin study run at gmin [dict get $r gmin] failed: [dict get $r error]"
        }
        dict set totals [dict get $r gmin] [dict get $r leakage i_supply_a]
    }
    lassign [macro::gmin_choice $totals $gmin_settle_pct] gmin shift

    # the set at the chosen gmin
    if {$full} {
        set modes [macro::modes $ctx]
    } else {
        set modes {}
        foreach m [macro::modes $ctx alternating] {
            if {[lsort -unique [dict values [dict get $m clocks]]] eq "0"} { lappend modes $m }
        }
        foreach m [macro::modes $ctx] {
            if {[dict get $m pins] ne [dict get $standby pins]} continue
            if {[dict get $m clocks] eq [dict get $standby clocks] && [dict get $m pattern] eq [dict get $standby pattern]} continue
            lappend modes $m
        }
    }
    set k 0
    set runs [lmap m $modes {dict merge [macro::quasi_static mode[incr k] $m $gmin] {insitu 1}}]
    set more {}
    set extra_info {}
    if {[llength $extra]} {
        set standby_run [lindex $gruns [lsearch -exact -real [lmap r $gruns {dict get $r gmin}] $gmin]]
        set got [{*}$extra $gmin $standby_run]
        set more [dict get $got runs]
        set extra_info [dict get $got info]
    }
    set all [macro::direct $ctx [concat $runs $more] "macro direct runs"]
    set results [lrange $all 0 [llength $runs]-1]
    set extra_results [lrange $all [llength $runs] end]

    set drift {}
    set long_runs {}
    if {$full && $long} {
        set d [macro::quasi_static drift $standby $gmin]
        dict set d stop_s $drift_stop_s
        dict set d step_s [expr {$drift_stop_s / 1000.0}]
        dict set d times_s [list [expr {$drift_stop_s / 100.0}] $drift_stop_s]
        dict set d settle_rel none
        dict set d label "[dict get $d label], to [format %g $drift_stop_s] s"
        set l1 [dict merge [macro::quasi_static long_vdd $standby $gmin] [dict create stop_s $long_stop_s \
            step_s [expr {$long_stop_s / 1000.0}] times_s $long_times_s settle_rel $long_settle_rel]]
        set l0 [dict merge $l1 [dict create id long_ground float_level 0]]
        dict set l1 label "[dict get $l1 label], floating nets from VDD, to [format %g $long_stop_s] s"
        dict set l0 label "[dict get $l0 label], floating nets from ground, to [format %g $long_stop_s] s"
        lassign [macro::direct $ctx [list $d $l1 $l0] "macro drift and long-time runs"] drift l1r l0r
        set long_runs [list $l1r $l0r]
    }
    return [dict create gmin_runs $gruns choice [list $gmin $shift] gmin $gmin runs $results \
        by_pins [macro::by_mode_pins $results] drift $drift long $long_runs full $full extra $extra_results extra_info $extra_info]
}

# REPORT

# Every run of a study, in the order of the report.
proc macro::listed_runs {study} {
    set out [concat [dict get $study gmin_runs] [dict get $study runs]]
    if {[dict exists $study extra]} {
        lappend out {*}[dict get $study extra]
    }
    if {[llength [dict get $study long]]} {
        lappend out [dict get $study drift] {*}[dict get $study long]
    }
    return $out
}

proc macro::si {x unit} {
    return "[format %.4g $x] $unit"
}

# The names a run reads from the Liberty and the netlist, as a Markdown
# section.
proc macro::names_md {ctx} {
    set pins [dict get $ctx pins]
    set kinds [dict get $ctx kinds]
    set out {}
    lappend out "## Names read" "" "| item | from | value |" "|---|---|---|"
    lappend out "| power pin | Liberty pg_pin, primary_power | [dict get $pins power] |"
    lappend out "| ground pin | Liberty pg_pin, primary_ground | [dict get $pins ground] |"
    lappend out "| mode pins | Liberty when strings | [join [dict get $pins mode_pins] {, }] |"
    lappend out "| clocks | Liberty clock : true | [join [dict get $pins clocks] {, }] |"
    lappend out "| word width | Liberty memory group | [dict get $pins word_width] |"
    lappend out "| bitcell | the most numerous kind with one latch | [dict get $kinds bitcell] |"
    lappend out "| flop | kinds with two latches | [join [dict get $kinds flop] {, }] |"
    dict for {k suffix} [dict get $kinds variants] {
        lappend out "| $suffix | named as the bitcell with a suffix | $k |"
    }
    foreach k [concat [list [dict get $kinds bitcell]] [dict get $kinds flop]] {
        lappend out "| storage nodes of $k | latches found in its netlist | [join [lmap l [dict get $kinds latched $k latches] {join $l { }}] {; }] |"
    }
    return $out
}

# The report of a study (macro::study) in Markdown.
proc macro::report_md {ctx study} {
    variable gmin_settle_pct
    variable settle_rel
    variable settle_s
    variable release_s
    variable stop_s
    variable switch_model
    variable long_unique_pct
    set name [dict get $ctx name]
    set kinds [dict get $ctx kinds]
    set pins [dict get $ctx pins]
    set gmin [dict get $study gmin]
    set rel [util::relative_to_pdk [dict get $ctx spice]]
    set verb [expr {[dict exists $study verb] ? [dict get $study verb] : "macro direct"}]
    set out [list "<!-- Generated by bin/skleakmap $verb[expr {[dict get $study full] ? " --full" : ""}] (lib/skleakmap/macro.tcl) in run [dict get $study run]. -->" \
        "# Direct runs of $name by hold and release" ""]
    lappend out "The macro is the kit's netlist ($rel), hierarchy unchanged, its device calls in the fast exact form ([dict get $ctx geometries] geometries) and its ground net [dict get $pins ground] renamed so that a source measures it. Each run is one transient deck at [dict get $ctx corner] ([format %g [dict get $ctx vdd_v]] V, [format %g [dict get $ctx temp_c]] C). Every storage node of the bitcells and flops is tied by a switch ($switch_model) to a hold source at its intended level, and every net that no device drives in the mode and that gates a device or is a bitline is tied to VDD (a net that only gates devices, with no channel of its own, to ground). The switches open at [format %g $release_s] s and the run goes on to [format %g $stop_s] s. The supply current is read at [join [lmap t $settle_s {format %g $t}] { and }] s and must agree within [format %g $settle_rel]; every flop, the control nets [join $macro::control_nets {, }] and a sample of bitcells are read back at the end. The leakage so defined is quasi-static standby after a precharge." ""
    set makers [dict create]
    foreach r [macro::listed_runs $study] {
        dict incr makers [dict get $r made_by]
    }
    lappend out "Its runs were made by [join [lmap {m n} $makers {string cat "run " $m " ($n)"}] {, }]; a run made before this one was read from its kept folder." ""
    lappend out {*}[macro::names_md $ctx]
    lappend out ""
    lappend out "Modes: every combination of the mode pins, each clock static at 0 and at 1, data patterns zero and alternating (data bit b stores b mod 2 in every word). Address pins are at 0 (word 0), din carries the pattern's word, every wmask bit is 1, so a write in the mode writes the word it already holds." ""

    # gmin study
    lappend out "## gmin study" "" "Standby ([macro::mode_text [dict get [lindex [dict get $study gmin_runs] 0] mode]]), tenfold steps; the chosen gmin is the largest whose tenfold decrease moves the supply current by under $gmin_settle_pct%." ""
    lappend out "| gmin | supply current | change to the next step |" "|---:|---:|---:|"
    set grs [dict get $study gmin_runs]
    for {set i 0} {$i < [llength $grs]} {incr i} {
        set r [lindex $grs $i]
        set a [dict get $r leakage i_supply_a]
        set next [expr {$i + 1 < [llength $grs] ? [dict get [lindex $grs $i+1] leakage i_supply_a] : ""}]
        set change [expr {$next eq "" ? "" : [format %.3f%% [expr {100.0 * abs($a - $next) / abs($next)}]]}]
        lappend out "| [format %g [dict get $r gmin]] | [macro::si $a A] | $change |"
    }
    lappend out "" "Chosen: gmin [format %g $gmin] ([format %.3f [lindex [dict get $study choice] 1]]% to the next step)." ""

    # held set
    set first [lindex [dict get $study gmin_runs] 0]
    lappend out "## Held set" "" "In standby ([macro::mode_text [dict get $first mode]]), by role and the subckt that owns the net; every run's count of floating nets held is in the table of runs. A latch that a mode closes (an enabled sense amplifier) is held as storage at the level it sensed." ""
    lappend out "| role | kind | held at | nets |" "|---|---|---|---:|"
    foreach row [dict get $first held] {
        lassign $row role kind level n
        lappend out "| $role | $kind | $level | $n |"
    }
    lappend out ""

    # per mode pins
    lappend out "## Per combination of mode pins" "" "Mean over the runs of each combination (clocks and patterns), with the least and the greatest and the run that gave each." ""
    lappend out "| [join [dict get $pins mode_pins] { | }] | runs | mean | least | greatest |" "|[string repeat ---| [llength [dict get $pins mode_pins]]]---:|---:|---|---|"
    foreach g [dict get $study by_pins] {
        set cells [lmap p [dict get $pins mode_pins] {dict get $g pins $p}]
        set show {x {
            lassign $x v clocks pattern
            return "[macro::si $v W] ([join [lmap {k c} $clocks {string cat $k = $c}] { }], $pattern)"
        }}
        lappend out "| [join $cells { | }] | [dict get $g runs] | [macro::si [dict get $g mean] W] | [apply $show [dict get $g least]] | [apply $show [dict get $g greatest]] |"
    }
    lappend out ""

    # every run
    lappend out "## Runs" "" "Currents out of each source at the last reading; pins and holds summed; KCL is the sum of every source's current." ""
    lappend out "| mode | supply (A) | ground (A) | pins (A) | holds (A) | KCL (A) | power (W) | floating held | settle | read back | wall (s) | peak (MB) |" \
        "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|"
    foreach r [macro::listed_runs $study] {
        set wall [dict get $r wall_s][expr {[dict get $r cached] ? " (earlier)" : ""}]
        if {[dict exists $r error]} {
            lappend out "| [dict get $r label] | failed: [dict get $r error] |||||||||| $wall | [dict get $r usage max_mb] |"
            continue
        }
        set l [dict get $r leakage]
        lappend out "| [dict get $r label] | [format %.6g [dict get $l i_supply_a]] | [format %.6g [dict get $l i_ground_a]] | [format %.3g [dict get $l i_pins_a]] | [format %.3g [dict get $l i_holds_a]] | [format %.3g [dict get $l kcl_a]] | [format %.5g [dict get $l p_w]] | [dict get $r floating] | [format %.2g [dict get $l settle]] | [dict get $r checked] | $wall | [dict get $r usage max_mb] |"
    }
    lappend out ""

    if {[llength [dict get $study long]]} {
        set quasi [lindex [dict get $study gmin_runs] [lsearch -real [lmap r [dict get $study gmin_runs] {dict get $r gmin}] $gmin]]
        set q_a [dict get $quasi leakage i_supply_a]
        set d [dict get $study drift]
        lappend out "## Two definitions of standby" ""
        if {[dict exists $d error]} {
            lappend out "The drift run failed: [dict get $d error]" ""
        } else {
            set late [dict get $d leakage i_supply_a]
            lappend out "Drift: standby at gmin [format %g $gmin] run on to [format %g [dict get $d stop_s]] s draws [macro::si $late A], [format %+.3f [expr {100.0 * ($late - $q_a) / $q_a}]]% from the quasi-static [macro::si $q_a A] at [format %g [lindex $settle_s end]] s." ""
        }
        lappend out "| definition | floating nets start at | supply current | against quasi-static | settle |" "|---|---|---:|---:|---:|"
        lappend out "| quasi-static after a precharge | VDD, held to [format %g $release_s] s | [macro::si $q_a A] | | [format %.2g [dict get $quasi leakage settle]] |"
        set longs {}
        foreach r [dict get $study long] {
            set from [expr {[dict get $r float_level] ? "VDD" : "ground"}]
            if {[dict exists $r error]} {
                lappend out "| long-time level, to [format %g [dict get $r stop_s]] s | $from | failed: [dict get $r error] | | |"
            } else {
                set a [dict get $r leakage i_supply_a]
                lappend longs $a
                lappend out "| long-time level, to [format %g [dict get $r stop_s]] s | $from | [macro::si $a A] | [format %.3g [expr {$a / $q_a}]] times | [format %.2g [dict get $r leakage settle]] |"
            }
        }
        lappend out ""
        if {[llength $longs] == 2} {
            lassign $longs a b
            set spread [expr {100.0 * abs($a - $b) / abs($b)}]
            if {$spread < $long_unique_pct} {
                lappend out "The two starts reach the same long-time level within [format %.3f $spread]% (limit $long_unique_pct%): its solution is unique here."
            } else {
                lappend out "The two starts end [format %.3f $spread]% apart (limit $long_unique_pct%): the long-time level is not unique, and it is reported, not used."
            }
        } else {
            lappend out "The long-time level was not measured from both starts, so its uniqueness is not decided."
        }
        lappend out "" "The macro Liberty carries the quasi-static figure. A macro in use is precharged at every access, so its floating nets start from VDD, and they drift slowly (the drift run above); the quasi-static figure is also the one whose level is unique. The long-time level is where a macro left idle for seconds ends, given beside it for the user who holds the macro idle that long." ""
    }
    return "[join $out \n]\n"
}
