* snorc constraint check: ${cell} ${table} at ${corner}, ${probe}
${models}
.include ${netlist}
${options}
.temp ${temp}

* supplies, and the level that held pins tie to
vpwr VPWR 0 ${vdd}
vpb VPB 0 ${vdd}
vgnd VGND 0 0
vnb VNB 0 0
vhigh high 0 ${vdd}

* The clock is high at the operating point, where the flop's state is not known. Its first fall and rise store
* each copy's first level of Q, and the edges of the probe follow at the times written here.
vclk clk 0 pwl(${clock})

${copies}

.control
set wr_singlescale
set wr_vecnames
tran ${step} ${stop} 0 ${maximum}
${expected}
wrdata ${waveform} ${vectors}
.endc
.end
