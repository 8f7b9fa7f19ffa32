# The wiring of the full-swing XOR core of Fig. 2(b), shared by ut_xor2_1 and ut_ha_1:
#   NMOS: VSS [B] nd1 [A] OUT [AN] B ... | AN [A] VSS     (N3 N2 N4 | N1)
#   PMOS:  A  [B]  OUT [A] B             | AN [A] VDD     (P3 P2    | P1)
# B and A gates run straight through the gap; OUT crosses from NMOS column 2 to PMOS
# column 1 on a gap wire; AN runs on a Metal1 lane below the NMOS to the N4 gate; above
# the PMOS, B (lower lane) joins its gate pad, the P2 source and the N4 source column,
# and A (upper lane) joins the P3 source, the N2/P2 gate and the inverter gate.
require_relative "utpix"

module Utpix
  class XorCore
    attr_reader :xs, :g, :an_y, :b_y, :a_y

    # n, p: the NMOS and PMOS rows whose columns k0.. (NMOS) and 0.. (PMOS) hold the core;
    # ni, pi: the inverter rows; s: the sizing (b_pad_shift, a_pad_shift, a_pad_shift_inv).
    def initialize(c, s, n, p, ni, pi, k0 = 0)
      @c, @s, @n, @p, @ni, @pi, @k = c, s, n, p, ni, pi, k0
      mid = ->((a, b)) { (a + b) / 2.0 }
      @xs = n.cols[k0..k0 + 3]
      @g = n.gates[k0..k0 + 2].map(&mid)
      @gi = mid.call(ni.gates[0])
      ce, ms, cont = R["cont_poly_act"], R["m1_space"], R["cont"]
      @an_y = [n.y0 - ce - cont, n.y0 - ce]
      @b_y = [p.y1 + ce, p.y1 + ce + cont]
      @a_y = [@b_y[1] + ms, @b_y[1] + ms + cont]
      rail = T["rail"]["width"] / 2.0
      raise "AN lane breaks M1.b to the VSS rail" if @an_y[0] < rail + ms - 1e-6
      raise "A lane breaks M1.b to the VDD rail" if @a_y[1] + ms > H - rail + 1e-6
    end

    def gate(i)
      @n.gates[@k + i]
    end

    # Straight gates, the VSS column, the inverter and its AN lane to the N4 gate.
    def devices
      c, hw, e = @c, R["cont"] / 2.0, R["m1_end_enc"]
      [gate(0), gate(1), @ni.gates[0]].each { |a, b| c.poly(a, @n.y1, b, @p.y0) }
      @n.to_rail(@k)
      @ni.to_rail(1)
      @pi.to_rail(1)
      @ni.contact(0)
      _, an_hi = @pi.contact(0)
      c.m1(@ni.cols[0] - hw, @an_y[0], @ni.cols[0] + hw, an_hi)
      c.lane_pad(@g[2], *@an_y, gate(2))
      c.poly(gate(2)[0], @an_y[0] - R["poly_enc_cont"], gate(2)[1], @n.y0)
      c.m1(@g[2] - hw - e, @an_y[0], @ni.cols[0] + hw, @an_y[1])
    end

    # The output: NMOS column 2 up, along the gap, PMOS column 1 down.
    def output(name)
      c, hw = @c, R["cont"] / 2.0
      g0m, g1m = T["rows"]["gap_m1"]
      x_lo, = @n.contact(@k + 2)
      _, xp = @p.contact(1)
      c.m1(@xs[2] - hw, x_lo, @xs[2] + hw, g1m)
      c.m1(@xs[1] - hw, g0m, @xs[1] + hw, xp)
      c.pin(name, @xs[1] - hw, g0m, @xs[2] + hw, g1m)
    end

    # B: gate pad (shifted right), P2 source, N4 source column (the B pin); the B gate
    # line rises to poly_top (a poly lane above, if the caller has one).
    def b_net(poly_top = @b_y[1])
      c, hw, e = @c, R["cont"] / 2.0, R["m1_end_enc"]
      bx = @g[0] + @s["b_pad_shift"]
      c.poly(gate(0)[0], @p.y1, gate(0)[1], [@b_y[1], poly_top].max)
      c.lane_pad(bx, *@b_y, gate(0))
      pb_lo, = @p.contact(2)
      b_lo, = @n.contact(@k + 3)
      c.m1(@xs[2] - hw, pb_lo, @xs[2] + hw, @b_y[1])
      c.m1(bx - hw - e, @b_y[0], @xs[3] + hw, @b_y[1])
      c.pin("B", @xs[3] - hw, b_lo, @xs[3] + hw, @b_y[1])
    end

    # A: P3 source column from a_from (its contacts when nil) up to the A lane, gate pads on
    # N2/P2 and on the inverter; the A pin on the lane and the column when pin is true.
    def a_net(a_from: nil, pin: true)
      c, hw, e = @c, R["cont"] / 2.0, R["m1_end_enc"]
      a1 = @g[1] + @s["a_pad_shift"]
      ai = @gi - @s["a_pad_shift_inv"]
      c.poly(gate(1)[0], @p.y1, gate(1)[1], @a_y[1])
      c.poly(@ni.gates[0][0], @pi.y1, @ni.gates[0][1], @a_y[1])
      c.lane_pad(a1, *@a_y, gate(1))
      c.lane_pad(ai, *@a_y, @ni.gates[0])
      a_lo, = @p.contact(0)
      y0 = a_from || a_lo
      c.m1(@xs[0] - hw, y0, @xs[0] + hw, @a_y[1])
      c.m1(@xs[0] - hw, @a_y[0], ai + hw + e, @a_y[1])
      return unless pin
      c.box("Metal1.pin", @xs[0] - hw, y0, @xs[0] + hw, @a_y[1])
      c.pin("A", @xs[0] - hw, @a_y[0], ai + hw + e, @a_y[1])
    end
  end
end
