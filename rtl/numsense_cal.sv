// Trim search of the four numsense read paths by successive approximation, with every word line off.
module numsense_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cal_start,
    input  logic [3:0]  dl,
    output logic        wloff,
    output logic        cal_re,
    output logic [15:0] cal_code,
    output logic        cal_busy,
    output logic        cal_done
);

  localparam int PATHS = 4;

  typedef enum logic [1:0] {IDLE, READ, WAIT} state_t;

  state_t     state;
  logic [1:0] step;            // 0 reads at code 0, then trim2, trim1, trim0
  logic [3:0] decision;        // dl of the last read
  logic [3:0] first;           // dl at code 0
  logic       start_last;      // cal_start at the last falling edge

  // DECISION SAMPLE
  // A read's dl is valid at the end of its cycle, so it is taken on the rising edge that starts the
  // idle cycle after it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      decision <= '0;
    else if (state == WAIT)
      decision <= dl;
  end

  // SEARCH
  // Every output changes on the falling edge, so a code never changes while the read that uses it runs,
  // and a read never starts inside a high phase.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= IDLE;
      step     <= '0;
      first    <= '0;
      start_last <= 1'b0;
      wloff    <= 1'b0;
      cal_re   <= 1'b0;
      cal_code <= '0;
      cal_busy <= 1'b0;
      cal_done <= 1'b0;
    end else begin
      start_last <= cal_start;

      // A search starts on a rising cal_start only. A held cal_start would otherwise restart the search
      // as soon as it ends and keep the word lines off.
      case (state)
        IDLE:
          if (cal_start && !start_last) begin
            state    <= READ;
            step     <= '0;
            wloff    <= 1'b1;
            cal_re   <= 1'b1;
            cal_code <= '0;
            cal_busy <= 1'b1;
            cal_done <= 1'b0;
          end

        READ: begin
          state  <= WAIT;
          cal_re <= 1'b0;
        end

        WAIT: begin
          for (int path = 0; path < PATHS; path++) begin
            if (step == 2'd0) begin
              // trim3 loads the side that pushes the decision away from its value at code 0
              first[path]            <= decision[path];
              cal_code[4 * path + 3] <= ~decision[path];
              cal_code[4 * path + 2] <= 1'b1;
            end else begin
              // a trial bit stays unless the decision has flipped
              cal_code[4 * path + 3 - int'(step)] <= decision[path] == first[path];
              if (step != 2'd3)
                cal_code[4 * path + 2 - int'(step)] <= 1'b1;
            end
          end

          if (step == 2'd3) begin
            state    <= IDLE;
            wloff    <= 1'b0;
            cal_busy <= 1'b0;
            cal_done <= 1'b1;
          end else begin
            state  <= READ;
            step   <= step + 2'd1;
            cal_re <= 1'b1;
          end
        end

        default:
          state <= IDLE;
      endcase
    end
  end

endmodule
