* booster: inversion gain and replica gm, first stage with a and b held at ac ground
.include open_loop.spice

* a and b see 0 V sources into 1 F, so their ac currents are read while the dc point stays free
va xota.a ag 0
ca ag 0 1
vb xota.b bg 0
cb bg 0 1

.control
set num_threads=1
ac lin 1 1 1
let ia_dm = real(i(va))
alter vdm ac = 0
alter vcm ac = 1
ac lin 1 1 1
let ia_cm = real(i(va))
let inv_gain = real(v(xota.vrep))/real(v(xota.s))
let gm1 = 2*ac1.ia_dm
let gm_ratio = (ia_cm - gm1)/(inv_gain*gm1)
echo "inv_gain = $&inv_gain"
echo "gm_ratio = $&gm_ratio"
let gm1_us = 1e6*abs(gm1)
echo "gm1_us = $&gm1_us"
.endc
.end
