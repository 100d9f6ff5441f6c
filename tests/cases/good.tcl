load good -silent
box 0um 0um 1um 1um
paint metal1
gds write good.gds
puts "fuslc: layout written"
quit -noprompt
