// ut_decap_4: no logic (physical cell). Hand-written model.
module ut_decap_4 ();
endmodule
