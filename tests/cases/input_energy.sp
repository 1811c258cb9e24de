* input pin energy ${cell} ${related}: the start state held for ${hold} s, then one edge, each supply
* integrated on its own
${models}
.include ${netlist}
.temp ${temp}
* gear integration with the tightest truncation error: the trapezoidal rule rings from step to step once
* the hold has made the steps long, and the default trtol leaves the edge a few percent short
.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16 trtol=1

* supplies
${supplies}

* related input, held at its start level and then moved once
vin ${related_node} 0 pwl(0 ${v_start} ${edge} ${v_start} ${edge_end} ${v_end})

* side inputs
${side}

* a step guide: corners 1 ps apart from the edge on, as the first steps into the ramp after the long
* steps of the hold come out too long
vguide guide 0 pwl(0 0 ${guide})
rguide guide 0 1

xdut ${ports} ${cell}
cload ${output_node} 0 ${load}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran ${step} ${stop} 0 ${step}

* every source's current, integrated by the test: ngspice's meas gave no charge over a window of 100 ps
* that starts at 1 ms
wrdata energy.dat ${currents}
quit
.endc
.end
