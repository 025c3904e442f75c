* alias rule cases: a family, its alias, a changed parameter, two elements
.lib fixture
.option scale=1.0u

.subckt skl_case_pfet d g s b
.param l = 1 w = 1 mult = 1
mskl_case_pfet d g s b skl_case_pfet__model l = {l} w = {w}
.model skl_case_pfet__model.0 pmos
+ lmin = 1.0e-8 lmax = 1.0e-5 wmin = 1.0e-8 wmax = 1.0e-5
+ level = 49.0 version = 3.2
.ends skl_case_pfet

.subckt skl_case_alias d g s b
.param l = 1 w = 1 mult = 1
xskl_case_alias d g s b
+ l = {l} w = {w} mult = {mult}
+ skl_case_pfet
.ends skl_case_alias

.subckt skl_case_wider d g s b
.param l = 1 w = 1 mult = 1
xskl_case_wider d g s b
+ l = {l} w = {2 * w} mult = {mult}
+ skl_case_pfet
.ends skl_case_wider

.subckt skl_case_pair d g s b
.param l = 1 w = 1 mult = 1
xone d g s b skl_case_pfet l = {l} w = {w}
xtwo d g s b skl_case_pfet l = {l} w = {w}
.ends skl_case_pair
.endl fixture
