# fixed placement of the victims: each inv_2 driver sits in the row of an
# aggressor's inv_2 at the west edge and its receiver at the east end, so the
# victim and the aggressor run side by side across the core

# first site at or after x where the instance clears every placed one (tap cells among them)
proc xtpair_free_x {row x width} {
  set block [ord::get_db_block]
  set step [[$row getSite] getWidth]
  set origin [lindex [$row getOrigin] 0]
  set bbox [$row getBBox]
  set x [expr {$origin + (($x - $origin) / $step) * $step}]
  while {$x + $width <= [$bbox xMax]} {
    set blocker ""
    foreach inst [$block getInsts] {
      if {[$inst getPlacementStatus] in {NONE UNPLACED}} { continue }
      set box [$inst getBBox]
      if {[$box xMin] < $x + $width && [$box xMax] > $x && [$box yMin] < [$bbox yMax] && [$box yMax] > [$bbox yMin]} {
        set blocker $box
        break
      }
    }
    if {$blocker eq ""} { return $x }
    set x [expr {$origin + (([$blocker xMax] - $origin + $step - 1) / $step) * $step}]
  }
  error "no free site in row [$row getName] from $x"
}

proc xtpair_place {name row_index x_um} {
  set block [ord::get_db_block]
  set inst [$block findInst $name]
  if {$inst eq "NULL"} {
    set inst [$block findInst [string map {"\\" ""} $name]]
  }
  if {$inst eq "NULL"} { error "no instance $name" }
  set row [lindex [$block getRows] $row_index]
  set x [xtpair_free_x $row [expr {int($x_um * [$block getDbUnitsPerMicron])}] [[$inst getMaster] getWidth]]
  $inst setOrient [$row getOrient]
  $inst setLocation $x [lindex [$row getOrigin] 1]
  $inst setPlacementStatus FIRM
}

# receiver, then its victim indices bottom to top, and the first row
set receivers {
  "rx\\\[0\\\].dfxtp" {0 1} 2
  "rx\\\[1\\\].dfxtp" {2 3} 5
  latch               {4 5} 9
}

foreach {receiver pins first} $receivers {
  set row $first
  foreach pin $pins {
    xtpair_place "adrv\\\[$pin\\\].u" $row 14
    xtpair_place "vdrv\\\[$pin\\\].u" $row 24
    incr row
  }
  xtpair_place $receiver $first 90
}
