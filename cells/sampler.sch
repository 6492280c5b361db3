v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=l1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=l2 lab=vss}
C {iopin.sym} -600 -360 0 0 {name=l3 lab=botp}
C {iopin.sym} -600 -340 0 0 {name=l4 lab=botn}
C {iopin.sym} -600 -320 0 0 {name=l5 lab=topp}
C {iopin.sym} -600 -300 0 0 {name=l6 lab=topn}
C {iopin.sym} -600 -280 0 0 {name=l7 lab=outp}
C {iopin.sym} -600 -260 0 0 {name=l8 lab=outn}
C {iopin.sym} -600 -240 0 0 {name=l9 lab=vcmi}
C {ipin.sym} -600 -220 0 0 {name=l10 lab=p1}
C {ipin.sym} -600 -200 0 0 {name=l11 lab=p1e}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l12 lab=topp}
C {lab_pin.sym} 0 30 0 1 {name=l13 lab=botp}
T {0.5 pf unit, 18.2 um square with its edge term} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C2 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l14 lab=topp}
C {lab_pin.sym} 0 230 0 1 {name=l15 lab=botp}
T {0.5 pf unit, 18.2 um square with its edge term} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C3 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l16 lab=topn}
C {lab_pin.sym} 400 30 0 1 {name=l17 lab=botn}
T {0.5 pf unit, 18.2 um square with its edge term} 460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=C4 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 1 {name=l18 lab=topn}
C {lab_pin.sym} 400 230 0 1 {name=l19 lab=botn}
T {0.5 pf unit, 18.2 um square with its edge term} 460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=M1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l20 lab=topp}
C {lab_pin.sym} -20 450 0 0 {name=l21 lab=p1e}
C {lab_pin.sym} 20 480 0 1 {name=l22 lab=vcmi}
C {lab_pin.sym} 20 450 0 1 {name=l23 lab=vss}
T {l=0.5u for the low vt, ron under 300 ohm at vcmi 0.45 v, ss_cold} 90 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 450 0 0 {name=M2 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 420 0 1 {name=l24 lab=topn}
C {lab_pin.sym} 380 450 0 0 {name=l25 lab=p1e}
C {lab_pin.sym} 420 480 0 1 {name=l26 lab=vcmi}
C {lab_pin.sym} 420 450 0 1 {name=l27 lab=vss}
T {matches m1, so its charge is common mode} 490 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 450 0 0 {name=M3 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 420 0 1 {name=l28 lab=outp}
C {lab_pin.sym} 780 450 0 0 {name=l29 lab=p1}
C {lab_pin.sym} 820 480 0 1 {name=l30 lab=outn}
C {lab_pin.sym} 820 450 0 1 {name=l31 lab=vss}
T {l=0.5u for the low vt, clears 0.4 v to 1 mv in under 5 ns at tt} 890 410 0 0 0.2 0.2 {}
