* Ixlo held levels of ${cell} at ${corner}: ${pin} driven against a pull towards the opposite rail
${models}
.include "${netlist}"

* Supply, the data input and the rail of the pull
Vvdd vpwr 0 ${vdd}
Vdata data 0 dc 0
Vrail rail 0 dc 0

* Cell with the driver on, and the pull
${instance}
Rpull ${pin_node} rail 1e4

.control
set num_threads=1
${steps}
.endc
.end
