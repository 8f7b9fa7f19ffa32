// ut_oai21_1: Y = !((A1 | A2) & B1). Hand-written model.
module ut_oai21_1 (input A1, input A2, input B1, output Y);
  assign Y = ~((A1 | A2) & B1);
endmodule
