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
whole-macro runs. The plan goes on to its sigma under process variation
(the random-gate estimator with within-die correlation) and early leakage
estimates for logic blocks; what
is not built yet is listed, row by row, in signoff/pending.

## Two commands

On a fresh Debian machine with the sky130A kit under `$PDK_ROOT` (default
/opt/pdk), ngspice 45, Yosys, OpenSTA and `signoff` on the PATH:

    bin/setup && bin/skleakmap cells        # the main job: default cells, tt_025C_1v80
    bin/setup && tclsh tests/all.tcl        # the tests

`bin/setup` installs the Debian packages it needs (tcl, tcllib, tclx8.4)
with apt-get and checks tclsh 8.6, ngspice 45, Yosys, OpenSTA, the kit and
`signoff`; it stops with a message naming what is missing.

CI is `.ci/run`: set-up, the tests, the main job, the project's own checks,
`signoff run` on each signoff/*.toml, then it prints signoff/pending.

## Tools the project needs

- tclsh 8.6 with tcltest, tcllib and Tclx (Debian packages `tcl`, `tcllib`,
  `tclx8.4`; Tclx gives the command line its signal handling).
- ngspice 45 (the batch simulator of every figure).
- Yosys (maps the UC2 design to the kit's cells for its cell usage).
- OpenSTA (`sta`; reads the written Liberty in the case check).
- sha256sum (GNU coreutils; names the macro's kept runs).
- the sky130A process kit (`$PDK_ROOT/sky130A`).
- `signoff`, the project's sign-off command (`signoff help`). Its last
  line is the verdict: only a last line of **SIGNOFF PASS** is signed off.
  SIGNOFF OPEN means that everything that failed stands in signoff/pending;
  it is not a sign-off.

## Command line

`bin/skleakmap help` lists the verbs and `bin/skleakmap help VERB` (or
`VERB --help`) describes one; both come from the verb table in
lib/skleakmap/cli.tcl. `--jobs N` sets how many ngspice runs go at once
(default: the cores this process may run on). A mistake names the word
that was wrong and, where there is one, the nearest word it could have
been. A cell that is not in the library names the Liberty that was
searched and its close matches; a cell of a library that is not installed
says so. ngspice, Yosys, OpenSTA and the kit are checked before anything
is started.

| exit | meaning |
|---:|---|
| 0 | the run passed every step |
| 1 | a run or check failed, or the tool refused an input (one line on stderr) |
| 2 | usage error |
| 130 | interrupted (SIGINT or SIGTERM) |

A run writes only in its own folder, build/<verb>/<corner>.<run id>/.
When every step has passed, the link build/<verb>/<corner> is switched to
that folder in one rename and the folder it named before is removed. A
failed run leaves the link and the previous output as they were and keeps
its own folder for its logs until the next run of that output. An
interrupt ends the run's ngspice processes by their pids and removes the
run's folder. A lock file build/<verb>/<corner>.lock keeps a
second run off the same output: the refusal names the holder's run id and
pid. A lock whose process is gone is taken over, and a garbled one is
refused. `--publish` copies from the folder the link names. A cells run
with cells named on the command line has an output of its own,
build/cells/<corner>-named, so that a check of a few cells leaves the
library of the whole list in place; `--output NAME` names another.

## The main job: `bin/skleakmap cells`

    bin/skleakmap cells [CELL ...] [--corner tt_025C_1v80] [--jobs N] [--publish]

The cells: those config/cells.tcl names from the brief (sky130_fd_sc_hd__
clkinv_8, a2bb2o_1, mux2i_2, fa_1, sdfxtp_1, ebufn_4), then every kind of
the UC2 design's cell usage: Yosys maps designs/acc8.v (an 8-bit
accumulator with a small ALU) to the kit's hd cells with synth/stat.ys
and `stat -json` counts them (reports/uc2_histogram_acc8.md). Cells named
on the command line replace the whole list. Corner tt_025C_1v80 (model
section tt of libs.tech/combined, 1.80 V, 25 C), the kit's own SPICE
netlist of each cell:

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

## Results so far (run cells-20261223T095057Z-vm)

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

The overall median over the 64 written states is 17.7%. The kit's numbers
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
shifts through wrapper subckts; config/variation.tcl holds the D2D share
of the L variance and the correlation range Dmax, both assumptions.

Figures (run bitcell-20261222T211036Z-vm, reports/bitcell_tt_025C_1v80.md): the
bitcell draws 1.19 pW in each stored state (bitlines held at VDD); under
the kit's Vt mismatch and process L its Monte Carlo mean (1000 samples) is
1.87 pW and its sigma 1.05 pW; the fitted form of the paper's section 2.1
is within 0.2% of the L-only Monte Carlo in mean and 1.6% in sigma. A
16 x 16 tile by the O(n) form: mean 478 pW, sigma 43.1 pW (D2D share 0.5,
Dmax 100 um).

## The tile Monte Carlo (A2)

    bin/skleakmap tile [--rows 16 --cols 16 --samples 200 --seed 4] [--publish]
    bin/skleakmap compare a2                      # A2 again from the last tile run, with the estimator as it is

A 16 x 16 array of the bitcell (sites from its layout box) with a seeded
half-ones pattern: the nominal tile against the bitcell's per-state sum
(A1 on the tile), then for each Dmax of config/variation.tcl (20 and 500
um) 200 samples, one deck each, with one L shift a cell from the project's
field (lib/skleakmap/field.tcl) and one Vt shift a device from the kit's
mismatch, in the fast exact device form (lib/skleakmap/fastform.tcl).
A2: Monte Carlo mean within 5% and sigma within 15% of the O(n) estimate.
Run tile-20261222T212920Z-vm (reports/tile_tt_025C_1v80.md): Dmax 20 um,
mean -0.24%, sigma +10.5%; Dmax 500 um, mean -0.29%, sigma +5.2%; 401
decks in 155 s wall.

## The SRAM macro: direct runs by hold and release

    bin/skleakmap macro survey [--publish]       # the macros installed, the smallest-macro rule, census, mode pins, names read
    bin/skleakmap macro direct [--full] [--publish]   # the macro's gmin study and direct runs (macro model runs them too)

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
gmin study (standby, 1e-12 to 1e-17). Runs are kept in build/macro/runs/
by the hash of their deck and netlist and are read back, not run again.

CI runs the gmin study and a fixed sample of 15 runs (the 8 combinations
of the mode pins with the clocks low and the alternating pattern, standby
at the 7 other clock and pattern combinations); `--full` runs all 64, the
drift of standby to 100 us and its long-time level.

Figures (runs of run macro-direct-20261223T060739Z-vm, `--full`, 88 min on
8 cores, made when the runs stopped at 60 ns; its report is
reports/macro_direct_tt_025C_1v80.md as of commit c15d32f, and the file now
holds the CI sample of run macro-model-20261223T172954Z-vm): the macro's gmin study
chooses 1e-14 (0.35% to 1e-15; 1e-12 reads 33% high). Every run reads
back, and the 70 runs read at 40 and 60 ns settle within 1e-3 (the
greatest ratio 9.7e-4). Leakage per combination of the
mode pins, over both clock levels of each clock and both patterns (8 runs
each):

| csb0 | csb1 | web0 | mean | least | greatest |
|---|---|---|---:|---:|---:|
| 0 | 0 | 0 | 0.697 uW | 0.679 uW | 0.722 uW |
| 0 | 0 | 1 | 0.693 uW | 0.665 uW | 0.720 uW |
| 0 | 1 | 0 | 0.683 uW | 0.669 uW | 0.701 uW |
| 0 | 1 | 1 | 0.680 uW | 0.656 uW | 0.700 uW |
| 1 | 0 | 0 | 0.681 uW | 0.646 uW | 0.720 uW |
| 1 | 0 | 1 | 0.680 uW | 0.645 uW | 0.719 uW |
| 1 | 1 | 0 | 0.668 uW | 0.637 uW | 0.699 uW |
| 1 | 1 | 1 | 0.667 uW | 0.636 uW | 0.698 uW |

Standby in the two definitions (clocks low, alternating pattern):

| definition | supply current |
|---|---:|
| quasi-static after a precharge (the figure a macro Liberty will carry) | 0.353 uA |
| the same run on to 100 us | 0.355 uA (+0.6%) |
| long-time level, floating nets from VDD, 10 s | 16.3 uA |
| long-time level, floating nets from ground, 10 s | 17.2 uA |

The long-time level is not unique (the two starts end 5.3% apart, over the
0.5% the study allows), so it is reported, not used. Against the shipped
Liberty's one constant (9.512 uW at every corner) the quasi-static standby
power (0.636 uW) is -93%; A4 is not built (signoff/pending brief:a4).

## The SRAM macro's leakage model and its Liberty

    bin/skleakmap macro model [--full] [--publish]   # direct runs, in-situ states, leaf decks, A1, array item, candidate Liberty
    bin/skleakmap compare macro-a1                   # A1 and the array item against signoff/pending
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
in-situ levels, one `op` per point of the bias grid (VDD 1.60, 1.70, 1.80,
1.90, 1.95 V; T -40, -15, 0, 15, 25, 35, 50, 60, 80, 100, 125 C). A
state's leakage is the V x I of its supply and of every port on a net that
a device drives; ports on the macro's own pins and on nets held floating
until the release are held but not counted, because the macro's figure is
its supply's alone. Between grid points ln(leakage) of each state is
interpolated bilinearly against VDD and T, and a mode is the sum.

Two settings differ from the macro's direct study:

- The leaf decks run at their own gmin, the largest whose tenfold decrease
  moves the standby total by under 0.5% at every grid point. The macro's
  gmin at the corner (1e-14) adds tens of percent at -40 C, where the
  leakage is a hundred times smaller. The A1 runs use the leaf gmin too.
- The grid holds five temperatures more than the plan's six, because on
  the six alone ln(leakage) interpolated linearly in T misses A1 at 40 C
  (the report's scan gives both grids' errors at the held-out points).

A1 compares the model with whole-macro direct runs at (1.65 V, -20 C),
(1.75 V, 40 C) and (1.93 V, 112 C), off the grid in both axes and in its
first and last intervals, within 5% or 10 pA x VDD. A combination of the
mode pins that misses at any point is left out of the Liberty and must
stand in signoff/pending as brief:macro-a1:PINS. The array item compares
each bitcell state of the standby runs of both data patterns with a
16 x 16 tile of the kit's cells in that state at the same points; F1 is
judged there, because the array is under 1% of the macro. CI runs A1 for
standby, a read and a write of port 0 on the fixed sample; `--full` runs
the 64 modes and A1 on all 8 combinations.

The candidate Liberty (build/macro/tt_025C_1v80/) takes its header, pins,
buses and pg_pins from the kit's macro Liberty of the corner (a shipped
bus with no port in the netlist, wmask1, is left out and said so), its
area from the LEF, and carries cell_leakage_power and one leakage_power
per combination of csb0, web0 and csb1 with `when` and related_pg_pin
vdd. Each value is the mean of the model over the combination's runs at
the corner, said in its comment with its A1 result. No timing or power
table is copied. No macro Liberty is released while A4 stands in
signoff/pending (its reference is one constant at every corner).
signoff/macro/macro_candidate.toml is its signoff configuration, on the
netlist the model was built from (build/tt_025C_1v80/sram_1rw1r_32_256_8_sky130.sp);
signoff/hd_cells_candidate.toml plants F1 (caught by `compare macro-a1`),
F4 (by `compare macro-liberty`) and F5 (by `compare macro-opensta`).

Figures (run macro-model-20261223T172954Z-vm, the CI sample; reports/macro_model_tt_025C_1v80.md
and the Liberty sample in liberty/): 194 in-situ states of the 39 leaf
kinds over 15 runs. The leaf decks' gmin is 1e-17 (1e-14 moves the
standby total by 67% at 1.60 V, -40 C). At the corner the model is 0.27%
to 0.44% under the direct runs (most of it the two gmins), and A1 holds
at every held-out point:

| mode (clocks low, alternating) | 1.65 V, -20 C | 1.75 V, 40 C | 1.93 V, 112 C |
|---|---:|---:|---:|
| standby (csb0=1 csb1=1 web0=1) | -0.92% | -1.28% | -1.56% |
| read of port 0 (csb0=0 web0=1) | +3.35% | -1.32% | -1.61% |
| write of port 0 (csb0=0 web0=0) | +1.95% | -1.30% | -1.60% |

The array item is within -1.62% to +1.08% on both patterns. Between grid
points the model of standby is within 5% except between -40 and -15 C,
where it reads up to 10.4% high at -30 C (a temperature-flat part of the
leakage meets the subthreshold rise in that interval). Per block in
standby the wordline drivers carry 317 nW of 633 nW, the decoders 159 nW,
the flops 71 nW and the array 2.3 nW.

| csb0 | web0 | csb1 | model | direct run |
|---|---|---|---:|---:|
| 0 | 0 | 0 | 0.695 uW | 0.698 uW |
| 0 | 1 | 0 | 0.674 uW | 0.677 uW |
| 0 | 0 | 1 | 0.675 uW | 0.677 uW |
| 0 | 1 | 1 | 0.654 uW | 0.655 uW |
| 1 | 0 | 0 | 0.655 uW | 0.657 uW |
| 1 | 1 | 0 | 0.653 uW | 0.656 uW |
| 1 | 0 | 1 | 0.634 uW | 0.636 uW |
| 1 | 1 | 1 | 0.633 uW | 0.635 uW |

signoff on the macro Liberty (signoff/macro/macro_candidate.toml, run by
hand): liberty passes in 5 s, logic and arcs end in ERROR after 30
minutes, because its logic transient of the whole macro does not finish.
The read-back and OpenSTA checks stand in, and signoff/pending holds
'tool:' rows for the two checks.

## Layout

    bin/skleakmap       command line, one verb per job
    bin/setup           installs and checks what the project needs
    lib/skleakmap/      the Tcl package, one file per part
    decks/              SPICE deck templates, filled by deck.tcl
    config/             settings as Tcl dicts
    liberty/ reports/   committed samples and short reports, each naming its run
    signoff/            signoff configurations (signoff/macro/: run by hand, not by CI) and signoff/pending
    tests/              tcltest files, cases/ (inputs written for the tests), fixtures/
                        (files taken from elsewhere), faults/*.patch, misses.txt
    doc/design_review.rst  the review table: each finding, its severity, the fix and the test or run
    build/              not committed: run folders, decks, logs
