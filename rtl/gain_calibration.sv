// Gain calibration: counts at the five presets, the crossing segment's slope and the pump code.
module gain_calibration (
  input  logic             clk,
  input  logic             reset_n,
  input  logic             start,          // pulse
  input  logic             count_done,     // pulse, count valid
  input  logic [15:0]      count,
  output logic [2:0]       point,          // preset being counted, 0..4
  output logic             count_request,  // pulse: apply preset point, settle, count
  output logic [4:0][15:0] counts,         // N0..N4 of the last calibration
  output logic             done,           // pulse
  output logic             ok,             // slope positive
  output logic [3:0]       icp
);

  localparam logic [15:0] TARGET        = 16'd16384;
  localparam logic [21:0] GAIN_CONSTANT = 22'd1105;

  typedef enum logic [2:0] {IDLE, COUNT, SLOPE, SETUP, DIVIDE} phase_t;

  phase_t      phase;
  logic [1:0]  segment;
  logic signed [16:0] slope;          // N(j+1) - N(j), registered
  logic signed [16:0] slope_next;
  logic [21:0] numerator;             // GAIN_CONSTANT + slope
  logic [21:0] step_size;             // 2 * slope
  logic [21:0] product;               // m * step_size
  logic [4:0]  multiple;              // m, 1..16

  // SEGMENT
  // The first segment that brackets the target, else the end segment on the target's side.
  logic [15:0] n0, n1, n2, n3, n4;

  assign {n4, n3, n2, n1, n0} = counts;

  always_comb begin
    if (n0 <= TARGET && TARGET <= n1)      segment = 2'd0;
    else if (n1 <= TARGET && TARGET <= n2) segment = 2'd1;
    else if (n2 <= TARGET && TARGET <= n3) segment = 2'd2;
    else if (n3 <= TARGET && TARGET <= n4) segment = 2'd3;
    else if (TARGET < n0)                  segment = 2'd0;
    else                                   segment = 2'd3;
  end

  always_comb
    case (segment)
      2'd0:    slope_next = $signed({1'b0, n1}) - $signed({1'b0, n0});
      2'd1:    slope_next = $signed({1'b0, n2}) - $signed({1'b0, n1});
      2'd2:    slope_next = $signed({1'b0, n3}) - $signed({1'b0, n2});
      default: slope_next = $signed({1'b0, n4}) - $signed({1'b0, n3});
    endcase

  assign numerator = GAIN_CONSTANT + {5'd0, slope[16:0]};
  assign step_size = {4'd0, slope[16:0], 1'b0};

  // SEQUENCE AND PUMP CODE
  // m = floor((GAIN_CONSTANT + slope) / (2 * slope)) clamped to 1..16 is found by raising m while
  // one more step still fits under the numerator, so no divider is needed.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      phase         <= IDLE;
      point         <= '0;
      count_request <= 1'b0;
      counts        <= '0;
      done          <= 1'b0;
      ok            <= 1'b0;
      icp           <= 4'd7;
      product       <= '0;
      multiple      <= 5'd1;
      slope         <= '0;
    end else begin
      count_request <= 1'b0;
      slope         <= slope_next;
      done          <= 1'b0;

      if (start) begin
        phase         <= COUNT;
        point         <= 3'd0;
        count_request <= 1'b1;
        ok            <= 1'b0;
      end else case (phase)
        IDLE: ;

        COUNT:
          if (count_done) begin
            counts[point] <= count;
            if (point == 3'd4) begin
              phase <= SLOPE;
            end else begin
              point         <= point + 3'd1;
              count_request <= 1'b1;
            end
          end

        // the slope of the last count is registered here, which keeps the segment choice and
        // subtraction out of the decision below
        SLOPE:
          phase <= SETUP;

        SETUP:
          if (slope <= 0) begin
            phase <= IDLE;
            done  <= 1'b1;
          end else begin
            product  <= step_size;
            multiple <= 5'd1;
            phase    <= DIVIDE;
          end

        default:
          if (multiple != 5'd16 && product + step_size <= numerator) begin
            product  <= product + step_size;
            multiple <= multiple + 5'd1;
          end else begin
            icp   <= 4'(multiple - 5'd1);
            ok    <= 1'b1;
            phase <= IDLE;
            done  <= 1'b1;
          end
      endcase
    end

endmodule
