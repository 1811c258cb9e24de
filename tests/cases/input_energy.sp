* input pin energy ${cell} ${related}, one run with both edges, fixed windows
${models}
.include ${netlist}
.temp ${temp}
* ngspice's default trapezoidal integration, where the characterisation decks use gear
.option reltol=1e-4 abstol=1e-13 chgtol=1e-16

* supplies
${supplies}

* related input, rising at ${rise} s and falling at ${fall} s, with time to settle before each edge
vin ${related_node} 0 pwl(0 0 ${rise} 0 ${rise_end} ${vdd} ${fall} ${vdd} ${fall_end} 0)

* side inputs
${side}

xdut ${ports} ${cell}
cload ${output_node} 0 ${load}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran ${step} ${stop} 0 ${step}
let power = ${power}

* supply power before each edge, supply energy over the window after it and over its second half
meas tran rise_before avg power from=${rise_leakage} to=${rise}
meas tran rise_after integ power from=${rise} to=${rise_window}
meas tran rise_late integ power from=${rise_late} to=${rise_window}
meas tran fall_before avg power from=${fall_leakage} to=${fall}
meas tran fall_after integ power from=${fall} to=${fall_window}
meas tran fall_late integ power from=${fall_late} to=${fall_window}

* one row per edge, rise first
let edge = vector(2)
let leakage = vector(2)
let supply = vector(2)
let late = vector(2)
let leakage[0] = rise_before
let leakage[1] = fall_before
let supply[0] = rise_after
let supply[1] = fall_after
let late[0] = rise_late
let late[1] = fall_late
setscale leakage edge
setscale supply edge
setscale late edge
wrdata energy.dat leakage supply late
quit
.endc
.end
