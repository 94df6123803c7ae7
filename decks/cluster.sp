* isocross cluster ${victim} ${model} ${corner}
.include ${header}
.include ${netlist}

* noinit keeps the table of initial node voltages, printed for every trial, out of the log
.option noinit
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
