# Settings of `bin/skleakmap macro model` and its checks.
#
# grid_vdd_v, grid_temp_c: the plan's bias grid, where the grid rule
# starts. The rule adds points between these, never at the ends, so the
# coldest and hottest grid temperatures stay -40 and 125 C.
# held_out: A1's points, off the grid in both axes. The rule never adds a
# held-out VDD or temperature. (1.75 V, 40 C) was held out until an A1
# miss there made the grid gain five temperatures, so it is no longer
# unseen; (1.85 V, 42 C) replaces it (retired_held_out keeps the old one
# for the report).
# scan_vdd_v, scan_step_c: the scan at supplies in the first, a middle and
# the last VDD interval, every scan_step_c from the coldest grid
# temperature. finest_vdd_v, finest_temp_c: the rule never makes an
# interval shorter. step_vdd_v, step_temp_c: new points are rounded to
# these.
# a1_rel and a1_abs_a are the specification's A1 bound (5% or 10 pA); a
# power is judged against 10 pA times the point's VDD.
# a1_ci_held_out: without --full, combination k of the mode pins (in the
# order of macro::modes, the first mode pin the most significant bit)
# takes held-out point k modulo 3, an index into held_out.
# leaf_gmin_steps: the leaf decks' own gmin study over the grid, run
# whole by --full; gmin_settle_pct is the specification's limit.
# leaf_gmin: the leaf decks' gmin, chosen by the whole leaf study of
# leaf_gmin_run; CI runs it and the next tenfold step.
# blocks: the breakdown's blocks, the first rule that matches a leaf
# instance (its kind's role, or a subckt of its hierarchy) naming it.
# gmin: the whole-macro runs' gmin, chosen by the whole gmin study of
# gmin_run; CI runs it and the next tenfold step in standby.
# sigma_draws, sigma_l_nodes, sigma_seed: macro sigma's Monte Carlo of
# each in-situ state, the mismatch draws (the same at every node) and the
# Gauss-Hermite nodes of L; sigma_ref_family: the family whose Leff shift
# is the field's dL (each family moves by its own sigma, fully correlated).
# sigma_field_samples, sigma_field_nodes: the field Monte Carlo at the
# leaves' places (its WID draws, and the Gauss-Hermite nodes of the D2D
# part), on the first mode at the middle die-wide node.
# form: the form of every whole-macro run (macro::forms). The cut form is
# within the form check's limits at every point of run
# macro-form-20261224T045254Z-vm. form_gmin is the gmin of the form check,
# the leaf decks' gmin of form_gmin_run.
dict create \
    gmin 1e-14 \
    gmin_run macro-model-20261224T083827Z-vm-2307 \
    form cut \
    form_gmin 1e-17 \
    form_gmin_run macro-model-20261223T172954Z-vm \
    grid_vdd_v {1.60 1.70 1.80 1.90 1.95} \
    grid_temp_c {-40 0 25 60 100 125} \
    held_out {{1.65 -20} {1.85 42} {1.93 112}} \
    retired_held_out {{1.75 40}} \
    scan_vdd_v {1.65 1.75 1.93} \
    scan_step_c 5 \
    finest_vdd_v 0.0125 \
    finest_temp_c 5 \
    step_vdd_v 1e-4 \
    step_temp_c 0.01 \
    a1_rel 0.05 \
    a1_abs_a 10e-12 \
    a1_ci_held_out {0 1 2 0 1 2 0 1} \
    leaf_gmin 1e-17 \
    leaf_gmin_run macro-model-20261224T083827Z-vm-2307 \
    leaf_gmin_steps {1e-12 1e-13 1e-14 1e-15 1e-16 1e-17 1e-18 1e-19} \
    gmin_settle_pct 0.5 \
    array_tile {16 16} \
    sigma_draws 40 \
    sigma_l_nodes 5 \
    sigma_seed 20261224 \
    sigma_ref_family sky130_fd_pr__nfet_01v8 \
    sigma_field_samples 20000 \
    sigma_field_nodes 12 \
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
