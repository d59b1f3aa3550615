// First-order sigma-delta dither of the fine-bank LSB, clocked by the reference.
module sigma_delta (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [7:0] fine_in,
  input  logic [4:0] fraction,
  output logic [7:0] fine_out
);

  logic [4:0] accumulator;
  logic [5:0] sum;
  logic [8:0] dithered;

  assign sum = {1'b0, accumulator} + {1'b0, fraction};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      accumulator <= '0;
    else
      accumulator <= sum[4:0];

  // The carry is added to the registered integer without another register, so the dither adds no
  // cycle to the loop latency.
  assign dithered = {1'b0, fine_in} + {8'd0, sum[5]};
  assign fine_out = dithered[8] ? 8'hff : dithered[7:0];

endmodule
