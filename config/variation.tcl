# Settings of the variation and estimator parts, as a Tcl dict.
#
# Assumptions, each the project's own (the kit gives no split and no
# correlation length; see the sensitivity table in reports/estimator.md):
#   d2d_share  the die-to-die share of the variance of L (default 0.5);
#   dmax_um    the range of the spherical within-die correlation of L.
# mc_samples: the bitcell's own Monte Carlo; 1000 samples put the standard
# error of its mean (sigma/mean about 0.47) near 1.5%, under A2's 5% on the
# tile mean that is estimated from it.
# bitcell: the dual-port cell as the 8x1024 macro's netlist defines it (16
# devices, families special_nfet_latch and special_pfet_latch). The macro
# that the smallest-macro rule picks (reports/macro_survey.md) defines a
# cell of the same name with 14 devices, two of them calls of the kit's
# alias special_pfet_pass; the fast form follows the alias, the variation
# reader does not yet (signoff/pending brief:variation).
# vt_nodes: the Gauss-Hermite order over the kit's die-wide (process)
# threshold; the Monte Carlo runs at each node with the same draws.
# shape_samples, shape_z: the grid of the conditional mean E[X | dL] at
# each node, the first shape_samples draws' Vt at each dL of shape_z (in
# sigma_L).
# kit_mc_*: the second simulation of the tile's process spread, the
# kit's own sampling (its mc section, seeds from kit_mc_seed), one cell a
# state for kit_mc_samples samples and whole tiles for the first
# kit_mc_tiles of them.
# tile_dmax_um: the Dmax values of the tile Monte Carlo (A2), one under
# min(W, H) of the 16 x 16 tile (31.6 um) and one many times larger.
dict create \
    kit sky130A \
    corner tt_025C_1v80 \
    bitcell [dict create \
        library sky130_sram_macros \
        netlist sky130_sram_1kbyte_1rw1r_8x1024_8.spice \
        subckt sky130_fd_bd_sram__openram_dp_cell \
        supply VDD ground GND \
        bitlines {BL0 BR0 BL1 BR1} wordlines {WL0 WL1} \
        stored {Q Q_bar}] \
    d2d_share 0.5 \
    dmax_um 100.0 \
    gmin 1e-17 \
    gmin_temps_c {-40 25 125} \
    gmin_settle_pct 0.5 \
    check_samples 400 \
    check_seed 1 \
    mc_samples 1000 \
    mc_copies_per_deck 100 \
    mc_seed 20261222 \
    vt_nodes 5 \
    shape_samples 200 \
    shape_z {-3 -1.5 0 1.5 3} \
    tile_rows 16 \
    tile_cols 16 \
    tile_samples 200 \
    tile_seed 4 \
    tile_dmax_um {20.0 500.0} \
    kit_mc_section mc \
    kit_mc_samples 1000 \
    kit_mc_per_deck 250 \
    kit_mc_seed 1 \
    kit_mc_tiles 2
