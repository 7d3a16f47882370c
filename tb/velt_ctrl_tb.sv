// velt_ctrl_tb: self-checking bench of velt_ctrl, the input latch of velt.
// A reference model written here, apart from the RTL, predicts q and qmode after every
// stimulus step; the steps come from a fixed seed. Zero-delay RTL: an ld edge and a move of
// d or mode never share a time step (that race is the latch's setup/hold window, which the
// flow's timing covers); they come 1 ns apart where the bench tests d moving near an edge.
// The reset test fails on any x or z output once rst_n has been low, from time zero, where
// every input is x until the reset.
// The last line is the one the bench's script parses:
//   CTRL_TB_END checks=C mismatches=M unknown=U failures=F
`timescale 1ns / 1ps

module velt_ctrl_tb;

  localparam int STEPS = 20000;  // random steps: each action below is met over a thousand times
  localparam int SEED  = 20261225;

  logic [9:0] d;
  logic       mode, ld, rst_n;
  wire  [9:0] q;
  wire        qmode;

  velt_ctrl dut (.d(d), .mode(mode), .ld(ld), .rst_n(rst_n), .q(q), .qmode(qmode));

  // the reference model's state: the code and mode the latch should show
  logic [9:0] ref_q;
  logic       ref_mode;
  logic       reset_seen;   // rst_n has been low: from then on no output may be x or z
  integer     seed;
  integer     checks, mismatches, unknown;
  initial begin
    checks = 0; mismatches = 0; unknown = 0;
  end

  // Count any x or z on an output once reset has been seen, at every output event, steps or not.
  always @(q or qmode)
    if (reset_seen && (^{q, qmode} === 1'bx)) begin
      unknown = unknown + 1;
      if (unknown <= 10)
        $display("UNKNOWN at %0t ns (output event): q=%b qmode=%b", $time, q, qmode);
    end

  // Update the reference model from the inputs as they stand now.
  task automatic model_update();
    if (rst_n === 1'b0) begin
      ref_q      = 10'd0;
      ref_mode   = 1'b1;   // the clear selects fast mode
      reset_seen = 1'b1;
    end else if (rst_n === 1'b1 && ld === 1'b1) begin
      ref_q    = d;
      ref_mode = mode;
    end
    // rst_n high and ld low: hold
  endtask

  // Compare the outputs with the model, 1 ns after a step (the RTL has no delays).
  task automatic check(input string what);
    #1;
    checks = checks + 1;
    if (reset_seen && (^{q, qmode} === 1'bx)) begin
      unknown = unknown + 1;
      if (unknown <= 10)
        $display("UNKNOWN at %0t ns (%s): q=%b qmode=%b", $time, what, q, qmode);
    end else if (reset_seen && ({q, qmode} !== {ref_q, ref_mode})) begin
      mismatches = mismatches + 1;
      if (mismatches <= 10)
        $display("MISMATCH at %0t ns (%s): q=%b qmode=%b, model q=%b qmode=%b (d=%b mode=%b ld=%b rst_n=%b)",
                 $time, what, q, qmode, ref_q, ref_mode, d, mode, ld, rst_n);
    end
  endtask

  // Apply one step: settle inputs, update the model, check.
  task automatic step(input string what);
    model_update();
    check(what);
  endtask

  // Draw a random code and mode.
  task automatic new_code();
    d    = $random(seed);
    mode = $random(seed);
  endtask

  integer i, action;
  logic [9:0] held;

  initial begin
    seed = SEED;
    ref_q = 'x; ref_mode = 'x; reset_seen = 1'b0;

    // Test reset from time zero: every input x, then rst_n low with the others still x.
    d = 'x; mode = 'x; ld = 'x; rst_n = 'x;
    #5 rst_n = 1'b0;
    step("reset at power-up, inputs x");
    #4 step("reset held, inputs x");
    // set ld low and release reset: the cleared state must hold with d still x
    ld = 1'b0;
    #4 step("ld low under reset, d x");
    rst_n = 1'b1;
    #4 step("reset released, ld low, d x");
    d = 10'h3ff; mode = 1'b1;
    #4 step("d moves with ld low after reset");

    // Load a first code through the transparent latch.
    ld = 1'b1;
    #4 step("ld rises");
    ld = 1'b0;
    #4 step("ld falls");

    // Run random steps from the fixed seed.
    for (i = 0; i < STEPS; i = i + 1) begin
      action = {$random(seed)} % 8;
      case (action)
        0, 1: begin                       // move d and mode, whatever ld is
          new_code();
          #4 step(ld ? "d moves, ld high" : "d moves, ld low");
        end
        2: begin                          // toggle ld
          ld = ~ld;
          #4 step(ld ? "ld rises" : "ld falls");
        end
        3: begin                          // move d 1 ns before ld falls: the new code is held
          ld = 1'b1;
          #4 step("ld high");
          new_code();
          step("d moves 1 ns before ld falls");
          ld = 1'b0;
          #2 step("ld falls 1 ns after d moved");
        end
        4: begin                          // move d 1 ns after ld falls: the old code is held
          ld = 1'b1;
          new_code();
          #4 step("ld high, d moves");
          ld = 1'b0;
          step("ld falls");
          new_code();
          #2 step("d moves 1 ns after ld fell");
        end
        5: begin                          // move d 1 ns before and after ld rises
          ld = 1'b0;
          #4 step("ld low");
          new_code();
          step("d moves 1 ns before ld rises");
          ld = 1'b1;
          step("ld rises 1 ns after d moved");
          new_code();
          #2 step("d moves 1 ns after ld rose");
        end
        6: begin                          // pulse rst_n, ld as it stands (high or low)
          rst_n = 1'b0;
          #4 step(ld ? "reset pulse, ld high" : "reset pulse, ld low");
          new_code();
          #2 step("d moves under reset");
          if ({$random(seed)} % 2) begin
            ld = ~ld;
            #2 step("ld toggles under reset");
          end
          rst_n = 1'b1;
          #4 step(ld ? "reset released, ld high" : "reset released, ld low");
        end
        default: begin                    // several code moves while ld is low: the code holds
          ld = 1'b0;
          #4 step("ld low");
          held = ref_q;
          repeat (3) begin
            new_code();
            #2 step("d moves, ld low, hold");
          end
          if (q !== held) begin
            mismatches = mismatches + 1;
            $display("MISMATCH at %0t ns: code %b not held with ld low (held %b)", $time, q, held);
          end
        end
      endcase
    end

    // Test reset once more with every input x, then report.
    d = 'x; mode = 'x; ld = 'x;
    rst_n = 1'b0;
    #4 step("reset, inputs x");
    #4 step("reset held, inputs x");

    $display("checks = %0d", checks);
    $display("mismatches = %0d", mismatches);
    $display("unknown_after_reset = %0d", unknown);
    $display("CTRL_TB_END checks=%0d mismatches=%0d unknown=%0d failures=%0d",
             checks, mismatches, unknown, mismatches + unknown);
    $finish;
  end

endmodule
