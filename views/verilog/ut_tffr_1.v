// ut_tffr_1: positive-edge T flip-flop with asynchronous active-low reset:
// Q = 0 while RN = 0, else Q toggles at every rising edge of CLK. Hand-written model.
module ut_tffr_1 (input CLK, input RN, output Q);
  reg q;
  always @(posedge CLK or negedge RN)
    if (!RN) q <= 1'b0;
    else q <= ~q;
  assign Q = q;
endmodule
