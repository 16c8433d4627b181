* Ixlo tristate bench: ${cell} ${related_pin} to ${pin} three_state_disable at ${corner}, ${edge} edge table point
.include "${header}"
.include "${netlist}"

* Supply
Vvdd vpwr 0 ${vdd}

* Data input held, enable ramped to the off level
${inputs}
Ven ${related_node} 0 pwl(0 0 ${start} 0 ${end} ${vdd})

* Cell, load and pull towards the opposite rail
${instance}
Cload ${pin_node} 0 ${load}
Rpull ${pin_node} ${pull_node} ${pull_ohms}

.control
set num_threads=1
tran ${step} ${stop} 0 ${step}
meas tran level find v(${pin_node}) at=${start}
let target = level + ${offset}
meas tran delay trig v(${related_node}) val=${trigger} rise=1 targ v(${pin_node}) val=$$&target ${edge}=1
.endc
.end
