# CDL READER

module Cdl
  class Error < StandardError; end

  Device = Struct.new(:name, :model, :drain, :gate, :source, :body, :w, :l, :ng, :m)
  Subckt = Struct.new(:name, :ports, :devices)

  MODELS = %w[sg13_lv_nmos sg13_lv_pmos]

  def self.value(text, where)
    number = text[/\A[-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?/i] or
      raise Error, "#{where}: '#{text}' is not a number"
    # a bare number is in metres, as SPICE reads it
    scale = { "" => 1e6, "u" => 1.0, "n" => 1e-3, "p" => 1e-6 }
    suffix = text[number.length..-1].downcase
    factor = scale[suffix] or raise Error, "#{where}: unknown unit in '#{text}'"
    number.to_f * factor
  end

  # lengths in um
  def self.read(path, cell)
    File.exist?(path) or raise Error, "#{path}: no such file"
    # a continuation joins the last line that is not a comment or blank, as in ngspice
    lines = []
    File.readlines(path).each_with_index do |raw, index|
      text = raw.strip
      next if text.empty? || text.start_with?("*")
      if text.start_with?("+")
        lines.empty? and raise Error, "#{path}:#{index + 1}: continuation with nothing before it"
        lines.last[1] << " " << text[1..-1].strip
      else
        lines << [index + 1, text.dup]
      end
    end

    found = nil
    current = nil
    lines.each do |number, text|
      where = "#{path}:#{number}"
      words = text.split
      keyword = words.first.downcase
      if keyword == ".subckt"
        words.length >= 2 or raise Error, "#{where}: .subckt without a name"
        current and raise Error, "#{where}: .subckt inside #{current.name}"
        current = Subckt.new(words[1], words[2..-1], [])
      elsif keyword == ".ends"
        current or raise Error, "#{where}: .ends outside a subcircuit"
        if current.name.casecmp?(cell)
          found and raise Error, "#{where}: subcircuit #{cell} given twice"
          found = current
        end
        current = nil
      elsif keyword == ".end"
        next
      elsif current && text =~ /\A[xm]/i
        current.devices << device(words, where)
      else
        raise Error, "#{where}: cannot read '#{text}'"
      end
    end
    current and raise Error, "#{path}: subcircuit #{current.name} has no .ends"
    found or raise Error, "#{path}: no subcircuit #{cell}"
    found
  end

  def self.device(words, where)
    words.length >= 6 or raise Error, "#{where}: a device needs four nodes and a model"
    name, drain, gate, source, body, model = words[0, 6]
    MODELS.include?(model) or raise Error, "#{where}: unknown model '#{model}'"
    params = {}
    words[6..-1].each do |word|
      key, text = word.split("=", 2)
      text or raise Error, "#{where}: '#{word}' is not a parameter"
      params.key?(key.downcase) and raise Error, "#{where}: #{name} gives #{key} twice"
      params[key.downcase] = text
    end
    %w[w l].each { |key| params[key] or raise Error, "#{where}: #{name} has no #{key}" }
    w = value(params["w"], where)
    l = value(params["l"], where)
    ng = params["ng"] ? Integer(params["ng"], 10, exception: false) : 1
    m = params["m"] ? Integer(params["m"], 10, exception: false) : 1
    (ng && ng >= 1) or raise Error, "#{where}: #{name} has a bad ng"
    (m && m >= 1) or raise Error, "#{where}: #{name} has a bad m"
    (w > 0 && l > 0) or raise Error, "#{where}: #{name} has a size of zero"
    Device.new(name.sub(/\A[xm]/i, ""), model, drain, gate, source, body, w, l, ng, m)
  end
end
