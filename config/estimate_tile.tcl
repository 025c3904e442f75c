# The estimator's config of a 16 x 16 tile of the SRAM bitcell, for
# `bin/skleakmap estimate config/estimate_tile.tcl`: the bitcell's
# statistics from the last `bin/skleakmap bitcell` run (build/bitcell/),
# the D2D share and Dmax of config/variation.tcl.
set vcfg [source [file join [file dirname [info script]] variation.tcl]]
set stats [file join build bitcell [dict get $vcfg corner] stats.tcl]
if {![file exists $stats]} {
    util::fail "$stats not found: run bin/skleakmap bitcell first"
}
report::tile_config [source $stats] 16 16 [dict get $vcfg d2d_share] [dict get $vcfg dmax_um]
