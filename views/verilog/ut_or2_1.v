// ut_or2_1: X = A | B. Hand-written model.
module ut_or2_1 (input A, input B, output X);
  assign X = A | B;
endmodule
