* snorc off capacitance: ${cell} ${output} with ${when} at ${corner}
${models}
.include ${netlist}
${options}
.temp ${temp}

* supplies and held inputs
.param vdd=${vdd} ramp=10p load=${load} t1=20p vfrom=0 vto=${vdd}
${supplies}
${held}

* the output pin is driven from vfrom to vto at t1 along the library's ramp
vout ${output} 0 pwl(0 {vfrom} {t1} {vfrom} {t1+ramp} {vto})
xdut ${ports} ${cell}
${loads}

.control
${points}
.endc
.end
