* sfdr: 0.8 Vppd at 1.09375 MHz, 128 held samples at 20 MS/s after sixteen warm-up periods, test mode on
.include whole_circuit.spice

* supply ramped from zero, test mode on
vdd vdd 0 pwl(0 0 50n {vdd})
vten tens 0 {vdd}
rten tens ten 1k

* thresholds at vocm
ethp thp 0 vol='v(vocm)'
ethn thn 0 vol='v(vocm)'

* 20 MHz clock through 50 ohm
vclk clks 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
rclk clks clk 50

* 7 cycles in 128 samples, so the record is coherent
vd vd 0 sin(0 0.4 1.09375meg)

* cmfb preset until the supply is up
vcontrol control 0 pwl(0 1 60n 1 60.1n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn vdd vdd#branch
tran 100p 7.25u 0 200p
let vdiff = v(outp) - v(outn)
wrdata sfdr.dat vdiff
meas tran supply_current avg i(vdd) from=800n to=7.2u
let last = length(v(vdd)) - 1
let power_mw = -1000*supply_current*v(vdd)[last]
echo "power_mw = $&power_mw"
let vcm = (v(outp) + v(outn))/2
meas tran cm_start find vcm at=847n
meas tran cm_end find vcm at=7197n
let cm_drift_mv = 1000*(cm_end - cm_start)
echo "cm_drift_mv = $&cm_drift_mv"
.endc
.end
