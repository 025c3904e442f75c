# Review table

One row per finding of the design review of the plan (2026-12-22, twelve
findings). Each row names the test or run that answers it in this
repository, or the issue that will. "Open" means nothing here answers it
yet.

| # | finding | answered by | state |
|---:|---|---|---|
| 1 | One deck cannot hold two stored states | one deck per stored-state assignment, nodesets from a state-setting transient, stored nodes read back: the bitcell (Q = 0, Q = 1; lib/skleakmap/bitcell.tcl, tests/bitcell.test 2.2 to 2.4, run bitcell-20261222T211036Z-vm) and every flop of the cells run (characterise::stored_nodesets, decks/state_set.sp): sdfxtp_1's 32 states and dfxtp_1's 8, each state's op deck with nodesets on every internal node and the state pin and every railed node read back (run cells-20261223T000802Z-vm). tests/characterise.test 6.11: dfxtp_1's two stored values read back and differ in leakage; a deck given the other value's nodesets fails the read-back | answered |
| 2 | Macro modes never reach the macro | issue 5 (macro decks: modes with flop nodesets, internal cs/we read back) | open |
| 3 | Bitcell figures taken with bitlines held at VDD | issue 4/5 (in-situ column slice per mode) | open |
| 4 | F1 cannot fail A1 as first planned | later (F1 on the array A1 item); signoff/pending brief:F1 | open |
| 5 | A4 gates writing against a placeholder | later (A4 report); signoff/pending brief:a4 | open |
| 6 | A1's floor above whole-cell leakage; cold range unchecked | in part: the gmin study runs at -40, 25 and 125 C from 1e-12 to 1e-19 (reports/gmin_study_tt_025C_1v80.md, run cells-20261223T000802Z-vm; `bin/skleakmap compare gmin`; tests/characterise.test 5.x for the choice rule); three cells whose -40 C figures still move by 0.5% or more at the chosen gmin are left undecided and listed. The A1 report columns and the (1.65 V, -20 C) held-out point: later (brief:a1) | in part |
| 7 | ebufn_4 with enable off depends on how Z is biased | with enable off Z is held at 0 and at VDD in turn, the holding source's power counted with the supplies' (issue 7 case 2, which counts more than "only VPWR"), the mean written and the rule stated in the cell's comment; the direct runs use the same rule; a floating Z is refused (characterise::point_result; tests/characterise.test 7.1 to 7.4; run cells-20261223T000802Z-vm: !A&TE_B 8.81 pW, the mean of the two holds). The side file's statement waits for the side file (brief:sigma-side-file) | answered |
| 8 | Macro direct run cannot fit CI as shipped | in part: the fast exact form per geometry (lib/skleakmap/fastform.tcl, one resolved card a geometry, hierarchy kept): the whole 8x1024 macro loads and runs one op in 77 s on one core, 537 MB (a timing run, no modes or nodesets yet); equality against the kit's calls in tests/fastform_macro.test, a listed miss at tt and ff by one rounding step on a pA off current (tests/misses.txt). Modes, nodesets and the direct run per mode: issue 5 | in part |
| 9 | Block Monte Carlo and periphery priced as the latch tile | in part: the tile Monte Carlo runs in the fast exact form (lib/skleakmap/fastform.tcl: one resolved card a device, equal to the wrapper form within 1e-6 in tests/fastform.test); 401 tile decks of 4,096 devices in 155 s wall on 8 workers (run tile-20261222T212920Z-vm, reports/tile_tt_025C_1v80.md); workers bounded by free memory (pool::workers). The block and periphery: later | in part |
| 10 | Per-cell Monte Carlo at one model load a sample | the bitcell Monte Carlo packs 100 samples a deck as 100 copies with their own sources: 44 decks (gmin check, nominal, L sweep, 2 x 1000 samples a state) in 77.5 s of pool time (run bitcell-20261222T211036Z-vm, reports/bitcell_tt_025C_1v80.md) | answered |
| 11 | signoff arcs on the macro times out | in part: F5 is planted on the cell library and caught by signoff arcs and by `bin/skleakmap compare liberty` (signoff/hd_cells_candidate.toml, tests/faults/F5_leakage_unit_x1000.patch). The macro: issue 5 and later | in part |
| 12 | O(n) estimator with per-pair quadrature takes hours | C(rho) is tabulated once a run and interpolated; the table against 2-D Simpson at rho 0.5071, 0.7333, 0.9987 (`bin/skleakmap compare handworked`; tests/estimator.test); the O(n) sum at n = 10^5 in 0.04 s (worst case 0.32 s) by estimator::timing | answered |

Lesser findings:

| finding | answered by | state |
|---|---|---|
| OpenSTA keeps the last of two groups with one `when` | the writer refuses duplicates (liberty::format_cell; tests/liberty.test) | answered |
| ngspice's transient-op fallback `Note:` | the runner fails the run on it (ngspice::fatal_line; tests/ngspice.test) | answered |
| the polar form refuses Dmax above min(W,H) | A3 (`bin/skleakmap compare a3`) lists four refused cases at 1.5x and 3x min(W,H); tests/estimator.test checks Dmax = min(W,H) accepted and just above refused | answered |
| OpenSTA mixes unmatched cases | in part: `bin/skleakmap compare opensta` holds every pin that a state's when names (set_case_analysis), and OpenSTA's report_power matches the direct run of each state of both cell libraries (tests/compare.test 6.x; CI on the written library). The macro's mode pins: later (brief:opensta-check) | in part |
| the Liberty holds only corner values, so F4 and F5 are checked against direct runs | F5: `bin/skleakmap compare liberty` and `bin/skleakmap compare opensta` run each state afresh (decks/direct.sp) and F5 fails both (signoff/hd_cells_candidate.toml faults F5_read_back, F5_opensta); F4 later | in part |

## What was run, and what was not (sessions of 2026-12-22)

Run:
- `tclsh tests/all.tcl`: 367 tests, one listed miss (fastform_macro-2.1,
  tests/misses.txt: the macro's fast form against the kit's calls misses
  the 1e-6 bound at tt and ff by one rounding step on a pA off current).
- `bin/skleakmap cells --publish` (run cells-20261223T000802Z-vm): the
  brief's six cells and the 31 kinds of the UC2 design's Yosys histogram;
  34 characterised (three left undecided by the gmin study), three written.
- `.ci/run` on clean clones (mktemp -d) with an empty HOME: commit c9a55ad
  CI PASS in 920 s; commit 19a4357 CI PASS in 899 s, signoff/hd_cells.toml
  SIGNOFF OPEN (every open item in signoff/pending),
  signoff/hd_cells_candidate.toml SIGNOFF PASS with six faults caught (F5
  on arcs, on the read-back and on the OpenSTA case check, F3 on A3, F2 on
  the hand-worked case and on A2).
- `bin/skleakmap compare opensta` on both cell libraries (48 and 444
  states within 0.1% of direct runs; reports/opensta_*.md).
- The runs named in the rows above: cells-20261223T000802Z-vm,
  bitcell-20261222T211036Z-vm, tile-20261222T212920Z-vm, the variation
  check and the estimator report (reports/).

Not run:
- `signoff run --release` (signoff/pending holds rows).
- A whole-macro direct run to a figure (issue 5; brief:macro-direct gives
  what was tried and how long it took); any macro mode, corner -40 or 125 C
  characterisation, CharLib, OpenSTA report_power, the UC2 block's
  placement and Monte Carlo. Each is a row of signoff/pending.
