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
# A cell with no poly contact, such as a tap, passes with 0 violations, but
# a layout with none of these layers is the wrong input.
[licon, poly, diff, tap, psdm].all?(&:is_empty?) and
  input_error("#{top.name} has none of the checked layers (66/44 66/20 65/20 65/44 94/20)")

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

# SUMMARY
puts "extra.drc: #{violations} violations in #{top.name}"
violations == 0 or exit(1)
