# ROW TEMPLATE (um)
module Template
  HEIGHT = 3.36
  SITE_WIDTH = 0.48
  M1_PITCH = 0.42
  M2_OFFSET = 0.24
  RAIL_WIDTH = 0.30
  PIN_TRACKS = (2..6).to_a

  # WELLS AND IMPLANTS
  WELL_BOTTOM = 1.36
  WELL_TOP = HEIGHT + 0.31
  NWELL_OVERHANG = 0.24
  PSD_OVERHANG = 0.08

  # ACTIVE WINDOWS
  # a contact at a window's outer edge still keeps its Metal1 0.18 from the rail
  NMOS_BOTTOM = 0.31
  NMOS_TOP = 1.05
  PMOS_BOTTOM = 1.67
  PMOS_TOP = 3.05
  ACTIVE_EDGE = 0.105
  METAL1_EDGE = 0.09        # every Metal1 but the rails
  GATPOLY_EDGE = 0.09

  # KIT RULES USED BY THE SCRIPTS
  GATE_EXTENSION = 0.18     # Gat.c
  CONTACT = 0.16            # Cnt.a
  CONTACT_SPACE = 0.18      # Cnt.b
  ACTIVE_ENCLOSURE = 0.07   # Cnt.c
  POLY_ENCLOSURE = 0.07     # Cnt.d
  CONTACT_TO_GATE = 0.11    # Cnt.f
  POLY_CONTACT_TO_ACTIVE = 0.14   # Cnt.e
  GATPOLY_SPACE = 0.18      # Gat.b
  POLY_TO_ACTIVE = 0.07     # Gat.d
  ACTIVE_SPACE = 0.21       # Act.b
  ACTIVE_EXTENSION = 0.23   # Act.c
  METAL1_WIDTH = 0.16       # M1.a
  METAL1_SPACE = 0.18       # M1.b
  METAL1_AREA = 0.09        # M1.d
  METAL1_END = 0.05         # M1.c1
  VIA1 = 0.19               # V1.a
  VIA1_METAL1_SIDE = 0.01   # V1.c
  METAL2_WIDTH = 0.20       # M2.a
  METAL2_END = 0.05         # M2.c1
  METAL2_AREA = 0.144       # M2.d
end
