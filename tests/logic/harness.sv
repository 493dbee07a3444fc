`timescale 1ps / 1ps
// Reference clock, control snapshots, fb edge replay and a tap model around the controller for the cocotb bench.
module harness (
  input  logic        rst_n,
  input  logic [4:0]  reg_address,
  input  logic [15:0] reg_write_data,
  input  logic        reg_write,
  input  logic [95:0] fb_toggles,   // six slots of {used, level, 14-bit time in ps after ref rises}
  output logic [76:0] observed      // {tap word run, read data, locked, cal_fail, fall and rise controls}
);

  localparam int HALF_PERIOD = 5000;
  localparam int TAP_RETIME  = 9000;  // longest load after a strobe edge, 8.5 ns at the tap bench's worst count

  logic ref_clk = 1'b0;
  logic fb_clk  = 1'b0;

  logic [15:0] reg_read_data;
  logic [5:0]  band;
  logic [3:0]  icp;
  logic [4:0]  preset;
  logic        en_bias, en_vco, hold, aac_fast, en_div, rst_b, en_pfd, en_cp, en_buf, locked, cal_fail;
  logic        tap_en, tap_stb;
  logic [1:0]  tap_ratio;

  daufrac_ctrl dut (.*);

  always #HALF_PERIOD ref_clk = ~ref_clk;

  // SNAPSHOTS
  // Taken 1 ps after each reference edge, once the controller's registers have moved.
  logic [27:0] controls;
  logic [27:0] rise_controls = '0;
  logic [27:0] fall_controls = '0;
  logic [15:0] rise_read_data = '0;
  logic [1:0]  rise_status = '0;
  logic [2:0]  tap_word = '0;       // {enable, ratio} the tap model runs
  logic [2:0]  rise_tap_word = '0;
  logic        moved = 1'b0;        // toggles whenever a snapshot differs from the one before

  assign controls = {tap_stb, tap_ratio, tap_en, en_buf, en_cp, en_pfd, rst_b, en_div, aac_fast, hold, en_vco,
                     en_bias, preset, icp, band};
  assign observed = {rise_tap_word, rise_read_data, rise_status, fall_controls, rise_controls};

  always @(posedge ref_clk) begin
    #1;
    if (controls != fall_controls) moved = ~moved;
    rise_controls  = controls;
    rise_read_data = reg_read_data;
    rise_status    = {locked, cal_fail};
    rise_tap_word  = tap_word;
  end

  always @(negedge ref_clk) begin
    #1;
    if (controls != rise_controls) moved = ~moved;
    fall_controls = controls;
  end

  // TAP MODEL
  // Like the tap, the model re-times only the strobe and then loads the whole word, on either edge.
  always @(tap_stb) begin
    #TAP_RETIME;
    tap_word = {tap_en, tap_ratio};
  end

  // FB REPLAY
  // Each slot holds one fb transition of the coming reference period. The bench writes the slots at
  // the rising edge and they are read 1 ps later, so a transition at 0 ps lands at 1 ps.
  for (genvar i = 0; i < 6; i++) begin : slots
    always @(posedge ref_clk) begin : replay
      logic [15:0] slot;
      #1;
      slot = fb_toggles[16 * i +: 16];
      if (slot[15]) begin
        if (slot[13:0] > 14'd1) #(slot[13:0] - 14'd1);
        fb_clk = slot[14];
      end
    end
  end

endmodule
