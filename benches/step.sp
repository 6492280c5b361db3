* step: a 0.8 V differential input step into two stretched holds, whole circuit
xdut vdd 0 inp inn outp outn vocm ibias clk t0 t1 t2 t3 t4 t5 ten thp thn cmp hokamp
.include ../top/hokamp.spice

vdd vdd 0 {vdd}
iref pb 0 10u
xpb pb pb vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xpo ibias pb vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1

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

* four ordinary periods, then holds of 320 ns from 225 ns and from 570 ns
vclk clks 0 pwl(0 0 25n 0 25.1n {vdd} 50n {vdd} 50.1n 0 75n 0 75.1n {vdd} 100n {vdd} 100.1n 0
+ 125n 0 125.1n {vdd} 150n {vdd} 150.1n 0 175n 0 175.1n {vdd} 200n {vdd} 200.1n 0
+ 225n 0 225.1n {vdd} 545n {vdd} 545.1n 0 570n 0 570.1n {vdd} 890n {vdd} 890.1n 0)
rclk clks clk 50

* input alternates between +0.4 and -0.4 V, changing in the middle of each hold
vd vd 0 pwl(0 0.4 37.5n 0.4 37.6n -0.4 87.5n -0.4 87.6n 0.4 137.5n 0.4 137.6n -0.4
+ 187.5n -0.4 187.6n 0.4 385n 0.4 385.1n -0.4)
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
set wr_singlescale
set wr_vecnames
save outp outn
tran 10p 900n 0 50p
let vdiff = v(outp) - v(outn)
wrdata step.dat vdiff
.endc
.end
