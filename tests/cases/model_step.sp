* model step case: two ordinary holds and a stretched one
vclk clks 0 pwl(0 0 25n 0 25.1n {vdd} 50n {vdd} 50.1n 0 75n 0
+ 75.1n {vdd} 100n {vdd} 100.1n 0 125n 0 125.1n {vdd} 300n {vdd} 300.1n 0)
rclk clks clk 50
vd vd 0 pwl(0 0.4 37.5n 0.4 37.6n -0.4 87.5n -0.4 87.6n 0.3)
.end
