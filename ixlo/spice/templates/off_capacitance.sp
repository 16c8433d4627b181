* Ixlo capacitance of ${cell} pin ${pin} at ${corner}, output stage off
${models}
.include "${netlist}"
.option ${options}

* Supply of VPWR and VPB
Vvdd vdd 0 {vdd}

* Inputs that hold the output stage off
${inputs}

* Cell, and the pin swept rail to rail
${instance}
Vpin ${pin_node} 0 pwl(0 0 ${start} 0 ${top} ${vdd} ${hold} ${vdd} ${stop} 0)

.control
set num_threads=1
${steps}
.endc
.end
