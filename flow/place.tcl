# fixed placement of the study nets: drivers in a west column, receivers in an
# east column, victims interleaved with aggressors so that each victim runs
# beside two switching nets for most of its length

proc xt_free_x {row x width} {
  set block [ord::get_db_block]
  set site [$row getSite]
  set step [$site getWidth]
  set origin [lindex [$row getOrigin] 0]
  set bbox [$row getBBox]
  set y0 [$bbox yMin]
  set y1 [$bbox yMax]
  set x [expr {$origin + (($x - $origin) / $step) * $step}]
  while {$x + $width <= [$bbox xMax]} {
    set clear 1
    foreach inst [$block getInsts] {
      set status [$inst getPlacementStatus]
      if {$status ne "NONE" && $status ne "UNPLACED"} {
        set box [$inst getBBox]
        if {[$box xMin] < $x + $width && [$box xMax] > $x && [$box yMin] < $y1 && [$box yMax] > $y0} {
          set clear 0
          set x [expr {$origin + (([$box xMax] - $origin + $step - 1) / $step) * $step}]
          break
        }
      }
    }
    if {$clear} { return $x }
  }
  error "no free site in row [$row getName] from $x"
}

proc xt_place {name row_index x_um} {
  set block [ord::get_db_block]
  set inst [$block findInst $name]
  if {$inst eq "NULL"} {
    set inst [$block findInst [string map {"\\" ""} $name]]
  }
  if {$inst eq "NULL"} { error "no instance $name" }
  set row [lindex [$block getRows] $row_index]
  set dbu [$block getDbUnitsPerMicron]
  set width [[$inst getMaster] getWidth]
  set x [xt_free_x $row [expr {int($x_um * $dbu)}] $width]
  $inst setOrient [$row getOrient]
  $inst setLocation $x [lindex [$row getOrigin] 1]
  $inst setPlacementStatus FIRM
}

# pin order of each receiver, bottom to top
set receivers {
  dfxtp  {0 1}
  dfrtp  {2 3}
  dlxtp  {4 5}
  dlclkp {6 7}
  sdfxtp {8 9 10 11}
  edfxtp {12 13 14}
}

set row 2
set aggressor 0
foreach half {0 1} {
  foreach {cell pins} $receivers {
    set first $row
    foreach pin $pins {
      xt_place "adrv\\\[$aggressor\\\].u" $row 14
      incr aggressor
      xt_place "vdrv\\\[[expr {15 * $half + $pin}]\\\].u" $row 24
      incr row
    }
    xt_place "rx\\\[$half\\\].$cell" [expr {($first + $row) / 2}] 165
  }
}
while {$aggressor < 32} {
  xt_place "adrv\\\[$aggressor\\\].u" $row 14
  incr aggressor
  incr row
}
