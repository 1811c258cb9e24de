* bremlim leakage ${cell}, ${flavour}, ${corner}
${models}
.include ${netlist}
.temp ${temp}
.option seed=1

* supplies
${supplies}

* inputs
${inputs}

xdut ${ports} ${cell}
cload ${output_node} 0 1f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
${states}
quit
.endc
.end
