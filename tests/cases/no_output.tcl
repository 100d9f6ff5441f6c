load no_output -silent
box 0um 0um 1um 1um
paint metal1
puts "fuslc: layout written"
quit -noprompt
