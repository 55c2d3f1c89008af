def refuse(message)
  raise "template.drc: #{message}"
end

def length(name)
  value = eval("$#{name}")
  unless value.to_s =~ /\A(0|[1-9][0-9]*)(\.[0-9]+)?\z/ && value.to_f > 0
    refuse("#{name} #{value.inspect} is not a positive length in um")
  end
  value.to_f
end

def count(name)
  value = eval("$#{name}")
  refuse("#{name} #{value.inspect} is not a whole number") unless value.to_s =~ /\A(0|[1-9][0-9]*)\z/
  value.to_i
end

# inputs
modes = %w[cell array block reach]
refuse("no input given, pass -rd input=FILE.gds") if $input.to_s.empty?
refuse("no report given, pass -rd report=FILE.lyrdb") if $report.to_s.empty?
refuse("mode #{$mode.inspect} is not one of #{modes.join(', ')}") unless modes.include?($mode.to_s)
mode = $mode.to_s
refuse("#{$input}: cannot read") unless File.file?($input) && File.readable?($input)
refuse("#{$input}: not a GDS file") unless File.binread($input, 4) == "\x00\x06\x00\x02".b

layout = RBA::Layout.new
begin
  layout.read($input)
rescue => error
  refuse("#{$input}: cannot read: #{error.message.lines.first.to_s.strip}")
end

if $top.to_s.empty?
  tops = layout.top_cells
  refuse("#{$input}: no top cell") if tops.empty?
  refuse("#{$input}: several top cells (#{tops.map(&:name).join(' ')}), pass -rd top=CELL") if tops.size > 1
  top = tops.first
else
  top = layout.cell($top)
  refuse("#{$input}: no cell #{$top}") unless top
end

source(top)
report("crow8 template of #{top.name}, #{mode}", $report)
unit = layout.dbu

def steps(value, unit)
  (value / unit).round
end

# layers
activ = input(1, 0)
gatpoly = input(5, 0)
cont = input(6, 0)
metal1 = input(8, 0)
psd = input(14, 0)
nwell = input(31, 0)
boundary_layer = layout.find_layer(189, 4) || layout.layer(189, 4)

grid = steps(length(:grid), unit)
site = steps(length(:site_width), unit)
row = steps(length(:row_height), unit)

def region_of(layer)
  layer.data
end

def layer_of(region)
  DRC::DRCLayer.new(self, region)
end

def box(left, bottom, right, top)
  RBA::Region.new(RBA::Box.new(left, bottom, right, top))
end

# rules of a cell alone
if mode == "cell"
  rail = steps(length(:rail_width), unit)
  track_x = steps(length(:track_pitch_x), unit)
  track_y = steps(length(:track_pitch_y), unit)
  offset_x = steps(length(:track_offset_x), unit)
  landing_w = steps(length(:landing_width), unit)
  landing_h = steps(length(:landing_height), unit)
  low_track = count(:pin_track_low)
  high_track = count(:pin_track_high)
  lef_w = steps(length(:lef_width), unit)
  lef_h = steps(length(:lef_height), unit)
  ports = $ports.to_s.split
  tap_name = $tap.to_s

  outline = RBA::Region.new(top.begin_shapes_rec(boundary_layer)).merged
  boundary_markers = RBA::Region.new
  width_markers = RBA::Region.new
  if outline.is_empty?
    refuse("#{$input}: #{top.name} has no PR boundary (189/4)")
  end
  frame = outline.bbox
  w = frame.width
  h = frame.height
  if outline.count != 1 || !outline.is_box? || frame.left != 0 || frame.bottom != 0 || h != row || w != lef_w || h != lef_h
    boundary_markers += outline
  end
  width_markers += outline if w % site != 0

  # rails: the band of Metal1 that covers the whole cell width at each edge
  rail_width_markers = RBA::Region.new
  rail_layer_markers = RBA::Region.new
  m1 = region_of(metal1).merged
  rails = RBA::Region.new
  [0, h].each do |edge|
    expected = RBA::Box.new(0, edge - rail / 2, w, edge + rail / 2)
    rails += RBA::Region.new(expected)
    gaps = box(0, edge - row / 2, w, edge + row / 2) - m1
    low = edge - row / 2
    high = edge + row / 2
    crossed = false
    gaps.each do |gap|
      limits = gap.bbox
      if limits.bottom < edge && limits.top > edge
        crossed = true
      elsif limits.top <= edge
        low = [low, limits.top].max
      else
        high = [high, limits.bottom].min
      end
    end
    if crossed || low >= high
      rail_layer_markers += RBA::Region.new(expected)
    elsif low != expected.bottom || high != expected.top
      rail_width_markers += RBA::Region.new(RBA::Box.new(0, low, w, high)) ^ RBA::Region.new(expected)
    end
  end

  # pins: the merged Metal1 under each signal label holds a landing centred on an access point
  texts = top.begin_shapes_rec(layout.find_layer(8, 25) || layout.layer(8, 25))
  labels = {}
  while !texts.at_end?
    shape = texts.shape
    if shape.is_text?
      point = texts.trans * shape.text.trans.disp.to_p
      labels[shape.text.string] ||= []
      labels[shape.text.string] << point
    end
    texts.next
  end
  pin_markers = RBA::Region.new
  ports.each do |port|
    refuse("#{$input}: #{top.name} has no label #{port}, a signal port of its schematic") unless labels.key?(port)
  end
  labels.each do |name, points|
    next if %w[VDD VSS].include?(name)
    points.each do |point|
      probe = RBA::Region.new(RBA::Box.new(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
      pin = m1.interacting(probe)
      if pin.is_empty?
        refuse("#{$input}: label #{name} of #{top.name} at (#{point.x * unit},#{point.y * unit}) has no Metal1 under it")
      end
      landed = false
      (low_track..high_track).each do |j|
        y = j * track_y
        x = offset_x
        while x < w && !landed
          landing = box(x - landing_w / 2, y - landing_h / 2, x + landing_w / 2, y + landing_h / 2)
          landed = (landing - pin).is_empty?
          x += track_x
        end
      end
      pin_markers += pin unless landed
    end
  end

  # well and implant bands, with the tap's ptap island and ntap opening as the stated exceptions
  nwell_expected = box(-steps(length(:nwell_overhang), unit), steps(length(:nwell_bottom), unit),
                       w + steps(length(:nwell_overhang), unit), steps(length(:nwell_top), unit))
  psd_expected = box(-steps(length(:psd_overhang), unit), steps(length(:psd_bottom), unit),
                     w + steps(length(:psd_overhang), unit), steps(length(:psd_top), unit))
  nwell_markers = region_of(nwell).merged ^ nwell_expected
  psd_markers = region_of(psd).merged ^ psd_expected
  if top.name == tap_name
    ntap = (region_of(activ) - region_of(psd)) & region_of(nwell)
    island = region_of(psd).merged.not_interacting(psd_expected)
    opening = (psd_expected - region_of(psd)).interacting(ntap)
    psd_markers = psd_markers - island - opening
  end

  # gate windows and edge clearances
  channel = region_of(gatpoly) & region_of(activ)
  nmos = channel - region_of(nwell)
  pmos = channel & region_of(nwell)
  window_markers = (nmos - box(0, steps(length(:nmos_window_bottom), unit), w, steps(length(:nmos_window_top), unit))) +
                   (pmos - box(0, steps(length(:pmos_window_bottom), unit), w, steps(length(:pmos_window_top), unit)))
  far = 10 * row
  edge_markers = RBA::Region.new
  inner_metal1 = m1.not_interacting(rails)
  [[region_of(activ), :edge_activ], [region_of(gatpoly), :edge_gatpoly], [region_of(cont), :edge_cont],
   [inner_metal1, :edge_metal1]].each do |shapes, key|
    clearance = steps(length(key), unit)
    sides = box(-far, -far, clearance, far) + box(w - clearance, -far, w + far, far)
    edge_markers += shapes & sides
  end

  # Metal2 keeps clear of the rail vias that a block's power grid drops on the rails
  clearance = steps(length(:metal2_edge), unit)
  metal2_markers = region_of(input(10, 0)) & (box(-far, -far, far, clearance) + box(-far, h - clearance, far, far))

  layer_of(rail_width_markers).output("rail_width", "VSS or VDD rail band of Metal1 not exactly #{$rail_width} um, centred on the edge")
  layer_of(rail_layer_markers).output("rail_layer", "no Metal1 rail over the whole cell width at the edge")
  layer_of(pin_markers).output("pin_off_track", "signal pin with no #{$landing_width} x #{$landing_height} um landing centred on an access point of tracks #{low_track} to #{high_track}")
  layer_of(nwell_markers).output("nwell_edge", "NWell not the band from #{$nwell_bottom} to #{$nwell_top} um, #{$nwell_overhang} um past the sides")
  layer_of(psd_markers).output("psd_edge", "pSD not the band from #{$psd_bottom} to #{$psd_top} um, #{$psd_overhang} um past the sides")
  layer_of(window_markers).output("gate_window", "NMOS channel outside #{$nmos_window_bottom} to #{$nmos_window_top} um or PMOS channel outside #{$pmos_window_bottom} to #{$pmos_window_top} um")
  layer_of(edge_markers).output("edge_clearance", "Activ, GatPoly, Cont or non-rail Metal1 closer to a side than its clearance")
  layer_of(width_markers).output("cell_width", "PR boundary not a whole number of #{$site_width} um sites wide")
  layer_of(metal2_markers).output("metal2_edge", "Metal2 closer than #{$metal2_edge} um to the top or bottom edge")
  layer_of(boundary_markers).output("boundary", "PR boundary not one #{$row_height} um row high at the origin, or not the LEF SIZE")
end

# placement and junctions of an abutment array or a routed block
if mode == "array" || mode == "block"
  library = $cells.to_s.split
  refuse("no library cells given, pass -rd cells=\"NAME ...\"") if library.empty?
  rail = steps(length(:rail_width), unit)
  master_markers = RBA::Region.new
  orientation_markers = RBA::Region.new
  origin_markers = RBA::Region.new
  nwell_overhang = steps(length(:nwell_overhang), unit)
  psd_overhang = steps(length(:psd_overhang), unit)
  nwell_expected = RBA::Region.new
  psd_expected = RBA::Region.new
  placed = []

  outlines = {}
  top.each_inst do |instance|
    master = instance.cell
    outline = (outlines[master.cell_index] ||= RBA::Region.new(master.begin_shapes_rec(boundary_layer)))
    # a cell with no PR boundary is routing (a via), not a placed cell
    next if outline.is_empty?
    instance.cell_inst.each_cplx_trans do |element|
      frame = outline.bbox.transformed(element)
      # every placed cell's bands as the template states them, flagged or not, so that a cell that
      # is flagged for its master or orientation is not flagged again for its bands
      w = outline.bbox.width
      nwell_expected.insert(RBA::Box.new(-nwell_overhang, steps(length(:nwell_bottom), unit), w + nwell_overhang,
                                         steps(length(:nwell_top), unit)).transformed(element))
      psd_expected.insert(RBA::Box.new(-psd_overhang, steps(length(:psd_bottom), unit), w + psd_overhang,
                                       steps(length(:psd_top), unit)).transformed(element))
      unless library.include?(master.name)
        master_markers.insert(frame)
        next
      end
      # a mirror is taken about the x axis before the rotation, so FN is a mirror turned by 180
      orientation = { [0, false] => "N", [180, false] => "S", [0, true] => "FS", [180, true] => "FN" }[
        [element.angle.round, element.is_mirror?]]
      if orientation.nil? || element.is_mag? || !element.is_ortho?
        orientation_markers.insert(frame)
        next
      end
      origin_markers.insert(frame) if frame.left % site != 0 || frame.bottom % row != 0
      # N and FN keep VSS at the bottom, S and FS put VDD there
      bottom_rail = %w[N FN].include?(orientation) ? "VSS" : "VDD"
      placed << [frame, bottom_rail, master.name]
    end
  end

  refuse("#{$input}: #{top.name} places no cell with a PR boundary") if placed.empty?
  puts "template.drc: placed #{placed.size} cells"

  # neighbours by position: in a row, the cell whose left side is this one's right side, and
  # across a rail, the cells of the row whose bottom is this one's top
  by_corner = {}
  by_bottom = {}
  placed.each do |entry|
    frame = entry[0]
    (by_corner[[frame.left, frame.bottom]] ||= []) << entry
    (by_bottom[frame.bottom] ||= []) << entry
  end
  junction_boxes = []
  rail_spans = []
  placed.each do |frame, bottom_rail, _|
    top_rail = bottom_rail == "VSS" ? "VDD" : "VSS"
    (by_corner[[frame.right, frame.bottom]] || []).each do |other, other_bottom, _|
      next unless other.top == frame.top
      x = frame.right
      junction_boxes << RBA::Box.new(x - grid, frame.bottom, x + grid, frame.top) if other_bottom != bottom_rail
      [frame.bottom, frame.top].each do |edge|
        rail_spans << RBA::Box.new(x - site / 2, edge - rail / 2, x + site / 2, edge + rail / 2)
      end
    end
    (by_bottom[frame.top] || []).each do |other, other_bottom, _|
      next unless other.left < frame.right && other.right > frame.left
      left = [frame.left, other.left].max
      right = [frame.right, other.right].min
      junction_boxes << RBA::Box.new(left, frame.top - grid, right, frame.top + grid) if other_bottom != top_rail
    end
  end
  regions = [junction_boxes, rail_spans].map do |boxes|
    region = RBA::Region.new
    boxes.each { |b| region.insert(b) }
    region
  end
  rows_markers, spans = regions
  continuity_markers = spans - region_of(metal1)
  # the merged bands against the union of every placed cell's band; the tap's ptap island and ntap
  # opening are the stated exceptions of the pSD band
  nwell_band_markers = region_of(nwell).merged ^ nwell_expected.merged
  psd_band_markers = region_of(psd).merged ^ psd_expected.merged
  tap_frames = RBA::Region.new
  placed.each { |frame, bottom_rail, name| tap_frames.insert(frame) if name == $tap.to_s }
  ntap = ((region_of(activ) - region_of(psd)) & region_of(nwell)) & tap_frames
  island = region_of(psd).merged.not_interacting(psd_expected.merged) & tap_frames
  opening = (psd_expected.merged - region_of(psd)).interacting(ntap) & tap_frames
  psd_band_markers = psd_band_markers - island - opening

  layer_of(master_markers).output("master", "placed cell that is not a library cell")
  layer_of(orientation_markers).output("orientation", "placed cell not in N, FS, FN or S")
  layer_of(origin_markers).output("origin_grid", "placed cell whose origin is off the #{$site_width} x #{$row_height} um grid")
  layer_of(rows_markers).output("row_rails", "neighbouring cells that meet VDD rail to VSS rail")
  layer_of(continuity_markers).output("rail_continuity", "Metal1 rail broken across a junction")
  layer_of(nwell_band_markers).output("nwell_band", "merged NWell band with a notch or gap")
  layer_of(psd_band_markers).output("psd_band", "merged pSD band with a notch or gap")
end

# tap reach
if mode == "block" || mode == "reach"
  reach = length(:reach)
  refuse("#{$input}: no Activ (1/0) in #{top.name}") if activ.is_empty?
  refuse("#{$input}: no NWell (31/0) in #{top.name}") if nwell.is_empty?

  pactiv = activ & psd
  nactiv = activ - psd
  ntap = (nactiv & nwell).not_interacting(gatpoly).overlapping(cont)
  ptap = (pactiv - nwell).not_interacting(gatpoly).overlapping(cont)
  nwell_pactiv = pactiv & nwell
  pwell_nactiv = nactiv - nwell

  # the disk's vertices are rounded towards its centre, so it never reaches past the
  # reach, and it has enough of them to fall short by about two database units at most
  reach_steps = (reach / dbu + 1e-6).floor
  corners = 4 * (Math::PI / Math.acos(1.0 - 1.0 / reach_steps) / 4).ceil
  disk = RBA::Polygon.new((0...corners).map do |i|
    angle = 2 * Math::PI * i / corners
    RBA::Point.new((reach_steps * Math.cos(angle)).truncate, (reach_steps * Math.sin(angle)).truncate)
  end)

  # an ntap reaches only across the NWell that holds it
  nwell_reached = RBA::Region.new
  nwell.merged.data.each do |island|
    well = RBA::Region.new(island)
    taps = ntap.data & well
    nwell_reached += taps.minkowski_sum(disk) & well unless taps.is_empty?
  end
  pwell_reached = ptap.data.minkowski_sum(disk)

  far_nwell = nwell_pactiv - layer_of(nwell_reached)
  far_pwell = pwell_nactiv - layer_of(pwell_reached)
  far_nwell.output("tap_reach_nwell", "P+ Activ in NWell farther than #{$reach} um from every ntap of its own NWell")
  far_pwell.output("tap_reach_pwell", "N+ Activ in PWell farther than #{$reach} um from every ptap")
end
