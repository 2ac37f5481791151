* snorc flop toggle: ${cell} ${pin} with ${when}, ${output} held at ${level} V, at ${corner}
${models}
.include ${netlist}
${options}
.temp ${temp}

* supplies and the load on the output
.param vdd=${vdd} fast=${fast} t0=${t0} t1=${t1} t2=${t2} tm=${tm} ramp=10p vfrom=0 vto=${vdd}
${supplies}

* The clock is high at the operating point, where the flop's state is not known. A pulse of fast edges stores
* ${output} (t0 to t1), the other inputs move to the side state at t2, and ${pin} moves from vfrom to vto at tm along
* the library's ramp.
${sources}
xdut ${ports} ${cell}
cload ${output} 0 ${load}

.control
${points}
.endc
.end
