* foldscan_schmitt6: six-transistor Schmitt trigger, Y = !A.
* Efficient Metastability Characterization for Schmitt-Triggers, section IV-B, Fig. 12a.
* Stacks mp1-mp2 and mn2-mn1 invert A; the feedback devices mp3 and mn3, gated by Y,
* pull the stack midpoints x and z away from the switching input and set V_L, V_H.
.subckt foldscan_schmitt6 A Y VPWR VGND VPB VNB wn=1 wp=2 wfn=0.5 wfp=1 l=0.15
xmp1 x A VPWR VPB sky130_fd_pr__pfet_01v8 w={wp} l={l}
xmp2 Y A x VPB sky130_fd_pr__pfet_01v8 w={wp} l={l}
xmp3 x Y VGND VPB sky130_fd_pr__pfet_01v8 w={wfp} l={l}
xmn2 Y A z VNB sky130_fd_pr__nfet_01v8 w={wn} l={l}
xmn1 z A VGND VNB sky130_fd_pr__nfet_01v8 w={wn} l={l}
xmn3 z Y VPWR VNB sky130_fd_pr__nfet_01v8 w={wfn} l={l}
.ends foldscan_schmitt6
