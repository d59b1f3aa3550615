// Register that drives both capacitor banks from one reference edge, with the sigma-delta accumulator.
module bank_register (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       hold,
  input  logic [4:0] coarse_next,
  input  logic [7:0] fine_next,       // dithered fine word
  input  logic [4:0] dither_next,
  input  logic [7:0] fine_held,       // rounded integral
  output logic [4:0] coarse,
  output logic [7:0] fine,
  output logic [4:0] dither
);

  logic [7:0] fine_q;
  logic       coarse_clock;

  // The coarse word changes only at a band hop, so it is clocked only then, and in reset.
  clock_gate coarse_gate (.clk, .enable(coarse_next != coarse || !rst_n), .gated(coarse_clock));

  always_ff @(posedge coarse_clock or negedge rst_n)
    if (!rst_n)
      coarse <= 5'd16;
    else
      coarse <= coarse_next;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      fine_q <= 8'd128;
      dither <= '0;
    end else begin
      fine_q <= hold ? fine_held : fine_next;
      if (!hold)
        dither <= dither_next;
    end

  // The reference may have stopped when hold rises, so the rounded integral is selected without waiting
  // for an edge. It is the register's own next value while hold lasts, so the release is seamless.
  assign fine = hold ? fine_held : fine_q;

endmodule
