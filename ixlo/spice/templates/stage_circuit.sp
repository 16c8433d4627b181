* Ixlo ${analysis} stage tables of ${cell} at ${corner}, circuit ${number} (${forced})
${models}
.options ${options}
.include "${netlist}"

* Supply of VPWR and VPB
Vvdd vdd 0 ${vdd}

* Forced pins and nets
${sources}

* Cell
${instance}
