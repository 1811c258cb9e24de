* bremlim latch ${cell} ${kind}, ${flavour}, ${corner}
${models}
.include ${netlist}
.temp ${temp}
.option seed=1
.option method=gear reltol=${reltol} abstol=1e-13 chgtol=1e-16 trtol=1
.param load=1f
${parameters}

* supplies
${supplies}

* data and enable, each the sum of its ramps with corners that every run moves
${stimulus}

xdut ${ports} ${cell}
vsense ${output_node}_cell ${output_node} 0
cload ${output_node} 0 {load}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
${runs}
quit
.endc
.end
