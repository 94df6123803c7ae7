* isocross lumped ${victim} ${corner}
.include ${header}
.include ${netlist}

.option noinit
vpwr vpwr 0 ${vdd}
${params}

* each net as one pi section of its wire totals, coupling split between the two ends
${network}

* drivers and receiving sink
${instances}

* stimulus
${sources}

.control
set filetype=binary
${trials}
.endc
.end
