* loads for the pin load tests

* ideal 5 fF to ground
.subckt pinload_cap5f A VGND
c1 A VGND 5f
.ends

* 5 fF through 1 Mohm, a 5 ns time constant that outlasts the 1 ns edge window
.subckt pinload_slow A VGND
c1 A mid 5f
r1 mid VGND 1meg
.ends

* calls a subcircuit that no file defines
.subckt pinload_broken A VGND
c1 A VGND 5f
xmissing mid VGND pinload_nowhere
.ends
