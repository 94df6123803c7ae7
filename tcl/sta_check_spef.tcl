source [file join [file dirname [info script]] sta_read.tcl]

puts "annotation begin"
report_parasitic_annotation -report_unannotated
puts "annotation end"

puts "isocross done"
