// Written by `python -m foldscan liberty --corner tt` at git commit 42b2080
// from foldscan's own ngspice runs; units, thresholds and conditions are those of the kit's
// Liberty sky130_fd_sc_hd__tt_025C_1v80.
`timescale 1ns / 1ps
`celldefine
module foldscan_dlatch (Q, D, GATE);
    output Q;
    input D;
    input GATE;
    reg stored;
    always @*
        if (GATE)
            stored = D;
    buf buf_Q (Q, stored);
    specify
        (D => Q) = (0.225, 0.213);
        (posedge GATE => (Q +: D)) = (0.177, 0.141);
        $setuphold (negedge GATE, posedge D, 0.268, -0.219);
        $setuphold (negedge GATE, negedge D, 0.326, -0.295);
        $width (posedge GATE, 0.446);
    endspecify
endmodule
`endcelldefine
