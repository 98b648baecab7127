<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>Cladomo row template rules</description>
 <version/>
 <category>drc</category>
 <prolog/>
 <epilog/>
 <doc/>
 <autorun>false</autorun>
 <autorun-early>false</autorun-early>
 <shortcut/>
 <show-in-menu>false</show-in-menu>
 <group-name>drc_scripts</group-name>
 <menu-path>tools_menu.drc.end</menu-path>
 <interpreter>dsl</interpreter>
 <dsl-interpreter-name>drc-dsl-xml</dsl-interpreter-name>
 <text><![CDATA[
# ----------------------------------------------------------------------------
# cladomo_template.lydrc    row template rules over Cladomo cells
# ----------------------------------------------------------------------------

require "fileutils"

# Every template value arrives as -rd NAME=VALUE from the Makefile
# (python3 -m cladomo.template prints them), so none is written here.

# ------------------------------------------------------------------ values

def given(name)
  text = eval("$#{name}")
  if text.nil? || text.to_s.strip.empty?
    raise "template deck: no value for #{name} (give it as -rd #{name}=...)"
  end
  text.to_s.strip
end

def length_of(name, zero_allowed = false)
  text = given(name)
  begin
    length = Float(text)
  rescue ArgumentError
    raise "template deck: #{name} = #{text} is not a number"
  end
  unless length.finite? && (length > 0 || (zero_allowed && length == 0))
    raise "template deck: #{name} = #{text} is out of range"
  end
  length
end

def layer_of(name)
  text = given(name)
  match = /\A(\d+)\/(\d+)\z/.match(text)
  raise "template deck: #{name} = #{text} is not a layer/datatype pair" unless match
  [match[1].to_i, match[2].to_i]
end

def tracks_of(name)
  text = given(name)
  words = text.split(",").map(&:strip)
  unless !words.empty? && words.all? { |word| word =~ /\A\d+\z/ }
    raise "template deck: #{name} = #{text} is not a list of track numbers"
  end
  words.map(&:to_i)
end

SITE_WIDTH     = length_of("site_width")
ROW_HEIGHT     = length_of("row_height")
RAIL_WIDTH     = length_of("rail_width")
M1_PITCH       = length_of("m1_pitch")
PIN_TRACKS     = tracks_of("pin_tracks")
M2_OFFSET      = length_of("m2_offset", true)
M2_PITCH       = length_of("m2_pitch")
GRID           = length_of("grid")
VIA1_SIZE      = length_of("via1_size")
VIA1_ENCLOSURE = length_of("via1_enclosure", true)
VIA1_ENDCAP    = length_of("via1_endcap", true)
METAL1         = layer_of("metal1")
METAL1_PIN     = layer_of("metal1_pin")
METAL1_TEXT    = layer_of("metal1_text")
BOUNDARY       = layer_of("boundary")

FILES  = given("gds").split(/[\s,]+/).reject(&:empty?)
REPORT = given("report")
raise "template deck: gds names no file" if FILES.empty?

# ------------------------------------------------------------------ report

RULES = {
  "rail"   => "Metal1 rail of the template width, centred on the row edge, along the whole cell",
  "site"   => "prBoundary is one rectangle, a whole number of sites wide and one row high",
  "origin" => "prBoundary starts at the cell origin",
  "pin"    => "signal pin holds a Via1 landing, on Metal1 drawing and pin, on a pin track in a Metal2 column of its own",
  "label"  => "every Metal1 pin shape holds one label, and every Metal1 label lies on a pin shape",
}

rdb = RBA::ReportDatabase.new("cladomo template rules")
rdb.generator = "rules/cladomo_template.lydrc"
categories = {}
RULES.each do |rule, text|
  categories[rule] = rdb.create_category(rule)
  categories[rule].description = text
end

# ------------------------------------------------------------------ geometry

def in_dbu(length, dbu, name)
  steps = length / dbu
  if (steps - steps.round).abs > 1e-6
    raise "template deck: #{name} = #{length} um is off the #{dbu} um database unit"
  end
  steps.round
end

def half_of(length, name)
  raise "template deck: #{name} is an odd number of database units, so it has no centre" if length.odd?
  length / 2
end

def fits(landing, region)
  (RBA::Region.new(landing) - region).is_empty?
end

# ------------------------------------------------------------------ cells

total = 0

FILES.each do |path|
  raise "template deck: input #{path} is missing" unless File.file?(path)
  source(path)
  raise "template deck: #{path} holds no cell" if source.layout.top_cells.empty?
  dbu = source.layout.dbu
  cell = source.cell_name
  rdb_cell = rdb.create_cell(cell)
  found = Hash.new(0)

  flag = lambda do |rule, text, shapes|
    item = rdb.create_item(rdb_cell.rdb_id, categories[rule].rdb_id)
    item.add_value(text)
    shapes.each { |polygon| item.add_value(polygon.to_dtype(dbu)) }
    found[rule] += 1
  end

  site      = in_dbu(SITE_WIDTH, dbu, "site_width")
  row       = in_dbu(ROW_HEIGHT, dbu, "row_height")
  rail_half = half_of(in_dbu(RAIL_WIDTH, dbu, "rail_width"), "rail_width")
  pitch1    = in_dbu(M1_PITCH, dbu, "m1_pitch")
  offset2   = in_dbu(M2_OFFSET, dbu, "m2_offset")
  pitch2    = in_dbu(M2_PITCH, dbu, "m2_pitch")
  grid      = in_dbu(GRID, dbu, "grid")
  across    = half_of(in_dbu(VIA1_SIZE + 2 * VIA1_ENCLOSURE, dbu, "Via1 landing"), "Via1 landing")
  along     = half_of(in_dbu(VIA1_SIZE + 2 * VIA1_ENDCAP, dbu, "Via1 landing"), "Via1 landing")
  raise "template deck: row_height is not a whole number of Metal1 pitches" unless row % pitch1 == 0
  last_track = row / pitch1
  unless PIN_TRACKS.all? { |track| track > 0 && track < last_track }
    raise "template deck: pin_tracks #{PIN_TRACKS.join(',')} must lie between the rail tracks 0 and #{last_track}"
  end

  metal    = polygons(*METAL1).data.merged
  pins     = polygons(*METAL1_PIN).data.merged
  texts    = labels(*METAL1_TEXT).data
  boundary = input(*BOUNDARY).data.merged

  # labels
  # A second label is flagged even when it names the same net, so a pin
  # drawn from overlapping boxes must be labelled once, not once per box.
  named = Hash.new { |hash, key| hash[key] = RBA::Region.new }
  pins.each do |polygon|
    labelled = texts.each.select { |text| polygon.inside?(RBA::Point.new(text.x, text.y)) }.map(&:string).sort
    if labelled.empty?
      flag.call("label", "Metal1 pin shape holds no label", [polygon])
    elsif labelled.size > 1
      flag.call("label", "Metal1 pin shape holds #{labelled.size} labels (#{labelled.join(' ')})", [polygon])
    else
      named[labelled.first].insert(polygon)
    end
  end
  texts.each do |text|
    point = RBA::Point.new(text.x, text.y)
    next if pins.each.any? { |polygon| polygon.inside?(point) }
    spot = RBA::Polygon.new(RBA::Box.new(point.x - grid, point.y - grid, point.x + grid, point.y + grid))
    flag.call("label", "label #{text.string} lies on no Metal1 pin shape", [spot])
  end

  # boundary and origin
  if boundary.is_empty?
    flag.call("site", "no prBoundary shape", [RBA::Polygon.new(source.layout.top_cell.bbox)])
  elsif boundary.count != 1 || !boundary.is_box?
    flag.call("site", "prBoundary is not one rectangle", boundary.each.to_a)
  end
  if found["site"] > 0
    puts "template: #{cell} rail and pin rules not judged, because the cell has no usable prBoundary"
  else
    box = boundary.bbox
    marker = [RBA::Polygon.new(box)]
    if box.left != 0 || box.bottom != 0
      flag.call("origin", "prBoundary starts at (#{box.left * dbu}, #{box.bottom * dbu}), not at the origin", marker)
    end
    if box.width % site != 0
      flag.call("site", "width #{box.width * dbu} um is not a whole number of #{SITE_WIDTH} um sites", marker)
    end
    if box.height != row
      flag.call("site", "height #{box.height * dbu} um is not the row height #{ROW_HEIGHT} um", marker)
    end

    # rails
    # Metal1 that runs the whole cell width inside half a pitch of a row
    # edge is the rail; straps and pins end inside the cell, so they drop out.
    edges = RBA::Region.new
    [[box.bottom, "bottom"], [box.top, "top"]].each do |edge, side|
      expected = RBA::Region.new(RBA::Box.new(box.left, edge - rail_half, box.right, edge + rail_half))
      zone = RBA::Region.new(RBA::Box.new(box.left, edge - pitch1 / 2, box.right, edge + pitch1 / 2))
      edges.insert(RBA::Box.new(box.left, edge - 1, box.right, edge + 1))
      reach = box.width / 2 - grid
      inside = metal & zone
      run = reach > 0 ? inside.sized(-reach, 0, 2).sized(reach, 0, 2) & zone : inside
      (run ^ expected).merged.each do |polygon|
        flag.call("rail", "#{side} rail is not #{RAIL_WIDTH} um wide, centred on the row edge, along the whole cell", [polygon])
      end
    end

    # pins
    # A pin that crosses a row edge is a rail; every other labelled pin is a signal.
    signals = named.keys.sort.select { |name| (named[name] & edges).is_empty? }

    columns = []
    column = 0
    while box.left + offset2 + column * pitch2 < box.right
      columns << column
      column += 1
    end
    landings = lambda do |region, tracks|
      columns.select do |index|
        x = box.left + offset2 + index * pitch2
        tracks.any? do |track|
          y = box.bottom + track * pitch1
          fits(RBA::Box.new(x - along, y - across, x + along, y + across), region) ||
            fits(RBA::Box.new(x - across, y - along, x + across, y + along), region)
        end
      end
    end
    inner = (1...last_track).to_a
    reached = {}
    landed = {}
    signals.each do |name|
      held = named[name] & metal
      reached[name] = landings.call(held, inner)
      landed[name] = landings.call(held, PIN_TRACKS)
    end
    signals.each do |name|
      taken = signals.reject { |other| other == name }.flat_map { |other| reached[other] }
      own = landed[name] - taken
      puts "template: #{cell} pin #{name} own columns #{own.empty? ? 'none' : own.join(' ')}"
      if own.empty?
        flag.call("pin", "pin #{name} has no Via1 landing, on Metal1 drawing and pin, on tracks #{PIN_TRACKS.join(',')} " \
                         "in a Metal2 column that no other pin reaches", named[name].each.to_a)
      end
    end
  end

  counts = RULES.keys.map { |rule| "#{rule} #{found[rule]}" }.join(", ")
  puts "template: #{cell} #{counts}"
  total += found.values.sum
end

FileUtils.mkdir_p(File.dirname(REPORT))
rdb.save(REPORT)
puts "violations = #{total}"
]]></text>
</klayout-macro>
