* snorc hold: ${cell} ${pin} toggles when ${when} with ${outputs} held at ${corner}
${models}
.include ${netlist}
${options}
.temp ${temp}

* supplies and side inputs
.param vdd=${vdd} ramp=10p load=${load} t1=20p vfrom=0 vto=${vdd}
${supplies}
${side}

* input moves from vfrom to vto at t1 along the library's ramp
vin ${pin} 0 pwl(0 {vfrom} {t1} {vfrom} {t1+ramp} {vto})
xdut ${ports} ${cell}
${loads}

.control
${points}
.endc
.end
