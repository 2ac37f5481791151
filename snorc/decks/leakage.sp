* snorc leakage: ${cell} at ${corner}
${models}
${netlist}
${options}
* KLU refactors every Newton step on the pivots it chose as the op began, and on the joined mux2_1 its solution
* left 2.3 pA out of KCL at tt (12 nA at ss_n40C_1v60). Sparse 1.3 balances every reading measured, so it is used.
.option sparse
* ngspice's abstol (1 pA) exceeds what a cold cell leaks
.option abstol=1e-17
.temp ${temp}

.param vdd=${vdd}
${supplies}
${inputs}
xdut ${ports} ${cell}

.control
* An op that fails its gmin and source stepping would otherwise end in a transient op, whose end point is read as
* if it had converged. The zero step turns optran off and the first three fields keep ngspice's own stepping.
optran 1 1 1 0 1e-6 0

* Every op starts from fresh junction voltages, so no reset is needed between them. A reset would also read the
* deck again and drop every alter and option gmin made above.
${states}
.endc
.end
