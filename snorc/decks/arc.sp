* snorc arc: ${cell} ${pin} to ${output} when ${when} at ${corner}
${models}
.include ${netlist}
${options}
.temp ${temp}

* supplies and side inputs
.param vdd=${vdd} ramp=10p load=1f t1=20p t2=1n
${supplies}
${side}

* input rises at t1 and falls at t2 along the library's ramp
vin ${pin} 0 pwl(0 ${start} {t1} ${start} {t1+ramp} ${finish} {t2} ${finish} {t2+ramp} ${start})
xdut ${ports} ${cell}
cload ${output} 0 {load}

.control
${points}
.endc
.end
