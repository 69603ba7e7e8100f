* power_known: an inverter of ideal switches with known capacitors and resistors, no kit
* models. A carries 3 fF to VGND. Y is switched to VPWR while A is low and to VGND while it
* is high, and carries 2 fF. R0 draws VPWR^2 / 1 Gohm, and R1 another VPWR^2 / 2 Gohm while
* A is high.
.subckt power_known A Y VPWR VGND VPB VNB
Cin A VGND 3f
Cy Y VGND 2f
Sup Y VPWR VGND A low_on
Sdown Y VGND A VGND high_on
R0 VPWR VGND 1g
R1 VPWR n 2g
Sleak n VGND A VGND high_on
.model high_on sw vt=0.9 vh=0 ron=1k roff=1e15
.model low_on sw vt=-0.9 vh=0 ron=1k roff=1e15
.ends power_known
