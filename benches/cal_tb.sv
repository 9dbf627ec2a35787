`timescale 1ps / 1fs

module cal_tb;

  localparam int  SETS = 3;                 // trim steps of typical, slow and fast read paths
  localparam int  CASE_GROUPS = 18;         // four offsets a group
  localparam int  GROUPS = SETS * CASE_GROUPS;
  localparam int  WAIT_BOUND = 12;          // cycles from the cal_start pulse to cal_done
  localparam real NUDGE = 0.2e-6;           // beside a decision boundary, twice the tolerance, A

  // OFFSET CASES
  function automatic real step_a(input int set);
    case (set)
      0: return 2.4e-6;
      1: return 1.55e-6;
      default: return 4.2e-6;
    endcase
  endfunction

  function automatic real step_b(input int set);
    case (set)
      0: return 2.2e-6;
      1: return 1.35e-6;
      default: return 3.26e-6;
    endcase
  endfunction

  // Even cases are positive and take steps of A, odd cases are negative and take steps of B, so every
  // group holds both signs. Steps 1 to 7 each give four cases: just below, on and just above the boundary,
  // and half a step beyond it.
  function automatic real case_offset(input int index, input int set);
    int  size;
    real step, value;
    size = index / 2;
    step = index % 2 ? step_b(set) : step_a(set);
    if (size >= 4 && size < 32)
      case ((size - 4) % 4)
        0: value = (1 + (size - 4) / 4) * step - NUDGE;
        1: value = (1 + (size - 4) / 4) * step;
        2: value = (1 + (size - 4) / 4) * step + NUDGE;
        default: value = (1.5 + (size - 4) / 4) * step;
      endcase
    else
      case (size)
        0: value = 0.0;
        1: value = 5.0e-9;
        2: value = 0.3e-6;
        3: value = 0.5 * step;
        32: value = 8.0 * step;
        33: value = 10.0 * step;
        34: value = 20.0 * step;
        default: value = 0.98 * step;
      endcase
    return index % 2 ? -value : value;
  endfunction

  // MACROS
  logic clk = 1'b0, rst_n, cal_start = 1'b0;
  int   searches [GROUPS];

  always #2500 clk = ~clk;

  for (genvar group = 0; group < GROUPS; group++) begin : groups
    localparam int SET = group / CASE_GROUPS;
    localparam int FIRST = 4 * (group % CASE_GROUPS);

    cal_macro #(
        .OFFSET0(case_offset(FIRST, SET)), .OFFSET1(case_offset(FIRST + 1, SET)),
        .OFFSET2(case_offset(FIRST + 2, SET)), .OFFSET3(case_offset(FIRST + 3, SET)),
        .STEP_A(step_a(SET)), .STEP_B(step_b(SET))
    ) macro (
        .clk, .rst_n, .cal_start, .cal_code(), .cal_busy(), .cal_done(), .searches(searches[group])
    );
  end

  // SEQUENCE STEPS
  int counted [GROUPS];

  task automatic mark();
    foreach (counted[group]) counted[group] = searches[group];
  endtask

  function automatic int behind(input int added);
    int count = 0;
    foreach (counted[group]) count += searches[group] < counted[group] + added;
    return count;
  endfunction

  task automatic expect_searches(input int added, input string what);
    foreach (counted[group])
      if (searches[group] != counted[group] + added)
        fail($sformatf("cal_tb.groups[%0d]", group),
             $sformatf("%s: %0d searches ended, expected %0d", what, searches[group] - counted[group], added));
  endtask

  task automatic pulse_start();
    @(negedge clk) cal_start <= 1'b1;
    @(negedge clk) cal_start <= 1'b0;
  endtask

  task automatic calibrate(input string what);
    mark();
    pulse_start();
    for (int cycle = 0; cycle < WAIT_BOUND && behind(1) > 0; cycle++)
      @(posedge clk);
    repeat (2) @(posedge clk);
    expect_searches(1, {what, ", waited ", $sformatf("%0d", WAIT_BOUND), " cycles"});
  endtask

  // USER SEQUENCE
  initial begin
    $timeformat(-9, 3, " ns", 0);
    $display("%0d macros, %0d read paths", GROUPS, 4 * GROUPS);

    // reset asserted from power-up
    #1000 rst_n = 1'b0;
    repeat (6) @(posedge clk);
    rst_n <= 1'b1;
    mark();
    repeat (4) @(posedge clk);
    expect_searches(0, "idle after reset");

    calibrate("first calibration");
    repeat (5) @(posedge clk);
    calibrate("second calibration");

    // reset asserted in the high phase of the second read
    mark();
    pulse_start();
    repeat (3) @(posedge clk);
    #1000 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    rst_n <= 1'b1;
    repeat (2) @(posedge clk);
    expect_searches(0, "reset during a search");
    calibrate("calibration after a reset during a search");

    // cal_start held high runs one search
    mark();
    @(negedge clk) cal_start <= 1'b1;
    repeat (30) @(posedge clk);
    @(negedge clk) cal_start <= 1'b0;
    repeat (5) @(posedge clk);
    expect_searches(1, "cal_start held high for 30 cycles");

    // cal_start pulsed, and raised and held, during a search
    mark();
    pulse_start();
    repeat (3) @(posedge clk);
    pulse_start();
    repeat (20) @(posedge clk);
    expect_searches(1, "cal_start pulsed during a search");
    mark();
    pulse_start();
    repeat (3) @(posedge clk);
    @(negedge clk) cal_start <= 1'b1;
    repeat (20) @(posedge clk);
    @(negedge clk) cal_start <= 1'b0;
    repeat (5) @(posedge clk);
    expect_searches(1, "cal_start raised during a search and held");

    calibrate("last calibration");

    $display("failures = %0d", cal_check::failures);
    $finish;
  end

endmodule
