* Ixlo characterisation of ${cell} at ${corner}, arc ${related_pin} to ${pin}
${models}
.include "${netlist}"
.option ${options}

* Supply of VPWR and VPB
Vvdd vdd 0 {vdd}

* Inputs
${inputs}

* Cell and load
${instance}
Cload ${pin_node} 0 1e-15
${fixture}

.control
set num_threads=1
${steps}
.endc
.end
