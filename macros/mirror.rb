# Mirror full adder (ut_fa_mirror28t_1), 28 T, by hand: one NMOS and one PMOS strip with
# shared columns (one diffusion break, after the CO inverter), every gate straight
# through the gap. Slots left to right, column = NMOS/PMOS net, [gate input: devices]:
#   CO [con: N13 P13] VSS | nc2 [B: N5 P5] VSS [A: N4 P4] nc2 [CI: N3 P3] con
#   [A: N1 P1] nc1 [B: N2 P2] VSS [A: N10 P7] ns3/ps1 [CI: N12 P9] ns2/VDD
#   [B: N11 P8] sn/ps1 [con: N6 P6] ns1/sn [CI: N9 P12] VSS/ps2 [B: N8 P11] ns1/ps3
#   [A: N7 P10] VSS [sn: N14 P14] S
# In the sum part the NMOS runs the series stack first (VSS-N10-N12-N11-sn, reordered
# in the CDL) and the PMOS the parallel one first (VDD-P7/P9/P8-ps1, then the series
# stack sn-P12-P11-P10-VDD), so sn is the NMOS column left of N6 and the PMOS column
# right of it. Horizontal levels and what runs on them (left to right):
#   T   poly above the PMOS caps: A (all four A gates; A pin: a tall L1 pad on N4).
#   L1  Metal1 gate pads above the PMOS: CI (N3 pad to the nc1/pc1 column), CI (from
#       the slot-15 passage to the N12 pad), B (N11 pad to the N8 pad, its pin, with
#       a via landing pad hanging down into the PMOS area on x track 15).
#   pj  Metal1 below the PMOS contacts: pc2 link, CI (its pin), ps1 link.
#   gp  Metal1 and gate pads in the gap: con (N13 pad to the con column), B (N2 pad to
#       the N11 pad), con (to the N6 pad), sn (to the N14 pad).
#   nj  Metal1 above the NMOS contacts: nc2 link, con (con column to column 20), sn,
#       ns1 link.
#   bt  Metal1 below the NMOS (no gate pads here): sn and ns1 into their passages.
#   Bt  poly below the NMOS caps: B (N5, N2), CI (N12, N9).
# Passages through a strip: the uncontacted nc1/pc1 column (CI, L1 to pj) and Metal1 over
# three gates whose slots are widened by 0.085 on each side (CI through the PMOS at
# N10/P7, sn through the NMOS at N6, ns1 through the NMOS at N9).
# Sizing: wn, wp (every NMOS / PMOS), l, x0 (CO column), the pad shifts and rooms.
require_relative "lib/utpix"

if defined?($cell)
  s = Utpix.sizing($cell)
  r = Utpix::R
  t = Utpix::T
  l = s["l"]
  wn, wp = s["wn"], s["wp"]
  s["w"].each do |name, w|
    want = name.start_with?("N") ? wn : wp
    raise "#{name} must be #{want} (one strip)" unless (w - want).abs < 1e-9
  end
  c = Utpix::Cell.new($cell, s["sites"])
  hw, e = r["cont"] / 2.0, r["m1_end_enc"]
  pe, gb, cap = r["poly_enc_cont"], r["poly_space"], r["poly_endcap"]
  ms = r["m1_space"]

  # ---- Slots: :c column [nmos net, pmos net], :g gate net, :b break.
  slots = [
    [:c, "CO", "CO"], [:g, "con"], [:c, "VSS", "VDD"], [:b],
    [:c, "nc2", "pc2"], [:g, "B"], [:c, "VSS", "VDD"], [:g, "A"], [:c, "nc2", "pc2"],
    [:g, "CI"], [:c, "con", "con"], [:g, "A"], [:c, nil, nil], [:g, "B"], [:c, "VSS", "VDD"],
    [:g, "A"], [:c, nil, "ps1"], [:g, "CI"], [:c, nil, "VDD"], [:g, "B"], [:c, "sn", "ps1"],
    [:g, "con"], [:c, "ns1", "sn"], [:g, "CI"], [:c, "VSS", nil], [:g, "B"], [:c, "ns1", nil],
    [:g, "A"], [:c, "VSS", "VDD"], [:g, "sn"], [:c, "S", "S"]
  ]
  # Slot pitch 0.255 (contact column to gate centre); extra space before slot k.
  half = r["cont"] / 2.0 + r["cont_gate"] + l / 2.0
  pas = r["m1_width"] / 2.0 + ms + hw - half            # 0.085: Metal1 over a gate beside a column
  extra = Hash.new(0.0)
  [15, 21, 23].each { |k| extra[k] += pas; extra[k + 1] += pas }
  extra[19] += s["pad_room"]                             # B gap pad left of its gate
  extra[29] += s["pad_room"]                             # N14 pad left of its gate
  x = [s["x0"]]
  (1...slots.size).each { |k| x << x[-1] + half + extra[k] }
  xa0 = x[0] - r["act_enc_cont"] - hw
  xa1 = x[-1] + r["act_enc_cont"] + hw
  raise "cell too narrow: Activ ends at #{xa1}" if xa1 + t["edge_keep"]["pactiv"] > c.width + 1e-6
  raise "Activ starts at #{xa0}" if xa0 < t["edge_keep"]["pactiv"] - 1e-6

  # ---- Levels.
  nt, pb = t["rows"]["nact_top"], t["rows"]["pact_bot"]
  ny0, py1 = nt - wn, pb + wp
  ce = r["cont_poly_act"]
  band = ->(y0) { [y0, y0 + r["m1_width"]] }
  bt = band.call(t["rail"]["width"] / 2.0 + ms)               # 0.33-0.49
  ncont = [bt[1] + ms + e, bt[1] + ms + e + r["cont"]]         # NMOS contacts 0.72-0.88
  nj = band.call(ncont[1] + e + ms)                            # 1.11-1.27
  gp = band.call(nj[1] + ms)                                   # 1.45-1.61
  pj = band.call(gp[1] + ms)                                   # 1.79-1.95
  pcont = [pj[1] + ms + e, pj[1] + ms + e + r["cont"]]         # PMOS contacts 2.18-2.34
  l1 = band.call(py1 + ce)                                     # 2.70-2.86
  tb = [l1[1] + pe + gb, l1[1] + pe + gb + l]                  # T poly 3.11-3.24
  btp = [ny0 - cap - gb - s["bt_band"], ny0 - cap - gb]        # Bt poly below the caps
  raise "NMOS contact outside Activ" if ncont[0] < ny0 + r["act_enc_cont"] - 1e-6 || ncont[1] > nt - r["act_enc_cont"] + 1e-6
  raise "PMOS contact outside Activ" if pcont[0] < pb + r["act_enc_cont"] - 1e-6 || pcont[1] > py1 - r["act_enc_cont"] + 1e-6
  raise "gap pad contact too close to Activ" if gp[0] - nt < ce - 1e-6 || pb - gp[1] < ce - 1e-6
  raise "L1 past the rail" if l1[1] + ms > Utpix::H - t["rail"]["width"] / 2.0 + 1e-6
  raise "T band past the row" if tb[1] > Utpix::H - t["edge_keep"]["gatpoly"] + 1e-6
  raise "Bt band past the row" if btp[0] < t["edge_keep"]["gatpoly"] - 1e-6
  raise "strips not apart from the levels" if nj[0] - (ncont[1] + e) < ms - 1e-6 || pcont[0] - e - pj[1] < ms - 1e-6 || l1[0] - (pcont[1] + e) < ms - 1e-6

  # ---- Devices: Activ strips (break after slot 2) and straight gates.
  brk = slots.index([:b])
  [[xa0, x[brk - 1] + r["act_enc_cont"] + hw], [x[brk + 1] - r["act_enc_cont"] - hw, xa1]].each do |a0, a1|
    c.box("Activ", a0, ny0, a1, nt)
    c.box("Activ", a0, pb, a1, py1)
  end
  up = {}    # gate slot -> top of its poly (T band when extended)
  down = {}
  gates = slots.each_index.select { |k| slots[k][0] == :g }
  ext_up = gates.select { |k| slots[k][1] == "A" }
  ext_down = [5, 13, 17, 23]
  gates.each do |k|
    y0 = ext_down.include?(k) ? btp[0] : ny0 - cap
    y1 = ext_up.include?(k) ? tb[1] : py1 + cap
    c.poly(x[k] - l / 2, y0, x[k] + l / 2, y1)
  end
  c.poly(x[ext_up.min] - l / 2, tb[0], x[ext_up.max] + l / 2, tb[1])           # A
  c.poly(x[5] - l / 2, btp[0], x[13] + l / 2, btp[1])                          # B
  c.poly(x[17] - l / 2, btp[0], x[23] + l / 2, btp[1])                         # CI

  # ---- Drawing helpers.
  hline = ->(xa, xb, (y0, y1)) { c.m1([xa, xb].min, y0, [xa, xb].max, y1) }
  vline = ->(xc, ya, yb) { c.m1(xc - hw, [ya, yb].min, xc + hw, [ya, yb].max) }
  cont = ->(xc, (y0, y1)) { c.box("Cont", xc - hw, y0, xc + hw, y1) }
  # gate pad: contact at xc on band b, poly pad joined to gate k's line
  gpad = lambda do |k, xc, b|
    cont.call(xc, b)
    c.poly([xc - hw - pe, x[k] - l / 2].min, b[0] - pe, [xc + hw + pe, x[k] + l / 2].max, b[1] + pe)
    xc
  end
  # contact columns: NMOS strip [ncont], PMOS strip [pcont] (more contacts where free)
  ncol = ->(k, span = ncont) { c.cont_col(x[k], *span) }
  pcol = ->(k, span = pcont) { c.cont_col(x[k], *span) }
  nfull = [ny0 + r["act_enc_cont"], nt - r["act_enc_cont"]]
  pfull = [pb + r["act_enc_cont"], py1 - r["act_enc_cont"]]
  rail_lo = 0.0
  rail_hi = Utpix::H

  # ---- Rails.
  [2, 6, 14, 24, 28].each do |k|
    span = [2, 28].include?(k) ? nfull : ncont
    _, top = ncol.call(k, span)
    vline.call(x[k], rail_lo, top)
  end
  [2, 6, 14, 18, 28].each do |k|
    span = [2, 28].include?(k) ? pfull : pcont
    bot, = pcol.call(k, span)
    vline.call(x[k], bot, rail_hi)
  end

  # ---- Outputs: CO and S columns through the gap (pins on x tracks).
  { 0 => "CO", 30 => "S" }.each do |k, name|
    lo, = ncol.call(k, nfull)
    _, hi = pcol.call(k, pfull)
    c.pin(name, x[k] - hw, lo, x[k] + hw, hi)
  end

  # ---- con: column 10 through the gap; gap wire left to the N13 pad; nj right to
  # column 20, up to the gap, N6 pad.
  lo, = ncol.call(10)
  _, hi = pcol.call(10, [pfull[0], pcont[1]])
  vline.call(x[10], lo, hi)
  p1 = gpad.call(1, x[1] + s["pad_shift"], gp)
  hline.call(p1 - hw - e, x[10] + hw, gp)
  hline.call(x[10] - hw, x[20] + hw, nj)
  vline.call(x[20], nj[0], gp[1])
  p21 = gpad.call(21, x[21] - s["n6_shift"], gp)
  hline.call(x[20] - hw, p21 + hw + e, gp)

  # ---- sn: NMOS column 20 down to bt, through the NMOS at the N6 gate, nj to column 22,
  # up to the PMOS sn column; gap wire right to the N14 pad.
  _, = ncol.call(20)
  vline.call(x[20], bt[0], ncont[1] + e)
  hline.call(x[20] - hw, x[21] + hw, bt)
  vline.call(x[21], bt[0], nj[1])
  hline.call(x[21] - hw, x[22] + hw, nj)
  _, hi = pcol.call(22)
  vline.call(x[22], nj[0], hi)
  p29 = gpad.call(29, x[29] - s["pad_shift"], gp)
  hline.call(x[22] - hw, p29 + hw + e, gp)

  # ---- ns1: NMOS column 22 down to bt, through the NMOS at gate 23, nj to column 26.
  ncol.call(22)
  vline.call(x[22], bt[0], ncont[1] + e)
  hline.call(x[22] - hw, x[23] + hw, bt)
  vline.call(x[23], bt[0], nj[1])
  hline.call(x[23] - hw, x[26] + hw, nj)
  ncol.call(26)
  vline.call(x[26], ncont[0] - e, nj[1])

  # ---- nc2 (nj) and pc2 (pj) links between columns 4 and 8.
  [4, 8].each do |k|
    ncol.call(k)
    vline.call(x[k], ncont[0] - e, nj[1])
    pcol.call(k)
    vline.call(x[k], pj[0], pcont[1] + e)
  end
  hline.call(x[4] - hw, x[8] + hw, nj)
  hline.call(x[4] - hw, x[8] + hw, pj)

  # ---- ps1 link (pj) between columns 16 and 20.
  [16, 20].each do |k|
    pcol.call(k)
    vline.call(x[k], pj[0], pcont[1] + e)
  end
  hline.call(x[16] - hw, x[20] + hw, pj)

  # ---- CI: N3 pad on L1, L1 to the nc1/pc1 column, down to pj, pj to gate 15, up
  # through the PMOS to L1, pad on gate 17; gates 17 and 23 share the Bt band.
  p9 = gpad.call(9, x[9] + s["ci_pad_shift"], l1)
  hline.call(p9 - hw - e, x[12] + hw, l1)
  vline.call(x[12], pj[0], l1[1])
  hline.call(x[12] - hw, x[15] + hw, pj)
  c.box("Metal1.pin", x[12] - hw, pj[0], x[15] + hw, pj[1])
  c.top.shapes(c.layer("Metal1.text")).insert(RBA::DText.new("CI", RBA::DTrans.new((x[12] + x[15]) / 2.0, (pj[0] + pj[1]) / 2.0)))
  vline.call(x[15], pj[0], l1[1])
  p17 = gpad.call(17, x[17] - s["pad_shift"], l1)
  hline.call(x[15] - hw, p17 + hw + e, l1)

  # ---- B: Bt band (gates 5, 13); gap pad on 13, gap wire to the pad on 19; L1 pad on
  # 19, L1 to the pad on 25. The pin is the L1 wire with a via landing hanging below it
  # on an x track in the free PMOS area between the sn column and column 28 (the gap
  # wire is boxed in by nj and pj and has no Via1 room).
  p13 = gpad.call(13, x[13], gp)
  p19g = gpad.call(19, x[19] - s["pad_shift"], gp)
  hline.call(p13 - hw - e, p19g + hw + e, gp)
  p19 = gpad.call(19, x[19] + s["pad_shift"], l1)
  p25 = gpad.call(25, x[25], l1)
  bx = s["b_pad_track"] * t["tracks"]["x_pitch"] + t["tracks"]["x_offset"]
  by = t["tracks"]["y_offset"] + s["b_pad_row"] * t["tracks"]["y_pitch"]
  bh = s["b_pad_half"]
  raise "B pad off the L1 wire" if bx - bh < p19 - hw - e - 1e-6 || bx + bh > p25 + hw + e + 1e-6
  c.box("Metal1", p19 - hw - e, l1[0], p25 + hw + e, l1[1])
  c.box("Metal1.pin", p19 - hw - e, l1[0], p25 + hw + e, l1[1])
  c.box("Metal1", bx - bh, by - bh, bx + bh, l1[1])
  c.box("Metal1.pin", bx - bh, by - bh, bx + bh, l1[1])
  c.top.shapes(c.layer("Metal1.text")).insert(RBA::DText.new("B", RBA::DTrans.new(bx, by)))

  # ---- A: T band; pin pad on gate 7 (L1 level, tall so that it meets M1.d).
  p7 = gpad.call(7, x[7] + s["a_pad_shift"], l1)
  a_lo = pcont[1] + e + ms
  a_hi = Utpix::H - t["rail"]["width"] / 2.0 - ms
  c.pin("A", p7 - hw, a_lo, p7 + hw + s["a_pad_wide"], a_hi)
  Utpix.write(c, $out)
end
