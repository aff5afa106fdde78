#---------------------------------------------------------------
# fill.drc              filler of the routed trim register
#---------------------------------------------------------------
# Keep-outs follow the kit's filler macros (Activ and GatPoly, Metal, TopMetal). Those macros
# fill only inside an EdgeSeal ring, which a block does not have, so the frame here is the
# block's outline.

unless $in_gds && $out_gds
  raise "fill.drc needs -rd in_gds=... and -rd out_gds=..."
end

source($in_gds)
block = extent

#---------------------------------------------------------------
# settings
#---------------------------------------------------------------
# The rows hold 22 % Activ and only the ring around the core takes fill, so the kit's site
# (a 3.4 um square on a 5 um lattice) leaves the block near 30 %. The 4.0 um square on a
# 4.6 um lattice, with plain squares in the gaps, keeps every filler rule and reaches 40 %.
ACTIV_SQUARE     = 4.0
ACTIV_PLAIN      = 2.0
ACTIV_SPACE      = 0.6
GATPOLY_BAR      = 1.4
GATPOLY_OVERHANG = 0.3
GATPOLY_SPACE    = 0.8

METAL_SQUARE     = 1.0
METAL_LAYER      = { "Metal1" => 8,   "Metal2" => 10,  "Metal3" => 30,  "Metal4" => 50,  "Metal5" => 67 }
METAL_SPACE      = { "Metal1" => 0.5, "Metal2" => 1.0, "Metal3" => 1.0, "Metal4" => 1.0, "Metal5" => 1.0 }

TOP_TILE         = [5.0, 10.0]
TOP_SPACE        = 3.05
TOP_LAYER        = { "TopMetal1" => 126, "TopMetal2" => 134 }

# Every filler stays inside the outline by its own space to drawn shapes, so the rules hold
# across the edge whatever the chip draws next to the block.
EDGE_FRONT       = 1.1
EDGE_METAL       = 0.42
EDGE_TOP         = 3.0

#---------------------------------------------------------------
# sites
#---------------------------------------------------------------
# A site's footprint holds half the filler space on every side. Sites placed from different
# origins can then touch footprints and still keep the space rules.
def site(name, shapes, space)
  pattern = fill_pattern(name)
  shapes.each { |layer, shape| pattern.shape(layer, 22, shape) }
  bounds = shapes.map { |_, shape| shape }.reduce { |all, shape| all + shape }
  pattern.origin(bounds.left - space / 2, bounds.bottom - space / 2)
  pattern.dim(bounds.width + space, bounds.height + space)
  pattern
end

def square(layer, side)
  [[layer, box(0.0, 0.0, side, side)]]
end

#---------------------------------------------------------------
# layers read
#---------------------------------------------------------------
activ           = input(1, 0)
activ_nofill    = input(1, 23)
gatpoly         = input(5, 0)
gatpoly_filler  = input(5, 22)
gatpoly_nofill  = input(5, 23)
cont            = input(6, 0)
nsd_block       = input(7, 21)
psd             = input(14, 0)
trans           = input(26, 0)
salblock        = input(28, 0)
nwell           = input(31, 0)
pwell_block     = input(46, 21)
no_metal_filler = input(160, 0)

#---------------------------------------------------------------
# Activ and GatPoly
#---------------------------------------------------------------
# As in the kit's pattern, each site is an Activ square with a GatPoly bar across it, and
# neighbouring columns are shifted by half a row so that their bars clear each other.
bar_length = ACTIV_SQUARE + 2 * GATPOLY_OVERHANG
bar_bottom = (ACTIV_SQUARE - GATPOLY_BAR) / 2
row_pitch  = ACTIV_SQUARE + ACTIV_SPACE
if row_pitch / 2 - GATPOLY_BAR < GATPOLY_SPACE
  raise "fill.drc: GatPoly bars of neighbouring columns closer than #{GATPOLY_SPACE} um"
end

front_site = site("lna122_front_fill",
                  [[1, box(GATPOLY_OVERHANG, 0.0, GATPOLY_OVERHANG + ACTIV_SQUARE, ACTIV_SQUARE)],
                   [5, box(0.0, bar_bottom, bar_length, bar_bottom + GATPOLY_BAR)]],
                  ACTIV_SPACE)
plain_site = site("lna122_activ_fill", square(1, ACTIV_PLAIN), ACTIV_SPACE)

activ_keepout = gatpoly.sized(1.1, square_limit) | cont.sized(1.1, square_limit) |
                activ.sized(0.42, square_limit) | trans.sized(1.0, square_limit) |
                (nwell.sized(1.0, square_limit) - nwell.sized(-1.0, square_limit)) |
                (pwell_block.sized(1.5, square_limit) - pwell_block.sized(-1.5, square_limit)) |
                activ_nofill

gatpoly_keepout = gatpoly_filler.sized(0.8, square_limit) |
                  activ.sized(1.1, square_limit) | gatpoly.sized(1.1, square_limit) |
                  cont.sized(1.1, square_limit) | psd.sized(1.1, square_limit) |
                  nsd_block.sized(1.1, square_limit) | salblock.sized(1.1, square_limit) |
                  trans.sized(1.1, square_limit) |
                  (nwell.sized(1.1, square_limit) - nwell.sized(-1.1, square_limit)) |
                  gatpoly_nofill

# Sites stay on one lattice, because the bars clear each other only there. Plain squares
# then fill the gaps from any origin.
front_area = block.sized(-EDGE_FRONT) - activ_keepout - gatpoly_keepout
left = front_area.fill_with_left(front_site, hstep(bar_length, row_pitch / 2), vstep(0.0, row_pitch))
left.fill(plain_site, hstep(ACTIV_PLAIN + ACTIV_SPACE), vstep(ACTIV_PLAIN + ACTIV_SPACE), multi_origin)

#---------------------------------------------------------------
# Metal1 to Metal5
#---------------------------------------------------------------
# Medium squares (two squares and a space) go first, and small squares take what is left.
METAL_LAYER.each do |name, layer|
  space = METAL_SPACE[name]
  medium = 2 * METAL_SQUARE + space
  medium_site = site("lna122_#{name.downcase}_fill_m", square(layer, medium), space)
  small_site = site("lna122_#{name.downcase}_fill_s", square(layer, METAL_SQUARE), space)

  keepout = input(layer, 22).sized(0.42, square_limit) | input(layer, 0).sized(0.42, square_limit) |
            trans.sized(1.0, square_limit) | input(layer, 23) | input(layer, 24) | trans | no_metal_filler
  area = block.sized(-EDGE_METAL) - keepout
  left = area.fill_with_left(medium_site, hstep(medium + space), vstep(medium + space), multi_origin)
  left.fill(small_site, hstep(METAL_SQUARE + space), vstep(METAL_SQUARE + space), multi_origin)
end

#---------------------------------------------------------------
# TopMetal1 and TopMetal2
#---------------------------------------------------------------
# The kit spaces its tiles 3.05 um apart, because exactly 3.0 gave random space errors.
top_width, top_height = TOP_TILE
TOP_LAYER.each do |name, layer|
  top_site = site("lna122_#{name.downcase}_fill", [[layer, box(0.0, 0.0, top_width, top_height)]], TOP_SPACE)
  keepout = input(layer, 0).sized(3.0, square_limit) | trans.sized(4.9, square_limit) |
            input(layer, 22) | input(layer, 23) | input(layer, 24) | trans | no_metal_filler
  (block.sized(-EDGE_TOP) - keepout).fill(top_site, hstep(top_width + TOP_SPACE), vstep(top_height + TOP_SPACE), multi_origin)
end

#---------------------------------------------------------------
# filled layout and its densities
#---------------------------------------------------------------
source.layout.write($out_gds)

block_area = block.area
{ "Activ" => 1, "GatPoly" => 5 }.merge(METAL_LAYER).merge(TOP_LAYER).each do |name, layer|
  covered = (input(layer, 0) | input(layer, 22)) - input(layer, 24)
  puts "density %-10s %6.2f %%" % [name, 100.0 * covered.area / block_area]
end
