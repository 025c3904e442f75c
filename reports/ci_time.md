# CI time on two cores

CI (.ci/run) must end within 60 minutes on a machine of two cores, on a clean clone with an empty HOME. Its ngspice work is planned in core-minutes: 60 minutes on two cores give 120, of which ngspice may take at most 100. Each deck runs once a CI: the run cache (build/cache) serves every later verb and every signoff fault build whose decks did not change.

Measured by bin/ci-time (ci-time-20261224T190322Z-vm-22956) on commit fb3719c: .ci/run under `taskset -c 0,1`, ended CI PASS in 3175 s (52.9 min), run cache 1233 hits and 1172 decks run.

## Steps

| step | wall s | decks run | from the cache |
|---|---:|---:|---:|
| `tclsh tests/all.tcl` | 252 | 0 | 0 |
| `bin/skleakmap cells` | 35 | 98 | 0 |
| `bin/skleakmap compare gmin` | 0 | 0 | 0 |
| `bin/skleakmap compare a5` | 4 | 0 | 0 |
| `bin/skleakmap compare liberty` | 3 | 4 | 0 |
| `bin/skleakmap compare opensta` | 3 | 0 | 4 |
| `bin/skleakmap compare liberty --lib build/cells/tt_025C_1v80/skleakmap_sky130_fd_sc_hd__tt_025C_1v80.candidate.lib` | 25 | 72 | 6 |
| `bin/skleakmap compare opensta --lib build/cells/tt_025C_1v80/skleakmap_sky130_fd_sc_hd__tt_025C_1v80.candidate.lib` | 22 | 0 | 78 |
| `bin/skleakmap compare yosys` | 1 | 0 | 0 |
| `bin/skleakmap compare yosys --lib build/cells/tt_025C_1v80/skleakmap_sky130_fd_sc_hd__tt_025C_1v80.candidate.lib` | 0 | 0 | 0 |
| `bin/skleakmap compare kit-timing` | 3 | 1 | 0 |
| `bin/skleakmap compare kit-timing --lib build/cells/tt_025C_1v80/skleakmap_sky130_fd_sc_hd__tt_025C_1v80.candidate.lib` | 2 | 1 | 0 |
| `bin/skleakmap compare a3` | 2 | 0 | 0 |
| `bin/skleakmap compare handworked` | 2 | 0 | 0 |
| `bin/skleakmap compare variation` | 24 | 6 | 0 |
| `bin/skleakmap bitcell` | 192 | 264 | 2 |
| `bin/skleakmap estimate config/estimate_tile.tcl` | 2 | 0 | 0 |
| `bin/skleakmap tile` | 440 | 410 | 0 |
| `bin/skleakmap compare a2` | 2 | 0 | 0 |
| `bin/skleakmap macro model` | 1550 | 307 | 2 |
| `bin/skleakmap compare macro-a1` | 0 | 0 | 0 |
| `bin/skleakmap compare macro-liberty` | 0 | 0 | 0 |
| `bin/skleakmap compare macro-opensta` | 0 | 0 | 0 |
| `bin/skleakmap macro regions` | 12 | 0 | 0 |
| `bin/skleakmap macro form` | 117 | 2 | 0 |
| `signoff run signoff/hd_cells.toml` | 4 | 0 | 0 |
| `signoff run signoff/hd_cells_candidate.toml` | 478 | 7 | 1141 |
| whole CI | 3175 | 1172 | 1233 |

## ngspice work by deck kind

Core-seconds are the sum of each run's wall time (one thread a run); the median is a deck's cost.

The last three columns are ngspice's own figures (rusage) from the output the run cache keeps: netlist loading, parsing and expansion, the analysis (set-up and solve), and the whole run, each the median over the runs that print them.

| deck kind (runner label) | runs | from the cache | core-s | median s a deck | load and parse s | analysis s | ngspice elapsed s |
|---|---:|---:|---:|---:|---:|---:|---:|
| stored-state decks | 2 | 13 | 1 | 0.6 | 0.02 | 0.51 | 0.58 |
| gmin study decks | 96 | 36 | 11 | 0.1 | 0.01 | 0.02 | 0.06 |
| direct decks | 78 | 260 | 0 | 0.0 | 0.01 | 0.0 | 0.02 |
| variation check | 4 | 0 | 36 | 8.8 | 0.01 | 0.0 | 10.14 (1 runs without rusage) |
| variation cell check | 2 | 0 | 10 | 4.8 | 4.84 | 0.0 | 4.84 |
| bitcell gmin decks | 12 | 0 | 55 | 4.5 | 4.49 | 0.0 | 4.49 |
| bitcell decks | 252 | 2 | 270 | 1.0 | 0.63 | 0.04 | 1.04 |
| tile decks | 401 | 0 | 687 | 1.6 | 2.02 | 0.11 | 1.64 |
| kit process sampling | 8 | 0 | 58 | 7.1 | 0.01 | 0.0 | 7.09 |
| kit process sampling, tiles | 1 | 0 | 13 | 13.3 | 3.92 | 0.16 | 13.24 |
| macro gmin study | 2 | 6 | 82 | 41.1 | 6.31 | 36.88 | 41.04 |
| leaf decks | 80 | 232 | 5 | 0.0 | 0.01 | 0.01 | 0.04 |
| macro direct runs | 22 | 70 | 989 | 43.7 | 6.54 | 38.85 | 43.63 |
| leaf decks of the grid rule, call 1 | 40 | 116 | 827 | 0.5 | 0.02 | 0.09 | 0.53 |
| leaf decks of the grid rule, call 2 | 40 | 116 | 8 | 0.0 | 0.01 | 0.01 | 0.04 |
| leaf decks of the grid rule, call 3 | 40 | 116 | 5 | 0.0 | 0.01 | 0.0 | 0.03 |
| leaf decks of the grid rule, call 4 | 40 | 116 | 3 | 0.0 | 0.01 | 0.0 | 0.02 |
| leaf decks at a tenfold smaller gmin | 40 | 116 | 29 | 0.1 | 0.01 | 0.01 | 0.07 |
| whole-macro runs at the worst scan points | 8 | 24 | 904 | 112.4 | 6.89 | 108.27 | 112.38 |
| array item | 2 | 10 | 1 | 0.4 | 0.16 | 0.26 | 0.38 |
| macro form check | 2 | 0 | 146 | 73.1 | 6.75 | 68.8 | 73.06 |
| all | | | 4141 (69.0 core-min) | |

## The plan with every planned part

The later parts of the brief add these runs to CI. The corners repeat the cells and the macro at tt_n40C_1v80 and tt_125C_1v80; their in-situ states cannot be taken once at 25 C for every corner, because at 125 C the standby run's leaf instances regroup (78 states against 66 at 25 C, 710 instances regrouped; reports/macro_form_tt_025C_1v80.md, section In-situ states at the corner temperatures), so each corner runs its own whole-macro runs and leaf decks. The macro sigma needs at least 20 whole-macro samples in standby. The block runs its cells' states and a block Monte Carlo.

| part | decks | s a deck | basis | core-min |
|---|---:|---:|---|---:|
| cells at tt_n40C_1v80 and tt_125C_1v80 | 192 | 0.1 | as many decks as the cells' gmin study here, at each corner; 2 x the 96 runs of 'gmin study decks' here; median of 'gmin study decks' here | 0.3 |
| macro whole runs at two more corners | 64 | 43.7 | the CI sample's whole-macro runs, at each corner; 2 x the 32 runs of 'macro gmin study|macro direct runs|whole-macro runs*' here; median of 'macro direct runs' here | 46.6 |
| macro leaf decks at two more corners | 564 | 0.1 | the leaf decks here, at each corner; 2 x the 282 runs of 'leaf decks*|array item' here; median of 'leaf decks*' here | 0.9 |
| macro sigma: whole-macro samples in standby | 20 | 43.7 | at least 20 samples, one deck a sample; median of 'macro direct runs' here | 14.6 |
| block: cell states and block Monte Carlo | 200 | 0.1 | about 200 cell decks; median of 'gmin study decks' here | 0.3 |
| this run's ngspice work and every planned part | | | | 131.8 |

Planned ngspice work: 131.8 core-min against the 100 allowed; on two cores about 66 min of wall time beside the rest of CI.
