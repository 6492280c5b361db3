* output stage and bias mirrors as an extraction names them, drain and source of some swapped
.subckt ota vdd vss inp inn outp outn vcmc nbias ncas vcasn vcasp
X0 vss c a vss sg13_lv_nmos w=4e-05 l=0.3u ng=20
X1 m7 a vss vss sg13_lv_nmos w=1.2e-05 l=0.3u ng=6
X2 vss b m8 vss sg13_lv_nmos w=1.2e-05 l=0.3u ng=6
X3 vdd m7 m7 vdd sg13_lv_pmos w=2.4e-05 l=0.13u ng=12
X4 m8 m8 vdd vdd sg13_lv_pmos w=2.4e-05 l=0.13u ng=12
X5 x9 m7 vdd vdd sg13_lv_pmos w=3.6e-05 l=0.13u ng=18
X6 vdd m8 x10 vdd sg13_lv_pmos w=3.6e-05 l=0.13u ng=18
X7 outn vcasp x9 vdd sg13_lv_pmos w=9.6e-05 l=0.2u ng=48
X8 x10 vcasp outp vdd sg13_lv_pmos
+ w=9.6e-05 l=0.2u ng=48
X9 x11 b vss vss sg13_lv_nmos w=1.2e-05 l=0.3u ng=6
X10 vss a x12 vss sg13_lv_nmos w=1.2e-05 l=0.3u ng=6
X11 x11 vcmc vss vss sg13_lv_nmos w=6e-06 l=0.5u ng=3
X12 x12 vcmc vss vss sg13_lv_nmos w=6e-06 l=0.5u ng=3
X13 outn vcasn x11 vss sg13_lv_nmos w=7.2e-05 l=0.4u ng=36
X14 x12 vcasn outp vss sg13_lv_nmos w=7.2e-05 l=0.4u ng=36
X15 n17 nbias vss vss sg13_lv_nmos w=1.6e-05 l=1u ng=4
X16 vss vss vss vss sg13_lv_nmos w=2u l=0.3u
C1 a vss 1f
.ends
.subckt bias vdd vss ibias ncas vcmi vcasn vcasp vcmref vocm
XMB1 nb1 ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XMB3 nb3 ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XMB2 nb2 ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XMP7 ncas pref vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=1
XRN vcasn ncd vss rppd w=0.5e-6 l=22e-6 m=1 b=0
.ends
