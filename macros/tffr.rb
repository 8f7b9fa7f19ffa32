# T flip-flop with asynchronous active-low reset (ut_tffr_1), by hand. The ut_dffr_1
# latch pair with the master fed from the slave's NAND output sb (= QN). Left to right:
#   NMOS: m2 [m1] x [RN] VSS [m2] f | f [CLK] m1 [cn] sb | VSS [CLK] cn | f [CLK] s1 [cn] Q [sb] VSS [s1] y [RN] sb
#   PMOS: VDD [m1] m2 [RN] VDD [m2] f | f [cn] m1 [CLK] sb | VDD [CLK] cn | f [cn] s1 [CLK] Q [sb] VDD [s1] sb [RN] VDD
#         N5/P5   N6/P6    N7/P7      N2/P2    N1/P1      N0/P0        N3/P3    N4/P4     N10/P10 N9/P9  N8/P8
#   columns a0 a1 r fp | F u1 u2 | c0 c1 | t2p t3 t4 r2 b1 b0 | CLK pads
# Why the master strip is reversed (f | m1 | sb, not dffr's D | m1 | f): in dffr's order the
# D column sits between fp and t1 with m1 under it and f and RN over it, so a wire from sb
# (right end) could not reach it. Reversed, sb is the strip's right column and sb arrives in
# the gap from its right side; m1 leaves u1 downwards (L0, then the PB lane to the m1 gate).
# The reversed strip has the same shape as the slave strip (jog N1 -> P2 = dffr's N4 -> P3),
# so the clocks change: CLK runs on PB (under every NMOS: N2, clock inverter, N3, on to the
# CLK pad) and on PT0 (a poly bar just above the PMOS from the clock-inverter gate to P1);
# P4 takes CLK from PT at the CLK pad; cn leaves its column c1 in the gap to a pad in the
# break after it and rises to PT, which carries it to P2 (jog to N1) and P3 (jog to N4).
# Levels: PB 0.10-0.23 (poly), L0 (M1 below the NMOS), gap M1 G1/G2 (master section only),
# Gl/Gm/Gh (three gap lanes, 1.09/1.43/1.77, where the two rails columns c0 and r2 are
# crossed: their contacts sit at the ends of their Activ), PT0 2.46-2.59 (poly), L1 and
# L2 (M1 above the PMOS), PT 3.14-3.27 (poly). Nets:
#   f   fp - F on G1; F up to L1, hop down (u2|c0 break) to Gm over c0, hop up (c0|c1) to L1
#       over c1, down onto t2p.
#   RN  gap pad on the master RN gate (the pin) -> G1 -> up beside the m2 gate -> L2 -> hop
#       down (u2|c0) to Gh over c0 -> up (c0|c1) -> L2 -> down (t4|r2) to Gh over r2 -> up
#       beside the s1 gate -> L1 pad on the slave RN gate.
#   sb  b0 (N) and b1 (P) on Gl -> Gl over r2 -> down (t4|r2) beside the Q inverter gate (its
#       Gm pad) -> L0 under t4, t3, t2p, c1 -> up (c0|c1) -> Gl over c0 -> the u2 column.
#   s1  t3 up to L1 -> hop down (t4|r2) to Gm over r2 -> Gm pad on the s1 gate.
#   m1  u1 down to L0 -> pad in the fp|F break -> PB -> master m1 gate.
#   m2  as dffr: a0 (N) / a1 (P) joined on G2; a1 -> L2 pad -> PT -> m2 gate.
#   Q   the t4 column (pin). CLK pin: M1 at the right end between the PB and PT pads.
# Sizing: cells/ut_tffr_1/sizing.yaml.
require_relative "lib/utpix"

if defined?($cell)
  s = Utpix.sizing($cell)
  r = Utpix::R
  t = Utpix::T
  w, l = s["w"], s["l"]
  c = Utpix::Cell.new($cell, s["sites"])
  hw, e = r["cont"] / 2.0, r["m1_end_enc"]
  cap, gb, pe = r["poly_endcap"], r["poly_space"], r["poly_enc_cont"]
  ms, cw = r["m1_space"], r["cont"]
  nt, pb0 = t["rows"]["nact_top"], t["rows"]["pact_bot"]
  h = Utpix::H
  stepped = {m2: %w[N7 P7], sb: %w[N10 P10]}
  wn = w.select { |k, _| k.start_with?("N") && !stepped.values.flatten.include?(k) }.values.uniq
  wp = w.select { |k, _| k.start_with?("P") && !stepped.values.flatten.include?(k) }.values.uniq
  raise "one NMOS and one PMOS height: #{wn} #{wp}" unless wn.size == 1 && wp.size == 1
  wn, wp = wn[0], wp[0]
  ny0, py1 = nt - wn, pb0 + wp

  # Levels.
  lv_l0 = [ny0 - r["cont_poly_act"] - cw, ny0 - r["cont_poly_act"]]
  lv_g1 = [1.28, 1.44]
  lv_g2 = [1.62, 1.78]
  lv_l1 = [py1 + r["cont_poly_act"], py1 + r["cont_poly_act"] + cw]
  lv_l2 = [lv_l1[1] + ms, lv_l1[1] + ms + cw]
  lv_pb = [0.10, 0.23]
  lv_pt = [3.14, 3.27]
  lv_pt0 = [py1 + r["poly_act"], py1 + r["poly_act"] + l]
  lo_run = [nt + r["poly_act"], nt + r["poly_act"] + l]
  hi_run = [pb0 - r["poly_act"] - l, pb0 - r["poly_act"]]
  # Rails columns with end contacts: N contact at the bottom of the NMOS, P at the top.
  rn_con = [ny0 + r["act_enc_cont"], ny0 + r["act_enc_cont"] + cw]
  rp_con = [py1 - r["act_enc_cont"] - cw, py1 - r["act_enc_cont"]]
  g_lo = rn_con[1] + e + ms
  lv_gl = [g_lo, g_lo + cw]
  lv_gm = [lv_gl[1] + ms, lv_gl[1] + ms + cw]
  lv_gh = [lv_gm[1] + ms, lv_gm[1] + ms + cw]
  raise "three gap lanes do not fit between the rails contacts" if lv_gh[1] + ms > rp_con[0] - e + 1e-6
  raise "Gm pad contact within Cnt.e of the Activ" if lv_gm[0] - nt < r["cont_poly_act"] - 1e-6 || pb0 - lv_gm[1] < r["cont_poly_act"] - 1e-6
  raise "L0 breaks M1.b to the VSS rail" if lv_l0[0] < t["rail"]["width"] / 2 + ms - 1e-6
  raise "L2 breaks M1.b to the VDD rail" if lv_l2[1] + ms > h - t["rail"]["width"] / 2 + 1e-6
  raise "PT within Gat.b of the L1 pads" if lv_pt[0] - (lv_l1[1] + pe) < gb - 1e-6
  ncon = [ny0 + r["act_enc_cont"], nt - r["act_enc_cont"]]
  pcon = [lv_g2[1] + ms + e, lv_g2[1] + ms + e + cw]   # P contacts high (as dffr)
  raise "P contact outside the PMOS" if pcon[1] > py1 - r["act_enc_cont"] + 1e-6

  # Columns.
  x = {}
  x[:a0] = s["x0"]
  x[:a1] = x[:a0] + 0.51
  x[:r] = x[:a1] + 0.51 + s["rn_room"]
  x[:fp] = x[:r] + 0.68
  x[:F] = x[:fp] + 0.51
  x[:u1] = x[:F] + 0.62
  x[:u2] = x[:u1] + 0.51
  x[:c0] = x[:u2] + s["brk_mc"]
  x[:c1] = x[:c0] + s["ci_len"]
  x[:t2p] = x[:c1] + s["brk_cn"]
  x[:t3] = x[:t2p] + 0.62
  x[:t4] = x[:t3] + 0.51
  x[:r2] = x[:t4] + s["slot_q"]
  x[:b1] = x[:r2] + 0.68
  x[:b0] = x[:b1] + 0.51
  go = cw / 2 + r["cont_gate"]                      # column centre to gate edge
  xsb = x[:t4] + s["sb_gate_dx"]                    # Q inverter gate centre
  gx = {m1: x[:a0], rnl: x[:a1], m2: x[:r] + s["m2_gate_dx"], g2: x[:F], g1: x[:u1], gk: x[:c0],
        g3: x[:t2p], g4: x[:t3], s1: x[:r2], rnr: x[:b1]}.transform_values { |v| [v + go, v + go + l] }
  gx[:sb] = [xsb - l / 2, xsb + l / 2]
  mid = ->(g) { (g[0] + g[1]) / 2.0 }

  # Strips.
  strips = [%i[a0 a1 r fp], %i[F u1 u2], %i[c0 c1], %i[t2p t3 t4 r2 b1 b0]]
  aw = r["act_enc_cont"] + cw / 2
  strips.each do |cols|
    c.box("Activ", x[cols[0]] - aw, ny0, x[cols[-1]] + aw, nt)
    c.box("Activ", x[cols[0]] - aw, pb0, x[cols[-1]] + aw, py1)
  end
  x_clk = x[:b0] + s["clk_dx"]
  raise "cell too narrow" if x_clk + hw + pe + t["edge_keep"]["gatpoly"] > c.width + 1e-6
  ext = s["act_ext"]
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
  raise "Q inverter NMOS cap within Gat.b of PB" if nt - w["N10"] - cap - gb < lv_pb[1] - 1e-6
  %i[m1 rnl gk s1 rnr].each { |k| c.poly(gx[k][0], ny0 - cap, gx[k][1], py1 + cap) }
  %i[g1 g2 g3 g4].each do |k|
    c.poly(gx[k][0], ny0 - cap, gx[k][1], nt + cap)
    c.poly(gx[k][0], pb0 - cap, gx[k][1], py1 + cap)
  end

  # Metal helpers.
  vline = ->(xc, y0, y1) { c.m1(xc - hw, [y0, y1].min, xc + hw, [y0, y1].max) }
  hline = ->(xa, xb, lv) { c.m1([xa, xb].min - hw, lv[0], [xa, xb].max + hw, lv[1]) }
  ncol = ->(k) { c.cont_col(x[k], *ncon) }
  pcol = ->(k) { c.cont_col(x[k], *pcon) }
  vdd = ->(k) { bot, = pcol.call(k); vline.call(x[k], bot, h) }
  through = ->(k) { lo, = ncol.call(k); _, hi = pcol.call(k); vline.call(x[k], lo, hi); [lo, hi] }
  cont = ->(xc, lv) { c.box("Cont", xc - hw, lv[0], xc + hw, lv[1]) }
  pad_m1 = ->(xc, lv) { c.m1(xc - hw - e, lv[0], xc + hw + e, lv[1]) }
  # A gate contact on lane lv at xc: Cont, poly pad, M1 pad (wide in x).
  gpad = lambda do |xc, lv|
    cont.call(xc, lv)
    c.poly(xc - hw - pe, lv[0] - pe, xc + hw + pe, lv[1] + pe)
    pad_m1.call(xc, lv)
  end
  # Rails column with end contacts (frees three gap lanes).
  rails_end = lambda do |k|
    cont.call(x[k], rn_con)
    vline.call(x[k], 0, rn_con[1] + e)
    cont.call(x[k], rp_con)
    vline.call(x[k], rp_con[0] - e, h)
  end

  # ---- Rails.
  %i[r].each { |k| lo, top = ncol.call(k); vline.call(x[k], 0, top); vdd.call(k) }
  %i[c0 r2].each { |k| rails_end.call(k) }
  %i[a0 b0].each { |k| vdd.call(k) }

  # ---- Clock. CLK: PB under N2, the clock inverter and N3 to the CLK pad; PT0 from the
  # clock-inverter gate to P1; PT from the CLK pad to P4.
  c.poly(gx[:g2][0], lv_pb[0], x_clk + hw + pe, lv_pb[1])
  %i[g2 gk g3].each { |k| c.poly(gx[k][0], lv_pb[0], gx[k][1], ny0 - cap) }
  c.poly(gx[:g1][0], lv_pt0[0], gx[:gk][1], lv_pt0[1])
  c.poly(gx[:g4][0], lv_pt[0], x_clk + hw + pe, lv_pt[1])
  c.poly(gx[:g4][0], py1 + cap, gx[:g4][1], lv_pt[1])
  c.poly(x_clk - hw - pe, lv_pb[0], x_clk + hw + pe, lv_l0[1] + pe)     # PB pad
  cont.call(x_clk, lv_l0)
  c.poly(x_clk - hw - pe, lv_l1[0] - pe, x_clk + hw + pe, lv_pt[1])     # PT pad
  cont.call(x_clk, lv_l1)
  c.m1(x_clk - hw - e, lv_l0[0], x_clk + hw + e, lv_l0[1])
  c.pin("CLK", x_clk - hw, lv_l0[0], x_clk + hw, lv_l1[1])
  c.pin("CLK", s["clk_pin_x0"], lv_l1[0], x_clk + hw + e, lv_l1[1] + 0.10)

  # ---- cn: c1 column -> Gm -> gap pad in the c1|t2p break -> riser to PT -> P2 and P3.
  through.call(:c1)
  xcn = x[:c1] + s["cn_pad_dx"]
  gpad.call(xcn, lv_gm)
  hline.call(x[:c1], xcn, lv_gm)
  c.poly(xcn - hw - pe, lv_gm[0] - pe, xcn + hw + pe, lv_pt[1])
  c.poly(gx[:g2][0], lv_pt[0], gx[:g3][1], lv_pt[1])
  %i[g2 g3].each { |k| c.poly(gx[k][0], py1 + cap, gx[k][1], lv_pt[1]) }
  # jogs N1 -> P2 and N4 -> P3 (riser left of the N gate)
  [%i[g1 g2], %i[g4 g3]].each do |nk, pk|
    jx = gx[nk][0] - gb - l
    c.poly(jx, lo_run[0], gx[nk][1], lo_run[1])
    c.poly(jx, lo_run[0], jx + l, hi_run[1])
    c.poly(gx[pk][0], hi_run[0], jx + l, hi_run[1])
    c.poly(gx[pk][0], hi_run[0], gx[pk][1], pb0)
  end

  # ---- Q (pin) and the through columns.
  lo, hi = through.call(:t4)
  c.pin("Q", x[:t4] - hw, lo, x[:t4] + hw, hi)
  qs = s["q_stub"]   # stub onto the 8.16 track, at the 1.89 track (above the sb pad)
  c.pin("Q", x[:t4] - hw, qs[0], qs[1], qs[0] + cw)
  through.call(:t2p)
  through.call(:u2)

  # ---- m1: u1 down to L0, pad in the fp|F break, PB to the master m1 gate.
  lo, = through.call(:u1)
  vline.call(x[:u1], lv_l0[0], lo)
  xp = x[:fp] + 0.255
  cont.call(xp, lv_l0)
  c.poly(xp - hw - pe, lv_pb[0], xp + hw + pe, lv_l0[1] + pe)
  hline.call(xp, x[:u1], lv_l0)
  pad_m1.call(xp, lv_l0)
  c.poly(gx[:m1][0], lv_pb[0], xp, lv_pb[1])
  c.poly(gx[:m1][0], lv_pb[0], gx[:m1][1], ny0 - cap)

  # ---- m2: a0 (N) and a1 (P) on G2; a1 up to an L2 pad, PT to the m2 gate.
  _, top = ncol.call(:a0)
  vline.call(x[:a0], top, lv_g2[1])
  pcol.call(:a1)
  vline.call(x[:a1], lv_g2[0], lv_l2[1])
  hline.call(x[:a0], x[:a1], lv_g2)
  cont.call(x[:a1], lv_l2)
  pad_m1.call(x[:a1], lv_l2)
  c.poly(x[:a1] - hw - pe, lv_l2[0] - pe, x[:a1] + hw + pe, lv_pt[1])
  c.poly(x[:a1] - hw - pe, lv_pt[0], gx[:m2][1], lv_pt[1])
  c.poly(gx[:m2][0], py1 + cap, gx[:m2][1], lv_pt[1])

  # ---- f: fp - F on G1; F up to L1; hop down to Gm (u2|c0), over c0, up (c0|c1) to L1, t2p.
  through.call(:fp)
  _, hi = through.call(:F)
  hline.call(x[:fp], x[:F], lv_g1)
  vline.call(x[:F], hi, lv_l1[1])
  xf1 = x[:u2] + 0.34
  xf2 = x[:c0] + 1.02
  hline.call(x[:F], xf1, lv_l1)
  vline.call(xf1, lv_gm[0], lv_l1[1])
  hline.call(xf1, xf2, lv_gm)
  vline.call(xf2, lv_gm[0], lv_l1[1])
  hline.call(xf2, x[:t2p], lv_l1)
  vline.call(x[:t2p], pcon[1], lv_l1[1])

  # ---- s1: t3 up to L1, hop down (t4|r2) to Gm, over r2 to the s1 gate's Gm pad.
  _, hi = through.call(:t3)
  vline.call(x[:t3], hi, lv_l1[1])
  xq = x[:t4] + s["sb_gate_dx"] + 0.39
  hline.call(x[:t3], xq, lv_l1)
  vline.call(xq, lv_gm[0], lv_l1[1])
  xs1 = mid.call(gx[:s1])
  hline.call(xq, xs1, lv_gm)
  gpad.call(xs1, lv_gm)

  # ---- sb: b0 (N) and b1 (P) on Gl; Gl over r2 to the Q inverter gate (Gm pad) and down to
  # L0; L0 to the c0|c1 slot; up to Gl; over c0 to the u2 column.
  ncol.call(:b0)
  vline.call(x[:b0], ncon[0], lv_gl[1])
  pcol.call(:b1)
  vline.call(x[:b1], lv_gl[0], pcon[1])
  hline.call(xsb, x[:b0], lv_gl)
  gpad.call(xsb, lv_gm)
  vline.call(xsb, lv_l0[0], lv_gm[1])
  xs2 = x[:c0] + 0.34
  hline.call(xs2, xsb, lv_l0)
  vline.call(xs2, lv_l0[0], lv_gl[1])
  hline.call(x[:u2], xs2, lv_gl)

  # ---- RN: master gap pad (pin) -> G1 -> x1 -> L2 -> ... -> L1 pad on the slave RN gate.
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
  xr1 = x[:u2] + 0.68
  hline.call(x1, xr1, lv_l2)
  vline.call(xr1, lv_gh[0], lv_l2[1])
  xr2 = x[:c0] + 0.68
  hline.call(xr1, xr2, lv_gh)
  vline.call(xr2, lv_gh[0], lv_l2[1])
  xr3 = xq + 0.34
  hline.call(xr2, xr3, lv_l2)
  vline.call(xr3, lv_gh[0], lv_l2[1])
  x5 = x[:r2] + 0.34
  hline.call(xr3, x5, lv_gh)
  vline.call(x5, lv_gh[0], lv_l1[1])
  xr = mid.call(gx[:rnr]) - s["rnr_pad_shift"]
  c.lane_pad(xr, *lv_l1, gx[:rnr])
  c.poly(gx[:rnr][0], py1 + cap - 0.01, gx[:rnr][1], lv_l1[0])
  c.m1(x5 - hw, lv_l1[0], xr + hw + e, lv_l1[1])

  Utpix.write(c, $out)
end
