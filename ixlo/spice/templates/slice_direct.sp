* Ixlo direct slice run of ${cells} at ${corner}: ${title}
.include "${header}"
${includes}

* Ideal supply at the tap
Vsupply vpwr 0 ${vdd}

* Shared input ramp, one rise and one fall
${source}

* Drivers of both cases
${instances}

* Slices, with straps and with ideal rails
${slices}

* Gear integration, as in the other direct runs
.options klu method=gear

.control
set num_threads=1
save ${saves}
tran ${step} ${stop} 0 ${max_step}
${measures}
.endc
.end
