METAL1 = [8, 0]
METAL1_PIN = [8, 2]
METAL1_TEXT = [8, 25]
BOUNDARY = [189, 4]

def write_case(folder, name, cell_name: "case_inv", boundary: true, labels: true, pin_shapes: %w[A Y VDD VSS], arm: false,
               island: nil)
  layout = RBA::Layout.new
  layout.dbu = 0.001
  cell = layout.create_cell(cell_name)
  draw = lambda do |layer, left, bottom, right, top|
    cell.shapes(layout.layer(*layer)).insert(RBA::DBox.new(left, bottom, right, top))
  end

  shapes = {
    "VSS" => [-0.24, -0.15, 1.68, 0.15],
    "VDD" => [-0.24, 3.21, 1.68, 3.51],
    "A" => [0.13, 0.69, 0.35, 2.67],
    "Y" => [1.09, 0.40, 1.31, 2.67]
  }
  shapes.each do |pin, box|
    draw.call(METAL1, *box)
    draw.call(METAL1_PIN, *box) if pin_shapes.include?(pin)
  end
  if arm
    draw.call(METAL1, 0.60, 2.40, 1.09, 2.62)
    draw.call(METAL1_PIN, 0.60, 2.40, 1.09, 2.62)
  end
  draw.call(BOUNDARY, 0, 0, 1.44, 3.36) if boundary

  # a Metal1 island between A and Y, labelled as an inner net or drawn as a pin
  if island
    label, pin = island
    draw.call(METAL1, 0.55, 1.00, 0.90, 1.30)
    draw.call(METAL1_PIN, 0.55, 1.00, 0.90, 1.30) if pin
    cell.shapes(layout.layer(*METAL1_TEXT)).insert(RBA::DText.new(label, RBA::DTrans.new(0.72, 1.15)))
  end

  if labels
    { "VSS" => [0.72, 0.0], "VDD" => [0.72, 3.36], "Y" => [1.20, 1.54], "A" => [0.24, 1.68] }.each do |pin, (x, y)|
      cell.shapes(layout.layer(*METAL1_TEXT)).insert(RBA::DText.new(pin, RBA::DTrans.new(x, y)))
    end
  end
  layout.write(File.join(folder, "#{name}.gds"))
end

# CASES
$out or abort "give -rd out=DIR"
write_case($out, "good")
write_case($out, "no_labels", labels: false)
write_case($out, "no_boundary", boundary: false)
write_case($out, "off_pin", pin_shapes: %w[A VDD VSS])
write_case($out, "other_cell", cell_name: "case_other")
write_case($out, "two_part_pin", arm: true)
write_case($out, "inner_label", island: ["mid", false])
write_case($out, "extra_pin", island: ["X", true])
