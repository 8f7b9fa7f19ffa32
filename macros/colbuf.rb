# Tri-state column driver, drive x2 (ut_colbuf_2), by hand. Three Activ strips:
#   NMOS:  VSS [ng] Z [ng] VSS | VSS [A] ng [EN_N] VSS [EN_N] en | VSS [en] x [A] pg
#   PMOS:  VDD [pg] Z [pg] VDD | ng  [A] y  [EN_N] VDD [EN_N] en | VDD [en] pg [A] VDD
#          N0/P0   N1/P1        N3/P3  N4/P4      N2/P2          N5/P5  N6/P6
#   columns c0 c1 c2 | d0 d1 d2 d3 | e0 e1 e2
# Output strip (0.74 / 1.12), NOR2 + enable inverter and NAND2 strips (0.50 / 0.60).
# Predriver gates are straight; the output gates are split in the gap:
#   ng  (NMOS halves) joined by a poly bar low in the gap, which runs right to a gap pad in
#       the break after c2; d0 (P, down) and d1 (N, up) meet that pad on the gap Metal1.
#   pg  (PMOS halves) joined by a poly lane above the PMOS (under the VDD rail), which runs
#       right over the predriver PMOS to an L2 pad on e1; e1 (P) reaches the pad and takes
#       e2 (N) by a jog through the gap.
#   EN_N gap pad on d2 joining the two EN_N gates (the pin).
#   en  d3 column (N and P) -> gap Metal1 -> gap pad on e0 -> the NAND en gate.
#   A   L1 pad on the NOR A gate (the pin, reaching the 2.40 track along L1); the gate runs
#       down to the poly lane PB under the NMOS, which carries A to the NAND A gate.
#   Z   c1 column, with a stub in the gap onto the 0.96 track.
# Sizing: w per device (one height per strip), l, x0 and the pin stubs in
# cells/ut_colbuf_2/sizing.yaml.
require_relative "lib/utpix"

if defined?($cell)
  s = Utpix.sizing($cell)
  r = Utpix::R
  t = Utpix::T
  w, l = s["w"], s["l"]
  c = Utpix::Cell.new($cell, s["sites"])
  hw, e = r["cont"] / 2.0, r["m1_end_enc"]
  cap, gb, pe, pa = r["poly_endcap"], r["poly_space"], r["poly_enc_cont"], r["poly_act"]
  nt, pb0 = t["rows"]["nact_top"], t["rows"]["pact_bot"]
  h = Utpix::H
  gy = t["rows"]["gap_y"]
  g0m, g1m = t["rows"]["gap_m1"]

  wno, wpo = w["N0"], w["P0"]
  raise "output fingers differ" unless w["N1"] == wno && w["P1"] == wpo
  pre_n = %w[N2 N3 N4 N5 N6].map { |k| w[k] }.uniq
  pre_p = %w[P2 P3 P4 P5 P6].map { |k| w[k] }.uniq
  raise "one predriver NMOS and one PMOS height: #{pre_n} #{pre_p}" unless pre_n.size == 1 && pre_p.size == 1
  wn, wp = pre_n[0], pre_p[0]
  ny0o, py1o = nt - wno, pb0 + wpo     # output strip
  ny0, py1 = nt - wn, pb0 + wp         # predriver strips
  raise "output NMOS below ngate_keep" if ny0o < t["rows"]["ngate_keep"] - 1e-6

  # Levels.
  lv_pb = [0.10, 0.23]                                              # A poly lane under the NMOS
  lv_l1 = [py1 + r["cont_poly_act"], py1 + r["cont_poly_act"] + r["cont"]]
  lv_l2 = [lv_l1[1] + r["m1_space"], lv_l1[1] + r["m1_space"] + r["cont"]]
  lv_pt = [py1o + pa, py1o + cap + 0.02]                            # pg poly lane over the output PMOS
  ng_bar = [nt + pa, pb0 - cap - gb]                                # ng poly bar low in the gap
  gpad = [gy - hw - pe, gy + hw + pe]                               # gap pad poly
  raise "PB within Gat.b of the predriver NMOS gate ends" if ny0 - cap - lv_pb[1] < gb - 1e-6
  raise "L2 breaks M1.b to the VDD rail" if lv_l2[1] + r["m1_space"] > h - t["rail"]["width"] / 2 + 1e-6
  raise "L1 pad within Gat.b of the pg lane" if lv_pt[0] - (lv_l1[1] + pe) < gb - 1e-6
  raise "L2 pad does not reach the pg lane" if lv_l2[1] + pe < lv_pt[0]
  raise "predriver PMOS gate ends within Gat.b of the pg lane" if lv_pt[0] - (py1 + cap) < gb - 1e-6

  # Columns: 0.51 apart inside a strip and across a break (Act.b).
  pitch = r["cont"] + 2 * r["cont_gate"] + l
  names = %i[c0 c1 c2 d0 d1 d2 d3 e0 e1 e2]
  x = {}
  names.each_with_index { |k, i| x[k] = s["x0"] + i * pitch }
  aw = r["act_enc_cont"] + hw
  raise "cell too narrow" if x[:e2] + aw + t["edge_keep"]["pactiv"] > c.width + 1e-6
  raise "Activ at the left edge" if x[:c0] - aw < t["edge_keep"]["pactiv"] - 1e-6
  go = hw + r["cont_gate"]
  g = ->(k) { [x[k] + go, x[k] + go + l] }            # gate right of column k
  mid = ->(gg) { (gg[0] + gg[1]) / 2.0 }
  gx = {o1: g.(:c0), o2: g.(:c1), a1: g.(:d0), nb1: g.(:d1), nb2: g.(:d2), en: g.(:e0), a2: g.(:e1)}

  # Strips.
  c.box("Activ", x[:c0] - aw, ny0o, x[:c2] + aw, nt)
  c.box("Activ", x[:c0] - aw, pb0, x[:c2] + aw, py1o)
  [%i[d0 d3], %i[e0 e2]].each do |a, b|
    c.box("Activ", x[a] - aw, ny0, x[b] + aw, nt)
    c.box("Activ", x[a] - aw, pb0, x[b] + aw, py1)
  end
  # Gates: output split at the gap, predriver straight.
  %i[o1 o2].each do |k|
    c.poly(gx[k][0], ny0o - cap, gx[k][1], nt + cap)
    c.poly(gx[k][0], pb0 - cap, gx[k][1], lv_pt[1])
  end
  %i[a1 nb1 nb2 en a2].each { |k| c.poly(gx[k][0], ny0 - cap, gx[k][1], py1 + cap) }

  # Metal helpers.
  vline = ->(xc, y0, y1) { c.m1(xc - hw, [y0, y1].min, xc + hw, [y0, y1].max) }
  hline = ->(xa, xb, lv) { c.m1([xa, xb].min - hw, lv[0], [xa, xb].max + hw, lv[1]) }
  cont = ->(xc, lv) { c.box("Cont", xc - hw, lv[0], xc + hw, lv[1]) }
  pad_m1 = ->(xc, lv) { c.m1(xc - hw - e, lv[0], xc + hw + e, lv[1]) }
  ncon = ->(k) { k.to_s.start_with?("c") ? [ny0o + r["act_enc_cont"], nt - r["act_enc_cont"]] : [ny0 + r["act_enc_cont"], nt - r["act_enc_cont"]] }
  pcon = ->(k) { k.to_s.start_with?("c") ? [pb0 + r["act_enc_cont"], py1o - r["act_enc_cont"]] : [pb0 + r["act_enc_cont"], py1 - r["act_enc_cont"]] }
  ncol = ->(k) { c.cont_col(x[k], *ncon.(k)) }
  pcol = ->(k) { c.cont_col(x[k], *pcon.(k)) }
  vss = ->(k) { _, top = ncol.(k); vline.(x[k], 0, top) }
  vdd = ->(k) { bot, = pcol.(k); vline.(x[k], bot, h) }
  gap_trk = [g0m, g0m + r["cont"]]                                  # gap Metal1 track (low)

  # ---- Rails.
  %i[c0 c2 d2 e0].each { |k| vss.(k); vdd.(k) }
  vss.(:d0)
  vdd.(:e2)

  # ---- Z: c1 column, stub onto the x track in the gap.
  lo, = ncol.(:c1)
  _, hi = pcol.(:c1)
  c.pin("Z", x[:c1] - hw, lo, x[:c1] + hw, hi)
  c.pin("Z", x[:c1] - hw, gy - hw, s["z_stub_x1"], gy + hw)

  # ---- ng: poly bar over the output NMOS gates to a gap pad in the break; d0 (P) and
  # d1 (N) on the gap Metal1.
  xn = (x[:c2] + x[:d0]) / 2.0
  c.poly(gx[:o1][0], ng_bar[0], xn, ng_bar[1])
  cont.(xn, [gy - hw, gy + hw])
  c.poly(xn - hw - pe, gpad[0], xn + hw + pe, gpad[1])
  half = r["m1_area"] / (g1m - g0m) / 2.0 + 0.005
  c.m1(xn - half, g0m, x[:d0] + hw, g1m)             # reaches the d0 column: no notch
  bot, = pcol.(:d0)
  vline.(x[:d0], g0m, bot)
  _, top = ncol.(:d1)
  vline.(x[:d1], top, gap_trk[1])
  c.m1(xn, gap_trk[0], x[:d1] + hw, gap_trk[1])

  # ---- EN_N: gap pad on d2 over both EN_N gates (pin).
  cont.(x[:d2], [gy - hw, gy + hw])
  c.poly(gx[:nb1][0], gpad[0], gx[:nb2][1], gpad[1])
  c.pin("EN_N", x[:d2] - half, g0m, x[:d2] + half, g1m)

  # ---- en: d3 column, gap Metal1 to a gap pad on e0, poly to the NAND en gate.
  lo, = ncol.(:d3)
  _, hi = pcol.(:d3)
  vline.(x[:d3], lo, hi)
  cont.(x[:e0], [gy - hw, gy + hw])
  c.poly(x[:e0] - hw - pe, gpad[0], gx[:en][1], gpad[1])
  c.m1(x[:d3] - hw, g0m, x[:e0] + half, g1m)

  # ---- pg: e2 (N) up to the gap, jog to e1, e1 (P) up to an L2 pad, poly lane PT back
  # over the PMOS to the output PMOS gates.
  _, top = ncol.(:e2)
  vline.(x[:e2], top, gap_trk[1])
  hline.(x[:e1], x[:e2], gap_trk)
  pcol.(:e1)
  vline.(x[:e1], gap_trk[0], lv_l2[1])
  cont.(x[:e1], lv_l2)
  pad_m1.(x[:e1], lv_l2)
  c.poly(x[:e1] - hw - pe, lv_l2[0] - pe, x[:e1] + hw + pe, lv_pt[1])
  c.poly(gx[:o1][0], lv_pt[0], x[:e1], lv_pt[1])

  # ---- A: L1 pad on the NOR A gate (pin), gate down to PB, PB to the NAND A gate.
  xa = mid.(gx[:a1])
  c.lane_pad(xa, *lv_l1, gx[:a1])
  c.poly(gx[:a1][0], py1 + cap - 0.01, gx[:a1][1], lv_l1[0])
  c.pin("A", xa - hw - e, lv_l1[0], s["a_pin"][0], s["a_pin"][1])
  c.poly(gx[:a1][0], lv_pb[0], gx[:a2][1], lv_pb[1])
  [gx[:a1], gx[:a2]].each { |gg| c.poly(gg[0], lv_pb[0], gg[1], ny0 - cap) }

  Utpix.write(c, $out)
end
