clock generator: phase gaps, complement skew, latch clock and supply current

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../build/netlist/clkgen.spice
.include ../../build/netlist/bootstrap.spice
.include ../../build/netlist/sampler.spice

.param edge=100p period=50n
Vclkgen vddc 0 {vdd}
Vswitch vdd 0 {vdd}

Vclk clks 0 pulse(0 {vdd} 10n {edge} {edge} {period/2-edge} {period})
Rclk clks clk 50
* ten drops while clk is high, so the last sample phase must keep lclk low
Vten tens 0 pwl(0 {vdd} 170n {vdd} {170n+edge} 0)
Rten tens ten 50

X1 vddc 0 clk ten p1 p1b p1e p1eb p2 p2b lclk clkgen

* loads of the S1 and S2 bootstraps and the sampler, with the CMFB switch
* gates and the latch clock input lumped
Vvocm vocms 0 {vdd/2}
Rvocm vocms vocm 300
Vinp inps vocm 0.1
Vinn inns vocm -0.1
Rinp inps inp 50
Rinn inns inn 50
Vvcmi vcmis 0 {vdd/2}
Rvcmi vcmis vcmi 300
XS1p vdd 0 p1 p1b inp botp bootstrap
XS1n vdd 0 p1 p1b inn botn bootstrap
XS2p vdd 0 p2 p2b outp botp bootstrap
XS2n vdd 0 p2 p2b outn botn bootstrap
XCs vdd 0 botp botn topp topn outp outn vcmi p1 p1e sampler
Coutp outp 0 1p
Coutn outn 0 1p
Rkeepp outp vocm 100meg
Rkeepn outn vocm 100meg
Ccmfb1 p1 0 30f
Ccmfb2 p2 0 30f
Clatch lclk 0 30f
Cp1eb p1eb 0 10f

* the run starts from zero, because a boosted gate that is on has no DC
* solution, and every figure is taken after two clock periods
.options method=gear reltol=1e-4
.tran 5p 215n uic

.control
set num_threads=1
save vddc clk p1 p1b p1e p1eb p2 p2b lclk i(vclkgen) i(vswitch)
run
let supply = vecmax(v(vddc))
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply

* clk rises at 60 ns (sample to hold) and falls at 85 ns (hold to sample)
meas tran clk_rise when v(clk)=$&half rise=1 td=55n
meas tran clk_fall when v(clk)=$&half fall=1 td=80n
meas tran p1_fall when v(p1)=$&half fall=1 td=55n
meas tran p1b_rise when v(p1b)=$&half rise=1 td=55n
meas tran p1e_fall when v(p1e)=$&half fall=1 td=55n
meas tran p1eb_rise when v(p1eb)=$&half rise=1 td=55n
meas tran p2_rise when v(p2)=$&half rise=1 td=55n
meas tran p2b_fall when v(p2b)=$&half fall=1 td=55n
meas tran lclk_fall when v(lclk)=$&half fall=1 td=55n
meas tran lclk_rise when v(lclk)=$&half rise=1 td=80n
meas tran p2_fall when v(p2)=$&half fall=1 td=80n
meas tran p2b_rise when v(p2b)=$&half rise=1 td=80n
meas tran p1_rise when v(p1)=$&half rise=1 td=80n
meas tran p1b_fall when v(p1b)=$&half fall=1 td=80n
meas tran p1e_rise when v(p1e)=$&half rise=1 td=80n
meas tran p1eb_fall when v(p1eb)=$&half fall=1 td=80n

* a switch counts as open from the first of its two gate edges and as
* closed from the last of them
let gap12_ns = (min(p2_rise, p2b_fall) - max(p1_fall, p1b_rise))*1e9
let gap21_ns = (min(p1_rise, p1b_fall) - max(p2_fall, p2b_rise))*1e9
let p1e_lead_ns = (min(p1_fall, p1b_rise) - max(p1e_fall, p1eb_rise))*1e9
let p1e_lag_ns = (min(p1e_rise, p1eb_fall) - max(p1_rise, p1b_fall))*1e9
let p2_after_lclk_ns = (p2_fall - lclk_rise)*1e9
let lclk_rise_delay_ns = (lclk_rise - clk_fall)*1e9
let lclk_fall_delay_ns = (lclk_fall - clk_rise)*1e9
let sample_edge_delay_ns = (p1e_fall - clk_rise)*1e9

let skew = vector(6)
let skew[0] = abs(p1_fall - p1b_rise)
let skew[1] = abs(p1_rise - p1b_fall)
let skew[2] = abs(p2_rise - p2b_fall)
let skew[3] = abs(p2_fall - p2b_rise)
let skew[4] = abs(p1e_fall - p1eb_rise)
let skew[5] = abs(p1e_rise - p1eb_fall)
let skew_max_ps = vecmax(skew)*1e12

* 10-90% edges of the heavily loaded outputs
meas tran p1_r10 when v(p1)=$&low rise=1 td=80n
meas tran p1_r90 when v(p1)=$&high rise=1 td=80n
meas tran p2_r10 when v(p2)=$&low rise=1 td=55n
meas tran p2_r90 when v(p2)=$&high rise=1 td=55n
meas tran p1e_f90 when v(p1e)=$&high fall=1 td=55n
meas tran p1e_f10 when v(p1e)=$&low fall=1 td=55n
let edges = vector(3)
let edges[0] = p1_r90 - p1_r10
let edges[1] = p2_r90 - p2_r10
let edges[2] = p1e_f10 - p1e_f90
let edge_max_ps = vecmax(edges)*1e12

meas tran supply_avg avg i(vclkgen) from=60n to=160n
let supply_ua = -1e6*supply_avg
* the four bootstraps recharge their boost caps from the switch supply
meas tran switch_avg avg i(vswitch) from=60n to=160n
let bootstrap_supply_ua = -1e6*switch_avg
meas tran lclk_off_max max v(lclk) from=185n to=210n

echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"
echo "p1e_lead_ns = $&p1e_lead_ns"
echo "p1e_lag_ns = $&p1e_lag_ns"
echo "p2_after_lclk_ns = $&p2_after_lclk_ns"
echo "lclk_rise_delay_ns = $&lclk_rise_delay_ns"
echo "lclk_fall_delay_ns = $&lclk_fall_delay_ns"
echo "sample_edge_delay_ns = $&sample_edge_delay_ns"
echo "skew_max_ps = $&skew_max_ps"
echo "edge_max_ps = $&edge_max_ps"
echo "supply_ua = $&supply_ua"
echo "bootstrap_supply_ua = $&bootstrap_supply_ua"
echo "lclk_off_max_v = $&lclk_off_max"
.endc

.end
