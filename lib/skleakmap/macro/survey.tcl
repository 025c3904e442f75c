namespace eval macro {
    # the last netlist text block_text parsed and its blocks by top
    variable block_memo {}
}

namespace eval macro {
    # The name of the macro's instance in a deck.
    variable top_inst xmacro
    # The ground net takes this name in the generated netlist: ngspice
    # reads a net named gnd as node 0, so no source could measure it.
    variable ground_net skl_gnd
    # The CI sample: the first modes of macro::mode_order.
    variable ci_mode_count 15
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
        nl $nl netlist $netlist kit_netlist $kit_netlist cards $cards \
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
    variable block_memo

    # The leaf decks ask for each kind many times a run; the netlist is
    # parsed once for as long as its text stays the same.
    if {![dict exists $block_memo where] || [dict get $block_memo where] ne $where || [dict get $block_memo text] ne $text} {
        set block_memo [dict create where $where text $text blocks [dict create]]
    }
    set key [string tolower $top]
    if {![dict exists $block_memo blocks $key]} {
        dict set block_memo blocks $key [macro::block_text_of $text $where $top]
    }
    return [dict get $block_memo blocks $key]
}

proc macro::block_text_of {text where top} {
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

# THE MODES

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

# The standby mode: every chip select and write enable inactive (1), the
# clocks low, a pattern.
proc macro::standby {ctx {pattern alternating} {clock 0}} {
    set mode [dict create pins [dict create] clocks [dict create] pattern $pattern]
    foreach p [dict get $ctx pins mode_pins] { dict set mode pins $p 1 }
    foreach p [dict get $ctx pins clocks] { dict set mode clocks $p $clock }
    return $mode
}

# Every mode in the configured order: each combination of the mode pins
# with the clocks low and the alternating pattern, then standby at the
# other clock and pattern settings, then the rest. CI takes the first
# ci_mode_count.
proc macro::mode_order {ctx} {
    set standby [macro::standby $ctx alternating 0]
    set first {}
    set second {}
    set rest {}
    foreach m [macro::modes $ctx {alternating zero}] {
        if {[dict get $m pattern] eq "alternating" && [lsort -unique [dict values [dict get $m clocks]]] eq "0"} {
            lappend first $m
        } elseif {[dict get $m pins] eq [dict get $standby pins]} {
            lappend second $m
        } else {
            lappend rest $m
        }
    }
    return [concat $first $second $rest]
}

proc macro::ci_modes {ctx} {
    variable ci_mode_count
    return [util::fixed_sample [macro::mode_order $ctx] $ci_mode_count "macro CI modes"]
}

# REPORT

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

# The survey stage: the chosen macro's context in out/netlist, and the
# survey with the names read (survey.md in out).
proc macro::survey_stage {run_id kit corner survey out} {
    set ctx [macro::context $kit $corner [dict get $survey chosen name] [file join $out netlist]]
    set md "<!-- Generated by bin/skleakmap macro survey (lib/skleakmap/kit.tcl, lib/skleakmap/macro/survey.tcl) in run $run_id. -->\n[kit::macro_report $survey]\n[join [macro::names_md $ctx] \n]\n"
    util::write_file [file join $out survey.md] $md
    puts $md
    return 0
}
