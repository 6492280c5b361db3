latch block testbench: decisions, decision time, kickback and supply current

* tt when run on its own. The crossings run removes the .lib, .temp and .param vdd lines and lets
* signoff supply each corner.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../build/netlist/latch.spice
.param vdd=1.2
.param period=50n
.temp 27

.options method=gear reltol=1e-4

* level is thp - thn. The first evaluation sees level - overdrive, the second and
* third level + overdrive, so cmp toggles in the second and must hold in the third.
.param level=0.36 overdrive=5m
.param vcm={vdd/2}
.param vd1={level-overdrive} vd2={level+overdrive}

* supplies
Vdd vdd 0 {vdd}
Vclkdd vddclk 0 {vdd}
Vss vss 0 0

* lclk, 20 MHz, through 50 Ohm into the kit clock buffer
Vclk clksrc 0 pulse(0 {vdd} 5n 100p 100p 24.9n {period})
Rclk clksrc clkin 50
Xbuf lclk clkin vddclk vss sg13g2_buf_4

* held inputs, stepped in the middle of the first precharge phase
Vinp srcp 0 pwl(0 {vcm+vd1/2} 40n {vcm+vd1/2} 40.1n {vcm+vd2/2})
Vinn srcn 0 pwl(0 {vcm-vd1/2} 40n {vcm-vd1/2} 40.1n {vcm-vd2/2})
Rinp srcp inp 1k
Rinn srcn inn 1k
Cinp inp vss 1p
Cinn inn vss 1p

* thresholds
Vthp thsrcp 0 {vcm+level/2}
Vthn thsrcn 0 {vcm-level/2}
Rthp thsrcp thp 1k
Rthn thsrcn thn 1k

Xdut vdd vss inp inn thp thn lclk cmp latch
Ccmp cmp vss 5f

.control
set num_threads=1
save v(vdd) v(lclk) v(cmp) v(inp) v(inn) i(Vdd)

let levels = vector(4)
let levels[0] = 0.36
let levels[1] = 0.44
let levels[2] = -0.36
let levels[3] = -0.44
let overdrives = vector(4)
let overdrives[0] = 5m
let overdrives[1] = -5m
let overdrives[2] = 2m
let overdrives[3] = -2m

let wrong = 0
let late = 0
let runs = 0
let tdec_max = 0
let tdec_sum = 0
let glitch_max = 0
let kick_max = 0
let iavg_sum = 0

let i = 0
while i < 4
  let j = 0
  while j < 4
    let lv = levels[i]
    let od = overdrives[j]
    alterparam level = $&lv
    alterparam overdrive = $&od
    reset
    tran 5p 140n 0 10p
    let half = v(vdd)[0]/2

    * decisions at the end of each evaluation and of the precharge after it
    meas tran eval1 find v(cmp) at=29n
    meas tran hold1 find v(cmp) at=54.5n
    meas tran eval2 find v(cmp) at=79n
    meas tran hold2 find v(cmp) at=104.5n
    meas tran eval3 find v(cmp) at=129n
    meas tran hold3 find v(cmp) at=139.5n
    let first = (od lt 0)
    let second = (od gt 0)
    let errors = abs((eval1 gt half) - first) + abs((hold1 gt half) - first)
    let errors = errors + abs((eval2 gt half) - second) + abs((hold2 gt half) - second)
    let errors = errors + abs((eval3 gt half) - second) + abs((hold3 gt half) - second)
    let wrong = wrong + errors

    * decision time of the toggling evaluation. The last crossing is taken, so a
    * glitch in the third evaluation shows up as a late decision.
    meas tran tclk when v(lclk)=$&half rise=2
    meas tran tcmp when v(cmp)=$&half cross=last
    let tdec = tcmp - tclk
    if (tdec lt 0) or (tdec gt 20n)
      let late = late + 1
    else
      let tdec_sum = tdec_sum + tdec
      if tdec gt tdec_max
        let tdec_max = tdec
      end
    end

    * cmp must not move while the third evaluation repeats the decision
    meas tran cmax max v(cmp) from=104.5n to=139.5n
    meas tran cmin min v(cmp) from=104.5n to=139.5n
    if od gt 0
      let glitch = v(vdd)[0] - cmin
    else
      let glitch = cmax
    end
    if glitch gt glitch_max
      let glitch_max = glitch
    end

    * differential kickback against the settled value before the second evaluation
    let vdiff = v(inp) - v(inn)
    meas tran base find vdiff at=54.5n
    meas tran dmax max vdiff from=54.5n to=104.5n
    meas tran dmin min vdiff from=54.5n to=104.5n
    let kick = max(abs(dmax - base), abs(dmin - base))
    if kick gt kick_max
      let kick_max = kick
    end

    * supply current over two periods
    let idd = -i(Vdd)
    meas tran iavg avg idd from=30n to=130n
    let iavg_sum = iavg_sum + iavg

    let tdec_ps = tdec/1p
    let kick_mv = kick/1m
    echo level $&lv overdrive $&od errors $&errors decision_ps $&tdec_ps kickback_mv $&kick_mv
    let runs = runs + 1
    let j = j + 1
  end
  let i = i + 1
end

* idle current with lclk held low after one evaluation. The operating point leaves
* the set-reset latch metastable, drawing crowbar current until lclk first rises.
alterparam period = 10u
reset
tran 1n 2u
let idd = -i(Vdd)
meas tran iidle avg idd from=1.9u to=2u

let decision_ps = tdec_max/1p
let decision_avg_ps = tdec_sum/(runs - late)/1p
let glitch_mv = glitch_max/1m
let kickback_mv = kick_max/1m
let supply_ua = iavg_sum/runs/1u
let idle_na = iidle/1n
echo wrong_decisions = $&wrong
echo late_decisions = $&late
echo decision_ps = $&decision_ps
echo decision_avg_ps = $&decision_avg_ps
echo glitch_mv = $&glitch_mv
echo kickback_mv = $&kickback_mv
echo supply_ua = $&supply_ua
echo idle_na = $&idle_na
.endc

.end
