# Set-on-hit latch with active-low reset (ut_hitlatch_1), by hand. One strip per row,
# four straight gates HIT, Q, RN, qb over columns c0..c4:
#   NMOS: x [HIT] qb [Q] x [RN] VSS [qb] Q        (N1 N2 N3 N4)
#   PMOS: VDD [HIT] z [Q] qb [RN] VDD [qb] Q      (P1 P2 P3 P4; z not contacted)
# qb = !(RN & (HIT | Q)) (OAI21), Q = !qb (inverter).
# Nets:
#   x    N c0 and N c2 joined by the Metal1 lane L0 below the NMOS (the qb column c1
#        between them has one contact, high, so its strip keeps M1.b to L0).
#   qb   N c1 up and P c2 down (one contact, low) onto the gap track G (the gap_y
#        track), which runs right over the VSS/VDD column c3 to a gap pad on the qb gate,
#        set left of the gate so it keeps M1.b to the Q column.
#   Q    column c4 (pin), down to a contact on the poly lane PB below the NMOS (right of
#        c4: Gat.b to the qb gate's end cap); PB runs left under the qb and RN gate end
#        caps to the Q gate.
#   HIT  gap pad left of its gate, over c0 (no Metal1 of c0 in the gap): the pin.
#   RN   contact above the PMOS (the gap is taken by G), left of the gate: the pin,
#        reaching the 2.73 track.
# Sizing: w per device (one height per row), l, x0 and the pad offsets in
# cells/ut_hitlatch_1/sizing.yaml.
require_relative "lib/utpix"

if defined?($cell)
  s = Utpix.sizing($cell)
  r = Utpix::R
  t = Utpix::T
  w, l = s["w"], s["l"]
  wn = w.select { |k, _| k.start_with?("N") }.values.uniq
  wp = w.select { |k, _| k.start_with?("P") }.values.uniq
  raise "one NMOS and one PMOS height: #{wn} #{wp}" unless wn.size == 1 && wp.size == 1
  c = Utpix::Cell.new($cell, s["sites"])
  hw, e = r["cont"] / 2.0, r["m1_end_enc"]
  cap, gb, pe, ce, pa = r["poly_endcap"], r["poly_space"], r["poly_enc_cont"], r["cont_poly_act"], r["poly_act"]
  ms = r["m1_space"]
  h = Utpix::H
  rail = t["rail"]["width"] / 2.0
  gy = t["rows"]["gap_y"]
  lengths = [l] * 4
  n = Utpix::Row.new(c, :n, s["x0"], wn[0], lengths)
  p = Utpix::Row.new(c, :p, s["x0"], wp[0], lengths)
  x = n.cols
  g = n.gates
  mid = ->(k) { (g[k][0] + g[k][1]) / 2.0 }
  ny0, nt, pb0, py1 = n.y0, n.y1, p.y0, p.y1
  raise "Activ past the right edge keep" if n.x1 + t["edge_keep"]["pactiv"] > c.width + 1e-6
  # Gates run straight through the gap.
  g.each { |g0, g1| c.poly(g0, nt, g1, pb0) }

  vline = ->(xc, y0, y1) { c.m1(xc - hw, [y0, y1].min, xc + hw, [y0, y1].max) }
  one = ->(xc, y0) { c.box("Cont", xc - hw, y0, xc + hw, y0 + r["cont"]); [y0 - e, y0 + r["cont"] + e] }

  # ---- Rails: N c3, P c0 and c3.
  n.to_rail(3)
  p.to_rail(0)
  p.to_rail(3)

  # ---- Levels.
  lv_l0 = [rail + ms, rail + ms + r["cont"]]                 # Metal1 lane below the NMOS
  lv_g = [gy - hw, gy + hw]                                  # gap track
  # N contacts of c0..c2: one, high (its strip keeps M1.b above L0).
  ntop = nt - r["act_enc_cont"]
  nhi = ntop - r["cont"]
  raise "N strip within M1.b of L0" if nhi - e < lv_l0[1] + ms - 1e-6
  raise "N strip within M1.b of the gap track" if ntop + e > lv_g[0] - ms + 1e-6

  # ---- x: c0 and c2 on L0.
  [0, 2].each { |i| one.call(x[i], nhi); vline.call(x[i], lv_l0[0], ntop + e) }
  c.m1(x[0] - hw, lv_l0[0], x[2] + hw, lv_l0[1])

  # ---- qb: N c1 up, P c2 (one contact, low) down, gap track right to the qb gate pad.
  one.call(x[1], nhi)
  vline.call(x[1], nhi - e, lv_g[1])
  plo = pb0 + r["act_enc_cont"]
  _, ptop = one.call(x[2], plo)
  raise "P strip within M1.b of the gap track" if plo - e < lv_g[1] + ms - 1e-6
  vline.call(x[2], lv_g[0], ptop)
  xq = mid.call(3) - s["qb_pad_dx"]
  c.box("Cont", xq - hw, lv_g[0], xq + hw, lv_g[1])
  c.poly(xq - hw - pe, gy - hw - pe, g[3][1], gy + hw + pe)
  c.m1(x[1] - hw, lv_g[0], xq + hw, lv_g[1])
  c.m1(xq - hw, lv_g[0] - e, xq + hw, lv_g[1] + e)          # M1.c1 at the track's end
  raise "qb pad within M1.b of the Q column" if xq + hw + ms > x[4] - hw + 1e-6
  raise "qb pad poly within Gat.b of the RN gate" if xq - hw - pe - gb < g[2][1] - 1e-6

  # ---- Q: column c4 (pin), down to a contact on PB, PB to the Q gate.
  lo, = n.contact(4)
  _, hi = p.contact(4)
  lv_c = [ny0 - ce - r["cont"], ny0 - ce]
  raise "Q lane contact within M1.b of the VSS rail" if lv_c[0] < rail + ms - 1e-6
  xqc = x[4] + s["q_pad_dx"]
  c.box("Cont", xqc - hw, lv_c[0], xqc + hw, lv_c[1])
  c.m1(x[4] - hw, lv_c[0], xqc + hw + e, lv_c[1])
  c.pin("Q", x[4] - hw, lv_c[0], x[4] + hw, hi)
  ppad = [xqc - hw - pe, lv_c[0] - pe, xqc + hw + pe, lv_c[1] + pe]
  raise "Q pad poly within Gat.d of the NMOS" if ppad[3] > ny0 - pa + 1e-6
  raise "Q pad poly within Gat.b of the qb gate" if ppad[0] - gb < g[3][1] - 1e-6
  c.poly(*ppad)
  lv_pb = [ny0 - cap - gb - l, ny0 - cap - gb]
  raise "PB too low" if lv_pb[0] < t["edge_keep"]["gatpoly"] - 1e-6
  c.poly(g[1][0], lv_pb[0], ppad[2], lv_pb[1])
  c.poly(g[1][0], lv_pb[0], g[1][1], ny0)
  raise "cell too narrow for the Q pad" if ppad[2] + t["edge_keep"]["gatpoly"] > c.width + 1e-6

  # ---- HIT: gap pad left of its gate (the pin).
  pad = c.gate_cont(mid.call(0) - s["hit_pad_dx"])
  c.poly(pad[0] + 0.005, gy - hw - pe, g[0][1], gy + hw + pe)
  raise "HIT pad within M1.b of the qb column" if pad[2] + ms > x[1] - hw + 1e-6
  c.pin("HIT", *pad)

  # ---- RN: contact above the PMOS, left of its gate (the pin, up to the 2.73 track).
  xr = mid.call(2) - s["rn_pad_dx"]
  lv_r = [py1 + ce, py1 + ce + r["cont"]]
  c.lane_pad(xr, *lv_r, g[2])
  c.poly(g[2][0], py1, g[2][1], lv_r[0])
  raise "RN pad poly within Gat.b of the Q gate cap" if xr - hw - pe - gb < g[1][1] - 1e-6
  area_w = r["m1_area"] / (lv_r[1] - lv_r[0] + 2 * e) + 0.005
  rpin = [xr + hw - area_w, lv_r[0] - e, xr + hw, lv_r[1] + e]
  raise "RN pad within M1.b of the VDD column" if rpin[2] + ms > x[3] - hw + 1e-6
  raise "RN pad within M1.b of the VDD rail" if rpin[3] + ms > h - rail + 1e-6
  c.pin("RN", *rpin)

  Utpix.write(c, $out)
end
