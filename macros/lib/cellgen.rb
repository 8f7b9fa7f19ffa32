# Cell generator: a hand-written placement (which net sits on each diffusion column and
# each gate slot, NMOS and PMOS rows) routed on Metal1 and GatPoly by a small maze router.
#
# Slots sit 0.255 apart: even slots are contact columns, odd slots gate lines. Metal1
# runs on every slot, vertically between levels and horizontally along them (two nets
# never one slot apart on a level), the levels being:
#   nj 1.05 (over the NMOS Activ, above its contacts)   gp 1.47 (the gap band)
#   pj 1.89 (over the PMOS Activ, below its contacts)   tp 2.95 (above the PMOS Activ)
# and the contact zones nz/pz of each column. With `nmode: bt` (NMOS Activ 0.49-0.51
# wide) the nj level gives way to bt 0.41 below the NMOS Activ, with gate pads there. Gates are reached through a gap pad on an
# even slot whose two neighbouring gate slots carry that net or nothing, or through a top
# pad on the gate line above the PMOS Activ. An NMOS and PMOS gate of one net on one slot
# are joined straight through the gap.
require_relative "utpix"
require "set"

module Utpix
  class Gen
    Y = { "bt" => 0.41, "nj" => 1.05, "gp" => 1.47, "pj" => 1.89, "tp" => 2.95 }
    PADS = %w[bt tp]                      # levels of gate pads on the gate line itself
    BT_STRIP = 0.67                       # NMOS strip bottom that keeps bt free (0.49 + 0.18)
    NACT_BOT_PAD = 0.63                   # NMOS Activ bottom over a bottom pad (Cnt.e 0.14)
    HW = 0.08                             # half a wire (0.16)
    PAD_GP = [1.34, 1.60, 0.175]          # gap pad Metal1: y0, y1, half width (M1.d)
    PAD_TP = 0.13                         # top pad Metal1 half width
    NZ_TOP = 0.79                         # NMOS strip top that keeps nj free (0.97 - 0.18)
    PZ_BOT = 2.15                         # PMOS strip bottom that keeps pj free
    PZ_TOP = 2.69                         # PMOS strip top that keeps tp free (2.87 - 0.18)
    PACT_TOP_PAD = 2.73                   # PMOS Activ top under a top pad (Cnt.e 0.14)
    SLOT = 0.255
    X0 = 0.33                             # first slot: PMOS Activ 0.18 (pSD.c) from the edge

    attr_reader :cell

    def initialize(name, s)
      @s = s
      @n = s["nmos"].split
      @p = s["pmos"].split
      raise "nmos and pmos rows differ in length" unless @n.size == @p.size
      @slots = @n.size
      [[:n, @n], [:p, @p]].each do |row, t|
        1.step(@slots - 1, 2) do |g|
          next if t[g] == "."
          raise "#{row} gate #{t[g]} at slot #{g} lacks diffusion on a side" if t[g - 1] == "." || g + 1 >= @slots || t[g + 1] == "."
        end
      end
      sites = s["sites"] || ((X0 + (@slots - 1) * SLOT + 0.15 + 0.18) / SITE).ceil
      @cell = Cell.new(name, sites)
      raise "#{name}: #{@slots} slots need more than #{sites} sites" if x(@slots - 1) + 0.33 > @cell.width + 1e-6
      @pins = s["pins"]
      @own = {}       # node [slot, level] => net
      @used = Hash.new { |h, k| h[k] = [] }  # net => list of edges [[slot, level], [slot, level]]
      @pads = {}      # [slot, level] => net, gate contacts made
      @bt = s["nmode"] == "bt"
      @vert = @bt ? %w[bt nz gp pj pz tp] : %w[nz nj gp pj pz tp]
    end

    def x(i)
      X0 + i * SLOT
    end

    def net(row, i)
      t = (row == :n ? @n : @p)[i]
      t == "." ? nil : t
    end

    def width(row, i)
      w = row == :n ? @s["wn"] : @s["wp"]
      w.is_a?(Array) ? w[i / 2] : w
    end

    # Activ segments of a row: [first even slot, last even slot, width]
    def segments(row)
      segs = []
      i = 0
      while i < @slots
        if net(row, i) && i + 1 < @slots && net(row, i + 1)
          j = i
          j += 2 while j + 2 < @slots && net(row, j + 1) && net(row, j + 2)
          ws = (i + 1).step(j - 1, 2).map { |g| width(row, g) }.uniq
          raise "#{row} segment #{i}..#{j}: widths differ #{ws}" if ws.size > 1
          segs << [i, j, ws[0]]
          i = j + 2
        else
          i += 2
        end
      end
      segs
    end

    def seg_of(row, i)
      segments(row).find { |a, b, _| i >= a && i <= b }
    end

    def act_y(row, w)
      row == :n ? [T["rows"]["nact_top"] - w, T["rows"]["nact_top"]] : [T["rows"]["pact_bot"], T["rows"]["pact_bot"] + w]
    end

    # Contacts of column i: [bottom, top, count], placed low in NMOS (to free nj) and
    # inside [PZ_BOT, PZ_TOP] in PMOS where the Activ allows.
    def contacts(row, i)
      seg = seg_of(row, i) or return nil
      y0, y1 = act_y(row, seg[2])
      lo, hi = y0 + R["act_enc_cont"], y1 - R["act_enc_cont"]
      pitch = R["cont"] + R["cont_space"]
      if row == :n && @bt
        lo = [lo, BT_STRIP + R["m1_end_enc"]].max
        n = [((hi - lo + R["cont_space"]) / pitch + 1e-6).floor, 1].max
        [lo, lo + n * pitch - R["cont_space"], n]
      elsif row == :n
        lo = [lo, 0.15 + R["m1_space"] + R["m1_end_enc"]].max unless net(row, i) == "VSS"
        top = [hi, [lo + R["cont"], NZ_TOP - R["m1_end_enc"]].max].min
        n = [((top - lo + R["cont_space"]) / pitch + 1e-6).floor, 1].max
        [lo, lo + n * pitch - R["cont_space"], n]
      else
        bot = [lo, [PZ_BOT + R["m1_end_enc"], hi - R["cont"]].min].max
        top = [hi, [bot + R["cont"], PZ_TOP - R["m1_end_enc"]].max].min
        n = [((top - bot + R["cont_space"]) / pitch + 1e-6).floor, 1].max
        [bot, bot + n * pitch - R["cont_space"], n]
      end
    end

    def strip(row, i)
      c = contacts(row, i)
      [c[0] - R["m1_end_enc"], c[1] + R["m1_end_enc"]]
    end

    # ---- the routing graph -------------------------------------------------------
    # Every slot has a node on every level; wires step one slot or one level at a time.
    # Two nets may not hold nodes one slot apart on a level (0.255 < 0.16 + 0.18).
    def neighbours(node)
      i, l = node
      k = @vert.index(l)
      out = []
      out << [i, @vert[k - 1]] if k > 0
      out << [i, @vert[k + 1]] if k < @vert.size - 1
      out << [i - 1, l] if i > 0
      out << [i + 1, l] if i < @slots - 1
      out
    end

    def take(node, net)
      @own[node] = net
    end

    # Fixed ownership from the placement: contact strips that reach a level, rails.
    def claim_columns
      [:n, :p].each do |row|
        0.step(@slots - 1, 2) do |i|
          nt = net(row, i)
          next unless nt && seg_of(row, i) && terminal?(row, i)
          zone = row == :n ? "nz" : "pz"
          take([i, zone], nt)
          s0, s1 = strip(row, i)
          if row == :n && @bt
            take([i, "bt"], nt) if s0 < BT_STRIP - 1e-6 || nt == "VSS"
          elsif row == :n
            take([i, "nj"], nt) if s1 > NZ_TOP + 1e-6
          else
            take([i, "pj"], nt) if s0 < PZ_BOT - 1e-6
            take([i, "tp"], nt) if s1 > PZ_TOP + 1e-6 || nt == "VDD"
          end
        end
      end
    end

    # Is column i a terminal (a contact needed)? Rails always; others when the net has
    # another terminal somewhere.
    def terminal?(row, i)
      nt = net(row, i)
      return false unless nt
      return true if %w[VDD VSS].include?(nt)
      terminals[nt].size > 1 || @pins.values.flatten.include?(nt)
    end

    # Terminals per net: each a list of alternative nodes.
    def terminals
      @terminals ||= begin
        t = Hash.new { |h, k| h[k] = [] }
        [:n, :p].each do |row|
          0.step(@slots - 1, 2) do |i|
            nt = net(row, i)
            t[nt] << [[i, row == :n ? "nz" : "pz"]] if nt && seg_of(row, i) && !%w[VDD VSS].include?(nt)
          end
        end
        1.step(@slots - 1, 2) do |g|
          gn, gp = net(:n, g), net(:p, g)
          if gn && gn == gp
            t[gn] << gate_options(g, gn, true)
          else
            t[gn] << gate_options(g, gn, false) if gn
            t[gp] << gate_options(g, gp, true) if gp
          end
        end
        t
      end
    end

    def gate_options(g, nt, pmos)
      opts = [g - 1, g + 1].select { |e| e >= 0 && e < @slots && gap_pad_ok?(e, nt) }.map { |e| [e, "gp"] }
      if pmos
        seg = seg_of(:p, g - 1)
        opts << [g, "tp"] if seg && act_y(:p, seg[2])[1] <= PACT_TOP_PAD + 1e-6
      end
      if @bt && net(:n, g) == nt
        seg = seg_of(:n, g - 1)
        opts << [g, "bt"] if seg && act_y(:n, seg[2])[0] >= NACT_BOT_PAD - 1e-6
      end
      raise "gate #{nt} at slot #{g}: no place for a contact" if opts.empty?
      opts
    end

    # A gap pad on even slot e may serve net nt if both neighbouring gate slots carry
    # only nt or nothing.
    def gap_pad_ok?(e, nt)
      [e - 1, e + 1].all? do |g|
        g < 0 || g >= @slots || [net(:n, g), net(:p, g)].compact.all? { |q| q == nt }
      end
    end

    # ---- routing: negotiated congestion (PathFinder) --------------------------------
    # Every net is routed by Dijkstra from its tree to its next terminal; nodes held by
    # other nets cost more each round (present and history costs) until no node, nor a
    # pad-level neighbour, is shared.
    def route
      claim_columns
      @fixed = @own.dup
      nets = terminals.keys.select { |n| terminals[n].size >= 2 || pin?(n) }
      nets = nets.sort_by { |n| -terminals[n].size }
      @hist = Hash.new(0.0)
      pres = 0.5
      (@s["iters"] || 40).times do
        @use = Hash.new { |h, k| h[k] = [] }
        @used.clear
        nets.each do |n|
          nodes = route_net(n, pres) or raise "#{@cell.top.name}: net #{n} cannot reach its terminals"
          nodes.each { |q| @use[q] << n unless @use[q].include?(n) }
        end
        bad = conflicts
        if bad.empty?
          @own = @fixed.dup
          @use.each { |q, ns| @own[q] = ns[0] }
          @pads = {}
          @use.each { |q, ns| @pads[q] = ns[0] if pad_node?(q, ns[0]) }
          return true
        end
        bad.each { |q| @hist[q] += 1.0 }
        pres *= 1.5
      end
      raise "#{@cell.top.name}: no routing found (congested: #{conflicts.first(6).inspect})"
    end

    def others(q, nt)
      (@use.fetch(q, []) - [nt]).size
    end

    def near(q)
      i, l = q
      [[i - 1, l], [i + 1, l]]
    end

    def cost(q, nt, pres)
      return nil if (f = @fixed[q]) && f != nt
      return nil if near(q).any? { |r| (f = @fixed[r]) && f != nt }
      share = others(q, nt) + near(q).sum { |r| others(r, nt) } + (pad_clash?(q, nt) ? 1 : 0)
      1.0 + @hist[q] + pres * share
    end

    # Shared nodes, nets one slot apart, and gap pads of two nets two slots apart.
    def conflicts
      @use.keys.select do |q|
        ns = @use[q]
        next false if ns.empty?
        ns.size > 1 || near(q).any? { |r| (@use.fetch(r, []) - ns).any? } || pad_clash?(q, ns[0])
      end
    end

    def pad_clash?(q, nt)
      return false unless q[1] == "gp" && pad_node?(q, nt)
      [[q[0] - 2, "gp"], [q[0] + 2, "gp"]].any? { |r| @use.fetch(r, []).any? { |m| m != nt && pad_node?(r, m) } }
    end

    # Route one net; returns its nodes (edges go to @used[nt]).
    def route_net(nt, pres)
      terms = terminals[nt].map(&:dup)
      first = terms.shift
      start = first.min_by { |q| cost(q, nt, pres) || 1e9 }
      return nil unless cost(start, nt, pres)
      tree = [start]
      until terms.empty?
        path = dijkstra(tree, terms.flatten(1), nt, pres) or return nil
        path.each_cons(2) { |a, b| @used[nt] << [a, b] }
        tree.concat(path)
        terms.reject! { |opts| opts.any? { |o| tree.include?(o) } }
      end
      tree.uniq!
      pin?(nt) ? pin_edge(nt, tree, pres) : tree
    end

    def pin?(nt)
      @pins.values.flatten.include?(nt)
    end

    # A node becomes a gate contact when it is one of the net's gate-contact options.
    def pad_node?(n, nt)
      terminals[nt].any? { |opts| opts.include?(n) && opts.all? { |o| (PADS + ["gp"]).include?(o[1]) } }
    end

    def dijkstra(tree, targets, nt, pres)
      dist = {}
      prev = {}
      tree.each { |q| dist[q] = 0.0 }
      todo = tree.dup
      done = Set.new
      until todo.empty?
        cur = todo.min_by { |q| dist[q] }
        todo.delete(cur)
        next if done.include?(cur)
        done << cur
        if targets.include?(cur) && !tree.include?(cur)
          path = [cur]
          path.unshift(prev[path[0]]) while prev[path[0]]
          return path
        end
        neighbours(cur).each do |nb|
          c = cost(nb, nt, pres) or next
          d = dist[cur] + c
          next if dist[nb] && dist[nb] <= d
          dist[nb] = d
          prev[nb] = cur
          todo << nb
        end
      end
      nil
    end

    # Pins need a Metal1 shape over a track point; failing that, the cheapest horizontal
    # wire on a track level that covers one is added.
    def pin_edge(nt, tree, pres)
      return tree if pin_shape(nt, tree)
      track = %w[nj gp pj]
      unless tree.any? { |q| track.include?(q[1]) }
        # A net held only on pad/contact levels (say a lone top pad) first reaches a
        # track level by the cheapest path; until this a net so placed could not route.
        targets = (0...@slots).flat_map { |i| track.select { |l| @vert.include?(l) }.map { |l| [i, l] } }
        path = dijkstra(tree, targets, nt, pres) or return nil
        path.each_cons(2) { |a, b| @used[nt] << [a, b] }
        tree += path[1..]
        return tree if pin_shape(nt, tree)
      end
      best = nil
      tree.each do |q|
        next unless %w[nj gp pj].include?(q[1])
        neighbours(q).each do |nb|
          next unless nb[1] == q[1] && (c = cost(nb, nt, pres))
          next unless on_track?(*edge_rect(q, nb, nt))   # else draw_pins would fail
          best = [c, q, nb] if best.nil? || c < best[0]
        end
      end
      return nil unless best
      @used[nt] << [best[1], best[2]]
      tree + [best[2]]
    end

    # ---- geometry ------------------------------------------------------------------
    def node_y(node, nt)
      i, l = node
      return Y[l] if Y[l]
      row = l == "nz" ? :n : :p
      return (l == "nz" ? (@bt ? 0.80 : 0.55) : 2.28) unless i.even? && seg_of(row, i) && terminal?(row, i)
      s0, s1 = strip(row, i)
      (s0 + s1) / 2
    end

    def draw
      c = @cell
      [:n, :p].each { |row| draw_row(row) }
      draw_gates
      @used.each do |nt, edges|
        edges.each { |a, b| draw_edge(a, b, nt) }
      end
      @pads.each { |node, nt| draw_pad(node, nt) }
      fill_notches
      draw_pins
      c
    end

    def m1(nt, *r)
      (@m1 ||= Hash.new { |h, k| h[k] = [] })[nt] << r
      @cell.m1(*r)
    end

    # A net's wires can leave a notch narrower than M1.b between its own shapes (a strip
    # beside a wire on the next slot, joined at one end only); fill each one.
    def fill_notches
      dbu = @cell.layout.dbu
      (@m1 || {}).each_value do |rs|
        reg = RBA::Region.new
        rs.each { |x0, y0, x1, y1| reg.insert(RBA::DBox.new(x0, y0, x1, y1).to_itype(dbu)) }
        reg.merged.notch_check((R["m1_space"] / dbu).round).each do |ep|
          b = ep.polygon(0).bbox.to_dtype(dbu)
          @cell.m1(b.left, b.bottom, b.right, b.top)
        end
      end
    end

    def draw_row(row)
      segments(row).each do |a, b, w|
        y0, y1 = act_y(row, w)
        @cell.box("Activ", x(a) - 0.15, y0, x(b) + 0.15, y1)
      end
      0.step(@slots - 1, 2) do |i|
        next unless (nt = net(row, i)) && seg_of(row, i) && terminal?(row, i)
        c0, c1, n = contacts(row, i)
        n.times do |k|
          yb = c0 + k * (R["cont"] + R["cont_space"])
          @cell.box("Cont", x(i) - HW, yb, x(i) + HW, yb + R["cont"])
        end
        s0, s1 = strip(row, i)
        s0, s1 = [0.0, s1] if nt == "VSS"
        s0, s1 = [s0, H] if nt == "VDD"
        m1(nt, x(i) - HW, s0, x(i) + HW, s1)
      end
    end

    def draw_gates
      cap = R["poly_endcap"]
      1.step(@slots - 1, 2) do |g|
        hl = @s["l"] / 2.0
        gn, gp = net(:n, g), net(:p, g)
        if gn
          y0, y1 = act_y(:n, seg_of(:n, g - 1)[2])
          bot = @pads[[g, "bt"]] ? Y["bt"] - 0.15 : y0 - cap
          @cell.poly(x(g) - hl, bot, x(g) + hl, y1 + cap)
        end
        if gp
          y0, y1 = act_y(:p, seg_of(:p, g - 1)[2])
          top = @pads[[g, "tp"]] ? Y["tp"] + 0.15 : y1 + cap
          @cell.poly(x(g) - hl, y0 - cap, x(g) + hl, top)
        end
        @cell.poly(x(g) - hl, 1.2, x(g) + hl, 1.7) if gn && gn == gp
      end
    end

    def edge_rect(a, b, nt)
      ya, yb = node_y(a, nt), node_y(b, nt)
      x0, x1 = [x(a[0]), x(b[0])].minmax
      y0, y1 = [ya, yb].minmax
      [x0 - HW, y0 - HW, x1 + HW, y1 + HW]
    end

    def pad_rect(node)
      i, l = node
      if l == "gp"
        y0, y1, hw = PAD_GP
        [x(i) - hw, y0, x(i) + hw, y1]
      else
        [x(i) - PAD_TP, Y[l] - R["cont"] / 2.0, x(i) + PAD_TP, Y[l] + R["cont"] / 2.0]
      end
    end

    def draw_edge(a, b, nt)
      m1(nt, *edge_rect(a, b, nt))
    end

    def draw_pad(node, nt)
      i, l = node
      hc = R["cont"] / 2.0
      gy = Y[l]
      @cell.box("Cont", x(i) - hc, gy - hc, x(i) + hc, gy + hc)
      m1(nt, *pad_rect(node))
      if l == "gp"
        gates = [i - 1, i + 1].select { |g| g >= 0 && g < @slots && [net(:n, g), net(:p, g)].include?(nt) }
        xs = gates.map { |g| x(g) } + [x(i) - 0.15, x(i) + 0.15]
        xs = xs.map { |v| v }.minmax
        hl = @s["l"] / 2.0
        @cell.poly(xs[0] - (gates.include?(i - 1) ? hl : 0), gy - 0.15, xs[1] + (gates.include?(i + 1) ? hl : 0), gy + 0.15)
      else
        @cell.poly(x(i) - 0.15, gy - 0.15, x(i) + 0.15, gy + 0.15)
      end
    end

    def draw_pins
      @pins.values.flatten.each do |nt|
        box = pin_shape(nt) or raise "pin #{nt} covers no track point"
        @cell.pin(nt, *box)
      end
    end

    # The net's Metal1 rectangles: wires and pads (of `nodes`, or of the routed net).
    def rects(nt, nodes = nil)
      out = @used[nt].map { |a, b| edge_rect(a, b, nt) }
      pads = nodes ? nodes.select { |q| pad_node?(q, nt) } : @pads.select { |_, q| q == nt }.keys
      out + pads.map { |q| pad_rect(q) }
    end

    # First rectangle of the net that covers a track point (x = k*0.48, y on a track).
    def pin_shape(nt, nodes = nil)
      rects(nt, nodes).find { |r| on_track?(*r) }
    end

    def on_track?(x0, y0, x1, y1)
      tr = T["tracks"]
      ys = (0...tr["count"]).map { |j| tr["y_offset"] + j * tr["y_pitch"] }.select { |y| y >= y0 - 1e-6 && y <= y1 + 1e-6 }
      xs = ((x0 - tr["x_offset"]) / tr["x_pitch"]).ceil..((x1 - tr["x_offset"]) / tr["x_pitch"]).floor
      !ys.empty? && xs.any? { |k| k > 0 && tr["x_offset"] + k * tr["x_pitch"] < @cell.width - 1e-6 }
    end
  end

  def self.generate(name, s)
    g = Gen.new(name, s)
    g.route
    g.draw
  end
end

module Utpix
  # Placement search: device rows from the cell's CDL, laid as diffusion-sharing chains,
  # aligned with each other, tried by the router from the shortest and best aligned up.
  module Place
    Dev = Struct.new(:name, :d, :g, :s, :w, :kind)

    def self.devices(cdl, cell)
      text = File.read(cdl)
      body = text[/^\.SUBCKT\s+#{cell}\b.*?^\.ENDS/mi] or raise "#{cdl}: no .SUBCKT #{cell}"
      body.lines.grep(/^M/i).map do |l|
        f = l.split
        w = l[/\bw=([\d.]+)u/i, 1].to_f
        Dev.new(f[0], f[1], f[2], f[3], w, f[5] =~ /pmos/ ? :p : :n)
      end
    end

    # Row token lists (diff, gate, diff, ... with "." for nothing) of the shortest chains.
    def self.rows(devs, limit = 4000)
      best = {}
      devs.permutation.first(limit).each do |perm|
        (0...(1 << perm.size)).each do |flips|
          t = []
          perm.each_with_index do |d, k|
            a, b = flips[k] == 1 ? [d.s, d.d] : [d.d, d.s]
            if t.empty?
              t.push(a, d.g, b)
            elsif t[-1] == a
              t.push(d.g, b)
            else
              t.push(".", a, d.g, b)
            end
          end
          best[t] = true
        end
      end
      min = best.keys.map(&:size).min
      best.keys.select { |t| t.size <= min + 2 }
    end

    def self.combine(tn, tp, off)
      n = [".", "."] * [-off / 2, 0].max + tn
      p = [".", "."] * [off / 2, 0].max + tp
      len = [n.size, p.size].max
      n += ["."] * (len - n.size)
      p += ["."] * (len - p.size)
      [n, p]
    end

    def self.score(n, p)
      s = 0
      n.each_index do |i|
        next if n[i] == "." || n[i] != p[i]
        s += i.odd? ? 3 : 1
      end
      [n.size, -s]
    end

    def self.candidates(devs, count = 60)
      ns = rows(devs.select { |d| d.kind == :n })
      ps = rows(devs.select { |d| d.kind == :p })
      out = []
      ns.each do |tn|
        ps.each do |tp|
          (-8..8).step(2) do |off|
            n, p = combine(tn, tp, off)
            out << [score(n, p), n, p]
            # one free column at either end: room to go round an input or output column
            out << [score(n + %w[. .], p + %w[. .]), n + %w[. .], p + %w[. .]]
            out << [score(%w[. .] + n, %w[. .] + p), %w[. .] + n, %w[. .] + p]
          end
        end
      end
      out.sort_by(&:first).uniq { |_, n, p| [n, p] }.first(count)
    end
  end

  # Generate `name` from its CDL: try placements until one routes.
  def self.compile(name, s, cdl)
    devs = Place.devices(cdl, name)
    errs = []
    Place.candidates(devs, s["tries"] || 60).each do |_, n, p|
      spec = s.merge("nmos" => n.join(" "), "pmos" => p.join(" "))
      begin
        g = Gen.new(name, spec)
        g.route
        return g.draw
      rescue RuntimeError => e
        errs << e.message
      end
    end
    raise "#{name}: no placement routed (#{errs.size} tried; last: #{errs.last})"
  end
end
