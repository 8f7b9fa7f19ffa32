# The shared flip-flop of ut_dffr_1, ut_tffr_1 and ut_cntbit_1 (macros/dffr.rb, tffr.rb,
# cntbit.rb): a master NAND2 + inverter, a master TG pair, the clock inverter, a slave TG
# pair with the Q inverter and the slave NAND2, on four strips:
#   columns a0 a1 r fp | (three master TG columns) | c0 c1 | t2p t3 t4 r2 b1 b0
# dffr names the master TG columns t0 t1 t2, tffr and cntbit (reversed strip) F u1 u2.
# Shared here: sizing and row heights (one NMOS and one PMOS height, the two inverters
# stepped), the levels (see the headers of dffr.rb and tffr.rb), the columns, strips,
# stepped inverters and gate lines, the Metal1 helpers, and the nets drawn alike:
#   m1  (TG column down to L0, pad in the fp break, PB to the master m1 gate),
#   m2  (a0 / a1 on G2, a1 -> L2 pad -> PT -> m2 gate),
#   RN  (master gap pad (pin) -> G1 -> L2 -> hops over a lane -> L1 pad on the slave RN gate),
#   s1  (t3 up to L1, over to a riser, down to a gap lane),
#   Q   (the t4 column pin);
# and, for the tffr layout (three gap lanes Gl/Gm/Gh, rails columns with end contacts):
#   cn  (c1 -> Gm pad -> PT -> P2 and P3, jogs N1 -> P2 and N4 -> P3), f, the clock lanes,
#   the sb columns on Gl and the u2 column's way back to L0.
# The methods draw exactly what the macros drew before (same expressions, same order of
# arithmetic): the cells' layouts are characterised.
require_relative "utpix"

module Utpix
  class FfCore
    STEPPED = {m2: %w[N7 P7], sb: %w[N10 P10]}.freeze

    attr_reader :s, :w, :l, :c, :hw, :e, :cap, :gb, :pe, :ms, :cw, :nt, :pb0, :h,
                :stepped, :ny0, :py1, :go, :aw, :ext, :x, :gx,
                :lv_l0, :lv_g1, :lv_g2, :lv_l1, :lv_l2, :lv_pb, :lv_pt, :lv_p0, :lv_pt0,
                :lo_run, :hi_run, :ncon, :pcon, :rn_con, :rp_con, :lv_gl, :lv_gm, :lv_gh

    # cell: the cell name (sizing from cells/<cell>/sizing.yaml); skip: devices besides the
    # stepped inverters that leave the one-height rule; pb: the bottom poly lane.
    def initialize(cell, skip: [], pb: [0.10, 0.23])
      @s = s = Utpix.sizing(cell)
      r, t = R, T
      @w, @l = s["w"], s["l"]
      @c = Cell.new(cell, s["sites"])
      @hw, @e = r["cont"] / 2.0, r["m1_end_enc"]
      @cap, @gb, @pe = r["poly_endcap"], r["poly_space"], r["poly_enc_cont"]
      @ms, @cw = r["m1_space"], r["cont"]
      @nt, @pb0 = t["rows"]["nact_top"], t["rows"]["pact_bot"]
      @h = H
      # One height per row; the two inverters (N7/P7 -> f, N10/P10 -> Q) may step out around
      # their gates.
      @stepped = s.key?("stepped") ? s["stepped"].transform_keys(&:to_sym) : STEPPED
      skip = @stepped.values.flatten + skip
      wn = w.select { |k, _| k.start_with?("N") && !skip.include?(k) }.values.uniq
      wp = w.select { |k, _| k.start_with?("P") && !skip.include?(k) }.values.uniq
      raise "one NMOS and one PMOS height: #{wn} #{wp}" unless wn.size == 1 && wp.size == 1
      wn, wp = wn[0], wp[0]
      @ny0, @py1 = nt - wn, pb0 + wp
      levels(pb)
      @go = cw / 2 + r["cont_gate"]                     # column centre to gate edge
      @aw = r["act_enc_cont"] + cw / 2
      @ext = s["act_ext"]
      @x = {}
    end

    # Levels: L0 (M1 below the NMOS), G1/G2 (gap M1), L1/L2 (M1 above the PMOS), PB and PT
    # (poly below / above everything), P0 (poly just below the NMOS), PT0 (poly just above
    # the PMOS), the runs of the poly jogs; N contacts fill the NMOS, P contacts sit high.
    def levels(pb)
      r, t = R, T
      @lv_l0 = [ny0 - r["cont_poly_act"] - cw, ny0 - r["cont_poly_act"]]
      @lv_g1 = [1.28, 1.44]
      @lv_g2 = [1.62, 1.78]
      @lv_l1 = [py1 + r["cont_poly_act"], py1 + r["cont_poly_act"] + cw]
      @lv_l2 = [lv_l1[1] + ms, lv_l1[1] + ms + cw]
      @lv_pb = pb
      @lv_pt = [3.14, 3.27]
      @lv_p0 = [ny0 - r["poly_act"] - l, ny0 - r["poly_act"]]
      @lv_pt0 = [py1 + r["poly_act"], py1 + r["poly_act"] + l]
      @lo_run = [nt + r["poly_act"], nt + r["poly_act"] + l]
      @hi_run = [pb0 - r["poly_act"] - l, pb0 - r["poly_act"]]
      raise "L0 breaks M1.b to the VSS rail" if lv_l0[0] < t["rail"]["width"] / 2 + ms - 1e-6
      raise "L2 breaks M1.b to the VDD rail" if lv_l2[1] + ms > h - t["rail"]["width"] / 2 + 1e-6
      raise "PT within Gat.b of the L1 pads" if lv_pt[0] - (lv_l1[1] + pe) < gb - 1e-6
      @ncon = [ny0 + r["act_enc_cont"], nt - r["act_enc_cont"]]
      @pcon = [lv_g2[1] + ms + e, lv_g2[1] + ms + e + cw]   # P contacts high
      raise "P contact outside the PMOS" if pcon[1] > py1 - r["act_enc_cont"] + 1e-6
    end

    # The tffr layout's rails columns with end contacts (N at the bottom of the NMOS, P at
    # the top of the PMOS) and the three gap lanes Gl, Gm, Gh they leave free.
    def gap_lanes
      r = R
      @rn_con = [ny0 + r["act_enc_cont"], ny0 + r["act_enc_cont"] + cw]
      @rp_con = [py1 - r["act_enc_cont"] - cw, py1 - r["act_enc_cont"]]
      g_lo = rn_con[1] + e + ms
      @lv_gl = [g_lo, g_lo + cw]
      @lv_gm = [lv_gl[1] + ms, lv_gl[1] + ms + cw]
      @lv_gh = [lv_gm[1] + ms, lv_gm[1] + ms + cw]
      raise "three gap lanes do not fit between the rails contacts" if lv_gh[1] + ms > rp_con[0] - e + 1e-6
      raise "Gm pad contact within Cnt.e of the Activ" if lv_gm[0] - nt < r["cont_poly_act"] - 1e-6 || pb0 - lv_gm[1] < r["cont_poly_act"] - 1e-6
    end

    # Columns. tg: the master TG columns' names; the breaks after them: brk_mc (to c0),
    # ci_len (c0 to c1), brk_cn (c1 to t2p), slot_q (t4 to r2), b1_dx (r2 to b1), each a
    # number or a list of numbers added one after the other.
    def columns(tg, brk_mc:, ci_len:, brk_cn:, slot_q:, b1_dx:)
      add = ->(v, d) { Array(d).reduce(v) { |a, b| a + b } }
      @tg = tg
      x[:a0] = s["x0"]
      x[:a1] = x[:a0] + 0.51
      x[:r] = x[:a1] + 0.51 + s["rn_room"]
      x[:fp] = x[:r] + 0.68
      x[tg[0]] = x[:fp] + 0.51
      x[tg[1]] = x[tg[0]] + 0.62
      x[tg[2]] = x[tg[1]] + 0.51
      x[:c0] = add.call(x[tg[2]], brk_mc)
      x[:c1] = add.call(x[:c0], ci_len)
      x[:t2p] = add.call(x[:c1], brk_cn)
      x[:t3] = x[:t2p] + 0.62
      x[:t4] = x[:t3] + 0.51
      x[:r2] = add.call(x[:t4], slot_q)
      x[:b1] = add.call(x[:r2], b1_dx)
      x[:b0] = x[:b1] + 0.51
      x
    end

    # Gates from their left column centres: {name => [x0, x1]}.
    def gates(cols)
      @gx = cols.transform_values { |v| [v + go, v + go + l] }
    end

    # Activ of the four strips.
    def strips
      [%i[a0 a1 r fp], @tg, %i[c0 c1], %i[t2p t3 t4 r2 b1 b0]].each do |cols|
        c.box("Activ", x[cols[0]] - aw, ny0, x[cols[-1]] + aw, nt)
        c.box("Activ", x[cols[0]] - aw, pb0, x[cols[-1]] + aw, py1)
      end
    end

    # Inverters: Activ steps down (NMOS) and up (PMOS) around the gate, Act.c past it.
    def stepped_inverters
      # [gate before (Act.c), limit on the right: strip end or the next gate's Act.c]
      nbr = {m2: [gx[:rnl][1], x[:fp] + aw], sb: [gx[:g4][1], gx[:s1][0] - ext]}
      stepped.each do |k, (nn, pp)|
        st = [gx[k][0] - ext, gx[k][1] + ext]
        raise "#{k}: Activ step within Act.c of the gate before" if st[0] < nbr[k][0] + ext - 1e-6
        raise "#{k}: Activ step past the strip or within Act.c of the next gate" if st[1] > nbr[k][1] + 1e-6
        sy0, sy1 = nt - w[nn], pb0 + w[pp]
        raise "#{nn} below ngate_keep" if sy0 < T["rows"]["ngate_keep"] - 1e-6
        c.box("Activ", st[0], sy0, st[1], nt) if sy0 < ny0 - 1e-6
        c.box("Activ", st[0], pb0, st[1], sy1) if sy1 > py1 + 1e-6
        c.poly(gx[k][0], sy0 - cap, gx[k][1], sy1 + cap)
        raise "#{k} gate end cap within Gat.b of PT" if sy1 + cap + gb > lv_pt[0] + 1e-6
      end
    end

    # Straight gate lines (NMOS to PMOS) and the crossed TG gates' halves.
    def gate_lines(straight)
      straight.each { |k| c.poly(gx[k][0], ny0 - cap, gx[k][1], py1 + cap) }
      %i[g1 g2 g3 g4].each do |k|
        c.poly(gx[k][0], ny0 - cap, gx[k][1], nt + cap)
        c.poly(gx[k][0], pb0 - cap, gx[k][1], py1 + cap)
      end
    end

    # ---- Metal helpers.
    def vline(xc, y0, y1)
      c.m1(xc - hw, [y0, y1].min, xc + hw, [y0, y1].max)
    end

    def hline(xa, xb, lv)
      c.m1([xa, xb].min - hw, lv[0], [xa, xb].max + hw, lv[1])
    end

    def ncol(k)
      c.cont_col(x[k], *ncon)
    end

    def pcol(k)
      c.cont_col(x[k], *pcon)
    end

    def vss(k)
      _, top = ncol(k)
      vline(x[k], 0, top)
    end

    def vdd(k)
      bot, = pcol(k)
      vline(x[k], bot, h)
    end

    def through(k)
      lo, = ncol(k)
      _, hi = pcol(k)
      vline(x[k], lo, hi)
      [lo, hi]
    end

    def cont(xc, lv)
      c.box("Cont", xc - hw, lv[0], xc + hw, lv[1])
    end

    def pad_m1(xc, lv)
      c.m1(xc - hw - e, lv[0], xc + hw + e, lv[1])
    end

    # A gate contact on lane lv at xc: Cont, poly pad, M1 pad (wide in x).
    def gpad(xc, lv)
      cont(xc, lv)
      c.poly(xc - hw - pe, lv[0] - pe, xc + hw + pe, lv[1] + pe)
      pad_m1(xc, lv)
    end

    # VSS and VDD through end contacts at xc (rn_con at the NMOS bottom, rp_con at the
    # PMOS top): a rails column that frees the gap lanes.
    def vss_end(xc, con = rn_con)
      cont(xc, con)
      vline(xc, 0, con[1] + e)
    end

    def vdd_end(xc)
      cont(xc, rp_con)
      vline(xc, rp_con[0] - e, h)
    end

    def rails_end(k)
      vss_end(x[k])
      vdd_end(x[k])
    end

    # ---- Nets drawn alike.

    # m1: column k down to L0, pad in the break after fp, PB to the master m1 gate.
    def m1_net(k)
      lo, = through(k)
      vline(x[k], lv_l0[0], lo)
      xp = x[:fp] + 0.255
      cont(xp, lv_l0)
      c.poly(xp - hw - pe, lv_pb[0], xp + hw + pe, lv_l0[1] + pe)
      hline(xp, x[k], lv_l0)
      pad_m1(xp, lv_l0)
      c.poly(gx[:m1][0], lv_pb[0], xp, lv_pb[1])
      c.poly(gx[:m1][0], lv_pb[0], gx[:m1][1], ny0 - cap)
    end

    # m2: a0 (N) and a1 (P) on G2; a1 up to an L2 pad, PT to the m2 gate.
    def m2_net
      _, top = ncol(:a0)
      vline(x[:a0], top, lv_g2[1])
      pcol(:a1)
      vline(x[:a1], lv_g2[0], lv_l2[1])
      hline(x[:a0], x[:a1], lv_g2)
      cont(x[:a1], lv_l2)
      pad_m1(x[:a1], lv_l2)
      c.poly(x[:a1] - hw - pe, lv_l2[0] - pe, x[:a1] + hw + pe, lv_pt[1])
      c.poly(x[:a1] - hw - pe, lv_pt[0], gx[:m2][1], lv_pt[1])
      c.poly(gx[:m2][0], py1 + cap, gx[:m2][1], lv_pt[1])
    end

    # RN: master gap pad (the pin) -> G1 -> x1 (beside the m2 gate) up to L2; then from hop
    # to hop, on L2 and the gap lane `lane` in turn, each hop a riser from the lane to L2;
    # the last run on the lane to x5 (beside the s1 gate), up to the L1 pad on the slave RN
    # gate.
    def rn_net(hops, lane)
      t = T
      xrn = mid(gx[:rnl]) + s["rn_pad_shift"]
      gy = t["rows"]["gap_y"]
      c.box("Cont", xrn - hw, gy - hw, xrn + hw, gy + hw)
      c.poly([xrn - hw - pe, gx[:rnl][0]].min, gy - hw - pe, xrn + hw + pe, gy + hw + pe)
      g0m, g1m = t["rows"]["gap_m1"]
      half = R["m1_area"] / (g1m - g0m) / 2.0 + 0.005
      c.pin("RN", xrn - half, g0m, xrn + half, g1m)
      x1 = x[:r] + 0.34
      c.m1(xrn, lv_g1[0], x1 + hw, lv_g1[1])
      vline(x1, lv_g1[0], lv_l2[1])
      x5 = x[:r2] + 0.34
      xs = [x1, *hops, x5]
      xs.each_cons(2).with_index do |(xa, xb), i|
        hline(xa, xb, i.even? ? lv_l2 : lane)
        vline(xb, lane[0], i == xs.size - 2 ? lv_l1[1] : lv_l2[1])
      end
      xr = mid(gx[:rnr]) - s["rnr_pad_shift"]
      c.lane_pad(xr, *lv_l1, gx[:rnr])
      c.poly(gx[:rnr][0], py1 + cap - 0.01, gx[:rnr][1], lv_l1[0])
      c.m1(x5 - hw, lv_l1[0], xr + hw + e, lv_l1[1])
    end

    # s1: t3 up to L1, over to xq, down to the gap lane `lane`.
    def s1_drop(xq, lane)
      _, hi = through(:t3)
      vline(x[:t3], hi, lv_l1[1])
      hline(x[:t3], xq, lv_l1)
      vline(xq, lane[0], lv_l1[1])
    end

    # Q: the t4 column (pin), with a stub [y0, x1] if given.
    def q_pin(stub = nil)
      lo, hi = through(:t4)
      c.pin("Q", x[:t4] - hw, lo, x[:t4] + hw, hi)
      c.pin("Q", x[:t4] - hw, stub[0], stub[1], stub[0] + cw) if stub
    end

    def mid(g)
      (g[0] + g[1]) / 2.0
    end

    # ---- The tffr layout (gap lanes, reversed master strip F u1 u2).

    # Clock lanes: CLK on PB under N2, the clock inverter and N3 to x_end; PT0 from the
    # clock-inverter gate to P1; PT from P4 to x_end.
    def clk_lanes(x_end)
      c.poly(gx[:g2][0], lv_pb[0], x_end, lv_pb[1])
      %i[g2 gk g3].each { |k| c.poly(gx[k][0], lv_pb[0], gx[k][1], ny0 - cap) }
      c.poly(gx[:g1][0], lv_pt0[0], gx[:gk][1], lv_pt0[1])
      c.poly(gx[:g4][0], lv_pt[0], x_end, lv_pt[1])
      c.poly(gx[:g4][0], py1 + cap, gx[:g4][1], lv_pt[1])
    end

    # cn: c1 column -> Gm -> gap pad in the c1|t2p break -> riser to PT -> P2 and P3; jogs
    # N1 -> P2 and N4 -> P3 (riser left of the N gate).
    def cn_net
      through(:c1)
      xcn = x[:c1] + s["cn_pad_dx"]
      gpad(xcn, lv_gm)
      hline(x[:c1], xcn, lv_gm)
      c.poly(xcn - hw - pe, lv_gm[0] - pe, xcn + hw + pe, lv_pt[1])
      c.poly(gx[:g2][0], lv_pt[0], gx[:g3][1], lv_pt[1])
      %i[g2 g3].each { |k| c.poly(gx[k][0], py1 + cap, gx[k][1], lv_pt[1]) }
      [%i[g1 g2], %i[g4 g3]].each do |nk, pk|
        jx = gx[nk][0] - gb - l
        c.poly(jx, lo_run[0], gx[nk][1], lo_run[1])
        c.poly(jx, lo_run[0], jx + l, hi_run[1])
        c.poly(gx[pk][0], hi_run[0], jx + l, hi_run[1])
        c.poly(gx[pk][0], hi_run[0], gx[pk][1], pb0)
      end
    end

    # f: fp - F on G1; F up to L1; hop down to Gm (u2|c0), over c0, up (c0|c1) to L1, t2p.
    def f_net
      through(:fp)
      _, hi = through(:F)
      hline(x[:fp], x[:F], lv_g1)
      vline(x[:F], hi, lv_l1[1])
      xf1 = x[:u2] + 0.34
      xf2 = x[:c0] + 1.02
      hline(x[:F], xf1, lv_l1)
      vline(xf1, lv_gm[0], lv_l1[1])
      hline(xf1, xf2, lv_gm)
      vline(xf2, lv_gm[0], lv_l1[1])
      hline(xf2, x[:t2p], lv_l1)
      vline(x[:t2p], pcon[1], lv_l1[1])
    end

    # The nets tffr and cntbit draw alike: cn, Q (pin with its stub) and the t2p and u2
    # columns, m1 (u1 column), m2, f, and s1 from t3 down to Gm beside the Q inverter gate.
    # Returns that riser's x.
    def tffr_nets
      cn_net
      q_pin(s["q_stub"])
      through(:t2p)
      through(:u2)
      m1_net(:u1)
      m2_net
      f_net
      xq = x[:t4] + s["sb_gate_dx"] + 0.39
      s1_drop(xq, lv_gm)
      xq
    end

    # sb: b0 (N) and b1 (P) on Gl, Gl to the Q inverter gate at xsb, its Gm pad.
    def sb_gl(xsb)
      ncol(:b0)
      vline(x[:b0], ncon[0], lv_gl[1])
      pcol(:b1)
      vline(x[:b1], lv_gl[0], pcon[1])
      hline(xsb, x[:b0], lv_gl)
      gpad(xsb, lv_gm)
    end

    # The u2 column's wire on Gl over c0, down in the c0|c1 slot to L0, L0 on to x_to.
    def u2_to_l0(x_to)
      xs2 = x[:c0] + 0.34
      hline(x[:u2], xs2, lv_gl)
      vline(xs2, lv_l0[0], lv_gl[1])
      hline(xs2, x_to, lv_l0)
    end
  end
end
