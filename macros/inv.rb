# Inverter family (ut_inv_1, ut_inv_2, ut_inv_4): `fingers` gates on one shared Activ
# strip per polarity, sources (even columns) on the rails, drains (odd columns) joined
# through the gap, the gate contact over the first source column.
# Run: klayout -zz -r macros/inv.rb -rd cell=ut_inv_1 -rd out=build/gds/ut_inv_1.gds
require_relative "lib/utpix"

if defined?($cell)
  s = Utpix.sizing($cell)
  c = Utpix::Cell.new($cell, s["sites"])
  x0 = Utpix.snap((c.width - Utpix::Row.width([s["l"]] * s["fingers"])) / 2.0)
  pad, yx = Utpix.inverter(c, x0, s)
  c.pin("A", *pad)
  hw = Utpix::R["cont"] / 2.0
  c.pin("Y", yx - hw, 1.12, yx + hw, 1.78)
  Utpix.write(c, $out)
end
