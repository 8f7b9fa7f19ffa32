// ut_fill_1: no logic (physical cell). Hand-written model.
module ut_fill_1 ();
endmodule
