* offset: held output with the inputs shorted at vocm, whole circuit, trim at its nominal code
.include whole_circuit.spice

* supply ramped from zero, test mode off
vdd vdd 0 pwl(0 0 50n {vdd})
rten ten 0 1k

* thresholds at vocm
ethp thp 0 vol='v(vocm)'
ethn thn 0 vol='v(vocm)'

* 20 MHz clock through 50 ohm, 100 ps edges
vclk clks 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
rclk clks clk 50

* no differential input
vd vd 0 0

* cmfb preset until the supply is up
vcontrol control 0 pwl(0 1 60n 1 60.1n 0)

.control
set num_threads=1
save outp outn
tran 100p 1000n 0 200p
let vdiff = v(outp) - v(outn)
meas tran held0 find vdiff at=847n
meas tran held1 find vdiff at=897n
meas tran held2 find vdiff at=947n
meas tran held3 find vdiff at=997n
let offset_mv = 250*(held0 + held1 + held2 + held3)
echo "offset_mv = $&offset_mv"
.endc
.end
