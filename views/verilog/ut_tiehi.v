// ut_tiehi: Y = 1. Hand-written model.
module ut_tiehi (output Y);
  assign Y = 1'b1;
endmodule
