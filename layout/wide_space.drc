# Wide-line space of the drawn core: M1.e and M1.f on Metal1, Mn.e and Mn.f on Metal2 to
# Metal5, with the kit's own values read from its rule table.
#
# The kit's deck, which the sign-off's DRC runs, checks these rules with KLayout's default
# shielding, so a shape that is itself wider than the rule's width shields its own edge and
# passes a short space beside a wide line. This deck runs the same rules with shielding off.
#
#   klayout -b -r layout/wide_space.drc -rd input=GDS -rd rules=JSON
#
# It prints one line a rule ("M1.e 0"), each marker under it, and then "wide-line space:
# N markers"; a short space is marked from both of its sides, so one spot counts 2. make
# wide-space fails unless that last line reads 0.

require "json"

[["input", $input], ["rules", $rules]].each do |name, path|
  if path.nil? || path.empty? || !File.file?(path)
    raise "wide_space.drc: no #{name} file (#{path.inspect}); run with -rd input=GDS -rd rules=JSON"
  end
end

values = JSON.parse(File.read($rules))["drc_rules"]
raise "wide_space.drc: #{$rules} has no drc_rules table" if values.nil?

source($input)
flat

# rule name, layer, value key; the width and run keys are the value key with _w and _cr
rules = [["M1.e", [8, 0], "M1_e"], ["M1.f", [8, 0], "M1_f"]]
[[2, [10, 0]], [3, [30, 0]], [4, [50, 0]], [5, [67, 0]]].each do |n, number|
  rules << ["M#{n}.e", number, "Mn_e"]
  rules << ["M#{n}.f", number, "Mn_f"]
end

total = 0
rules.each do |name, number, key|
  space, width, run = [key, key + "_w", key + "_cr"].map do |k|
    raise "wide_space.drc: #{$rules} has no #{k}" unless values.key?(k)
    values[k].to_f
  end
  metal = input(*number)
  # a line counts as wide where it is wider than the rule's width, as in the kit's deck
  wide = metal.sized(-(width / 2).um).sized((width / 2).um)
  markers = metal.sep(wide, space.um, projection_limits((run + 0.001).um, nil), transparent)
  count = markers.count
  total += count
  puts "#{name} #{count}"
  markers.each { |pair| puts "  #{name} #{pair}" }
end

puts "wide-line space: #{total} markers"
