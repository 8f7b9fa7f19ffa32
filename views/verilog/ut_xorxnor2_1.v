// ut_xorxnor2_1: X = A ^ B, XN = !(A ^ B). Hand-written model.
module ut_xorxnor2_1 (input A, input B, output X, output XN);
  assign X = A ^ B;
  assign XN = ~(A ^ B);
endmodule
