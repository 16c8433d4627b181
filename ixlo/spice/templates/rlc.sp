* Ixlo RLC line run at ${corner}: ${title}

* Ideal ramp, rising then falling, behind the source resistance
${source}

* Line of ${sections}
${ladder}

* Far-end load
${load}

.control
set num_threads=1
save ${saves}
tran ${step} ${stop} 0 ${max_step}
${measures}
.endc
.end
