* Ixlo timed path ${path} at ${corner}, ${input} to ${output}
.include "${header}"
${includes}

* Leave out the closing run statistics, whose lines read like measures
.option ${options} noacct

* Supply
Vvpwr vpwr 0 {vdd}

* Input ramp, one rise and one fall
Vin ${input} 0 PWL(0 0 ${rise_start} 0 ${rise_end} {vdd} ${fall_start} {vdd} ${fall_end} 0)

* Stages
${stages}

* Routes
${routes}

.tran ${step} ${stop} 0 ${max_step}

* Delays from the input threshold to the output threshold
.meas tran delay_rise TRIG v(${input}) VAL='${input_threshold}*vdd' RISE=1 TARG v(${output_node}) VAL='${output_threshold}*vdd' CROSS=1
.meas tran delay_fall TRIG v(${input}) VAL='${input_threshold}*vdd' FALL=1 TARG v(${output_node}) VAL='${output_threshold}*vdd' CROSS=2

* Output levels just before each edge and at the end
.meas tran level_before_rise FIND v(${output_node}) AT=${rise_start}
.meas tran level_before_fall FIND v(${output_node}) AT=${fall_start}
.meas tran level_end FIND v(${output_node}) AT=${stop}
.meas tran supply FIND v(vpwr) AT=${stop}

.end
