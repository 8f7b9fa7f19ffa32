// ut_fill_2: no logic (physical cell). Hand-written model.
module ut_fill_2 ();
endmodule
