* linear_loop: a linear two-stage loop of known gain, no kit models. Each stage is
* a VCVS about the bias vm = 0.9 V behind an output resistance ro:
*     n = vm - 26.4575 (FB - vm),    Y = vm - 26.4575 (n - vm)
* so A^2 = 26.4575^2 = 699.9993. linear_loop_broken is the loop broken at its feedback
* net, the feedback input on a last port FB, as loopgain.broken writes a fet cell's;
* linear_loop closes it with FB on Y. ro = 75 kOhm is of the order of the 63 kOhm that
* a 1 GH choke reaches at 1e-5 Hz, comparable to an inverter's output resistance.
.subckt linear_loop_broken A Y VPWR VGND VPB VNB FB k=26.4575 ro=75k
Vbias vm VGND 0.9
E1 n1 vm FB vm {-k}
R1 n1 n {ro}
E2 y1 vm n vm {-k}
R2 y1 Y {ro}
.ends linear_loop_broken

.subckt linear_loop A Y VPWR VGND VPB VNB
xloop A Y VPWR VGND VPB VNB Y linear_loop_broken
.ends linear_loop
