* foldscan_dlatch: static D latch, transparent while GATE is high, Q = D.
* Analysis of Metastable Operation in a CMOS Dynamic D-Latch, section 2, Fig. 3, behind a
* buffer on D: D -> inverter -> dn -> inverter -> db, and db passes a transmission gate to
* storage node x; x -> inverter -> y -> inverter -> Q, and a second transmission gate, open
* while GATE is low, closes the loop from Q to x. Q is a loop node with no buffer, so its load
* is part of the storage loop.
.subckt foldscan_dlatch D GATE Q VPWR VGND VPB VNB wn=0.5 wp=1 wbn=2 wbp=4 wtn=0.42 wtp=0.42 l=0.15
xmpa dn D VPWR VPB sky130_fd_pr__pfet_01v8 w={wp} l={l}
xmna dn D VGND VNB sky130_fd_pr__nfet_01v8 w={wn} l={l}
xmpb db dn VPWR VPB sky130_fd_pr__pfet_01v8 w={wbp} l={l}
xmnb db dn VGND VNB sky130_fd_pr__nfet_01v8 w={wbn} l={l}
xmpc gn GATE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l={l}
xmnc gn GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l={l}
xmnt db GATE x VNB sky130_fd_pr__nfet_01v8 w={wtn} l={l}
xmpt db gn x VPB sky130_fd_pr__pfet_01v8 w={wtp} l={l}
xmp1 y x VPWR VPB sky130_fd_pr__pfet_01v8 w={wp} l={l}
xmn1 y x VGND VNB sky130_fd_pr__nfet_01v8 w={wn} l={l}
xmp2 Q y VPWR VPB sky130_fd_pr__pfet_01v8 w={wp} l={l}
xmn2 Q y VGND VNB sky130_fd_pr__nfet_01v8 w={wn} l={l}
xmnf Q gn x VNB sky130_fd_pr__nfet_01v8 w={wtn} l={l}
xmpf Q GATE x VPB sky130_fd_pr__pfet_01v8 w={wtp} l={l}
.ends foldscan_dlatch
