# Counter bit with enable and asynchronous active-low reset (ut_cntbit_1), by hand. The
# ut_tffr_1 flip-flop (macros/tffr.rb: read its header for the levels and the flip-flop's
# nets) with the master input fed from d = !(TN & sb | CO) instead of sb, and a block at the
# right end: AOI21 + NOR2 on one strip, NAND2 on another. Changes to the flip-flop part:
#   - u2 (the master input TG's outer column) is d. d runs the old sb route back to the Q
#     inverter gate (Gl over c0, L0 under c1..t4), then on a fourth lane G0 (inside the NMOS
#     band) over the slave rails column r2, whose NMOS Activ steps down so its VSS contact
#     sits below G0 (the s1 gate moves right by s1_dx: Act.c to the step), then L0 under
#     b1 and b0 to the block. PB moves 0.01 down (Gat.d to the step).
#   - sb runs on Gl from b0/b1 left to the Q inverter gate pad only; right of b0 it rises to Gm
#     and runs to a pad on the block's first gate (AOI sb), which PT joins to the NOR sb gate.
#   - CLK: PB and PT end at a poly riser right of b0 (no Metal1 across L0, Gl and Gm, where d
#     and sb pass); its contact and the CLK pin are on Gh (the pin reaches over the block's
#     first column k0, whose P contact sits at the top of its Activ).
# The block joins the flip-flop only through sb (Gm), d (Gl, then L0) and the two poly lanes
# it owns right of the CLK riser (PB: TN, PT: sb). Why this topology (an AOI21 instead of
# the first schematic's TG mux): the header of the CDL.
# Sizing: cells/ut_cntbit_1/sizing.yaml. Topology: cells/ut_cntbit_1/ut_cntbit_1.cdl.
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
  stepped = s["stepped"].transform_keys(&:to_sym)
  nor_p = %w[P13 P14]                                  # the NOR's series PMOS (Activ steps up)
  raise "NOR PMOS widths differ" unless w[nor_p[0]] == w[nor_p[1]]
  skip = stepped.values.flatten + nor_p
  wn = w.select { |k, _| k.start_with?("N") && !skip.include?(k) }.values.uniq
  wp = w.select { |k, _| k.start_with?("P") && !skip.include?(k) }.values.uniq
  raise "one NMOS and one PMOS height: #{wn} #{wp}" unless wn.size == 1 && wp.size == 1
  wn, wp = wn[0], wp[0]
  ny0, py1 = nt - wn, pb0 + wp

  # Levels.
  lv_l0 = [ny0 - r["cont_poly_act"] - cw, ny0 - r["cont_poly_act"]]
  lv_g1 = [1.28, 1.44]
  lv_g2 = [1.62, 1.78]
  lv_l1 = [py1 + r["cont_poly_act"], py1 + r["cont_poly_act"] + cw]
  lv_l2 = [lv_l1[1] + ms, lv_l1[1] + ms + cw]
  lv_pb = s["pb"]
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
  # r2 (slave rails column): NMOS Activ stepped down, contact at its bottom, so a fourth lane
  # G0 (inside the NMOS band) crosses it below Gl: d runs on G0 from the block to the slot.
  r2_y0 = ny0 - s["r2_step"]
  raise "r2 step within Gat.d of PB" if r2_y0 - lv_pb[1] < r["poly_act"] - 1e-6
  r2_con = [r2_y0 + r["act_enc_cont"], r2_y0 + r["act_enc_cont"] + cw]
  lv_g0 = [r2_con[1] + e + ms, r2_con[1] + e + ms + cw]
  raise "G0 breaks M1.b to Gl" if lv_g0[1] + ms > lv_gl[0] + 1e-6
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
  x[:b1] = x[:r2] + s["b1_dx"]
  x[:b0] = x[:b1] + 0.51
  go = cw / 2 + r["cont_gate"]                      # column centre to gate edge
  xsb = x[:t4] + s["sb_gate_dx"]                    # Q inverter gate centre
  gx = {m1: x[:a0], rnl: x[:a1], m2: x[:r] + s["m2_gate_dx"], g2: x[:F], g1: x[:u1], gk: x[:c0],
        g3: x[:t2p], g4: x[:t3], s1: x[:r2] + s["s1_dx"], rnr: x[:b1]}.transform_values { |v| [v + go, v + go + l] }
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
  ext = s["act_ext"]
  c.box("Activ", x[:r2] - aw, r2_y0, x[:r2] + aw, ny0)
  raise "r2 step within Act.c of the s1 gate" if gx[:s1][0] - (x[:r2] + aw) < ext - 1e-6
  raise "r2 step within Act.c of the Q inverter gate" if (x[:r2] - aw) - gx[:sb][1] < ext - 1e-6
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
  rails_end.call(:c0)
  cont.call(x[:r2], r2_con)
  vline.call(x[:r2], 0, r2_con[1] + e)
  cont.call(x[:r2], rp_con)
  vline.call(x[:r2], rp_con[0] - e, h)
  %i[a0 b0].each { |k| vdd.call(k) }

  # ---- Clock. CLK: PB under N2, the clock inverter and N3 to the CLK pad; PT0 from the
  # clock-inverter gate to P1; PT from the CLK pad to P4.
  rw = s["clk_riser"] / 2.0
  c.poly(gx[:g2][0], lv_pb[0], x_clk + rw, lv_pb[1])
  %i[g2 gk g3].each { |k| c.poly(gx[k][0], lv_pb[0], gx[k][1], ny0 - cap) }
  c.poly(gx[:g1][0], lv_pt0[0], gx[:gk][1], lv_pt0[1])
  c.poly(gx[:g4][0], lv_pt[0], x_clk + rw, lv_pt[1])
  c.poly(gx[:g4][0], py1 + cap, gx[:g4][1], lv_pt[1])
  # CLK riser: poly from PB to PT (no Metal1 across the lanes: sb on Gl and d on L0 pass it),
  # its contact on Gm; the pin runs along Gm to a track point.
  c.poly(x_clk - rw, lv_pb[0], x_clk + rw, lv_pt[1])
  c.poly(x_clk - hw - pe, lv_gh[0] - pe, x_clk + hw + pe, lv_gh[1] + pe)
  cont.call(x_clk, lv_gh)
  # (the CLK pin: along Gh over the block's first column, drawn with the block)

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
  # s1 gap pad left of its gate (lane_pad): M1.b to the b1 sb column
  xs1 = x[:r2] + s["s1_pad_dx"]
  hline.call(xq, xs1, lv_gm)
  c.lane_pad(xs1, *lv_gm, gx[:s1])
  pad_m1.call(xs1, lv_gm)

  # ---- sb: b0 (N) and b1 (P) on Gl; Gl over r2 to the Q inverter gate (Gm pad).
  ncol.call(:b0)
  vline.call(x[:b0], ncon[0], lv_gl[1])
  pcol.call(:b1)
  vline.call(x[:b1], lv_gl[0], pcon[1])
  gpad.call(xsb, lv_gm)
  vline.call(xsb, lv_gl[0], lv_gm[1])
  # sb on to the block: b0 up to Gm, Gm over the CLK riser to the block's first gate.
  hline.call(xsb, x[:b0], lv_gl)
  vline.call(x[:b0], lv_gl[0], lv_gm[1])

  # ---- d (the master input, column u2): Gl over c0, L0 under c1, t2p, t3, t4 to the Q
  # inverter gate, G0 over r2, L0 under b1 and b0 to the block, Gl into the block.
  xs2 = x[:c0] + 0.34
  hline.call(x[:u2], xs2, lv_gl)
  vline.call(xs2, lv_l0[0], lv_gl[1])
  hline.call(xs2, xsb, lv_l0)
  vline.call(xsb, lv_l0[0], lv_g0[1])
  xd2 = x[:r2] + s["d_riser_dx"]
  hline.call(xsb, xd2, lv_g0)
  vline.call(xd2, lv_l0[0], lv_g0[1])
  x_dd = x_clk + s["dd_dx"]
  hline.call(xd2, x_dd, lv_l0)
  vline.call(x_dd, lv_l0[0], lv_gl[1])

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


  # ---- The block: AOI21 + NOR2 strip (k0..k5), NAND2 strip (m0..m2).
  #   NMOS: VSS [sb] n1 [TN] d [CO] VSS [TN] CO [sb] VSS | VSS [CI] x2 [EN] TN
  #   PMOS: p   [sb] d  [TN] p [CO] VDD [TN] z  [sb] CO  | TN  [CI] VDD [EN] TN
  #         N15/P16 N16/P15  N17/P17   N13/P13  N14/P14     N12/P12   N11/P11
  # sb: Gm from b0 to a pad left of the k0|k1 gate, PT to the k4|k5 gate. TN on PB (gates
  # k1|k2 and k3|k4, pad under m2); CO on Gm (k4 N, k5 P, pad on the k2|k3 gate: the pin);
  # d on Gl (k1 P, k2 N) to the d drop; p on L1 (k0 P contact high, so Gh passes over k0, and
  # k2 P); TN on Gh (m0 P to m2); EN and CI pads on Gm (pins); the CLK pin on Gh.
  k = [x_clk + s["k0_dx"]]
  k = [k[0], k[0] + 0.51, k[0] + 1.02, k[0] + 1.53]
  k << k[3] + 0.51 + s["nor_room"]
  k << k[4] + 0.51
  gk = (0..4).map { |i| [k[i] + go, k[i] + go + l] }
  gk[3] = [k[3] + go + s["nor_room"], k[3] + go + s["nor_room"] + l]
  raise "NOR TN gate too close to k4" if k[4] - gk[3][1] < go - 1e-6
  c.box("Activ", k[0] - aw, ny0, k[5] + aw, nt)
  c.box("Activ", k[0] - aw, pb0, k[5] + aw, py1)
  py_nor = pb0 + w["P13"]
  c.box("Activ", gk[3][0] - ext, py1, k[5] + aw, py_nor) if py_nor > py1 + 1e-6
  raise "NOR PMOS step within Act.c of the CO gate" if gk[3][0] - ext - gk[2][1] < ext - 1e-6
  raise "NOR gate cap within Gat.b of PT" if py_nor + cap + gb > lv_pt[0] + 1e-6
  raise "CLK pad poly within Gat.d of the block Activ" if k[0] - aw - (x_clk + hw + pe) < r["poly_act"] - 1e-6
  raise "d drop within M1.b of k0" if k[0] - x_dd < cw + ms - 1e-6
  raise "d drop within M1.b of b0" if x_dd - x[:b0] < cw + ms - 1e-6
  # gates
  c.poly(gk[0][0], ny0 - cap, gk[0][1], lv_pt[1])          # sb (AOI)
  c.poly(gk[1][0], lv_pb[0], gk[1][1], py1 + cap)           # TN (AOI)
  c.poly(gk[2][0], ny0 - cap, gk[2][1], py1 + cap)          # CO (AOI)
  c.poly(gk[3][0], lv_pb[0], gk[3][1], py_nor + cap)        # TN (NOR)
  c.poly(gk[4][0], ny0 - cap, gk[4][1], lv_pt[1])           # sb (NOR)
  c.poly(gk[0][0], lv_pt[0], gk[4][1], lv_pt[1])           # PT: sb
  xsbk = k[0] + s["sb_pad_dx"]                              # sb pad left of the AOI sb gate
  hline.call(x[:b0], xsbk, lv_gm)
  c.lane_pad(xsbk, *lv_gm, gk[0])
  pad_m1.call(xsbk, lv_gm)
  raise "sb pad within M1.b of k1" if k[1] - hw - (xsbk + hw + e) < ms - 1e-6
  raise "sb pad poly within Gat.b of the CLK pad" if xsbk - hw - pe - (x_clk + hw + pe) < gb - 1e-6
  # CLK pin: Gh from the riser pad over k0 (its P contact high) to M1.b before k1
  c.pin("CLK", x_clk - hw - e, lv_gh[0], k[1] - hw - ms, lv_gh[1])
  # rails
  [0, 3, 5].each do |i|
    cont.call(k[i], rn_con)
    vline.call(k[i], 0, rn_con[1] + e)
  end
  cont.call(k[3], rp_con)
  vline.call(k[3], rp_con[0] - e, h)
  # p: k0 P (contact at the Activ top: Gh passes below) and k2 P on L1
  cont.call(k[0], rp_con)
  vline.call(k[0], rp_con[0] - e, lv_l1[1])
  bot, = c.cont_col(k[2], *pcon)
  vline.call(k[2], bot, lv_l1[1])
  hline.call(k[0], k[2], lv_l1)
  # d: k1 P down to Gl, k2 N up to Gl, Gl to the d drop
  _, top = c.cont_col(k[1], *pcon)
  vline.call(k[1], lv_gl[0], top)
  bot, = c.cont_col(k[2], *ncon)
  vline.call(k[2], bot, lv_gl[1])
  hline.call(x_dd, k[2], lv_gl)
  # CO: k4 N up to Gm, k5 P down to Gm, Gm to the pad on the k2|k3 gate (the pin)
  bot, = c.cont_col(k[4], *ncon)
  vline.call(k[4], bot, lv_gm[1])
  _, top = c.cont_col(k[5], pb0 + r["act_enc_cont"], py_nor - r["act_enc_cont"])
  vline.call(k[5], lv_gm[0], top)
  xco = (gk[2][0] + gk[2][1]) / 2.0
  cont.call(xco, lv_gm)
  c.poly(xco - hw - pe, lv_gm[0] - pe, xco + hw + pe, lv_gm[1] + pe)
  c.pin("CO", xco - hw - e, lv_gm[0], k[5] + hw, lv_gm[1])

  # NAND2
  m = [k[5] + s["nand_brk"]]
  m << m[0] + 0.51
  gc = [m[0] + go, m[0] + go + l]
  ge0 = m[1] + go
  # EN gate pad (Gm) keeps M1.b to the m2 column; slide the gate right until the EN pin
  # (from M1.b past the CI pad to the gate pad's right end) covers a 0.48 track point.
  xci = (gc[0] + gc[1]) / 2.0
  pitch = t["tracks"]["x_pitch"]
  # CI pin: its pad stretched left (over m0, M1.b to k5) or right to a 0.48 track point
  ci_lo, ci_hi = xci - hw - e, xci + hw + e
  pl = ((ci_lo + 0.01) / pitch).floor * pitch
  if ((ci_lo + 0.01) / pitch).ceil * pitch <= ci_hi - 0.01
    nil
  elsif pl - 0.01 - (k[5] + hw) >= ms - 1e-6
    ci_lo = pl - 0.01
  else
    ci_hi = [ci_hi, ((ci_hi - 0.01) / pitch).ceil * pitch + 0.01].max
  end
  en_lo = ci_hi + ms
  xen = ge0 + l / 2
  xen += 0.005 until ((en_lo + 0.01) / pitch).ceil * pitch <= xen + hw + e - 0.01
  ge = [xen - l / 2, xen + l / 2]
  m << xen + hw + e + ms + hw
  m[2] = [m[2], ge[1] + go, ge[1] + gb + hw + pe].max
  c.box("Activ", m[0] - aw, ny0, m[2] + aw, nt)
  c.box("Activ", m[0] - aw, pb0, m[2] + aw, py1)
  [gc, ge].each { |g| c.poly(g[0], ny0 - cap, g[1], py1 + cap) }
  cont.call(m[0], rn_con)
  vline.call(m[0], 0, rn_con[1] + e)
  cont.call(m[1], rp_con)
  vline.call(m[1], rp_con[0] - e, h)
  _, top = c.cont_col(m[0], *pcon)
  vline.call(m[0], lv_gh[0], top)
  lo, = c.cont_col(m[2], *ncon)
  _, hi = c.cont_col(m[2], *pcon)
  vline.call(m[2], lv_l0[0], hi)
  hline.call(m[0], m[2], lv_gh)
  # TN onto PB: contact at L0 under m2, pad down to PB, PB to the AOI TN gate
  cont.call(m[2], lv_l0)
  pad_m1.call(m[2], lv_l0)
  c.poly(m[2] - hw - pe, lv_pb[0], m[2] + hw + pe, lv_l0[1] + pe)
  c.poly(gk[1][0], lv_pb[0], m[2], lv_pb[1])
  raise "TN pad poly within Gat.b of the EN gate" if m[2] - hw - pe - ge[1] < gb - 1e-6
  # EN and CI pads (pins) on Gm
  [[xci, gc], [xen, ge]].each do |xg, _|
    cont.call(xg, lv_gm)
    c.poly(xg - hw - pe, lv_gm[0] - pe, xg + hw + pe, lv_gm[1] + pe)
  end
  # pins reach down to Gl (nothing else on Gl in the NAND): M1.d
  c.pin("CI", ci_lo, lv_gl[0], ci_hi, lv_gm[1])
  c.pin("EN", en_lo, lv_gl[0], xen + hw + e, lv_gm[1])
  raise "cell too narrow: #{m[2] + aw + t['edge_keep']['pactiv']} > #{c.width}" if m[2] + aw + t["edge_keep"]["pactiv"] > c.width + 1e-6

  Utpix.write(c, $out)
end
