Design review
=============

We keep one table for every finding of the reviews of the plan. A row
gives the failing case, its severity, the fix taken (or the reason there
is none yet) and the test or run that answers it. The rows come from four
sources, in this order:

- The first review (2026-12-22), findings 1 to 12 and its lesser findings.
  Three reviewers each hunted one kind of failure (O ordinary operation,
  L limits, errors and mode changes, B budgets). The review graded none of
  the twelve, so their rows give the reviewers' tags in place of a grade.
- The second reading of the plan and the specification (issue 7), cases 1
  to 5. It ran nothing and graded nothing, so each of its rows is marked
  case.
- The review of the changed plan (2026-12-23), findings 13 to 20. It read
  the macro's hold and release, its composition model, the gmin rule, the
  output folders and the A4 plan, and simulated nothing.
- Findings 21 to 23, which the runs of the macro Liberty issue gave.
- The review of the run cache, the two-core budget and the grid rule
  (2026-12-23), findings 24 to 30, and the review of the four repair
  issues, findings 31 to 38. Neither ran a simulation.
- The nine cases of bad input, interrupts and runs at once that a new
  user's trial of the landing 8d50d58 found (R1 to R10).
- Finding 39, which the runs of the macro sigma issue gave, and finding
  40, from a 10 s run of the macro outside the project's runs.

The first, third and the last two reviews are given in full in
../shared/design-review.md.
A row that is not built yet names the row of signoff/pending that keeps it
open.

.. list-table::
   :header-rows: 1
   :widths: 30 10 32 28

   * - Failing case
     - Severity
     - Fix (or the reason for none)
     - Test or run
   * - **1** One deck cannot hold two stored states. Each ``op`` restarts
       from the deck's nodesets, so a latch written to Q = 0 came back at
       1.8 V, and sdfxtp_1's Q states and the bitcell's Q-bar state would
       be measured in the wrong state.
     - ungraded (O1, L2)
     - One deck per stored-state assignment, with nodesets from a
       state-setting transient and every stored and railed node read back.
       This holds for the bitcell (Q = 0 and Q = 1, lib/skleakmap/bitcell.tcl)
       and for every flop of the cells run (characterise::stored_nodesets,
       decks/state_set.sp), such as sdfxtp_1's 32 states and dfxtp_1's 8.
     - tests/bitcell.test 2.2 to 2.4. tests/characterise.test 6.11 reads
       back dfxtp_1's two stored values, which differ in leakage, and fails
       a deck given the other value's nodesets. Runs
       bitcell-20261222T211036Z-vm and cells-20261223T000802Z-vm.
   * - **2** Macro modes never reach the macro. The mode, address, data and
       wmask pins pass through flops, and at a fixed clock level a latch
       holds whatever the ``op`` lands on (on control_logic_rw the internal
       cs and we matched the pins in 2 of 8 cases).
     - ungraded (O2, L1)
     - The macro's direct runs define a mode by its pins, its clock levels
       and every flop's registered value. Each flop latch is held by a
       switch at the level its data and clock give and then released, and
       every flop and the control nets cs, cs_bar, we and we_bar are read
       back at the end. A node at the wrong rail fails the run. The macro
       Liberty's modes come later (brief:uc1-macro).
     - tests/macro_run.test 1.6 (the flop's levels follow the data clocked
       in) and 3.1 (a node left at the other rail fails the read-back).
       Every run of macro-direct-20261223T060739Z-vm reads back.
   * - **3** Bitcell figures taken with bitlines held at VDD. In standby
       the precharge is off and the bitlines float, and one 128-row column
       gave 53.7 pA against 87.8 pA from held bitlines.
     - ungraded (O3)
     - Not built yet. The macro's bitcell figures are to come from an
       in-situ column slice per mode (issues 4 and 5).
     - None yet. The planned run sets the column slice against the same
       column inside a direct run, within the A1 bound.
   * - **4** F1 cannot fail A1 as first planned. Doubling one pull-down
       finger's L moved the off state by -3.4% to -4.5%, which the 10 pA
       floor hides at cell and tile scale.
     - ungraded (O4, L3)
     - F1 doubles the length of the Q-side pull-down (X1 and X2) of the
       bitcell the characteriser emits into its leaf decks, and is judged
       on the array item, whose figures are scaled to the array's 8,192
       cells so that 5% governs (finding 15). No bound moves.
     - signoff/hd_cells_candidate.toml fault F1_array_item
       (tests/faults/F1_bitcell_pulldown_length_doubled.patch): ``compare
       macro-a1`` must end MACRO-A1 FAIL; tests/macro_model.test 1.7 and
       1.8 (a 6% error hidden by the floor at the tile's scale misses at
       the array's).
   * - **5** A4 gates writing against a placeholder. The shipped 9.517 uW
       is OpenRAM's model of 1 nW a bitcell, where ngspice gives about
       0.7 uW.
     - ungraded (O5)
     - A4 stays a gate, as the specification makes it. It is not built
       yet because no macro Liberty exists (finding 14).
     - None yet. The A4 report with its histogram per state comes later
       (brief:a4).
   * - **6** A1's floor is above whole-cell leakage and the cold range is
       unchecked. At 1.75 V and 40 C clkinv_8 leaks 0.77 pA and nand2_1
       0.05 pA, and every held-out point was warm.
     - ungraded (L4)
     - In part. The gmin study runs from 1e-12 to 1e-19 at the corner's
       own temperature, each cell at its own gmin (finding 19); the -40 C
       corner is characterised with its own study in the corners issue
       (brief:corners-n40-125). The A1 report's columns and the held-out
       point (1.65 V, -20 C) come later (brief:a1).
     - reports/gmin_study_tt_025C_1v80.md (run cells-20261223T095057Z-vm),
       ``bin/skleakmap compare gmin`` and tests/characterise.test 5.x for
       the choice rule.
   * - **7** ebufn_4 with enable off depends on how Z is biased. A floating
       Z gave 3.3 pW, Z at VDD 3.8 pW and Z at 0 13.8 pW, of which 11 pW
       flowed into the Z source.
     - ungraded (L5)
     - With enable off, Z is held at 0 and at VDD in turn, the holding
       source's power is counted with the supplies' (case 2, which counts
       more than VPWR alone) and the mean is written, with the rule in the
       cell's comment. A floating Z is refused (characterise::point_result).
       The direct runs use the same rule. The side file's statement waits
       for the side file (brief:sigma-side-file).
     - tests/characterise.test 7.1 to 7.4. Run cells-20261223T000802Z-vm
       gives 8.81 pW for !A&TE_B, the mean of the two holds.
   * - **8** The macro's direct run cannot fit CI as the kit ships it.
       Bitcell arrays load as about N^2.4, the periphery's expansion took
       814 s and the whole macro over an hour.
     - ungraded (B1)
     - Device calls in the fast exact form, one resolved card a geometry
       with the hierarchy kept (lib/skleakmap/fastform.tcl). The whole
       8x1024 macro loads and runs one ``op`` in 77 s on one core (537 MB),
       and each of its direct runs takes 322 to 705 s. CI runs the sample
       of finding 13.
     - tests/fastform_macro.test compares the forms per geometry and
       corner, a listed miss at tt and ff by one rounding step on a pA off
       current (tests/misses.txt). tests/pfet_pass.test 3.1 compares the
       macro's 26 geometries at tt_025C_1v80. Run times are in
       reports/macro_direct_tt_025C_1v80.md.
   * - **9** Block Monte Carlo and periphery priced as the latch tile.
       Binned devices cost about 1 MB and 13 to 35 ms each, so eight
       parallel decks of the periphery would need about 45 GB.
     - ungraded (B2)
     - In part. The tile Monte Carlo runs in the fast exact form, one
       resolved card a device, and workers are bounded by free memory
       (pool::workers). The block and the periphery come later.
     - tests/fastform.test (the fast form equals the wrapper form within
       1e-6). Run tile-20261222T212920Z-vm ran 401 tile decks of 4,096
       devices in 155 s wall on 8 workers (reports/tile_tt_025C_1v80.md).
   * - **10** Per-cell Monte Carlo at one model load a sample. 200 samples
       of 4 s for every cell and corner would take hours.
     - ungraded (B3)
     - The bitcell Monte Carlo packs 100 samples a deck as 100 copies with
       their own sources.
     - Run bitcell-20261222T211036Z-vm ran 44 decks (gmin check, nominal,
       L sweep and 2 x 1000 samples a state) in 77.5 s of pool time
       (reports/bitcell_tt_025C_1v80.md).
   * - **11** signoff arcs on the macro times out at every corner. It runs
       transient trials and then three circuit copies, and the load alone
       passes 30 min.
     - ungraded (B4)
     - In part. F5 is planted on the cell library and caught by signoff
       arcs and by ``bin/skleakmap compare liberty``. The macro comes with
       issue 5 and later (brief:F5-macro).
     - signoff/hd_cells_candidate.toml with
       tests/faults/F5_leakage_unit_x1000.patch.
   * - **12** The O(n) estimator with per-pair quadrature takes hours, at
       K^2 cell-state pairs times the offsets times 0.081 ms.
     - ungraded (B5)
     - C(rho) is tabulated once a run and interpolated.
     - ``bin/skleakmap compare handworked`` and tests/estimator.test set
       the table against 2-D Simpson at rho 0.5071, 0.7333 and 0.9987.
       reports/estimator.md (run compare-estimator-20261222T205126Z-vm)
       gives the O(n) sum at n = 10^5 in 0.041 s, or 0.342 s with every
       offset interpolated. The time is reported and not tested.
   * - The polar form refuses Dmax above min(W, H). At Dmax 100 um on the
       49.9 x 31.6 um tile it was -40% off.
     - lesser
     - A3 lists every refused case.
     - ``bin/skleakmap compare a3`` lists four refused cases at 1.5 and 3
       times min(W, H). tests/estimator.test accepts Dmax = min(W, H) and
       refuses a Dmax just above it.
   * - OpenSTA keeps the last of two groups with one ``when``.
     - lesser
     - The writer refuses duplicates (liberty::format_cell).
     - tests/liberty.test.
   * - OpenSTA mixes unmatched cases.
     - lesser
     - In part. ``bin/skleakmap compare opensta`` holds every pin that a
       state's ``when`` names (set_case_analysis). The macro's mode pins
       come later (brief:opensta-check).
     - tests/compare.test 6.x. In CI on the written library, OpenSTA's
       report_power matches the direct run of each state of both cell
       libraries.
   * - The Liberty holds only corner values, so F4 and F5 must be checked
       against direct runs and never against the file itself.
     - lesser
     - F5 is caught by ``bin/skleakmap compare liberty`` and
       ``bin/skleakmap compare opensta``, which run each state afresh
       (decks/direct.sp). F4 comes later (brief:F4).
     - signoff/hd_cells_candidate.toml, faults F5_read_back and
       F5_opensta.
   * - ngspice falls back to a transient operating point and says so in a
       ``Note:`` line, which a deck with stored nodes must not pass.
     - lesser
     - The runner fails the run on that line (ngspice::fatal_line).
     - tests/ngspice.test.
   * - **Case 1** Die-wide threshold shifts are missing. Only the length
       variation has a die-wide (D2D) part, and since the estimator and its
       Monte Carlo reference share the omission, A2 and A7 cannot see it.
       A common 10 mV shift against n kT/q of about 36 mV moves
       subthreshold leakage by roughly 28%.
     - case
     - Holds for the plan, and fixed. Each family's vth0 in the kit's mc
       section is a polynomial of degree two in one process variable
       (bitcell::vt_d2d); the die-wide shift is taken at the 5 nodes of a
       Gauss-Hermite rule in that variable, in the bitcell's Monte Carlo
       (the same draws at every node), its conditional means, the
       estimator (config key ``vt_nodes``, a mixture by the laws of total
       expectation and variance) and the tile Monte Carlo (stratified on
       the nodes, A2 judging the sigma given the die-wide shift too). The
       conditional mean now comes from a grid of dL at each node's own Vt
       draws; the nominal-Vt sweep it replaces was 12% flatter in dL
       (b -9.74 against -11.06 per um at the middle node). The combined
       library's mc section gives the pfet latch no process parameters
       (finding 39), so it takes none.
     - tests/bitcell.test 7.1 to 7.6 and 8.1 (the shift at two sigma
       against the kit's own card, within 0.1%), tests/field.test 6.1 and
       6.2 (the random draw: common within a sample, independent between
       samples), tests/estimator.test
       11.1 to 11.3, tests/montecarlo.test 4.4, 6.1 to 6.4 and 7.1. Run
       tile-20261224T171952Z-vm-6115: A2 -0.51% and +1.23% in mean and
       sigma at Dmax 20 um, -1.15% and -0.42% at 500 um; the slope of the
       total on its L part 1.000 +- 0.027 and 1.001 +- 0.022; the kit's
       own sampling of the tile (1000 seeds) against the estimate -0.75% in
       mean and -2.63% in sigma.
   * - **Case 2** A disabled three-state output's pull-down leakage goes
       uncounted. With ebufn_4 disabled and Z at VDD, the off pull-down
       leaks from the source that holds Z, not from a supply pin. A short
       run (enable off, A low, tt, 25 C, gmin 1e-17) showed the Z source
       delivering 0.46 pA at Z = VDD and sinking 6.05 pA at Z = 0.
     - case
     - Holds for the plan, and fixed with finding 7. A disabled output is
       held at 0 and at VDD in turn, the holding source's power is counted
       with the supplies' and the mean is written. The direct runs use the
       same rule.
     - tests/characterise.test 7.1 to 7.4. Run cells-20261223T000802Z-vm
       gives ebufn_4 !A&TE_B 8.81 pW, the mean of the two holds.
   * - **Case 3** Macro sigma spreads the periphery over the array. One
       rectangle with one random gate per site puts the periphery's
       leakage, nearly all of standby, evenly over the outline. For a short
       correlation range the WID variance then comes out too small by about
       the ratio of the outline to the leaking area.
     - case
     - Holds for the plan, and fixed. The regions are built from the
       kit's GDS (bin/skleakmap macro regions): the array covers 30.3% of
       the outline and carries 0.4% of the standby leakage, the wordline
       drivers 6.0% and 47.8%, the decoders 9.9% and 24.0%. The estimate
       by region (estimator::regions_estimate) gives each region its own
       random gate and every pair of regions its cross-covariance, from
       each in-situ state's Monte Carlo in its leaf deck (bin/skleakmap
       macro sigma, every geometry's mismatch and process sigma read from
       the kit). It is checked against the same variance with every leaf
       at its own place, each pair of leaves by its own distance: -0.53%
       to -0.57% over the 8 modes, limit 2%, and against a Monte Carlo of
       the field alone at the leaves' places (field_mc.py, 20,000 draws):
       -0.35% on the first mode at the middle die-wide node. The sigma
       is not in CI (brief:ci-plan).
     - tests/macro_regions.test, tests/regions.test 1.1 to 1.6, 4.1 and
       4.2, tests/macro_sigma.test. Runs
       macro-regions-20261224T165548Z-vm-28058 and macro-sigma-20261225T011848Z-vm-9823.
   * - **Case 4** Known differences between cells are counted as variation.
       The diagonal term uses the spread of mean leakage across kinds and
       states, which is not random once the netlist and its states are
       known, so on a mixed block sigma comes out high (64 pA against
       50 pA in the case).
     - case
     - Holds for the plan. Not built yet (UC2 block).
     - None yet (brief:block-diagonal).
   * - **Case 5** A kit-median gate passes on an empty set. Leaving out
       every cell that misses the gate and then computing the gate on what
       is written lets it compare nothing and pass, and an undecided check
       is never a pass.
     - case
     - Holds, and it held for A5 already, since all four cells of the first
       issue missed A5 (run cells-20261222T184821Z-vm) and were left out.
       ``bin/skleakmap compare a5`` fails when the written library holds no
       cell, and ``bin/skleakmap compare liberty`` fails on a library with
       no leakage state. A4 takes the same rule (brief:a4).
     - Run cells-20261223T000802Z-vm also runs the kinds of the UC2
       design's cell usage and the brief's sdfxtp_1 and ebufn_4. Three of
       its 34 cells meet A5 and are written, so the gate judges 48 written
       states, and the 31 that miss stand in signoff/pending with their
       figures.
   * - **13** Macro runs overrun CI. 64 runs a bias point, three held-out
       points and a gmin study per corner would take 45 to 55 minutes on
       8 cores.
     - serious
     - CI runs a fixed sample by count: the macro's gmin study (6 runs of
       standby) and 15 runs at the chosen gmin (the 8 combinations of the
       mode pins with the clocks low and the alternating pattern, and
       standby at the 7 other clock and pattern combinations), and A1 for
       three modes (standby, a read and a write of port 0) at the three
       held-out points, 9 runs made beside the sample. The whole set (64
       runs and A1 on all 8 combinations, 24 runs) comes from a named run
       (``bin/skleakmap macro model --full``). Runs are kept in a folder
       named by the hash of the deck and its netlist, so a fault build
       reads them and does not run them again. The other corners are still
       open (brief:corners-n40-125).
     - The CI sample in .ci/run (``macro model``, then ``compare
       macro-a1``, ``macro-liberty`` and ``macro-opensta``).
       tests/macro_run.test 3.11 reads a kept run and runs a changed deck
       again. The time of every run is in
       reports/macro_direct_tt_025C_1v80.md.
   * - **14** A4 deferred while CI stays green. The requirement says a
       missed kit-median gate fails CI, while the plan lists A4 as not built
       and a probe measures -93%.
     - serious
     - Not built, and not built in the macro Liberty issue either, because
       its reference is not a simulated figure. The shipped macro Liberty
       carries one constant (0.009512 mW) at TT 1.7, 1.8 and 1.9 V, at 0,
       25 and 100 C, and at FF and SS alike, so a median error against it
       measures the constant, not the model. The requirement's owner asked
       (issue 7, case 5) for this evidence before the reference is settled.
       No macro Liberty is released meanwhile: the candidate stays in
       build/macro/, and the row brief:a4 blocks a release. A4 is built as
       specified once the reference is settled, and its bound does not
       move.
     - None for A4 itself. brief:a4 gives the shipped constant with the
       model's figure beside it (reports/macro_model_tt_025C_1v80.md).
   * - **15** F1 escapes the composition model. A bitcell's ports do not
       carry its stored value, so all 8192 cells would share one in-situ
       state, and F1's doubled device is off for Q = 1 only.
     - serious
     - In-situ states are keyed on the level of every port and internal
       net of a leaf instance (lib/skleakmap/macro/insitu.tcl), so a bitcell
       storing 0 and one storing 1 are two states. The array item compares
       each bitcell state of the standby runs of both data patterns with a
       16 x 16 tile of the kit's cells in that state, at the held-out
       points, and F1 (tests/faults/F1_bitcell_pulldown_length_doubled.patch,
       planted in the characteriser's emitted bitcell) is judged there.
     - tests/insitu.test 2.1 to 2.4 (one state for equal levels, two for a
       different stored level, in both orders). signoff/macro_candidate.toml
       fault F1_array_item (``compare macro-a1`` must say MACRO-A1 FAIL).
   * - **16** The gmin rule at -40 C blocks the macro. At -40 C the least
       states move by about 1e-16 A a gmin step, 3 of 37 cells stayed
       undecided, and the macro needs all 39 of its leaf kinds decided.
     - serious
     - Not built yet. A state whose change is within ngspice's measured
       repeatability is to count as settled, with the figure reported. The
       0.5% limit stays, and the macro is to be judged on its composed
       total per mode.
     - None yet. The three undecided cells stand in signoff/pending. The
       corners issue is to measure the repeatability and test unequal
       settling in both orders.
   * - **17** Holding the replica bitline writes the array. With a port
       active and its clock low, w_en = we & rbl_bl & cs & !clk, so holding
       rbl_bl high would turn the self-timed write on.
     - minor
     - A net is held only if no device drives it in the mode, found at
       switch level from the netlist (lib/skleakmap/levels.tcl). din
       carries the word's own data and every wmask bit is 1, so a write
       writes what the word holds. A write that fought a cell would be a
       conflict, which fails the plan.
     - tests/macro_run.test 2.2 (the replica bitline of an active port
       with its clock low is not held, the idle port's is) and 2.3 (a write
       of the word it holds has no conflict). tests/levels.test 2.1 to 2.5
       and macro_run 2.4 test the rule on tests/cases/floating_lines.spice.
   * - **18** The power pins are vdd and gnd on the default macro, and the
       present pin rule would drive vdd to 0 V as an input.
     - minor
     - Power and ground come from the shipped Liberty's pg_pin groups
       (primary_power, primary_ground). gnd is renamed skl_gnd in every
       subckt of the generated netlist and measured by a source of its own.
     - tests/macro_run.test 1.1 to 1.4 (the names and the rename) and 4.1
       (KCL on the control logic alone, a listed miss at 2.8e-6 of the
       supply current against the 1e-6 bound). Every run's supply, ground,
       pin and hold currents and their sum are in
       reports/macro_direct_tt_025C_1v80.md.
   * - **19** One gmin per signoff run. signoff takes one gmin for every
       cell, so a gmin per cell makes the configuration's "same gmin"
       false.
     - minor
     - gmin is chosen per cell at the corner's own temperature, and a
       cell's comment in the Liberty gives it. signoff, which takes one
       gmin, runs at the smallest chosen gmin, and both signoff
       configurations say so. Run cells-20261223T095057Z-vm: 1e-15 to
       1e-18 by cell, signoff at 1e-18; a31oi_1, o21ai_0 and o31ai_1,
       undecided at -40 C before, settle at 25 C.
     - tests/characterise.test 5.1 to 5.5 (the choice per cell, unequal
       settling in both orders, a cell's gmin alone and among others),
       tests/cli.test 4.1 (a one-cell run gives that cell the same figures
       and gmin as a run with another cell), and ``bin/skleakmap compare
       gmin`` in CI (signoff's gmin equals the smallest chosen).
   * - **20** Staging by rename. rename cannot replace a non-empty folder,
       and deleting before the rename loses the output when a run is
       interrupted between the two. Measured on what had landed: of 16
       bad-input and interrupt cases, 7 lost the last good output, because
       the cells run deleted its folder before checking its inputs.
     - minor
     - Each run writes in build/<verb>/<corner>.<run id>/, and the link
       build/<verb>/<corner> is switched to it in one rename (a new link
       renamed over the old one) when every step has passed, under a lock
       file naming the run id, pid and process start. Inputs, tools and
       the kit are checked before anything is started. SIGINT and SIGTERM
       end the run's ngspice processes by their pids and remove the run
       folder (lib/skleakmap/output.tcl, Tclx signal trap).
     - tests/output.test 1.x (switch, abort, the layout before run
       folders, leftover folders) and 2.x (a held lock refused, a stale
       lock taken over, a reused pid, a garbled and an empty lock
       refused, no lock); tests/cli.test 1.1 to 1.16 (16 bad-input cases,
       each with its message, build/ checksums unchanged) and 3.1, 3.2
       (SIGINT and SIGTERM after the first deck: exit 130, no ngspice
       process of the run left, build/ unchanged).

   * - **21** (found in the macro Liberty issue's runs) The plan's bias
       grid is too coarse for its interpolation. On T {-40, 0, 25, 60,
       100, 125} C, ln(leakage) interpolated linearly in T misses A1 at
       (1.75 V, 40 C) by -6.9%, because the subthreshold rise bends over
       the 35 C interval. Interpolating the mode's total instead of each
       state read +37.6% at (1.65 V, -20 C), and ln against 1/T misses at
       -20 C instead.
     - serious
     - Each state is interpolated and the mode is the sum, and the grid
       holds five more temperatures (-15, 15, 35, 50, 80 C), keeping -20 C
       in its first interval and 112 C in its last. Between grid points the
       model of standby read up to 10.4% high at -30 C, where a
       temperature-flat part of the leakage meets the subthreshold rise.
       That miss is now gated: the grid rule (lib/skleakmap/grid.tcl)
       scans every 5 C between grid temperatures on every state of every
       written combination, splits the interval that misses and fails by
       name at the finest spacing, and each combination is run whole at
       its worst scan point (findings 27, 32, 33).
     - reports/macro_model_tt_025C_1v80.md, sections on the grid and the
       scan; tests/model.test 1.1 to 1.11 and tests/grid.test.
   * - **22** (found in the macro Liberty issue's runs) The macro's gmin is
       chosen at the corner only. gmin 1e-14 (0.35% at 25 C) adds 67% to
       the standby total at 1.60 V, -40 C, where the leakage is a hundred
       times smaller.
     - serious
     - The leaf decks take their own gmin, the largest whose tenfold
       decrease moves the standby total by under 0.5% at every grid point
       (1e-17), every mode is checked at a tenfold smaller gmin, and the A1
       runs use the same gmin. The whole leaf study runs with ``--full``;
       CI runs the configured leaf gmin (config/macro.tcl leaf_gmin) and
       its tenfold step, and fails when they differ by 0.5% or more.
     - reports/macro_model_tt_025C_1v80.md, section "gmin of the leaf
       decks"; tests/macro_model.test 3.1 to 3.4.
   * - **23** (found in the macro Liberty issue's runs) A current read at
       the last step of a transient is off at low leakage. At (1.65 V,
       -20 C) the supply current at the stop time read 4% off the level
       the run had held from 100 to 500 ns, and every A1 run at -20 C
       failed the settle check.
     - minor
     - The macro's runs go on to 70 ns and are read at 40 and 60 ns. The
       level that moved with the largest step was the vdd source's own
       reading: at -40 C it moves by 9.7% to 15% with the step while the
       ground current holds to 1e-4 (run macro-form-20261224T034926Z-vm).
       The supply current is now taken by KCL, as the ground current less
       what the pins and holds deliver, and the vdd reading is reported
       beside it.
     - reports/macro_form_tt_025C_1v80.md (the step scan, and each form's
       supply, ground and vdd readings at 30 points); tests/macro_form.test
       5.5 (the vdd reading's difference is reported, not judged).
   * - **24** The CI budget does not fit two cores. Three corners of the
       macro, A2 and the rest are 144 to 177 core-minutes against the 120
       that 60 minutes on two cores give. Measured on the landing: CI took
       148 minutes on two cores, 102 of them the macro model.
     - serious
     - Each deck runs once a CI (the run cache, findings 25, 26 and 30),
       the whole-macro runs take the cut form (finding 35), the cells'
       decks take the fast exact form (one resolved card a geometry, about
       0.03 to 0.4 s a deck against 3.9 to 4.2 s through the kit's model
       library; tests/characterise.test 8.3 holds every state of nand2_1
       and dfxtp_1 within 1e-4 of the kit form), the macro's netlist is
       parsed once a run for its leaf kinds (a macro model with every deck
       cached took 320 s of Tcl, 178 s after; tests/macro.test 9.1), and
       CI runs a
       fixed sample by count: the configured macro gmin and the leaf gmin,
       each with its tenfold step, and the 15 modes with A1 on the 8
       combinations. CI is planned in core-minutes in config/ci_plan.tcl,
       with the later parts (corners, macro sigma, block) priced from this
       CI's measured deck costs; bin/ci-time runs .ci/run on two cores and
       writes the plan and the measurement.
     - reports/ci_time.md (bin/ci-time on a clean clone, ``taskset -c
       0,1``, empty HOME).
   * - **25** The run id in every deck defeats the cache.
     - serious
     - The key is the deck less its title and comment lines.
     - tests/cache.test 1.1 (two run ids give one key, one changed byte of
       the body a new one).
   * - **26** Kit netlists are outside the key.
     - serious
     - The key holds every file the deck reaches, followed as ngspice
       follows .include and .lib sections, each hashed once a process.
     - tests/cache.test 1.2 and 1.4 (a changed byte of a copy of a kit cell
       netlist or of a model section gives a new key).
   * - **27** The grid rule may never end.
     - serious
     - The rule splits the axis that misses, never makes an interval
       shorter than 0.0125 V or 5 C, and then fails ``compare macro-a1``
       naming the state and its error.
     - tests/grid.test 1.8 (the finest spacing, just past it refused), 5.1,
       5.2 (the axis that misses) and 6.4 (a step no split can follow misses
       by name at the finest spacing).
   * - **28** Refinement can land on a held-out point.
     - minor
     - The rule never adds a held-out VDD or temperature (finding 33).
     - tests/grid.test 1.4 and 1.5.
   * - **29** A hung deck holds a worker for good.
     - minor
     - Every deck template carries ngspice's iteration limits (itl1 100,
       itl2 50, itl4 10, one gmin step, one source step: ngspice 45's own
       values), so a deck that does not converge ends by count and fails
       naming the deck and its limits. It is not stored in the run cache.
     - tests/deck.test 9.1 (every template carries the line),
       tests/ngspice.test 4.2 (a deck built not to converge fails by name
       and runs again on the next call) and 5.1 (a held deck reads the
       same with and without the limits).
   * - **30** The macro's own store keeps a killed run.
     - minor
     - macro::run_decks, ngspice::run_decks' own loop and compare.tcl's
       loop are folded into one runner (ngspice::run), which stores only a
       run whose readings all parsed.
     - tests/cache.test 2.1 (a failed, a partly parsed and a killed run
       store nothing and run again), 3.2 (the macro's second direct run
       comes from the cache with its raw file).
   * - **31** A several-samples tile run changes A2's method.
     - serious
     - A2 keeps one deck a sample. Its decks already carry resolved cards
       and take about 1.8 core-seconds each (401 decks in 368 s on two
       cores), so they were not changed.
     - The tile step of reports/ci_time.md gives their cost.
   * - **32** The scan can pass while the whole macro misses.
     - serious
     - Each written combination gets a whole-macro run at its worst scan
       point (the point of greatest scan error), held to A1's bound and
       gated in CI.
     - tests/macro_model.test 1.3 (a combination that meets A1 at its
       held-out point but misses at its worst scan point is left out) and
       2.10 (a written combination without that run fails). The CI runs of
       ``macro model`` and ``compare macro-a1``.
   * - **33** Refinement lands on held-out supplies.
     - serious
     - New points are placed by the third-point rule: the midpoint, or the
       third away from a held-out value that the midpoint would leave
       nearer to the grid than a quarter of its new interval. The grid and
       its form are chosen from scan points only. (1.75 V, 40 C) is
       retired as a held-out point, because the grid was extended after
       an A1 miss there, and (1.85 V, 42 C) replaces it.
     - tests/grid.test 1.1 to 1.7 (around 1.65 V, 1.93 V, 112 C and
       -20 C) and 6.6 (a start grid beside a held-out value fails).
   * - **34** The budget is met today and broken by the next issue.
     - serious
     - config/ci_plan.tcl prices every planned part (the two other
       corners, the macro sigma's whole-macro samples, the tile Monte
       Carlo from the kit's mc section, the block) from the measured cost
       of the decks it repeats, and reports/ci_time.md adds them to the
       measured CI.
     - reports/ci_time.md, re-measured in each issue's done-when.
   * - **35** The cut form's equality test is larger than CI.
     - serious
     - The present form is a named run (``macro form --full``, run
       macro-form-20261224T045254Z-vm re-reading the runs of
       macro-form-20261224T015443Z-vm and 034926Z) whose data file names
       the present-form deck's and the netlist's hashes. CI's ``macro
       form`` runs the cut form at the first two points against it and
       fails as stale when a hash differs.
     - tests/macro_form.test 9.1 (a node moved by 2 mV fails), 9.2 (a
       changed deck or netlist is stale), 10.1 and 10.2 (missing or
       garbled data ends MACRO-FORM FAIL).
   * - **36** The cache test named two verbs with different decks.
     - minor
     - The test uses ``compare liberty --lib`` and ``compare opensta
       --lib`` on one library.
     - tests/cache.test 3.1.
   * - **37** The cache would drop the macro's raw file.
     - minor
     - A cache entry keeps the files a deck is asked to keep (insitu.raw)
       beside its readings, and a run that did not write one is not
       stored.
     - tests/cache.test 2.2 and 3.2.
   * - **38** Moving deck text can make named runs stale.
     - minor
     - The whole-macro and held-leaf card forms moved into decks/macro.sp
       and decks/held.sp as named template parts, with the deck text
       unchanged, so the keys of the named runs stand. The macro part is
       split by stage under lib/skleakmap/macro/ (survey, direct runs,
       form check, in-situ states, model, A1 and the array item, Liberty).
     - tests/macro_layout.test 1.1 (standby's whole-macro deck in the
       configured form at gmin 1e-14) and 1.2 (a held deck of two dff
       states at gmin 1e-17), each against the key recorded before the
       move; tests/deck.test 9.2 to 9.4 (the template parts).
   * - **R1** A full disk during ``cells``: the pool reported a background
       error and the run hung.
     - serious
     - A write error of a job log ends the run with one line naming the
       cause and path and ends the other runs.
     - tests/pool.test 4.1 and 4.2 (a file-size limit; the previous
       output stays byte-identical) and 4.3.
   * - **R2** Run ids from the clock's seconds and the host: runs started
       in one second shared a folder, and four runs at once raced on a
       stale lock.
     - serious
     - Run ids are VERB-TIME-HOST-PID, and locks are taken under flock, so
       a stale lock is taken over by one run only.
     - tests/util.test 7.1 and 7.2, tests/output.test 2.8, 4.1 and 4.2
       (four runs at once, on a free and on a stale lock).
   * - **R3** A garbled config file gave an internal error and a 17-line
       Tcl stack.
     - minor
     - util::load_config names the file and line (``config/cells.tcl: line
       17: missing close-brace``); an internal error prints one line and
       puts its stack in a log.
     - tests/cli.test 6.1 to 6.4 and 7.1, 7.2; tests/util.test 8.x.
   * - **R4** build/ as a plain file was reported as read-only.
     - minor
     - It is refused as not a folder.
     - tests/output.test 3.2, 3.3 and tests/cli.test 8.1.
   * - **R5** An unknown corner named a missing Liberty path only.
     - minor
     - The refusal lists the corners there are and the nearest one, for
       the cells and for the macro.
     - tests/cli.test 8.2, 8.3 and tests/kit.test 6.x.
   * - **R6** Ctrl-C during ``macro direct`` left about 19 MB behind.
     - minor
     - Files a run writes outside its folder (a cache entry being stored)
       are registered as its own and removed at an interrupt; the macro's
       own run store is gone (finding 30).
     - tests/cli.test 3.3 and tests/output.test 5.1 to 5.3.
   * - **R7** ``macro direct`` and ``macro model`` shared one output and
       lock.
     - minor
     - ``macro direct`` writes build/macro-direct/<corner> under its own
       lock.
     - tests/cli.test 9.1 and 9.2.
   * - **R8** ``compare yosys`` left /tmp/yosys-abc-* folders.
     - minor
     - Yosys's TMPDIR is the run folder, for the map and the block's
       histogram.
     - tests/cli.test 10.1.
   * - **R9** Some of the README's claims did not hold, among them its
       per-verb times.
     - minor
     - The README's figures name the runs that made them, and its times
       come from reports/ci_time.md.
     - The README as of the closing commit of the repairs.
   * - **R10** Tests that asserted too little: cli-2.1 asserted nothing,
       cli-1.11 assumed a PATH layout, tests wrote to a fixed /tmp path, a
       ``chattr +i`` test neither said why nor failed where the file system
       ignores it, six util tests took any error, and macro_model-2.5's
       title did not say what it checks.
     - minor
     - Each mended: cli-2.1 compares the usage text with the verb table,
       cli-1.11 builds its own PATH of links, tests write under tcltest's
       temporary folder, the read-only case says why it uses ``chattr +i``
       and fails when neither chmod nor chattr stops a write, the util
       tests match their messages, and 2.5 names the key it expects.
     - tests/cli.test 1.11, 1.15, 2.1, tests/util.test, tests/macro_model.test
       2.5.
   * - **39** The kit's own process sampling cannot run the bitcell as
       shipped. The mc section of libs.tech/combined/sky130.lib.spice
       lacks five parameters of the pfet latch (vth0_diff_0, u0_diff_0,
       ajunction_mult, overlap_mult, pjunction_mult), and ngspice stops on
       the first ("Undefined parameter"); the mc section of
       libs.tech/ngspice/sky130.lib.spice defines them (vth0 in
       lvp_threshold, -41.95 mV a sigma).
     - finding
     - The project keeps the combined library. The kit-sampling decks
       set the five at the nominal section's values, said in the tile
       report, so the pfet latch varies in neither simulation; the pfet
       latch's die-wide shift stays open (brief:variation).
     - tests/bitcell.test 8.2 (the five names from the kit). Run
       tile-20261224T171952Z-vm-6115 (the second simulation with them).
   * - **40** Deselected, the macro leaves the Liberty's quasi-static level
       within milliseconds: replica bit lines float and turn on their delay
       chains; standby settles several times higher.
     - serious
     - Documents only: A1 fails there (brief:macro-long-time).
     - None of the project's runs.

What was run, and what was not
------------------------------

The answers of the first review were checked with these runs:

- ``tclsh tests/all.tcl`` gave 367 tests with one listed miss
  (fastform_macro-2.1).
- ``bin/skleakmap cells --publish`` (run cells-20261223T000802Z-vm) ran the
  brief's six cells and the 31 kinds of the UC2 design's Yosys histogram.
  34 were characterised (three were left undecided by the gmin study) and
  three were written.
- ``.ci/run`` on clean clones with an empty HOME passed at commit c9a55ad
  in 920 s and at commit 19a4357 in 899 s. At 19a4357,
  signoff/hd_cells.toml gave SIGNOFF OPEN, with every open item in
  signoff/pending, and signoff/hd_cells_candidate.toml gave SIGNOFF PASS
  with six faults caught (F5 on arcs, on the read-back and on the OpenSTA
  case check, F3 on A3, and F2 on the hand-worked case and on A2).
- ``bin/skleakmap compare opensta`` put the 48 and 444 states of the two
  cell libraries within 0.1% of their direct runs (reports/opensta_*.md).
- The runs named in the table, the variation check and the estimator
  report (reports/).

Those sessions did not run ``signoff run --release`` (signoff/pending
holds rows), a macro mode, characterisation at -40 or 125 C, CharLib,
OpenSTA report_power on the macro, or the UC2 block's placement and Monte
Carlo. Each of these is a row of signoff/pending. The macro's direct runs
came later (run macro-direct-20261223T060739Z-vm).

The answers to findings 19 and 20 were checked with these runs:

- ``tclsh tests/all.tcl`` gave 488 tests, none skipped, with two listed
  misses (fastform_macro-2.1 and macro_run-4.1).
- ``bin/skleakmap cells --publish`` (run cells-20261223T095057Z-vm) gave
  each of the 37 cells its own gmin at 25 C, from 1e-15 to 1e-18, and
  wrote four cells. The read-back and OpenSTA checks put the 64 and 484
  states of the two libraries within 0.1% of their direct runs.
- ``.ci/run`` on a clean clone with an empty HOME passed at commit
  f196d9e in 1465 s. signoff/hd_cells.toml gave SIGNOFF OPEN and
  signoff/hd_cells_candidate.toml SIGNOFF PASS with its six faults caught.

That session did not re-run the macro's full set (``macro direct
--full``); CI ran its gmin study and 15-run sample afresh, and
reports/macro_direct_tt_025C_1v80.md still names the earlier run.

The answers to findings 13 to 15 and 21 to 23 were checked with these runs:

- ``tclsh tests/all.tcl`` gave 553 tests, none skipped, with the two listed
  misses (fastform_macro-2.1 and macro_run-4.1).
- ``bin/skleakmap macro model --publish`` (run
  macro-model-20261223T172954Z-vm, the CI sample) wrote the model, A1 for
  three modes at the three held-out points (-1.61% to +3.35%), the array
  item (-1.62% to +1.08%) and the candidate Liberty of all 8 combinations
  of the mode pins (reports/macro_model_tt_025C_1v80.md, liberty/).
  ``compare macro-a1``, ``macro-liberty`` and ``macro-opensta`` passed on
  it, the last two within -0.27% to -0.44% of the direct runs.
- signoff/macro/macro_candidate.toml, run by hand on a Liberty of the
  same form: liberty passed in 5 s, logic and arcs ended in ERROR after
  1806 s (the rows macro_candidate:logic and macro_candidate:arcs).
- ``.ci/run`` on a clean clone with an empty HOME passed at commit e01cdea
  in 3208 s (macro model, its three checks, and signoff). signoff/hd_cells.toml
  gave SIGNOFF OPEN and signoff/hd_cells_candidate.toml SIGNOFF PASS with
  its nine faults caught, among them F1 on ``compare macro-a1``, F4 on
  ``compare macro-liberty`` and F5 on ``compare macro-opensta``.

That session did not run the macro's whole set (``macro model --full``,
brief:macro-full-set), A4, or any corner but tt_025C_1v80.

The answers to findings 24 to 38 and to the cases R1 to R10 were checked
with these runs. Commits 68f0825 and a6e7070 below were made on a machine
that was shut down before they landed; their content landed unchanged as
009afd5.

- ``tclsh tests/all.tcl``: 723 tests on commit 68f0825, none skipped, with
  the two listed misses (fastform_macro-2.1 and macro_run-4.1).
- ``bin/skleakmap macro model --full --publish`` (run
  macro-model-20261224T083827Z-vm-2307): the whole set of 64 modes, both
  gmin studies, A1 on all 8 combinations at all three held-out points
  (-1.63% to -0.71%) and at their worst scan points (-1.97% to -1.88%),
  the scan at 294 points within its bound, the array item (-1.62% to
  +0.58%), and ``compare macro-a1``, ``macro-liberty`` and
  ``macro-opensta`` passing on it (-0.363% to -0.335%). Two earlier runs
  of it did not finish their checks: macro-model-20261224T073648Z-vm-8579
  (a dff leaf deck that settled in its other state, -100% at three scan
  points) and macro-model-20261224T083326Z-vm-1945 (stopped by the first
  read-back limit on a dummy cell's floating nets).
- ``bin/skleakmap cells --publish`` (run cells-20261224T093456Z-vm-12922,
  the fast exact form) and ``compare liberty`` and ``opensta --publish``
  on both libraries.
- ``bin/ci-time`` (run ci-time-20261224T100621Z-vm-20184): ``.ci/run`` of
  commit 68f0825 on a clean clone with an empty HOME under ``taskset -c
  0,1``, on a machine where tclx8.4 and tcllib had been removed and
  tcltest-2.5.9.tm deleted; its set-up named the three packages and
  installed them. CI PASS in 3171 s, 71.1 core-min of ngspice;
  signoff/hd_cells.toml SIGNOFF OPEN and signoff/hd_cells_candidate.toml
  SIGNOFF PASS with its nine faults caught. In its macro model, A1 held
  at the 8 held-out runs (-1.60% to -0.71%) and the 8 worst scan points
  (+2.78% to +3.50%).

- ``bash .ci/run`` of commit a6e7070 (bin/setup's package check by a
  script file, header comments removed) in a clone under ``mktemp -d``,
  HOME an empty ``mktemp -d`` folder, ``taskset -c 0,1``: CI PASS in
  3162 s, the same 723 tests and two listed misses, SIGNOFF OPEN and
  SIGNOFF PASS as above. Its set-up found every package installed; the
  missing-package path of that check is tests/setup.test 1.1 to 1.7.

These runs did not include ``macro form --full`` (the present form's
deck is unchanged, tests/macro_layout.test 1.1), signoff on the macro
(signoff/macro/macro_candidate.toml), ``signoff run --release``, or any
corner but tt_025C_1v80.

The answer to case 1 (the die-wide threshold, issue 13 in part) was
checked with these runs:

- ``tclsh tests/all.tcl``: 742 tests, none skipped, with the two listed
  misses (fastform_macro-2.1 and macro_run-4.1), before the regions and
  the random draw were added (756 in the CI run below).
- ``bin/skleakmap bitcell --publish`` (run
  bitcell-20261224T171925Z-vm-5568) and ``bin/skleakmap tile --publish``
  (run tile-20261224T171952Z-vm-6115), with ``compare a2`` on them; F2
  applied to a copy makes ``compare a2`` fail on the sigma given the
  die-wide threshold.
- ``bin/ci-time`` (run ci-time-20261224T190322Z-vm-22956): ``.ci/run`` of
  commit fb3719c on a clean clone with an empty HOME under ``taskset -c
  0,1``: CI PASS in 3175 s, 756 tests with the two listed misses,
  signoff/hd_cells.toml SIGNOFF OPEN and signoff/hd_cells_candidate.toml
  SIGNOFF PASS with its nine faults caught. Two earlier runs of it failed:
  on 7bdb6b8 (the fault F2_a2_sigma, whose patched estimate the
  kit-sampling check refused before A2 FAIL was printed, and the estimate
  verb's time printed as a whole number from a double) and on edcf5a2 (the
  estimate verb alone). The repairs are commits edcf5a2 and fb3719c.

- ``bin/skleakmap macro model`` (run macro-model-20261224T165007Z-vm-25302,
  its decks from the run cache of the CI run of 009afd5) and ``bin/skleakmap
  macro regions --publish`` (run macro-regions-20261224T165548Z-vm-28058):
  the regions from the kit's GDS, 17 of 39 leaf kinds placed as often as
  the netlist has them and the read port's control logic drawn flat.

The answer to case 3 (the macro's sigma by region, issue 13 in part)
was checked with these runs:

- ``bin/skleakmap macro model`` (run macro-model-20261224T231736Z-vm-6414,
  fresh, on a machine whose run cache was empty), which writes the
  in-situ states the sigma reads (build/macro/CORNER/states.tcl).
- ``bin/skleakmap macro sigma`` (run
  macro-sigma-20261224T235248Z-vm-10611, every one of its 1,043 decks run)
  and ``macro sigma --publish`` (run macro-sigma-20261225T011848Z-vm-9823, the same decks
  from the run cache, reports/macro_sigma_tt_025C_1v80.md and the side
  file): every mode's unshifted copies within 1e-3 of the model's leaf
  decks, the estimate by region within 2% of the leaves at their places
  in all 8 modes, and within -0.35% of the field Monte Carlo.
- ``tclsh tests/all.tcl`` before the last of these commits: 795 tests,
  the two listed misses and one other failure, regions.test 4.2 (its
  array ``cache`` met a variable of that name left by estimator.test in
  the full run), fixed in c32c977; the changed files were run again
  alone after each later change, and CI runs the whole suite.

They did not run the side file's playback (not built,
brief:sigma-side-file).

Finding 40 was answered in documents and generated comments alone; no
simulation was run for it, so the committed Liberty sample keeps the
values of run macro-model-20261224T083827Z-vm-2307 with its comments
rewritten to the generator's new text, and no project run has measured
the settled standby level (brief:macro-long-time). The change was checked
with these runs:

- ``tclsh tests/all.tcl``: 799 tests, none skipped, with the two listed
  misses and no other failure.
- ``.ci/run`` on a clean clone with an empty HOME under ``taskset -c
  0,1`` passed at commit 5b0c696 in 3440 s (SIGNOFF PASS on
  hd_cells_candidate, SIGNOFF OPEN on hd_cells); its macro Liberty
  carries "A1 pass at the quasi-static level" on all 8 modes.
