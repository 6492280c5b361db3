* hold: the whole sample-and-hold at one corner, eight held samples against their inputs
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

* staircase input, one level for each sample after sixteen periods that let the cmfb settle
vd vd 0 pwl(0 0 787.5n 0.0 787.6n 0.35 837.5n 0.35 837.6n -0.25 887.5n -0.25 887.6n 0.15 937.5n 0.15
+ 937.6n -0.05 987.5n -0.05 987.6n 0.05 1037.5n 0.05 1037.6n -0.15 1087.5n -0.15 1087.6n 0.25
+ 1137.5n 0.25 1137.6n -0.35)

* cmfb preset until the supply is up
vcontrol control 0 pwl(0 1 60n 1 60.1n 0)

.control
set num_threads=1
save outp outn vocm
tran 100p 1250n 0 200p
let vdiff = v(outp) - v(outn)
meas tran held0 find vdiff at=847n
let err0 = abs(held0 - (0.35))
echo "sample 0: input +0.350 V, held $&held0 V"
meas tran held1 find vdiff at=897n
let err1 = abs(held1 - (-0.25))
echo "sample 1: input -0.250 V, held $&held1 V"
meas tran held2 find vdiff at=947n
let err2 = abs(held2 - (0.15))
echo "sample 2: input +0.150 V, held $&held2 V"
meas tran held3 find vdiff at=997n
let err3 = abs(held3 - (-0.05))
echo "sample 3: input -0.050 V, held $&held3 V"
meas tran held4 find vdiff at=1047n
let err4 = abs(held4 - (0.05))
echo "sample 4: input +0.050 V, held $&held4 V"
meas tran held5 find vdiff at=1097n
let err5 = abs(held5 - (-0.15))
echo "sample 5: input -0.150 V, held $&held5 V"
meas tran held6 find vdiff at=1147n
let err6 = abs(held6 - (0.25))
echo "sample 6: input +0.250 V, held $&held6 V"
meas tran held7 find vdiff at=1197n
let err7 = abs(held7 - (-0.35))
echo "sample 7: input -0.350 V, held $&held7 V"
let worst = err0
if err1 > worst
  let worst = err1
end
if err2 > worst
  let worst = err2
end
if err3 > worst
  let worst = err3
end
if err4 > worst
  let worst = err4
end
if err5 > worst
  let worst = err5
end
if err6 > worst
  let worst = err6
end
if err7 > worst
  let worst = err7
end
let held_error_mv = 1000*worst
echo "held_error_mv = $&held_error_mv"

* output common mode at the end of the last hold
let cm = (v(outp) + v(outn))/2 - v(vocm)
meas tran cm_end find cm at=1197n
let cm_error_mv = 1000*cm_end
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
