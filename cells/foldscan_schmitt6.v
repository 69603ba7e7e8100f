// Written by `python -m foldscan liberty --corner tt` at git commit 42b2080
// from foldscan's own ngspice runs; units, thresholds and conditions are those of the kit's
// Liberty sky130_fd_sc_hd__tt_025C_1v80.
`timescale 1ns / 1ps
`celldefine
module foldscan_schmitt6 (Y, A);
    output Y;
    input A;
    not not_Y (Y, A);
    specify
        (A => Y) = (0.201, 0.162);
    endspecify
endmodule
`endcelldefine
