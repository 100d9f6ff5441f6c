load bad_layer -silent
box 0um 0um 1um 1um
paint metal99
gds write bad_layer.gds
puts "fuslc: layout written"
quit -noprompt
