load garbled -silent
box 0um 0um 1um 1um
paint metal1
this_is_not_a_magic_command 1 2
gds write garbled.gds
puts "fuslc: layout written"
quit -noprompt
