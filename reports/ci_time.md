# CI time on two cores

CI (.ci/run) must end within 60 minutes on a machine of two cores, on a clean clone with an empty HOME. Its ngspice work is planned in core-minutes: 60 minutes on two cores give 120, of which ngspice may take at most 100. Each deck runs once a CI: the run cache (build/cache) serves every later verb and every signoff fault build whose decks did not change.

Measured by bin/ci-time (ci-time-20261224T180355Z-vm-11679) on commit edcf5a2: .ci/run under `taskset -c 0,1`, ended CI FAIL in 3197 s (53.3 min), run cache 1233 hits and 1172 decks run.

## Steps

| step | wall s | decks run | from the cache |
|---|---:|---:|---:|
| `tclsh tests/all.tcl` | 279 | 0 | 0 |
| `bin/skleakmap cells` | 35 | 98 | 0 |
| `bin/skleakmap compare gmin` | 0 | 0 | 0 |
| `bin/skleakmap compare a5` | 5 | 0 | 0 |
| `bin/skleakmap compare liberty` | 2 | 4 | 0 |
| `bin/skleakmap compare opensta` | 3 | 0 | 4 |
| `bin/skleakmap compare liberty --lib build/cells/tt_025C_1v80/skleakmap_sky130_fd_sc_hd__tt_025C_1v80.candidate.lib` | 26 | 72 | 6 |
| `bin/skleakmap compare opensta --lib build/cells/tt_025C_1v80/skleakmap_sky130_fd_sc_hd__tt_025C_1v80.candidate.lib` | 27 | 0 | 78 |
| `bin/skleakmap compare yosys` | 0 | 0 | 0 |
| `bin/skleakmap compare yosys --lib build/cells/tt_025C_1v80/skleakmap_sky130_fd_sc_hd__tt_025C_1v80.candidate.lib` | 1 | 0 | 0 |
| `bin/skleakmap compare kit-timing` | 2 | 1 | 0 |
| `bin/skleakmap compare kit-timing --lib build/cells/tt_025C_1v80/skleakmap_sky130_fd_sc_hd__tt_025C_1v80.candidate.lib` | 4 | 1 | 0 |
| `bin/skleakmap compare a3` | 3 | 0 | 0 |
| `bin/skleakmap compare handworked` | 3 | 0 | 0 |
| `bin/skleakmap compare variation` | 25 | 6 | 0 |
| `bin/skleakmap bitcell` | 193 | 264 | 2 |
| `bin/skleakmap estimate config/estimate_tile.tcl` | 1 | 0 | 0 |
| `bin/skleakmap tile` | 464 | 410 | 0 |
| `bin/skleakmap compare a2` | 3 | 0 | 0 |
| `bin/skleakmap macro model` | 1523 | 307 | 2 |
| `bin/skleakmap compare macro-a1` | 0 | 0 | 0 |
| `bin/skleakmap compare macro-liberty` | 1 | 0 | 0 |
| `bin/skleakmap compare macro-opensta` | 0 | 0 | 0 |
| `bin/skleakmap macro regions` | 15 | 0 | 0 |
| `bin/skleakmap macro form` | 112 | 2 | 0 |
| `signoff run signoff/hd_cells.toml` | 4 | 0 | 0 |
| `signoff run signoff/hd_cells_candidate.toml` | 466 | 7 | 1141 |
| whole CI | 3197 | 1172 | 1233 |

## ngspice work by deck kind

Core-seconds are the sum of each run's wall time (one thread a run); the median is a deck's cost.

The last three columns are ngspice's own figures (rusage) from the output the run cache keeps: netlist loading, parsing and expansion, the analysis (set-up and solve), and the whole run, each the median over the runs that print them.

| deck kind (runner label) | runs | from the cache | core-s | median s a deck | load and parse s | analysis s | ngspice elapsed s |
|---|---:|---:|---:|---:|---:|---:|---:|
| stored-state decks | 2 | 13 | 1 | 0.6 | 0.02 | 0.47 | 0.54 |
| gmin study decks | 96 | 36 | 11 | 0.1 | 0.01 | 0.02 | 0.05 |
| direct decks | 78 | 260 | 0 | 0.0 | 0.01 | 0.0 | 0.02 |
| variation check | 4 | 0 | 39 | 9.7 | 0.01 | 0.0 | 11.38 (1 runs without rusage) |
| variation cell check | 2 | 0 | 8 | 4.0 | 4.03 | 0.0 | 4.03 |
| bitcell gmin decks | 12 | 0 | 57 | 4.8 | 4.77 | 0.0 | 4.77 |
| bitcell decks | 252 | 2 | 262 | 1.0 | 0.63 | 0.04 | 0.99 |
| tile decks | 401 | 0 | 733 | 1.8 | 2.18 | 0.11 | 1.78 |
| kit process sampling | 8 | 0 | 66 | 7.8 | 0.01 | 0.0 | 7.8 |
| kit process sampling, tiles | 1 | 0 | 14 | 13.5 | 4.07 | 0.15 | 13.45 |
| macro gmin study | 2 | 6 | 82 | 40.9 | 6.51 | 36.85 | 40.89 |
| leaf decks | 80 | 232 | 3 | 0.0 | 0.01 | 0.0 | 0.03 |
| macro direct runs | 22 | 70 | 1063 | 46.4 | 6.76 | 42.32 | 46.28 |
| leaf decks of the grid rule, call 1 | 40 | 116 | 768 | 0.6 | 0.02 | 0.09 | 0.56 |
| leaf decks of the grid rule, call 2 | 40 | 116 | 7 | 0.0 | 0.01 | 0.01 | 0.03 |
| leaf decks of the grid rule, call 3 | 40 | 116 | 4 | 0.0 | 0.01 | 0.0 | 0.02 |
| leaf decks of the grid rule, call 4 | 40 | 116 | 2 | 0.0 | 0.01 | 0.0 | 0.02 |
| leaf decks at a tenfold smaller gmin | 40 | 116 | 26 | 0.1 | 0.01 | 0.01 | 0.08 |
| whole-macro runs at the worst scan points | 8 | 24 | 849 | 106.6 | 6.39 | 102.6 | 106.56 |
| array item | 2 | 10 | 1 | 0.5 | 0.19 | 0.36 | 0.49 |
| macro form check | 2 | 0 | 135 | 67.3 | 7.79 | 62.58 | 67.3 |
| all | | | 4132 (68.9 core-min) | |

## The plan with every planned part

The later parts of the brief add these runs to CI. The corners repeat the cells and the macro at tt_n40C_1v80 and tt_125C_1v80; their in-situ states cannot be taken once at 25 C for every corner, because at 125 C the standby run's leaf instances regroup (78 states against 66 at 25 C, 710 instances regrouped; reports/macro_form_tt_025C_1v80.md, section In-situ states at the corner temperatures), so each corner runs its own whole-macro runs and leaf decks. The macro sigma needs at least 20 whole-macro samples in standby. The block runs its cells' states and a block Monte Carlo.

| part | decks | s a deck | basis | core-min |
|---|---:|---:|---|---:|
| cells at tt_n40C_1v80 and tt_125C_1v80 | 192 | 0.1 | as many decks as the cells' gmin study here, at each corner; 2 x the 96 runs of 'gmin study decks' here; median of 'gmin study decks' here | 0.3 |
| macro whole runs at two more corners | 64 | 46.4 | the CI sample's whole-macro runs, at each corner; 2 x the 32 runs of 'macro gmin study|macro direct runs|whole-macro runs*' here; median of 'macro direct runs' here | 49.4 |
| macro leaf decks at two more corners | 564 | 0.1 | the leaf decks here, at each corner; 2 x the 282 runs of 'leaf decks*|array item' here; median of 'leaf decks*' here | 0.9 |
| macro sigma: whole-macro samples in standby | 20 | 46.4 | at least 20 samples, one deck a sample; median of 'macro direct runs' here | 15.4 |
| block: cell states and block Monte Carlo | 200 | 0.1 | about 200 cell decks; median of 'gmin study decks' here | 0.3 |
| this run's ngspice work and every planned part | | | | 135.4 |

Planned ngspice work: 135.4 core-min against the 100 allowed; on two cores about 68 min of wall time beside the rest of CI.
