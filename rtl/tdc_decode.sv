// word[i] is dck as it was i taps before smp. Each inner bit is first replaced by the majority of itself and its
// neighbours, which removes one-tap bubbles and leaves clean edges in place. r is the last rising edge (between taps
// r and r + 1) and D spans k whole periods between the first edge and the farthest edge of the same kind (D = twice
// the first pulse, k = 1, with two edges), so frac = round(256 * (1 - k * (r + 1/2) / D)). keep needs two edges and
// r, D/k - 1 - r >= guard. period is D/k rounded to whole taps, and period_quarters is D/k in quarters of a tap,
// truncated, so that its whole taps are the floor of D/k.
module tdc_decode #(parameter int TAPS = 64) (
  input  logic [TAPS-1:0] word,
  input  logic [5:0]      guard,
  output logic [7:0]      frac,
  output logic [7:0]      period,
  output logic [9:0]      period_quarters,
  output logic            keep);

  localparam int W = $clog2(TAPS) + 2;

  logic [TAPS-1:0] clean;
  logic [W-1:0]    edges, first, second, last_even;

  // bubble filter
  assign clean = {word[TAPS-1],
                  (word[TAPS-1:2] & word[TAPS-2:1]) | (word[TAPS-2:1] & word[TAPS-3:0]) | (word[TAPS-1:2] & word[TAPS-3:0]),
                  word[0]};

  // edge positions along the line
  always_comb begin
    edges     = '0;
    first     = '0;
    second    = '0;
    last_even = '0;
    for (int i = 0; i < TAPS - 1; i++) begin
      if (clean[i] != clean[i + 1]) begin
        if (edges == 0)
          first = W'(i);
        if (edges == 1)
          second = W'(i);
        if ((edges & 1) == 0)
          last_even = W'(i);
        edges = edges + 1'b1;
      end
    end
  end

  logic [W-1:0]       rise, span, cycles;
  logic [2*W+1:0]     need, spent;
  logic signed [2*W+2:0] remain;
  logic               valid;
  logic [2*W+9:0]     numerator;
  logic [7:0]         quotient;
  logic               saturated;
  logic [W+2:0]       quarters;
  logic [W:0]         whole;

  assign rise   = clean[0] ? first : second;
  assign cycles = (edges >= 3) ? (edges - 1'b1) >> 1 : W'(1);
  assign span   = (edges >= 3) ? last_even - first : W'((second - first) << 1);

  // time to the next rising edge in half taps, times k
  assign spent  = (2 * W + 2)'(cycles) * (2 * (2 * W + 2)'(rise) + 1);
  assign remain = $signed({1'b0, (2 * W + 2)'(span) << 1}) - $signed({1'b0, spent});
  assign valid  = edges >= 2 && span != '0 && remain > 0;

  assign numerator = ((2 * W + 10)'(remain) << 7) + (2 * W + 10)'(span >> 1);

  // long division, its remainder on the divisor's width
  function automatic logic [W:0] divided(input logic [W:0] high, input logic [W:0] low, input int steps,
                                         input logic [W-1:0] divisor);
    logic [W:0] rest, result;
    rest   = high;
    result = '0;
    for (int i = W; i >= 0; i--)
      if (i < steps) begin
        rest      = {rest[W-1:0], low[i]};
        result[i] = rest >= (W + 1)'(divisor);
        if (result[i])
          rest = rest - (W + 1)'(divisor);
      end
    return result;
  endfunction

  // frac keeps eight bits of the quotient, so a numerator of 256 spans or more saturates
  assign saturated = numerator >> 8 >= (2 * W + 10)'(span);
  assign quotient  = 8'(divided((W + 1)'(numerator >> 8), (W + 1)'(numerator[7:0]), 8, span));

  // D/k in quarters, its long division on the divisor's width; cycles is never zero
  function automatic logic [W+2:0] in_quarters(input logic [W-1:0] dividend, input logic [W-1:0] divisor);
    logic [W:0]   rest;
    logic [W+2:0] shifted, result;
    rest    = '0;
    shifted = (W + 3)'(dividend) << 2;
    for (int i = W + 2; i >= 0; i--) begin
      rest      = {rest[W-1:0], shifted[i]};
      result[i] = rest >= (W + 1)'(divisor);
      if (result[i])
        rest = rest - (W + 1)'(divisor);
    end
    return result;
  endfunction

  assign quarters = in_quarters(span, cycles);

  // the whole taps, rounded, are the quarters' plus a half
  assign whole = (W + 1)'((quarters + (W + 3)'(2)) >> 2);

  // r >= guard and r + 1 + guard <= D / k
  assign need = (2 * W + 2)'(cycles) * ((2 * W + 2)'(rise) + (2 * W + 2)'(guard) + 1);

  assign frac   = !valid ? 8'd0 : saturated ? 8'd255 : quotient;
  assign period = (whole > 255) ? 8'd255 : 8'(whole);
  assign period_quarters = (quarters > (W + 3)'(1023)) ? 10'd1023 : 10'(quarters);
  assign keep   = valid && rise >= W'(guard) && need <= (2 * W + 2)'(span);

endmodule
