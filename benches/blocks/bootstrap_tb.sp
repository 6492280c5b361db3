bootstrap switch: on-resistance, edges, tracking and oxide stress

* tt when run on its own. The crossings run removes the .lib, .temp and .param vdd lines and lets
* signoff supply each corner.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2

.include ../../build/netlist/bootstrap.spice

.param edge=100p period=50n fsig=1.09375e6
Vsupply vdd 0 {vdd}

* on-resistance, ph held high after one off phase while a steps across the
* signal range and b sinks 100 uA
Vph1 ph1s 0 pwl(0 0 20n 0 {20n+edge} {vdd})
Vphb1 phb1s 0 pwl(0 {vdd} 20n {vdd} {20n+edge} 0)
Rph1 ph1s ph1 50
Rphb1 phb1s phb1 50
Va1 a1s 0 pwl(0 0.34 60n 0.34 60.1n 0.45 100n 0.45 100.1n 0.6 140n 0.6 140.1n 0.75 180n 0.75 180.1n 0.86)
Ra1 a1s a1 50
X1 vdd 0 ph1 phb1 a1 b1 bootstrap
Cb1 b1 0 1p
Ib1 b1 0 100u

* edges at 20 MHz, a at mid range and b left at 0.4 V by the previous hold
Vph2 ph2s 0 pulse(0 {vdd} 20n {edge} {edge} {period/2-edge} {period})
Vphb2 phb2s 0 pulse({vdd} 0 20n {edge} {edge} {period/2-edge} {period})
Rph2 ph2s ph2 50
Rphb2 phb2s phb2 50
Va2 a2s 0 {vdd/2}
Ra2 a2s a2 50
X2 vdd 0 ph2 phb2 a2 b2 bootstrap
Cb2 b2 0 1p

* tracking of a full-scale sine, ph held high after one off phase
Va3 a3s 0 sin({vdd/2} 0.2 {fsig})
Ra3 a3s a3 50
X3 vdd 0 ph1 phb1 a3 b3 bootstrap
Cb3 b3 0 1p

* clocked sine, for the oxide check over every phase and level
Va4 a4s 0 sin({vdd/2} 0.2 {fsig})
Ra4 a4s a4 50
X4 vdd 0 ph2 phb2 a4 b4 bootstrap
Cb4 b4 0 1p

.ic v(b2)=0.4
.options method=gear reltol=1e-4
.tran 10p 980n 0 50p

.control
set num_threads=1
save vdd ph1 phb1 a1 b1 ph2 phb2 a2 b2 x2.gate a3 b3 a4 b4
+ x3.gate x3.top x3.bottom x3.pass x3.stack
+ x4.gate x4.top x4.bottom x4.pass x4.stack
run

let ron = (v(a1) - v(b1))/100u
meas tran ron_034 find ron at=58n
meas tran ron_045 find ron at=98n
meas tran ron_060 find ron at=138n
meas tran ron_075 find ron at=178n
meas tran ron_086 find ron at=218n
let ron_all = vector(5)
let ron_all[0] = ron_034
let ron_all[1] = ron_045
let ron_all[2] = ron_060
let ron_all[3] = ron_075
let ron_all[4] = ron_086
let ron_max = vecmax(ron_all)
let ron_spread_pct = 100*(ron_086 - ron_034)/ron_034

* turn-on to 90% of the boosted vgs, turn-off to vgs = 0, both from the
* third on phase
let vgs2 = v(x2.gate) - v(a2)
meas tran vgs_on find vgs2 at=144n
let vgs_target = 0.9*vgs_on
let half = vecmax(v(vdd))/2
meas tran t_ph when v(ph2)=$&half rise=3
meas tran t_gate when vgs2=vgs_target rise=3
meas tran t_phb when v(phb2)=$&half rise=3
meas tran t_gate_off when vgs2=0 fall=3
let turn_on_ns = (t_gate - t_ph)*1e9
let turn_off_ns = (t_gate_off - t_phb)*1e9
meas tran gate_off find v(x2.gate) at=169n
let gate_off_mv = 1000*gate_off

* tracking over one signal period
let fsig = 1.09375e6
let tstart = 50e-9
let tstop = tstart + 1/fsig
let vgs3 = v(x3.gate) - v(a3)
meas tran vgs_min min vgs3 from=tstart to=tstop
meas tran vgs_max max vgs3 from=tstart to=tstop
let vgs_ripple_mv = 1000*(vgs_max - vgs_min)
let err3 = v(a3) - v(b3)
meas tran track_err_max max err3 from=tstart to=tstop
meas tran track_err_min min err3 from=tstart to=tstop
let track_err_mv = 1000*max(abs(track_err_max), abs(track_err_min))

* second and third harmonics of b
let w = 2*pi*fsig
let c1 = v(b3)*cos(w*time)
let s1 = v(b3)*sin(w*time)
let c2 = v(b3)*cos(2*w*time)
let s2 = v(b3)*sin(2*w*time)
let c3 = v(b3)*cos(3*w*time)
let s3 = v(b3)*sin(3*w*time)
meas tran ic1 integ c1 from=tstart to=tstop
meas tran is1 integ s1 from=tstart to=tstop
meas tran ic2 integ c2 from=tstart to=tstop
meas tran is2 integ s2 from=tstart to=tstop
meas tran ic3 integ c3 from=tstart to=tstop
meas tran is3 integ s3 from=tstart to=tstop
let h1 = sqrt(ic1^2 + is1^2)
let hd2_db = 20*log10(sqrt(ic2^2 + is2^2)/h1)
let hd3_db = 20*log10(sqrt(ic3^2 + is3^2)/h1)

* worst gate-to-source or gate-to-drain voltage of any device, held and
* clocked. The main switch gate against b is printed apart, because it
* exceeds vdd only across the conducting channel while b catches up with a.
let ox = vector(26)
let ox[0] = vecmax(abs(v(x3.gate) - v(a3)))
let ox[1] = vecmax(abs(v(x3.gate) - v(x3.bottom)))
let ox[2] = vecmax(abs(v(x3.gate) - v(x3.top)))
let ox[3] = vecmax(abs(v(x3.gate) - v(vdd)))
let ox[4] = vecmax(abs(v(x3.pass) - v(x3.gate)))
let ox[5] = vecmax(abs(v(x3.pass) - v(x3.top)))
let ox[6] = vecmax(abs(v(ph1) - v(x3.pass)))
let ox[7] = vecmax(abs(v(ph1) - v(x3.bottom)))
let ox[8] = vecmax(abs(v(ph1) - v(a3)))
let ox[9] = vecmax(abs(v(ph1) - v(x3.stack)))
let ox[10] = vecmax(abs(v(phb1) - v(x3.bottom)))
let ox[11] = vecmax(abs(v(phb1) - v(x3.stack)))
let ox[12] = vecmax(abs(v(vdd) - v(x3.stack)))
let ox[13] = vecmax(abs(v(x4.gate) - v(a4)))
let ox[14] = vecmax(abs(v(x4.gate) - v(x4.bottom)))
let ox[15] = vecmax(abs(v(x4.gate) - v(x4.top)))
let ox[16] = vecmax(abs(v(x4.gate) - v(vdd)))
let ox[17] = vecmax(abs(v(x4.pass) - v(x4.gate)))
let ox[18] = vecmax(abs(v(x4.pass) - v(x4.top)))
let ox[19] = vecmax(abs(v(ph2) - v(x4.pass)))
let ox[20] = vecmax(abs(v(ph2) - v(x4.bottom)))
let ox[21] = vecmax(abs(v(ph2) - v(a4)))
let ox[22] = vecmax(abs(v(ph2) - v(x4.stack)))
let ox[23] = vecmax(abs(v(phb2) - v(x4.bottom)))
let ox[24] = vecmax(abs(v(phb2) - v(x4.stack)))
let ox[25] = vecmax(abs(v(vdd) - v(x4.stack)))
let oxide_max_v = vecmax(ox)
let gate_b = vector(2)
let gate_b[0] = vecmax(abs(v(x3.gate) - v(b3)))
let gate_b[1] = vecmax(abs(v(x4.gate) - v(b4)))
let main_gate_b_max_v = vecmax(gate_b)
meas tran bottom_min_v min v(x4.bottom) from=20n to=tstop

echo "ron_034_ohm = $&ron_034"
echo "ron_045_ohm = $&ron_045"
echo "ron_060_ohm = $&ron_060"
echo "ron_075_ohm = $&ron_075"
echo "ron_086_ohm = $&ron_086"
echo "ron_max_ohm = $&ron_max"
echo "ron_spread_pct = $&ron_spread_pct"
echo "vgs_on_v = $&vgs_on"
echo "turn_on_ns = $&turn_on_ns"
echo "turn_off_ns = $&turn_off_ns"
echo "gate_off_mv = $&gate_off_mv"
echo "vgs_ripple_mv = $&vgs_ripple_mv"
echo "track_err_mv = $&track_err_mv"
echo "hd2_db = $&hd2_db"
echo "hd3_db = $&hd3_db"
let oxide_over_mv = 1000*(oxide_max_v - vecmax(v(vdd)))
echo "oxide_max_v = $&oxide_max_v"
echo "oxide_over_mv = $&oxide_over_mv"
echo "main_gate_b_max_v = $&main_gate_b_max_v"
echo "bottom_min_v = $&bottom_min_v"
.endc

.end
