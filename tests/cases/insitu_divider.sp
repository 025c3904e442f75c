* raw file case for insitu::read_raw: ngspice -b insitu_divider.sp writes insitu_divider.raw
v1 a 0 pwl(0 0 1n 1.8)
r1 a b 1k
r2 b 0 1k
.option interp
.control
save all
tran 0.5n 1n 0 0.1n
set filetype=ascii
write insitu.raw
.endc
.end
