source [file join [file dirname [info script]] common.tcl]

namespace eval ::t_pp {
    variable cfg [source [file join $::skl::tests .. config variation.tcl]]
    variable kit [kit::load [dict get $cfg kit]]
    variable lib [dict get $kit model_lib]
    variable corner [kit::corner tt_025C_1v80]
    variable section [dict get $corner process]
    variable sec [fastform::fixed_section $lib $section]
    variable alias sky130_fd_pr__special_pfet_pass
    variable target sky130_fd_pr__special_pfet_latch
    variable top sram_1rw1r_32_256_8_sky130
    variable macro [file join [dict get $kit path] libs.ref sky130_sram_macros spice $top.spice]
    variable cases [file join $::skl::tests cases alias_lib.spice]
    # the bitcell's pass device, as X10 and X11 call it
    variable geo [dict create id pass key "$alias l=0.08 w=0.14" family $alias params [dict create l 0.08 w 0.14]]
    # the wrapper against the kit's latch: the same card and expressions
    variable same_rel_max 1e-9
    variable sub_v 0.2
    variable workers 2
    # the bitcell decks of the kit form against the fast form
    variable cell sky130_fd_bd_sram__openram_dp_cell
    variable cell_gmin 1e-15
    variable ground_net skl_gnd

    # A one-op deck with the kit library: {text names}. lets: {name expr}.
    proc deck {title body lets {gmin ""}} {
        variable lib
        variable section
        variable corner
        variable cfg
        if {$gmin eq ""} {
            set gmin [dict get $cfg gmin]
        }
        set prints [deck::print_groups [lmap l $lets {lassign $l n e; string cat "let $n = $e"}]]
        set text [join [list "* pfet_pass test: $title" ".lib \"$lib\" $section" \
            ".option gmin=[format %.6g $gmin]" ".temp [format %.6g [dict get $corner temp_c]]" \
            $body .control "set num_threads=1" "set numdgt=15" op {*}$prints .endc .end] \n]
        return [list "$text\n" [lmap l $lets {lindex $l 0}]]
    }

    # Runs of {id text names} at once: id -> {output exit where names}.
    proc run {decks dir} {
        variable kit
        variable workers
        set spinit [ngspice::spiceinit [kit::spinit_lines $kit]]
        set jobs {}
        foreach d $decks {
            lassign $d id text
            lappend jobs [dict create id $id argv [ngspice::argv $id.sp] files [dict create .spiceinit $spinit $id.sp $text]]
        }
        set res [pool::run $jobs $workers $dir "pfet_pass test"]
        set out [dict create]
        foreach d $decks {
            lassign $d id text names
            set r [dict get $res $id]
            dict set out $id [dict create output [dict get $r output] exit [dict get $r exit] \
                where "[dict get $r dir]/$id.sp" names $names]
        }
        return $out
    }

    proc parsed {r} {
        return [ngspice::parse [dict get $r output] [dict get $r exit] [dict get $r names] [dict get $r where]]
    }

    # Sources of one device: {lines nodes lets}.
    proc device {k vd vg vs vb} {
        set lines {}
        foreach t {d g s b} v [list $vd $vg $vs $vb] {
            lappend lines "v${t}_$k ${t}_$k 0 dc [format %.12g $v]"
        }
        set lets [list [list ${k}_id_a "i(vd_$k)"] [list ${k}_is_a "i(vs_$k)"]]
        return [list $lines [list d_$k g_$k s_$k b_$k] $lets]
    }

    proc rel {a b} {
        if {$a == $b} { return 0.0 }
        return [expr {abs($a - $b) / max(abs($a), abs($b))}]
    }

    # Logical lines of a netlist with the ground net renamed in every
    # subckt. ngspice reads a net named gnd as node 0, even as a subckt's
    # port, so a source on the cell's gnd port measures nothing.
    proc ground_renamed {text where} {
        variable ground_net
        set out {}
        foreach item [netlist::logical_lines $text $where] {
            set words [netlist::words [lindex $item 1]]
            if {[lsearch -exact -nocase $words $ground_net] >= 0} {
                error "$where:[lindex $item 0]: the netlist already names $ground_net"
            }
            lappend out [join [lmap w $words {expr {[string equal -nocase $w gnd] ? $ground_net : $w}}] { }]
        }
        return "[join $out \n]\n"
    }

    # The lines of one subckt, from its .subckt line to its own .ends, the
    # subckts nested in it included.
    proc subckt_lines {lines name} {
        set out {}
        set depth 0
        foreach item $lines {
            set t [lindex $item 1]
            set w [netlist::words $t]
            set head [string tolower [lindex $w 0]]
            if {$depth == 0 && !($head eq ".subckt" && [string equal -nocase [lindex $w 1] $name])} continue
            lappend out $t
            if {$head eq ".subckt"} {
                incr depth
            } elseif {$head eq ".ends" && [incr depth -1] == 0} {
                return $out
            }
        }
        error "no subckt $name, or no .ends of it"
    }

    # Does a line call the alias?
    proc calls_alias {line} {
        variable alias
        set w [netlist::words $line]
        return [expr {[string index [string tolower [lindex $w 0]] 0] eq "x" && [lsearch -exact -nocase $w $alias] > 0}]
    }
}

# --- THE ALIAS RULE, WITHOUT NGSPICE ------------------------------------------------

test pfet_pass-1.1 {alias_target: the kit's pass alias gives the pfet latch, nfet_01v8 (a family with cards) nothing; a fixture alias passes, one that changes a parameter or holds two elements is none, and geometry_family refuses it} -body {
    set fs [models::section $::t_pp::cases fixture]
    set failed [catch {fastform::geometry_family $fs skl_case_wider} m]
    list [fastform::alias_target $::t_pp::sec $::t_pp::alias] \
        [fastform::alias_target $::t_pp::sec sky130_fd_pr__nfet_01v8] \
        [fastform::alias_target $fs skl_case_alias] [fastform::alias_target $fs skl_case_wider] \
        [fastform::alias_target $fs skl_case_pair] $failed [string match "*skl_case_wider holds no model card and is no alias*" $m]
} -result {sky130_fd_pr__special_pfet_latch {} skl_case_pfet {} {} 1 1}

test pfet_pass-1.2 {geometry_family and geometry_form: a pass call takes the latch's card its own W, L select, the latch's values; the key keeps the alias; the cards' comment names it} -body {
    set nl [netlist::load $::t_pp::macro]
    set geos [fastform::geometries $nl $::t_pp::top]
    set g [lindex [lmap x $geos {expr {[dict get $x family] eq $::t_pp::alias ? $x : [continue]}}] 0]
    set f [fastform::geometry_family $::t_pp::sec $::t_pp::alias]
    set form [fastform::geometry_form $::t_pp::lib $::t_pp::section $g]
    set latch [dict replace $g id latch key "$::t_pp::target [lrange [dict get $g key] 1 end]" family $::t_pp::target]
    set lform [fastform::geometry_form $::t_pp::lib $::t_pp::section $latch]
    set cards [fastform::geometry_cards $::t_pp::lib $::t_pp::section [list $g]]
    list [string tolower [dict get $f name]] [dict get $f alias_of] [lindex [dict get $g key] 0] \
        [regsub {^.*__} [dict get $form card] {}] [expr {[dict get $form card] eq [dict get $lform card]}] \
        [expr {[dict get $form values] eq [dict get $lform values]}] [expr {[dict get $form iparams] eq [dict get $lform iparams]}] \
        [regexp "through the alias $::t_pp::alias \\(\[^)\]*\\) of $::t_pp::target" $cards]
} -result {sky130_fd_pr__special_pfet_latch sky130_fd_pr__special_pfet_pass sky130_fd_pr__special_pfet_pass model.1 1 1 1 1}

test pfet_pass-1.3 {alias_redefinition: the kit's ports and defaults, one call of the latch with every parameter passed through} -body {
    set text [fastform::alias_redefinition $::t_pp::sec $::t_pp::alias]
    puts "    pfet_pass redefinition:\n[string trimright $text]"
    set nl [netlist::parse $text redefinition]
    set s [netlist::subckt $nl $::t_pp::alias]
    set x [lindex [dict get $s instances] 0]
    list [dict get $s ports] [dict get $s params] [llength [dict get $s instances]] [dict get $x model] \
        [lsort [dict keys [dict get $x params]]] [expr {[lsort [dict keys [dict get $s params]]] eq [lsort [dict keys [dict get $x params]]]}] \
        [llength [lmap {k v} [dict get $x params] {expr {$v eq "{$k}" ? [continue] : $k}}]]
} -result {{d g s b} {l 1 w 1 ad 0 as 0 pd 0 ps 0 nrd 0 nrs 0 mult 1 sa 0 sb 0 sd 0.0} 1 sky130_fd_pr__special_pfet_latch {ad as l mult nrd nrs pd ps sa sb sd w} 1 0}

# --- THE ALIAS IN NGSPICE -------------------------------------------------------------

test pfet_pass-2.1 {the kit's alias called as the kit ships it, in a one-device deck with the kit library: ngspice refuses the run} -body {
    set vdd [dict get $::t_pp::corner vdd_v]
    lassign [::t_pp::device kit 0.0 $vdd $vdd $vdd] lines nodes lets
    lappend lines "x1 [join $nodes { }] $::t_pp::alias L=0.08 W=0.14 m=1 mult=1"
    lassign [::t_pp::deck "the kit's alias" [join $lines \n] $lets] text names
    set t0 [clock milliseconds]
    set r [::t_pp::run [list [list kit $text $names]] [makeDirectory pfet_pass_kit]]
    puts "    pfet_pass kit alias: 1 run, [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s wall"
    set refused [catch {::t_pp::parsed [dict get $r kit]} m]
    puts "    pfet_pass kit alias: [string range $m 0 200]"
    list $refused [string match -nocase "*unknown subckt*$::t_pp::alias*" $m]
} -result {1 1}

test pfet_pass-2.2 {the alias in its wrapper against a direct call of the latch, one deck: drain and source currents equal at off, on and both bitcell biases} -body {
    set vdd [dict get $::t_pp::corner vdd_v]
    set body [list [string trimright [fastform::alias_wrapper $::t_pp::sec $::t_pp::geo] \n]]
    set lets {}
    # d g s b: a pfet's source and body at VDD; X11 with Q high and Q low
    set biases [dict create off [list 0.0 $vdd $vdd $vdd] on [list 0.0 0.0 $vdd $vdd] \
        q_high [list $vdd 0.0 $vdd $vdd] q_low [list 0.0 0.0 0.0 $vdd]]
    dict for {b v} $biases {
        foreach form {pass latch} {
            lassign [::t_pp::device ${b}_$form {*}$v] l n t
            lappend body {*}$l
            lappend lets {*}$t
            if {$form eq "pass"} {
                lappend body "x${b}_$form [join $n { }] [fastform::alias_wrapper_name $::t_pp::geo]"
            } else {
                lappend body "x${b}_$form [join $n { }] $::t_pp::target l=0.08 w=0.14"
            }
        }
    }
    lassign [::t_pp::deck "the alias in its wrapper against the latch" [join $body \n] $lets] text names
    set t0 [clock milliseconds]
    set r [::t_pp::run [list [list wrapper $text $names]] [makeDirectory pfet_pass_wrapper]]
    puts "    pfet_pass wrapper: 1 run, [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s wall"
    set vals [::t_pp::parsed [dict get $r wrapper]]
    set out {}
    foreach b [dict keys $biases] {
        set worst 0.0
        set text {}
        foreach t {id is} {
            set a [dict get $vals ${b}_pass_${t}_a]
            set c [dict get $vals ${b}_latch_${t}_a]
            set worst [expr {max($worst, [::t_pp::rel $a $c])}]
            lappend text "$t [format %.6e $a] / [format %.6e $c] A"
        }
        puts "    pfet_pass $b: pass / latch [join $text {, }]; relative difference [format %.3g $worst]"
        lappend out $b [expr {$worst <= $::t_pp::same_rel_max ? "equal" : "differs"}]
    }
    set out
} -result {off equal on equal q_high equal q_low equal}

# --- THE SMALLEST MACRO'S GEOMETRIES --------------------------------------------------

test pfet_pass-3.1 {the smallest macro's 26 geometries at tt_025C_1v80, three biases: the fast form equals the kit form, the pass geometry's through its wrapper} -body {
    set nl [netlist::load $::t_pp::macro]
    set geos [fastform::geometries $nl $::t_pp::top]
    set setup [dict create vdd_v [dict get $::t_pp::corner vdd_v] temp_c [dict get $::t_pp::corner temp_c] \
        gmin [dict get $::t_pp::cfg gmin] sub_v $::t_pp::sub_v title "smallest macro, fast form against the kit" run pfet-pass-test]
    lassign [fastform::equality_deck $::t_pp::lib $::t_pp::section $geos $setup] text names
    set t0 [clock milliseconds]
    set r [::t_pp::run [list [list macro $text $names]] [makeDirectory pfet_pass_macro]]
    puts "    pfet_pass macro: 1 run, [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s wall"
    set vals [::t_pp::parsed [dict get $r macro]]
    set worst 0.0
    set raw 0.0
    set at ""
    set raw_at ""
    dict for {g f} [fastform::equality_figures $geos $vals] {
        lassign $f rel rat rraw rrat
        if {$rel > $worst} { set worst $rel; set at $rat }
        if {$rraw > $raw} { set raw $rraw; set raw_at $rrat }
        set geo [lindex [lmap x $geos {expr {[dict get $x id] eq $g ? $x : [continue]}}] 0]
        if {[dict get $geo family] eq $::t_pp::alias} {
            puts "    pfet_pass macro $g ([dict get $geo key]): largest relative difference [format %.3g $rraw] ($rrat)"
        }
    }
    puts "    pfet_pass macro: [llength $geos] geometries, [expr {[llength $names] / 4}] device pairs; largest relative difference [format %.3g $raw] ($raw_at), [format %.3g $worst] above [format %.2g $fastform::equal_abs_a] A ($at)"
    list [llength $geos] [expr {$raw <= $fastform::equal_rel_max ? "equal" : "differs"}]
} -result {26 equal}

# --- THE KIT FORM OF A NETLIST --------------------------------------------------------

test pfet_pass-4.1 {kit_form_netlist of the smallest macro: the bitcell and its replica hold the alias defined again before their first element, no alias call keeps m, every other subckt and line as logical_lines reads the kit's file} -body {
    set t0 [clock milliseconds]
    set text [fastform::kit_form_netlist $::t_pp::lib $::t_pp::section $::t_pp::macro]
    set ms [expr {[clock milliseconds] - $t0}]
    set input [netlist::logical_lines [util::read_file $::t_pp::macro] $::t_pp::macro]
    set output [netlist::logical_lines $text generated]
    set redef [split [string trimright [fastform::alias_redefinition $::t_pp::sec $::t_pp::alias] \n] \n]

    # subckts of the kit's file that call the alias
    set callers {}
    dict for {k s} [dict get [netlist::load $::t_pp::macro] subckts] {
        foreach i [dict get $s instances] {
            if {[string equal -nocase [dict get $i model] $::t_pp::alias]} {
                lappend callers $k
                break
            }
        }
    }

    # nested definitions taken out, each checked and placed
    set rest {}
    set holders {}
    set placed 1
    set block {}
    set depth 0
    foreach item $output {
        set t [lindex $item 1]
        set w [netlist::words $t]
        set head [string tolower [lindex $w 0]]
        if {$head eq ".subckt" && [incr depth] == 1} {
            set outer [string tolower [lindex $w 1]]
            set elements 0
        }
        if {$depth == 2} {
            lappend block $t
            if {$head eq ".ends"} {
                lappend holders $outer
                if {$block ne $redef || $elements} { set placed 0 }
                set block {}
                incr depth -1
            }
            continue
        }
        if {$head eq ".ends"} { incr depth -1 }
        if {[string index $head 0] ne "."} { incr elements }
        lappend rest $t
    }

    # every line against the kit's
    set unchanged 0
    set dropped 0
    set other 0
    set kept_m 0
    foreach a $input b $rest {
        set a [lindex $a 1]
        if {[::t_pp::calls_alias $b] && [lsearch -glob -nocase [netlist::words $b] m=*] >= 0} { incr kept_m }
        if {$a eq $b} {
            incr unchanged
        } elseif {[::t_pp::calls_alias $a] &&
                  [lsearch -inline -all -not -glob -nocase [netlist::words $a] m=1] eq [netlist::words $b]} {
            incr dropped
        } else {
            incr other
        }
    }
    puts "    pfet_pass kit form: [llength $input] logical lines in [format %.2f [expr {$ms / 1000.0}]] s; [llength $holders] nested definitions, $dropped alias calls without m=1, $unchanged lines unchanged"
    list [lsort $holders] [expr {[lsort $holders] eq [lsort $callers]}] $placed \
        [expr {[llength $rest] == [llength $input]}] $dropped $kept_m $other
} -result {{sky130_fd_bd_sram__openram_dp_cell sky130_fd_bd_sram__openram_dp_cell_replica} 1 1 1 4 0 0}

test pfet_pass-4.2 {kit_form_netlist: an alias call with m=2 is refused, naming the file, the line and the call} -body {
    set path [file join $::skl::tests cases alias_m.spice]
    set refused [catch {fastform::kit_form_netlist $::t_pp::lib $::t_pp::section $path} m]
    puts "    pfet_pass m=2: $m"
    list $refused [string match "[file normalize $path]:4: xtwo calls the kit alias $::t_pp::alias with m=2*" $m]
} -result {1 1}

test pfet_pass-4.3 {kit_form_netlist: an alias call outside any subckt is refused} -body {
    set refused [catch {fastform::kit_form_netlist $::t_pp::lib $::t_pp::section \
        "x1 d g s b $::t_pp::alias L=0.08 W=0.14\n"} m]
    list $refused [string match "netlist text:1: x1 calls the kit alias $::t_pp::alias outside any subckt*" $m]
} -result {1 1}

# --- THE KIT FORM IN NGSPICE ----------------------------------------------------------

test pfet_pass-5.1 {the smallest macro's bitcell in the kit form (the generated netlist, kit library loaded) against the fast form (kit-free), tt_025C_1v80, gmin 1e-15, bitlines and supply at VDD, wordlines and ground at 0: Q and Q_bar at their rails, supply and ground currents equal in both stored states} -body {
    set vdd [dict get $::t_pp::corner vdd_v]
    set bitcell [dict get $::t_pp::cfg bitcell]
    set dir [makeDirectory pfet_pass_cell]
    set shipped [::t_pp::ground_renamed [util::read_file $::t_pp::macro] $::t_pp::macro]

    # kit form: the generated netlist, included whole
    set kit_path [file join $dir kit_form.spice]
    util::write_file $kit_path [fastform::kit_form_netlist $::t_pp::lib $::t_pp::section $shipped]

    # fast form: the cell alone on its resolved cards
    set cell_text [join [::t_pp::subckt_lines [netlist::logical_lines $shipped renamed] $::t_pp::cell] \n]
    lassign [fastform::rewrite_netlist $::t_pp::lib $::t_pp::section $cell_text $::t_pp::cell] fast geos
    set cards [fastform::geometry_cards $::t_pp::lib $::t_pp::section $geos]
    set scale [dict create scale [dict get $::t_pp::sec scale]]

    # port levels and the stored nodes
    set ports [dict get [netlist::subckt [netlist::parse $cell_text renamed] $::t_pp::cell] ports]
    set levels [dict create [string tolower [dict get $bitcell supply]] $vdd $::t_pp::ground_net 0.0]
    foreach p [dict get $bitcell bitlines] { dict set levels [string tolower $p] $vdd }
    foreach p [dict get $bitcell wordlines] { dict set levels [string tolower $p] 0.0 }
    lassign [lmap n [dict get $bitcell stored] {string tolower $n}] q q_bar
    set supply [string tolower [dict get $bitcell supply]]
    set states [dict create q_high [list $vdd 0.0] q_low [list 0.0 $vdd]]

    set decks {}
    dict for {state rails} $states {
        set sources {}
        set lets {}
        foreach p $ports {
            set p [string tolower $p]
            lappend sources "v_$p $p 0 dc [format %.12g [dict get $levels $p]]"
        }
        lappend lets [list i_supply_a "i(v_$supply)"] [list i_ground_a "i(v_$::t_pp::ground_net)"] \
            [list q_v "v(xcell.$q)"] [list q_bar_v "v(xcell.$q_bar)"]
        set call "xcell [join $ports { }] $::t_pp::cell"
        set nodeset ".nodeset v(xcell.$q)=[format %.6g [lindex $rails 0]] v(xcell.$q_bar)=[format %.6g [lindex $rails 1]]"
        lassign [::t_pp::deck "$::t_pp::cell $state, kit form" \
            [join [list ".include \"$kit_path\"" {*}$sources $call $nodeset] \n] $lets $::t_pp::cell_gmin] text names
        lappend decks [list kit_$state $text $names]
        lassign [::t_pp::deck "$::t_pp::cell $state, fast form" \
            [join [list [string trimright $cards \n] [string trimright $fast \n] {*}$sources $call $nodeset] \n] $lets $::t_pp::cell_gmin] text names
        lappend decks [list fast_$state [fastform::kit_free $scale $text] $names]
    }
    set t0 [clock milliseconds]
    set r [::t_pp::run $decks $dir]
    puts "    pfet_pass cell: [llength $decks] runs, $::t_pp::workers at once, [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s wall"

    set out {}
    dict for {state rails} $states {
        set currents {}
        set rail_ok 1
        set text {}
        foreach form {kit fast} {
            set vals [::t_pp::parsed [dict get $r ${form}_$state]]
            dict set currents $form [dict create supply [dict get $vals i_supply_a] ground [dict get $vals i_ground_a]]
            foreach node {q_v q_bar_v} rail $rails {
                if {abs([dict get $vals $node] - $rail) > 0.1 * $vdd} { set rail_ok 0 }
            }
            lappend text "$form supply [format %.9e [dict get $vals i_supply_a]] A, ground [format %.9e [dict get $vals i_ground_a]] A, Q [format %.4f [dict get $vals q_v]] V, Q_bar [format %.4f [dict get $vals q_bar_v]] V"
        }
        lassign [fastform::max_rel_diff [dict get $currents kit] [dict get $currents fast]] rel at
        puts "    pfet_pass cell $state: [join $text {; }]; relative difference [format %.3g $rel] ($at)"
        lappend out $state [expr {$rail_ok ? "held" : "lost"}] [expr {$rel <= $fastform::equal_rel_max ? "equal" : "differs"}]
    }
    set out
} -result {q_high held equal q_low held equal}

cleanupTests
