# Cells

Five own cells, SPICE subcircuits of sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8
(1.8 V devices, models from `libs.tech/combined/sky130.lib.spice`). Ports follow the kit:
signal pins, then VPWR VGND VPB VNB. Sizes are subcircuit parameters (w, l in um, the
units the sky130_fd_pr models take) whose defaults are the design values below; every
length is the kit's least, 0.15 um. `cells.toml` gives each cell's kind, ports, sense,
the internal nets the methods probe, its bias pins and its loop nodes: the slow nodes
besides the output (n of foldscan_schmittloop; x and y of foldscan_dlatch, whose storage
loop closes through Q in hold). A cell with loop nodes is studied as a multi-node loop.

The kit cells sky130_fd_sc_hd__dlxtp_1 and sky130_fd_sc_hd__dfrtp_1 are read from the
kit's `libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice` and not copied.

| cell | devices (W in um) | why |
|---|---|---|
| foldscan_schmitt6 | stacks mp1, mp2 = 2; mn1, mn2 = 1; feedback mp3 = 1, mn3 = 0.5 | p twice n balances the stacks near VDD/2; feedback at half the stack width gives a hysteresis of about 0.4 V (V_L 0.688 V, V_H 1.087 V at tt) with folds well inside the rails |
| foldscan_schmittloop | input inverter n 0.84, p 1.68; forward inverter n 4.2, p 8.4; feedback inverter one tenth of the forward one, n 0.42, p 0.84 | the feedback inverter is one tenth of the forward width as in the paper's inverter loop, and 0.42 um is the kit's least width, so the forward n device is 4.2 um; the input inverter at twice the feedback one overrides it with a wide hysteresis (V_L 0.346 V, V_H 1.165 V) |
| foldscan_schmittadj | as foldscan_schmitt6, with mnb = 1 in series with the n-side feedback device, gate VB | VB sets how hard the stack midpoint z is pulled up while Y is high, so it moves V_H; at VB = VPWR the hysteresis is widest (V_H 1.046 V) |
| foldscan_dlatch | clock inverter n 0.42, p 0.84; transmission gates n 0.42, p 0.42; loop inverters n 0.5, p 1 | least-size switches as in the latch paper's Table 1; equal loop inverters put the metastable point near VDD/2; Q is a loop node with no buffer |
| foldscan_dlatchdyn | clock inverter, input transmission gate and inverter as in foldscan_dlatch | the dynamic latch of the paper's section 3 shares the static latch's switch and inverter sizes, as the paper compares them |

The V_L and V_H above are from `make study` at tt (hyst step, 1 mV sweeps).
