# Settings of `bin/skleakmap cells` and its checks.
# cells: the cells the brief names (R7); uc2_design and uc2_top: the UC2
# design whose Yosys histogram adds its cell kinds to the list.
# gmin_steps runs to 1e-19 so that a gmin of 1e-18 can be judged too. Each
# cell takes its own gmin from the study at the corner's temperature.
# gmin_settle_pct and a5_median_pct are the specification's limits.
# direct_tol_pct is the project's own limit for reading a written Liberty
# back against direct runs through the same simulator, netlist and gmin:
# what may differ is the 7-digit rounding of the file (5e-5%) and the op
# solution of another deck (seen: under 5e-5% in run
# compare-liberty-20261222T184912Z-vm); a factor of 2 or 1000, or two swapped
# states that differ by more than 0.1%, fail it.
dict create \
    kit sky130A \
    library sky130_fd_sc_hd \
    corner tt_025C_1v80 \
    cells {clkinv_8 a2bb2o_1 mux2i_2 fa_1 sdfxtp_1 ebufn_4} \
    uc2_design designs/acc8.v \
    uc2_top acc8 \
    gmin_steps {1e-12 1e-13 1e-14 1e-15 1e-16 1e-17 1e-18 1e-19} \
    gmin_settle_pct 0.5 \
    a5_median_pct 25 \
    direct_tol_pct 0.1 \
    signoff_name hd_cells
