// Lock detector on the drift of the fb count against the reference count.
module lock_detect (
  input  logic        clk,
  input  logic        reset_n,
  input  logic        enable,
  input  logic [15:0] fb_count,
  output logic        lock,    // drift held within one count for LOCK_WINDOWS windows
  output logic        slip     // pulse: drift beyond one count
);

  localparam int          WINDOW_CYCLES = 256;
  localparam logic [15:0] EXPECTED      = 16'd256;
  localparam int          LOCK_WINDOWS  = 8;

  logic [7:0]        timer;
  logic [15:0]       window_start;
  logic              running;
  logic              primed;
  logic [3:0]        good_windows;
  logic [15:0]       difference;   // this window's count minus the expected count, modulo 2^16
  logic signed [7:0] error;        // the same, clamped
  logic signed [7:0] window_error; // error of the window that just ended
  logic              judge;        // window_error is ready
  logic signed [7:0] drift;        // sum of the window errors since the run began
  logic signed [8:0] drift_next;

  assign difference = fb_count - window_start - EXPECTED;

  logic [7:0] low_byte;

  assign low_byte = difference[7:0];
  assign error    = $signed(difference) > 16'sd64  ? 8'sd64 :
                    $signed(difference) < -16'sd64 ? -8'sd64 : $signed(low_byte);

  assign drift_next = drift + window_error;

  // WINDOWS
  // The windows are back to back and each starts on the sample that ended the last, so the sampling
  // error of the synchroniser does not add up and a drift of two counts is a real slip of the fb
  // phase. The first window after enable only starts the count, because the divide-by-15 restarts
  // in it.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      running      <= 1'b0;
      primed       <= 1'b0;
      timer        <= '0;
      window_start <= '0;
      good_windows <= '0;
      drift        <= '0;
      lock         <= 1'b0;
      slip         <= 1'b0;
      window_error <= '0;
      judge        <= 1'b0;
    end else begin
      slip         <= 1'b0;
      judge        <= 1'b0;
      window_error <= error;

      if (!enable) begin
        running      <= 1'b0;
        primed       <= 1'b0;
        good_windows <= '0;
        drift        <= '0;
        lock         <= 1'b0;
      end else if (!running) begin
        running      <= 1'b1;
        timer        <= 8'(WINDOW_CYCLES - 1);
        window_start <= fb_count;
      end else begin
        timer <= timer - 8'd1;
        if (timer == 8'd0) begin
          window_start <= fb_count;
          primed       <= 1'b1;
          judge        <= primed;
        end

        // The window's error is registered at its last edge and judged one cycle later, which
        // keeps the subtraction and the clamp out of the drift sum.
        if (judge) begin
          if (drift_next > 9'sd1 || drift_next < -9'sd1) begin
            slip         <= 1'b1;
            drift        <= '0;
            good_windows <= '0;
            lock         <= 1'b0;
          end else begin
            drift <= drift_next[7:0];
            if (good_windows != 4'(LOCK_WINDOWS)) good_windows <= good_windows + 4'd1;
            lock <= good_windows >= 4'(LOCK_WINDOWS - 1);
          end
        end
      end
    end

endmodule
