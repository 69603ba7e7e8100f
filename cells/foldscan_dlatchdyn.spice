* foldscan_dlatchdyn: dynamic D latch, transparent while GATE is high, Q_N = !D.
* Analysis of Metastable Operation in a CMOS Dynamic D-Latch, section 3, Fig. 2, behind a
* buffer on D: D -> inverter -> dn -> inverter -> db, and db passes a transmission gate to
* node x, which holds its charge on the output inverter's gate while GATE is low. There is no
* feedback, so it leaks and is marked dont_use.
.subckt foldscan_dlatchdyn D GATE Q_N VPWR VGND VPB VNB wn=0.5 wp=1 wbn=2 wbp=4 wtn=0.42 wtp=0.42 l=0.15
xmpa dn D VPWR VPB sky130_fd_pr__pfet_01v8 w={wp} l={l}
xmna dn D VGND VNB sky130_fd_pr__nfet_01v8 w={wn} l={l}
xmpb db dn VPWR VPB sky130_fd_pr__pfet_01v8 w={wbp} l={l}
xmnb db dn VGND VNB sky130_fd_pr__nfet_01v8 w={wbn} l={l}
xmpc gn GATE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l={l}
xmnc gn GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l={l}
xmnt db GATE x VNB sky130_fd_pr__nfet_01v8 w={wtn} l={l}
xmpt db gn x VPB sky130_fd_pr__pfet_01v8 w={wtp} l={l}
xmp1 Q_N x VPWR VPB sky130_fd_pr__pfet_01v8 w={wp} l={l}
xmn1 Q_N x VGND VNB sky130_fd_pr__nfet_01v8 w={wn} l={l}
.ends foldscan_dlatchdyn
