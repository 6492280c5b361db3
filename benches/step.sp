* step: a 0.8 V differential input step into two stretched holds, and the bootstrap devices' stress, whole circuit
.include whole_circuit.spice

* supply ramped from zero, test mode off
vdd vdd 0 pwl(0 0 50n {vdd})
rten ten 0 1k

* thresholds at vocm
ethp thp 0 vol='v(vocm)'
ethn thn 0 vol='v(vocm)'

* sixteen ordinary periods let the cmfb settle, then holds of 320 ns from 825 ns and from 1170 ns
vclk clks 0 pwl(0 0 25n 0 25.1n {vdd} 50n {vdd} 50.1n 0 75n 0 75.1n {vdd} 100n {vdd} 100.1n 0 125n 0
+ 125.1n {vdd} 150n {vdd} 150.1n 0 175n 0 175.1n {vdd} 200n {vdd} 200.1n 0 225n 0
+ 225.1n {vdd} 250n {vdd} 250.1n 0 275n 0 275.1n {vdd} 300n {vdd} 300.1n 0 325n 0
+ 325.1n {vdd} 350n {vdd} 350.1n 0 375n 0 375.1n {vdd} 400n {vdd} 400.1n 0 425n 0
+ 425.1n {vdd} 450n {vdd} 450.1n 0 475n 0 475.1n {vdd} 500n {vdd} 500.1n 0 525n 0
+ 525.1n {vdd} 550n {vdd} 550.1n 0 575n 0 575.1n {vdd} 600n {vdd} 600.1n 0 625n 0
+ 625.1n {vdd} 650n {vdd} 650.1n 0 675n 0 675.1n {vdd} 700n {vdd} 700.1n 0 725n 0
+ 725.1n {vdd} 750n {vdd} 750.1n 0 775n 0 775.1n {vdd} 800n {vdd} 800.1n 0 825n 0
+ 825.1n {vdd} 1145n {vdd} 1145.1n 0 1170n 0 1170.1n {vdd} 1490n {vdd} 1490.1n 0)
rclk clks clk 50

* input alternates between +0.4 and -0.4 V, changing in the middle of each hold
vd vd 0 pwl(0 0.4 37.5n 0.4 37.6n -0.4 87.5n -0.4 87.6n 0.4 137.5n 0.4 137.6n -0.4 187.5n -0.4
+ 187.6n 0.4 237.5n 0.4 237.6n -0.4 287.5n -0.4 287.6n 0.4 337.5n 0.4 337.6n -0.4 387.5n -0.4
+ 387.6n 0.4 437.5n 0.4 437.6n -0.4 487.5n -0.4 487.6n 0.4 537.5n 0.4 537.6n -0.4 587.5n -0.4
+ 587.6n 0.4 637.5n 0.4 637.6n -0.4 687.5n -0.4 687.6n 0.4 737.5n 0.4 737.6n -0.4 787.5n -0.4
+ 787.6n 0.4 985n 0.4 985.1n -0.4)

* cmfb preset until the supply is up
vcontrol control 0 pwl(0 1 60n 1 60.1n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn vdd inp inn xdut.botp xdut.botn xdut.p1 xdut.p1b xdut.p2 xdut.p2b
+ xdut.xs1p.gate xdut.xs1p.top xdut.xs1p.bottom xdut.xs1p.pass xdut.xs1p.stack
+ xdut.xs1n.gate xdut.xs1n.top xdut.xs1n.bottom xdut.xs1n.pass xdut.xs1n.stack
+ xdut.xs2p.gate xdut.xs2p.top xdut.xs2p.bottom xdut.xs2p.pass xdut.xs2p.stack
+ xdut.xs2n.gate xdut.xs2n.top xdut.xs2n.bottom xdut.xs2n.pass xdut.xs2n.stack
tran 10p 1500n 0 50p
let vdiff = v(outp) - v(outn)
wrdata step.dat vdiff outp outn

* worst terminal voltages of every bootstrap device over the same sequence
define peak(x, y) vecmax(abs(x - y))
let points = length(time)
let missed = 0
let vds_max = 0
let vgs_max = 0
let vgd_max = 0
let vss = 0*time
let supply = v(vdd)

* port nets of each instance, as wired in the hokamp level
let index = 0
foreach inst xs1p xs1n xs2p xs2n
  unlet a b ph phb
  if index = 0
    let a = v(inp)
    let b = v(xdut.botp)
    let ph = v(xdut.p1)
    let phb = v(xdut.p1b)
  end
  if index = 1
    let a = v(inn)
    let b = v(xdut.botn)
    let ph = v(xdut.p1)
    let phb = v(xdut.p1b)
  end
  if index = 2
    let a = v(outp)
    let b = v(xdut.botp)
    let ph = v(xdut.p2)
    let phb = v(xdut.p2b)
  end
  if index = 3
    let a = v(outn)
    let b = v(xdut.botn)
    let ph = v(xdut.p2)
    let phb = v(xdut.p2b)
  end
  let index = index + 1

  * a failed let leaves found short, so a node that was not saved counts as missed
  let found = 0
  let found = length(v(xdut.{$inst}.gate)) + length(v(xdut.{$inst}.top)) + length(v(xdut.{$inst}.bottom))
  let found = found + length(v(xdut.{$inst}.pass)) + length(v(xdut.{$inst}.stack))
  let found = found + length(a) + length(b) + length(ph) + length(phb) + length(supply)
  if found < 10*points
    let missed = missed + 1
    echo "missed nodes of $inst"
  end
  unlet gate top bottom pass stack
  let gate = v(xdut.{$inst}.gate)
  let top = v(xdut.{$inst}.top)
  let bottom = v(xdut.{$inst}.bottom)
  let pass = v(xdut.{$inst}.pass)
  let stack = v(xdut.{$inst}.stack)

  * drain, gate and source of each device, as in the bootstrap schematic
  let ds = 0*vector(12)
  let gs = 0*vector(12)
  let gd = 0*vector(12)
  let ds[0] = peak(b, a)
  let gs[0] = peak(gate, a)
  let gd[0] = peak(gate, b)
  let ds[1] = peak(a, bottom)
  let gs[1] = peak(gate, bottom)
  let gd[1] = peak(gate, a)
  let ds[2] = peak(bottom, vss)
  let gs[2] = peak(phb, vss)
  let gd[2] = peak(phb, bottom)
  let ds[3] = peak(supply, top)
  let gs[3] = peak(gate, top)
  let gd[3] = peak(gate, supply)
  let ds[4] = peak(gate, top)
  let gs[4] = peak(pass, top)
  let gd[4] = peak(pass, gate)
  let ds[5] = peak(pass, supply)
  let gs[5] = peak(ph, supply)
  let gd[5] = peak(ph, pass)
  let ds[6] = peak(pass, bottom)
  let gs[6] = peak(ph, bottom)
  let gd[6] = peak(ph, pass)
  let ds[7] = peak(gate, stack)
  let gs[7] = peak(supply, stack)
  let gd[7] = peak(supply, gate)
  let ds[8] = peak(stack, bottom)
  let gs[8] = peak(phb, bottom)
  let gd[8] = peak(phb, stack)
  let ds[9] = peak(a, bottom)
  let gs[9] = peak(ph, bottom)
  let gd[9] = peak(ph, a)
  let ds[10] = peak(supply, stack)
  let gs[10] = peak(ph, stack)
  let gd[10] = peak(ph, supply)
  let ds[11] = peak(pass, bottom)
  let gs[11] = peak(gate, bottom)
  let gd[11] = peak(gate, pass)

  let k = 0
  foreach device m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12
    let this_ds = ds[k]
    let this_gs = gs[k]
    let this_gd = gd[k]
    echo "$inst $device vds $&this_ds vgs $&this_gs vgd $&this_gd"
    let k = k + 1
  end
  let vds_max = max(vds_max, vecmax(ds))
  let vgs_max = max(vgs_max, vecmax(gs))
  let vgd_max = max(vgd_max, vecmax(gd))
end

* no figure is printed when a node is missing, so the row fails rather than reading zero
if missed = 0
  echo "boot_vds_max = $&vds_max"
  echo "boot_vgs_max = $&vgs_max"
  echo "boot_vgd_max = $&vgd_max"
end
.endc
.end
