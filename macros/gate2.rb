# Two-input complementary gates (ut_nand2_1, ut_nor2_1). The series row runs
# Y | A | (no contact) | B | rail, the parallel row rail | A | Y | B | rail. Y of the
# series row meets the parallel row's Y strip on a joiner laid over the contact-free
# middle of the series row, so the gap band keeps both gate pads: A over column 0, B
# over column 2. Sizing: logic (nand|nor), wn, wp, l.
require_relative "lib/utpix"

if defined?($cell)
  s = Utpix.sizing($cell)
  c = Utpix::Cell.new($cell, s["sites"])
  r = Utpix::R
  hw = r["cont"] / 2.0
  gy = Utpix::T["rows"]["gap_y"]
  g0, g1 = Utpix::T["rows"]["gap_m1"]
  x0 = Utpix::T["tracks"]["x_pitch"] - r["act_enc_cont"] - hw   # column 0 on the 0.48 track
  n = Utpix::Row.new(c, :n, x0, s["wn"], [s["l"]] * 2)
  p = Utpix::Row.new(c, :p, x0, s["wp"], [s["l"]] * 2)
  ser, par = s["logic"] == "nand" ? [n, p] : [p, n]
  # Joiner band: 0.18 beyond the gap pads, 0.16 wide, on the series side.
  j = ser == n ? [g0 - r["m1_space"] - r["m1_width"], g0 - r["m1_space"]] : [g1 + r["m1_space"], g1 + r["m1_space"] + r["m1_width"]]
  e = r["m1_end_enc"]
  lo, hi = ser.cont_span
  ser == n ? ser.contact(0, hi: j[1] - e) : ser.contact(0, lo: j[0] + e)
  ser.to_rail(2)
  par.to_rail(0)
  par.to_rail(2)
  a, b = par.contact(1)
  xs = par.cols
  ser == n ? c.m1(xs[1] - hw, j[0], xs[1] + hw, b) : c.m1(xs[1] - hw, a, xs[1] + hw, j[1])
  ys = ser == n ? [ser.cont_span[0], j[1]] : [j[0], ser.cont_span[1]]
  c.m1(xs[0] - hw, ys[0], xs[0] + hw, ys[1])
  c.pin("Y", xs[0] - hw, j[0], xs[1] + hw, j[1])
  pad_a = c.gate_cont(xs[0])
  pad_b = c.gate_cont(xs[2])
  c.poly(xs[0] - 0.15, gy - 0.15, n.gates[0][1], gy + 0.15)
  c.poly(n.gates[1][0], gy - 0.15, xs[2] + 0.15, gy + 0.15)
  c.pin("A", *pad_a)
  c.pin("B", *pad_b)
  Utpix.write(c, $out)
end
