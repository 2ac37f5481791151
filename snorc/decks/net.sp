* snorc playback: ${model_name} against ${net} with loads ${load_set}
.include ${model}
${options}

* full net, with the loads of this set
.subckt full_net ${pins}
.include ${netlist}
${loads}
.ends full_net

.param ramp=10p t1=${start}
${source}
xfull ${pins} full_net
xmodel ${port} ${model_sinks} ${model_name}

.control
${points}
.endc
.end
