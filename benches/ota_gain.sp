* ota_gain: open-loop differential gain of the ota alone, 1 pF per output
xota vdd 0 inp inn outp outn vcmc nbias ncas vcasn vcasp t0 t1 t2 t3 t4 t5 t6 ota

* the bias cell's voltages at this corner, through 10k as from its mirrors
vdd vdd 0 {vdd}
vnbias nbiass 0 {nbias_v}
rnbias nbiass nbias 10k
vncas ncass 0 {ncas_v}
rncas ncass ncas 10k
vvcasn vcasns 0 {vcasn_v}
rvcasn vcasns vcasn 10k
vvcasp vcasps 0 {vcasp_v}
rvcasp vcasps vcasp 10k
vvcmi vcmi 0 {vcmi_v}
vvcmref vcmref 0 {vcmref_v}
vvocm vocm 0 {vocm_v}

* trim at its nominal code 64
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 {vdd}

* inputs at vcmi; slow bench servos hold the outputs at vocm in place of the cmfb
vdm dm 0 dc 0 ac 1
ep inp 0 vol='v(vcmi) + v(dm)/2 - v(sv)/2'
en inn 0 vol='v(vcmi) - v(dm)/2 + v(sv)/2'
esv svd 0 vol='v(outp) - v(outn)'
rsv svd sv 1e12
csv sv 0 1
ecm cmd 0 vol='v(vcmref) + 20*((v(outp) + v(outn))/2 - v(vocm))'
lcm cmd vcmc 1e9

cl1 outp 0 1p
cl2 outn 0 1p

.nodeset v(outp)={vocm_v} v(outn)={vocm_v} v(vcmc)={vcmref_v}

.control
set num_threads=1
op
ac dec 20 1 10g
let ad = v(outp) - v(outn)
meas ac gain_db find vdb(ad) at=1
meas ac ugf when vdb(ad)=0
let ugf_mhz = ugf/1e6
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
