require_relative "../../layout/draw"

Cdl.read($cdl, $cell).devices.empty? or raise "#{$cell}: a filler holds no devices"
Draw::Cell.new($cell, 1).write($out)
