# Half adder (ut_ha_1): S = A ^ B (the 7T XOR of ut_xor2_1), CO = A & B (NAND2 + inverter),
# by hand. Columns at one 0.51 pitch (a gate slot and a diffusion break are equally wide):
#   NMOS: CO [cn] VSS | cn [A] nd2 [B] VSS [B] nd1 [A] S [AN] B | AN [A] VSS
#   PMOS: CO [cn] VDD [B] cn  [A] VDD | A  [B]  S  [A] B        | AN [A] VDD
#         N7/P7       P6       N5/P5  N6   N3/P3   N2/P2 N4       N1/P1
# The XOR (right) is the core of macros/lib/xorcore.rb, as in ut_xor2_1. The NAND2 + inverter sit left of it and share
# the XOR's VSS column (N6 beside N3). Gap band, left to right: the CO column, the cn gate
# pad with its wire to the cn column, the A pad on the N5/P5 gate with its wire to the P3
# source column (A), a poly bar under it joining the N6 gate to the XOR B gate, then the
# XOR's S wire. The P6 gate (B) meets the XOR B gate by a poly lane above the PMOS caps,
# which crosses the VDD columns and the A column under their Metal1.
# Sizing: w (per device), l, x0, g0_room and the pad shifts as in ut_xor2_1.
require_relative "lib/xorcore"

if defined?($cell)
  s = Utpix.sizing($cell)
  r = Utpix::R
  t = Utpix::T
  w, l = s["w"], s["l"]
  c = Utpix::Cell.new($cell, s["sites"])
  hw = r["cont"] / 2.0
  pe, ms = r["poly_enc_cont"], r["m1_space"]
  gb, cap, as = r["poly_space"], r["poly_endcap"], r["act_space"]
  g0m, g1m = t["rows"]["gap_m1"]
  gy = t["rows"]["gap_y"]
  x0 = s["x0"]

  # Devices: CO inverter strip (NMOS), NAND + XOR NMOS strip, inverter for AN.
  nl = Utpix::Row.new(c, :n, x0, w["N7"], [l])
  n = Utpix::Row.new(c, :n, nl.x1 + as, w["N2"], [l] * 5, wide: {2 => s["g0_room"]})
  pl = Utpix::Row.new(c, :p, x0, w["P7"], [l] * 3)
  p = Utpix::Row.new(c, :p, pl.x1 + as, w["P2"], [l, l], wide: {0 => s["g0_room"]})
  xi = n.x1 + as
  ni = Utpix::Row.new(c, :n, xi, w["N1"], [l])
  pi = Utpix::Row.new(c, :p, xi, w["P1"], [l])
  raise "cell too narrow" if ni.x1 + t["edge_keep"]["pactiv"] > c.width + 1e-6
  raise "columns misaligned" if (n.cols[2] - p.cols[0]).abs > 1e-6 || (n.cols[0] - pl.cols[2]).abs > 1e-6
  core = Utpix::XorCore.new(c, s, n, p, ni, pi, 2)
  xs = core.xs
  # B poly lane above the left PMOS strip: Gat.b over the P5 gate's end cap.
  bl = [pl.y1 + cap + gb, pl.y1 + cap + gb + l]
  raise "B poly lane past the row edge" if bl[1] > Utpix::H - t["edge_keep"]["gatpoly"] + 1e-6
  # A gap pad / cn gap pad: contact centre M1.b + half a contact from the column on its left.
  off = hw + ms + hw

  gapc = lambda do |xc|
    c.box("Cont", xc - hw, gy - hw, xc + hw, gy + hw)
    c.poly(xc - hw - pe, gy - hw - pe, xc + hw + pe, gy + hw + pe)
  end

  # ---- CO inverter and NAND2 (left) ----
  nl.to_rail(1)
  pl.to_rail(1)
  pl.to_rail(3)
  # cn gates (N7/P7) straight through the gap; A gates (N5/P5) too.
  c.poly(*nl.gates[0].then { |a, b| [a, nl.y1, b, pl.y0] })
  c.poly(n.gates[0][0], n.y1, n.gates[0][1], pl.y0)
  # CO column, with a stub onto the x track right of it.
  co_lo, = nl.contact(0)
  _, co_hi = pl.contact(0)
  cx = nl.cols[0]
  c.pin("CO", cx - hw, co_lo, cx + hw, co_hi)
  tx = (cx / Utpix::SITE).ceil * Utpix::SITE
  sy = t["tracks"]["y_offset"] + t["tracks"]["y_pitch"]   # the 0.63 track
  [c.m1(cx, sy - hw, tx + 0.05, sy + hw), "Metal1.pin"].then { |b, ly| c.box(ly, b.left, b.bottom, b.right, b.top) }
  # cn: NMOS column (N5 drain) and PMOS column (P6/P5 drain) straight; the gap pad on
  # the cn gate and the gap wire to the column.
  cn_x = n.cols[0]
  cn_lo, = n.contact(0)
  _, cn_hi = pl.contact(2)
  c.m1(cn_x - hw, cn_lo, cn_x + hw, cn_hi)
  cp = cx + off
  gapc.call(cp)
  c.m1(cp - hw, g0m, cn_x + hw, g1m)
  # A: gap pad on the N5/P5 gate, wire to the P3 source column (A), which comes down.
  ap = cn_x + off
  gapc.call(ap)
  c.pin("A", ap - hw, g0m, xs[0] + hw, g1m)
  # B: the N6 gate joins the XOR B gate by a bar in the gap (Gat.d over the VSS Activ);
  # the P6 gate by the poly lane above the PMOS caps.
  c.poly(n.gates[1][0], n.y1 + r["poly_act"] + 0.04, n.gates[2][1], gy - 0.07)
  c.poly(pl.gates[1][0], pl.y1, pl.gates[1][1], bl[1])
  c.poly(pl.gates[1][0], bl[0], n.gates[2][1], bl[1])

  # ---- XOR (macros/lib/xorcore.rb); its B gate rises on to the B poly lane, its A
  # column comes down to the A gap wire ----
  core.devices
  core.output("S")
  core.b_net(bl[1])
  core.a_net(a_from: g0m, pin: false)
  Utpix.write(c, $out)
end
