* margins: drain margins of the ota output stage with its outputs forced, and the bias mirror currents
.include @HEADER@
.include @NETLIST@

xbias vdd 0 ibias ncas vcmi vcasn vcasp vcmref vocm bias
xota vdd 0 inp inn outp outn vcmc ibias ncas vcasn vcasp t0 t1 t2 t3 t4 t5 t6 ota

* bench current through a pmos mirror
vdd vdd 0 {vdd}
iref pb 0 10u
xpb pb pb vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xpo ibias pb vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1

* trim at its nominal code 64
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 {vdd}

* outputs held at vocm +- half the target by sources, whose currents the input difference and the
* cmfb gate servo to zero, so every device carries what it carries in the loop at that output
vtarget target 0 @TARGET@
eop outp_s 0 vol='v(vocm) + v(target)/2'
eon outn_s 0 vol='v(vocm) - v(target)/2'
vop outp_s outp 0
von outn_s outn 0
bdm dm 0 v=3e3*(i(vop) - i(von))
ep inp 0 vol='v(vcmi) + v(dm)/2'
en inn 0 vol='v(vcmi) - v(dm)/2'
bcm vcmc 0 v=v(vcmref) - 3e3*(i(vop) + i(von))

.include bias_seed.spice
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xota.a)=0.4 v(xota.b)=0.4 v(xota.c)=0.4
* every node gets 1 TOhm to ground, and the forced target is reached by a dc sweep from zero,
* because a plain operating point at -0.4 V failed at ss_cold
.options rshunt=1e12

.control
set num_threads=1
dc vtarget 0 @TARGET@ @STEP@
let residual_ua = 1e6*vecmax(abs(i(vop))) + 1e6*vecmax(abs(i(von)))
echo "residual $&residual_ua"
let reference_ua = 1e6*abs(@n.xpo.nsg13_lv_pmos[ids])
echo "reference $&reference_ua"
@PROBES@
.endc
.end
