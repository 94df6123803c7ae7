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

* 2 fF to ground and 1 fF to a node that falls with each rise of the pin and comes back 0.5 ns later,
* timed to the pin's default edges (rising at 2 ns and 6 ns, 50 ps ramps)
.subckt pinload_moved A VGND
c1 A VGND 2f
c2 A moved 1f
vmoved moved VGND pulse(1.8 0 2n 50p 50p 450p 4n)
.ends

* 5 fF and a forward diode to ground, a DC path that the netlist reader does not see as a channel
.subckt pinload_leak A VGND
c1 A VGND 5f
d1 A VGND pinload_diode
.model pinload_diode d(is=1e-14 rs=1meg)
.ends
