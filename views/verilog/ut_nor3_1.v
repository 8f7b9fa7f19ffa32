// ut_nor3_1: Y = !(A | B | C). Hand-written model.
module ut_nor3_1 (input A, input B, input C, output Y);
  assign Y = ~(A | B | C);
endmodule
