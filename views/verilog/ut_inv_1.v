// ut_inv_1: Y = !A. Hand-written model.
module ut_inv_1 (input A, output Y);
  assign Y = ~A;
endmodule
