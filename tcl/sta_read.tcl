read_liberty $liberty
read_verilog $netlist
link_design $top
read_sdc $sdc

# coupling is kept as coupling capacitors, which delay calculation grounds
read_spef -keep_capacitive_coupling $spef
