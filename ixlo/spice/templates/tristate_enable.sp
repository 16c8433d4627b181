* Ixlo tristate bench: ${cell} ${related_pin} to ${pin} three_state_enable at ${corner}, ${edge} edge after ${history}
.include "${header}"
.include "${netlist}"
.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7

* Supply
Vvdd vpwr 0 ${vdd}

* Data input held, enable pin turned off and back on
${inputs}
Ven ${related_node} 0 pwl(${enable_points})

* Cell, load and the conductance that holds the output at the opposite rail while the driver is off
${instance}
Cload ${pin_node} 0 ${load}
Vhold hold 0 pwl(${hold_points})
Bhold ${pin_node} 0 i=v(hold)*(v(${pin_node})-(${opposite}))

* Breakpoints every fine step over the enabling edge. The maximum step is one value for the whole run, so the long
* hold before the edge takes long steps and these marks keep the edge itself finely resolved.
Vmark mark 0 pulse(0 1 ${mark_start} ${fine} ${fine} ${fine} ${mark_period} ${mark_count})
Rmark mark 0 1k

.control
set num_threads=1
tran ${fine} ${stop} 0 ${max_step}
meas tran held find v(${pin_node}) at=${release}
meas tran preset find v(${pin_node}) at=${edge_start}
meas tran delay trig v(${related_node}) val=${trigger} fall=1 td=${edge_start} targ v(${pin_node}) val=${target} ${edge}=1 td=${edge_start}
meas tran transition trig v(${pin_node}) val=${first_level} ${edge}=1 td=${edge_start} targ v(${pin_node}) val=${second_level} ${edge}=1 td=${edge_start}
meas tran settled find v(${pin_node}) at=${settled}
.endc
.end
