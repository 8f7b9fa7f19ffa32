// ut_tap: no logic (physical cell). Hand-written model.
module ut_tap ();
endmodule
