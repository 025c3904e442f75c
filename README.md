# skleakmap

skleakmap characterises leakage for the sky130 process kit from its own
ngspice runs. It drives ngspice 45 in batch with decks filled from the
templates in decks/, measures the power out of every supply source of a
cell in each input state, and writes a Liberty file whose `leakage_power`
groups (one per state, with `when`, `value` and `related_pg_pin`) OpenSTA
and Yosys read. Its header (units, `operating_conditions`, `nom_*`,
`voltage_map`, pg_pin names) is read from the kit's own Liberty of the
corner. For the smallest SRAM macro it writes a candidate Liberty whose
leakage is characterised per mode from a model checked against
whole-macro runs, and beside it a side file (JSON) with each mode's
mean and sigma under process variation (the random-gate estimator with
within-die correlation, by region of the macro's layout). The plan goes
on to early leakage estimates for logic blocks; what is not built yet is
listed, row by row, in signoff/pending.

## Two commands

On a fresh Debian machine with the sky130A kit under `$PDK_ROOT` (default
/opt/pdk), ngspice 45, Yosys, OpenSTA and `signoff` on the PATH:

    bin/setup && bin/skleakmap cells        # the main job: default cells, tt_025C_1v80
    bin/setup && tclsh tests/all.tcl        # the tests

`bin/setup` checks that tclsh can load each Tcl package the project uses
(tcltest, json of tcllib and Tclx) and installs the Debian packages of the
missing ones (`libtcl8.6`, which holds tcltest, `tcllib`, `tclx8.4`) with
`apt-get update` and `apt-get install`, through sudo when it is not run as
root. A package whose Debian package is installed but does not load (a
deleted file) is reinstalled. It then checks
what apt cannot give: tclsh 8.6, ngspice 45, the sky130A kit under
`$PDK_ROOT`, Yosys, OpenSTA, `signoff`, sha256sum, and a Python that
imports the KLayout module (`$PYTHON_EXE`, else python3). Every one that is
missing is named on a line of its own with how to get it, and setup exits
1. `bin/setup --dry-run` names what it would install and installs nothing.
The list of Tcl packages is one line at the top of bin/setup, and words
of the form PACKAGE=DEBIAN replace it (tests/setup.test checks a made-up
package with apt-get replaced by a stub).

CI is `.ci/run`: set-up, the tests, the main job, the project's own checks,
`signoff run` on each signoff/*.toml, then it prints signoff/pending. It
prints each step's wall time with the run cache's hits and runs, and the
total.

## CI on two cores

CI must end within 60 minutes on two cores. Its ngspice work is planned in
core-minutes (config/ci_plan.tcl), and each deck runs once a CI: every
later verb and every signoff fault build takes unchanged decks from the
run cache. `bin/ci-time` runs `.ci/run` on a clean clone of HEAD under
`taskset -c 0,1` with an empty HOME and writes reports/ci_time.md: each
step's wall time and cache counts, each deck kind's runs, core-seconds
and ngspice's own load, parse and analysis times, and the plan priced
with the parts the brief still adds (the other corners, the macro sigma,
the block). `bin/ci-time --log FILE` writes the report again from a
logged run. The report is a benchmark; no test is timed.

Run ci-time-20261224T190322Z-vm-22956 (commit fb3719c, clean clone, empty
HOME, `taskset -c 0,1`) ended CI PASS in 3175 s (52.9 min); ngspice took
69.0 core-min (reports/ci_time.md):

| step | wall (s) | decks run | from the cache |
|---|---:|---:|---:|
| the tests (tests/all.tcl) | 252 | 0 | 0 |
| cells (37 cells) | 35 | 98 | 0 |
| compare liberty and opensta on the candidate | 25 + 22 | 72 | 84 |
| bitcell | 192 | 264 | 2 |
| tile (A2 and the kit's own sampling) | 440 | 410 | 0 |
| macro model | 1550 | 307 | 2 |
| macro regions | 12 | 0 | 0 |
| macro form | 117 | 2 | 0 |
| signoff, both configurations (9 faults) | 482 | 7 | 1141 |
| whole CI | 3175 | 1172 | 1233 |

The macro model is most of it: 32 whole-macro runs at 39 to 117 s each
and about 3 minutes of Tcl, which each of signoff's three macro fault
builds spends again with every deck cached; its wall time varied from
1456 s to 1644 s over four CI runs on 2026-12-24. Priced with the parts
the brief still adds, CI's ngspice work comes to 131.8 core-min against
the 100 allowed (reports/ci_time.md, signoff/pending brief:ci-plan).

## Tools the project needs

- tclsh 8.6 with tcltest, tcllib and Tclx (Debian packages `tcl` and
  `libtcl8.6`, `tcllib`, `tclx8.4`; Tclx gives the command line its signal
  handling and the output locks their flock).
- ngspice 45 (the batch simulator of every figure; Debian's ngspice is 44).
- Yosys (maps the UC2 design to the kit's cells for its cell usage).
- OpenSTA (`sta`; reads the written Liberty in the case check).
- sha256sum (GNU coreutils; the run cache's keys).
- Python with the KLayout module (`$PYTHON_EXE`, else python3 on PATH;
  reads the macro's layout for its regions).
- the sky130A process kit (`$PDK_ROOT/sky130A`).
- `signoff`, the project's sign-off command (`signoff help`). Its last
  line is the verdict: only a last line of **SIGNOFF PASS** is signed off.
  SIGNOFF OPEN means that everything that failed stands in signoff/pending;
  it is not a sign-off.

## Command line

`bin/skleakmap help` lists the verbs and `bin/skleakmap help VERB` (or
`VERB --help`) describes one; both come from the verb table in
lib/skleakmap/cli.tcl. `--jobs N` sets how many ngspice runs go at once
(default: the cores this process may run on). ngspice, Yosys, OpenSTA and
the kit are checked before anything is started.

| exit | meaning |
|---:|---|
| 0 | the run passed every step |
| 1 | a run or check failed, or the tool refused an input (one line on stderr) |
| 2 | usage error |
| 130 | interrupted (SIGINT or SIGTERM) |

Every refusal is one line on stderr that names the cause:

- A mistake on the command line names the word that was wrong and, where
  there is one, the nearest word it could have been.
- A cell that is not in the library names the Liberty that was searched
  and its close matches, and a cell of a library that is not installed
  says so.
- A corner the library or the macro has no Liberty of (tt_025C_1v8) lists
  the corners there are and the nearest one.
- A config file that does not read (config/cells.tcl, variation.tcl,
  macro.tcl, or the file given to `estimate`) is named with its line, as
  in `config/cells.tcl: line 17: missing close-brace (opened on this
  line)`, and so is a key the verbs read that it lacks.
- A build/ that cannot hold the run is named with the reason (read-only,
  or a file where a folder must be).
- A fault of the tool itself prints `internal error:` with the message and
  the log that holds its Tcl stack: internal_error.log in the failed run's
  folder, or build/logs/ when no run folder stands.

A run writes in its own folder, build/<verb>/<name>.<run id>/, where the
run id is the verb, the UTC time, the host and the pid
(cells-20261224T015010Z-vm-14782), so runs started in one second never
share a folder. When every step has passed, the link build/<verb>/<name>
is switched to that folder in one rename and the folder it named before is
removed. A failed run leaves the link and the previous output as they were
and keeps its own folder for its logs until the next run of that output.
An interrupt ends the run's ngspice processes by their pids and removes
the run's folder and the files the run registered as its own outside it
(output::own), and nothing else.

A lock file build/<verb>/<name>.lock keeps a second run off the same
output, and the refusal names the holder's run id and pid. The holder
keeps a flock on the file for the life of the run, so a lock whose run
died is free, and it is taken over by renaming a new lock over it while
holding its flock, which only one run can do. A lock whose line names a
live process without the flock (a run of an older version), a process on
another host, or a garbled line is refused. `macro direct` writes
build/macro-direct/<corner>, `macro model` build/macro/<corner> and
`macro form` build/macro-form/<corner> (its CI check
build/macro-form-check/<corner>), `macro regions`
build/macro-regions/<corner> and `macro sigma` build/macro-sigma/<corner>,
each with its own lock, so they can run side by side. The macro's checks, `macro regions` and signoff read the
model's output. `compare yosys` points Yosys's TMPDIR at the
run folder, where ABC leaves its yosys-abc-* folders when it fails.
`--publish` copies from the folder the link names. A cells run with cells
named on the command line has an output of its own,
build/cells/<corner>-named, so that a check of a few cells leaves the
library of the whole list in place; `--output NAME` names another.

Every ngspice deck of every verb goes through one runner
(lib/skleakmap/ngspice.tcl), which keeps each run whose readings all
parsed in the run cache, build/cache/. Its key is a hash of the deck less
its title and comment lines (which carry the run id), every file the deck
includes (followed as ngspice follows them), the files placed beside it,
the .spiceinit lines, the readings asked for and ngspice's version. A deck
whose key is stored is read from the cache and not run again; a failed,
killed or partly parsed run is never stored. `--fresh` on any verb runs
every deck again and stores the new results. An entry that does not match
its manifest fails the run, naming the entry and `--fresh`.
build/cache/runs.log has a line a deck (time, pid, label, deck id, key,
and hit, run, stored or failed), and each batch of decks ends with a line
on stderr giving its hits and runs. SKLEAKMAP_CACHE names another folder.

## The main job: `bin/skleakmap cells`

    bin/skleakmap cells [CELL ...] [--corner tt_025C_1v80] [--jobs N] [--publish]

The cells: those config/cells.tcl names from the brief (sky130_fd_sc_hd__
clkinv_8, a2bb2o_1, mux2i_2, fa_1, sdfxtp_1, ebufn_4), then every kind of
the UC2 design's cell usage: Yosys maps designs/acc8.v (an 8-bit
accumulator with a small ALU) to the kit's hd cells with synth/stat.ys
and `stat -json` counts them (reports/uc2_histogram_acc8.md). Cells named
on the command line replace the whole list. Corner tt_025C_1v80 (model
section tt of libs.tech/combined, 1.80 V, 25 C), the kit's own SPICE
netlist of each cell in the fast exact form: the cell's subckt with every
device call on one resolved model card a geometry
(lib/skleakmap/fastform.tcl), placed beside the deck, so that a deck does
not load the kit's model library (about 4 s a deck). Every state of
nand2_1 and dfxtp_1 reads within 1e-4 of the kit form
(tests/characterise.test 8.3; the largest difference, 8.5e-5, is on a
dfxtp_1 state):

1. gmin study: every state at gmin 1e-12 ... 1e-19 at the corner's own
   temperature. Each cell takes its own gmin, the largest at which a
   tenfold decrease moves every state of that cell by under 0.5%, so a
   cell's figures never depend on the other cells of the run. A cell that
   settles at no step is not characterised and stands in signoff/pending
   with its figure. The study's decks hold at most 96 points of one cell,
   inputs changed by `alter`, one ngspice process with one thread a deck.
   Each output is checked against the rail its Liberty function gives.
2. characterisation: the study's ops at each cell's gmin are its figures
   (each op of a deck starts afresh from the deck's nodesets).
   - A flop (one `ff` group): each state includes the stored value. A
     transient deck (decks/state_set.sp) clocks each state's value in and
     takes the inputs and clock to the state's levels; every internal node
     at its end becomes a `.nodeset` of that state's own op deck, and after
     each op the state pin and every internal node that sat at a rail are
     read back (a mismatch fails the run).
   - A three-state output: in the states where it is disabled, the output
     is held at 0 and at VDD by a source in turn, that source's power is
     counted with the supplies', and the mean is written; a floating
     output is refused. The direct runs use the same rule.
3. A5: per-state error against the kit's shipped `when` groups; a cell
   whose median error misses 25% is left out of the written library and
   stands in signoff/pending with its figure.

Outputs (build/cells/tt_025C_1v80/): the written Liberty (cells that meet
A5), the candidate Liberty (every characterised cell, not released), each
cell's gmin, the gmin study, A5 and UC2 usage reports, and one error
histogram (SVG) per cell. Each cell's comment in the Liberty gives its
gmin. signoff takes one gmin for a whole library, so its configurations
run at the smallest gmin chosen for a cell; `compare gmin` checks that.
`--publish` copies the written Liberty to liberty/ and the reports to
reports/.

The project's own checks:

    bin/skleakmap compare liberty [--lib FILE]   # the file read back against direct ngspice runs
    bin/skleakmap compare opensta [--lib FILE]   # OpenSTA's report_power per state (set_case_analysis) against direct runs
    bin/skleakmap compare a5                     # A5 on what is written; left-out cells listed in pending
    bin/skleakmap compare gmin                   # signoff's gmin is the smallest a cell took

## Results so far (run cells-20261224T093456Z-vm-12922)

gmin per cell at 25 C (reports/gmin_study_tt_025C_1v80.md): 1e-15 for 8
cells, 1e-16 for 22, 1e-17 for 3 and 1e-18 for 4; signoff runs at 1e-18.
Every one of the 37 cells settles at 25 C, a31oi_1, o21ai_0 and o31ai_1
too (the study at -40 C had left them undecided). A5 median |error|
against the kit's `when` groups (reports/a5_tt_025C_1v80.md):

| cell | A5 median | library |
|---|---:|---|
| a221o_1 | 11.0% | written |
| a31oi_1 | 16.0% | written |
| a21oi_1 | 20.3% | written |
| o21a_1 | 23.8% | written |
| 33 others, fa_1 28.3% to nor3b_1 262.1% | over 25% | candidate only, listed in signoff/pending |

The overall median over the 64 written states is 17.8%. The kit's numbers
are not SPICE figures of these netlists by this simulator (PMOS-off states
run far above them, NMOS-off states below), and nothing is tuned toward
them. Both libraries read back against direct runs with every state within
0.1% (64 and 484 states; reports/liberty_skleakmap_sky130_fd_sc_hd__tt_025C_1v80.md
and ...candidate.md), and OpenSTA, holding each state by set_case_analysis,
reports every state of both within 0.1% of the direct runs
(reports/opensta_skleakmap_sky130_fd_sc_hd__tt_025C_1v80.md and
...candidate.md). signoff/hd_cells.toml ends SIGNOFF OPEN (the cells left
out stand in signoff/pending); signoff/hd_cells_candidate.toml signs off
the candidate with fault F5 planted (caught by signoff's arcs, by the
read-back and by the OpenSTA case check).

## The Liberty in Yosys and beside the kit's timing in OpenSTA

    bin/skleakmap compare yosys [--lib FILE]        # Yosys maps designs/mapcheck.v with the library alone
    bin/skleakmap compare kit-timing [--lib FILE]   # kit timing and our leakage in one OpenSTA run

Yosys's default `abc -liberty` script stops on a leakage-only Liberty
("ABC failed with status B"), so synth/map_check.ys maps area-only with
`abc -liberty LIB -script +strash;amap;` after `dfflibmap`. ABC's amap
needs an inverter and a two-input AND, NAND, OR or NOR gate. The
candidate library maps the design; the written library (four cells, no
inverter, no two-input gate, no flop) does not, and that stands in
signoff/pending as brief:yosys-map. Yosys keeps its reading of a Liberty
in a cache under TMPDIR that survives a rewrite of the file at the same
path, so the script turns that cache off (`libcache -scl -disable`).

Our Liberty holds leakage only. Read on the same scene as the kit's hd
Liberty, our cells replace the kit's pin capacitance and internal power
while the kit's arcs stay in use, which changes the timing (an a21oi_1
driving a second one times at 0.118 ns instead of 0.163 ns). A run that
needs the kit's timing and our leakage reads each library on a scene of
its own:

    define_corners timing leakage
    read_liberty -corner timing $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
    suppress_msg 1111
    read_liberty -corner leakage liberty/skleakmap_sky130_fd_sc_hd__tt_025C_1v80.lib
    unsuppress_msg 1111

and then `report_checks -scenes timing` and `report_power -scene leakage`.
OpenSTA checks each of our cells against the kit cell of the same name
arc by arc and reports every kit arc ours lacks as Warning 1111 ("timing
group combinational not found"), whatever the read order, scene or
min/max split; we found no reading that avoids it. The suppression covers
that one read and that one message only, so a pin that differs still
warns (Warning 1110, tests/tools.test 2.2). Note that OpenSTA 3.1.0
returns zeros for every `report_power` after the first scene it reports,
so the leakage scene is reported alone. sta/kit_timing.tcl is the
pattern. `compare kit-timing` requires a log with no warning, the path on
the kit's scene equal to a kit-only run, and the leakage of one state
held by `set_case_analysis` within 0.1% of a fresh ngspice run.

## The estimator and the bitcell under variation

    bin/skleakmap bitcell [--publish]             # the SRAM bitcell per stored state, nominal and under variation
    bin/skleakmap estimate config/estimate_tile.tcl   # mean and sigma of a 16 x 16 bitcell tile by each form
    bin/skleakmap compare a3                      # polar against double integral, within 0.1%
    bin/skleakmap compare handworked              # the estimator's hand-worked cases
    bin/skleakmap compare variation [--publish]   # the kit's statistics and the shift mechanism, proven

The estimator (lib/skleakmap/estimator.tcl) is the random-gate estimator of
"Modeling and Estimation of Full-Chip Leakage Current Considering Within-Die
Correlation" (sections 2.1 to 3.2): the O(n) sum over index differences,
the rectangular double integral and the polar single integral, with the
die-to-die part as a constant, on C(rho), the covariance of the random
gate's mixed conditional mean, tabulated once a run. Its config is a Tcl
script whose result is a dict (see config/estimate_tile.tcl). The variation
part (lib/skleakmap/statistics.tcl, shift.tcl) reads the kit's mismatch and process
statistics from the model files and applies them as per-instance Vt and L
shifts through wrapper subckts or as parameters of the fast exact form;
config/variation.tcl holds the D2D share of the L variance and the
correlation range Dmax, both assumptions.

The die-wide (process) threshold: the kit's mc section writes each family's
vth0 as a polynomial of degree two in a process variable (the nfet latch's
in lvn_threshold, 25.76 mV at one sigma); one draw of it moves every device
of the family on the die alike, so it does not average out over a tile. It
is taken by Gauss-Hermite quadrature (5 nodes): at each node the bitcell's
Monte Carlo runs with the same draws (common random numbers), and its
conditional mean E[X | dL] comes from a grid of dL at the node's own Vt
draws, not from a nominal-Vt sweep. The estimator takes the nodes as a
mixture (config key `vt_nodes`: E[T] and Var T by the laws of total
expectation and variance), and so does the tile Monte Carlo, whose samples
are stratified on the same nodes. The combined library's mc section gives
the pfet latch no process parameters, so it takes none.

Figures (run bitcell-20261224T171925Z-vm-5568, reports/bitcell_tt_025C_1v80.md):

| state | nominal (pW) | MC mean, die-wide Vt (pW) | MC sigma (pW) | MC mean at z = 0 | L-only MC mean | fitted form mean (vs L-only) |
|---|---:|---:|---:|---:|---:|---:|
| q0 | 1.187 | 2.326 | 2.403 | 1.869 | 1.200 | 1.199 (-0.12%) |
| q1 | 1.187 | 2.321 | 2.398 | 1.865 | 1.200 | 1.199 (-0.12%) |

A 16 x 16 tile by the O(n) form: mean 595 pW, sigma 432 pW (D2D share 0.5,
Dmax 100 um), of which the die-wide threshold makes nearly all. The same
1000 samples with the die-wide threshold drawn at random a sample
(field::vt_draw) score the quadrature: their mean lies 0.96 standard
errors under it in each state, their sigma 12% and 13% under it (a score,
not a gate; the spread is skewed, so a sigma of 1000 samples varies
widely).

## The tile Monte Carlo (A2) and the kit's own sampling

    bin/skleakmap tile [--rows 16 --cols 16 --samples 200 --seed 4] [--publish]
    bin/skleakmap compare a2                      # A2 and the kit-sampling check again from the last tile run, with the estimator as it is

A 16 x 16 array of the bitcell (sites from its layout box) with a seeded
half-ones pattern: the nominal tile against the bitcell's per-state sum
(A1 on the tile), then for each Dmax of config/variation.tcl (20 and 500
um) 200 samples, one deck each, with one L shift a cell from the project's
field (lib/skleakmap/field.tcl), one Vt shift a device from the kit's
mismatch and the die-wide shift of the sample's node (14, 49, 75, 49 and
13 samples at the 5 nodes), in the fast exact device form
(lib/skleakmap/fastform.tcl). A2: Monte Carlo mean within 5%, sigma and
sigma given the die-wide threshold within 15% of the O(n) estimate. The
slope of each sample's total on its L part (the sum of its cells'
conditional means) is reported; 1 is expected.

The second simulation: the kit's own process sampling (its mc section,
1000 seeds, one cell in each state, since a sample is one process point
for every device; two whole tiles at the first seeds equal the cells' sum)
against the estimator's figure of the same variation (die-wide threshold
and L, no mismatch), by A2's bounds.

Run tile-20261224T171952Z-vm-6115 (reports/tile_tt_025C_1v80.md):

| check | Monte Carlo mean (pW) | sigma (pW) | estimate mean | estimate sigma | mean error | sigma error | given the die-wide Vt | slope on the L part |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| A2, Dmax 20 um | 591.8 | 435.0 | 594.9 | 429.7 | -0.51% | +1.23% | -1.88% | 1.000 +- 0.027 |
| A2, Dmax 500 um | 588.0 | 431.1 | 594.9 | 432.9 | -1.15% | -0.42% | -7.71% | 1.001 +- 0.022 |
| the kit's mc section | 372.2 | 245.0 | 375.0 | 251.6 | -0.75% | -2.63% | | |

## The SRAM macro: direct runs by hold and release

    bin/skleakmap macro survey [--publish]       # the macros installed, the smallest-macro rule, census, mode pins, names read
    bin/skleakmap macro direct [--full] [--publish]   # the macro's gmin study and direct runs (macro model runs them too)
    bin/skleakmap macro form [--full] [--publish]     # the cut form of a run against the present form (CI check, or the named run)

The rule (fewest devices, then least LEF area) picks
sram_1rw1r_32_256_8_sky130 (126,738 devices; reports/macro_survey.md). Its
power pins (vdd, gnd), mode pins (csb0, web0, csb1), clocks and word width
are read from its shipped Liberty; its bitcell, the bitcell's replica and
dummy, and its flop (dff) are found in the census by their latches. The
netlist is the kit's own, hierarchy unchanged, with two changes made in
the generated copy only: the ground net gnd is renamed skl_gnd in every
subckt, so that a source measures it (ngspice reads a net named gnd as
node 0), and every device call is in the fast exact form, where the
bitcell's calls of the kit alias sky130_fd_pr__special_pfet_pass take the
card of sky130_fd_pr__special_pfet_latch that the alias calls (ngspice 45
refuses the alias as the kit ships it; tests/pfet_pass.test).

One transient deck a mode and data pattern (decks/macro.sp). Every
storage node (bitcell Q and Q_bar at the pattern, flop latches at the
level their data and clock give) is tied by a switch to a hold source, and
every net that no device drives in the mode is tied to VDD, its precharged
level, when it gates a device or is a bitline; a latch the mode closes (an
enabled sense amplifier) is held at what it sensed. Which nets those are
is found at switch level from the netlist and the mode
(lib/skleakmap/levels.tcl), so the replica bitline of a port that is
active with its clock low is left to the replica cell that drives it. The
switches open at 1 ns and the run goes on to 70 ns; the supply current at
40 and 60 ns must agree within 1e-3 (the step that lands on the stop time
reads a current a few percent off at -20 C, so no reading is taken
there), and every flop, the control nets
(cs, cs_bar, we, we_bar) and 129 bitcells (258 nodes) are read back at the
end. A mode is every combination of the mode pins, each clock at 0 and 1,
and the data patterns zero and alternating (64 runs); address pins at 0,
din at the word's own data, every wmask bit at 1. The macro has its own
gmin study (standby, 1e-12 to 1e-17). A run whose deck and netlist are
unchanged comes from the run cache, with its in-situ levels.

CI runs the configured gmin (config/macro.tcl names the run whose whole
study chose it) and the next tenfold step in standby, and fails when they
differ by 0.5% or more. It then runs a fixed sample of 15 modes (the 8
combinations of the mode pins with the clocks low and the alternating
pattern, then standby at the 7 other clock and pattern combinations: the
first 15 of macro::mode_order). `--full` runs the whole gmin study, all 64
modes, the drift of standby to 100 us and its long-time level.

Every whole-macro run takes the form config/macro.tcl names. The present
form limits the transient's internal step to 0.1 ns and prints every
reading. The cut form limits it to 10 ns; its in-situ runs save every node
in insitu.raw and take every reading from that file, and its other runs
save only the vectors they read. `macro form --full` is the named run that
compares the two forms at the CI modes at -40 and 125 C
(reports/macro_form_tt_025C_1v80.md), and `macro form` is its CI check: the
cut form at the first two points against the data file beside that
report, ending in MACRO-FORM PASS or MACRO-FORM FAIL. The check fails as
stale when the present form's deck or the netlist no longer hashes as the
data says.

The supply current of a whole-macro run is taken by KCL, as the current
ground returns less what the pins and hold rails deliver, and the power and
the settle check use it. The vdd source's own reading is kept beside it in
the reports. At -40 C that reading moves with the largest step while the
ground current does not: in the step scan of run
macro-form-20261224T034926Z-vm, standby reads 2.22 to 2.56 nA from the vdd
source over steps of 0.1 to 10 ns and 2.5005 to 2.5009 nA from ground. The
difference is the sum of the source currents (up to 3e-10 A in magnitude),
which stands in every form.

With this reading, run macro-form-20261224T045254Z-vm re-read the 153 kept
runs of runs macro-form-20261224T015443Z-vm and
macro-form-20261224T034926Z-vm and found the cut form within the limits at
all 30 points:

| T (C) | worst supply difference | worst ground difference | worst vdd reading difference (not judged) | worst read-back node |
|---:|---:|---:|---:|---:|
| -40 | 0.0136% | 0.0138% | 15.1% | 21 pV |
| 125 | 0.0092% | 0.0080% | 0.0099% | 23 nV |

Gear passes too (0.012% at -40 C). Every whole-macro run therefore takes
the cut form.

Figures (run macro-model-20261224T083827Z-vm-2307, `macro model --full`,
which made its direct runs through the same code as `macro direct`;
reports/macro_direct_tt_025C_1v80.md): the macro's gmin study chooses
1e-14 (0.299% to 1e-15; 1e-12 reads 29% high). Every one of the 94 runs
(the gmin study, 64 modes and 24 A1 runs) reads back, and the supply
currents at 40 and 60 ns agree within 9.2e-5. The per-combination
figures are in the model's section below.

The standby definitions were compared once, in run
macro-direct-20261223T060739Z-vm (`macro direct --full`, the present form,
gmin 1e-14, the supply read from the vdd source, runs stopped at 60 ns);
its report is reports/macro_direct_tt_025C_1v80.md as of commit c15d32f.

Standby in the two definitions (clocks low, alternating pattern, gmin 1e-14):

| definition | supply current |
|---|---:|
| quasi-static after a precharge (the level the macro Liberty carries) | 0.353 uA |
| the same run on to 100 us | 0.355 uA (+0.6%) |
| long-time level at gmin 1e-14, floating nets from VDD, 10 s | 16.3 uA |
| long-time level at gmin 1e-14, floating nets from ground, 10 s | 17.2 uA |

The macro Liberty carries the quasi-static level, which a deselected
macro leaves within milliseconds. While a port is deselected its
precharge does not run, so its replica bit line (rbl_bl0, rbl_bl1)
floats; it settles by leakage within about 10 ms, and the first inverter
of the port's delay chain, whose input it is, then conducts. The run to
100 us ends before the replica bit lines move. In standby the settled
supply is several times the Liberty's value, so the written Liberty fails
A1 there (signoff/pending brief:macro-long-time). That level comes from a
10 s run at gmin 1e-18 from a ramped supply, outside the project's runs,
in which both ports selected with the clocks low stayed at the Liberty's
value; no run of the project has measured a settled level, and the other
modes with a port deselected were not run to theirs. The long-time
figures above ran at gmin 1e-14, which the quasi-static study chose, and
at that gmin the level is not settled in gmin; they are reported, not
used. Against the shipped Liberty's one constant (9.512 uW at every
corner) the model's 0.665 to 0.694 uW is -93%; A4 is not built
(signoff/pending brief:a4).

## The SRAM macro's leakage model and its Liberty

    bin/skleakmap macro model [--full] [--publish]   # direct runs, in-situ states, leaf decks, A1, array item, candidate Liberty
    bin/skleakmap compare macro-a1                   # the scan, A1 and the array item against signoff/pending
    bin/skleakmap compare macro-liberty              # the Liberty read back against the direct runs of each when
    bin/skleakmap compare macro-opensta              # OpenSTA report_power under set_case_analysis against the same runs

The model of a mode is the sum over the macro's leaf kinds and their
in-situ states of count x leakage. The in-situ states come from the mode's
direct run: its deck saves every node and writes the levels at the end
(insitu.raw), and each leaf instance's ports and internal nets are read
there. Instances of one kind whose levels agree to 1e-3 of VDD are one
state, so a bitcell storing 0 and one storing 1 are two states. Each
state is a leaf deck (decks/held.sp): the kind's subckt with every port
held at its in-situ share of VDD and its internal nets started from their
in-situ levels, one `op` per bias point. A state's leakage is the V x I of
its supply and of every port on a net that a device drives; ports on the
macro's own pins and on nets held floating until the release are held but
not counted, because the macro's figure is its supply's alone. Between
grid points ln(leakage) of each state is interpolated bilinearly, against
VDD and T or against VDD and 1/T (T in kelvin, the Arrhenius form of
subthreshold leakage), and a mode is the sum.

The leaf decks run at their own gmin, the largest whose tenfold decrease
moves the standby total by under 0.5% at every grid point. The macro's gmin
at the corner (1e-14) adds tens of percent at -40 C, where the leakage is a
hundred times smaller. The whole-macro runs of A1 use the leaf gmin too.
`--full` runs the whole leaf study; CI runs the configured leaf gmin
(config/macro.tcl leaf_gmin, with the run whose whole study chose it) and
its tenfold step, and fails when they differ by 0.5% or more.

The grid is chosen in every run by the grid rule (lib/skleakmap/grid.tcl,
settings in config/macro.tcl), from the scan alone and never from A1:

- It starts from the plan's grid, VDD 1.60, 1.70, 1.80, 1.90, 1.95 V and
  T -40, 0, 25, 60, 100, 125 C.
- The scan runs the leaf decks every 5 C between the grid temperatures at
  1.65, 1.75 and 1.93 V and at the midpoint of every other VDD interval,
  at the grid VDDs (only T off the grid) and at the grid temperatures
  (only VDD off the grid). Each written combination's total and each of
  its states must be within 5% of its leaf decks or 10 pA x VDD.
- An interval that misses is split on the axis that misses, at its
  midpoint, or at the third away from a held-out value that the midpoint
  would leave nearer to the grid than a quarter of its new interval. No
  held-out VDD or temperature is ever added, and no interval is made
  shorter than 0.0125 V or 5 C. A state that still misses fails
  `compare macro-a1` by name.
- The rule runs for both temperature axes on the same leaf decks, and the
  axis that meets the bound with fewer grid points is kept.

A1 compares the model with whole-macro direct runs, at their
quasi-static level, at the held-out points (1.65 V, -20 C), (1.85 V,
42 C) and (1.93 V, 112 C), off the grid in both axes, within 5% or
10 pA x VDD. (1.75 V, 40 C) is no longer held out, because an earlier
grid was extended after an A1 miss there. In CI each of the 8
combinations of the mode pins runs at one held-out point
(combination k at point k modulo 3, config/macro.tcl a1_ci_held_out);
`--full` runs the 64 modes and every combination at all three points.
Each combination also has a whole-macro run at its worst scan point, the
scan point where the model of its total is farthest from the leaf decks,
held to the same bound. A combination that misses anywhere is left out of
the Liberty and must stand in signoff/pending as brief:macro-a1:PINS. The
array item compares each bitcell state of the standby runs of both data
patterns with a 16 x 16 tile of the kit's cells in that state at the
held-out points, both scaled to the array's 8,192 cells so that the 5%
bound governs; F1 is judged there, because the array is under 1% of the
macro.

The candidate Liberty (build/macro/tt_025C_1v80/) takes its header, pins,
buses and pg_pins from the kit's macro Liberty of the corner (a shipped
bus with no port in the netlist, wmask1, is left out and said so), its
area from the LEF, and carries cell_leakage_power and one leakage_power
per combination of csb0, web0 and csb1 with `when` and related_pg_pin
vdd. Each value is the mean of the model over the combination's runs at
the corner, said in its comment with its A1 result at the quasi-static
level. No timing or power table is copied. No macro Liberty is released
while A4 stands in signoff/pending (its reference is one constant at
every corner). signoff/macro/macro_candidate.toml is its signoff
configuration, on the
netlist the model was built from (build/tt_025C_1v80/sram_1rw1r_32_256_8_sky130.sp);
signoff/hd_cells_candidate.toml plants F1 (caught by `compare macro-a1`),
F4 (by `compare macro-liberty`) and F5 (by `compare macro-opensta`).

Figures (run macro-model-20261224T083827Z-vm-2307, `--full`;
reports/macro_model_tt_025C_1v80.md, reports/macro_scan_totals_tt_025C_1v80.csv
and the Liberty sample in liberty/): 195 in-situ states of the 39 leaf
kinds over the 64 modes. The whole leaf gmin study chooses 1e-17 (1e-14
moves the standby total by 67% at 1.60 V, -40 C; 1e-17 by 0.071%). The
grid rule keeps ln(leakage) bilinear in VDD and T on T -40, -33.34,
-26.67, -13.34, 0, 12.5, 25, 36.67, 48.33, 60, 80, 100, 125 C, and the
scan passes at all 294 points (every total within -1.85%, every state
within its bound). Each combination's figure is the mean over its 8 runs
(both levels of each clock, both patterns):

| csb0 | csb1 | web0 | model | direct run | difference | A1 at the 3 held-out points | A1 at the worst scan point |
|---|---|---|---:|---:|---:|---|---:|
| 0 | 0 | 0 | 0.694 uW | 0.697 uW | -0.36% | -1.63% to -0.88% | -1.96% |
| 0 | 0 | 1 | 0.691 uW | 0.693 uW | -0.36% | -1.63% to -0.89% | -1.97% |
| 0 | 1 | 0 | 0.681 uW | 0.683 uW | -0.34% | -1.60% to -0.84% | -1.93% |
| 0 | 1 | 1 | 0.678 uW | 0.680 uW | -0.34% | -1.61% to -0.71% | -1.94% |
| 1 | 0 | 0 | 0.679 uW | 0.681 uW | -0.36% | -1.59% to -0.87% | -1.91% |
| 1 | 0 | 1 | 0.678 uW | 0.680 uW | -0.36% | -1.59% to -0.87% | -1.91% |
| 1 | 1 | 0 | 0.666 uW | 0.668 uW | -0.34% | -1.56% to -0.88% | -1.88% |
| 1 | 1 | 1 | 0.665 uW | 0.667 uW | -0.34% | -1.56% to -0.88% | -1.88% |

The worst scan point of every combination is 1.65 V, 70 C, where the
model is -1.85% to -1.84% from its leaf decks. The array item
is within -1.62% to +0.58% on both patterns. The candidate Liberty reads
back, and reads in OpenSTA, within -0.363% to -0.335% of the direct runs.
In standby the wordline drivers carry 317 nW of the 633 nW of the clocks
low and alternating run, the decoders 159 nW, the flops 71 nW and the
array 2.3 nW. A first `--full` run (macro-model-20261224T073648Z-vm-8579)
missed the scan by -100% at three cold points: a dff with its clock high,
started from its 1.8 V levels at 1.70 V, settled in its other latch state
and drew 0.78 mW against its held output. Held decks now start every op
from their nodesets at the lowest VDD of their points and read back every
internal net that sat at a rail, failing a state that moved them by half
of VDD in sum (tests/insitu.test 5.1 to 5.5).

signoff on the macro Liberty (signoff/macro/macro_candidate.toml, run by
hand): liberty passes in 5 s, logic and arcs end in ERROR after 30
minutes, because its logic transient of the whole macro does not finish.
The read-back and OpenSTA checks stand in, and signoff/pending holds
'tool:' rows for the two checks.

## The SRAM macro's regions from its layout

    bin/skleakmap macro regions [--publish]      # regions from the kit's GDS, against the census, beside the model's leakage per block

The kit's GDS of the chosen macro is read with the KLayout Python module
(lib/skleakmap/macro/leaves.py): every placed instance of each leaf kind,
with its box. Each leaf goes to a block of the macro model's breakdown
(config/macro.tcl blocks), and a region is a block under one instance of
the cell its rule matches, its box the union of its leaves' boxes; a block
cell drawn flat (the read port's control logic) is a region of its own
box. The layout's leaves are counted against the netlist's census, and
each block's area is set beside its standby leakage in the last macro
model run. `macro sigma` (next section) takes its regions from the same
reading.

Run macro-regions-20261224T165548Z-vm-28058 (reports/macro_regions_tt_025C_1v80.md,
leakage from run macro-model-20261224T165007Z-vm-25302, the CI sample):

| block | share of the outline | share of the standby leakage |
|---|---:|---:|
| array | 30.3% | 0.4% |
| wordline drivers | 6.0% | 47.8% |
| decoders | 9.9% | 24.0% |
| flops | 1.4% | 13.3% |
| sense amps | 2.6% | 6.4% |
| control | 2.7% | 6.0% |

Blocks that cover 23% of the outline, beside the array, carry 95% of the
standby leakage, which is why one rectangle with one random gate a site
(issue 7, case 3) understates the WID variance.

## The SRAM macro's leakage sigma

    bin/skleakmap macro sigma [--publish]        # mean and sigma per mode from the model's in-situ states, by region

Each in-situ state of the last `macro model` run (build/macro/CORNER/
states.tcl) is run again in its leaf deck under variation, every copy in
a subckt of its own: each device moved in vth0 by its own mismatch draw
(BSIM4 `delvto`, the kit's tt_mm sigma of its geometry), and each family
moved in Leff to the nodes of a Gauss-Hermite rule of the die's dL, with
the kit's die-wide vth0 at its own nodes where the kit's mc section gives
one. A state's mean, sigma and conditional mean E[X | dL] come from
those copies. The regions of the kit's layout (`macro regions`) take
their blocks' states, and the estimator by region gives each region its
own random gate and every pair of regions its cross-covariance
(estimator::regions_estimate). The estimate is checked against the same
variance with every leaf at its own place, each pair of leaves by its own
distance (lib/skleakmap/macro/pairs.py), and against a Monte Carlo of the
field of L alone at the leaves' places (lib/skleakmap/macro/field_mc.py:
the Cholesky factor of the spherical correlation of all 10,254 leaves,
each leaf adding its region's conditional mean), limit 2% each. The side
file beside
the Liberty, liberty/<lib>.sigma.json, holds per mode the mean and its
standard error, sigma, its D2D and WID parts, n, W, H, Dmax, the D2D share and the regions; neither
OpenSTA nor Yosys reads it, and sigma::read_side reads it back. The run is
not part of CI (brief:ci-plan).

Run macro-sigma-20261225T011848Z-vm-9823 (reports/macro_sigma_tt_025C_1v80.md, the
states of run macro-model-20261224T231736Z-vm-6414, 40 mismatch draws a
state at each of 5 L nodes and 5 die-wide vth0 nodes, 100,586 copies in
1,043 decks, run by macro-sigma-20261224T235248Z-vm-10611 in 530 core-s of
ngspice and read from the run cache; that run took 11.7 min with 6
workers; the publishing run's process peaked at 4.2 GB resident, by
/usr/bin/time -v):

| mode (clocks low, alternating pattern) | nominal (nW) | mean (nW) | the mean's standard error (nW) | sigma (nW) | D2D sigma (nW) | WID sigma (nW) | by region against the leaves |
|---|---:|---:|---:|---:|---:|---:|---:|
| csb0=0 csb1=0 web0=0 | 695.4 | 871.4 | 10.8 | 418.8 | 400.1 | 123.8 | -0.53% |
| csb0=0 csb1=1 web0=1 | 653.6 | 819.3 | 9.4 | 413.4 | 394.6 | 123.1 | -0.55% |
| csb0=1 csb1=1 web0=1 | 633.2 | 795.6 | 9.5 | 406.5 | 387.6 | 122.8 | -0.57% |

The report has all eight modes: means 795.6 to 871.4 nW, sigmas 406.5 to
419.9 nW, the check by leaf pairs -0.53% to -0.57%. The field Monte
Carlo (20,000 draws, first mode, middle die-wide node, 296 s) gives
-0.35% against the estimate's D2D and WID variance; the WID part alone is
14,439 nW^2 by region against 15,286 nW^2 at the leaves' places (-5.5%),
the D2D part carrying 92% of the variance. The die-to-die
part dominates: the periphery's nfet_01v8 and pfet_01v8 move with the
field of L (the kit's process sigma of Leff, 3 nm, half its variance die
to die) and their subthreshold leakage is exponential in it, so the mean
stands 25% above the nominal, 16 to 18 times the mean's standard error
from the draws. What the kit
does not give is listed by geometry in the report and in
signoff/pending brief:variation: the special_nfet_01v8 is not in the mc
section, the pfet latch lacks its process vth0, and the latch's l 0.08 bin
has no vth0 mismatch term. The side file's playback by whole-macro Monte
Carlo is not built (brief:sigma-side-file).

## Layout

    bin/skleakmap       command line, one verb per job
    bin/setup           installs and checks what the project needs
    lib/skleakmap/      the Tcl package, one file per part
    lib/skleakmap/macro/  the macro by stage: survey, direct runs, form check, in-situ
                        states, model, A1 and the array item, Liberty, regions
                        (leaves.py reads the layout with KLayout), sigma (pairs.py
                        sums the leaf pairs, field_mc.py samples the field, both
                        with NumPy)
    decks/              SPICE deck templates, filled by deck.tcl; a template's
                        card forms follow its deck as parts, each after a `*@ NAME` line
    config/             settings as Tcl dicts
    liberty/ reports/   committed samples and short reports, each naming its run
    signoff/            signoff configurations (signoff/macro/: run by hand, not by CI) and signoff/pending
    tests/              tcltest files, cases/ (inputs written for the tests), fixtures/
                        (files taken from elsewhere), faults/*.patch, misses.txt
    doc/design_review.rst  the review table: each finding, its severity, the fix and the test or run
    build/              not committed: run folders, decks, logs
