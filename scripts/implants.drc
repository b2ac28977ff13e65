# Implant enclosure of diffusion and tap, rules psd.5a and nsd.5a of the SKY130 periphery rules, which
# the kit's KLayout deck does not hold: psdm and nsdm reach 0.125 um past every diffusion or tap that
# they cover. A butted junction would be reported too; none is drawn.
#     klayout -b -r scripts/implants.drc -rd input=GDS
# Prints each violation and exits 1 if there is one.
source($input)
active = input(65, 20) + input(65, 44)
count = 0
[["psd.5a", "psdm", input(94, 20)], ["nsd.5a", "nsdm", input(93, 44)]].each do |rule, name, implant|
  covered = active & implant
  pairs = implant.enclosing(covered, 0.125, euclidian)
  puts "#{rule}: #{pairs.data.size} of 'min. enclosure of diffusion or tap by #{name}: 0.125 um' " \
       "over #{covered.data.size} shapes"
  pairs.data.each { |pair| puts "  #{rule} at #{pair.bbox.center.to_dtype(dbu)} um" }
  count += pairs.data.size
end
raise "#{count} implant enclosure violations in #{$input}" if count > 0
