// Count of div8 cycles over 32 reference cycles, carried across in Gray code.
module freq_counter (
  input  logic       div8_clk,
  input  logic       div8_rst_n,
  input  logic       ref_clk,
  input  logic       ref_rst_n,
  input  logic       restart,     // start a new window at this reference edge
  input  logic       idle,        // no count needed: stop both sides from the next reference edge
  output logic [9:0] count,       // div8 cycles in the last window, 128 at 1.6 GHz
  output logic       valid        // one cycle, with each new count
);

  // IDLE SYNCHRONISER
  // Both gates also open in reset, so that a simulation that starts in reset clears the registers behind
  // them.
  logic idle_meta, idle_sync, div8_gated;

  always_ff @(posedge div8_clk or negedge div8_rst_n)
    if (!div8_rst_n) begin
      idle_meta <= 1'b0;
      idle_sync <= 1'b0;
    end else begin
      idle_meta <= idle;
      idle_sync <= idle_meta;
    end

  clock_gate div8_gate (.clk(div8_clk), .enable(!idle_sync || !div8_rst_n), .gated(div8_gated));

  // DIV8 DOMAIN
  logic [9:0] binary, binary_next, gray;

  assign binary_next = binary + 10'd1;

  always_ff @(posedge div8_gated or negedge div8_rst_n)
    if (!div8_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end

  // WAKE-UP
  // The div8 side runs again at most three div8 cycles after idle falls, and the synchroniser below reads
  // the word two reference edges late. Windows therefore start again for four edges after idle, so that
  // the first one begins on a running count.
  logic [3:0] awake;
  logic       renew, ref_gated;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n)
      awake <= '0;
    else
      awake <= {awake[2:0], !idle};

  assign renew = restart || idle || !awake[3];

  clock_gate ref_gate (.clk(ref_clk), .enable(!idle || !ref_rst_n), .gated(ref_gated));

  // SYNCHRONISER
  // One bit of the Gray word changes a div8 cycle, so a sample caught mid-change reads the old or the
  // new count and never a mixture.
  logic [9:0] gray_meta, gray_sync, position;

  always_ff @(posedge ref_gated or negedge ref_rst_n)
    if (!ref_rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end

  always_comb
    for (int i = 0; i < 10; i++)
      position[i] = ^(gray_sync >> i);

  // WINDOW
  logic [9:0] start;
  logic [4:0] cycles;

  always_ff @(posedge ref_gated or negedge ref_rst_n)
    if (!ref_rst_n) begin
      start  <= '0;
      cycles <= '0;
      count  <= '0;
    end else if (renew) begin
      start  <= position;
      cycles <= '0;
    end else if (cycles == 5'd31) begin
      count  <= position - start;
      start  <= position;
      cycles <= '0;
    end else
      cycles <= cycles + 5'd1;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n)
      valid <= 1'b0;
    else
      valid <= !renew && cycles == 5'd31;

endmodule
