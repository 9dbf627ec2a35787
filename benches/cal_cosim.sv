// numsense_cal with its ports packed into one input and one output vector for ngspice's d_cosim.
`timescale 1ps / 1ps

module cal_cosim (
    input  logic [7:0]  in,    // clk rst_n cal_start user_re dl[3:0]
    output logic [19:0] out    // cal_code[15:0] re wloff cal_busy cal_done
);

  logic       clk, rst_n, cal_start, user_re;
  logic [3:0] dl;
  logic       cal_re, wloff, cal_busy, cal_done;
  logic [15:0] cal_code;

  assign {clk, rst_n, cal_start, user_re, dl} = in;

  numsense_cal controller (
      .clk(clk), .rst_n(rst_n), .cal_start(cal_start), .dl(dl),
      .wloff(wloff), .cal_re(cal_re), .cal_code(cal_code), .cal_busy(cal_busy), .cal_done(cal_done)
  );

  // The macro's re is the controller's during a search and the user's otherwise. This stands for the
  // wiring that a user of the macro puts beside the controller.
  assign out = {cal_code, cal_busy ? cal_re : user_re, wloff, cal_busy, cal_done};

endmodule
