* foldscan_schmittloop: inverter-loop Schmitt trigger, Y = A.
* Efficient Metastability Characterization for Schmitt-Triggers, section IV-C, Fig. 12b.
* The input inverter drives loop node n against the feedback inverter, whose width is
* one tenth of the forward inverter's; that ratio sets the hysteresis.
.subckt foldscan_schmittloop A Y VPWR VGND VPB VNB wn=0.84 wp=1.68 wln=4.2 wlp=8.4 l=0.15
xmpi n A VPWR VPB sky130_fd_pr__pfet_01v8 w={wp} l={l}
xmni n A VGND VNB sky130_fd_pr__nfet_01v8 w={wn} l={l}
xmpf Y n VPWR VPB sky130_fd_pr__pfet_01v8 w={wlp} l={l}
xmnf Y n VGND VNB sky130_fd_pr__nfet_01v8 w={wln} l={l}
xmpb n Y VPWR VPB sky130_fd_pr__pfet_01v8 w={wlp/10} l={l}
xmnb n Y VGND VNB sky130_fd_pr__nfet_01v8 w={wln/10} l={l}
.ends foldscan_schmittloop
