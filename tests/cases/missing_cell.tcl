load missing_cell -silent
box 0um 0um 0um 0um
getcell no_such_cell_anywhere child 0 0 parent 0um 0um
box 0um 0um 1um 1um
paint metal1
gds write missing_cell.gds
puts "fuslc: layout written"
quit -noprompt
