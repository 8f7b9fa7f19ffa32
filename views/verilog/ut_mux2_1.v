// ut_mux2_1: X = S ? A1 : A0. Hand-written model.
module ut_mux2_1 (input A0, input A1, input S, output X);
  assign X = S ? A1 : A0;
endmodule
