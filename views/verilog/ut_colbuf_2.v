// ut_colbuf_2: tri-state non-inverting column driver, drive x2. Enable is active low:
// Z = A while EN_N = 0, Z = high-Z while EN_N = 1 (as TE_B of sg13g2_ebufn_2).
// Hand-written model.
module ut_colbuf_2 (input A, input EN_N, output Z);
  bufif0 (Z, A, EN_N);
endmodule
