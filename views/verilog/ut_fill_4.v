// ut_fill_4: no logic (physical cell). Hand-written model.
module ut_fill_4 ();
endmodule
