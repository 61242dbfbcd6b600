read_db $::env(ANT_RESULTS)/6_final.odb
set nets [check_antennas -report_file $::env(ANT_REPORT)]
puts "antenna_nets = $nets"
