* Ixlo tristate bench: small-signal capacitance of ${cell} pin ${pin} at ${corner}, output stage off
.include "${header}"
.include "${netlist}"

* Supply
Vvdd vpwr 0 ${vdd}

* Inputs that hold the output stage off
${inputs}

* Cell, and the pin held at a bias with a unit AC source
${instance}
Vpin ${pin_node} 0 dc 0 ac 1

.control
set num_threads=1
${steps}
.endc
.end
