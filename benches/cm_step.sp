* cm_step: a 40 mV step of the input common mode under a steady differential input, whole circuit, held output against a run without the step
.include whole_circuit.spice

* supply ramped from zero, test mode off
vdd vdd 0 pwl(0 0 50n {vdd})
rten ten 0 1k

* thresholds at vocm
ethp thp 0 vol='v(vocm)'
ethn thn 0 vol='v(vocm)'

* 20 MHz clock through 50 ohm, 100 ps edges, low samples and high holds
vclk clks 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
rclk clks clk 50

* 0.2 V differential throughout, and the common mode 40 mV up in the middle of the hold at 375 ns,
* so the sample that ends at 425 ns is the first to carry it
vd vd 0 0.2
icm 0 vcm pulse(0 40m 387.5n 100p 100p 1u 2u)

* cmfb preset until the supply is up
vcontrol control 0 pwl(0 1 60n 1 60.1n 0)

.control
set num_threads=1
save outp outn
tran 100p 660n 0 200p
let vdiff = v(outp) - v(outn)
meas tran before find vdiff at=397n
meas tran held1 find vdiff at=447n
meas tran held2 find vdiff at=497n
meas tran held3 find vdiff at=547n
meas tran held4 find vdiff at=597n
meas tran held5 find vdiff at=647n
let stepped = vector(6)
let stepped[0] = before
let stepped[1] = held1
let stepped[2] = held2
let stepped[3] = held3
let stepped[4] = held4
let stepped[5] = held5

alter @icm[pulse] = [ 0 0 387.5n 100p 100p 1u 2u ]
tran 100p 660n 0 200p
let vdiff = v(outp) - v(outn)
meas tran before find vdiff at=397n
meas tran held1 find vdiff at=447n
meas tran held2 find vdiff at=497n
meas tran held3 find vdiff at=547n
meas tran held4 find vdiff at=597n
meas tran held5 find vdiff at=647n

* the hold before the step must agree, or the two runs are not comparable
let before_uv = 1e6*(tran1.stepped[0] - before)
let change1_uv = 1e6*(tran1.stepped[1] - held1)
let change2_uv = 1e6*(tran1.stepped[2] - held2)
let change3_uv = 1e6*(tran1.stepped[3] - held3)
let change4_uv = 1e6*(tran1.stepped[4] - held4)
let change5_uv = 1e6*(tran1.stepped[5] - held5)
echo "before_uv = $&before_uv"
echo "change1_uv = $&change1_uv"
echo "change2_uv = $&change2_uv"
echo "change3_uv = $&change3_uv"
echo "change4_uv = $&change4_uv"
echo "change5_uv = $&change5_uv"
.endc
.end
