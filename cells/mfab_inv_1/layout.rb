require_relative "../../layout/draw"

netlist = Cdl.read($cdl, $cell)
nmos = netlist.devices.find { |d| d.model == "sg13_lv_nmos" } or raise "#{$cell}: no NMOS"
pmos = netlist.devices.find { |d| d.model == "sg13_lv_pmos" } or raise "#{$cell}: no PMOS"
[nmos, pmos].each { |d| (d.ng == 1 && d.m == 1) or raise "#{$cell}: #{d.name} must be one finger" }
nmos.w <= Template::NMOS_TOP - Template::NMOS_BOTTOM or raise "#{$cell}: NMOS wider than its window"
pmos.w <= Template::PMOS_TOP - Template::PMOS_BOTTOM or raise "#{$cell}: PMOS wider than its window"
nmos.l == pmos.l or raise "#{$cell}: one gate needs one length"

cell = Draw::Cell.new($cell, 3)
t = Template
c = t::CONTACT
length = nmos.l

# COLUMNS
source_x = 0.62
gate_left = (source_x + c / 2 + t::CONTACT_TO_GATE).round(3)
gate_right = (gate_left + length).round(3)
drain_x = (gate_right + t::CONTACT_TO_GATE + c / 2).round(3)
active_left = (source_x - c / 2 - t::ACTIVE_ENCLOSURE).round(3)
active_right = (drain_x + c / 2 + t::ACTIVE_ENCLOSURE).round(3)

# ACTIVE
n_bottom = (t::NMOS_TOP - nmos.w).round(3)
p_top = (t::PMOS_BOTTOM + pmos.w).round(3)
cell.rect(:activ, active_left, n_bottom, active_right, t::NMOS_TOP)
cell.rect(:activ, active_left, t::PMOS_BOTTOM, active_right, p_top)

# GATE AND INPUT CONTACT
gap = (t::NMOS_TOP + t::PMOS_BOTTOM) / 2.0
pad_x = 0.24
pad = c / 2 + t::POLY_ENCLOSURE
cell.rect(:gatpoly, gate_left, n_bottom - t::GATE_EXTENSION, gate_right, p_top + t::GATE_EXTENSION)
cell.rect(:gatpoly, pad_x - pad, gap - pad, gate_right, gap + pad)
cell.rect(:cont, pad_x - c / 2, gap - c / 2, pad_x + c / 2, gap + c / 2)
cell.pin("A", 0.13, 0.69, 0.35, 2.67)

# DIFFUSION CONTACTS
enclosure = t::ACTIVE_ENCLOSURE
n_rows = [source_x, drain_x].map { |x| cell.contacts(x, n_bottom + enclosure, t::NMOS_TOP - enclosure) }.first
p_rows = [source_x, drain_x].map { |x| cell.contacts(x, t::PMOS_BOTTOM + enclosure, p_top - enclosure) }.first

# SOURCES TO RAILS
half = t::RAIL_WIDTH / 2.0
cell.rect(:metal1, source_x - c / 2, -half, source_x + c / 2, n_rows.last[1] + t::METAL1_END)
cell.rect(:metal1, source_x - c / 2, p_rows.first[0] - t::METAL1_END, source_x + c / 2, t::HEIGHT + half)

# OUTPUT
cell.pin("Y", drain_x - c / 2, n_rows.first[0] - t::METAL1_END, 1.31, p_rows.last[1] + t::METAL1_END)

cell.write($out)
