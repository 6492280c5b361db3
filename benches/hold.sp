* hold: the whole sample-and-hold at one corner, eight held samples against their inputs
xdut vdd 0 inp inn outp outn vocm ibias clk t0 t1 t2 t3 t4 t5 ten thp thn cmp hokamp
.include ../top/hokamp.spice

* supply, bench current through a pmos mirror for real compliance
vdd vdd 0 {vdd}
iref pb 0 10u
xpb pb pb vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xpo ibias pb vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1

* static pins through 1k: trim code 32, test mode off
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rt3 t3 0 1k
rt4 t4 0 1k
vt5 t5s 0 {vdd}
rt5 t5s t5 1k
rten ten 0 1k
ethp thp 0 vol='v(vocm)'
ethn thn 0 vol='v(vocm)'

* 20 MHz clock through 50 ohm, 100 ps edges, low samples and high holds
vclk clks 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
rclk clks clk 50

* staircase input, one level for each sample, common mode from the vocm pin, 50 ohm per side
vd vd 0 pwl(0 0 187.5n 0.0 187.6n 0.35 237.5n 0.35 237.6n -0.25 287.5n -0.25 287.6n 0.15 337.5n 0.15 337.6n -0.05 387.5n -0.05 387.6n 0.05 437.5n 0.05 437.6n -0.15 487.5n -0.15 487.6n 0.25 537.5n 0.25 537.6n -0.35)
ep inps 0 vol='v(vocm) + v(vd)/2'
en inns 0 vol='v(vocm) - v(vd)/2'
rp inps inp 50
rn inns inn 50

cl1 outp 0 1p
cl2 outn 0 1p

* bench switch that presets the cmfb node to the cmfb reference for the first 2 ns, so every corner
* starts near its settled common mode without a corner-specific .ic
scm xdut.vcmc xdut.vcmref control 0 preset_switch
vcontrol control 0 pwl(0 1 2n 1 2.1n 0)
.model preset_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15

.control
set num_threads=1
save outp outn
tran 100p 650n 0 200p
let vdiff = v(outp) - v(outn)
meas tran held0 find vdiff at=247n
let err0 = abs(held0 - (0.35))
echo "sample 0: input +0.350 V, held $&held0 V"
meas tran held1 find vdiff at=297n
let err1 = abs(held1 - (-0.25))
echo "sample 1: input -0.250 V, held $&held1 V"
meas tran held2 find vdiff at=347n
let err2 = abs(held2 - (0.15))
echo "sample 2: input +0.150 V, held $&held2 V"
meas tran held3 find vdiff at=397n
let err3 = abs(held3 - (-0.05))
echo "sample 3: input -0.050 V, held $&held3 V"
meas tran held4 find vdiff at=447n
let err4 = abs(held4 - (0.05))
echo "sample 4: input +0.050 V, held $&held4 V"
meas tran held5 find vdiff at=497n
let err5 = abs(held5 - (-0.15))
echo "sample 5: input -0.150 V, held $&held5 V"
meas tran held6 find vdiff at=547n
let err6 = abs(held6 - (0.25))
echo "sample 6: input +0.250 V, held $&held6 V"
meas tran held7 find vdiff at=597n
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
.endc
.end
