* linear_pair: two equal inverting transconductance stages in a loop, no kit models.
* Each stage draws gm (v(other) - vm) from its node, behind an output conductance g0 and a
* capacitance c, about the bias vm = 0.9 V + 0.2 V(A). Held at Y, the cell's output
* admittance is gm^2 / (g0 + s c) - g0 - s c, so unloaded it grows as exp(t / tau) with
* tau = c / (gm - g0) on the eigenvector v(n) - vm = -(v(Y) - vm), and its stable mode
* decays with c / (gm + g0). The defaults give A = gm / g0 = sqrt(137.5) and tau = 16.40 ps.
.subckt linear_pair A Y VPWR VGND VPB VNB gm=200u g0=17.0561u c=3f
Vbase base VGND 0.9
Evm vm base A VGND 0.2
Gy Y VGND n vm {gm}
Ry Y vm {1 / g0}
Cy Y VGND {c}
Gn n VGND Y vm {gm}
Rn n vm {1 / g0}
Cn n VGND {c}
.ends linear_pair
