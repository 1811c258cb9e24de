* bremlim arc ${cell} ${related} to ${output}, ${flavour}, ${corner}
${models}
.include ${netlist}
.temp ${temp}
.option seed=1
.option method=gear reltol=${reltol} abstol=1e-13 chgtol=1e-16 trtol=1
.param ramp=10p load=1f tfirst=100p tsecond=2n

* supplies
${supplies}

* related input, rising at tfirst and falling at tsecond (or the reverse)
vin ${related_node} 0 pwl(0 ${v_start} {tfirst} ${v_start} {tfirst+ramp} ${v_end} {tsecond} ${v_end} {tsecond+ramp} ${v_start})

* side inputs
${side}

xdut ${ports} ${cell}
vsense ${output_node}_cell ${output_node} 0
cload ${output_node} 0 {load}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
${points}
quit
.endc
.end
