// pixcount16: 16 pixel counters with a hit latch each, read out through a shift chain.
// Library-neutral RTL: `ut synth pixcount16 --lib utpix|sg13g2` maps it onto either library.
//
// Per pixel:
//   hit latch  h: set by a rising edge on hit[i] (a flop clocked by the hit pulse, D = 1),
//              cleared asynchronously by rn = 0 or by the pixel's acknowledge clr.
//   sampler    s: h sampled by clk (the hit enters the clk domain).
//   acknowledge clr: s one clock later; clears h, so every hit is counted once
//              (hits at least three clk periods apart).
//   counter    cnt[7:0]: +1 on clk when s & en (wraps at 255); cleared by rn.
// Read-out: shift = 1 turns the 16 counters into one 128-bit shift chain,
//   sin -> pixel 0 bit 0 ... bit 7 -> pixel 1 bit 0 ... pixel 15 bit 7 -> sout.
module pixcount16 (
  input         clk,
  input         rn,
  input         en,
  input         shift,
  input         sin,
  input  [15:0] hit,
  output        sout
);
  wire [16:0] chain;
  assign chain[0] = sin;
  genvar i;
  generate
    for (i = 0; i < 16; i = i + 1) begin : px
      reg h, s, clr;
      reg [7:0] cnt;
      wire hrn = rn & ~clr;
      always @(posedge hit[i] or negedge hrn)
        if (!hrn) h <= 1'b0;
        else h <= 1'b1;
      always @(posedge clk or negedge rn)
        if (!rn) begin
          s <= 1'b0;
          clr <= 1'b0;
          cnt <= 8'd0;
        end else begin
          s <= h;
          clr <= s;
          if (shift) cnt <= {cnt[6:0], chain[i]};
          else if (s & en) cnt <= cnt + 8'd1;
        end
      assign chain[i + 1] = cnt[7];
    end
  endgenerate
  assign sout = chain[16];
endmodule
