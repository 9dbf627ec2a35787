`timescale 1ps / 1fs

package cal_check;
  int failures = 0;

  task automatic fail(input string where, input string what);
    failures++;
    $display("FAIL %s at %t: %s", where, $realtime, what);
  endtask
endpackage

import cal_check::*;

module cal_macro #(
    parameter real OFFSET0 = 0.0,      // input offset of each read path, positive toward dl = 1, A
    parameter real OFFSET1 = 0.0,
    parameter real OFFSET2 = 0.0,
    parameter real OFFSET3 = 0.0,
    parameter real STEP_A = 2.4e-6,    // trim unit on A, A
    parameter real STEP_B = 2.2e-6,    // trim unit on B, A
    parameter real CELL = 45.0e-6,     // read current of a stored 1, A
    // Within the 2.5 ns high phase the model resolves about 33 nA at its default parameters, and a read
    // it cannot resolve leaves dl as it was, so offsets this close to a boundary may end on either side.
    parameter real TOLERANCE = 0.1e-6, // A
    parameter int  BOUND = 12          // cycles that a search may take from cal_busy to cal_done
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cal_start,
    output logic [15:0] cal_code,
    output logic        cal_busy,
    output logic        cal_done,
    output int          searches       // searches that ended with cal_done
);

  localparam int PATHS = 4;

  logic       wloff, cal_re, sense;
  logic [3:0] dl;
  real        i_read;

  // CONTROLLER AND READ PATHS
  numsense_cal controller (
      .clk, .rst_n, .cal_start, .dl, .wloff, .cal_re, .cal_code, .cal_busy, .cal_done
  );

  // Every cell of the group stores 1, so a search read with its word line up sees the full cell current.
  assign i_read = wloff ? 0.0 : CELL;

  // The macro raises sense while clk is high in a cycle whose re was set on the falling edge before it.
  always @(posedge clk) sense <= cal_re;
  always @(negedge clk) sense <= 1'b0;
  initial sense = 1'b0;

  numsense_readpath #(.OFFSET(OFFSET0), .TRIM_STEP_A(STEP_A), .TRIM_STEP_B(STEP_B)) path0 (
      .sense, .trim(cal_code[3:0]), .i_read, .c_bl(0.2e-12), .c_dl(1.0e-12), .dl(dl[0]));
  numsense_readpath #(.OFFSET(OFFSET1), .TRIM_STEP_A(STEP_A), .TRIM_STEP_B(STEP_B)) path1 (
      .sense, .trim(cal_code[7:4]), .i_read, .c_bl(0.2e-12), .c_dl(1.0e-12), .dl(dl[1]));
  numsense_readpath #(.OFFSET(OFFSET2), .TRIM_STEP_A(STEP_A), .TRIM_STEP_B(STEP_B)) path2 (
      .sense, .trim(cal_code[11:8]), .i_read, .c_bl(0.2e-12), .c_dl(1.0e-12), .dl(dl[2]));
  numsense_readpath #(.OFFSET(OFFSET3), .TRIM_STEP_A(STEP_A), .TRIM_STEP_B(STEP_B)) path3 (
      .sense, .trim(cal_code[15:12]), .i_read, .c_bl(0.2e-12), .c_dl(1.0e-12), .dl(dl[3]));

  // EXPECTED CODE
  // The search keeps the largest count of units that leaves the decision where code 0 put it. An exact tie
  // decides dl = 0, as in the model.
  function automatic logic [3:0] ideal_code(input real offset);
    real units;
    if (offset > 0.0) begin
      units = $ceil(offset / STEP_A) - 1.0;
      return {1'b0, units > 7.0 ? 3'd7 : 3'(int'(units))};
    end
    units = $floor(-offset / STEP_B);
    return {1'b1, units > 7.0 ? 3'd7 : 3'(int'(units))};
  endfunction

  function automatic logic [3:0] same_zero(input logic [3:0] code);
    return code == 4'd8 ? 4'd0 : code;
  endfunction

  function automatic real path_offset(input int path);
    case (path)
      0: return OFFSET0;
      1: return OFFSET1;
      2: return OFFSET2;
      default: return OFFSET3;
    endcase
  endfunction

  task automatic check_codes();
    logic [3:0] code, low, middle, high;
    real        offset;
    // Code 8 leaves every unit off, as code 0 does, so the two count as one.
    for (int path = 0; path < PATHS; path++) begin
      code   = same_zero(cal_code[4 * path +: 4]);
      offset = path_offset(path);
      low    = same_zero(ideal_code(offset - TOLERANCE));
      middle = same_zero(ideal_code(offset));
      high   = same_zero(ideal_code(offset + TOLERANCE));
      if ($test$plusargs("codes"))
        $display("code %m path %0d offset %.6e step_a %.6e step_b %.6e code %0d", path, offset, STEP_A, STEP_B, code);

      if (code[2:0] != 0 && ((offset > TOLERANCE && code[3]) || (offset < -TOLERANCE && !code[3])))
        fail($sformatf("%m"), $sformatf("path %0d ends on code %0d, which adds to an offset of %.4f uA",
                                        path, code, offset * 1.0e6));
      if (code != low && code != middle && code != high)
        fail($sformatf("%m"), $sformatf("path %0d ends on code %0d for an offset of %.4f uA, expected %0d",
                                        path, code, offset * 1.0e6, middle));
    end
  endtask

  // EDGES OF THE TRIM CONTROLS
  // A change under reset is exempt, because the reset is asynchronous.
  realtime last_fall = -1.0;

  always @(negedge clk) last_fall = $realtime;

  always @(cal_code or cal_re or wloff)
    if (rst_n === 1'b1 && $realtime != last_fall)
      fail($sformatf("%m"), $sformatf("cal_code, cal_re or wloff changed away from a falling edge (code %h re %b wloff %b)",
                                      cal_code, cal_re, wloff));

  // RESET VALUES
  always @(clk)
    if (rst_n === 1'b0 && {cal_busy, cal_done, cal_re, wloff, cal_code} !== '0)
      fail($sformatf("%m"), "outputs away from their reset values while rst_n is low");

  // READ CYCLES AND HANDSHAKE
  logic read_last, busy_last, done_last, start_at_fall;
  logic [15:0] code_last;
  int cycles, reads;
  bit bound_reported;

  always @(negedge clk) start_at_fall = cal_start;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      read_last      <= 1'b0;
      busy_last      <= 1'b0;
      done_last      <= 1'b0;
      cycles         <= 0;
      reads          <= 0;
      bound_reported <= 1'b0;
    end else begin
      if (cal_re && wloff !== 1'b1)
        fail($sformatf("%m"), "wloff is not high during a search read");
      if (cal_re && read_last)
        fail($sformatf("%m"), "read in the cycle whose rising edge samples dl");
      if (cal_re && cal_busy !== 1'b1)
        fail($sformatf("%m"), "read outside a search");
      if (cal_busy === 1'b1 && cal_done === 1'b1)
        fail($sformatf("%m"), "cal_busy and cal_done both high");
      if ((^{cal_busy, cal_done, cal_re, wloff, cal_code}) === 1'bx)
        fail($sformatf("%m"), "unknown controller output");

      if (cal_busy && !busy_last && !start_at_fall)
        fail($sformatf("%m"), "search started without cal_start");
      if (cal_done && done_last && cal_code != code_last)
        fail($sformatf("%m"), "cal_code moved while cal_done was high");
      if (!cal_done && done_last && !cal_busy)
        fail($sformatf("%m"), "cal_done dropped without a new search");

      if (cal_busy) begin
        cycles <= busy_last ? cycles + 1 : 1;
        reads  <= (busy_last ? reads : 0) + cal_re;
        if (busy_last && cycles + 1 > BOUND && !bound_reported) begin
          fail($sformatf("%m"), $sformatf("search did not end within %0d cycles", BOUND));
          bound_reported <= 1'b1;
        end
      end else if (busy_last) begin
        bound_reported <= 1'b0;
        if (!cal_done)
          fail($sformatf("%m"), "search ended without cal_done");
        if (reads != PATHS)
          fail($sformatf("%m"), $sformatf("search made %0d reads, not 4", reads));
        check_codes();
      end

      read_last <= cal_re;
      busy_last <= cal_busy;
      done_last <= cal_done;
      code_last <= cal_code;
    end

  initial searches = 0;

  always @(posedge clk)
    if (rst_n && busy_last && !cal_busy && cal_done)
      searches <= searches + 1;

endmodule
