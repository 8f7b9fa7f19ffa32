// ut_fa_hfa17t_1: full adder, S = A ^ B ^ CI, CO = majority(A, B, CI). Hand-written model.
module ut_fa_hfa17t_1 (input A, input B, input CI, output S, output CO);
  assign S = A ^ B ^ CI;
  assign CO = (A & B) | (A & CI) | (B & CI);
endmodule
