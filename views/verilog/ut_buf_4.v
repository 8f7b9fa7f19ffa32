// ut_buf_4: X = A. Hand-written model.
module ut_buf_4 (input A, output X);
  assign X = A;
endmodule
