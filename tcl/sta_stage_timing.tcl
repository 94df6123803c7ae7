source [file join [file dirname [info script]] sta_read.tcl]

set_cmd_units -time ps -capacitance fF
report_units

puts "annotation begin"
report_parasitic_annotation -report_unannotated
puts "annotation end"

proc find_pin {index name} {
  set pins [get_pins -quiet $name]
  if {[llength $pins] != 1 || [get_full_name [lindex $pins 0]] ne $name} {
    error "stage $index: no pin $name"
  }
  return [lindex $pins 0]
}

proc one_edge {index from to} {
  set edges [get_timing_edges -from $from -to $to]
  if {[llength $edges] != 1} {
    error "stage $index: [llength $edges] timing edges from [get_full_name $from] to [get_full_name $to]"
  }
  return [lindex $edges 0]
}

# each stage is {driver input output sink sink_pin input_slew_ps}
set index 0
foreach stage $stages {
  lassign $stage driver input output sink sink_pin slew
  set from [find_pin $index $driver/$input]
  set to [find_pin $index $driver/$output]
  set load [find_pin $index $sink/$sink_pin]
  set cell_edge [one_edge $index $from $to]
  set wire_edge [one_edge $index $to $load]

  # the assigned transition replaces the propagated slew on this pin only
  set_assigned_transition $slew $from

  puts "stage $index driver [get_full_name $to] sense [get_property $cell_edge sense]"
  foreach edge {rise fall} {
    set fields [list stage $index $edge]
    foreach limit {max min} {
      lappend fields cell_$limit [get_property $cell_edge delay_${limit}_$edge]
      lappend fields wire_$limit [get_property $wire_edge delay_${limit}_$edge]
      lappend fields input_slew_$limit [get_property $from slew_${limit}_$edge]
      lappend fields driver_slew_$limit [get_property $to slew_${limit}_$edge]
      lappend fields sink_slew_$limit [get_property $load slew_${limit}_$edge]
    }
    puts [join $fields " "]
  }

  puts "dcalc $index begin"
  report_dcalc -from $from -to $to -max -digits 6
  puts "dcalc $index end"
  incr index
}

puts "isocross done"
