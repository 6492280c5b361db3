* flip-around hold loop with the switches in their hold state, broken at the ota outputs by Tian's probe
xbias vdd 0 ibias ncas vcmi vcasn vcasp vcmref vocm bias
xota vdd 0 topn topp xp xn vcmc ibias ncas vcasn vcasp t0 t1 t2 t3 t4 t5 t6 ota
xcmfb vdd 0 outp outn vcmc vocm vcmref 0 vdd cmfb
xsamp vdd 0 botp botn topp topn outp outn vcmi 0 0 sampler
xs1p vdd 0 0 vdd inp botp bootstrap
xs1n vdd 0 0 vdd inn botn bootstrap
xlatch vdd 0 outp outn vocm vocm 0 cmp latch

* S2 in its hold state: the bootstrap's main device with its gate one supply above the output
xs2p outp gp botp 0 sg13_lv_nmos w=8u l=0.13u ng=4 m=1
xs2n outn gn botn 0 sg13_lv_nmos w=8u l=0.13u ng=4 m=1
egp gp 0 vol='v(outp) + v(vdd)'
egn gn 0 vol='v(outn) + v(vdd)'

vdd vdd 0 {vdd}
iref pb 0 10u
xpb pb pb vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xpo ibias pb vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 {vdd}
ein inps 0 vol='v(vocm)'
rinp inps inp 50
rinn inps inn 50

* dc paths for the floating top plates and the cmfb node, open at loop frequencies
ltp topp vcmi 1e9
ltn topn vcmi 1e9
ecm cmd 0 vol='v(vcmref) + 20*((v(outp) + v(outn))/2 - v(vocm))'
lcm cmd vcmc 1e9

* Tian's probe on each side: series voltage source and shunt current source
vip xp outp dc 0 ac 1
vin xn outn dc 0 ac -1
iip 0 xp dc 0 ac 0
iin 0 xn dc 0 ac 0

cl1 outp 0 1p
cl2 outn 0 1p

* starting point for the operating point: the bias seed, the outputs and bottom plates at mid supply,
* and the top plates at vcmi, which the 1 GH paths give them at dc. Every node also gets 1 TOhm to
* ground, which moved no figure of loop_ac at tt, ss_hot or ff_cold
.include bias_seed.spice
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(botp)={vdd/2} v(botn)={vdd/2} v(vcmc)=0.41
+ v(topp)={vdd-0.54} v(topn)={vdd-0.54}
.options rshunt=1e12
