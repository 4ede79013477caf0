# DIFFUSION STRIPS
# A cell is a row of gate columns. A column holds an NMOS gate, a PMOS gate or
# both, and a strip of diffusion joins neighbouring gates of one side through
# nodes. A node is contacted, or left bare ("net~") inside a series stack.
require_relative "draw"

module Strips
  # horizontal Metal1 levels between the diffusions, on Metal1 tracks 2 to 6
  LEVELS = Template::PIN_TRACKS.each_with_index.to_h { |track, k| [k + 1, (track * Template::M1_PITCH).round(3)] }

  # a contact column at the rail side of a node, one contact high
  RAIL_CONTACTS = {
    n: [Template::NMOS_BOTTOM + Template::ACTIVE_ENCLOSURE,
        Template::NMOS_BOTTOM + Template::ACTIVE_ENCLOSURE + Template::CONTACT],
    p: [Template::PMOS_TOP - Template::ACTIVE_ENCLOSURE - Template::CONTACT,
        Template::PMOS_TOP - Template::ACTIVE_ENCLOSURE],
  }.freeze

  Node = Struct.new(:side, :net, :x, :contacted, :bottom, :top)
  Gate = Struct.new(:side, :device, :x, :bottom, :top)

  class Row
    attr_reader :nodes, :gates, :column_x

    # columns: [[nmos or nil, pmos or nil], ...] from left to right, by device name
    # strips: {n: [[net, device, net, ...], ...], p: [...]}
    # space: {column index => extra um before that column}
    def initialize(cell, netlist, columns, strips, space: {})
      @cell = cell
      @name = cell.cell.name
      @devices = netlist.devices.to_h { |d| [d.name, d] }
      @columns = columns
      @strips = strips
      @space = space
      check
      place
      build
    end

    # right edge of the last active, plus the side-edge rule
    def width_needed
      right = @nodes.values.flatten.map { |n| n.x + end_reach }.max
      right + Template::ACTIVE_EDGE
    end

    def gate(name)
      @gates.values.find { |g| g.device.name == name } or raise "#{@name}: #{name} is not placed"
    end

    def node(side, net, index = 0)
      found = @nodes[side].select { |n| n.net == net }
      found[index] or raise "#{@name}: no #{side} node #{net} (#{index})"
    end

    # One contact at the rail side of every contacted node that the block
    # keeps (every node without one), so the levels pass over the devices,
    # in the form that draw takes.
    def rail_side(&keep)
      contacts = {}
      @nodes.each do |side, list|
        list.each_with_index do |n, i|
          next unless n.contacted && (keep.nil? || keep.call(n))
          index = list[0...i].count { |m| m.net == n.net }
          contacts[[side, n.net, index]] = RAIL_CONTACTS[side]
        end
      end
      contacts
    end

    # y of the middle of a rail side contact
    def self.rail_contact_y(side)
      (RAIL_CONTACTS[side].sum / 2.0).round(3)
    end

    # ACTIVE, GATES AND CONTACTS
    # contacts: {[side, net, index] => [y1, y2]} limits a node's contact column
    def draw(contacts = {})
      t = Template
      # A wider device keeps its full width for Act.c (0.23) past its gate
      # where its neighbour is narrower.
      @strips.each do |side, list|
        list.each do |strip|
          gates = strip.each_slice(2).map { |_, name| name }.compact.map { |name| gate(name) }
          gates.each_with_index do |g, i|
            half = g.device.l / 2.0
            left = if i == 0
                     g.x - pitch(g, nil) - end_reach
                   else
                     edge_between(gates[i - 1], g, g.x - half - t::ACTIVE_EXTENSION)
                   end
            right = if i == gates.length - 1
                      g.x + pitch(g, nil) + end_reach
                    else
                      edge_between(gates[i + 1], g, g.x + half + t::ACTIVE_EXTENSION)
                    end
            @cell.rect(:activ, outward(left, -1), g.bottom, outward(right, +1), g.top)
          end
        end
      end
      @gates.each_value do |g|
        half = g.device.l / 2.0
        @cell.rect(:gatpoly, (g.x - half).round(3), (g.bottom - t::GATE_EXTENSION).round(3),
                   (g.x + half).round(3), (g.top + t::GATE_EXTENSION).round(3))
      end
      pads = {}
      @nodes.each do |side, list|
        list.each_with_index do |n, i|
          next unless n.contacted
          index = list[0...i].count { |m| m.net == n.net }
          y1, y2 = contacts.fetch([side, n.net, index], [n.bottom + t::ACTIVE_ENCLOSURE, n.top - t::ACTIVE_ENCLOSURE])
          (y1 >= n.bottom + t::ACTIVE_ENCLOSURE - 1e-9 && y2 <= n.top - t::ACTIVE_ENCLOSURE + 1e-9) or
            raise "#{@name}: contacts of #{side} #{n.net} leave the diffusion"
          rows = @cell.contacts(n.x, y1, y2)
          # end enclosure to the sides, so the pad is no taller than its contacts
          c = t::CONTACT / 2 + t::METAL1_END
          pad = [n.x - c, rows.first[0], n.x + c, rows.last[1]].map { |v| v.round(3) }
          @cell.rect(:metal1, *pad)
          pads[[side, n.net, index]] = pad
        end
      end
      pads
    end

    private

    # where the active of gate g stops towards its neighbour: at the middle
    # when both are as wide, else the wider one reaches past the middle
    def edge_between(neighbour, g, reach)
      middle = (neighbour.x + g.x) / 2.0
      return middle if (neighbour.bottom - g.bottom).abs < 1e-9 && (neighbour.top - g.top).abs < 1e-9
      wider = (g.top - g.bottom) > (neighbour.top - neighbour.bottom)
      return middle unless wider
      g.x < neighbour.x ? [middle, reach].max : [middle, reach].min
    end

    # onto the 5 nm grid, away from the gate
    def outward(value, direction)
      steps = value / 0.005
      steps = direction > 0 ? (steps - 1e-6).ceil : (steps + 1e-6).floor
      (steps * 0.005).round(3)
    end

    # centre of a gate to centre of its end contact, from the longest gate of
    # its column, so the NMOS and PMOS ends of one column line up
    def pitch(gate, _other)
      column_length(gate.device.name) / 2.0 + Template::CONTACT_TO_GATE + Template::CONTACT / 2
    end

    def column_length(name)
      @columns.find { |c| c.include?(name) }.compact.map { |n| @devices[n].l }.max
    end

    # centre of an end contact to the edge of its active
    def end_reach
      Template::CONTACT / 2 + Template::ACTIVE_ENCLOSURE
    end

    def check
      named = @columns.flatten.compact
      named.uniq.length == named.length or raise "#{@name}: a device stands in two columns"
      @columns.each do |n, p|
        (n.nil? || @devices[n]&.model == "sg13_lv_nmos") or raise "#{@name}: #{n} is no NMOS of the netlist"
        (p.nil? || @devices[p]&.model == "sg13_lv_pmos") or raise "#{@name}: #{p} is no PMOS of the netlist"
      end
      placed = []
      @strips.each do |side, list|
        list.each do |strip|
          (strip.length.odd? && strip.length >= 3) or raise "#{@name}: strip #{strip.inspect} is not net, device, net"
          [strip.first, strip.last].each { |net| net.end_with?("~") and raise "#{@name}: strip end #{net} must be contacted" }
          strip.each_with_index do |item, i|
            next unless i.odd?
            d = @devices[item] or raise "#{@name}: no device #{item} in the netlist"
            (d.ng == 1 && d.m == 1) or raise "#{@name}: #{item} must be one finger"
            ends = [strip[i - 1], strip[i + 1]].map { |net| net.chomp("~") }
            ends.sort == [d.drain, d.source].sort or
              raise "#{@name}: #{item} joins #{d.drain} and #{d.source}, not #{ends.join(' and ')}"
            column = @columns.index { |c| c.include?(item) } or raise "#{@name}: #{item} has no column"
            @columns[column][side == :n ? 0 : 1] == item or raise "#{@name}: #{item} is on the wrong side of its column"
            placed << item
          end
        end
        # strips of one side follow each other from left to right
        spans = list.map { |s| s.values_at(*(1...s.length).step(2)).map { |g| @columns.index { |c| c.include?(g) } } }
        spans.each { |cols| cols == cols.sort or raise "#{@name}: a #{side} strip runs backwards" }
        spans.sort_by(&:first).each_cons(2) do |a, b|
          a.last < b.first or raise "#{@name}: #{side} strips overlap"
        end
      end
      placed.sort == named.sort or raise "#{@name}: columns and strips name different devices"
    end

    # PLACEMENT
    # Each column goes as far left as its rules allow: the pitch to the gate
    # before it in its strip (contacted or bare), a strip break after the last
    # gate of the strip before it on the same side, poly spacing to the column
    # before, and the side edge for a strip that starts the cell.
    def place
      t = Template
      before = {}
      first = {}
      @strips.each do |side, list|
        list.sort_by { |s| @columns.index { |c| c.include?(s[1]) } }.each_with_index do |strip, k|
          gates = strip.values_at(*(1...strip.length).step(2))
          gates.each_with_index do |g, i|
            before[g] = i == 0 ? nil : [gates[i - 1], strip[2 * i]]
          end
          first[strip[1]] = k == 0 ? nil : list.sort_by { |s| @columns.index { |c| c.include?(s[1]) } }[k - 1][-2]
        end
      end

      @column_x = []
      x_of = {}
      @columns.each_with_index do |column, i|
        names = column.compact
        lengths = names.map { |name| @devices[name].l }
        x = 0
        names.each do |name|
          l = @devices[name].l
          if before[name]
            previous, net = before[name]
            lp = @devices[previous].l
            step = if net.end_with?("~")
                     (l + lp) / 2.0 + t::GATPOLY_SPACE
                   else
                     (l + lp) / 2.0 + 2 * t::CONTACT_TO_GATE + t::CONTACT
                   end
            x = [x, x_of[previous] + step].max
          elsif first[name]
            previous = first[name]
            lp = column_length(previous)
            reach = t::CONTACT_TO_GATE + t::CONTACT + t::ACTIVE_ENCLOSURE
            x = [x, x_of[previous] + (column_length(name) + lp) / 2.0 + 2 * reach + t::ACTIVE_SPACE].max
          else
            x = [x, t::ACTIVE_EDGE + t::ACTIVE_ENCLOSURE + t::CONTACT + t::CONTACT_TO_GATE + column_length(name) / 2.0].max
          end
        end
        if i > 0
          lp = @columns[i - 1].compact.map { |name| @devices[name].l }.max
          x = [x, @column_x[i - 1] + (lengths.max + lp) / 2.0 + t::GATPOLY_SPACE].max
        end
        x = snap(x + @space.fetch(i, 0))
        @column_x << x
        names.each { |name| x_of[name] = x }
      end
      @x_of = x_of
    end

    def snap(value)
      ((value / 0.005 - 1e-6).ceil * 0.005).round(3)
    end

    def build
      @gates = {}
      @nodes = { n: [], p: [] }
      @strips.each do |side, list|
        list.each do |strip|
          strip.each_with_index do |item, i|
            next unless i.odd?
            d = @devices[item]
            bottom, top = span(side, d.w)
            @gates[item] = Gate.new(side, d, @x_of[item], bottom, top)
          end
          strip.each_with_index do |item, i|
            next if i.odd?
            neighbours = [i > 0 ? strip[i - 1] : nil, i < strip.length - 1 ? strip[i + 1] : nil].compact.map { |n| @gates[n] }
            x = if neighbours.length == 2
                  (neighbours[0].x + neighbours[0].device.l / 2 + neighbours[1].x - neighbours[1].device.l / 2) / 2.0
                elsif i == 0
                  neighbours[0].x - pitch(neighbours[0], nil)
                else
                  neighbours[0].x + pitch(neighbours[0], nil)
                end
            bottom = neighbours.map(&:bottom).max
            top = neighbours.map(&:top).min
            @nodes[side] << Node.new(side, item.chomp("~"), x.round(3), !item.end_with?("~"), bottom, top)
          end
        end
      end
    end

    # NMOS sits on the bottom of its window and PMOS on the top, which leaves
    # the middle of the cell for wiring
    def span(side, w)
      t = Template
      limit = side == :n ? t::NMOS_TOP - t::NMOS_BOTTOM : t::PMOS_TOP - t::PMOS_BOTTOM
      w <= limit + 1e-9 or raise "#{@name}: a #{side == :n ? 'N' : 'P'}MOS of #{w} um is wider than its window"
      side == :n ? [t::NMOS_BOTTOM, (t::NMOS_BOTTOM + w).round(3)] : [(t::PMOS_TOP - w).round(3), t::PMOS_TOP]
    end
  end
end
