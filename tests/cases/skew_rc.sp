* skew_rc: an RC low-pass driven by PWL D and clock with no kit models, written to skew_rc.raw by "ngspice -b skew_rc.sp" (ngspice-45)
* D rises 0 to 1.8 V at 1 ns in 1 ps into RC = 100 ps, and the clock falls 1.8 to 0 V at 1.1 ns
* in 1 ps, so v(out) crosses 90 % of VDD at 1.0005 ns + 100 ps ln 10 = 1.2308 ns, and tr from the
* clock's 50 % point (1.1005 ns) is 130.26 ps. tests/unit/test_skew.py reads it.
Vdata in 0 pwl(0 0 1n 0 1.001n 1.8)
Vclock clk 0 pwl(0 1.8 1.1n 1.8 1.101n 0)
R1 in out 1k
C1 out 0 0.1p
.control
set filetype=binary
tran 10p 1.5n 0 10p
write skew_rc.raw v(out) v(clk)
.endc
.end
