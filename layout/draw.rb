# DRAWING HELPERS
require_relative "../template/template"
require_relative "cdl"

module Draw
  LAYERS = {
    activ: [1, 0], gatpoly: [5, 0], cont: [6, 0], metal1: [8, 0],
    metal1_pin: [8, 2], metal1_text: [8, 25], psd: [14, 0], nwell: [31, 0],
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

    def write(path)
      @layout.write(path)
    end
  end
end
