# CI time on two cores

CI (.ci/run) must end within 60 minutes on a machine of two cores, on a clean clone with an empty HOME. Its ngspice work is planned in core-minutes: 60 minutes on two cores give 120, of which ngspice may take at most 100. Each deck runs once a CI: the run cache (build/cache) serves every later verb and every signoff fault build whose decks did not change.

Measured by bin/ci-time (ci-time-20261224T165737Z-vm-30246) on commit 7bdb6b8: .ci/run under `taskset -c 0,1`, ended CI FAIL in 3304 s (55.1 min), run cache 1233 hits and 1152 decks run.

## Steps

| step | wall s | decks run | from the cache |
|---|---:|---:|---:|
| `tclsh tests/all.tcl` | 268 | 0 | 0 |
| `bin/skleakmap cells` | 39 | 98 | 0 |
| `bin/skleakmap compare gmin` | 0 | 0 | 0 |
| `bin/skleakmap compare a5` | 4 | 0 | 0 |
| `bin/skleakmap compare liberty` | 4 | 4 | 0 |
| `bin/skleakmap compare opensta` | 4 | 0 | 4 |
| `bin/skleakmap compare liberty --lib build/cells/tt_025C_1v80/skleakmap_sky130_fd_sc_hd__tt_025C_1v80.candidate.lib` | 27 | 72 | 6 |
| `bin/skleakmap compare opensta --lib build/cells/tt_025C_1v80/skleakmap_sky130_fd_sc_hd__tt_025C_1v80.candidate.lib` | 30 | 0 | 78 |
| `bin/skleakmap compare yosys` | 0 | 0 | 0 |
| `bin/skleakmap compare yosys --lib build/cells/tt_025C_1v80/skleakmap_sky130_fd_sc_hd__tt_025C_1v80.candidate.lib` | 0 | 0 | 0 |
| `bin/skleakmap compare kit-timing` | 3 | 1 | 0 |
| `bin/skleakmap compare kit-timing --lib build/cells/tt_025C_1v80/skleakmap_sky130_fd_sc_hd__tt_025C_1v80.candidate.lib` | 3 | 1 | 0 |
| `bin/skleakmap compare a3` | 2 | 0 | 0 |
| `bin/skleakmap compare handworked` | 2 | 0 | 0 |
| `bin/skleakmap compare variation` | 27 | 6 | 0 |
| `bin/skleakmap bitcell` | 155 | 244 | 2 |
| `bin/skleakmap estimate config/estimate_tile.tcl` | 2 | 0 | 0 |
| `bin/skleakmap tile` | 428 | 410 | 0 |
| `bin/skleakmap compare a2` | 2 | 0 | 0 |
| `bin/skleakmap macro model` | 1644 | 307 | 2 |
| `bin/skleakmap compare macro-a1` | 0 | 0 | 0 |
| `bin/skleakmap compare macro-liberty` | 1 | 0 | 0 |
| `bin/skleakmap compare macro-opensta` | 0 | 0 | 0 |
| `bin/skleakmap macro regions` | 12 | 0 | 0 |
| `bin/skleakmap macro form` | 114 | 2 | 0 |
| `signoff run signoff/hd_cells.toml` | 6 | 0 | 0 |
| `signoff run signoff/hd_cells_candidate.toml` | 527 | 7 | 1141 |
| whole CI | 3304 | 1152 | 1233 |

## ngspice work by deck kind

Core-seconds are the sum of each run's wall time (one thread a run); the median is a deck's cost.

The last three columns are ngspice's own figures (rusage) from the output the run cache keeps: netlist loading, parsing and expansion, the analysis (set-up and solve), and the whole run, each the median over the runs that print them.

| deck kind (runner label) | runs | from the cache | core-s | median s a deck | load and parse s | analysis s | ngspice elapsed s |
|---|---:|---:|---:|---:|---:|---:|---:|
| stored-state decks | 2 | 13 | 2 | 0.8 | 0.02 | 0.76 | 0.85 |
| gmin study decks | 96 | 36 | 12 | 0.1 | 0.01 | 0.02 | 0.07 |
| direct decks | 78 | 260 | 0 | 0.0 | 0.01 | 0.0 | 0.02 |
| variation check | 4 | 0 | 42 | 10.6 | 0.01 | 0.0 | 13.03 (1 runs without rusage) |
| variation cell check | 2 | 0 | 10 | 4.8 | 4.88 | 0.0 | 4.88 |
| bitcell gmin decks | 12 | 0 | 58 | 4.8 | 4.79 | 0.0 | 4.79 |
| bitcell decks | 232 | 2 | 204 | 0.9 | 0.52 | 0.03 | 0.86 |
| tile decks | 401 | 0 | 677 | 1.6 | 1.98 | 0.11 | 1.61 |
| kit process sampling | 8 | 0 | 64 | 7.6 | 0.02 | 0.0 | 7.64 |
| kit process sampling, tiles | 1 | 0 | 15 | 14.9 | 4.61 | 0.18 | 14.89 |
| macro gmin study | 2 | 6 | 88 | 44.1 | 7.69 | 39.27 | 44.04 |
| leaf decks | 80 | 232 | 4 | 0.0 | 0.01 | 0.01 | 0.03 |
| macro direct runs | 22 | 70 | 1022 | 46.1 | 6.98 | 41.45 | 46.03 |
| leaf decks of the grid rule, call 1 | 40 | 116 | 949 | 0.5 | 0.01 | 0.08 | 0.5 |
| leaf decks of the grid rule, call 2 | 40 | 116 | 8 | 0.0 | 0.01 | 0.01 | 0.03 |
| leaf decks of the grid rule, call 3 | 40 | 116 | 5 | 0.0 | 0.01 | 0.0 | 0.02 |
| leaf decks of the grid rule, call 4 | 40 | 116 | 3 | 0.0 | 0.01 | 0.0 | 0.02 |
| leaf decks at a tenfold smaller gmin | 40 | 116 | 30 | 0.1 | 0.01 | 0.02 | 0.08 |
| whole-macro runs at the worst scan points | 8 | 24 | 927 | 116.8 | 6.79 | 112.81 | 116.75 |
| array item | 2 | 10 | 1 | 0.6 | 0.23 | 0.37 | 0.53 |
| macro form check | 2 | 0 | 140 | 70.2 | 6.86 | 65.79 | 70.09 |
| all | | | 4262 (71.0 core-min) | |

## The plan with every planned part

The later parts of the brief add these runs to CI. The corners repeat the cells and the macro at tt_n40C_1v80 and tt_125C_1v80; their in-situ states cannot be taken once at 25 C for every corner, because at 125 C the standby run's leaf instances regroup (78 states against 66 at 25 C, 710 instances regrouped; reports/macro_form_tt_025C_1v80.md, section In-situ states at the corner temperatures), so each corner runs its own whole-macro runs and leaf decks. The macro sigma needs at least 20 whole-macro samples in standby. The block runs its cells' states and a block Monte Carlo.

| part | decks | s a deck | basis | core-min |
|---|---:|---:|---|---:|
| cells at tt_n40C_1v80 and tt_125C_1v80 | 192 | 0.1 | as many decks as the cells' gmin study here, at each corner; 2 x the 96 runs of 'gmin study decks' here; median of 'gmin study decks' here | 0.3 |
| macro whole runs at two more corners | 64 | 46.1 | the CI sample's whole-macro runs, at each corner; 2 x the 32 runs of 'macro gmin study|macro direct runs|whole-macro runs*' here; median of 'macro direct runs' here | 49.2 |
| macro leaf decks at two more corners | 564 | 0.1 | the leaf decks here, at each corner; 2 x the 282 runs of 'leaf decks*|array item' here; median of 'leaf decks*' here | 0.9 |
| macro sigma: whole-macro samples in standby | 20 | 46.1 | at least 20 samples, one deck a sample; median of 'macro direct runs' here | 15.4 |
| block: cell states and block Monte Carlo | 200 | 0.1 | about 200 cell decks; median of 'gmin study decks' here | 0.3 |
| this run's ngspice work and every planned part | | | | 137.2 |

Planned ngspice work: 137.2 core-min against the 100 allowed; on two cores about 69 min of wall time beside the rest of CI.
