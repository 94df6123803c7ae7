# the flow's 6_final.v drops physical-only cells, antenna diodes among them,
# while its DEF and SPEF keep the diode pins, so OpenSTA would warn; keep them
read_db $::env(ODB)
set drop {}
foreach master [[ord::get_db] getLibs] {
  foreach cell [$master getMasters] {
    set name [$cell getName]
    if {[regexp {__(fill|decap|tapvpwrvgnd|fakediode)_} $name]} {
      lappend drop $name
    }
  }
}
write_verilog -remove_cells $drop $::env(OUT)
