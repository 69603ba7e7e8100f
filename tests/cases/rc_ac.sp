* rc_ac: an RC low-pass with no kit models
* v(out) = 1 / (1 + jwRC) with RC = 1 ns. rc_ac.raw beside it (a complex binary AC sweep,
* 5 points a decade from 1 MHz to 10 GHz, 21 points) is this deck's output, run as
* "ngspice -b rc_ac.sp" in this folder with ngspice-45; tests/unit/test_raw.py reads it.
V1 in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 1p
.control
set filetype=binary
ac dec 5 1e6 1e10
write rc_ac.raw v(out) i(V1)
.endc
.end
