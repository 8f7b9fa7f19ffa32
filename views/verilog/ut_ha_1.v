// ut_ha_1: half adder, S = A ^ B, CO = A & B. Hand-written model.
module ut_ha_1 (input A, input B, output S, output CO);
  assign S = A ^ B;
  assign CO = A & B;
endmodule
