* snorc leakage: ${cell} at ${corner}
${models}
.include ${netlist}
${options}
* ngspice's default gmin of 1e-12 S from every node would add more than the cell leaks
.option gmin=1e-15
.temp ${temp}

.param vdd=${vdd}
${supplies}
${inputs}
xdut ${ports} ${cell}

.control
${states}
.endc
.end
