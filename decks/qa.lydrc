<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>Utpix template QA: every built cell against tech/template.yaml</description>
 <category>drc</category>
 <interpreter>dsl</interpreter>
 <dsl-interpreter-name>drc-dsl-xml</dsl-interpreter-name>
 <text><![CDATA[
# Run: klayout -b -r decks/qa.lydrc -rd tech=tech/template.yaml -rd gds=A.gds,B.gds
# One line per cell (PASS, or FAIL with each broken check), a summary, exit 1 on a failure.
require "yaml"
T = YAML.load_file($tech)
H, SW = T["site"]["height"], T["site"]["width"]
HW = T["rail"]["width"] / 2.0
EY = T["well"]["edge_y"]
TR = T["tracks"]
EPS = 0.001

def dbox(x0, y0, x1, y1)
  RBA::Region.new(RBA::Box.new((x0 * 1000).round, (y0 * 1000).round, (x1 * 1000).round, (y1 * 1000).round))
end

def lay(name)
  ln, dt = T["layers"].fetch(name)
  input(ln, dt).data
end

def on_grid(v, pitch, offset)
  k = (v - offset) / pitch
  (k - k.round).abs * pitch < EPS
end

# Track points (x, y) a pin box covers.
def track_points(b)
  pts = []
  x = b.left
  (0..TR["count"] - 1).each do |j|
    y = TR["y_offset"] + j * TR["y_pitch"]
    next unless y >= b.bottom - EPS && y <= b.top + EPS
    k0 = ((b.left - TR["x_offset"]) / TR["x_pitch"]).ceil
    k1 = ((b.right - TR["x_offset"]) / TR["x_pitch"]).floor
    (k0..k1).each { |k| pts << [TR["x_offset"] + k * TR["x_pitch"], y] }
  end
  pts
end

def check_cell(cell, tap_cell)
  errs = []
  bnd = lay("prBoundary")
  bb = bnd.bbox
  w = bb.width / 1000.0
  errs << "boundary is not one box at the origin" unless bnd.count == 1 && bnd.is_box? && bb.left == 0 && bb.bottom == 0
  errs << "height #{bb.height / 1000.0} != #{H}" unless (bb.height / 1000.0 - H).abs < EPS
  errs << "width #{w} not a multiple of #{SW}" unless on_grid(w, SW, 0.0) && w > 0
  m1 = lay("Metal1")
  # Rails: exactly HW inside the cell at y=0 and y=H, over the full width.
  [[0.0, 1], [H, -1]].each do |y, dir|
    name = y.zero? ? "VSS" : "VDD"
    inner = y + dir * HW
    errs << "#{name} rail not #{2 * HW} wide over the full width" unless (dbox(0, [y, inner].min, w, [y, inner].max) - m1).is_empty?
    edge = y.zero? ? dbox(0, inner, w, inner + 0.005) : dbox(0, inner - 0.005, w, inner)
    errs << "#{name} rail wider than #{2 * HW}" if (edge - m1).is_empty?
  end
  errs << "Metal1 outside the cell and its rails" unless (m1 - dbox(0, -HW, w, H + HW)).is_empty?
  # NWell: the same band in every cell; pSD lower edge at the same height.
  nw_in = lay("NWell") & dbox(0, -1, w, H)
  errs << "NWell in the cell is not [#{EY}, #{H}] over the full width" unless (nw_in ^ dbox(0, EY, w, H)).is_empty?
  psd = lay("pSD")
  errs << "pSD does not start at #{EY} over the full width" unless (dbox(0, EY, w, EY + 0.31) - psd).is_empty?
  act = lay("Activ")
  gat = lay("GatPoly")
  ties = act.not_interacting(gat)
  errs << "pSD below #{EY} away from a tie" unless (psd & dbox(0, -1, w, EY)).not_interacting(ties).is_empty?
  errs << "tie Activ in a tapless cell" if cell != tap_cell && !ties.is_empty?
  ngates = (act & gat) - lay("NWell") - psd
  keep = T["rows"]["ngate_keep"]
  errs << "NMOS gate within #{keep} of the row bottom" unless (ngates & dbox(0, -1, w, keep)).is_empty?
  T["forbidden_layers"].each { |l| errs << "#{l} drawn" unless lay(l).is_empty? }
  # Pins: each label on a Metal1 pin shape covered by Metal1; signal pins on a track point.
  ln, dt = T["layers"]["Metal1.text"]
  labels = labels(ln, dt).data.each.to_a
  pins = lay("Metal1.pin")
  errs << "pin shape not covered by Metal1" unless (pins - m1).is_empty?
  names = []
  labels.each do |t|
    names << t.string
    p = RBA::Point.new(t.trans.disp.x, t.trans.disp.y)
    hit = pins.merged.each.select { |poly| poly.inside?(p) }
    errs << "label #{t.string} not on a pin shape" if hit.empty?
    next if hit.empty? || %w[VDD VSS].include?(t.string)
    b = hit[0].bbox
    db = RBA::DBox.new(b.left / 1000.0, b.bottom / 1000.0, b.right / 1000.0, b.top / 1000.0)
    inside = track_points(db).select { |x, y| hit[0].inside?(RBA::Point.new((x * 1000).round, (y * 1000).round)) }
    errs << "pin #{t.string} covers no track point" if inside.empty?
  end
  errs << "VDD/VSS labels missing" unless names.include?("VDD") && names.include?("VSS")
  pins.merged.each do |poly|
    errs << "pin shape without a label" if labels.none? { |t| poly.inside?(RBA::Point.new(t.trans.disp.x, t.trans.disp.y)) }
  end
  errs
end

failed = 0
files = $gds.split(",")
files.each do |f|
  cell = File.basename(f, ".gds")
  source(f, cell)
  errs = check_cell(cell, T["tap"]["cell"])
  failed += 1 unless errs.empty?
  puts errs.empty? ? "PASS #{cell}" : "FAIL #{cell}: #{errs.join('; ')}"
end
puts "qa: #{files.size - failed} passed, #{failed} failed"
exit(failed.zero? ? 0 : 1)
]]></text>
</klayout-macro>
