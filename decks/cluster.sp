* isocross cluster ${victim} ${model} ${corner}
.include ${header}
.include ${netlist}

.param vsup=${vdd}
${params}

vpwr vpwr 0 {vsup}

* coupled rc network
${network}

* drivers, receiving sink and sink loads
${instances}

* stimulus
${sources}

.control
set filetype=binary
${trials}
.endc
.end
