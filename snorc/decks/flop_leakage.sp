* snorc flop leakage: ${cell} at ${corner}, state ${when}
${models}
${netlist}
${options}
* the solver and tolerances of the combinational leakage deck
.option sparse
.option abstol=1e-17
.temp ${temp}

.param vdd=${vdd}
${supplies}
${inputs}

* Each latch is bistable, so Newton starts from the node levels at the end of the transient that stored Q and then
* moved the inputs to this state.
${nodesets}

.control
* turn optran off, so that an op that fails its stepping fails rather than ending in a transient op
optran 1 1 1 0 1e-6 0

${state}
.endc
.end
