* snorc hold: ${cell} ${pin} toggles when ${when} with ${outputs} held at ${corner}
${models}
.include ${netlist}
${options}
.temp ${temp}

* supplies and side inputs
.param vdd=${vdd} ramp=10p load=${load} t1=20p t2=1n
${supplies}
${side}

* input rises at t1 and falls at t2 along the library's ramp
vin ${pin} 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)
xdut ${ports} ${cell}
${loads}

.control
${points}
.endc
.end
