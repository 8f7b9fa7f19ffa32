// Yosys techmap: the full adders that `extract_fa` finds ($fa: Y = A ^ B ^ C, X = majority)
// onto the Utpix full adder, bit by bit. Read by flow/synth.tcl when the platform names it
// (ADDER_MAP in config.tcl: set by `ut platform` when the library has the cell).
(* techmap_celltype = "$fa" *)
module _utpix_fa (A, B, C, X, Y);
  parameter WIDTH = 1;
  input [WIDTH-1:0] A, B, C;
  output [WIDTH-1:0] X, Y;
  genvar i;
  generate
    for (i = 0; i < WIDTH; i = i + 1) begin : bit
      ut_fa_mirror28t_1 fa (.A(A[i]), .B(B[i]), .CI(C[i]), .S(Y[i]), .CO(X[i]));
    end
  endgenerate
endmodule
