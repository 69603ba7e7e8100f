// Two-phase latch synchroniser

module sync2 (
  input  D,
  input  CLK,
  input  CLK_N,
  output Q
);

  wire stage1_master, stage1_slave, stage2_master;

  // Instantiate Yosys's own latch cell (read_verilog -icells), because an inferred
  // latch from always @* or always_latch draws a "Latch inferred" warning.
  \$_DLATCH_P_ stage1_master_latch (.E(CLK_N), .D(D),             .Q(stage1_master));
  \$_DLATCH_P_ stage1_slave_latch  (.E(CLK),   .D(stage1_master), .Q(stage1_slave));
  \$_DLATCH_P_ stage2_master_latch (.E(CLK_N), .D(stage1_slave),  .Q(stage2_master));
  \$_DLATCH_P_ stage2_slave_latch  (.E(CLK),   .D(stage2_master), .Q(Q));

endmodule
