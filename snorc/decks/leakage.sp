* snorc leakage: ${cell} at ${corner}
${models}
.include ${netlist}
${options}
* ngspice's defaults (gmin 1e-12 S from every node, abstol 1 pA) are larger than what the cell leaks
.option gmin=1e-15 abstol=1e-17
.temp ${temp}

.param vdd=${vdd}
${supplies}
${inputs}
xdut ${ports} ${cell}

.control
${states}
.endc
.end
