Design review
=============

Findings of the review of the changed plan
------------------------------------------

The review of the changed plan (../shared/design-review.md, findings 13
to 20) read the macro's hold and release, its composition model, the
gmin rule, the output folders and the A4 plan. The findings the macro's
direct runs answer are entered here.

13. Macro runs overrun CI (serious; answered in part)
   64 runs a bias point, three held-out points and a gmin study per
   corner would take 45 to 55 minutes on 8 cores.
   Fix: CI runs a fixed sample by count, the macro's gmin study (6 runs
   of standby) and 15 runs at the chosen gmin (the 8 combinations of the
   mode pins with the clocks low and the alternating pattern, and standby
   at the 7 other clock and pattern combinations); the whole set of 64
   runs, the drift and the long-time level come from a named run
   (``bin/skleakmap macro direct --full``). Runs are kept in a folder
   named by the hash of the deck and of its netlist, so a deck run before
   is read, not run again. Run: the CI sample in ``.ci/run``; the time of
   every run is in reports/macro_direct_tt_025C_1v80.md. Open: the
   macro Liberty's A1 runs and the other corners (later issues).

17. Holding the replica bitline writes the array (minor)
   With a port active and its clock low, w_en = we & rbl_bl & cs & !clk;
   holding rbl_bl high would turn the self-timed write on.
   Fix: a net is held only if no device drives it in the mode, found at
   switch level from the netlist (lib/skleakmap/levels.tcl); din carries
   the word's own data and every wmask bit is 1, so a write writes what
   the word holds, and a write that fought a cell would be a conflict,
   which fails the plan. Tests: tests/macro_run.test 2.2 (the replica
   bitline of an active port with its clock low is not held, the idle
   port's is), 2.3 (a write of the word it holds has no conflict),
   tests/levels.test 2.1 to 2.5 and macro_run 2.4 (the rule on a case
   written for it, tests/cases/floating_lines.spice).

18. Power pins are vdd and gnd on the default macro (minor)
   The present pin rule would drive vdd to 0 V as an input.
   Fix: power and ground from the shipped Liberty's pg_pin groups
   (primary_power, primary_ground); gnd is renamed to skl_gnd in every
   subckt of the generated netlist and measured by a source of its own.
   Tests: tests/macro_run.test 1.1 to 1.4 (names and the rename) and 4.1
   (KCL on the control logic alone: a listed miss at 2.8e-6 of the
   supply current against the 1e-6 bound, tests/misses.txt); every run's
   supply, ground, pin and hold currents and their sum are in
   reports/macro_direct_tt_025C_1v80.md.

Cases of the second reading
---------------------------

The second review of the plan (issue 7) read the plan and the
specification; it ran nothing. Each case that holds for the plan is
entered here briefly, with what the project does about it. The first
review's findings and their answers are in docs/review.md.

1. Die-wide threshold shifts are missing
   The plan splits only the length variation into a die-wide (D2D) and a
   within-die (WID) part; every threshold shift is drawn per device. A
   shift common to a whole die, such as the kit's process statistics give
   per device family, then has no place, and since the estimator and its
   Monte Carlo reference share the omission, A2 and A7 cannot see it. A
   common 10 mV shift against n kT/q of about 36 mV moves subthreshold
   leakage by roughly 28%, where independent shifts average out.
   Holds for the plan. Not built yet: the variation part (issue 3) is to
   carry a common threshold shift per family in the D2D draw and in the
   conditional means, and one tile's total sigma is to be set beside the
   kit's own mc sampling. Pending row brief:d2d-vt.

2. A disabled three-state output's pull-down leakage goes uncounted
   With ebufn_4 disabled and Z held at VDD, the off pull-down leaks from
   the source that holds Z, not from a supply pin; counting supply pins
   only drops it from the mean. A short run (enable off, A low, tt, 25 C,
   gmin 1e-17) showed the Z source delivering 0.46 pA at Z = VDD and
   sinking 6.05 pA at Z = 0, so the current is there to count.
   Holds for the plan. Fixed: in the states where a three-state output is
   disabled it is held at 0 and at VDD in turn, the holding source's power
   counted with the supplies', and the mean written; the direct runs use
   the same rule (run cells-20261223T000802Z-vm: ebufn_4 !A&TE_B 8.81 pW,
   the mean of the two holds). Tests:
   tests/characterise.test 7.1 to 7.4.

3. Macro sigma spreads the periphery over the array
   One rectangle with one random gate per site puts the periphery's
   leakage, nearly all of the standby figure, evenly over the outline; for
   a short correlation range the WID variance then comes out too small by
   about the ratio of the outline to the leaking area. No acceptance item
   looks at this.
   Holds for the plan. Not built yet (needs the estimator and the macro);
   pending row brief:macro-regions.

4. Known differences between cells counted as variation
   The paper's diagonal term uses the spread of mean leakage across kinds
   and states, which is not random once the netlist and its states are
   known; on a mixed block the estimate of sigma comes out high (the case
   gives 64 pA against 50 pA).
   Holds for the plan. Not built yet (UC2 block); pending row
   brief:block-diagonal.

5. A kit-median gate passes on an empty set
   Leaving out every cell or macro that misses a kit-median gate and then
   computing the gate on what is written lets the gate compare nothing and
   pass. A gate that compared nothing has decided nothing, and an undecided
   check is never a pass.
   Holds, and it held for A5 already: all four cells of the first issue
   miss A5 (run cells-20261222T184821Z-vm) and were left out.
   `bin/skleakmap compare a5` fails when the written library holds no
   cell, and `bin/skleakmap compare liberty` fails on a library with no
   leakage state. Since run cells-20261223T000802Z-vm the cells run also
   takes up the kinds of the UC2 design's cell usage (its Yosys histogram)
   and the brief's sdfxtp_1 and ebufn_4: three of the 34 cells meet A5 and
   are written, so the gate judges 48 written states; the 31 that miss
   stand in signoff/pending with their figures. The rule for A4 is in
   pending row brief:a4.
