* step: a 0.8 V differential input step into two stretched holds, and the device stress, whole circuit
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
echo $ROOT > stress_root.txt
.endc
.include stress_plan.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn
tran 10p 1500n 0 50p
let vdiff = v(outp) - v(outn)
wrdata step.dat vdiff outp outn
.endc
.include stress_peaks.spice
.end
