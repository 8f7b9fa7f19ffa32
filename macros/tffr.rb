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
require_relative "lib/ffcore"

if defined?($cell)
  ff = Utpix::FfCore.new($cell)
  ff.gap_lanes
  s, c, x = ff.s, ff.c, ff.x
  hw, e, pe = ff.hw, ff.e, ff.pe
  lv_l0, lv_l1, lv_pb, lv_pt, lv_gm, lv_gh = ff.lv_l0, ff.lv_l1, ff.lv_pb, ff.lv_pt, ff.lv_gm, ff.lv_gh
  vline, hline, cont = %i[vline hline cont].map { |m| ff.method(m) }

  # Columns, strips, the stepped inverters and the gate lines.
  ff.columns(%i[F u1 u2], brk_mc: s["brk_mc"], ci_len: s["ci_len"], brk_cn: s["brk_cn"],
                          slot_q: s["slot_q"], b1_dx: 0.68)
  xsb = x[:t4] + s["sb_gate_dx"]                    # Q inverter gate centre
  gx = ff.gates({m1: x[:a0], rnl: x[:a1], m2: x[:r] + s["m2_gate_dx"], g2: x[:F], g1: x[:u1], gk: x[:c0],
                 g3: x[:t2p], g4: x[:t3], s1: x[:r2], rnr: x[:b1]})
  gx[:sb] = [xsb - ff.l / 2, xsb + ff.l / 2]
  ff.strips
  x_clk = x[:b0] + s["clk_dx"]
  raise "cell too narrow" if x_clk + hw + pe + Utpix::T["edge_keep"]["gatpoly"] > c.width + 1e-6
  ff.stepped_inverters
  raise "Q inverter NMOS cap within Gat.b of PB" if ff.nt - ff.w["N10"] - ff.cap - ff.gb < lv_pb[1] - 1e-6
  ff.gate_lines(%i[m1 rnl gk s1 rnr])

  # ---- Rails.
  ff.vss(:r)
  ff.vdd(:r)
  %i[c0 r2].each { |k| ff.rails_end(k) }
  %i[a0 b0].each { |k| ff.vdd(k) }

  # ---- Clock. CLK: PB under N2, the clock inverter and N3 to the CLK pad; PT0 from the
  # clock-inverter gate to P1; PT from the CLK pad to P4.
  ff.clk_lanes(x_clk + hw + pe)
  c.poly(x_clk - hw - pe, lv_pb[0], x_clk + hw + pe, lv_l0[1] + pe)     # PB pad
  cont.call(x_clk, lv_l0)
  c.poly(x_clk - hw - pe, lv_l1[0] - pe, x_clk + hw + pe, lv_pt[1])     # PT pad
  cont.call(x_clk, lv_l1)
  c.m1(x_clk - hw - e, lv_l0[0], x_clk + hw + e, lv_l0[1])
  c.pin("CLK", x_clk - hw, lv_l0[0], x_clk + hw, lv_l1[1])
  c.pin("CLK", s["clk_pin_x0"], lv_l1[0], x_clk + hw + e, lv_l1[1] + 0.10)

  # ---- cn, Q (pin and stub onto the 8.16 track, at the 1.89 track, above the sb pad), m1
  # (u1 down to L0, pad in the fp|F break, PB to the master m1 gate), m2 (as dffr), f (fp - F
  # on G1; F up to L1; hop down to Gm (u2|c0), over c0, up (c0|c1) to L1, t2p) and s1 (t3 up
  # to L1, hop down (t4|r2) to Gm at xq): FfCore#tffr_nets.
  xq = ff.tffr_nets
  # s1 on Gm over r2 to its gate's pad.
  xs1 = ff.mid(gx[:s1])
  hline.call(xq, xs1, lv_gm)
  ff.gpad(xs1, lv_gm)

  # ---- sb: b0 (N) and b1 (P) on Gl; Gl over r2 to the Q inverter gate (Gm pad) and down to
  # L0; L0 to the c0|c1 slot; up to Gl; over c0 to the u2 column.
  ff.sb_gl(xsb)
  vline.call(xsb, lv_l0[0], lv_gm[1])
  ff.u2_to_l0(xsb)

  # ---- RN: master gap pad (pin) -> G1 -> x1 -> L2 -> hops on Gh over c0 and r2 -> L1 pad
  # on the slave RN gate.
  ff.rn_net([x[:u2] + 0.68, x[:c0] + 0.68, xq + 0.34], lv_gh)

  Utpix.write(c, $out)
end
