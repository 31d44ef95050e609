# An input that cannot be checked exits 2, a violation exits 1.
def input_error(message)
  STDERR.puts "extra.drc: error: #{message}"
  exit(2)
end

# INPUT
$input or input_error("no input, pass -rd input=FILE")
File.file?($input) or input_error("input #{$input} does not exist")
ly = RBA::Layout.new
begin
  ly.read($input)
rescue => e
  input_error("cannot read #{$input}: #{e.message.lines.first.strip}")
end
if $topcell
  top = ly.cell($topcell) or input_error("no cell #{$topcell} in #{$input}")
else
  tops = ly.top_cells
  tops.empty? and input_error("#{$input} has no top cell")
  tops.size == 1 or input_error("#{$input} has #{tops.size} top cells, pass -rd topcell=NAME")
  top = tops.first
end
source(top)
$report and report("chime-array extra.drc", $report)
flat
verbose(false)

# LAYERS
# Numbers as in the kit's deck.
licon = input(66, 44)
poly  = input(66, 20)
diff  = input(65, 20)
tap   = input(65, 44)
psdm  = input(94, 20)
met2  = input(69, 20)
cell_area = input(81, 4)
# A cell with no poly contact, such as a tap, passes with 0 violations, but
# a layout with none of these layers is the wrong input.
[licon, poly, diff, tap, psdm, met2].all?(&:is_empty?) and
  input_error("#{top.name} has none of the checked layers (66/44 66/20 65/20 65/44 94/20 69/20)")

violations = 0
rule = lambda do |name, text, markers|
  $report and markers.output(name, text)
  violations += markers.count
end

# LICON.9
# The kit's deck takes a poly licon as licon.and(poly); here it is a whole
# licon over poly and over no diff or tap.
poly_licon = licon.overlapping(poly).not_overlapping(diff + tap)
rule.call("licon.9", "licon.9 : min. poly licon spacing to psdm : 0.11um",
          poly_licon.separation(psdm, 0.11, euclidian))
rule.call("licon.9_overlap", "licon.9 : poly licon must not overlap psdm",
          poly_licon.and(psdm))

# CELL MET2
# The kit's deck sees one cell at a time, so spacing is checked here again on
# abutted pairs. A cell's met2 keeps half of that spacing inside its side
# edges, which holds for any neighbour in either flip.
rule.call("m2.2", "m2.2 : min. met2 spacing : 0.14um",
          met2.space(0.14, euclidian))
rule.call("met2.margin", "cell met2 : min. distance to a side edge of the cell : 0.07um",
          met2.interacting(cell_area).not(cell_area.sized(-0.07, 0)))

# SUMMARY
puts "extra.drc: #{violations} violations in #{top.name}"
violations == 0 or exit(1)
