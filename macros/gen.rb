# Generated family: cells placed and routed by macros/lib/cellgen.rb. The sizing file
# gives the row widths, the mode and the pins, and optionally a fixed placement
# (nmos/pmos slot rows); without one the placement is searched from the cell's CDL.
require_relative "lib/cellgen"

if defined?($cell)
  s = Utpix.sizing($cell)
  c = if s["nmos"]
        g = Utpix::Gen.new($cell, s)
        g.route
        g.draw
      else
        Utpix.compile($cell, s, File.join(Utpix::ROOT, "cells", $cell, "#{$cell}.cdl"))
      end
  Utpix.write(c, $out)
end
