// velt_ctrl: the input latch of velt, 1.2 V standard-cell logic ahead of the eleven level
// shifters of velt_analog (architecture, sections 1 and 8).
//   ld high:   transparent, q follows d and qmode follows mode
//   ld low:    holds the last code and mode
//   rst_n low: clears q to code 0 and qmode to quiet (0), asynchronously, whatever ld does
// mode and qmode: 1 = fast, 0 = quiet.
`timescale 1ns / 1ps

module velt_ctrl (
  input  logic [9:0] d,      // binary code, d[9] the MSB
  input  logic       mode,   // 1 = fast, 0 = quiet
  input  logic       ld,     // latch enable: transparent while high
  input  logic       rst_n,  // asynchronous clear, active low
  output logic [9:0] q,      // code to the level shifters
  output logic       qmode   // mode to its level shifter
);

  // Latch the code and the mode; the clear has priority over ld.
  always_latch begin
    if (!rst_n) begin
      q     = 10'd0;
      qmode = 1'b0;
    end else if (ld) begin
      q     = d;
      qmode = mode;
    end
  end

endmodule
