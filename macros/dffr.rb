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
require_relative "lib/ffcore"

if defined?($cell)
  ff = Utpix::FfCore.new($cell)
  s, c, l, x = ff.s, ff.c, ff.l, ff.x
  hw, e, pe, gb = ff.hw, ff.e, ff.pe, ff.gb
  lv_l0, lv_g1, lv_pb, lv_p0, lv_pt, lv_l1 = ff.lv_l0, ff.lv_g1, ff.lv_pb, ff.lv_p0, ff.lv_pt, ff.lv_l1
  ny0, pb0 = ff.ny0, ff.pb0
  vline, hline, cont, pad_m1, through =
    %i[vline hline cont pad_m1 through].map { |m| ff.method(m) }

  # Columns, strips, the stepped inverters and the gate lines.
  ff.columns(%i[t0 t1 t2], brk_mc: 0.68, ci_len: 1.02, brk_cn: [0.51, s["ci_room"]], slot_q: 1.02, b1_dx: 0.68)
  gx = ff.gates({m1: x[:a0], rnl: x[:a1], m2: x[:r] + s["m2_gate_dx"], g1: x[:t0], g2: x[:t1], gk: x[:c0],
                 g3: x[:t2p], g4: x[:t3], sb: x[:t4] + s["sb_gate_dx"], s1: x[:r2], rnr: x[:b1]})
  ff.strips
  raise "cell too narrow" if x[:b0] + ff.aw + Utpix::T["edge_keep"]["pactiv"] > c.width + 1e-6
  ff.stepped_inverters
  ff.gate_lines(%i[m1 rnl m2 gk sb s1 rnr])

  # ---- Rails.
  %i[r c0 r2].each { |k| ff.vss(k); ff.vdd(k) }
  %i[a0 b0].each { |k| ff.vdd(k) }

  # ---- Clock: P0 bar (N2, clock inverter, N3), PT (P1, clock inverter, P4, CLK pin).
  c.poly(gx[:g2][0], lv_p0[0], gx[:g3][1], lv_p0[1])
  %i[g2 gk g3].each { |k| c.poly(gx[k][0], lv_p0[0], gx[k][1], ny0 - ff.cap) }
  x_clk = s["clk_x"]
  c.poly(gx[:g1][0], lv_pt[0], x_clk + ff.cw / 2 + pe, lv_pt[1])
  %i[g1 gk g4].each { |k| c.poly(gx[k][0], ff.py1 + ff.cap, gx[k][1], lv_pt[1]) }
  c.poly(x_clk - hw - pe, lv_l1[0] - pe, x_clk + hw + pe, lv_pt[1])
  cont.call(x_clk, lv_l1)
  clk_pin = [x_clk - hw - e, lv_l1[0], s["clk_pin_x1"], lv_l1[1] + 0.10]
  c.pin("CLK", *clk_pin)

  # ---- cn: c1 column, L0 to a pad on N4, PB under N1..N4, jogs N1 -> P2, N4 -> P3.
  lo, = through.call(:c1)
  vline.call(x[:c1], lv_l0[0], lo)
  xq4 = ff.mid(gx[:g4])
  cont.call(xq4, lv_l0)
  c.poly(xq4 - hw - pe, lv_pb[0], xq4 + hw + pe, lv_l0[1] + pe)
  hline.call(x[:c1], xq4, lv_l0)
  pad_m1.call(xq4, lv_l0)
  c.poly(gx[:g1][0], lv_pb[0], gx[:g4][1], lv_pb[1])
  %i[g1 g4].each { |k| c.poly(gx[k][0], lv_pb[0], gx[k][1], ny0 - ff.cap) }
  # jog N1 -> P2 (riser right of N1), jog N4 -> P3 (riser left of N4)
  lo_run, hi_run = ff.lo_run, ff.hi_run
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
  c.pin("D", x[:t0] - hw, dst[0], dst[1], dst[0] + ff.cw)
  ff.q_pin

  # ---- m1: t1 down to L0, pad in the break before t0, PB to the master m1 gate.
  ff.m1_net(:t1)

  # ---- m2: a0 (N) and a1 (P) on G2; a1 up to an L2 pad, PT to the m2 gate.
  ff.m2_net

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
  x_s = x[:t4] + 0.34
  ff.s1_drop(x_s, lv_g1)
  xs1 = ff.mid(gx[:s1])
  cont.call(xs1, lv_g1)
  c.poly(xs1 - hw - pe, lv_g1[0] - pe, xs1 + hw + pe, lv_g1[1] + pe)
  c.m1(x_s - hw, lv_g1[0], xs1 + hw + e, lv_g1[1])

  # ---- sb: b0 (N) and b1 (P) on G1; b0 down to L0, pad at the right edge, PB to sb gate.
  ff.ncol(:b0)
  vline.call(x[:b0], lv_l0[0], lv_g1[1])
  bot, = ff.pcol(:b1)
  vline.call(x[:b1], lv_g1[0], bot)
  hline.call(x[:b1], x[:b0], lv_g1)
  xsb = x[:b0] + s["sb_pad_dx"]
  cont.call(xsb, lv_l0)
  c.poly(xsb - hw - pe, lv_pb[0], xsb + hw + pe, lv_l0[1] + pe)
  hline.call(x[:b0], xsb, lv_l0)
  pad_m1.call(xsb, lv_l0)
  c.poly(gx[:sb][0], lv_pb[0], xsb, lv_pb[1])
  c.poly(gx[:sb][0], lv_pb[0], gx[:sb][1], ny0 - ff.cap)

  # ---- RN: master gap pad (pin) -> G1 -> up beside the m2 gate -> L2, hops on G2 over
  # c0 and r2, L1 pad on the slave RN gate.
  ff.rn_net([x[:t2] + 0.34, x[:c0] + 0.34, x[:t4] + 0.68], ff.lv_g2)

  Utpix.write(c, $out)
end
