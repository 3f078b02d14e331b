// Difference ramp conversion control

module ramp_ctrl #(
    // The code is the counter's state less K in the ramp's direction. A flip reaches the first
    // synchroniser flop LAG_CLOCKS edges after the crossing of an integer LSB, and the ramp stops at
    // the edge that sees it through the synchroniser.
    parameter int SYNC_STAGES = 2,
    parameter int LAG_CLOCKS = 1,
    parameter int N_MAX = 512,
    parameter int C_MAX = 8,
    parameter int T_RST_OPEN = 148,
    parameter int T_HOLD = 150,
    parameter int T_WAKE = 151,
    parameter int T_SIGN = 162
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       row_start,
    input  logic       frame_start,
    input  logic       comp,
    output logic       sh,
    output logic       cmp_en,
    output logic       src_en,
    output logic       col_en,
    output logic       up,
    output logic       dn,
    output logic       int_rst,
    output logic [7:0] code,
    output logic       valid
);

  typedef enum logic [2:0] {
    IDLE,
    SAMPLE,
    SETTLE,
    RAMP,
    REPORT,
    POWER_DOWN
  } phase_t;

  localparam int K = SYNC_STAGES + LAG_CLOCKS;

  phase_t       phase;
  logic [9:0]   clock_count;
  logic [7:0]   state;
  logic [8:0]   ramp_count;
  logic [9:0]   counts_since_reset;
  logic [7:0]   conversions_since_reset;
  logic         direction_up;
  logic         reset_pending;
  logic         reset_row;
  logic [SYNC_STAGES-1:0] comp_sync;
  logic         comp_seen;
  logic         flipped;
  logic         at_limit;
  logic         long_enough;

  // Synchronise comparator
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) comp_sync <= '0;
    else comp_sync <= {comp_sync[SYNC_STAGES-2:0], comp};
  end
  assign comp_seen = comp_sync[SYNC_STAGES-1];

  // Stop conditions of the ramp
  assign flipped = direction_up ? !comp_seen : comp_seen;
  assign long_enough = ramp_count >= 9'(K - 1);
  assign at_limit = direction_up ? (state == 8'd254) : (state == 8'd1);

  // Row sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= IDLE;
      clock_count <= '0;
      state <= '0;
      ramp_count <= '0;
      counts_since_reset <= '0;
      conversions_since_reset <= '0;
      direction_up <= 1'b1;
      reset_pending <= 1'b1;
      reset_row <= 1'b0;
      sh <= 1'b0;
      cmp_en <= 1'b0;
      src_en <= 1'b0;
      col_en <= 1'b0;
      up <= 1'b0;
      dn <= 1'b0;
      int_rst <= 1'b0;
      code <= '0;
      valid <= 1'b0;
    end else begin
      valid <= 1'b0;

      if (row_start) begin
        // Start a row: track the column, and reset the integrator where needed
        // The sources leave their idle rail now, so that their bias lines settle before the ramp.
        phase <= SAMPLE;
        clock_count <= 10'd1;
        reset_row <= reset_pending || frame_start;
        int_rst <= reset_pending || frame_start;
        reset_pending <= 1'b0;
        // Count the last clock of a ramp that row_start cuts short, because its source was steered
        // onto Cint for that clock as at a stop
        if (phase == RAMP) state <= direction_up ? state + 8'd1 : state - 8'd1;
        col_en <= 1'b1;
        sh <= 1'b1;
        cmp_en <= 1'b0;
        src_en <= 1'b1;
        up <= 1'b0;
        dn <= 1'b0;
      end else if (phase != IDLE) begin
        clock_count <= clock_count + 10'd1;

        case (phase)
          SAMPLE: begin
            if (clock_count == 10'(T_RST_OPEN)) begin
              int_rst <= 1'b0;
              if (reset_row) begin
                state <= '0;
                counts_since_reset <= '0;
                conversions_since_reset <= '0;
              end
            end
            if (clock_count == 10'(T_HOLD)) sh <= 1'b0;
            if (clock_count == 10'(T_WAKE)) begin
              cmp_en <= 1'b1;
              phase <= SETTLE;
            end
          end

          SETTLE: begin
            if (clock_count == 10'(T_SIGN)) begin
              direction_up <= comp_seen;
              ramp_count <= '0;
              if (comp_seen ? (state == 8'd255) : (state == 8'd0)) begin
                // Already at the end of the range: report it without steering
                phase <= REPORT;
              end else begin
                up <= comp_seen;
                dn <= !comp_seen;
                phase <= RAMP;
              end
            end
          end

          RAMP: begin
            state <= direction_up ? state + 8'd1 : state - 8'd1;
            ramp_count <= ramp_count + 9'd1;
            // Ramp at least K counts, so that a flip before the ramp cannot cut the code short
            if ((flipped && long_enough) || at_limit) begin
              up <= 1'b0;
              dn <= 1'b0;
              phase <= REPORT;
            end
          end

          REPORT: begin
            valid <= 1'b1;
            if (direction_up)
              code <= (state == 8'd255) ? 8'd255 : ((state >= 8'(K)) ? state - 8'(K) : 8'd0);
            else
              code <= (state == 8'd0) ? 8'd0 : ((state <= 8'(255 - K)) ? state + 8'(K) : 8'd255);
            counts_since_reset <= (counts_since_reset + 10'(ramp_count) > 10'(N_MAX))
                ? 10'(N_MAX + 1) : counts_since_reset + 10'(ramp_count);
            if (conversions_since_reset < 8'(C_MAX))
              conversions_since_reset <= conversions_since_reset + 8'd1;
            // Reset the integrator next row after saturation, a long run of counts or C_MAX conversions
            if (state == 8'd0 || state == 8'd255 ||
                counts_since_reset + 10'(ramp_count) > 10'(N_MAX) ||
                conversions_since_reset + 8'd1 >= 8'(C_MAX))
              reset_pending <= 1'b1;
            phase <= POWER_DOWN;
          end

          POWER_DOWN: begin
            cmp_en <= 1'b0;
            src_en <= 1'b0;
            col_en <= 1'b0;
            phase <= IDLE;
          end

          default: phase <= IDLE;
        endcase
      end
    end
  end

endmodule
