# Filler family (ut_fill_1, ut_fill_2, ut_fill_4): the template frame only.
require_relative "lib/utpix"

if defined?($cell)
  s = Utpix.sizing($cell)
  Utpix.write(Utpix::Cell.new($cell, s["sites"]), $out)
end
