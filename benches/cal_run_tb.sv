`timescale 1ps / 1fs

module cal_run_tb;

  // CASES, STEP_A, STEP_B and case_offset(), written by scripts/calibration.py
  `include "cases.svh"

  localparam int GROUPS = CASES / 4;
  localparam int WAIT_BOUND = 12;

  logic clk = 1'b0, rst_n, cal_start = 1'b0;
  int   searches [GROUPS];

  always #2500 clk = ~clk;

  for (genvar group = 0; group < GROUPS; group++) begin : groups
    cal_macro #(
        .OFFSET0(case_offset(4 * group)), .OFFSET1(case_offset(4 * group + 1)),
        .OFFSET2(case_offset(4 * group + 2)), .OFFSET3(case_offset(4 * group + 3)),
        .STEP_A(STEP_A), .STEP_B(STEP_B)
    ) macro (
        .clk, .rst_n, .cal_start, .cal_code(), .cal_busy(), .cal_done(), .searches(searches[group])
    );
  end

  function automatic int finished();
    int count = 0;
    foreach (searches[group]) count += searches[group] == 1;
    return count;
  endfunction

  initial begin
    $timeformat(-9, 3, " ns", 0);
    #1000 rst_n = 1'b0;
    repeat (4) @(posedge clk);
    rst_n <= 1'b1;
    repeat (2) @(posedge clk);

    @(negedge clk) cal_start <= 1'b1;
    @(negedge clk) cal_start <= 1'b0;
    for (int cycle = 0; cycle < WAIT_BOUND && finished() < GROUPS; cycle++)
      @(posedge clk);
    repeat (2) @(posedge clk);
    if (finished() != GROUPS)
      fail("cal_run_tb", $sformatf("%0d of %0d searches did not end", GROUPS - finished(), GROUPS));

    $display("failures = %0d", cal_check::failures);
    $finish;
  end

endmodule
