# DRAWING HELPERS
require_relative "../template/template"
require_relative "cdl"

module Draw
  LAYERS = {
    activ: [1, 0], gatpoly: [5, 0], cont: [6, 0], metal1: [8, 0],
    metal1_pin: [8, 2], metal1_text: [8, 25], via1: [19, 0], metal2: [10, 0],
    psd: [14, 0], nwell: [31, 0],
    boundary: [189, 4],
  }

  class Cell
    attr_reader :layout, :cell, :width

    def initialize(name, sites)
      @layout = RBA::Layout.new
      @layout.dbu = 0.001
      @cell = @layout.create_cell(name)
      @width = (sites * Template::SITE_WIDTH).round(3)
      @index = {}
      LAYERS.each { |key, (layer, datatype)| @index[key] = @layout.layer(layer, datatype) }
      frame
    end

    def rect(layer, x1, y1, x2, y2)
      (x2 > x1 && y2 > y1) or raise "#{@cell.name}: empty #{layer} box #{[x1, y1, x2, y2].inspect}"
      @cell.shapes(@index[layer]).insert(RBA::DBox.new(x1, y1, x2, y2))
    end

    def pin(name, x1, y1, x2, y2)
      rect(:metal1, x1, y1, x2, y2)
      rect(:metal1_pin, x1, y1, x2, y2)
      @cell.shapes(@index[:metal1_text]).insert(RBA::DText.new(name, (x1 + x2) / 2.0, (y1 + y2) / 2.0))
    end

    # rails, wells and boundary shared by every cell
    def frame
      half = Template::RAIL_WIDTH / 2.0
      h = Template::HEIGHT
      rect(:boundary, 0, 0, @width, h)
      pin("VSS", 0, -half, @width, half)
      pin("VDD", 0, h - half, @width, h + half)
      rect(:nwell, -Template::NWELL_OVERHANG, Template::WELL_BOTTOM,
           @width + Template::NWELL_OVERHANG, Template::WELL_TOP)
      psd_band
    end

    # the tap cuts its own band around the well tie, so it draws the band itself
    def psd_band(hole = nil)
      region = RBA::Region.new(RBA::Box.new(um(-Template::PSD_OVERHANG), um(Template::WELL_BOTTOM),
                                            um(@width + Template::PSD_OVERHANG), um(Template::WELL_TOP)))
      region -= RBA::Region.new(RBA::Box.new(*hole.map { |v| um(v) })) if hole
      @cell.shapes(@index[:psd]).clear
      @cell.shapes(@index[:psd]).insert(region)
    end

    def snap(value)
      ((value / 0.005).round * 0.005).round(3)
    end

    def um(value)
      (value * 1000).round
    end

    # contacts on a column, centred, as many as fit
    def contacts(x, y1, y2)
      c = Template::CONTACT
      pitch = c + Template::CONTACT_SPACE
      count = ((y2 - y1 - c) / pitch).floor + 1
      count >= 1 or raise "#{@cell.name}: no room for a contact between #{y1} and #{y2}"
      start = snap((y1 + y2 - (count - 1) * pitch - c) / 2.0)
      count.times.map do |i|
        y = (start + i * pitch).round(3)
        rect(:cont, x - c / 2, y, x + c / 2, y + c)
        [y, y + c]
      end
    end

    # POLY CONTACT
    # The Metal1 enclosure ends point left and right, so the pad is no taller
    # than a wire on the same level.
    def poly_contact(x, y)
      t = Template
      c = t::CONTACT / 2
      pad = c + t::POLY_ENCLOSURE
      rect(:gatpoly, snap(x - pad), snap(y - pad), snap(x + pad), snap(y + pad))
      rect(:cont, snap(x - c), snap(y - c), snap(x + c), snap(y + c))
      rect(:metal1, snap(x - c - t::METAL1_END), snap(y - c), snap(x + c + t::METAL1_END), snap(y + c))
    end

    # VIA1 WITH ITS PADS
    # The Metal1 end enclosure points sideways, as Metal1 runs horizontally.
    # Metal2 takes its end enclosure along the jumper, or sideways at a
    # jumper's end, so the end keeps 0.21 from the Metal2 of a supply via
    # stack on the rail.
    def via1(x, y, metal2: :along)
      t = Template
      v = t::VIA1 / 2
      rect(:via1, snap(x - v), snap(y - v), snap(x + v), snap(y + v))
      rect(:metal1, snap(x - v - t::METAL1_END), snap(y - v - t::VIA1_METAL1_SIDE),
           snap(x + v + t::METAL1_END), snap(y + v + t::VIA1_METAL1_SIDE))
      along = metal2 == :along
      rect(:metal2, snap(x - (along ? t::METAL2_WIDTH / 2 : v + t::METAL2_END)),
           snap(y - (along ? v + t::METAL2_END : t::METAL2_WIDTH / 2)),
           snap(x + (along ? t::METAL2_WIDTH / 2 : v + t::METAL2_END)),
           snap(y + (along ? v + t::METAL2_END : t::METAL2_WIDTH / 2)))
    end

    # vertical Metal2 from one Via1 to another, widened on a short jog for M2.d
    def jumper(x, y1, y2)
      t = Template
      low, high = [y1, y2].minmax
      via1(x, low, metal2: :sideways)
      via1(x, high, metal2: :sideways)
      length = high - low + t::METAL2_WIDTH
      half = [t::METAL2_WIDTH, (t::METAL2_AREA / length / 0.01).ceil * 0.01].max / 2
      rect(:metal2, snap(x - half), snap(low - t::METAL2_WIDTH / 2), snap(x + half), snap(high + t::METAL2_WIDTH / 2))
    end

    # horizontal Metal1 wire on a level
    def wire(x1, x2, y)
      low, high = [x1, x2].minmax
      half = Template::METAL1_WIDTH / 2
      rect(:metal1, snap(low - half), snap(y - half), snap(high + half), snap(y + half))
    end

    # vertical Metal1 wire
    def strap(x, y1, y2)
      low, high = [y1, y2].minmax
      half = Template::METAL1_WIDTH / 2
      rect(:metal1, snap(x - half), snap(low - half), snap(x + half), snap(high + half))
    end

    def label(name, x, y)
      @cell.shapes(@index[:metal1_text]).insert(RBA::DText.new(name, x, y))
    end

    def write(path)
      @layout.write(path)
    end
  end
end
