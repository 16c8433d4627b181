* Ixlo direct run of ${cell} at ${corner}: ${title}
.include "${header}"
.include "${netlist}"

* Supply
Vsupply vpwr 0 ${vdd}

* Input ramps, one per input transition
${sources}

* Drivers
${instances}

* Loads
${loads}

.options klu

.control
set num_threads=1
save ${saves}
tran ${step} ${stop} 0 ${max_step}
${measures}
.endc
.end
