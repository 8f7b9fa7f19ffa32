# Hybrid full adder HFA-17T (ut_fa_hfa17t_1), by hand. Left to right:
#   NMOS: VSS [A N1] AN | B [AN N4] X | VSS [B N3] nd1 [A N2] X | A [xn N8] CO [xo N9] CI [xn N7] S [CI N6] . xn [xo N5] VSS
#   PMOS: VDD [A P1] AN |      -       | A   [B P3]  X  [A P2] B ..... [xo P8] CO [xn P7] CI [xo P6] S [CI P5] xo | xn [xo P4] VDD
# (X = xo.) Straight gates: A (N1/P1, N2/P2), B (N3/P3), CI (N6/P5), xo (N5/P4).
# Crossed gates of the two muxes close by two poly jogs through the gap: N7 -> P7 (xn)
# under the CI column, N9 -> P8 (xo) under the CO column (low runs 1.21-1.34, high
# runs 1.56-1.69, so that P7 coming down and N9 going up pass each other at one slot).
# Levels:
#   below the NMOS (Metal1): AN (N1/P1 column -> N4 gate), A (N2 gate -> N8 source column),
#                            xn (N8 gate, N7 gate -> N5/N6 column)
#   gap (Metal1):  X from the N4 drain along the XOR to a gap pad that feeds P8's gate
#                  (left of the CO column); columns AN, B, CO, CI, S, xn cross it
#   above the PMOS, lower lane (L1): A (poly lane from the N1/P1 gate, P3 source, P2 gate),
#                  CI (CI column -> P5 gate)
#   above the PMOS, upper lane (L2): B (N4 source column rising beside the PMOS, P3 gate,
#                  B contact of the P2/P8 diffusion), xo (P8 gate, P6 gate, P5 source, P4 gate)
#   poly lane above the PMOS: A from the N1/P1 gate to a contact under the A lane.
# The carry TG N9/P7 (CI -> CO, the ripple path) is wider than its strips: its Activ steps
# down below the NMOS strip (under the xn lane, which has no pad there) and up above the
# PMOS strip (under the xo lane), Act.c (0.23) past its gate. P3 (A -> xo, then P5 -> S)
# steps up the same way between the A contact and the P2 pad.
require_relative "../lib/utpix"

if defined?($cell)
  s = Utpix.sizing($cell)
  r = Utpix::R
  t = Utpix::T
  w, l = s["w"], s["l"]
  c = Utpix::Cell.new($cell, s["sites"])
  hw, e = r["cont"] / 2.0, r["m1_end_enc"]
  ce, ms, gb = r["cont_poly_act"], r["m1_space"], r["poly_space"]
  pe = r["poly_enc_cont"]
  as = r["act_space"]
  same = ->(*names) { v = names.map { |n| w[n] }.uniq; raise "#{names} must share one width" if v.size > 1; v[0] }
  wn1, wp1 = w["N1"], w["P1"]
  wn4 = w["N4"]
  wn32 = same.call("N3", "N2")
  wnm = same.call("N8", "N7", "N6", "N5")
  wpa = same.call("P2", "P8", "P6", "P5")
  wp3 = w["P3"]
  # The carry TG (N9/P7, CI -> CO) is wider: its Activ steps down below the strip (only
  # the xn lane passes there, without a pad) and up above it (only the xo lane passes).
  wn9, wp7 = w["N9"], w["P7"]
  wpb = w["P4"]
  jog = 2 * gb + l - (2 * r["cont_gate"] + r["cont"])       # 0.11: room for a jog riser
  side = r["act_enc_cont"] + r["cont"] + r["cont_gate"]
  inner = 2 * r["cont_gate"] + r["cont"]
  brk = 2 * side + as - inner                                   # 0.51: a column, a break, a column
  pad_room = s["pad_room"]                                      # after N7/P6: room for the P5 pad
  n9_room = s["n9_room"]                                        # after N8/P8: room for the N9 step
  act_ext = s["act_ext"]                                        # Act.c: Activ past a gate

  x0 = t["edge_keep"]["pactiv"]
  n1 = Utpix::Row.new(c, :n, x0, wn1, [l])
  p1 = Utpix::Row.new(c, :p, x0, wp1, [l])
  n4 = Utpix::Row.new(c, :n, n1.x1 + as, wn4, [l])
  x32 = n4.x1 + as
  n32 = Utpix::Row.new(c, :n, x32, wn32, [l, l])
  # One PMOS strip from P3 to P5; the space after P2 spans the NMOS break before N8.
  pa = Utpix::Row.new(c, :p, x32, wpa, [l] * 6, wide: {1 => brk, 2 => jog + n9_room, 3 => jog, 4 => pad_room})
  nm = Utpix::Row.new(c, :n, n32.x1 + as, wnm, [l] * 5, wide: {0 => jog + n9_room, 1 => jog, 2 => pad_room, 3 => brk})
  pb = Utpix::Row.new(c, :p, pa.x1 + as, wpb, [l])
  raise "PMOS t4 not over NMOS t4" unless (pa.gates[2][0] - nm.gates[0][0]).abs < 1e-6
  raise "P4 not over N5: #{pb.gates[0][0]} #{nm.gates[4][0]}" unless (pb.gates[0][0] - nm.gates[4][0]).abs < 1e-6
  raise "cell too narrow" if pb.x1 + t["edge_keep"]["pactiv"] > c.width + 1e-6

  gx = ->(g) { (g[0] + g[1]) / 2.0 }
  u0, u1 = n32.gates
  t4, t3, t2, t1, t0 = nm.gates
  w0 = n1.gates[0]
  v0 = n4.gates[0]
  e1 = n1.cols[1]
  g0, g1 = n4.cols
  f0, f1, f2 = n32.cols
  d5, d4, d3, d2 = nm.cols
  d1b = pa.cols[6]
  d1a = pb.cols[0]

  # Levels.
  nt, pb0 = t["rows"]["nact_top"], t["rows"]["pact_bot"]
  g0m, g1m = t["rows"]["gap_m1"]
  ny0 = nm.y0
  raise "NMOS strips must share their bottom for the lane" unless (n4.y0 - ny0).abs < 1e-6 && (n32.y0 - ny0).abs < 1e-6
  bot = [ny0 - ce - r["cont"], ny0 - ce]
  py1 = pa.y1
  l1 = [py1 + ce, py1 + ce + r["cont"]]
  l2 = [l1[1] + ms, l1[1] + ms + r["cont"]]
  raise "L2 breaks M1.b to the VDD rail" if l2[1] + ms > Utpix::H - t["rail"]["width"] / 2.0 + 1e-6
  raise "P1 taller than the strip" if p1.y1 > py1 + 1e-6
  stub = [t["rows"]["gap_y"] - hw, t["rows"]["gap_y"] + hw]
  lo_run = [nt + r["poly_act"], nt + r["poly_act"] + l]         # 1.21-1.34
  hi_run = [pb0 - r["poly_act"] - l, pb0 - r["poly_act"]]       # 1.56-1.69
  raise "jog runs too close" if hi_run[0] - lo_run[1] < gb - 1e-6

  straight = ->(g, y0 = nt, y1 = pb0) { c.poly(g[0], y0, g[1], y1) }
  # bottom pad on an NMOS gate (shift > 0: right)
  bpad = ->(g, shift = 0.0) do
    xc = gx.call(g) + shift
    c.lane_pad(xc, *bot, g)
    c.poly(g[0], bot[1], g[1], ny0)
    xc
  end
  # top pad on a PMOS gate on lane ly
  tpad = ->(g, ly, shift = 0.0) do
    xc = gx.call(g) + shift
    c.lane_pad(xc, *ly, g)
    c.poly(g[0], py1, g[1], ly[0])
    xc
  end
  hline = ->(xa, xb, ly) { c.m1([xa, xb].min, ly[0], [xa, xb].max, ly[1]) }
  vline = ->(x, ya, yb) { c.m1(x - hw, [ya, yb].min, x + hw, [ya, yb].max) }
  padx = ->(xc) { [xc - hw - e, xc + hw + e] }

  # ---- Rails
  n1.to_rail(0)
  p1.to_rail(0)
  n32.to_rail(0)
  nm.to_rail(5)
  pb.to_rail(1)

  # ---- Straight gates: A (N1/P1, N2/P2), B (N3/P3), CI (N6/P5), xo (N5/P4).
  [w0, u0, u1, t1, t0].each { |g| straight.call(g) }

  # ---- AN: N1/P1 column through the gap, down to the bottom lane, N4 pad.
  n1.contact(1)
  _, an_hi = p1.contact(1)
  vline.call(e1, bot[0], an_hi)
  xv = bpad.call(v0)
  hline.call(e1 - hw, padx.call(xv)[1], bot)

  # ---- B: N4 source column rises beside the PMOS to L2; P3 gate pad; P2/P8 diffusion.
  n4.contact(0)
  vline.call(g0, n4.cont_span[0], l2[1])
  tpad.call(u0, l2)
  pa_b = pa.cont_span
  c.cont_col(d5, *pa_b)
  vline.call(d5, pa_b[0], l2[1])
  hline.call(g0 - hw, d5 + hw, l2)
  c.pin("B", d5 - hw, pa_b[0], d5 + hw, l2[1])

  # ---- X: N4 drain and the XOR drains on the gap wire, on to the P8 gap pad.
  n4.contact(1)
  vline.call(g1, n4.cont_span[0] + 0.05, g1m)
  pa.contact(1)
  vline.call(f1, g0m, pa.cont_span[1])
  n32.contact(2)
  vline.call(f2, n32.cont_span[0] + 0.05, g1m)
  px = t4[0] - gb - (r["cont"] / 2 + pe)
  gy = t["rows"]["gap_y"]
  c.box("Cont", px - hw, gy - hw, px + hw, gy + hw)
  c.poly(px - hw - pe, gy - hw - pe, px + hw + pe, gy + hw + pe)
  c.poly(px, hi_run[0] - 0.06, t4[1], hi_run[0] + l - 0.06)
  c.poly(t4[0], hi_run[0] - 0.06, t4[1], pb0)
  c.m1(g1 - hw, g0m, px + hw + e, g1m)

  # ---- A: N2 pad -> bottom lane -> N8 source column; P2 pad on L1 <- P3 source column
  #          <- poly contact <- poly lane <- N1/P1 gate.
  xa = bpad.call(u1)
  nm.contact(0)
  vline.call(d5, bot[0], nm.cont_span[1])
  hline.call(padx.call(xa)[0], d5 + hw, bot)
  c.pin("A", d5 - hw, bot[0], d5 + hw, nm.cont_span[1])
  xa1 = tpad.call(u1, l1, s["p2_pad_shift"])
  pa.contact(0)
  vline.call(f0, pa.cont_span[0], l1[1])
  ax = pa.x0 - s["a_cont_back"]
  c.lane_pad(ax, *l1, [ax, ax])
  plane = [l1[0] - pe, l1[0] - pe + l]
  c.poly(w0[0], p1.y1, w0[1], plane[1])
  c.poly(w0[0], plane[0], ax, plane[1])
  hline.call(ax - hw - e, padx.call(xa1)[1], l1)

  # ---- Jogs: N9 (xo) -> P8 under the CO column; N7 (xn) -> P7 under the CI column.
  [[t3, t4], [t2, t3]].each do |ng, pg|
    rx = pg[1] + gb
    c.poly(ng[0], nt, ng[1], lo_run[1])
    c.poly(rx, lo_run[0], ng[1], lo_run[1])
    c.poly(rx, lo_run[0], rx + l, hi_run[1])
    c.poly(pg[0], hi_run[0], rx + l, hi_run[1])
    c.poly(pg[0], hi_run[0], pg[1], pb0)
  end

  # ---- Mux columns through the gap: CO, CI, S; pins on gap stubs at x tracks.
  {"CO" => [d4, 1, 3], "CI" => [d3, 2, 4], "S" => [d2, 3, 5]}.each do |name, (x, j, i)|
    lo, = nm.contact(j)
    _, hi = pa.contact(i)
    vline.call(x, lo, hi)
    tx = s["pin_track"][name] * Utpix::SITE
    c.pin(name, [x - hw, tx - hw].min, stub[0], [x + hw, tx + hw].max, stub[1])
  end

  # ---- xn: N5/N6 column under the P4 drain, through the gap; bottom lane to the N8 and
  #          N7 pads.
  c.cont_col(d1a, *nm.cont_span)
  pb.contact(0)
  vline.call(d1a, bot[0], pb.cont_span[1])
  x8 = bpad.call(t4, s["n8_pad_shift"])
  bpad.call(t2)
  hline.call(padx.call(x8)[0], d1a + hw, bot)

  # ---- CI: CI column up to L1, P5 pad on L1 (shifted off the xo column).
  vline.call(d3, pa.cont_span[0], l1[1])
  x5 = tpad.call(t1, l1, -s["p5_pad_shift"])
  hline.call(d3 - hw, padx.call(x5)[1], l1)

  # ---- xo on L2: P8 pad, P6 pad, P5 source column, P4 pad.
  x8p = tpad.call(t4, l2, s["p8_pad_shift"])
  x6p = tpad.call(t2, l2, -s["p6_pad_shift"])
  pa.contact(6)
  vline.call(d1b, pa.cont_span[0], l2[1])
  x4p = tpad.call(t0, l2, -s["p4_pad_shift"])
  hline.call(padx.call(x8p)[0], padx.call(x4p)[1], l2)
  # ---- Carry TG steps: N9 down, P7 up, Act.c past its gate, clear of the lane pads.
  x0s, x1s = t3[0] - act_ext, t3[1] + act_ext
  raise "step edge within Act.c of N8/P8 or N7/P6" if x0s < t4[1] + act_ext - 1e-6 || x1s > t2[0] - act_ext + 1e-6
  if wn9 > wnm + 1e-6
    raise "N9 step within Cnt.e of the N8/N7 pads" if x0s < x8 + hw + ce - 1e-6 || x1s > gx.call(t2) - hw - ce + 1e-6
    y0s = nt - wn9
    raise "N9 below ngate_keep" if y0s < t["rows"]["ngate_keep"] - 1e-6
    c.box("Activ", x0s, y0s, x1s, ny0)
    c.poly(t3[0], y0s - r["poly_endcap"], t3[1], ny0)
  end
  if wp7 > wpa + 1e-6
    y1s = pb0 + wp7
    raise "P7 step within Cnt.e of the upper lane pads" if y1s > l2[0] - ce + 1e-6
    c.box("Activ", x0s, py1, x1s, y1s)
    c.poly(t3[0], py1, t3[1], y1s + r["poly_endcap"])
  end
  # ---- P3 (the A -> xo path into P5) steps up the same way, clear of the P2 and A pads.
  if wp3 > wpa + 1e-6
    x0s, x1s = u0[0] - act_ext, u0[1] + act_ext
    y1s = pb0 + wp3
    raise "P3 step within Cnt.e of the upper lane pad" if y1s > l2[0] - ce + 1e-6
    raise "P3 step within Cnt.e of the P2 pad" if x1s > xa1 - hw - ce + 1e-6
    raise "P3 step within Cnt.e of the A contact" if x0s < ax + hw + ce - 1e-6
    c.box("Activ", x0s, py1, x1s, y1s)
  end
  Utpix.write(c, $out)
end
