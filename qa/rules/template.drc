def refuse(message)
  raise "template.drc: #{message}"
end

# inputs
refuse("no input given, pass -rd input=FILE.gds") if $input.to_s.empty?
refuse("no report given, pass -rd report=FILE.lyrdb") if $report.to_s.empty?
unless $reach.to_s =~ /\A(0|[1-9][0-9]*)(\.[0-9]+)?\z/ && $reach.to_f > 0
  refuse("tap reach #{$reach.inspect} is not a positive length in um")
end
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
report("crow8 template of #{top.name}", $report)

# layers
activ = input(1, 0)
gatpoly = input(5, 0)
cont = input(6, 0)
psd = input(14, 0)
nwell = input(31, 0)
refuse("#{$input}: no Activ (1/0) in #{top.name}") if activ.is_empty?
refuse("#{$input}: no NWell (31/0) in #{top.name}") if nwell.is_empty?

# tap reach
pactiv = activ & psd
nactiv = activ - psd
ntap = (nactiv & nwell).not_interacting(gatpoly).overlapping(cont)
ptap = (pactiv - nwell).not_interacting(gatpoly).overlapping(cont)
nwell_pactiv = pactiv & nwell
pwell_nactiv = nactiv - nwell

# the disk's vertices are rounded towards its centre, so it never reaches past the
# reach, and it has enough of them to fall short by about two database units at most
steps = ($reach.to_f / dbu + 1e-6).floor
count = 4 * (Math::PI / Math.acos(1.0 - 1.0 / steps) / 4).ceil
disk = RBA::Polygon.new((0...count).map do |i|
  angle = 2 * Math::PI * i / count
  RBA::Point.new((steps * Math.cos(angle)).truncate, (steps * Math.sin(angle)).truncate)
end)

# an ntap reaches only across the NWell that holds it
nwell_reached = RBA::Region.new
nwell.merged.data.each do |island|
  well = RBA::Region.new(island)
  taps = ntap.data & well
  nwell_reached += taps.minkowski_sum(disk) & well unless taps.is_empty?
end
pwell_reached = ptap.data.minkowski_sum(disk)

far_nwell = nwell_pactiv - DRC::DRCLayer.new(self, nwell_reached)
far_pwell = pwell_nactiv - DRC::DRCLayer.new(self, pwell_reached)
far_nwell.output("tap_reach_nwell", "P+ Activ in NWell farther than #{$reach} um from every ntap of its own NWell")
far_pwell.output("tap_reach_pwell", "N+ Activ in PWell farther than #{$reach} um from every ptap")
