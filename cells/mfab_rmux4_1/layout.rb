require_relative "../../layout/strips"

netlist = Cdl.read($cdl, $cell)
cell = Draw::Cell.new($cell, 16)
t = Template

# PLACEMENT
# Each transmission gate of channels 0 and 3 stands beside its select
# inverter, so both of its gates are fed in poly. Channels 1 and 2 are fed
# in Metal1 across their neighbours, and the output inverters sit between.
columns = [
  %w[MN_SN1 MP_SN1], %w[MN_SN0 MP_SN0], %w[MN_T0 MP_T0], %w[MN_T1 MP_T1], %w[MN_Y MP_Y],
  %w[MN_R MP_R], %w[MN_T2 MP_T2], %w[MN_T3 MP_T3], %w[MN_SN3 MP_SN3], %w[MN_SN2 MP_SN2],
]
strips = {
  n: [
    %w[s1_n MN_SN1 VSS MN_SN0 s0_n], %w[A0 MN_T0 mux MN_T1 A1], %w[Y MN_Y VSS MN_R mux_n],
    %w[A2 MN_T2 mux MN_T3 A3], %w[s3_n MN_SN3 VSS MN_SN2 s2_n],
  ],
  p: [
    %w[s1_n MP_SN1 VDD MP_SN0 s0_n], %w[A0 MP_T0 mux MP_T1 A1], %w[Y MP_Y VDD MP_R mux_n],
    %w[A2 MP_T2 mux MP_T3 A3], %w[s3_n MP_SN3 VDD MP_SN2 s2_n],
  ],
}
# The spare width goes half to each side, so the diffusion stands
# symmetric to the Metal2 tracks and both halves wire alike.
trial = Strips::Row.new(cell, netlist, columns, strips)
spare = cell.width - trial.width_needed
spare >= -1e-9 or raise "#{$cell}: needs #{trial.width_needed.round(3)} um of #{cell.width}"
row = Strips::Row.new(cell, netlist, columns, strips, space: { 0 => ((spare / 2 / 0.005 + 1e-6).floor * 0.005).round(3) })
(row.width_needed <= cell.width + 1e-9) or raise "#{$cell}: needs #{row.width_needed.round(3)} um of #{cell.width}"

# LEVELS
level = Strips::LEVELS
row.draw(row.rail_side)
n_y = Strips::Row.rail_contact_y(:n)
p_y = Strips::Row.rail_contact_y(:p)

# GEOMETRY HELPERS
node = ->(net, index = 0) { row.node(:n, net, index).x }
gate = ->(device) { row.gate(device) }
# the nearest Metal2 track at or beyond x, to the west (-1) or east (+1)
track = lambda do |x, toward|
  steps = (x - t::M2_OFFSET) / t::SITE_WIDTH
  steps = toward < 0 ? (steps + 1e-6).floor : (steps - 1e-6).ceil
  (t::M2_OFFSET + steps * t::SITE_WIDTH).round(3)
end
box = ->(layer, x1, y1, x2, y2) { cell.rect(layer, *[x1, y1, x2, y2].map { |v| cell.snap(v) }) }
half_gate = ->(device) { gate.(device).device.l / 2.0 }
poly_column = lambda do |device, y1, y2|
  g = gate.(device)
  box.(:gatpoly, g.x - half_gate.(device), [y1, y2].min, g.x + half_gate.(device), [y1, y2].max)
end
contact_half = t::CONTACT / 2
poly_pad = contact_half + t::POLY_ENCLOSURE
wire_half = t::METAL1_WIDTH / 2
via_half = t::VIA1 / 2
via_reach = via_half + t::METAL1_END
pad_reach = t::CONTACT / 2 + t::METAL1_END
bar_width = 0.13          # Gat.a
bar_half = bar_width / 2

# a poly contact whose Metal1 end enclosure points up and down, for a
# contact squeezed between two vertical straps
tall_poly_contact = lambda do |x, y|
  box.(:gatpoly, x - poly_pad, y - poly_pad, x + poly_pad, y + poly_pad)
  box.(:cont, x - contact_half, y - contact_half, x + contact_half, y + contact_half)
  box.(:metal1, x - contact_half, y - contact_half - t::METAL1_END, x + contact_half, y + contact_half + t::METAL1_END)
end

# a Via1 on a jumper's length or end at a level, with both end enclosures
# pointing along the jumper, so two such jumpers 0.43 apart keep M2.b
tall_via = lambda do |x, y|
  box.(:via1, x - via_half, y - via_half, x + via_half, y + via_half)
  box.(:metal1, x - via_half - t::VIA1_METAL1_SIDE, y - via_half - t::METAL1_END,
       x + via_half + t::VIA1_METAL1_SIDE, y + via_half + t::METAL1_END)
  box.(:metal2, x - t::METAL2_WIDTH / 2, y - via_half - t::METAL2_END, x + t::METAL2_WIDTH / 2, y + via_half + t::METAL2_END)
end

# a landing pad on a track, wide or tall, as the pin check reads it
landing = lambda do |x, y, tall: false|
  short = via_half + t::VIA1_METAL1_SIDE
  dx, dy = tall ? [short, via_reach] : [via_reach, short]
  [x - dx, y - dy, x + dx, y + dy]
end

# SUPPLIES
half = t::RAIL_WIDTH / 2.0
row.nodes[:n].select { |n| n.net == "VSS" }.each { |n| cell.strap(n.x, -half + 0.08, n_y) }
row.nodes[:p].select { |n| n.net == "VDD" }.each { |n| cell.strap(n.x, p_y, t::HEIGHT + half - 0.08) }

# SHARED GATES
%w[SN0 SN1 SN2 SN3 Y R].each { |name| poly_column.("MN_#{name}", gate.("MN_#{name}").top, gate.("MP_#{name}").bottom) }

# LOCAL SELECT
# A select inverter beside its transmission gate feeds the NMOS gate by a
# poly bar over the NMOS and the PMOS gate by a poly bar under the PMOS,
# from a poly contact on the inverter's output strap.
# channel => side of its transmission gate (+1 east)
local = { 0 => 1, 3 => -1 }
select_contact = {}
local.each do |i, toward|
  inverter = gate.("MN_SN#{i}")
  pass_n = gate.("MN_T#{i}")
  pass_p = gate.("MP_T#{i}")
  bottom = [inverter.top, pass_n.top].max + t::POLY_TO_ACTIVE
  x1, x2 = [inverter.x - toward * half_gate.("MN_SN#{i}"), pass_n.x + toward * half_gate.("MN_T#{i}")].minmax
  box.(:gatpoly, x1, bottom, x2, bottom + bar_width)
  poly_column.("MN_T#{i}", pass_n.top, bottom + bar_width)

  # the contact keeps Gat.b from the inverter's gate and Cnt.e from the pass gate's PMOS
  x = inverter.x + toward * (half_gate.("MN_SN#{i}") + t::GATPOLY_SPACE + poly_pad)
  edge = node.("A#{i}") - toward * (t::CONTACT / 2 + t::ACTIVE_ENCLOSURE)
  ((edge - x) * toward >= t::POLY_CONTACT_TO_ACTIVE + contact_half - 1e-9) or raise "#{$cell}: no room for the s#{i}_n contact"
  y = level[4]
  (pass_p.bottom - (y + bar_half) >= t::POLY_TO_ACTIVE - 1e-9) or raise "#{$cell}: the s#{i}_n poly bar meets the PMOS"
  cell.poly_contact(x, y)
  bar_left, bar_right = [x, pass_p.x + toward * half_gate.("MP_T#{i}")].minmax
  box.(:gatpoly, bar_left, y - bar_half, bar_right, y + bar_half)
  poly_column.("MP_T#{i}", y - bar_half, pass_p.bottom)
  select_contact[i] = x
end

# FAR SELECT
# The NMOS gate takes a contact on level 2 straight above it. The PMOS gate
# drops to level 3 and runs in poly to a contact in the gap between strips.
far = { 1 => %w[A1 Y], 2 => %w[A2 mux_n] }
far_contact = {}
far.each do |i, (own, other)|
  pass_n = gate.("MN_T#{i}")
  pass_p = gate.("MP_T#{i}")
  cell.poly_contact(pass_n.x, level[2])
  poly_column.("MN_T#{i}", pass_n.top, level[2])
  x = ((node.(own) + node.(other)) / 2.0).round(3)
  y = level[3]
  (y - bar_half - (level[2] + poly_pad) >= t::GATPOLY_SPACE - 1e-9) or raise "#{$cell}: the s#{i}_n bar meets the S#{i} contact"
  cell.poly_contact(x, y)
  bar_left = [x, pass_p.x - half_gate.("MP_T#{i}")].min
  bar_right = [x, pass_p.x + half_gate.("MP_T#{i}")].max
  box.(:gatpoly, bar_left, y - bar_half, bar_right, y + bar_half)
  poly_column.("MP_T#{i}", y - bar_half, pass_p.bottom)
  far_contact[i] = x
end

# SELECT INPUTS
# Each contact sits on its inverter's shared gate between the output strap
# and the other inverter's gate, with its end enclosure up and down.
# S0 and S3 take level 4, S1 and S2 level 2.
select_input = {}
{ 0 => ["s0_n", "MN_SN1", 4], 1 => ["s1_n", "MN_SN0", 2], 2 => ["s2_n", "MN_SN3", 2], 3 => ["s3_n", "MN_SN2", 4] }.each do |i, (strap, neighbour, k)|
  own = gate.("MN_SN#{i}")
  other = gate.(neighbour)
  # limits from the strap (M1.b) and from the other inverter's gate (Gat.b)
  side = node.(strap) > own.x ? 1 : -1
  strap_limit = node.(strap) - side * (wire_half + t::METAL1_SPACE + contact_half)
  gate_limit = other.x + side * (half_gate.(neighbour) + t::GATPOLY_SPACE + poly_pad)
  ((strap_limit - gate_limit) * side >= -1e-9) or raise "#{$cell}: no room for the S#{i} contact"
  x = cell.snap((strap_limit + gate_limit) / 2.0)
  tall_poly_contact.(x, level[k])
  select_input[i] = [x, k]
end

# NODES
# s1_n and s2_n at the cell ends run as plain straps. Every other node
# between the ends is crossed by a select line, so it climbs in Metal2.
%w[s1_n s2_n].each { |net| cell.strap(node.(net), n_y, p_y) }

# the mux node meets its NMOS on level 1 and its PMOS on level 5
[0, 1].each do |i|
  cell.strap(node.("mux", i), n_y, level[1])
  cell.strap(node.("mux", i), level[5], p_y)
end

# A0 and A3 climb on their own pin tracks, from level 1 to level 5. s0_n
# and s3_n climb 0.43 further out, M2.b and 0.02 from the A0 and A3 jumpers
# and from a router's Metal2 on their landings.
local.each do |i, toward|
  pin_x = track.(node.("A#{i}"), -toward)
  [["A#{i}", pin_x], ["s#{i}_n", pin_x - toward * 0.43]].each do |net, x|
    cell.strap(node.(net), n_y, level[1])
    tall_via.(x, level[1])
    tall_via.(x, level[5])
    box.(:metal2, x - t::METAL2_WIDTH / 2, level[1], x + t::METAL2_WIDTH / 2, level[5])
    # fill the notch between the contact pad and the Via1 pad beside it
    x1 = [node.(net) - pad_reach, x - via_half - t::VIA1_METAL1_SIDE].max
    x2 = [node.(net) + pad_reach, x + via_half + t::VIA1_METAL1_SIDE].min
    box.(:metal1, x1, Strips::RAIL_CONTACTS[:n][1], x2, level[1] - via_half - t::METAL1_END)
    box.(:metal1, x1, level[5] + via_half + t::METAL1_END, x2, Strips::RAIL_CONTACTS[:p][0])
  end
  cell.strap(node.("A#{i}"), level[5], p_y)
  cell.strap(node.("s#{i}_n"), level[4], p_y)
end

# A1, Y, mux_n and A2 climb from contact to contact. Their contact pads
# carry only a Via1, so each pair shares the room between the pads beside
# it for M1.d.
[%w[A1 Y], %w[mux_n A2]].each do |left, right|
  outer = row.nodes[:n].map(&:x).sort
  before = outer.select { |x| x < node.(left) - 1e-6 }.max
  after = outer.select { |x| x > node.(right) + 1e-6 }.min
  middle = (node.(left) + node.(right)) / 2.0
  spans = {
    left => [before + pad_reach + t::METAL1_SPACE, middle - t::METAL1_SPACE / 2],
    right => [middle + t::METAL1_SPACE / 2, after - pad_reach - t::METAL1_SPACE],
  }
  spans.each do |net, (x1, x2)|
    ((x2 - x1) * 0.25 >= t::METAL1_AREA - 1e-9) or raise "#{$cell}: the contact pads of #{net} fall short of M1.d"
    box.(:metal1, x1, n_y - 0.13, x2, n_y + 0.12)
    box.(:metal1, x1, p_y - 0.12, x2, p_y + 0.13)
    cell.jumper(node.(net), n_y, p_y)
  end
end

# OUTPUT STAGE
# R takes mux on level 1 and on level 4, below the level 5 line, so its
# gate also joins the two halves of mux. Its contacts keep Cnt.e from the
# wide MN_Y and MP_Y diffusion that reaches past their gate.
y_gate = gate.("MN_Y")
r_gate = gate.("MN_R")
y_diffusion = y_gate.x + half_gate.("MN_Y") + t::ACTIVE_EXTENSION
r_contact = cell.snap([r_gate.x, y_diffusion + t::POLY_CONTACT_TO_ACTIVE + contact_half].max)
cell.poly_contact(r_contact, level[1])
cell.poly_contact(r_contact, level[4])
cell.strap(r_contact, level[4], level[5])

# mux_n feeds the Y gate on level 2, from a Via1 on its jumper
cell.poly_contact(y_gate.x, level[2])
cell.via1(node.("mux_n"), level[2])
cell.wire(y_gate.x, node.("mux_n"), level[2])

# LINES
cell.wire(node.("mux", 0), node.("mux", 1), level[1])
cell.wire(node.("mux", 0), node.("mux", 1), level[5])
cell.wire(select_input[1][0], gate.("MN_T1").x, level[2])
cell.wire(gate.("MN_T2").x, select_input[2][0], level[2])
cell.wire(node.("s1_n"), far_contact[1], level[3])
cell.wire(far_contact[2], node.("s2_n"), level[3])

# PINS
# Each pin covers a Via1 landing on its own Metal2 track.
pins = {}
local.each do |i, toward|
  x = track.(node.("A#{i}"), -toward)
  pins["A#{i}"] = landing.(x, level[1], tall: true)
  x = track.(select_input[i][0], -toward)
  x1, y1, x2, y2 = landing.(x, level[4])
  pins["S#{i}"] = [[x1, select_input[i][0]].min, y1, [x2, select_input[i][0]].max, y2]
end
{ 1 => -1, 2 => 1 }.each do |i, toward|
  x = track.(gate.("MN_T#{i}").x, toward)
  pins["S#{i}"] = landing.(x, level[2])
end
# A1, A2 and Y reach from the Via1 on their jumper to the next track out
{ "A1" => -1, "A2" => 1, "Y" => 1 }.each do |net, toward|
  x = node.(net)
  cell.via1(x, level[4])
  target = track.(x, toward)
  x1, y1, x2, y2 = landing.(target, level[4])
  pins[net] = [[x1, x - via_reach].min, y1, [x2, x + via_reach].max, y2]
end
pins.each { |name, corners| cell.pin(name, *corners.map { |v| cell.snap(v) }) }

cell.write($out)
