// ut_cntbit_1: counter bit with enable and asynchronous active-low reset:
// Q = 0 while RN = 0, else at the rising edge of CLK Q toggles when EN and CI are both 1
// and holds otherwise. CO = Q & EN & CI (carry/enable to the next bit's CI). Hand-written model.
module ut_cntbit_1 (input CLK, input EN, input CI, input RN, output Q, output CO);
  reg q;
  always @(posedge CLK or negedge RN)
    if (!RN) q <= 1'b0;
    else if (EN & CI) q <= ~q;
  assign Q = q;
  assign CO = q & EN & CI;
endmodule
