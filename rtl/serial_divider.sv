// Shift-and-add multiplier and restoring divider on one pair of registers, one bit a cycle.
module serial_divider #(
  parameter int HIGH = 19,
  parameter int LOW = 12
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 multiply,       // start: {offset, multiplier} loaded with either
  input  logic                 divide,
  input  logic                 divide_after,   // a divide follows the product
  input  logic [3:0]           bits,           // multiplier bits
  input  logic [HIGH-1:0]      multiplicand,   // both held through the run
  input  logic [HIGH-1:0]      divisor,
  input  logic [HIGH-1:0]      offset,
  input  logic [LOW-1:0]       multiplier,
  output logic [HIGH+LOW-1:0]  result,
  output logic                 busy,
  output logic                 done
);

  // A product of all LOW bits leaves multiplicand * multiplier + offset in the registers, and one of
  // fewer bits leaves it shifted up by the bits left out. A divide shifts the remainder left against
  // the held divisor, one quotient bit a cycle into the low register. A divide that follows a product
  // spends its first cycle on a compare alone, because a numerator at or above the divisor times
  // 2^LOW would overflow the quotient, which then saturates.
  localparam logic [3:0] PRODUCT_LAST = 4'(LOW - 1), DIVIDE_LAST = 4'd15, CHECK = 4'(15 - LOW);

  logic [HIGH-1:0] high;
  logic [LOW-1:0]  low;
  logic [3:0]      count;
  logic            dividing, chained;

  assign result = {high, low};

  // SHARED ADDER
  // A divide adds the inverted divisor and a carry in, and the carry out says that it fits.
  logic [HIGH:0] left, right, total;
  logic          carry, shifting, checking;

  assign checking = dividing && count == CHECK;
  assign shifting = dividing && !checking;
  assign left     = shifting ? {high, low[LOW-1]} : {1'b0, high};
  assign right    = dividing ? ~{1'b0, divisor} : low[0] ? {1'b0, multiplicand} : '0;
  assign {carry, total} = {1'b0, left} + {1'b0, right} + (HIGH + 2)'(dividing);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      high     <= '0;
      low      <= '0;
      count    <= '0;
      dividing <= 1'b0;
      chained  <= 1'b0;
      busy     <= 1'b0;
      done     <= 1'b0;
    end else begin
      done <= 1'b0;

      if (multiply || divide) begin
        {high, low} <= {offset, multiplier};
        count       <= divide ? CHECK + 4'd1 : PRODUCT_LAST + 4'd1 - bits;
        dividing    <= divide;
        chained     <= divide_after;
        busy        <= 1'b1;
      end else if (busy) begin
        count <= count + 4'd1;

        if (!dividing) begin
          {high, low} <= {total[HIGH:1], total[0], low[LOW-1:1]};
          if (count == PRODUCT_LAST) begin
            if (chained) begin
              dividing <= 1'b1;
              count    <= CHECK;
            end else begin
              busy <= 1'b0;
              done <= 1'b1;
            end
          end
        end else if (checking) begin
          if (carry) begin
            low  <= '1;
            busy <= 1'b0;
            done <= 1'b1;
          end
        end else begin
          high <= carry ? total[HIGH-1:0] : left[HIGH-1:0];
          low  <= {low[LOW-2:0], carry};
          if (count == DIVIDE_LAST) begin
            busy <= 1'b0;
            done <= 1'b1;
          end
        end
      end
    end

endmodule
