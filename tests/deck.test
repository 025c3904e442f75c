# deck.test - lib/skleakmap/deck.tcl: filling the deck templates of decks/.

source [file join [file dirname [info script]] common.tcl]

namespace eval ::t_deck {
    variable cell [dict create name handres_1 ports {A Y VGND VNB VPB VPWR} \
        supplies {VPWR 1.8 VGND 0.0} inputs {A} outputs {Y} netlist /fixture/handres_1.spice]
    variable setup [dict create model_lib /fixture/models.lib section tt vdd_v 1.8 run run-1 title t]
}

test deck-1.1 {id: lower case, anything but letters, digits and '_' made '_'} -body {
    list [deck::id VPWR] [deck::id {D[3]}] [deck::id A1_N]
} -result {vpwr d_3_ a1_n}

test deck-1.2 {fill: a placeholder left unfilled is refused} -body {
    deck::fill "a @ONE@ b @TWO@" {@ONE@ 1}
} -returnCodes error -errorCode SKLEAKMAP -result {deck template: @TWO@ was not filled}

test deck-2.1 {leakage: sources, the cell, and per point its names in order} -body {
    set pts [list [dict create id p0 vec {A 0} temp_c 25 gmin 1e-12] [dict create id p1 vec {A 1} temp_c 25 gmin 1e-12]]
    lassign [deck::leakage $::t_deck::cell $pts $::t_deck::setup] text names
    list $names [regexp -line {^\.lib "/fixture/models\.lib" tt$} $text] \
        [regexp -line {^xdut A Y VGND VNB VPB VPWR handres_1$} $text] \
        [regexp -line {^alter vin_a dc=1\.8$} $text] [regexp {@[A-Z_]+@} $text]
} -result {{p0_isup_vpwr_a p0_isup_vgnd_a p0_iin_a_a p0_vout_y_v p1_isup_vpwr_a p1_isup_vgnd_a p1_iin_a_a p1_vout_y_v} 1 1 1 0}

test deck-2.2 {leakage: a point id that is not a lower-case name is refused} -body {
    deck::leakage $::t_deck::cell [list [dict create id P-0 vec {A 0} temp_c 25 gmin 1e-12]] $::t_deck::setup
} -returnCodes error -errorCode SKLEAKMAP -result {deck point id 'P-0' is not a lower-case name}

test deck-2.3 {leakage: a point with no level for an input is refused} -body {
    deck::leakage $::t_deck::cell [list [dict create id p0 vec {B 0} temp_c 25 gmin 1e-12]] $::t_deck::setup
} -returnCodes error -errorCode SKLEAKMAP -result {deck point p0 gives no level for input A}

cleanupTests
