* snorc three-state enable: ${cell} ${pin} to ${output} when ${when} at ${corner}
${models}
.include ${netlist}
${options}
.temp ${temp}

* supplies and side inputs
.param vdd=${vdd} ramp=10p load=1f t1=20p vfrom=0 vto=${vdd} vother=0 tpull=10p trelease=20p lag=1p gpull=1m
${supplies}
${side}

* enable pin moves from vfrom to vto at t1 along the library's ramp
vin ${pin} 0 pwl(0 {vfrom} {t1} {vfrom} {t1+ramp} {vto})
xdut ${ports} ${cell}
${loads}

* pull the floating output to the other rail from tpull to trelease, then let go of it before the edge
vother other 0 {vother}
vhold hold 0 pwl(0 0 {tpull} 0 {tpull+lag} 1 {trelease-lag} 1 {trelease} 0)
bhold ${output} other i={gpull}*v(hold)*v(${output},other)

.control
${points}
.endc
.end
