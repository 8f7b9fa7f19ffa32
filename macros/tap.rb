# Well tap (ut_tap): an NWell tie under the VDD rail and a substrate tie under the VSS
# rail. The only cell with tie Activ; placed at the pitch of tech/template.yaml tap.
require_relative "lib/utpix"

module Utpix
  # A tie Activ [w, h] touching the row edge at y_edge (0 or H), its contact and rail stub.
  def self.tie(c, xc, y_edge, (w, h))
    dir = y_edge.zero? ? 1 : -1
    ys = [y_edge, y_edge + dir * h].sort
    c.box("Activ", xc - w / 2, ys[0], xc + w / 2, ys[1])
    cy = y_edge + dir * (R["cont_space"] / 2 + R["cont"] / 2)   # Cnt.b to a mirrored tie
    hc = R["cont"] / 2
    c.box("Cont", xc - hc, cy - hc, xc + hc, cy + hc)
    e = hc + R["m1_end_enc"]
    c.m1(xc - e, [y_edge, cy - hc].min, xc + e, [y_edge, cy + hc].max)
    [xc - w / 2, ys[0], xc + w / 2, ys[1]]
  end
end

if defined?($cell)
  s = Utpix.sizing($cell)
  tap = Utpix::T["tap"]
  psd_top = Utpix::H - tap["ntie"][1] - Utpix::R["psd_space_ntie"]
  c = Utpix::Cell.new($cell, s["sites"], psd_top: psd_top)
  xc = c.width / 2
  Utpix.tie(c, xc, Utpix::H, tap["ntie"])
  x0, y0, x1, y1 = Utpix.tie(c, xc, 0.0, tap["ptie"])
  e = Utpix::R["psd_enc_ptie"]
  c.box("pSD", x0 - e, y0 - e, x1 + e, y1 + e)
  Utpix.write(c, $out)
end
