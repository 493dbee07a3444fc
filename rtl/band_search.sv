// Successive-approximation band search at the middle preset, with the neighbour compare.
module band_search (
  input  logic        clk,
  input  logic        reset_n,
  input  logic        start,          // pulse
  input  logic        count_done,     // pulse, count valid
  input  logic [15:0] count,
  output logic [5:0]  code,           // band to count, then the band kept
  output logic        count_request,  // pulse: apply code, settle, count
  output logic [2:0]  step,           // 0..5 trials, 6 neighbour, 7 code again (6 when code is 63)
  output logic        done,           // pulse
  output logic        ok,             // kept count within the window
  output logic        above           // kept count at or above the target
);

  localparam logic [15:0] TARGET = 16'd4096;
  localparam int          WINDOW = 16;

  logic        busy;
  logic        finish;
  logic [5:0]  result;
  logic [15:0] count_above;           // N1, the count of result + 1
  logic [15:0] kept_count;

  // SIGNED DIFFERENCES FROM THE TARGET
  logic signed [17:0] error;          // count - target
  logic signed [17:0] error_above;    // N1 - target
  logic signed [17:0] kept_error;

  assign error       = $signed({2'b00, count}) - $signed({2'b00, TARGET});
  assign error_above = $signed({2'b00, count_above}) - $signed({2'b00, TARGET});
  assign kept_error  = $signed({2'b00, kept_count}) - $signed({2'b00, TARGET});

  // SEARCH
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      busy          <= 1'b0;
      finish        <= 1'b0;
      result        <= '0;
      code          <= 6'd32;
      step          <= '0;
      count_request <= 1'b0;
      count_above   <= '0;
      kept_count    <= '0;
      done          <= 1'b0;
      ok            <= 1'b0;
      above         <= 1'b0;
    end else begin
      count_request <= 1'b0;
      finish        <= 1'b0;
      done          <= 1'b0;

      if (start) begin
        busy          <= 1'b1;
        result        <= '0;
        code          <= 6'd32;
        step          <= 3'd0;
        count_request <= 1'b1;
        ok            <= 1'b0;
      end else if (busy && count_done) begin
        if (step <= 3'd5) begin
          // trial of bit 5 - step: keep it when the band still reaches the target
          if (count >= TARGET) begin
            result <= code;
            if (step != 3'd5)       code <= code | (6'd16 >> step);
            else if (code != 6'd63) code <= code + 6'd1;
          end else begin
            if (step != 3'd5) code <= result | (6'd16 >> step);
            else              code <= result + 6'd1;
          end
          step          <= step + 3'd1;
          count_request <= 1'b1;
        end else if (step == 3'd6 && result != 6'd63) begin
          // the neighbour first, then the code again
          count_above   <= count;
          code          <= result;
          step          <= 3'd7;
          count_request <= 1'b1;
        end else begin
          // the neighbour only on a strictly smaller distance, so a tie keeps the code
          if (result != 6'd63 && -error_above < error) begin
            code       <= result + 6'd1;
            kept_count <= count_above;
          end else begin
            kept_count <= count;
          end
          busy   <= 1'b0;
          finish <= 1'b1;
        end
      end

      // WINDOW CHECK
      if (finish) begin
        ok    <= (kept_error <= WINDOW) && (kept_error >= -WINDOW);
        above <= kept_error >= 0;
        done  <= 1'b1;
      end
    end

endmodule
