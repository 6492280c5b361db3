* noise: ota input noise from an open-loop .noise, shaped by the hold loop, plus kT/C
.include hold_loop.spice

* open-loop copy of the ota on the same bias, inputs at vcmi, outputs held at dc by a slow servo
xopen vdd 0 oinp oinn ooutp ooutn ovcmc ibias ncas vcasn vcasp t0 t1 t2 t3 t4 t5 t6 ota
xcmfbo vdd 0 ooutp ooutn ovcmc vocm vcmref 0 vdd cmfb
vdm dm 0 dc 0 ac 1
eop oinp 0 vol='v(vcmi) + v(dm)/2 - v(osv)/2'
eon oinn 0 vol='v(vcmi) - v(dm)/2 + v(osv)/2'
gsv 0 osv ooutp ooutn 1e-12
gsvl osv 0 osv 0 1e-12
csv osv 0 1
eocm ocmd 0 vol='v(vcmref) + 20*((v(ooutp) + v(ooutn))/2 - v(vocm))'
locm ocmd ovcmc 1e9
clo1 ooutp 0 1p
clo2 ooutn 0 1p
* its outputs at mid supply and its servo at zero, or the operating point fell back on ngspice's
* transient at ss_cold and settled elsewhere
.nodeset v(ooutp)={vdd/2} v(ooutn)={vdd/2} v(ovcmc)=0.41 v(osv)=0 v(ocmd)=0.41

* one sampling capacitor in hold, for Cs at this corner
xcs vdd 0 csb 0 cst 0 0 0 vcmi 0 0 sampler
vcsb csb 0 dc 0.6 ac 1
vcst cst 0 dc 0.6

* 2kT in units of 1e-21 J at the run's temperature
bkt kt 0 v='2*1.380649e-2*(temper + 273.15)'

.control
set num_threads=1

* open-loop .noise on the default sparse solver, with every device's contribution
set sqrnoise
noise v(ooutp,ooutn) vdm dec 20 1k 10g 1

* loop gain of the hold loop by Tian's probe, as in the loop_ac bench
ac dec 20 1k 10g
set first = $curplot
let vx1 = (v(xp) - v(xn))/2
let ip1 = (i(vip) - i(vin))/2
let feedback = (v(topp) - v(topn))/(v(outp) - v(outn))
let cs_f = imag(i(vcst))/(2*pi*frequency)
alter vip ac = 0
alter vin ac = 0
alter iip ac = 1
alter iin ac = -1
ac dec 20 1k 10g
set second = $curplot
let vx2 = (v(xp) - v(xn))/2
let ip2 = (i(vip) - i(vin))/2
let loop = -1/(1 - 1/(2*({$first}.ip1*vx2 - {$first}.vx1*ip2) + {$first}.vx1 + ip2))

* R3/R4 drain the top plates below about 300 kHz, which the reset of every sample never lets
* happen. The cap divider's feedback factor is the real part of 1/feedback at any frequency
* (feedback = jw Cs R3/(1 + jw (Cs + Cp) R3)), and the ota gain is the loop gain over feedback.
let feedback_inverse = real(1/{$first}.feedback)
meas ac beta_inverse find feedback_inverse at=1meg
let beta = 1/beta_inverse
meas ac cs find {$first}.cs_f at=1meg
let gain = loop/{$first}.feedback
let response = gain/(1 + gain*beta)
let cs_pf = 1e12*cs
echo "beta = $&beta"
echo "cs_pf = $&cs_pf"
op
set operating = $curplot

* everything that the integration needs, on the noise plot
setplot noise1
let weight = mag({$second}.response)^2
let gain_db = db({$second}.gain)
let beta = {$second}.beta + 0*weight
let cs = {$second}.cs + 0*weight
let kt = {$operating}.v(kt) + 0*weight
set filetype=binary
write noise.raw
.endc
.end
