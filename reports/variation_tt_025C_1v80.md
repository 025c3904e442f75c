# Kit variation statistics and the shift mechanism

Run variation-check-20261222T204651Z-vm, corner tt_025C_1v80; ngspice decks 14.6 s wall (at most 3 at once).

## Statistics read from the kit

| device | bin (L um) | sigma Vt mismatch (V) | sigma Leff mismatch (um) | sigma tox/tox mismatch | sigma Vt process (V) | sigma Leff process (um) |
|---|---|---|---|---|---|---|
| special_nfet_latch W=0.21 L=0.15 | sky130_fd_pr__special_nfet_latch__model.0 0.075..0.1505 | 0.0298 | 0 | 0.03374 | 0.02576 | 0.009096 |
| special_pfet_latch W=0.14 L=0.15 | sky130_fd_pr__special_pfet_latch__model.0 0.1495..0.1505 | 0.03842 | 0 | 0.03842 | not defined by the kit | 0 |
| special_nfet_latch W=0.21 L=0.08 | sky130_fd_pr__special_nfet_latch__model.0 0.075..0.1505 | 0.04081 | 0 | 0.04621 | 0.02576 | 0.009096 |
| special_pfet_latch W=0.14 L=0.08 | sky130_fd_pr__special_pfet_latch__model.1 0.0245..0.0805 | 0 | 0 | 0 | not defined by the kit | 0 |

Sources:

- special_nfet_latch W=0.21 L=0.15:
  - dvt_mm: libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_latch.pm3.spice:73 (vth0, 1 AGAUSS term); libs.tech/combined/sky130.lib.spice:293 (mc_mm_switch = 1); libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_latch__mismatch.corner.spice:17 (sky130_fd_pr__special_nfet_latch__vth0_slope = 5.289e-03)
  - dl_mm: libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_latch.pm3.spice:49 (lint, 0 AGAUSS terms)
  - tox_mm: libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_latch.pm3.spice:41 (tox, 1 AGAUSS term); libs.tech/combined/sky130.lib.spice:293 (mc_mm_switch = 1); libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_latch__mismatch.corner.spice:16 (sky130_fd_pr__special_nfet_latch__tox_slope = 5.989e-03)
  - dvt_process: libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_latch.pm3.spice:73 (vth0); libs.tech/combined/parameters/montecarlo.spice:263 (sky130_fd_pr__special_nfet_latch__vth0_diff_0 = '-9.35625e-05*lvn_threshold*lvn_threshold+3.22038e-02*lvn_threshold+2.09520e-02'); libs.tech/combined/parameters/critical.spice:55 (lvn_threshold = 0.0 + MC_PR_SWITCH*AGAUSS(0,0.8,1))
  - dl_process: libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_latch.pm3.spice:49 (lint); libs.tech/combined/parameters/montecarlo.spice:258 (sky130_fd_pr__special_nfet_latch__lint_diff = '-3.03188e-09*poly_cd'); libs.tech/combined/parameters/critical.spice:80 (poly_cd = 0.0 + MC_PR_SWITCH*AGAUSS(0,1.5,1))
- special_pfet_latch W=0.14 L=0.15:
  - dvt_mm: libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_pfet_latch.pm3.spice:74 (vth0, 1 AGAUSS term); libs.tech/combined/sky130.lib.spice:293 (mc_mm_switch = 1); libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_pfet_latch__mismatch.corner.spice:17 (sky130_fd_pr__special_pfet_latch__vth0_slope = 5.567e-03)
  - dl_mm: libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_pfet_latch.pm3.spice:50 (lint, 0 AGAUSS terms)
  - tox_mm: libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_pfet_latch.pm3.spice:42 (tox, 1 AGAUSS term); libs.tech/combined/sky130.lib.spice:293 (mc_mm_switch = 1); libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_pfet_latch__mismatch.corner.spice:16 (sky130_fd_pr__special_pfet_latch__tox_slope = 5.567e-03)
  - dl_process: libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_pfet_latch.pm3.spice:50 (lint); libs.tech/combined/parameters/invariant.spice:668 (sky130_fd_pr__special_pfet_latch__lint_diff = 0.0)
  - process section lacks: vth0: libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_pfet_latch.pm3.spice:74: undefined parameter sky130_fd_pr__special_pfet_latch__vth0_diff_0
- special_nfet_latch W=0.21 L=0.08:
  - dvt_mm: libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_latch.pm3.spice:73 (vth0, 1 AGAUSS term); libs.tech/combined/sky130.lib.spice:293 (mc_mm_switch = 1); libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_latch__mismatch.corner.spice:17 (sky130_fd_pr__special_nfet_latch__vth0_slope = 5.289e-03)
  - dl_mm: libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_latch.pm3.spice:49 (lint, 0 AGAUSS terms)
  - tox_mm: libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_latch.pm3.spice:41 (tox, 1 AGAUSS term); libs.tech/combined/sky130.lib.spice:293 (mc_mm_switch = 1); libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_latch__mismatch.corner.spice:16 (sky130_fd_pr__special_nfet_latch__tox_slope = 5.989e-03)
  - dvt_process: libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_latch.pm3.spice:73 (vth0); libs.tech/combined/parameters/montecarlo.spice:263 (sky130_fd_pr__special_nfet_latch__vth0_diff_0 = '-9.35625e-05*lvn_threshold*lvn_threshold+3.22038e-02*lvn_threshold+2.09520e-02'); libs.tech/combined/parameters/critical.spice:55 (lvn_threshold = 0.0 + MC_PR_SWITCH*AGAUSS(0,0.8,1))
  - dl_process: libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_latch.pm3.spice:49 (lint); libs.tech/combined/parameters/montecarlo.spice:258 (sky130_fd_pr__special_nfet_latch__lint_diff = '-3.03188e-09*poly_cd'); libs.tech/combined/parameters/critical.spice:80 (poly_cd = 0.0 + MC_PR_SWITCH*AGAUSS(0,1.5,1))
- special_pfet_latch W=0.14 L=0.08:
  - dvt_mm: libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_pfet_latch.pm3.spice:224 (vth0, 0 AGAUSS terms)
  - dl_mm: libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_pfet_latch.pm3.spice:201 (lint, 0 AGAUSS terms)
  - tox_mm: libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_pfet_latch.pm3.spice:193 (tox, 0 AGAUSS terms)
  - dl_process: libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_pfet_latch.pm3.spice:201 (lint); libs.tech/combined/parameters/invariant.spice:668 (sky130_fd_pr__special_pfet_latch__lint_diff = 0.0)
  - process section lacks: vth0: libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_pfet_latch.pm3.spice:224: undefined parameter sky130_fd_pr__special_pfet_latch__vth0_diff_0

## Shift mechanism (wrapper subckt, kit parameters redefined by numparam scope)

- zero shift against the kit device, 12 cases (off, subthreshold, on): largest relative difference 0 (bound 1e-9): pass.
- L shift through lint against an instance L change inside the bin, 16 cases: largest relative difference 2.25e-14 (bound 1e-9), currents moved by -12.56% to +12.05%: pass.
- Vt shift against a gate-source offset (subthreshold), as the equivalent gate voltage: largest |dVt_eff - dVt| / |dVt| = 0.0312 (bound 0.05): pass; sense of every shift (vth0 up lowers an nfet's current, raises a pfet's): pass; the same shifts against an offset 6% larger: smallest deviation 0.0609, all past the bound (the check has teeth).

| device | bias | dVt (V) | I shifted / I offset - 1 | mobility estimate - 1 | (dVt_eff - dVt)/dVt | vs 1.06 dVt |
|---|---|---|---|---|---|---|
| special_nfet_latch W=0.21 L=0.15 | off | -0.1 | -0.0214 | -0.0148 | -0.0078 | -0.0640 |
| special_nfet_latch W=0.21 L=0.15 | off | -0.03 | -0.0056 | -0.0037 | -0.0068 | -0.0630 |
| special_nfet_latch W=0.21 L=0.15 | off | 0.03 | +0.0049 | +0.0031 | -0.0060 | -0.0622 |
| special_nfet_latch W=0.21 L=0.15 | off | 0.1 | +0.0137 | +0.0078 | -0.0049 | -0.0612 |
| special_nfet_latch W=0.21 L=0.15 | sub | -0.1 | -0.0214 | -0.0148 | -0.0079 | -0.0641 |
| special_nfet_latch W=0.21 L=0.15 | sub | -0.03 | -0.0056 | -0.0037 | -0.0069 | -0.0631 |
| special_nfet_latch W=0.21 L=0.15 | sub | 0.03 | +0.0049 | +0.0031 | -0.0060 | -0.0622 |
| special_nfet_latch W=0.21 L=0.15 | sub | 0.1 | +0.0137 | +0.0078 | -0.0049 | -0.0612 |
| special_pfet_latch W=0.14 L=0.15 | off | -0.1 | +0.0834 | +0.0652 | -0.0290 | -0.0840 |
| special_pfet_latch W=0.14 L=0.15 | off | -0.03 | +0.0250 | +0.0197 | -0.0298 | -0.0847 |
| special_pfet_latch W=0.14 L=0.15 | off | 0.03 | -0.0249 | -0.0197 | -0.0305 | -0.0853 |
| special_pfet_latch W=0.14 L=0.15 | off | 0.1 | -0.0824 | -0.0654 | -0.0311 | -0.0860 |
| special_pfet_latch W=0.14 L=0.15 | sub | -0.1 | +0.0834 | +0.0652 | -0.0290 | -0.0840 |
| special_pfet_latch W=0.14 L=0.15 | sub | -0.03 | +0.0250 | +0.0197 | -0.0298 | -0.0847 |
| special_pfet_latch W=0.14 L=0.15 | sub | 0.03 | -0.0249 | -0.0197 | -0.0305 | -0.0854 |
| special_pfet_latch W=0.14 L=0.15 | sub | 0.1 | -0.0824 | -0.0654 | -0.0312 | -0.0860 |
| special_nfet_latch W=0.21 L=0.08 | off | -0.1 | -0.0197 | -0.0148 | -0.0072 | -0.0634 |
| special_nfet_latch W=0.21 L=0.08 | off | -0.03 | -0.0052 | -0.0037 | -0.0063 | -0.0625 |
| special_nfet_latch W=0.21 L=0.08 | off | 0.03 | +0.0045 | +0.0031 | -0.0055 | -0.0618 |
| special_nfet_latch W=0.21 L=0.08 | off | 0.1 | +0.0126 | +0.0078 | -0.0045 | -0.0609 |
| special_nfet_latch W=0.21 L=0.08 | sub | -0.1 | -0.0196 | -0.0148 | -0.0073 | -0.0634 |
| special_nfet_latch W=0.21 L=0.08 | sub | -0.03 | -0.0052 | -0.0037 | -0.0063 | -0.0625 |
| special_nfet_latch W=0.21 L=0.08 | sub | 0.03 | +0.0045 | +0.0031 | -0.0055 | -0.0618 |
| special_nfet_latch W=0.21 L=0.08 | sub | 0.1 | +0.0125 | +0.0078 | -0.0045 | -0.0609 |
| special_pfet_latch W=0.14 L=0.08 | off | -0.1 | +0.0832 | +0.0652 | -0.0289 | -0.0839 |
| special_pfet_latch W=0.14 L=0.08 | off | -0.03 | +0.0250 | +0.0197 | -0.0298 | -0.0847 |
| special_pfet_latch W=0.14 L=0.08 | off | 0.03 | -0.0249 | -0.0197 | -0.0304 | -0.0853 |
| special_pfet_latch W=0.14 L=0.08 | off | 0.1 | -0.0822 | -0.0654 | -0.0311 | -0.0859 |
| special_pfet_latch W=0.14 L=0.08 | sub | -0.1 | +0.0832 | +0.0652 | -0.0289 | -0.0839 |
| special_pfet_latch W=0.14 L=0.08 | sub | -0.03 | +0.0250 | +0.0197 | -0.0298 | -0.0847 |
| special_pfet_latch W=0.14 L=0.08 | sub | 0.03 | -0.0249 | -0.0197 | -0.0304 | -0.0853 |
| special_pfet_latch W=0.14 L=0.08 | sub | 0.1 | -0.0822 | -0.0654 | -0.0311 | -0.0860 |

The shifted device and the offset one differ because BSIM3v3.2 (mobmod 1) degrades mobility with (Vgsteff + 2 Vth)/tox: a vth0 shift also moves ueff, a gate offset does not (Vbs and Vds are the same in both, so body effect and DIBL enter both alike). The mobility estimate from the card's ua, ub, tox and vth0 gives most of the difference.

## The kit's own sampling against the read statistics

ln of the off-state channel current (Vgs 0, |Vds| VDD), 400 samples (setseed 1 on, reset per sample); predicted sigma from the read sigmas and the project's sensitivities (each term moved by -/+ one sigma through the kit parameter in a wrapper). Bound: 3.0 standard errors of a sample sigma, 3.0/sqrt(2(N-1)).

| device | section | predicted | sampled | sampled/predicted - 1 | bound | result |
|---|---|---|---|---|---|---|
| special_nfet_latch W=0.21 L=0.15 | tt_mm | 0.8716 | 0.9437 | 0.0828 | 0.1062 | pass |
| special_pfet_latch W=0.14 L=0.15 | tt_mm | 1.07 | 1.04 | -0.0285 | 0.1062 | pass |
| special_nfet_latch W=0.21 L=0.08 | tt_mm | 1.194 | 1.227 | 0.0279 | 0.1062 | pass |
| special_pfet_latch W=0.14 L=0.08 | tt_mm | 0 | 1.209e-13 | no term | 0.1062 | pass |
| special_nfet_latch W=0.21 L=0.15 | mc | 0.7242 | 0.673 | -0.0708 | 0.1062 | pass |
| special_nfet_latch W=0.21 L=0.08 | mc | 0.7321 | 0.6848 | -0.0647 | 0.1062 | pass |
| special_pfet_latch W=0.14 L=0.15 | mc | kit section does not load: undefined sky130_fd_pr__special_pfet_latch__vth0_diff_0 | - | - | - | as read (the reader found it missing) |
| special_pfet_latch W=0.14 L=0.08 | mc | kit section does not load: undefined sky130_fd_pr__special_pfet_latch__vth0_diff_0 | - | - | - | as read (the reader found it missing) |

## The bitcell with zero shifts

Each stored state: the shipped cell, the shifted copy with every shift zero and with dVt scaled by 1 (one draw) in one deck (gmin 1e-15); the zero copy must give the shipped cell's power (relative difference at most 1e-9).

| state | shipped (pW) | zero shift (pW) | relative difference | one draw (pW) |
|---|---:|---:|---:|---:|
| q0 | 1.23545 | 1.23545 | 0.00e+00 | 1.63415 |
| q1 | 1.23545 | 1.23545 | 0.00e+00 | 1.86321 |
