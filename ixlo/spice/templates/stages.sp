${circuit}

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set appendwrite
${steps}
.endc
.end
