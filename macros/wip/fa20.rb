# Hybrid full adder HFA-20T (ut_fa_hfa20t_1), by hand: the shared XOR-XNOR and carry mux
# of macros/lib/facore.rb (the layout, levels and nets are described there) and a 4-gate mux:
#   col:   .. c6 |      h1  m1  h2  m2  h3  m3  h4  m4
#   NMOS:  ..  A  ..... [xn] CO [xo] CI [xn] S [CI] xn
#   PMOS:  ..  A  | B   [xo] CO [xn] CI [xo] S [CI] xo
#                 xb   N9/P10 N10/P9 N8/P8 N7/P7
# Here only: the xo poly run `hi` ends on P h3, whose pad is on T2 -> m4 (PMOS, the P7
# source); the bottom xn lane ends at m4 (NMOS, the N7 source); h4 is the straight CI gate.
# Sizing: see cells/ut_fa_hfa20t_1/sizing.yaml (mux_room: 3 slots after h1..h3).
require_relative "../lib/facore"

if defined?($cell)
  f = Utpix::FaCore.new($cell, Utpix.sizing($cell))
  c, h, m, hw, e = f.c, f.h, f.m, f.hw, f.e
  f.draw(m[3] + hw)
  hi, t2 = f.hi, f.t2
  # xo: hi on to P h3, its pad on T2 (poly ends at the line's right edge), T2 to m4
  c.poly(f.rr[0], hi[0], h[2][1], hi[1])
  x3p = h[2][1] - hw - f.pe
  c.poly(h[2][0], hi[0], h[2][1], t2[0])
  c.lane_pad(x3p, t2[0], t2[1], h[2])
  c.m1(x3p - hw - e, t2[0], m[3] + hw, t2[1])
  f.col(m[3], f.pm[3][0], t2[1])
  # xn: the bottom lane down to m4 (NMOS)
  f.col(m[3], f.bt[0], f.nm[3][1])
  Utpix.write(c, $out)
end
