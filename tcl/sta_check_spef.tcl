source [file join [file dirname [info script]] sta_read.tcl]

puts "annotation begin"
report_parasitic_annotation -report_unannotated
puts "annotation end"

# pins and ports of every net
foreach net [get_nets *] {
  set name [get_full_name $net]
  foreach pin [get_pins -quiet -of_objects $net] {
    puts "pin\t$name\t[get_full_name $pin]\t[get_property $pin direction]"
  }
  foreach port [get_ports -quiet -of_objects $net] {
    puts "port\t$name\t[get_full_name $port]\t[get_property $port direction]"
  }
}

puts "isocross done"
