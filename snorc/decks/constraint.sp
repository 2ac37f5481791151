* snorc constraint: ${cell} ${label} (${table}) when ${when} at ${corner}
${models}
.include ${netlist}
${options}
.temp ${temp}

* supplies, side inputs and the fixed load on the output
.param vdd=${vdd} rc=10p rd=10p tc=1n v=0 fast=${fast} t0=${t0} t1=${t1} t2=${t2}
${supplies}
${side}

* The clock is high at the operating point, where the flop's state is not known. A pulse of fast edges stores
* the output's first level, then the edges of the table follow: the clock along rc, the constrained pin along rd,
* v apart (the value searched).
${stimulus}
xdut ${ports} ${cell}
cload ${output} 0 ${load}

.control
${entries}
.endc
.end
