require File.expand_path("../layout/cdl.rb", File.dirname(File.expand_path(__FILE__)))

($path && $cell) or abort "error: give -rd path=FILE -rd cell=NAME"

begin
  subckt = Cdl.read($path, $cell)
rescue Cdl::Error => error
  $stderr.puts "error: #{error.message}"
  exit 1
end

puts "subckt #{subckt.name} #{subckt.ports.join(' ')}"
subckt.devices.each do |device|
  puts format("%s %s %s %s %s %s w=%.4f l=%.4f ng=%d m=%d", device.name, device.model,
              device.drain, device.gate, device.source, device.body, device.w, device.l, device.ng, device.m)
end
