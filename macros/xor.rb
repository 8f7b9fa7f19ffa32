# Full-swing XOR of Fig. 2(b) (ut_xor2_1), by hand: the XOR core of macros/lib/xorcore.rb
# (its wiring and lanes) with the inverter right of it. The narrow PMOS leaves room for
# the two lanes above it.
# Sizing: w (inverter N1/P1), stack (width of the series strip), pass (of the pass strip),
# l, x0 (first Activ edge, puts the pins on x tracks), the pad shifts.
require_relative "lib/xorcore"

if defined?($cell)
  s = Utpix.sizing($cell)
  r = Utpix::R
  w, l = s["w"], s["l"]
  c = Utpix::Cell.new($cell, s["sites"])
  # Room after g0 so a B pad shifted right clears both the A column and the g1 poly.
  wide = {0 => s["g0_room"]}
  n = Utpix::Row.new(c, :n, s["x0"], s["stack"]["wn"], [l, l, l], wide: wide)
  p = Utpix::Row.new(c, :p, s["x0"], s["pass"]["wp"], [l, l], wide: wide)
  xi = n.x1 + r["act_space"]
  ni = Utpix::Row.new(c, :n, xi, w["N1"], [l])
  pi = Utpix::Row.new(c, :p, xi, w["P1"], [l])
  raise "cell too narrow" if ni.x1 + Utpix::T["edge_keep"]["pactiv"] > c.width + 1e-6
  core = Utpix::XorCore.new(c, s, n, p, ni, pi)
  core.devices
  core.output("X")
  core.b_net
  core.a_net
  Utpix.write(c, $out)
end
