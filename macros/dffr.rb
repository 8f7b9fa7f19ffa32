# D flip-flop with asynchronous active-low reset (ut_dffr_1), by hand. Left to right:
#   NMOS: m2 [m1] x [RN] VSS [m2] f | D [cn] m1 [CLK] f | VSS [CLK] cn | f [CLK] s1 [cn] Q [sb] VSS [s1] y [RN] sb
#   PMOS: VDD [m1] m2 [RN] VDD [m2] f | D [CLK] m1 [cn] f | VDD [CLK] cn | f [cn] s1 [CLK] Q [sb] VDD [s1] sb [RN] VDD
#         N5/P5   N6/P6    N7/P7      N1/P1    N2/P2      N0/P0        N3/P3    N4/P4     N10/P10 N9/P9  N8/P8
#   columns a0 a1 r fp | t0 t1 t2 | c0 c1 | t2p t3 t4 r2 b1 b0
# The master NAND2 + inverter (left), the master TG pair, the clock inverter, the slave TG
# pair with the slave output inverter and NAND2 (right). Straight gates: m1, RN, m2, CLK
# (clock inverter), sb, s1, RN. The TG gates are crossed:
#   cn:  N1 -> P2 and N4 -> P3 by poly jogs through the gap; N1 and N4 on the bottom poly
#        lane PB (below the Metal1 lane L0), fed from the cn column c1 by L0 to a pad on N4.
#   CLK: N2, N3 and the clock-inverter gate on the poly bar P0 under the NMOS; P1, P4 and
#        the clock-inverter gate on the top poly lane PT (above the PMOS lanes), which runs
#        on to the CLK pin at the right edge.
# Levels: PB 0.10-0.23 (poly), L0 (M1 below the NMOS), P0 (poly just below the NMOS),
# G1 1.28-1.44 and G2 1.62-1.78 (two M1 tracks in the gap; P contacts sit high so G2 keeps
# M1.b), L1 and L2 (M1 above the PMOS), PT 3.14-3.27 (poly). Nets:
#   f   t2 -> L1 -> fp (inverter output); t2 -> G1 -> over c0 -> up in the clock-inverter
#       slot -> L1 -> t2p.
#   RN  gap pad on the master RN gate (the pin) -> G1 -> up beside the m2 gate -> L2 ->
#       down in the break after t2 -> G2 over c0 -> up in the clock-inverter slot -> L2 ->
#       down beside the sb gate -> G2 over r2 -> up beside the s1 gate -> L1 pad on the
#       slave RN gate.
#   m1  t1 -> L0 -> pad in the break before t0 -> PB -> master m1 gate.
#   m2  NAND output a0 (N) / a1 (P) joined on G2; a1 -> L2 pad -> PT -> m2 gate.
#   s1  t3 -> L1 -> down beside the sb gate -> G1 -> gap pad on the s1 gate.
#   sb  b0 (N) / b1 (P) joined on G1; b0 -> L0 -> pad at the right edge -> PB -> sb gate.
#   D, Q: the t0 and t4 columns (D with a stub onto the 2.88 track).
# The two inverters (f: N7/P7, Q: N10/P10) are wider than the row: their Activ steps out
# around the gate (Act.c 0.23 past it), into room the lanes leave free there.
# Sizing: w per device (one height per row, the inverters' steps), l, x0 and the offsets
# documented in cells/ut_dffr_1/sizing.yaml.
require_relative "lib/utpix"

if defined?($cell)
  s = Utpix.sizing($cell)
  r = Utpix::R
  t = Utpix::T
  w, l = s["w"], s["l"]
  c = Utpix::Cell.new($cell, s["sites"])
  hw, e = r["cont"] / 2.0, r["m1_end_enc"]
  cap, gb, pe = r["poly_endcap"], r["poly_space"], r["poly_enc_cont"]
  nt, pb0 = t["rows"]["nact_top"], t["rows"]["pact_bot"]
  h = Utpix::H
  # One height per row; the two inverters (N7/P7 -> f, N10/P10 -> Q) may step out around
  # their gates.
  stepped = {m2: %w[N7 P7], sb: %w[N10 P10]}
  wn = w.select { |k, _| k.start_with?("N") && !stepped.values.flatten.include?(k) }.values.uniq
  wp = w.select { |k, _| k.start_with?("P") && !stepped.values.flatten.include?(k) }.values.uniq
  raise "one NMOS and one PMOS height: #{wn} #{wp}" unless wn.size == 1 && wp.size == 1
  wn, wp = wn[0], wp[0]
  ny0, py1 = nt - wn, pb0 + wp

  # Levels.
  lv_l0 = [ny0 - r["cont_poly_act"] - r["cont"], ny0 - r["cont_poly_act"]]
  lv_g1 = [1.28, 1.44]
  lv_g2 = [1.62, 1.78]
  lv_l1 = [py1 + r["cont_poly_act"], py1 + r["cont_poly_act"] + r["cont"]]
  lv_l2 = [lv_l1[1] + r["m1_space"], lv_l1[1] + r["m1_space"] + r["cont"]]
  lv_pb = [0.10, 0.23]
  lv_p0 = [ny0 - r["poly_act"] - l, ny0 - r["poly_act"]]
  lv_pt = [3.14, 3.27]
  lo_run = [nt + r["poly_act"], nt + r["poly_act"] + l]
  hi_run = [pb0 - r["poly_act"] - l, pb0 - r["poly_act"]]
  raise "L0 breaks M1.b to the VSS rail" if lv_l0[0] < t["rail"]["width"] / 2 + r["m1_space"] - 1e-6
  raise "L2 breaks M1.b to the VDD rail" if lv_l2[1] + r["m1_space"] > h - t["rail"]["width"] / 2 + 1e-6
  raise "PT within Gat.b of the L1 pads" if lv_pt[0] - (lv_l1[1] + pe) < gb - 1e-6
  ncon = [ny0 + r["act_enc_cont"], nt - r["act_enc_cont"]]
  pcon = [lv_g2[1] + r["m1_space"] + e, lv_g2[1] + r["m1_space"] + e + r["cont"]]   # P contacts high
  raise "P contact outside the PMOS" if pcon[1] > py1 - r["act_enc_cont"] + 1e-6

  # Columns.
  x = {}
  x[:a0] = s["x0"]
  x[:a1] = x[:a0] + 0.51
  x[:r] = x[:a1] + 0.51 + s["rn_room"]
  x[:fp] = x[:r] + 0.68
  x[:t0] = x[:fp] + 0.51
  x[:t1] = x[:t0] + 0.62
  x[:t2] = x[:t1] + 0.51
  x[:c0] = x[:t2] + 0.68
  x[:c1] = x[:c0] + 1.02
  x[:t2p] = x[:c1] + 0.51 + s["ci_room"]
  x[:t3] = x[:t2p] + 0.62
  x[:t4] = x[:t3] + 0.51
  x[:r2] = x[:t4] + 1.02
  x[:b1] = x[:r2] + 0.68
  x[:b0] = x[:b1] + 0.51
  go = r["cont"] / 2 + r["cont_gate"]              # column centre to gate edge
  gx = {m1: x[:a0], rnl: x[:a1], m2: x[:r] + s["m2_gate_dx"], g1: x[:t0], g2: x[:t1], gk: x[:c0],
        g3: x[:t2p], g4: x[:t3], sb: x[:t4] + s["sb_gate_dx"], s1: x[:r2], rnr: x[:b1]}.transform_values { |v| [v + go, v + go + l] }
  mid = ->(g) { (g[0] + g[1]) / 2.0 }

  # Strips: Activ and the gates over it (end caps included).
  strips = [%i[a0 a1 r fp], %i[t0 t1 t2], %i[c0 c1], %i[t2p t3 t4 r2 b1 b0]]
  aw = r["act_enc_cont"] + r["cont"] / 2
  strips.each do |cols|
    c.box("Activ", x[cols[0]] - aw, ny0, x[cols[-1]] + aw, nt)
    c.box("Activ", x[cols[0]] - aw, pb0, x[cols[-1]] + aw, py1)
  end
  raise "cell too narrow" if x[:b0] + aw + t["edge_keep"]["pactiv"] > c.width + 1e-6
  # Inverters: Activ steps down (NMOS) and up (PMOS) around the gate, Act.c past it.
  ext = s["act_ext"]
  # [gate before (Act.c), limit on the right: strip end or the next gate's Act.c]
  nbr = {m2: [gx[:rnl][1], x[:fp] + aw], sb: [gx[:g4][1], gx[:s1][0] - ext]}
  stepped.each do |k, (nn, pp)|
    st = [gx[k][0] - ext, gx[k][1] + ext]
    raise "#{k}: Activ step within Act.c of the gate before" if st[0] < nbr[k][0] + ext - 1e-6
    raise "#{k}: Activ step past the strip or within Act.c of the next gate" if st[1] > nbr[k][1] + 1e-6
    sy0, sy1 = nt - w[nn], pb0 + w[pp]
    raise "#{nn} below ngate_keep" if sy0 < t["rows"]["ngate_keep"] - 1e-6
    c.box("Activ", st[0], sy0, st[1], nt) if sy0 < ny0 - 1e-6
    c.box("Activ", st[0], pb0, st[1], sy1) if sy1 > py1 + 1e-6
    c.poly(gx[k][0], sy0 - cap, gx[k][1], sy1 + cap)
    raise "#{k} gate end cap within Gat.b of PT" if sy1 + cap + gb > lv_pt[0] + 1e-6
  end
  straight = %i[m1 rnl m2 gk sb s1 rnr]
  crossed = %i[g1 g2 g3 g4]
  straight.each { |k| c.poly(gx[k][0], ny0 - cap, gx[k][1], py1 + cap) }
  crossed.each do |k|
    c.poly(gx[k][0], ny0 - cap, gx[k][1], nt + cap)
    c.poly(gx[k][0], pb0 - cap, gx[k][1], py1 + cap)
  end

  # Metal helpers.
  vline = ->(xc, y0, y1) { c.m1(xc - hw, [y0, y1].min, xc + hw, [y0, y1].max) }
  hline = ->(xa, xb, lv) { c.m1([xa, xb].min - hw, lv[0], [xa, xb].max + hw, lv[1]) }
  ncol = ->(k) { c.cont_col(x[k], *ncon) }
  pcol = ->(k) { c.cont_col(x[k], *pcon) }
  vss = ->(k) { _, top = ncol.call(k); vline.call(x[k], 0, top) }
  vdd = ->(k) { bot, = pcol.call(k); vline.call(x[k], bot, h) }
  through = ->(k) { lo, = ncol.call(k); _, hi = pcol.call(k); vline.call(x[k], lo, hi); [lo, hi] }
  cont = ->(xc, lv) { c.box("Cont", xc - hw, lv[0], xc + hw, lv[1]) }
  pad_m1 = ->(xc, lv) { c.m1(xc - hw - e, lv[0], xc + hw + e, lv[1]) }

  # ---- Rails.
  %i[r c0 r2].each { |k| vss.call(k); vdd.call(k) }
  %i[a0 b0].each { |k| vdd.call(k) }

  # ---- Clock: P0 bar (N2, clock inverter, N3), PT (P1, clock inverter, P4, CLK pin).
  c.poly(gx[:g2][0], lv_p0[0], gx[:g3][1], lv_p0[1])
  %i[g2 gk g3].each { |k| c.poly(gx[k][0], lv_p0[0], gx[k][1], ny0 - cap) }
  x_clk = s["clk_x"]
  c.poly(gx[:g1][0], lv_pt[0], x_clk + r["cont"] / 2 + pe, lv_pt[1])
  %i[g1 gk g4].each { |k| c.poly(gx[k][0], py1 + cap, gx[k][1], lv_pt[1]) }
  c.poly(x_clk - hw - pe, lv_l1[0] - pe, x_clk + hw + pe, lv_pt[1])
  cont.call(x_clk, lv_l1)
  clk_pin = [x_clk - hw - e, lv_l1[0], s["clk_pin_x1"], lv_l1[1] + 0.10]
  c.pin("CLK", *clk_pin)

  # ---- cn: c1 column, L0 to a pad on N4, PB under N1..N4, jogs N1 -> P2, N4 -> P3.
  lo, = through.call(:c1)
  vline.call(x[:c1], lv_l0[0], lo)
  xq4 = mid.call(gx[:g4])
  cont.call(xq4, lv_l0)
  c.poly(xq4 - hw - pe, lv_pb[0], xq4 + hw + pe, lv_l0[1] + pe)
  hline.call(x[:c1], xq4, lv_l0)
  pad_m1.call(xq4, lv_l0)
  c.poly(gx[:g1][0], lv_pb[0], gx[:g4][1], lv_pb[1])
  %i[g1 g4].each { |k| c.poly(gx[k][0], lv_pb[0], gx[k][1], ny0 - cap) }
  # jog N1 -> P2 (riser right of N1), jog N4 -> P3 (riser left of N4)
  jx = gx[:g1][1] + gb
  c.poly(gx[:g1][0], lo_run[0], jx + l, lo_run[1])
  c.poly(jx, lo_run[0], jx + l, hi_run[1])
  c.poly(jx, hi_run[0], gx[:g2][1], hi_run[1])
  c.poly(gx[:g2][0], hi_run[0], gx[:g2][1], pb0)
  jx = gx[:g4][0] - gb - l
  c.poly(jx, lo_run[0], gx[:g4][1], lo_run[1])
  c.poly(jx, lo_run[0], jx + l, hi_run[1])
  c.poly(gx[:g3][0], hi_run[0], jx + l, hi_run[1])
  c.poly(gx[:g3][0], hi_run[0], gx[:g3][1], pb0)

  # ---- D and Q columns (pins).
  lo, hi = through.call(:t0)
  c.pin("D", x[:t0] - hw, lo, x[:t0] + hw, hi)
  dst = s["d_stub"]
  c.pin("D", x[:t0] - hw, dst[0], dst[1], dst[0] + r["cont"])
  lo, hi = through.call(:t4)
  c.pin("Q", x[:t4] - hw, lo, x[:t4] + hw, hi)

  # ---- m1: t1 down to L0, pad in the break before t0, PB to the master m1 gate.
  lo, = through.call(:t1)
  vline.call(x[:t1], lv_l0[0], lo)
  xp = x[:fp] + 0.255
  cont.call(xp, lv_l0)
  c.poly(xp - hw - pe, lv_pb[0], xp + hw + pe, lv_l0[1] + pe)
  hline.call(xp, x[:t1], lv_l0)
  pad_m1.call(xp, lv_l0)
  c.poly(gx[:m1][0], lv_pb[0], xp, lv_pb[1])
  c.poly(gx[:m1][0], lv_pb[0], gx[:m1][1], ny0 - cap)

  # ---- m2: a0 (N) and a1 (P) on G2; a1 up to an L2 pad, PT to the m2 gate.
  _, top = ncol.call(:a0)
  vline.call(x[:a0], top, lv_g2[1])
  bot, = pcol.call(:a1)
  vline.call(x[:a1], lv_g2[0], lv_l2[1])
  hline.call(x[:a0], x[:a1], lv_g2)
  cont.call(x[:a1], lv_l2)
  pad_m1.call(x[:a1], lv_l2)
  c.poly(x[:a1] - hw - pe, lv_l2[0] - pe, x[:a1] + hw + pe, lv_pt[1])
  c.poly(x[:a1] - hw - pe, lv_pt[0], gx[:m2][1], lv_pt[1])
  c.poly(gx[:m2][0], py1 + cap, gx[:m2][1], lv_pt[1])

  # ---- f: fp and t2 on L1; t2 on G1 to the clock-inverter slot, up, L1 to t2p.
  _, hi = through.call(:fp)
  vline.call(x[:fp], hi, lv_l1[1])
  _, hi = through.call(:t2)
  vline.call(x[:t2], hi, lv_l1[1])
  hline.call(x[:fp], x[:t2], lv_l1)
  x_f = x[:c0] + 0.68
  hline.call(x[:t2], x_f, lv_g1)
  vline.call(x_f, lv_g1[0], lv_l1[1])
  _, hi = through.call(:t2p)
  vline.call(x[:t2p], hi, lv_l1[1])
  hline.call(x_f, x[:t2p], lv_l1)

  # ---- s1: t3 up to L1, down beside the sb gate to G1, gap pad on the s1 gate.
  _, hi = through.call(:t3)
  vline.call(x[:t3], hi, lv_l1[1])
  x_s = x[:t4] + 0.34
  hline.call(x[:t3], x_s, lv_l1)
  vline.call(x_s, lv_g1[0], lv_l1[1])
  xs1 = mid.call(gx[:s1])
  cont.call(xs1, lv_g1)
  c.poly(xs1 - hw - pe, lv_g1[0] - pe, xs1 + hw + pe, lv_g1[1] + pe)
  c.m1(x_s - hw, lv_g1[0], xs1 + hw + e, lv_g1[1])

  # ---- sb: b0 (N) and b1 (P) on G1; b0 down to L0, pad at the right edge, PB to sb gate.
  lo, top = ncol.call(:b0)
  vline.call(x[:b0], lv_l0[0], lv_g1[1])
  bot, = pcol.call(:b1)
  vline.call(x[:b1], lv_g1[0], bot)
  hline.call(x[:b1], x[:b0], lv_g1)
  xsb = x[:b0] + s["sb_pad_dx"]
  cont.call(xsb, lv_l0)
  c.poly(xsb - hw - pe, lv_pb[0], xsb + hw + pe, lv_l0[1] + pe)
  hline.call(x[:b0], xsb, lv_l0)
  pad_m1.call(xsb, lv_l0)
  c.poly(gx[:sb][0], lv_pb[0], xsb, lv_pb[1])
  c.poly(gx[:sb][0], lv_pb[0], gx[:sb][1], ny0 - cap)

  # ---- RN: master gap pad (pin) -> ... -> L1 pad on the slave RN gate.
  xrn = mid.call(gx[:rnl]) + s["rn_pad_shift"]
  gy = t["rows"]["gap_y"]
  c.box("Cont", xrn - hw, gy - hw, xrn + hw, gy + hw)
  c.poly([xrn - hw - pe, gx[:rnl][0]].min, gy - hw - pe, xrn + hw + pe, gy + hw + pe)
  g0m, g1m = t["rows"]["gap_m1"]
  half = r["m1_area"] / (g1m - g0m) / 2.0 + 0.005
  c.pin("RN", xrn - half, g0m, xrn + half, g1m)
  x1 = x[:r] + 0.34
  c.m1(xrn, lv_g1[0], x1 + hw, lv_g1[1])
  vline.call(x1, lv_g1[0], lv_l2[1])
  x2 = x[:t2] + 0.34
  hline.call(x1, x2, lv_l2)
  vline.call(x2, lv_g2[0], lv_l2[1])
  x3 = x[:c0] + 0.34
  hline.call(x2, x3, lv_g2)
  vline.call(x3, lv_g2[0], lv_l2[1])
  x4 = x[:t4] + 0.68
  hline.call(x3, x4, lv_l2)
  vline.call(x4, lv_g2[0], lv_l2[1])
  x5 = x[:r2] + 0.34
  hline.call(x4, x5, lv_g2)
  vline.call(x5, lv_g2[0], lv_l1[1])
  xr = mid.call(gx[:rnr]) - s["rnr_pad_shift"]
  c.lane_pad(xr, *lv_l1, gx[:rnr])
  c.poly(gx[:rnr][0], py1 + cap - 0.01, gx[:rnr][1], lv_l1[0])
  c.m1(x5 - hw, lv_l1[0], xr + hw + e, lv_l1[1])

  Utpix.write(c, $out)
end
