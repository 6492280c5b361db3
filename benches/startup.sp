* startup: supply ramp from zero with the clock running, against a settled run of the same circuit
xdut vdd 0 inp inn outp outn vocm ibias clk t0 t1 t2 t3 t4 t5 ten thp thn cmp hokamp
.include ../top/hokamp.spice

* the first run holds the supply at vdd, the second ramps it from zero in 1 us
vdd vdd 0 pwl(0 {vdd} 30u {vdd})
iref pb 0 10u
xpb pb pb vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xpo ibias pb vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1

rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rt3 t3 0 1k
rt4 t4 0 1k
et5 t5s 0 vol='v(vdd)'
rt5 t5s t5 1k
rten ten 0 1k
ethp thp 0 vol='v(vocm)'
ethn thn 0 vol='v(vocm)'

* the clock source runs from the ramping supply, as an on-chip driver would
eclk clks 0 vol='v(vdd)*v(phase)'
vphase phase 0 pulse(0 1 25n 100p 100p 24.9n 50n)
rclk clks clk 50

* a held input level, so the output common mode and the held value are both defined
ep inps 0 vol='v(vocm) + 0.1'
en inns 0 vol='v(vocm) - 0.1'
rp inps inp 50
rn inns inn 50

cl1 outp 0 1p
cl2 outn 0 1p

* bench switch that presets the cmfb node to the cmfb reference, for the settled run only
scm xdut.vcmc xdut.vcmref control 0 preset_switch
vcontrol control 0 pwl(0 1 2n 1 2.1n 0)
.model preset_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15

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
let supply = v(vdd)[0]
set supplyvalue = "$&supply"
destroy all
alter @vcontrol[pwl] = [ 0 0 1 0 ]
alter @vdd[pwl] = [ 0 0 1u $supplyvalue 30u $supplyvalue ]
tran 100p 7u 0 500p
let vcm = (v(outp) + v(outn))/2
let vcmi = v(xdut.vcmi)
let ncas = v(xdut.ncas)
wrdata startup.dat vcm vcmi ncas
.endc
.end
