* snorc flop store: ${cell} at ${corner}, Q stored and the inputs moved to each leakage state
${models}
${netlist}
${options}
.temp ${temp}

* supplies and the levels of one state
.param vdd=${vdd} fast=${fast} t0=${t0} t1=${t1} t2=${t2} ${levels}
${supplies}

* The clock is high at the operating point, where the flop's state is not known. A pulse of fast edges stores Q
* (t0 to t1) with the data pins at their store levels, and at t2 every input moves to the state's level. The clock
* only falls there, so no rising edge follows the store.
${sources}

.control
${states}
.endc
.end
