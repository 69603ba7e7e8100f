* rc: an input pin with a known 10 fF behind 1 kohm, and 1 Mohm to ground, with no kit
* models. tests/unit/test_power.py runs it and reads rc_tran.raw.
Vdd vdd 0 1.8
Vin in 0 pwl(0 0 1n 0 1.1n 1.8 4n 1.8 4.1n 0 7n 0)
R1 in x 1k
C1 x 0 10f
R2 in 0 1meg
Rl vdd 0 1g
.control
tran 20p 7n
write rc_tran.raw v(in) i(vin) i(vdd)
.endc
.end
