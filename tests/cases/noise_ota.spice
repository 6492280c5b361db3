* ota of the noise tests, one device of each group, drain and source of M3 in extracted order
.subckt ota vdd vss inp inn outp outn vcmc nbias
XM1 a inp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=1
XM15 a vrep vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=1
X0 vss c a vss sg13_lv_nmos w=40u l=0.3u ng=20
XM7 m7 m7 vdd vdd sg13_lv_pmos w=24u l=0.13u
+ ng=12 m=1
XR1 a c vss rppd w=1e-6 l=6e-6 m=1 b=0
XR3 inp s vss rppd w=0.5e-6 l=960e-6 m=1 b=0
Rfloat0 net_0 0 1e15
Cw0 a b 5f
.ends
