// ut_inv_4: Y = !A. Hand-written model.
module ut_inv_4 (input A, output Y);
  assign Y = ~A;
endmodule
