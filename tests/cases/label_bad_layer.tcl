load label_bad_layer -silent
box 0um 0um 1um 1um
paint metal1
box 3um 3um 3.2um 3.2um
label A c metal7
gds write label_bad_layer.gds
puts "fuslc: layout written"
quit -noprompt
