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

* Gear integration, because the trapezoidal rule rang on ebufn_2's output long after its edge
.options klu method=gear

.control
set num_threads=1
save ${saves}
tran ${step} ${stop} 0 ${max_step}
${measures}
.endc
.end
