* foldscan_schmittadj: Schmitt trigger with adjustable hysteresis, Y = !A.
* Efficient Metastability Characterization for Schmitt-Triggers, section IV-D.
* The six-transistor circuit with mnb in series with the n-side feedback device:
* VB sets how hard z is pulled up while Y is high, so it moves V_H; VB = VPWR
* gives the widest hysteresis.
.subckt foldscan_schmittadj A VB Y VPWR VGND VPB VNB wn=1 wp=2 wfn=0.5 wfp=1 wb=1 l=0.15
xmp1 x A VPWR VPB sky130_fd_pr__pfet_01v8 w={wp} l={l}
xmp2 Y A x VPB sky130_fd_pr__pfet_01v8 w={wp} l={l}
xmp3 x Y VGND VPB sky130_fd_pr__pfet_01v8 w={wfp} l={l}
xmn2 Y A z VNB sky130_fd_pr__nfet_01v8 w={wn} l={l}
xmn1 z A VGND VNB sky130_fd_pr__nfet_01v8 w={wn} l={l}
xmn3 z Y b VNB sky130_fd_pr__nfet_01v8 w={wfn} l={l}
xmnb b VB VPWR VNB sky130_fd_pr__nfet_01v8 w={wb} l={l}
.ends foldscan_schmittadj
