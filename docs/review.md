# Review table

One row per finding of the design review of the plan (2026-12-22, twelve
findings). Each row names the test or run that answers it in this
repository, or the issue that will. "Open" means nothing here answers it
yet.

| # | finding | answered by | state |
|---:|---|---|---|
| 1 | One deck cannot hold two stored states | issue 3 (bitcell per stored state, each its own deck, stored nodes checked against their rail); sdfxtp_1 later (signoff/pending brief:sdfxtp_1) | open |
| 2 | Macro modes never reach the macro | issue 5 (macro decks: modes with flop nodesets, internal cs/we read back) | open |
| 3 | Bitcell figures taken with bitlines held at VDD | issue 4/5 (in-situ column slice per mode) | open |
| 4 | F1 cannot fail A1 as first planned | later (F1 on the array A1 item); signoff/pending brief:F1 | open |
| 5 | A4 gates writing against a placeholder | later (A4 report); signoff/pending brief:a4 | open |
| 6 | A1's floor above whole-cell leakage; cold range unchecked | in part: the gmin study runs at -40, 25 and 125 C (reports/gmin_study_tt_025C_1v80.md, run cells-20261222T184821Z-vm; `bin/skleakmap compare gmin`; tests/characterise.test for the choice rule). The A1 report columns and the (1.65 V, -20 C) held-out point: later (brief:a1) | in part |
| 7 | ebufn_4 with enable off depends on how Z is biased | later (brief:ebufn_4); for now the characteriser refuses three-state outputs | open |
| 8 | Macro direct run cannot fit CI as shipped | issue 5 (fast exact netlist, equality test, timed run) | open |
| 9 | Block Monte Carlo and periphery priced as the latch tile | issue 4 and later (decks under 1,000 binned devices; workers bounded by free memory: pool::workers) | open |
| 10 | Per-cell Monte Carlo at one model load a sample | issue 3 (K samples per deck as K copies) | open |
| 11 | signoff arcs on the macro times out | in part: F5 is planted on the cell library and caught by signoff arcs and by `bin/skleakmap compare liberty` (signoff/hd_cells_candidate.toml, tests/faults/F5_leakage_unit_x1000.patch). The macro: issue 5 and later | in part |
| 12 | O(n) estimator with per-pair quadrature takes hours | issue 3 (C(rho) tabulated once; tested against direct quadrature at three rho values) | open |

Lesser findings:

| finding | answered by | state |
|---|---|---|
| OpenSTA keeps the last of two groups with one `when` | the writer refuses duplicates (liberty::format_cell; tests/liberty.test) | answered |
| ngspice's transient-op fallback `Note:` | the runner fails the run on it (ngspice::fatal_line; tests/ngspice.test) | answered |
| the polar form refuses Dmax above min(W,H) | issue 3 (A3 lists the refusals) | open |
| OpenSTA mixes unmatched cases | later (the OpenSTA case check sets every mode pin; brief:opensta-check) | open |
| the Liberty holds only corner values, so F4 and F5 are checked against direct runs | F5: `bin/skleakmap compare liberty` runs each state afresh (decks/direct.sp); F4 later | in part |
