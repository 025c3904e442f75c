# Settings of `bin/skleakmap macro model` and its checks.
# grid_vdd_v, grid_temp_c: the bias grid of the leaf decks; held_out: the
# A1 points, off the grid in both axes, in its first and last intervals.
# The temperatures hold the six of the plan (plan_temp_c) and five more:
# on the six alone, ln(leakage) interpolated linearly in T misses A1 at
# 40 C, because the subthreshold rise bends over 35 C (the report's scan
# gives both grids' errors).
# leaf_gmin_steps: the leaf decks' own gmin study over the whole grid;
# gmin_settle_pct is the specification's limit.
# a1_rel and a1_abs_a are the specification's A1 bound (5% or 10 pA); a
# power is judged against 10 pA times the point's VDD.
# scan_vdd_v, scan_step_c: the points between the grid's where the model of
# standby is compared with its leaf decks run there (a report, no gate).
# ci_a1_modes: the modes A1 runs in CI (standby, a read and a write of
# port 0); the whole set runs A1 on every combination of the mode pins.
# blocks: the breakdown's blocks, the first rule that matches a leaf
# instance (its kind's role, or a subckt of its hierarchy) naming it.
dict create \
    grid_vdd_v {1.60 1.70 1.80 1.90 1.95} \
    grid_temp_c {-40 -15 0 15 25 35 50 60 80 100 125} \
    plan_temp_c {-40 0 25 60 100 125} \
    leaf_gmin_steps {1e-12 1e-13 1e-14 1e-15 1e-16 1e-17 1e-18 1e-19} \
    gmin_settle_pct 0.5 \
    held_out {{1.65 -20} {1.75 40} {1.93 112}} \
    a1_rel 0.05 \
    a1_abs_a 10e-12 \
    array_tile {16 16} \
    scan_vdd_v {1.65 1.75 1.93} \
    scan_step_c 5 \
    ci_a1_modes {{csb0 1 csb1 1 web0 1} {csb0 0 csb1 1 web0 1} {csb0 0 csb1 1 web0 0}} \
    blocks {
        {array bitcell}
        {{replica and dummy} variant}
        {flops flop}
        {{wordline drivers} {*wordline_driver*}}
        {decoders {*decoder* *predecode* pinvbuf}}
        {precharge {precharge*}}
        {{sense amps} {sense_amp*}}
        {{write drivers} {write_driver* write_mask*}}
        {{column mux} {*column_mux*}}
        {control {control_logic*}}
    }
