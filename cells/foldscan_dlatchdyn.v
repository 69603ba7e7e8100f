// Written by `python -m foldscan liberty --corner tt` at git commit 42b2080
// from foldscan's own ngspice runs; units, thresholds and conditions are those of the kit's
// Liberty sky130_fd_sc_hd__tt_025C_1v80.
`timescale 1ns / 1ps
`celldefine
module foldscan_dlatchdyn (Q_N, D, GATE);
    output Q_N;
    input D;
    input GATE;
    reg stored;
    always @*
        if (GATE)
            stored = D;
    not not_Q_N (Q_N, stored);
    specify
        (D => Q_N) = (0.194, 0.192);
        (posedge GATE => (Q_N -: D)) = (0.118, 0.127);
        $setuphold (negedge GATE, posedge D, 0.236, -0.202);
        $setuphold (negedge GATE, negedge D, 0.353, -0.233);
        $width (posedge GATE, 0.450);
    endspecify
endmodule
`endcelldefine
