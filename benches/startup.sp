* startup: supply ramp from zero with the clock running, against a settled run of the same circuit
.include whole_circuit.spice

* supply: the settled run ramps it from zero in 50 ns like the other whole-circuit benches, the
* start-up run in 1 us, test mode off
vdd vdd 0 pwl(0 0 50n {vdd} 30u {vdd})
rten ten 0 1k

* thresholds at vocm
ethp thp 0 vol='v(vocm)'
ethn thn 0 vol='v(vocm)'

* the clock source runs from the ramping supply, as an on-chip driver would
eclk clks 0 vol='v(vdd)*v(phase)'
vphase phase 0 pulse(0 1 25n 100p 100p 24.9n 50n)
rclk clks clk 50

* a held input level, so the output common mode and the held value are both defined
vd vd 0 0.2

* cmfb preset until the supply of the settled run is up
vcontrol control 0 pwl(0 1 60n 1 60.1n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn vdd xdut.vcmi xdut.ncas
tran 100p 1u 0 500p
let vcm = (v(outp) + v(outn))/2
let vcmi = v(xdut.vcmi)
let ncas = v(xdut.ncas)
wrdata reference.dat vcm vcmi ncas
let last = length(v(vdd)) - 1
let supply = v(vdd)[last]
set supplyvalue = "$&supply"
destroy all
alter @vcontrol[pwl] = [ 0 0 1 0 ]
alter @vdd[pwl] = [ 0 0 1u $supplyvalue 30u $supplyvalue ]
tran 100p 5.5u 0 500p
let vcm = (v(outp) + v(outn))/2
let vcmi = v(xdut.vcmi)
let ncas = v(xdut.ncas)
wrdata startup.dat vcm vcmi ncas
.endc
.end
