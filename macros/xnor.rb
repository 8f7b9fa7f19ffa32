# Full-swing XNOR of Fig. 2(b) (ut_xnor2_1), the dual of ut_xor2_1, by hand:
#   PMOS: VDD [B] pu1 [A] Y [AN] B | AN [A] VDD      (P3 P2 P4 | P1)
#   NMOS:  A  [B]  Y  [A] B        | AN [A] VSS      (N3 N2    | N1)
# B and A gates run straight through the gap; Y crosses from the PMOS column to the
# NMOS column one slot left on a gap wire. Above the PMOS: B (lower lane) from its gate
# to the P4 source column, which runs down beside the NMOS to a lane that meets the N2
# source; AN (upper lane) from the inverter to the P4 gate. Below the NMOS: A on Metal1
# from the N3 source to the N2/P2 gate, and on a poly lane on to the inverter gate.
# Sizing: w (inverter N1/P1), stack, pass (strip widths), l, x0, g0_room and the pad
# shifts as in ut_xor2_1.
require_relative "lib/utpix"

if defined?($cell)
  s = Utpix.sizing($cell)
  r = Utpix::R
  w, l = s["w"], s["l"]
  c = Utpix::Cell.new($cell, s["sites"])
  hw, e = r["cont"] / 2.0, r["m1_end_enc"]
  ce, pa, ms = r["cont_poly_act"], r["poly_act"], r["m1_space"]
  wide = {0 => s["g0_room"]}
  p = Utpix::Row.new(c, :p, s["x0"], s["stack"]["wp"], [l, l, l], wide: wide)
  n = Utpix::Row.new(c, :n, s["x0"], s["pass"]["wn"], [l, l], wide: wide)
  xi = p.x1 + r["act_space"]
  ni = Utpix::Row.new(c, :n, xi, w["N1"], [l])
  pi = Utpix::Row.new(c, :p, xi, w["P1"], [l])
  raise "cell too narrow" if pi.x1 + Utpix::T["edge_keep"]["pactiv"] > c.width + 1e-6
  xs = p.cols
  g = p.gates.map { |a, b| (a + b) / 2.0 }
  gi = (ni.gates[0][0] + ni.gates[0][1]) / 2.0
  g0m, g1m = Utpix::T["rows"]["gap_m1"]

  ny0, py1 = n.y0, p.y1
  bot = [ny0 - ce - r["cont"], ny0 - ce]             # A lane below the NMOS
  plane = [ny0 - pa - l, ny0 - pa]                   # A poly lane below the NMOS
  # Above the PMOS: AN lane under the VDD rail (M1.b), the B lane under it (M1.b); the B
  # gate pad keeps Cnt.e above the PMOS Activ and steps down to its lane.
  top = Utpix::H - Utpix::T["rail"]["width"] / 2.0 - ms
  an_y = [top - r["cont"], top]
  b_y = [an_y[0] - ms - r["cont"], an_y[0] - ms]
  b_pad = [py1 + ce, py1 + ce + r["cont"]]
  raise "AN pad breaks Cnt.e" if an_y[0] < py1 + ce - 1e-6
  raise "B pad above the AN lane" if b_pad[1] > an_y[1] + 1e-6
  raise "A lane breaks M1.b to the VSS rail" if bot[0] < Utpix::T["rail"]["width"] / 2.0 + ms - 1e-6
  raise "inverter gate above the A poly lane" if ni.y0 - r["poly_endcap"] < plane[1]

  # Gates straight through the gap: B (g0), A (g1), A (inverter).
  [p.gates[0], p.gates[1], pi.gates[0]].each { |a, b| c.poly(a, n.y1, b, p.y0) }

  # Rails and the inverter; AN rises to its lane.
  p.to_rail(0)
  ni.to_rail(1)
  pi.to_rail(1)
  an_lo, = ni.contact(0)
  pi.contact(0)
  c.m1(ni.cols[0] - hw, an_lo, ni.cols[0] + hw, an_y[1])

  # Y: PMOS column 2 down, along the gap, NMOS column 1 up.
  _, y_hi = p.contact(2, hi: b_y[0] - ms - e)
  y_lo, = n.contact(1)
  c.m1(xs[2] - hw, g0m, xs[2] + hw, y_hi)
  c.m1(xs[1] - hw, y_lo, xs[1] + hw, g1m)
  c.pin("Y", xs[1] - hw, g0m, xs[2] + hw, g1m)

  # AN: upper lane to the P4 gate (g2), which rises through the B lane.
  c.poly(p.gates[2][0], py1, p.gates[2][1], an_y[1])
  c.lane_pad(g[2], *an_y, p.gates[2])
  c.m1(g[2] - hw - e, an_y[0], ni.cols[0] + hw, an_y[1])

  # B: gate g0 pad (shifted right off the VDD column), lower lane to the P4 source
  # (column 3), down beside the NMOS to the bottom lane and the N2 source (NMOS col 2).
  bx = g[0] + s["b_pad_shift"]
  c.poly(p.gates[0][0], py1, p.gates[0][1], b_pad[1])
  c.lane_pad(bx, *b_pad, p.gates[0])
  c.m1(bx - hw - e, [b_y[0], b_pad[0]].min, bx + hw + e, b_pad[1])
  c.m1(bx - hw - e, b_y[0], xs[3] + hw, b_y[1])
  p.contact(3)
  nb_lo, = n.contact(2)
  c.m1(xs[2] - hw, bot[0], xs[2] + hw, nb_lo)
  c.m1(xs[2] - hw, bot[0], xs[3] + hw, bot[1])
  c.pin("B", xs[3] - hw, bot[0], xs[3] + hw, b_y[1])

  # A: N3 source (NMOS col 0) down to the A lane, pad on g1 (shifted left off the B
  # lane), poly lane on to the inverter gate.
  ax = g[1] - s["a_pad_shift"]
  c.poly(p.gates[1][0], bot[0] - r["poly_enc_cont"], p.gates[1][1], ny0)
  c.lane_pad(ax, *bot, p.gates[1])
  c.poly(p.gates[1][0], plane[0], ni.gates[0][1], plane[1])
  c.poly(ni.gates[0][0], plane[0], ni.gates[0][1], ni.y0)
  _, a_hi = n.contact(0)
  c.m1(xs[0] - hw, bot[0], ax + hw + e, bot[1])
  c.pin("A", xs[0] - hw, bot[0], xs[0] + hw, a_hi)
  Utpix.write(c, $out)
end
