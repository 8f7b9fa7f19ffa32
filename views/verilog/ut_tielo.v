// ut_tielo: Y = 0. Hand-written model.
module ut_tielo (output Y);
  assign Y = 1'b0;
endmodule
