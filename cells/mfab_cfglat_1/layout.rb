require_relative "../../layout/strips"

netlist = Cdl.read($cdl, $cell)
cell = Draw::Cell.new($cell, 11)
t = Template

# PLACEMENT
columns = [
  %w[MN_PASS MP_PASS], %w[MN_FBB MP_FBB], %w[MN_FBA MP_FBA], %w[MN_GN MP_GN],
  %w[MN_FWD MP_FWD], %w[MN_Q MP_Q], %w[MN_QN MP_QN],
]
strips = {
  n: [%w[D MN_PASS store MN_FBB hold_n~ MN_FBA VSS MN_GN g_n], %w[store_n MN_FWD VSS MN_Q Q], %w[VSS MN_QN QN]],
  p: [%w[D MP_PASS store MP_FBB hold_p~ MP_FBA VDD MP_GN g_n], %w[store_n MP_FWD VDD MP_Q Q], %w[VDD MP_QN QN]],
}
# Poly contacts stand off their gates around the bare hold node, and two
# columns move right for them: FBB so that its level 1 contact keeps Gat.b
# to the PASS contact on level 2 across the corner, and GN so that the FBA
# contact keeps Cnt.e and Gat.d to the wider GN PMOS.
row = Strips::Row.new(cell, netlist, columns, strips, space: { 1 => 0.02, 3 => 0.10 })
(row.width_needed <= cell.width + 1e-9) or raise "#{$cell}: needs #{row.width_needed.round(3)} um of #{cell.width}"

# LEVELS
# Horizontal Metal1 runs on the Metal1 tracks 2 to 6. The nodes of the latch
# strip take one contact at their rail side, so the levels pass over them.
level = Strips::LEVELS
track = ->(i) { (t::M2_OFFSET + i * t::SITE_WIDTH).round(3) }
latch_end = row.node(:n, "g_n").x
pads = row.draw(row.rail_side { |n| n.x <= latch_end + 1e-9 })
n_y = Strips::Row.rail_contact_y(:n)
p_y = Strips::Row.rail_contact_y(:p)
snap = ->(values) { values.map { |v| cell.snap(v) } }

# SUPPLIES
half = t::RAIL_WIDTH / 2.0
pads.each do |(side, net, _), pad|
  y = ((pad[1] + pad[3]) / 2.0).round(3)
  cell.strap((pad[0] + pad[2]) / 2.0, -half + 0.08, y) if side == :n && net == "VSS"
  cell.strap((pad[0] + pad[2]) / 2.0, y, t::HEIGHT + half - 0.08) if side == :p && net == "VDD"
end

# GATES
pass = row.gate("MN_PASS").x
fbb = row.gate("MN_FBB").x
fba = row.gate("MN_FBA").x
gn = row.gate("MN_GN").x
fwd = row.gate("MN_FWD").x
q = row.gate("MN_Q").x
qn_gate = row.gate("MN_QN").x
lengths = netlist.devices.map(&:l).uniq
lengths.length == 1 or raise "#{$cell}: the poly columns need one gate length"
l = lengths.first
poly = ->(x, y1, y2) { cell.rect(:gatpoly, *snap.call([x - l / 2, [y1, y2].min, x + l / 2, [y1, y2].max])) }
pad_half = t::CONTACT / 2 + t::POLY_ENCLOSURE
n_top = ->(name) { row.gate(name).top }
p_bottom = ->(name) { row.gate(name).bottom }

# shared gates run as one poly column from NMOS to PMOS
%w[FBA GN FWD Q QN].each { |name| poly.call(row.gate("MN_#{name}").x, n_top.call("MN_#{name}"), p_bottom.call("MP_#{name}")) }

# The FBB contacts stand as far right as Gat.b to the FBA column allows,
# and the FBA contact at Gat.b right of the FBB column.
fbb_x = cell.snap(fba - l / 2 - t::GATPOLY_SPACE - pad_half)
(fbb_x - pad_half - (pass + l / 2) >= t::GATPOLY_SPACE - 1e-9 &&
  (fba - l / 2) - (fbb_x + pad_half) >= t::GATPOLY_SPACE - 1e-9) or raise "#{$cell}: no room for the FBB contacts"
fba_x = cell.snap(fbb + l / 2 + t::GATPOLY_SPACE + pad_half)

# G reaches the PASS NMOS on level 2. Its Metal1 takes the end enclosure
# up and down, so it keeps M1.b to the D strap at the side edge.
poly.call(pass, n_top.call("MN_PASS"), level[2])
cell.rect(:gatpoly, *snap.call([pass - pad_half, level[2] - pad_half, pass + pad_half, level[2] + pad_half]))
cell.rect(:cont, *snap.call([pass - t::CONTACT / 2, level[2] - t::CONTACT / 2, pass + t::CONTACT / 2, level[2] + t::CONTACT / 2]))
cell.rect(:metal1, *snap.call([pass - t::CONTACT / 2, level[2] - t::CONTACT / 2 - t::METAL1_END,
                               pass + t::CONTACT / 2, level[2] + t::CONTACT / 2 + t::METAL1_END]))

# g_n crosses G in poly: the PASS PMOS gate and the FBB NMOS gate meet in a
# bar between level 2 and level 4, under the store jumper.
bar = [level[2] + pad_half + t::GATPOLY_SPACE, level[4] - pad_half - t::GATPOLY_SPACE]
(bar[1] - bar[0] >= 0.13 - 1e-9) or raise "#{$cell}: no room for the g_n poly bar"
poly.call(pass, bar[0], p_bottom.call("MP_PASS"))
poly.call(fbb, n_top.call("MN_FBB"), bar[1])
cell.rect(:gatpoly, *snap.call([pass - l / 2, bar[0], fbb + l / 2, bar[1]]))
cell.poly_contact(fbb_x, level[1])

# G reaches the FBB PMOS on level 4
poly.call(fbb, level[4], p_bottom.call("MP_FBB"))
cell.poly_contact(fbb_x, level[4])

cell.poly_contact(fba_x, level[5])
# G joins its wires on levels 2 and 4 through the GN gate, as g_n and store
# hold levels 1 and 3 between them
cell.poly_contact(gn, level[2])
cell.poly_contact(gn, level[4])
cell.poly_contact(fwd, level[3])
cell.poly_contact(q, level[2])

# NODES
store = row.node(:n, "store")
g_n = row.node(:n, "g_n")
store_n = row.node(:n, "store_n")
q_node = row.node(:n, "Q")
qn = row.node(:n, "QN")
# The store jumper stands on the Metal2 track left of its node, so that it
# keeps M2.b from the landings of D and G on the tracks beside it.
store_x = track.call(((store.x - t::M2_OFFSET) / t::SITE_WIDTH).floor)
island = 0.37
via_half = t::VIA1 / 2 + t::METAL1_END
centre = ->(pad) { ((pad[1] + pad[3]) / 2.0).round(3) }

# store: an island on the NMOS contact, a strap from the PMOS contact down
# to level 5, and a jumper that also feeds level 3
n_pad = pads[[:n, "store", 0]]
left = [n_pad[0], store_x - via_half].min
cell.rect(:metal1, *snap.call([left, n_y - 0.13, left + island, n_y + 0.12]))
(left + island >= [n_pad[2], store_x + via_half].max - 1e-9) or raise "#{$cell}: the store island misses its pads"
cell.strap(store.x, level[5], p_y)
cell.via1(store_x, n_y, metal2: :sideways)
cell.via1(store_x, level[3])
cell.via1(store_x, level[5])
cell.rect(:metal2, *snap.call([store_x - t::METAL2_WIDTH / 2, n_y, store_x + t::METAL2_WIDTH / 2, level[5]]))

# g_n: a strap from the NMOS contact up to level 1, and a jumper to an
# island on the PMOS contact, as level 5 passes between
cell.strap(g_n.x, n_y, level[1])
cell.rect(:metal1, *snap.call([g_n.x - island / 2, p_y - 0.12, g_n.x + island / 2, p_y + 0.13]))
cell.via1(g_n.x, level[1])
cell.via1(g_n.x, p_y, metal2: :sideways)
cell.rect(:metal2, *snap.call([g_n.x - t::METAL2_WIDTH / 2, level[1], g_n.x + t::METAL2_WIDTH / 2, p_y]))

# store_n: straps from both contacts to levels 2 and 5, joined by a jumper
# over level 3
store_n_n = pads[[:n, "store_n", 0]]
store_n_p = pads[[:p, "store_n", 0]]
cell.strap(store_n.x, centre.call(store_n_n), level[2])
cell.strap(store_n.x, level[5], centre.call(store_n_p))
cell.via1(store_n.x, level[2])
cell.via1(store_n.x, level[5])
cell.rect(:metal2, *snap.call([store_n.x - t::METAL2_WIDTH / 2, level[2], store_n.x + t::METAL2_WIDTH / 2, level[5]]))

# Q: a jumper from the NMOS contacts up to the PMOS contacts, which reach
# down to level 4, as store passes on level 3
q_n = pads[[:n, "Q", 0]]
q_p = pads[[:p, "Q", 0]]
(q_p[1] <= level[4] + 1e-9) or raise "#{$cell}: the Q PMOS contacts stop above level 4"
cell.jumper(q_node.x, centre.call(q_n), level[4])

# QN: one strap over both contact columns
qn_n = pads[[:n, "QN", 0]]
qn_p = pads[[:p, "QN", 0]]
cell.strap(qn.x, qn_n[1] + t::METAL1_WIDTH / 2, qn_p[3] - t::METAL1_WIDTH / 2)

# The store contact of MN_QN stands left of its gate at M1.b to the QN
# strap, on a poly pad that overlaps the gate.
qn_contact = cell.snap(qn.x - t::METAL1_WIDTH / 2 - t::METAL1_SPACE - t::CONTACT / 2 - t::METAL1_END)
(qn_contact + pad_half >= qn_gate - l / 2 - 1e-9) or raise "#{$cell}: the QN contact leaves its gate"
cell.poly_contact(qn_contact, level[3])

# LINES
cell.wire(fbb_x, g_n.x, level[1])
cell.wire(pass, gn, level[2])
cell.wire(store_n.x, q, level[2])
cell.wire(store_x, qn_contact, level[3])
cell.wire(fbb_x, gn, level[4])
cell.wire(fba_x, store_n.x, level[5])

# PINS
# Each pin covers a Via1 landing with the enclosures of V1.c and V1.c1.
landing = t::VIA1 / 2 + t::VIA1_METAL1_SIDE
d_x = track.call(0)
d_pad_n = pads[[:n, "D", 0]]
d_pad_p = pads[[:p, "D", 0]]
edge = t::METAL1_EDGE
cell.rect(:metal1, *snap.call([edge, d_pad_n[1], edge + t::METAL1_WIDTH, d_pad_p[3]]))
cell.pin("D", *snap.call([d_x - landing, level[4] - via_half, d_x + landing, level[4] + via_half]))

g_x = track.call(2)
cell.pin("G", *snap.call([g_x - via_half, level[2] - landing, g_x + via_half, level[2] + landing]))

# Q lands on level 4 at the track left of its jumper, and the pin takes in
# the jumper's Via1 pad
q_x = track.call(((q_node.x - t::M2_OFFSET) / t::SITE_WIDTH).floor)
cell.pin("Q", *snap.call([q_x - landing, level[4] - via_half, q_node.x + via_half, level[4] + via_half]))

# QN lands on level 2 on the tracks either side of its strap. Higher up,
# the contacts of the wide VDD node beside it stand too close to the left one.
qn_x = track.call(((qn.x - t::M2_OFFSET) / t::SITE_WIDTH).floor)
(qn_x + t::SITE_WIDTH + landing <= cell.width - edge + 1e-9) or raise "#{$cell}: the QN pin passes the side edge"
cell.pin("QN", *snap.call([qn_x - landing, level[2] - via_half, qn_x + t::SITE_WIDTH + landing, level[2] + via_half]))

cell.write($out)
