# Transmission-gate 2:1 MUX (ut_mux2_1): select inverter | TG pair, by hand.
#   NMOS:  VSS [S] SN | A1 [S]  X [SN] A0
#   PMOS:  VDD [S] SN | A1 [SN] X [S]  A0
# The TG gates cross (S over SN). S reaches NMOS g1 by a poly lane below the NMOS and
# PMOS g2 by a poly jog through the gap under the X column (the space after g1 is
# widened so the jog keeps Gat.b from both end caps). SN runs on Metal1 lanes below the
# NMOS (to NMOS g2) and above the PMOS (to PMOS g1). A0, A1, X are vertical columns.
# Sizing: wn, wp (all devices), l.
require_relative "lib/utpix"

if defined?($cell)
  s = Utpix.sizing($cell)
  r = Utpix::R
  c = Utpix::Cell.new($cell, s["sites"])
  l, hw = s["l"], r["cont"] / 2.0
  # The space after TG g1 holds the X column and the jog with Gat.b on both sides.
  extra = 2 * r["poly_space"] + l - (2 * r["cont_gate"] + r["cont"])
  x0 = Utpix::T["edge_keep"]["pactiv"]
  inv_n = Utpix::Row.new(c, :n, x0, s["wn"], [l])
  inv_p = Utpix::Row.new(c, :p, x0, s["wp"], [l])
  xm = inv_n.x1 + r["act_space"] + s["shift"]   # shift puts the A1 and X columns on x tracks
  tg_n = Utpix::Row.new(c, :n, xm, s["wn"], [l, l], wide: {0 => extra})
  tg_p = Utpix::Row.new(c, :p, xm, s["wp"], [l, l], wide: {0 => extra})
  raise "cell too narrow: Activ ends at #{tg_n.x1}" if tg_n.x1 + x0 > c.width + 1e-6

  # Vertical levels: lanes below the NMOS and above the PMOS.
  ny0, py1 = inv_n.y0, inv_p.y1
  ce, pa = r["cont_poly_act"], r["poly_act"]
  bot = [ny0 - ce - r["cont"], ny0 - ce]           # gate contacts below the NMOS (Cnt.e)
  top = [py1 + ce, py1 + ce + r["cont"]]           # and above the PMOS
  plane = [ny0 - pa - l, ny0 - pa]                 # S poly lane below the NMOS (Gat.d)
  raise "SN lane breaks M1.b to the VSS rail" if bot[0] < Utpix::T["rail"]["width"] / 2.0 + r["m1_space"] - 1e-6
  raise "SN lane breaks M1.b to the VDD rail" if top[1] > Utpix::H - Utpix::T["rail"]["width"] / 2.0 - r["m1_space"] + 1e-6

  # Inverter: rails, SN column from the bottom lane to the top lane.
  inv_n.to_rail(0)
  inv_p.to_rail(0)
  sn = inv_n.cols[1]
  inv_n.contact(1)
  inv_p.contact(1)
  c.m1(sn - hw, bot[0], sn + hw, top[1])
  # S pin: gap pad on the inverter gate, shifted off the SN column.
  gs = inv_n.gates[0]
  gsc = (gs[0] + gs[1]) / 2.0
  pad = c.gate_cont(gsc - 0.16)
  c.poly(pad[0] + 0.005, Utpix::T["rows"]["gap_y"] - 0.15, gs[1], Utpix::T["rows"]["gap_y"] + 0.15)
  c.pin("S", *pad)

  # TG columns: A1, X, A0 straight through the gap.
  xs = tg_n.cols
  %w[A1 X A0].each_with_index do |name, i|
    lo, = tg_n.contact(i)
    _, hi = tg_p.contact(i)
    c.pin(name, xs[i] - hw, lo, xs[i] + hw, hi)
  end
  # A0 reaches its x track by a stub in the gap.
  g0, g1m = Utpix::T["rows"]["gap_m1"]
  tx = (xs[2] / Utpix::SITE).floor * Utpix::SITE
  [c.m1(tx - 0.05, g0, xs[2], g1m), "Metal1.pin"].then { |b, ly| c.box(ly, b.left, b.bottom, b.right, b.top) }

  g1, g2 = tg_n.gates
  # S: inverter gate -> poly lane below the NMOS -> NMOS g1.
  c.poly(gs[0], plane[0], g1[1], plane[1])
  c.poly(g1[0], plane[0], g1[1], ny0)
  # S: NMOS g1 -> jog in the gap -> PMOS g2.
  nt, pb = Utpix::T["rows"]["nact_top"], Utpix::T["rows"]["pact_bot"]
  gb, cap = r["poly_space"], r["poly_endcap"]
  low = [pb - cap - gb - l, pb - cap - gb]         # Gat.b below the PMOS g1 cap
  high = [nt + cap + gb, nt + cap + gb + l]        # Gat.b above the NMOS g2 cap
  jx = g1[1] + gb
  c.poly(g1[0], nt, g1[1], low[1])
  c.poly(g1[0], low[0], jx + l, low[1])
  c.poly(jx, low[0], jx + l, high[1])
  c.poly(jx, high[0], g2[1], high[1])
  c.poly(g2[0], high[0], g2[1], pb)

  # SN: bottom lane to NMOS g2, top lane to PMOS g1.
  g2c = (g2[0] + g2[1]) / 2.0
  g1c = (g1[0] + g1[1]) / 2.0
  c.lane_pad(g2c, *bot, g2)
  c.lane_pad(g1c, *top, g1)
  c.poly(g2[0], bot[1], g2[1], ny0)
  c.poly(g1[0], py1, g1[1], top[0])
  c.m1(sn - hw, bot[0], g2c + hw + r["m1_end_enc"], bot[1])
  c.m1(sn - hw, top[0], g1c + hw + r["m1_end_enc"], top[1])
  Utpix.write(c, $out)
end
