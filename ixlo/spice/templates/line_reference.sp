* Ixlo second writer's RLC line at ${corner}: ${title}

* Ramp source and its resistance
${source}

* ${sections}
${line}

* Receiver at the far end
${load}

.control
set num_threads=1
save ${saves}
tran ${step} ${stop} 0 ${step}
${measures}
.endc
.end
