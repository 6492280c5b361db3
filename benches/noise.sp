* noise: the ota in hold with its feedback caps, .noise at the differential output plus kT/C
xbias vdd 0 ibias ncas vcmi vcasn vcasp vcmref vocm bias
xota vdd 0 topn topp outp outn vcmc ibias ncas vcasn vcasp t0 t1 t2 t3 t4 t5 t6 ota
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

* dc paths for the floating top plates and the cmfb node, noiseless and open above 1 Hz
ltp topp vcmi 1e9
ltn topn vcmi 1e9
ecm cmd 0 vol='v(vcmref) + 20*((v(outp) + v(outn))/2 - v(vocm))'
lcm cmd vcmc 1e9

cl1 outp 0 1p
cl2 outn 0 1p

* reference source for .noise, which needs one. Only the output noise is read.
vref nref 0 dc 0 ac 1
rref nref 0 1k

* kT/C of the sampled charge at the run's temperature, 1 pF per side, differential
bktc ktc 0 v='sqrt(2*1.380649e-23*(temper + 273.15)/1p)'

* starting point for the operating point, which can fail at ff_cold without it
.nodeset v(ibias)=0.35 v(ncas)=0.5 v(vcmi)=0.7 v(outp)=0.6 v(outn)=0.6 v(vcmc)=0.4

.control
set num_threads=1
* from 1 MHz: below it R3/R4 open the loop of this static run with a 90 us time constant that a
* 25 ns hold never sees, so the run would count open-loop noise that the clocked circuit has not
noise v(outp,outn) vref dec 20 1meg 10g
setplot noise2
let hold_uv = 1e6*onoise_total
echo "hold_uv = $&hold_uv"
op
let ktc_uv = 1e6*v(ktc)
echo "ktc_uv = $&ktc_uv"
let total_uv = sqrt(noise2.hold_uv^2 + ktc_uv^2)
echo "total_uv = $&total_uv"
.endc
.end
