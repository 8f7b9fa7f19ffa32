# Full-swing XOR of Fig. 2(b) (ut_xor2_1), by hand:
#   NMOS: VSS [B] nd1 [A] X [AN] B | AN [A] VSS      (N3 N2 N4 | N1)
#   PMOS:  A  [B]  X  [A] B        | AN [A] VDD      (P3 P2    | P1)
# B and A gates run straight through the gap. X crosses from the NMOS column to the
# PMOS column one slot left on a gap wire. AN runs on a Metal1 lane below the NMOS to
# the N4 gate. Above the PMOS two Metal1 lanes: B (lower) joins its gate, the P2 source
# and the N4 source column that rises beside the PMOS; A (upper) joins the P3 source,
# the N2/P2 gate and the inverter gate. The narrow PMOS leaves room for both lanes.
# Sizing: w (inverter N1/P1), stack (width of the series strip), pass (of the pass strip),
# l, x0 (first Activ edge, puts the pins on x tracks), the pad shifts.
require_relative "lib/utpix"

if defined?($cell)
  s = Utpix.sizing($cell)
  r = Utpix::R
  w, l = s["w"], s["l"]
  c = Utpix::Cell.new($cell, s["sites"])
  hw, e = r["cont"] / 2.0, r["m1_end_enc"]
  ce, pe, ms = r["cont_poly_act"], r["poly_enc_cont"], r["m1_space"]
  # Room after g0 so a B pad shifted right clears both the A column and the g1 poly.
  wide = {0 => s["g0_room"]}
  n = Utpix::Row.new(c, :n, s["x0"], s["stack"]["wn"], [l, l, l], wide: wide)
  p = Utpix::Row.new(c, :p, s["x0"], s["pass"]["wp"], [l, l], wide: wide)
  xi = n.x1 + r["act_space"]
  ni = Utpix::Row.new(c, :n, xi, w["N1"], [l])
  pi = Utpix::Row.new(c, :p, xi, w["P1"], [l])
  raise "cell too narrow" if ni.x1 + Utpix::T["edge_keep"]["pactiv"] > c.width + 1e-6
  xs = n.cols
  g = n.gates.map { |a, b| (a + b) / 2.0 }
  gi = (ni.gates[0][0] + ni.gates[0][1]) / 2.0
  g0m, g1m = Utpix::T["rows"]["gap_m1"]

  # Lanes: AN below the NMOS, B and A above the PMOS (contacts on poly keep Cnt.e).
  ny0, py1 = n.y0, p.y1
  an_y = [ny0 - ce - r["cont"], ny0 - ce]
  b_y = [py1 + ce, py1 + ce + r["cont"]]
  a_y = [b_y[1] + ms, b_y[1] + ms + r["cont"]]
  raise "AN lane breaks M1.b to the VSS rail" if an_y[0] < Utpix::T["rail"]["width"] / 2.0 + ms - 1e-6
  raise "A lane breaks M1.b to the VDD rail" if a_y[1] + ms > Utpix::H - Utpix::T["rail"]["width"] / 2.0 + 1e-6

  pad = ->(xc, (y0, y1), gx) { c.lane_pad(xc, y0, y1, gx) }
  # Gates that run straight through the gap: B (g0), A (g1), A (inverter).
  [n.gates[0], n.gates[1], ni.gates[0]].each { |a, b| c.poly(a, n.y1, b, p.y0) }

  # Rails and the inverter.
  n.to_rail(0)
  ni.to_rail(1)
  pi.to_rail(1)
  an_lo, = ni.contact(0)
  _, an_hi = pi.contact(0)
  c.m1(ni.cols[0] - hw, an_y[0], ni.cols[0] + hw, an_hi)

  # X: NMOS column 2 up, along the gap, PMOS column 1 down.
  x_lo, = n.contact(2)
  _, xp = p.contact(1)
  c.m1(xs[2] - hw, x_lo, xs[2] + hw, g1m)
  c.m1(xs[1] - hw, g0m, xs[1] + hw, xp)
  c.pin("X", xs[1] - hw, g0m, xs[2] + hw, g1m)

  # AN lane to the N4 gate (g2), which ends below the gap.
  pad.call(g[2], an_y, n.gates[2])
  c.poly(n.gates[2][0], an_y[0] - pe, n.gates[2][1], ny0)
  c.m1(g[2] - hw - e, an_y[0], ni.cols[0] + hw, an_y[1])

  # B: gate g0 pad (shifted right), P2 source (PMOS col 2), N4 source column 3.
  bx = g[0] + s["b_pad_shift"]
  c.poly(n.gates[0][0], py1, n.gates[0][1], b_y[1])
  pad.call(bx, b_y, n.gates[0])
  pb_lo, = p.contact(2)
  b_lo, = n.contact(3)
  c.m1(xs[2] - hw, pb_lo, xs[2] + hw, b_y[1])
  c.m1(bx - hw - e, b_y[0], xs[3] + hw, b_y[1])
  c.pin("B", xs[3] - hw, b_lo, xs[3] + hw, b_y[1])

  # A: P3 source (PMOS col 0), gate g1 pad (shifted right), inverter gate pad (shifted left).
  a1 = g[1] + s["a_pad_shift"]
  ai = gi - s["a_pad_shift_inv"]
  c.poly(n.gates[1][0], py1, n.gates[1][1], a_y[1])
  c.poly(ni.gates[0][0], pi.y1, ni.gates[0][1], a_y[1])
  pad.call(a1, a_y, n.gates[1])
  pad.call(ai, a_y, ni.gates[0])
  a_lo, = p.contact(0)
  c.m1(xs[0] - hw, a_lo, xs[0] + hw, a_y[1])
  c.m1(xs[0] - hw, a_y[0], ai + hw + e, a_y[1])
  c.box("Metal1.pin", xs[0] - hw, a_lo, xs[0] + hw, a_y[1])
  c.pin("A", xs[0] - hw, a_y[0], ai + hw + e, a_y[1])
  Utpix.write(c, $out)
end
