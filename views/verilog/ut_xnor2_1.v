// ut_xnor2_1: Y = !(A ^ B). Hand-written model.
module ut_xnor2_1 (input A, input B, output Y);
  assign Y = ~(A ^ B);
endmodule
