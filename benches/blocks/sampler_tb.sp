sampler: bottom-plate sampling through the S1 bootstraps, charge injection and reset

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2 vcmi=0.6

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../build/netlist/clkgen.spice
.include ../../build/netlist/bootstrap.spice
.include ../../build/netlist/sampler.spice

.param edge=100p period=50n vd=0.4
Vclkgen vddc 0 {vdd}
Vswitch vdd 0 {vdd}

Vclk clks 0 pulse(0 {vdd} 10n {edge} {edge} {period/2-edge} {period})
Rclk clks clk 50
Vten tens 0 {vdd}
Rten tens ten 50
X1 vddc 0 clk ten p1 p1b p1e p1eb p2 p2b lclk clkgen
Clatch lclk 0 30f
Ccmfb1 p1 0 30f
Ccmfb2 p2 0 30f

* differential input around vocm, 50 Ohm per side
Vvocm vocms 0 {vdd/2}
Rvocm vocms vocm 300
* the input swaps sign in the holds at 70 ns and 120 ns, so the edges at
* 110 ns and 160 ns sample -0.4 V and +0.4 V
Vinp inps vocm pwl(0 {vd/2} 70n {vd/2} {70n+edge} {-vd/2} 120n {-vd/2} {120n+edge} {vd/2})
Vinn inns vocm pwl(0 {-vd/2} 70n {-vd/2} {70n+edge} {vd/2} 120n {vd/2} {120n+edge} {-vd/2})
Rinp inps inp 50
Rinn inns inn 50
XS1p vdd 0 p1 p1b inp botp bootstrap
XS1n vdd 0 p1 p1b inn botn bootstrap

Vvcmi vcmis 0 {vcmi}
Rvcmi vcmis vcmi 300
X2 vdd 0 botp botn topp topn outp outn vcmi p1 p1e sampler
* ota input pair gates on the top plates
Cotap topp 0 200f
Cotan topn 0 200f
Coutp outp 0 1p
Coutn outn 0 1p
* in the first hold this current stands in for the ota and drives the
* outputs 0.4 V apart, so the next p1 edge must clear them
Idrivep 0 outp pwl(0 0 15n 0 15.1n 20u 25n 20u 25.1n 0)
Idriven outn 0 pwl(0 0 15n 0 15.1n 20u 25n 20u 25.1n 0)
* DC path for the outputs, 1 ms time constant
Rbleed1 outp vocm 1g
Rbleed2 outn vocm 1g

* on-resistance of S1e and of the reset switch, both gates at vdd
Vcmir vcmir 0 {vcmi}
Vtopr topr vcmir 20m
Vocmr ocmr 0 {vdd/2}
Voutr outr ocmr 20m
X3 vdd 0 ocmr ocmr topr topr2 outr ocmr vcmir vdd vdd sampler

* the run starts from zero, because a boosted gate that is on has no DC
* solution, and every figure is taken after two clock periods
.options method=gear reltol=1e-4
.ic v(outp)={vdd/2} v(outn)={vdd/2}
.tran 5p 165n uic

.control
set num_threads=1
save vddc p1 p1b p1e p1eb topp topn outp outn vcmi i(vtopr) i(voutr)
run
let supply = vecmax(v(vddc))
let half = supply/2
let top_diff = v(topp) - v(topn)
let top_cm = (v(topp) + v(topn))/2

* top plates 0.3 ns before p1e falls, and 20 ps before S1 starts to open
meas tran p1e_neg when v(p1e)=$&half fall=1 td=105n
meas tran p1_neg when v(p1)=$&half fall=1 td=105n
meas tran p1b_neg when v(p1b)=$&half rise=1 td=105n
meas tran p1e_pos when v(p1e)=$&half fall=1 td=155n
meas tran p1_pos when v(p1)=$&half fall=1 td=155n
meas tran p1b_pos when v(p1b)=$&half rise=1 td=155n
let end_neg = p1e_neg - 0.3n
let end_pos = p1e_pos - 0.3n
let open_neg = min(p1_neg, p1b_neg) - 20p
let open_pos = min(p1_pos, p1b_pos) - 20p
meas tran settle_diff_neg find top_diff at=$&end_neg
meas tran settle_diff_pos find top_diff at=$&end_pos
meas tran settle_cm find top_cm at=$&end_pos
meas tran vcmi_end find v(vcmi) at=$&end_pos
meas tran open_diff_neg find top_diff at=$&open_neg
meas tran open_diff_pos find top_diff at=$&open_pos
meas tran open_cm find top_cm at=$&open_pos

let top_settle_diff_uv_pos = 1e6*settle_diff_pos
let top_settle_diff_uv_neg = 1e6*settle_diff_neg
let top_settle_cm_mv = 1000*(settle_cm - vcmi_end)
let top_error_diff_mv_pos = 1000*open_diff_pos
let top_error_diff_mv_neg = 1000*open_diff_neg
let top_error_offset_uv = 1e6*(open_diff_pos + open_diff_neg)/2
let top_error_signal_uv = 1e6*(open_diff_pos - open_diff_neg)/2
let top_cm_step_mv = 1000*(open_cm - settle_cm)
echo "top_settle_diff_uv_pos = $&top_settle_diff_uv_pos"
echo "top_settle_diff_uv_neg = $&top_settle_diff_uv_neg"
echo "top_settle_cm_mv = $&top_settle_cm_mv"
echo "top_error_diff_mv_pos = $&top_error_diff_mv_pos"
echo "top_error_diff_mv_neg = $&top_error_diff_mv_neg"
echo "top_error_offset_uv = $&top_error_offset_uv"
echo "top_error_signal_uv = $&top_error_signal_uv"
echo "top_cm_step_mv = $&top_cm_step_mv"

* reset from 0.4 V apart down to 1 mV
meas tran p1_rise when v(p1)=$&half rise=1 td=30n
let out_diff = v(outp) - v(outn)
meas tran reset_done when out_diff=1m fall=1 td=30n
let reset_ns = (reset_done - p1_rise)*1e9
echo "reset_ns = $&reset_ns"

meas tran s1e_current find i(vtopr) at=50n
meas tran reset_current find i(voutr) at=50n
let s1e_ron = -20m/s1e_current
let reset_ron = -20m/reset_current
echo "s1e_ron_ohm = $&s1e_ron"
echo "reset_ron_ohm = $&reset_ron"
.endc

.end
