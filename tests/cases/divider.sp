* divider: a resistor divider with no kit models. divider_dc.raw (a DC sweep of V1,
* 5 points) and divider_tran.raw (a 5 ns transient) beside it are this deck's output,
* run by foldscan.ngspice.run with ngspice-45; tests/unit/test_raw.py reads them.
V1 in 0 1
R1 in out 1k
R2 out 0 1k
C1 out 0 1p
.control
dc V1 0 1 0.25
write divider_dc.raw v(in) v(out)
tran 0.1n 5n
write divider_tran.raw v(out)
.endc
.end
