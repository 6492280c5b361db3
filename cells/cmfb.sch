v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 20 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 40 0 0 {name=p3 lab=outp}
C {iopin.sym} -300 60 0 0 {name=p4 lab=outn}
C {iopin.sym} -300 80 0 0 {name=p5 lab=vcmc}
C {ipin.sym} -300 100 0 0 {name=p6 lab=vocm}
C {ipin.sym} -300 120 0 0 {name=p7 lab=vcmref}
C {ipin.sym} -300 140 0 0 {name=p8 lab=p1}
C {ipin.sym} -300 160 0 0 {name=p9 lab=p2}
T {sense capacitors} 0 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CC1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vcmc}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=outp}
T {150 fF, bottom plate on the driven output} 20 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 150 0 0 {name=CC2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 120 0 1 {name=l3 lab=vcmc}
C {lab_pin.sym} 0 180 0 1 {name=l4 lab=outn}
T {refresh capacitors, charged to vocm - vcmref in hold} 400 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CR1 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l5 lab=r1t}
C {lab_pin.sym} 400 30 0 1 {name=l6 lab=r1b}
T {kit minimum, about Cc/2} 420 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 150 0 0 {name=CR2 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 120 0 1 {name=l7 lab=r2t}
C {lab_pin.sym} 400 180 0 1 {name=l8 lab=r2b}
T {hold: refresh from vocm and vcmref} 800 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MS1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=r1b}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=p2}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vocm}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {small: injection lands on vcmc} 840 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=MS2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l13 lab=r1t}
C {lab_pin.sym} 780 150 0 0 {name=l14 lab=p2}
C {lab_pin.sym} 820 180 0 1 {name=l15 lab=vcmref}
C {lab_pin.sym} 820 150 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MS3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l17 lab=r2b}
C {lab_pin.sym} 780 300 0 0 {name=l18 lab=p2}
C {lab_pin.sym} 820 330 0 1 {name=l19 lab=vocm}
C {lab_pin.sym} 820 300 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 450 0 0 {name=MS4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 420 0 1 {name=l21 lab=r2t}
C {lab_pin.sym} 780 450 0 0 {name=l22 lab=p2}
C {lab_pin.sym} 820 480 0 1 {name=l23 lab=vcmref}
C {lab_pin.sym} 820 450 0 1 {name=l24 lab=vss}
T {sample: share with the sense caps while the outputs are shorted} 1200 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MS5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 lab=r1b}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=p1}
C {lab_pin.sym} 1220 30 0 1 {name=l27 lab=outp}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=MS6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l29 lab=r1t}
C {lab_pin.sym} 1180 150 0 0 {name=l30 lab=p1}
C {lab_pin.sym} 1220 180 0 1 {name=l31 lab=vcmc}
C {lab_pin.sym} 1220 150 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MS7 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l33 lab=r2b}
C {lab_pin.sym} 1180 300 0 0 {name=l34 lab=p1}
C {lab_pin.sym} 1220 330 0 1 {name=l35 lab=outn}
C {lab_pin.sym} 1220 300 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 450 0 0 {name=MS8 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 420 0 1 {name=l37 lab=r2t}
C {lab_pin.sym} 1180 450 0 0 {name=l38 lab=p1}
C {lab_pin.sym} 1220 480 0 1 {name=l39 lab=vcmc}
C {lab_pin.sym} 1220 450 0 1 {name=l40 lab=vss}
