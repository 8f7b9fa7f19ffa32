// acc16: a 16-bit accumulator with enable and asynchronous reset (acc += din while en).
// Library-neutral RTL: `ut synth acc16 --lib utpix|sg13g2`.
module acc16 (
  input             clk,
  input             rn,
  input             en,
  input      [15:0] din,
  output reg [15:0] acc
);
  always @(posedge clk or negedge rn)
    if (!rn) acc <= 16'd0;
    else if (en) acc <= acc + din;
endmodule
