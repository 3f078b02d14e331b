// Self-checking bench of the conversion control

`timescale 1ns / 1ps

module ramp_ctrl_tb #(
    parameter int N_MAX = 512,
    parameter int C_MAX = 8
);

  localparam real PERIOD = 10.0;
  localparam real SETTLE = 0.1;
  localparam int ROW_CLOCKS = 1000;
  localparam int RESET_CLOCKS = 4;

  logic clk;
  logic rst_n;
  logic row_start;
  logic frame_start;
  logic comp;
  logic sh, cmp_en, src_en, col_en, up, dn, int_rst, valid;
  logic [7:0] code;

  ramp_ctrl #(.N_MAX(N_MAX), .C_MAX(C_MAX)) dut (.*);

  initial begin
    clk = 1'b0;
    forever #(PERIOD / 2) clk = !clk;
  end

  // Analog part of the case
  real step_up, step_down, phase_up, phase_down, offset, reset_level;
  real vint;
  real vint_next;
  real vsh;
  real threshold;
  logic ramping;
  logic crossed;
  int forced;

  real flip_delay;
  logic flip_value;
  event flip;

  // Flip the comparator a phase after the crossing
  always @(flip) begin
    #(flip_delay) comp = flip_value;
  end

  // Move VINT by one step for each clock that a source is steered onto it
  // The next step is taken just after an edge, once up and dn hold their new values, so that a
  // crossing and its phase can put the flip up to two clocks ahead.
  initial forever begin
    real step;
    real fraction;
    @(posedge clk);
    #(SETTLE);
    if (ramping) vint = vint_next;
    if (int_rst) vint = reset_level;
    ramping = up || dn;
    threshold = vsh + offset;
    if (ramping) begin
      forced = -1;
      step = up ? step_up : -step_down;
      vint_next = vint + step;
      if (!crossed && (up ? vint_next >= threshold : vint_next <= threshold)) begin
        crossed = 1'b1;
        fraction = (threshold - vint) / (vint_next - vint);
        flip_delay = (fraction + (up ? phase_up : phase_down)) * PERIOD - SETTLE;
        if (flip_delay < 0.001) flip_delay = 0.001;
        flip_value = !up;
        ->flip;
      end
    end else if (forced >= 0) begin
      comp = forced != 0;
    end else begin
      comp = vint < threshold;
    end
  end

  // Checks
  string case_name;
  int row_index;
  int checks = 0;
  int failures = 0;

  function automatic void check(input bit passed, input string what);
    checks++;
    if (!passed) begin
      failures++;
      $display("FAIL %s row %0d: %s", case_name, row_index, what);
    end
  endfunction

  task automatic check_reset_state(input string when);
    #1;
    check({sh, cmp_en, src_en, col_en, up, dn, int_rst, valid, code} == '0,
          $sformatf("outputs not in their reset state %s", when));
  endtask

  task automatic reset_pulse(input string when);
    rst_n = 1'b0;
    check_reset_state(when);
    repeat (RESET_CLOCKS) @(negedge clk);
    rst_n = 1'b1;
  endtask

  // Run one row of the plan and compare it with the model
  task automatic run_row(input real sample, input int force_sign, input bit frame, input int abort,
                         input int abort_clock, input int expect_valid, input int expect_code,
                         input int expect_reset);
    int valid_count = 0;
    int reported = -1;
    bit reset_seen = 1'b0;
    int clock = 1;

    @(negedge clk);
    vsh = sample;
    forced = force_sign;
    crossed = 1'b0;
    row_start = 1'b1;
    frame_start = frame;
    @(negedge clk);
    row_start = 1'b0;
    frame_start = 1'b0;

    while (clock < ROW_CLOCKS) begin
      @(negedge clk);
      if (int_rst) reset_seen = 1'b1;
      if (valid) begin
        valid_count++;
        reported = int'(code);
      end
      if (abort == 1 && clock == abort_clock) begin
        reset_pulse("during the row");
      end else if (abort == 2 && clock == abort_clock) begin
        forced = force_sign;
        crossed = 1'b0;
        row_start = 1'b1;
        @(negedge clk);
        row_start = 1'b0;
        clock = 0;
        abort = 0;
      end
      clock++;
    end

    check(valid_count == expect_valid,
          $sformatf("%0d clocks of VALID, expected %0d", valid_count, expect_valid));
    if (expect_valid > 0)
      check(reported == expect_code, $sformatf("code %0d, expected %0d", reported, expect_code));
    check(reset_seen == (expect_reset != 0),
          $sformatf("reset row %0d, expected %0d", reset_seen, expect_reset));
  endtask

  // Read the plan and run every case
  initial begin
    string plan_path;
    int plan;
    int cases;
    int planned;
    int n_max;
    int c_max;
    int rows;
    int read;
    int case_failures;
    real sample;
    int force_sign, frame, abort, abort_clock, expect_valid, expect_code, expect_reset;

    rst_n = 1'b1;
    row_start = 1'b0;
    frame_start = 1'b0;
    comp = 1'b0;
    vint = 0.0;
    vint_next = 0.0;
    vsh = 0.0;
    ramping = 1'b0;
    crossed = 1'b0;
    forced = -1;

    if (!$value$plusargs("plan=%s", plan_path)) $fatal(1, "no +plan=FILE given");
    plan = $fopen(plan_path, "r");
    if (plan == 0) $fatal(1, "cannot open %s", plan_path);
    read = $fscanf(plan, "%d %d %d %d\n", cases, planned, n_max, c_max);
    if (read != 4) $fatal(1, "the plan has no header line");
    if (n_max != N_MAX || c_max != C_MAX)
      $fatal(1, "the plan is for N_MAX %0d and C_MAX %0d, the bench has %0d and %0d", n_max, c_max,
             N_MAX, C_MAX);

    for (int index = 0; index < cases; index++) begin
      read = $fscanf(plan, "%s %f %f %f %f %f %f %d\n", case_name, step_up, step_down, phase_up,
                     phase_down, offset, reset_level, rows);
      if (read != 8) $fatal(1, "case %0d of the plan is garbled", index);
      case_failures = failures;
      row_index = -1;

      @(negedge clk);
      reset_pulse("at the start of the case");
      repeat (RESET_CLOCKS) @(negedge clk);

      for (row_index = 0; row_index < rows; row_index++) begin
        read = $fscanf(plan, "%f %d %d %d %d %d %d %d\n", sample, force_sign, frame, abort,
                       abort_clock, expect_valid, expect_code, expect_reset);
        if (read != 8) $fatal(1, "row %0d of case %s is garbled", row_index, case_name);
        run_row(sample, force_sign, frame != 0, abort, abort_clock, expect_valid, expect_code,
                expect_reset);
      end
      $display("case %s: %0d rows, %0d failures", case_name, rows, failures - case_failures);
    end

    $fclose(plan);
    if (checks != planned) $display("FAIL plan: %0d checks made, %0d planned", checks, planned);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
