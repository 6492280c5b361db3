* model step case: the clock rises and stays high
vclk clks 0 pwl(0 0 25n 0 25.1n {vdd})
vd vd 0 pwl(0 0.4 37.5n 0.4)
.end
