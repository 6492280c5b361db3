* cmfb_cm: switched-capacitor cmfb around a bench amplifier with a common-mode gain of 40 dB
xcmfb vdd 0 outp outn vcmc vocm vcmref p1 p2 cmfb

vdd vdd 0 {vdd}
evocm vocms 0 vol='v(vdd)/2'
rvocm vocms vocm 1k
vvcmref vcmrefs 0 0.4
rvcmref vcmrefs vcmref 1k

* non-overlapping phases at 20 MHz, starting in hold: p1 samples, p2 holds and refreshes
vp2 p2 0 pulse({vdd} 0 24n 0.1n 0.1n 25.8n 50n)
vp1 p1 0 pulse(0 {vdd} 25n 0.1n 0.1n 23.9n 50n)

* bench amplifier: each output sinks gm*(vcmc - vcmref) into 200k, so its outputs reach vocm
* with vcmc at vcmref, as the replica in the bias cell sets it; the outputs are 0.4 V apart in
* hold and shorted in sample
.param gm=0.5m rout=200k
bop 0 outp i='gm*(v(vcmref) - v(vcmc)) + 0.2/rout*v(p2)/v(vdd)'
bon 0 outn i='gm*(v(vcmref) - v(vcmc)) - 0.2/rout*v(p2)/v(vdd)'
rop outp mid {rout}
ron outn mid {rout}
emid mid 0 vol='v(vdd)/2'
clp outp 0 1p
cln outn 0 1p
* the ota's output-stage gates on vcmc
cgate vcmc 0 20f

* start 100 mV off the settled common mode
.ic v(vcmc)=0.52

.control
set num_threads=1
save outp outn vocm
tran 20p 3u 0 50p
let cm = (v(outp) + v(outn))/2 - v(vocm)
meas tran cm_early avg cm from=1.9u to=1.95u
meas tran cm_avg avg cm from=2.9u to=2.95u
let cm_error_mv = abs(cm_avg)*1000
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
