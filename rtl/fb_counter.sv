// Feedback edge counter, handed to the reference domain in Gray code.
module fb_counter (
  input  logic        fb_clk,
  input  logic        ref_clk,
  input  logic        rst_n,        // asynchronous, straight from the port
  input  logic        reset_n,      // reference domain, released synchronously
  output logic [15:0] count         // fb rising edges so far, modulo 2^16
);

  // FB DOMAIN RESET
  logic [1:0] fb_reset_sync;

  always_ff @(posedge fb_clk or negedge rst_n)
    if (!rst_n) fb_reset_sync <= 2'b00;
    else        fb_reset_sync <= {fb_reset_sync[0], 1'b1};

  // GRAY COUNTER
  logic [15:0] binary;
  logic [15:0] gray;
  logic [15:0] binary_next;

  assign binary_next = binary + 16'd1;

  always_ff @(posedge fb_clk or negedge fb_reset_sync[1])
    if (!fb_reset_sync[1]) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end

  // SYNCHRONISER
  // Only the registered Gray word crosses, so a sample taken while it moves is the old or the new
  // count and never a mix of the two.
  logic [15:0] gray_meta;
  logic [15:0] gray_sync;
  logic [15:0] decoded;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
      count     <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
      count     <= decoded;
    end

  for (genvar i = 0; i < 16; i++) begin : decode
    assign decoded[i] = ^(gray_sync >> i);
  end

endmodule
