* alias calls with a multiplier: m=1 is dropped, m=2 is refused
.subckt skl_case_pass_pair d g s b
xone d g s b sky130_fd_pr__special_pfet_pass L=0.08 W=0.14 m=1 mult=1
xtwo d g s b sky130_fd_pr__special_pfet_pass L=0.08 W=0.14 m=2 mult=1
.ends skl_case_pass_pair
