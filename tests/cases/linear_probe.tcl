# Linear f0 probe for the trim command line

# Print f0 of a code, 1.5 kHz a step from 90 kHz
puts "f0 = [expr {90e3 + 1.5e3 * [lindex $argv 0]}]"
