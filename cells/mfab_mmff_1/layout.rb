require_relative "../../layout/strips"

netlist = Cdl.read($cdl, $cell)
cell = Draw::Cell.new($cell, 28)
t = Template

# PLACEMENT
columns = [
  %w[MN_MA MP_MA], %w[MN_CKB MP_CKB], %w[MN_CK MP_CK], %w[MN_CKBD MP_CKBD], %w[MN_CKD MP_CKD],
  %w[MN_MASINK MP_MASINK], ["MN2", nil], %w[MN1 MP1], %w[MN3 MP2], ["MN4", nil],
  %w[MN_MBSINK MP_MBSINK], %w[MN_MB MP_MB],
  %w[MN_PB MP_PB], %w[MN_P MP_P],
  %w[MN_PASS MP_PASS], %w[MN_HOLDB MP_HOLDB], %w[MN_HOLDA MP_HOLDA], %w[MN_FWD MP_FWD], %w[MN_Q MP_Q],
]
strips = {
  n: [
    %w[ma_n MN_MA VSS MN_CKB ckb], %w[ck MN_CK VSS MN_CKBD ckbd],
    %w[ckd MN_CKD VSS MN_MASINK ma_sink MN2 rise_mid~ MN1 pulse_n MN3 fall_mid~ MN4 mb_sink MN_MBSINK VSS MN_MB mb_n],
    %w[pb MN_PB VSS MN_P p],
    %w[D MN_PASS store MN_HOLDB hold_n~ MN_HOLDA VSS MN_FWD store_n], %w[VSS MN_Q Q],
  ],
  p: [
    %w[ma_n MP_MA VDD MP_CKB ckb], %w[ck MP_CK VDD MP_CKBD ckbd],
    %w[ckd MP_CKD VDD MP_MASINK ma_sink], %w[VDD MP1 pulse_n MP2 VDD], %w[mb_sink MP_MBSINK VDD MP_MB mb_n],
    %w[pb MP_PB VDD MP_P p],
    %w[D MP_PASS store MP_HOLDB hold_p~ MP_HOLDA VDD MP_FWD store_n], %w[VDD MP_Q Q],
  ],
}
# MN4 moves right so that both mb_sink contacts stand on one x, and three
# pairs of nodes that both carry widened pads move apart
row = Strips::Row.new(cell, netlist, columns, strips, space: { 2 => 0.04, 4 => 0.04, 9 => 0.2, 15 => 0.08 })
(row.width_needed <= cell.width + 1e-9) or raise "#{$cell}: needs #{row.width_needed.round(3)} um of #{cell.width}"

# LEVELS
# Horizontal Metal1 runs on the Metal1 tracks 2 to 6 between the diffusions.
# Every node has one contact at its rail side, so Metal1 passes over the
# devices, and Metal2 jumpers join a node's NMOS and PMOS contacts and its
# levels.
level = Strips::LEVELS
row.draw(row.rail_side)
n_y = Strips::Row.rail_contact_y(:n)
p_y = Strips::Row.rail_contact_y(:p)

# SUPPLIES
half = t::RAIL_WIDTH / 2.0
row.nodes[:n].select { |n| n.net == "VSS" }.each { |n| cell.strap(n.x, -half + 0.08, n_y) }
row.nodes[:p].select { |n| n.net == "VDD" }.each { |n| cell.strap(n.x, p_y, t::HEIGHT + half - 0.08) }

# GATES
# Each gate takes a poly contact on its net's level. A contact may stand off
# its gate where the next column is close.
split = %w[MN_PASS MP_PASS MN_HOLDB MP_HOLDB]
wires = Hash.new { |h, k| h[k] = [] }
gates = {
  "MN_MA" => [3, "MA"], "MN_CKB" => [2, "CLK"], "MN_CK" => [4, "ckb"], "MN_CKBD" => [1, "ck"],
  "MN_CKD" => [3, "ckbd"], "MN_MASINK" => [5, "ma_n"], "MN2" => [3, "ckbd"], "MN1" => [2, "CLK"],
  "MN3" => [4, "ckb"], "MN4" => [2, "ckd"], "MN_MBSINK" => [5, "mb_n"], "MN_MB" => [2, "MB"],
  "MN_PB" => [1, "p"], "MN_P" => [3, "pulse_n"],
  "MN_PASS" => [1, "p"], "MP_PASS" => [4, "pb"], "MN_HOLDB" => [2, "pb", -0.03], "MP_HOLDB" => [5, "p", -0.03],
  "MN_HOLDA" => [1, "store_n", 0.04], "MN_FWD" => [3, "store"], "MN_Q" => [1, "store_n"],
}
gates.each do |device, (k, net, shift)|
  g = row.gate(device)
  x = g.x + (shift || 0)
  y = level[k]
  cell.poly_contact(x, y)
  partner = columns.find { |c| c.include?(device) }.compact - [device]
  if split.include?(device) || partner.empty?
    # a split or lone gate reaches out to its contact
    low, high = g.side == :n ? [g.top, y] : [y, g.bottom]
    cell.rect(:gatpoly, cell.snap(g.x - g.device.l / 2), cell.snap(low), cell.snap(g.x + g.device.l / 2), cell.snap(high))
  end
  wires[[net, k]] << x
end

# shared gates run as one poly column from NMOS to PMOS
columns.each do |n, p|
  next unless n && p && !split.include?(n)
  a = row.gate(n)
  b = row.gate(p)
  cell.rect(:gatpoly, cell.snap(a.x - a.device.l / 2), cell.snap(a.top), cell.snap(a.x + a.device.l / 2), cell.snap(b.bottom))
end

# NODES
# A node joins its NMOS and PMOS contacts and the levels it feeds. Metal1 runs
# straight where no other line crosses the node, and a Metal2 jumper takes
# over where one does. A contact pad that carries only a Via1 is widened to
# 0.37 x 0.25 um for M1.d.
node_levels = {
  "ma_n" => [5], "ckb" => [4], "ck" => [1], "ckbd" => [3], "ckd" => [1], "ma_sink" => [],
  "pulse_n" => [3], "mb_sink" => [], "mb_n" => [5], "pb" => [2, 4], "p" => [1, 5],
  "D" => [3], "store" => [3], "store_n" => [1], "Q" => [3],
}
node_levels.each { |net, levels| levels.each { |k| wires[[net, k]] << row.node(:n, net).x } }

# the ckd jog over the bare fall_mid node
jog = row.node(:n, "fall_mid").x
wires[["ckd", 1]] << jog
wires[["ckd", 2]] << jog

island = 0.37

# PINS
# Each pin covers a Via1 landing with the enclosures of V1.c and V1.c1, on
# its net's wire, and counts as part of that wire.
# The third number widens a box to the left, where its Metal1 alone would
# fall short of M1.d.
pins = { "MA" => [0.72, 3], "CLK" => [2.64, 2], "MB" => [7.44, 2, 0.04], "D" => [9.84, 3, 0.04], "Q" => [12.72, 3] }
pins.each do |name, (x, k, wider)|
  y = level[k]
  # a pin beside its node's Via1 takes in the via pad, for M1.d
  node = row.nodes[:n].find { |n| n.net == name }
  left = x - 0.105 - (wider || 0)
  right = x + 0.105
  right = [right, node.x + 0.145].max if node
  left = [left, node.x - 0.145 - (wider || 0)].min if node
  cell.pin(name, *[left, y - 0.145, right, y + 0.145].map { |v| cell.snap(v) })
  wires[[name, k]] << x
end
# A router runs Metal2 along a landing's track, so a jumper near one steps
# off its node, away from the track, with its end enclosure along it.
stepped = { "mb_n" => 0.02 }
crossed = lambda do |net, x, k|
  wires.any? do |(other, j), xs|
    other != net && j == k && xs.length > 1 && xs.min - 0.41 < x && x < xs.max + 0.41
  end
end
node_levels.each do |net, levels|
  n = row.node(:n, net)
  p = row.node(:p, net)
  (n.x - p.x).abs < 1e-6 or raise "#{$cell}: the contacts of #{net} stand on different x"
  x = n.x
  free = (1..5).reject { |k| crossed.call(net, x, k) }
  if free.length == 5
    cell.strap(x, n_y, p_y)
    next
  end
  low_k = levels.min || 6
  high_k = levels.max || 0
  # NMOS side: Metal1 up through the free levels, no higher than the lowest own one
  reach = 0
  reach += 1 while reach + 1 <= [low_k, 5].min && free.include?(reach + 1)
  if reach > 0
    cell.strap(x, n_y, level[reach])
    bottom = level[reach]
  else
    bottom = n_y
    cell.rect(:metal1, *[x - island / 2, n_y - 0.13, x + island / 2, n_y + 0.12].map { |v| cell.snap(v) })
  end
  # PMOS side likewise from the top
  reach = 6
  reach -= 1 while reach - 1 >= [high_k, 1].max && free.include?(reach - 1)
  if reach < 6
    cell.strap(x, level[reach], p_y)
    top = level[reach]
  else
    top = p_y
    cell.rect(:metal1, *[x - island / 2, p_y - 0.12, x + island / 2, p_y + 0.13].map { |v| cell.snap(v) })
  end
  if top > bottom + 1e-6
    step = stepped.fetch(net, 0)
    if step.zero?
      cell.jumper(x, bottom, top)
    else
      # its ends stand on levels, away from the via stacks on the rails
      [bottom, top].each do |y|
        level.value?(y) or raise "#{$cell}: the stepped jumper of #{net} ends at a contact"
        cell.via1(x + step, y)
      end
      half = t::METAL2_WIDTH / 2
      cell.rect(:metal2, *[x + step - half, bottom - half, x + step + half, top + half].map { |v| cell.snap(v) })
    end
    levels.each { |k| cell.via1(x + step, level[k]) unless [bottom, top].include?(level[k]) }
  end
end
cell.jumper(jog, level[1], level[2])

# LINES
wires.each do |(net, k), xs|
  next if xs.length < 2
  cell.wire(xs.min, xs.max, level[k])
end

# benches probe the wire-AND node, also under a layout fault
pulse = wires[["pulse_n", 3]]
cell.label("pulse_n", ((pulse.min + pulse.max) / 2.0).round(2), level[3])

cell.write($out)
