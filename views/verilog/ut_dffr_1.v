// ut_dffr_1: positive-edge D flip-flop with asynchronous active-low reset:
// Q = 0 while RN = 0, else Q takes D at the rising edge of CLK. Hand-written model.
module ut_dffr_1 (input CLK, input D, input RN, output Q);
  reg q;
  always @(posedge CLK or negedge RN)
    if (!RN) q <= 1'b0;
    else q <= D;
  assign Q = q;
endmodule
