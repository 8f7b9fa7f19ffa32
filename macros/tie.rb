# Tie cells. ut_tiehi: a diode-connected NMOS holds the gate node low and a PMOS ties
# Y to VDD. ut_tielo: a diode-connected PMOS holds it high and an NMOS ties Y to VSS.
# One gate line serves both devices; the diode drain meets the gate pad in the gap.
require_relative "lib/utpix"

if defined?($cell)
  s = Utpix.sizing($cell)
  c = Utpix::Cell.new($cell, s["sites"])
  x0 = Utpix.snap((c.width - Utpix::Row.width([s["l"]])) / 2.0)
  n = Utpix::Row.new(c, :n, x0, s["wn"], [s["l"]])
  p = Utpix::Row.new(c, :p, x0, s["wp"], [s["l"]])
  n.to_rail(0)
  p.to_rail(0)
  xd = n.cols[1]
  pad = c.gate_cont(xd)
  gy = Utpix::T["rows"]["gap_y"]
  c.poly(n.gates[0][0], gy - 0.15, pad[2] - 0.005, gy + 0.15)
  c.m1(*pad)
  hw = Utpix::R["cont"] / 2.0
  lo, = n.contact(1)
  _, hi = p.contact(1)
  if s["tie"] == "hi"      # NMOS diode, PMOS drives Y
    c.m1(xd - hw, lo, xd + hw, pad[1])
    c.pin("Y", xd - hw, 1.78, xd + hw, hi)
  else                           # PMOS diode, NMOS drives Y
    c.m1(xd - hw, pad[3], xd + hw, hi)
    c.pin("Y", xd - hw, lo, xd + hw, 1.12)
  end
  Utpix.write(c, $out)
end
