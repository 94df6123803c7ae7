* isocross pin load at ${vdd} V
${header}
.include "${netlist}"

vsupply pin_vdd 0 ${vdd}

* one instance per driven pin
${instances}

.control
set num_threads=1
tran ${step} ${stop} 0 ${max_step}
set filetype=binary
write ${raw} ${currents}
destroy all
.endc
.end
