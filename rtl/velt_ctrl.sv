// velt input latch
`timescale 1ns / 1ps

module velt_ctrl (
  input  logic [9:0] d,      // binary code, d[9] the MSB
  input  logic       mode,   // 1 = fast, 0 = quiet
  input  logic       ld,     // latch enable: transparent while high
  input  logic       rst_n,  // asynchronous clear to code 0 in fast mode, active low
  output logic [9:0] q,      // code to the level shifters
  output logic       qmode   // mode to its level shifter
);

  // Latch the code and the mode; the clear has priority over ld.
  // The clear selects fast mode, so that the reset state is reached at the fast step's speed.
  always_latch begin
    if (!rst_n) begin
      q     = 10'd0;
      qmode = 1'b1;
    end else if (ld) begin
      q     = d;
      qmode = mode;
    end
  end

endmodule
