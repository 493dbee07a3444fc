`timescale 1ns / 1ps
// Reset test of the controller: no output bit may be unknown in reset or after it.
module reset_tb;

  localparam int RESET_CYCLES = 20;
  localparam int CHECK_CYCLES = 4000;   // BIAS, VCO_ON and the start of the band search

  logic        ref_clk = 1'b0;
  logic        fb_clk  = 1'b0;
  logic        rst_n   = 1'b1;
  logic [4:0]  reg_address = '0;
  logic [15:0] reg_write_data = '0;
  logic        reg_write = 1'b0;

  logic [15:0] reg_read_data;
  logic [5:0]  band;
  logic [3:0]  icp;
  logic [4:0]  preset;
  logic        en_bias, en_vco, hold, aac_fast, en_div, rst_b, en_pfd, en_cp, en_buf, locked, cal_fail;
  logic        tap_en, tap_stb;
  logic [1:0]  tap_ratio;

  daufrac_ctrl dut (.*);

  // CLOCKS
  // fb runs free and slightly slow, so the Gray counter and its synchroniser move during the test.
  always #5.0 ref_clk = ~ref_clk;
  always #5.1 fb_clk  = ~fb_clk;

  // CHECK
  logic [69:0] outputs;
  logic [69:0] unknown;
  int          checks = 0;

  assign outputs = {reg_read_data, band, icp, preset, en_bias, en_vco, hold, aac_fast, en_div, rst_b,
                    en_pfd, en_cp, en_buf, locked, cal_fail, tap_en, tap_ratio, tap_stb, 22'd0};

  task automatic check();
    for (int i = 0; i < 70; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    checks++;
  endtask

  // SEQUENCE
  initial begin
    unknown = '0;
    #2 rst_n = 1'b0;
    repeat (RESET_CYCLES) begin
      @(posedge ref_clk) #1 check();
      @(negedge ref_clk) #1 check();
    end

    @(posedge ref_clk) #1 rst_n = 1'b1;
    for (int cycle = 0; cycle < CHECK_CYCLES; cycle++) begin
      // every register is read back in turn
      reg_address = 5'(cycle);
      @(posedge ref_clk) #1 check();
      @(negedge ref_clk) #1 check();
    end

    for (int i = 0; i < 70; i++)
      if (unknown[i]) $display("unknown output bit %0d", i);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
