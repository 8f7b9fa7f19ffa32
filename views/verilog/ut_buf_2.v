// ut_buf_2: X = A. Hand-written model.
module ut_buf_2 (input A, output X);
  assign X = A;
endmodule
