* snorc three-state disable: ${cell} ${pin} to ${output} when ${when} at ${corner}
${models}
.include ${netlist}
${options}
.temp ${temp}

* supplies and side inputs
.param vdd=${vdd} ramp=10p load=1f t1=20p vfrom=0 vto=${vdd} vother=0
${supplies}
${side}

* enable pin moves from vfrom to vto at t1 along the library's ramp
vin ${pin} 0 pwl(0 {vfrom} {t1} {vfrom} {t1+ramp} {vto})
xdut ${ports} ${cell}
${loads}

* pull the output towards the other rail for the whole run
vother other 0 {vother}
rpull ${output} other ${pull_ohms}

.control
${points}
.endc
.end
