`timescale 1ps / 1fs

module cal_reset_tb;

  localparam int HELD = 4;      // cycles with rst_n low
  localparam int IDLE = 4;      // cycles from release to cal_start
  localparam int AFTER = 16;    // cycles from cal_start to the end

  logic        clk = 1'b0, rst_n, cal_start = 1'b0;
  logic        wloff, cal_re, cal_busy, cal_done, sense = 1'b0;
  logic [15:0] cal_code;
  logic [3:0]  dl, path_dl;
  logic        read_seen = 1'b0;
  real         i_read;

  always #2500 clk = ~clk;

  // DESIGN
  numsense_cal controller (
      .clk, .rst_n, .cal_start, .dl, .wloff, .cal_re, .cal_code, .cal_busy, .cal_done
  );

  assign i_read = wloff ? 0.0 : 45.0e-6;

  always @(posedge clk) sense <= cal_re;
  always @(negedge clk) sense <= 1'b0;

  // The data lines hold no value before the first read.
  always @(negedge sense) read_seen <= 1'b1;
  assign dl = read_seen ? path_dl : 4'bx;

  for (genvar path = 0; path < 4; path++) begin : paths
    numsense_readpath #(.OFFSET((path - 1.5) * 1.7e-6), .TRIM_STEP_A(2.4e-6), .TRIM_STEP_B(2.2e-6)) model (
        .sense, .trim(cal_code[4 * path +: 4]), .i_read, .c_bl(0.2e-12), .c_dl(1.0e-12), .dl(path_dl[path]));
  end

  // UNKNOWN OUTPUT BITS
  // Counting starts once rst_n is low, and every edge counts the bits that it finds.
  int unknowns = 0, samples = 0;
  bit counting = 1'b0;

  always @(clk)
    if (counting) begin
      samples++;
      foreach (cal_code[bit_index])
        unknowns += (cal_code[bit_index] !== 1'b0 && cal_code[bit_index] !== 1'b1);
      unknowns += (wloff !== 1'b0 && wloff !== 1'b1) + (cal_re !== 1'b0 && cal_re !== 1'b1)
                + (cal_busy !== 1'b0 && cal_busy !== 1'b1) + (cal_done !== 1'b0 && cal_done !== 1'b1);
    end

  // SEQUENCE
  initial begin
    #1000 rst_n = 1'b0;
    counting = 1'b1;
    repeat (HELD) @(posedge clk);
    rst_n <= 1'b1;
    repeat (IDLE) @(posedge clk);
    @(negedge clk) cal_start <= 1'b1;
    @(negedge clk) cal_start <= 1'b0;
    repeat (AFTER) @(posedge clk);
    counting = 1'b0;

    // Without a finished calibration the count covers too little, so no figure is printed.
    if (cal_done === 1'b1 && read_seen)
      $display("reset_unknowns = %0d", unknowns);
    else
      $display("FAIL the calibration after reset did not finish (cal_done %b)", cal_done);
    $finish;
  end

endmodule
