* ota with its bias and cmfb in the hold phase, open loop at ac, for the ac benches
xbias vdd 0 ibias ncas vcmi vcasn vcasp vcmref vocm bias
xota vdd 0 inp inn outp outn vcmc ibias ncas vcasn vcasp t0 t1 t2 t3 t4 t5 t6 ota
xcmfb vdd 0 outp outn vcmc vocm vcmref p1 p2 cmfb

* supply and bench current (a pmos mirror gives the pin a real compliance)
vdd vdd 0 {vdd}
iref pb 0 10u
xpb pb pb vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xpo ibias pb vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1

* trim at its nominal code 64, hold phase static
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 {vdd}
vp1 p1 0 0
vp2 p2 0 {vdd}

* inputs at vcmi with common-mode and differential drives, and slow servos that hold the outputs
* at their dc point
vdm dm 0 dc 0 ac 1
vcm cm 0 dc 0 ac 0
ep inp 0 vol='v(vcmi) + v(cm) + v(dm)/2 - v(sv)/2'
en inn 0 vol='v(vcmi) + v(cm) - v(dm)/2 + v(sv)/2'
esv svd 0 vol='v(outp) - v(outn)'
rsv svd sv 1e12
csv sv 0 1
ecm cmd 0 vol='v(vcmref) + 20*((v(outp) + v(outn))/2 - v(vocm))'
lcm cmd vcmc 1e9

cl1 outp 0 1p
cl2 outn 0 1p

* starting point for the operating point: the bias seed, the outputs at mid supply and the servo at zero
.include bias_seed.spice
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(vcmc)=0.41 v(sv)=0
* every node also gets 1 TOhm to ground, as in the hold loop, because the open-loop operating point
* failed at ss_cold in the model's ota deck without it
.options rshunt=1e12
