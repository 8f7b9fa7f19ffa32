// ut_hitlatch_1: set-on-hit latch with asynchronous active-low reset: Q = 0 while RN = 0
// (reset wins over HIT), else Q = 1 once HIT = 1, and Q holds while HIT = 0. Hand-written model.
module ut_hitlatch_1 (input HIT, input RN, output Q);
  reg q;
  always @(HIT or RN)
    if (!RN) q <= 1'b0;
    else if (HIT) q <= 1'b1;
  assign Q = q;
endmodule
