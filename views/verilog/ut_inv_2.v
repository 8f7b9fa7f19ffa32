// ut_inv_2: Y = !A. Hand-written model.
module ut_inv_2 (input A, output Y);
  assign Y = ~A;
endmodule
