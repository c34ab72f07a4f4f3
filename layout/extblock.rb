# EXTBLOCK OVER RPPD
# Magic's GDS has no EXTBlock (111/0) on rppd.  We add it as the kit's rppd
# PCell draws it: the pSD (14/0) and SalBlock (28/0) shapes that hold a
# PolyRes (128/0) body, merged.
# Run: klayout -zz -r layout/extblock.rb -rd input=IN.gds -rd output=OUT.gds

layout = RBA::Layout.new
layout.read($input)
top = layout.top_cell
raise "extblock: #{$input} has no single top cell" unless top

polyres = layout.layer(128, 0)
psd = layout.layer(14, 0)
salblock = layout.layer(28, 0)
extblock = layout.layer(111, 0)

bodies = RBA::Region.new(top.begin_shapes_rec(polyres))
implant = RBA::Region.new(top.begin_shapes_rec(psd))
block = RBA::Region.new(top.begin_shapes_rec(salblock))
cover = (implant.interacting(bodies) + block.interacting(bodies)).merged
top.shapes(extblock).insert(cover)
puts "extblock: #{top.name}: #{bodies.count} rppd bodies, #{cover.count} EXTBlock shapes"
layout.write($output)
