# Decoupling capacitor (ut_decap_4): an NMOS with its gate on VDD and an PMOS with its
# gate on VSS, sources and drains on their own rail. The two gates are offset in x so
# that each gate pad reaches the opposite rail with its own Metal1 strip.
require_relative "lib/utpix"

if defined?($cell)
  s = Utpix.sizing($cell)
  c = Utpix::Cell.new($cell, s["sites"])
  hw = Utpix::R["cont"] / 2.0
  w = Utpix::Row.width([s["l"]])
  keep = Utpix::T["edge_keep"]
  n = Utpix::Row.new(c, :n, keep["activ"] + 0.065, s["wn"], [s["l"]])
  p = Utpix::Row.new(c, :p, c.width - keep["pactiv"] - w, s["wp"], [s["l"]])
  [0, 1].each { |i| n.to_rail(i); p.to_rail(i) }
  cn = (n.gates[0][0] + n.gates[0][1]) / 2
  cp = (p.gates[0][0] + p.gates[0][1]) / 2
  vdd_pad = c.gate_cont(cn)   # NMOS gate, tied to VDD
  vss_pad = c.gate_cont(cp)   # PMOS gate, tied to VSS
  c.m1(*vdd_pad)
  c.m1(*vss_pad)
  c.m1(cn - hw, vdd_pad[1], cn + hw, Utpix::H)
  c.m1(cn - hw, 1.78, p.cols[0] + hw, Utpix::H)
  c.m1(cp - hw, 0, cp + hw, vss_pad[3])
  c.m1(n.cols[1] - hw, 0, cp + hw, 1.12)
  Utpix.write(c, $out)
end
