# Buffer family (ut_buf_2, ut_buf_4): an input inverter and an output inverter on two
# Activ islands; the first drain joins the second gate pad through the gap band.
require_relative "lib/utpix"

if defined?($cell)
  s = Utpix.sizing($cell)
  st1, st2 = s["stage1"], s["stage2"]
  w1 = Utpix::Row.width([st1["l"]] * st1["fingers"])
  w2 = Utpix::Row.width([st2["l"]] * st2["fingers"])
  space = Utpix::T["rules"]["act_space"]
  c = Utpix::Cell.new($cell, s["sites"])
  x0 = Utpix.snap((c.width - w1 - space - w2) / 2.0)
  pad1, n1 = Utpix.inverter(c, x0, st1)
  pad2, yx = Utpix.inverter(c, x0 + w1 + space, st2)
  hw = Utpix::R["cont"] / 2.0
  gy = Utpix::T["rows"]["gap_y"]
  c.m1(n1 - hw, gy - hw, pad2[0], gy + hw)
  c.m1(*pad2)
  c.pin("A", *pad1)
  c.pin("X", yx - hw, 1.12, yx + hw, 1.78)
  Utpix.write(c, $out)
end
