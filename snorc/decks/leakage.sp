* snorc leakage: ${cell} at ${corner}
${models}
.include ${netlist}
${options}
* ngspice's gmin across every junction (1e-12 S by default) and its abstol (1 pA) exceed what a cell leaks.
* Below 1e-15 S the operating point of floating inner nodes at -40 C moves from state to state, so 1e-15 is kept.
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
