* sfdr: 0.8 Vppd at 1.09375 MHz, 128 held samples at 20 MS/s after eight warm-up periods, test mode on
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
vten tens 0 {vdd}
rten tens ten 1k
ethp thp 0 vol='v(vocm)'
ethn thn 0 vol='v(vocm)'

vclk clks 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
rclk clks clk 50

* 7 cycles in 128 samples, so the record is coherent
vd vd 0 sin(0 0.4 1.09375meg)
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
save outp outn vdd vdd#branch
tran 100p 6.85u 0 200p
let vdiff = v(outp) - v(outn)
wrdata sfdr.dat vdiff
meas tran supply_current avg i(vdd) from=400n to=6.8u
let power_mw = -1000*supply_current*v(vdd)[0]
echo "power_mw = $&power_mw"
let vcm = (v(outp) + v(outn))/2
meas tran cm_start find vcm at=447n
meas tran cm_end find vcm at=6797n
let cm_drift_mv = 1000*(cm_end - cm_start)
echo "cm_drift_mv = $&cm_drift_mv"
.endc
.end
