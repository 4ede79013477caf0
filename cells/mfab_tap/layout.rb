require_relative "../../layout/draw"

Cdl.read($cdl, $cell).devices.empty? or raise "#{$cell}: a tap holds no devices"
cell = Draw::Cell.new($cell, 2)
t = Template
c = t::CONTACT
x = cell.width / 2.0
half = t::RAIL_WIDTH / 2.0

# WELL TIE
# N+ inside the pSD band, so the band is cut 0.03 around it (pSD.d1)
well = [x - 0.18, 1.80, x + 0.18, 2.60]
cell.rect(:activ, *well)
cell.psd_band([well[0] - 0.03, well[1] - 0.03, well[2] + 0.03, well[3] + 0.03])
rows = cell.contacts(x, well[1] + t::ACTIVE_ENCLOSURE, well[3] - t::ACTIVE_ENCLOSURE)
cell.rect(:metal1, x - c / 2, rows.first[0] - t::METAL1_END, x + c / 2, t::HEIGHT + half)

# SUBSTRATE TIE
# its pSD keeps 0.16 from the sides and the VSS edge, so two taps side by side or
# mirrored about VSS stay 0.32 apart (pSD.b) and a neighbour's NMOS 0.265 (pSD.d)
substrate = [x - 0.18, 0.30, x + 0.18, 1.00]
cell.rect(:activ, *substrate)
cell.rect(:psd, 0.16, 0.16, cell.width - 0.16, 1.04)
rows = cell.contacts(x, substrate[1] + t::ACTIVE_ENCLOSURE, substrate[3] - t::ACTIVE_ENCLOSURE)
cell.rect(:metal1, x - c / 2, -half, x + c / 2, rows.last[1] + t::METAL1_END)

cell.write($out)
