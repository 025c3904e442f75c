source [file join [file dirname [info script]] common.tcl]

namespace eval ::t_ffm {
    variable cfg [source [file join $::skl::tests .. config variation.tcl]]
    variable kit [kit::load [dict get $cfg kit]]
    variable lib [dict get $kit model_lib]
    # the macro is the netlist that holds the bitcell
    variable macro [dict get [bitcell::view $kit [dict get $cfg bitcell]] path]
    variable nl [netlist::load $macro]
    variable top [fastform::netlist_top $nl]
    variable geos [fastform::geometries $nl]
    # corners of the check: the project's, and the kit's slow and fast
    # sections at the ends of their Liberty corners
    variable corners [list [dict get $cfg corner] ss_100C_1v60 ff_n40C_1v95]
    # the subthreshold point's gate-source volts (as variation's proofs)
    variable sub_v 0.2
    variable workers 3

    # An equality deck of a corner: {text names}. cards: id -> card.
    proc deck {cname title {geos ""} {cards {}}} {
        variable lib
        variable cfg
        variable sub_v
        if {$geos eq ""} { set geos $::t_ffm::geos }
        set c [kit::corner $cname]
        set setup [dict create vdd_v [dict get $c vdd_v] temp_c [dict get $c temp_c] \
            gmin [dict get $cfg gmin] sub_v $sub_v title $title run fastform-macro-test]
        return [fastform::equality_deck $lib [dict get $c process] $geos $setup $cards]
    }

    # The wrong bin: the first nfet_01v8 geometry on the card of the next
    # bin in W at the same L (the bin a W just past this bin's wmax
    # selects). {geo card}.
    proc wrong_bin {} {
        variable lib
        variable geos
        set sec [fastform::fixed_section $lib tt]
        foreach g $geos {
            if {[dict get $g family] ne "sky130_fd_pr__nfet_01v8"} continue
            set f [fastform::geometry_family $sec [dict get $g family]]
            set l [util::real [dict get $g params l] l]
            set w [util::real [dict get $g params w] w]
            set right [models::card $sec $f $w $l]
            set next [models::card $sec $f [expr {[dict get $right limits_um wmax] * 1.001}] $l]
            if {[dict get $next name] eq [dict get $right name]} {
                util::fail "no next bin in W for [dict get $g key]"
            }
            return [list $g [dict get $next name]]
        }
        util::fail "the macro calls no nfet_01v8"
    }
}

# THE GEOMETRIES AND THE REWRITTEN NETLIST, WITHOUT NGSPICE

test fastform_macro-1.1 {geometries: per family, the devices counted as the census counts them; W and L on every one} -body {
    set census [netlist::census $::t_ffm::nl $::t_ffm::top]
    set fams [dict create]
    set wl 1
    foreach g $::t_ffm::geos {
        set f [dict get $g family]
        dict set fams $f [expr {([dict exists $fams $f] ? [dict get $fams $f] : 0) + [dict get $g devices]}]
        set wl [expr {$wl && [dict exists $g params w] && [dict exists $g params l]}]
    }
    set same 1
    dict for {model n} $census {
        set f [string tolower $model]
        if {![dict exists $fams $f] || [dict get $fams $f] != $n} { set same 0 }
    }
    puts "    fastform_macro: [llength $::t_ffm::geos] geometries; devices by family: $fams"
    list $same [expr {[dict size $fams] == [dict size $census]}] $wl
} -result {1 1 1}

test fastform_macro-1.2 {rewrite_netlist: every subckt kept with its ports and instance count; no kit family called; every M element on a card of geometry_cards} -body {
    lassign [fastform::rewrite_netlist $::t_ffm::lib tt $::t_ffm::macro] text geos
    set new [netlist::parse $text rewritten]
    set cards [fastform::geometry_cards $::t_ffm::lib tt $geos]
    set models [regexp -all -inline -line {^\.model\s+(\S+)} $cards]
    set models [lmap {a b} $models {string tolower $b}]
    set kept 1
    dict for {k s} [dict get $::t_ffm::nl subckts] {
        if {![dict exists $new subckts $k]} { set kept 0; continue }
        set t [dict get $new subckts $k]
        if {[dict get $t ports] ne [dict get $s ports] ||
            [llength [dict get $t instances]] != [llength [dict get $s instances]]} { set kept 0 }
    }
    set kit_calls 0
    set unknown 0
    dict for {model n} [netlist::census $new $::t_ffm::top] {
        if {[string match -nocase sky130_fd_pr__* $model]} { incr kit_calls }
        if {[string tolower $model] ni $models} { incr unknown }
    }
    list $kept [expr {[dict size [dict get $new subckts]] == [dict size [dict get $::t_ffm::nl subckts]]}] \
        $kit_calls $unknown [expr {[llength $models] == [llength $geos]}]
} -result {1 1 0 0 1}

test fastform_macro-1.3 {deck::fastform_macro: a source and a current for every port the pins name, the others left to the netlist, every port on the call} -body {
    set setup [dict create scale 1e-6 cards "* cards" netlist macro_fast.sp gmin 1e-15 options "" \
        temp_c 25 title "macro deck" run fastform-macro-test]
    lassign [deck::fastform_macro top {VDD gnd A B} {vdd 1.8 a 0} $setup] text names
    list $names [regexp -all -inline -line {^v_.*$} $text] [regexp -inline -line {^xmacro .*$} $text] \
        [regexp -inline -line {^\.option scale=.*$} $text]
} -result {{i_vdd_a i_a_a} {{v_vdd VDD 0 dc 1.8} {v_a A 0 dc 0}} {{xmacro VDD gnd A B top}} {{.option scale=1e-06}}}

# EQUALITY AGAINST THE KIT'S SUBCKT

test fastform_macro-2.1 {every geometry at every m, three biases, corners tt ss ff: the fast form equals the kit's call; a wrong bin differs} -body {
    set jobs {}
    set expect [dict create]
    set spinit [ngspice::spiceinit [kit::spinit_lines $::t_ffm::kit]]
    foreach c $::t_ffm::corners {
        lassign [::t_ffm::deck $c "fast form against the kit, $c"] text names
        dict set expect $c $names
        lappend jobs [dict create id $c argv [ngspice::argv $c.sp] files [dict create .spiceinit $spinit $c.sp $text]]
    }
    lassign [::t_ffm::wrong_bin] wg wcard
    lassign [::t_ffm::deck [lindex $::t_ffm::corners 0] "a wrong bin" [list $wg] [dict create [dict get $wg id] $wcard]] text names
    dict set expect wrongbin $names
    lappend jobs [dict create id wrongbin argv [ngspice::argv wrongbin.sp] files [dict create .spiceinit $spinit wrongbin.sp $text]]
    set res [pool::run $jobs $::t_ffm::workers [makeDirectory fastform_macro_eq] "fastform macro equality"]
    set out {}
    foreach id [concat $::t_ffm::corners wrongbin] {
        set r [dict get $res $id]
        set vals [ngspice::parse [dict get $r output] [dict get $r exit] [dict get $expect $id] "[dict get $r dir]/$id.sp"]
        set gs [expr {$id eq "wrongbin" ? [list $wg] : $::t_ffm::geos}]
        set worst 0.0
        set raw 0.0
        set at ""
        set raw_at ""
        dict for {g f} [fastform::equality_figures $gs $vals] {
            lassign $f rel rat rraw rrat
            if {$rel > $worst} { set worst $rel; set at $rat }
            if {$rraw > $raw} { set raw $rraw; set raw_at $rrat }
        }
        puts "    fastform_macro $id: [llength $gs] geometries, [expr {[llength [dict get $expect $id]] / 4}] device pairs; largest relative difference [format %.3g $raw] ($raw_at), [format %.3g $worst] above [format %.2g $fastform::equal_abs_a] A ($at)"
        # the verdict is the equality bound, relative difference under 1e-6 on
        # every current; the figure above equal_abs_a is printed beside it
        lappend out $id [expr {$raw <= $fastform::equal_rel_max ? "equal" : "differs"}]
    }
    set out
} -result {tt_025C_1v80 equal ss_100C_1v60 equal ff_n40C_1v95 equal wrongbin differs}

cleanupTests
