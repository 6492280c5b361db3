* a cell with one of each kind of device, a continuation line and a wire load
.subckt sketch vdd vss a b
XM1 a b vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM2 a b vdd vdd sg13_lv_pmos
+ w=2u l=1u ng=1 m=1
XR1 a b vss rppd w=0.5e-6 l=9e-6 m=1 b=0
XC1 a vss cap_cmim w=10e-6 l=10e-6 m=1
x1 b a vdd vss sg13g2_inv_1
Cw1 a vss 2f m=1
.ends
