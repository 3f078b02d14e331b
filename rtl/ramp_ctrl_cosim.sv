// Co-simulation wrapper of the conversion control

// The ports are packed into one input and one output vector, because vlnggen
// reorders separate ports. The first node of a d_cosim port list is the most
// significant bit, so the concatenations below read in netlist order.
module ramp_ctrl_cosim #(
    parameter int N_MAX = 512,
    parameter int C_MAX = 8
) (
    input  logic [4:0]  in_bits,
    output logic [15:0] out_bits
);

  logic clk, rst_n, row_start, frame_start, comp;
  logic sh, cmp_en, src_en, col_en, up, dn, int_rst, valid;
  logic [7:0] code;

  assign {clk, rst_n, row_start, frame_start, comp} = in_bits;
  assign out_bits = {sh, cmp_en, src_en, col_en, up, dn, int_rst, code, valid};

  ramp_ctrl #(.N_MAX(N_MAX), .C_MAX(C_MAX)) control (.*);

  // Report each code as the transient reaches it
  always_ff @(posedge clk) if (valid) $display("logic: code %0d", code);

endmodule
