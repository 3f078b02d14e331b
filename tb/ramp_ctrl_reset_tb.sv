// Reset test of the conversion control

`timescale 1ns / 1ps

module ramp_ctrl_reset_tb #(
    parameter int N_MAX = 512,
    parameter int C_MAX = 8
);

  localparam int OUTPUT_BITS = 16;
  localparam int SEED = 7;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic row_start = 1'bx;
  logic frame_start = 1'bx;
  logic comp = 1'bx;
  logic sh, cmp_en, src_en, col_en, up, dn, int_rst, valid;
  logic [7:0] code;
  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown = '0;
  int seed = SEED;

  ramp_ctrl #(.N_MAX(N_MAX), .C_MAX(C_MAX)) dut (.*);

  assign outputs = {sh, cmp_en, src_en, col_en, up, dn, int_rst, valid, code};

  always #5 clk = !clk;

  // Mark every output bit that reads X or Z
  task automatic sample(input string when);
    for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++) begin
      if ($isunknown(outputs[bit_index]) && !unknown[bit_index]) begin
        unknown[bit_index] = 1'b1;
        $display("unknown output bit %0d %s", bit_index, when);
      end
    end
  endtask

  initial begin
    // Hold rst_n low with unknown inputs, then with random ones
    #2 rst_n = 1'b0;
    repeat (3) @(negedge clk);
    sample("in reset with unknown inputs");
    repeat (5) begin
      @(negedge clk);
      row_start = $random(seed);
      frame_start = $random(seed);
      comp = $random(seed);
    end
    sample("in reset with random inputs");

    // Release rst_n with defined inputs
    row_start = 1'b0;
    frame_start = 1'b0;
    comp = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    #1 sample("just after reset");
    repeat (8) begin
      @(negedge clk);
      sample("in the clocks after reset");
    end

    // Start one row and watch a few more clocks
    row_start = 1'b1;
    @(negedge clk);
    row_start = 1'b0;
    repeat (8) begin
      @(negedge clk);
      sample("in the first clocks of a row");
    end

    $display("checked_outputs = %0d", OUTPUT_BITS);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
