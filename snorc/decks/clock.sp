* snorc clock: ${cell} ${clock} to ${output} when ${when}, ${data} moving, at ${corner}
${models}
.include ${netlist}
${options}
.temp ${temp}

* supplies and side inputs
.param vdd=${vdd} ramp=10p load=1f fast=${fast} t0=${t0} t1=${t1} t2=${t2} tc=1n init=0 next=${vdd}
${supplies}
${side}

* The clock is high at the operating point, where the flop's state is not known. A pulse of fast edges stores
* init (t0 to t1), the clock falls again at t2 while the data moves to next, and it rises at tc along the library's
* ramp, which is the edge measured.
vclk ${clock} 0 pwl(0 {vdd} {t0} {vdd} {t0+fast} 0 {t1} 0 {t1+fast} {vdd} {t2} {vdd} {t2+fast} 0 {tc} 0 {tc+ramp} {vdd})
vdata ${data} 0 pwl(0 {init} {t2} {init} {t2+fast} {next})
xdut ${ports} ${cell}
${loads}

.control
${points}
.endc
.end
