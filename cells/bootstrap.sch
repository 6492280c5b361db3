v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=l1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=l2 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=l3 lab=ph}
C {ipin.sym} -600 -340 0 0 {name=l4 lab=phb}
C {iopin.sym} -600 -320 0 0 {name=l5 lab=a}
C {iopin.sym} -600 -300 0 0 {name=l6 lab=b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=b}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=gate}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=a}
C {lab_pin.sym} 20 0 0 1 {name=l10 lab=vss}
T {main switch, minimum l for the lowest ron times gate charge, ron 160 ohm at ss_cold} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l11 lab=a}
C {lab_pin.sym} -20 250 0 0 {name=l12 lab=gate}
C {lab_pin.sym} 20 280 0 1 {name=l13 lab=bottom}
C {lab_pin.sym} 20 250 0 1 {name=l14 lab=vss}
T {lifts the bottom plate to v(a) within 0.1 ns} 90 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l15 lab=bottom}
C {lab_pin.sym} -20 500 0 0 {name=l16 lab=phb}
C {lab_pin.sym} 20 530 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l18 lab=vss}
T {grounds the bottom plate while the cap recharges} 90 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l20 lab=gate}
C {lab_pin.sym} 420 -30 0 1 {name=l21 lab=top}
C {lab_pin.sym} 420 0 0 1 {name=l22 lab=top}
T {recharges the boot cap in the off phase, well on the top plate} 490 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 250 0 0 {name=M5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 280 0 1 {name=l23 lab=gate}
C {lab_pin.sym} 380 250 0 0 {name=l24 lab=pass}
C {lab_pin.sym} 420 220 0 1 {name=l25 lab=top}
C {lab_pin.sym} 420 250 0 1 {name=l26 lab=top}
T {connects the boot cap to the gate, well on the top plate} 490 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 530 0 1 {name=l27 lab=pass}
C {lab_pin.sym} 380 500 0 0 {name=l28 lab=ph}
C {lab_pin.sym} 420 470 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 420 500 0 1 {name=l30 lab=vdd}
T {holds m5 off in the off phase} 490 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l31 lab=pass}
C {lab_pin.sym} 780 0 0 0 {name=l32 lab=ph}
C {lab_pin.sym} 820 30 0 1 {name=l33 lab=bottom}
C {lab_pin.sym} 820 0 0 1 {name=l34 lab=vss}
T {m5 gate follows the bottom plate, so its vgs stays at vdd} 890 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l35 lab=gate}
C {lab_pin.sym} 780 250 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 820 280 0 1 {name=l37 lab=stack}
C {lab_pin.sym} 820 250 0 1 {name=l38 lab=vss}
T {cascode, keeps m9 and m11 below vdd while the gate is boosted} 890 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l39 lab=stack}
C {lab_pin.sym} 780 500 0 0 {name=l40 lab=phb}
C {lab_pin.sym} 820 530 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 820 500 0 1 {name=l42 lab=vss}
T {discharges the gate in 0.1 ns} 890 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=M10 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l43 lab=a}
C {lab_pin.sym} -20 750 0 0 {name=l44 lab=ph}
C {lab_pin.sym} 20 780 0 1 {name=l45 lab=bottom}
C {lab_pin.sym} 20 750 0 1 {name=l46 lab=vss}
T {near minimum, keeps the bottom plate from going below vss at the ph edge} 90 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 750 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 720 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 380 750 0 0 {name=l48 lab=ph}
C {lab_pin.sym} 420 780 0 1 {name=l49 lab=stack}
C {lab_pin.sym} 420 750 0 1 {name=l50 lab=vss}
T {precharges the gate through m8, so the top plate never runs more than vdd above it} 490 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 750 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 720 0 1 {name=l51 lab=pass}
C {lab_pin.sym} 780 750 0 0 {name=l52 lab=gate}
C {lab_pin.sym} 820 780 0 1 {name=l53 lab=bottom}
C {lab_pin.sym} 820 750 0 1 {name=l54 lab=vss}
T {ties the m5 gate to the bottom plate once boosted, where m7 runs out of overdrive} 890 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l55 lab=top}
C {lab_pin.sym} 1200 30 0 1 {name=l56 lab=bottom}
T {340 ff, about ten times the gate and top plate load, vgs 1.1 v at tt} 1260 -10 0 0 0.2 0.2 {}
C {capa.sym} 1200 300 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 270 0 1 {name=l57 lab=gate}
C {lab_pin.sym} 1200 330 0 1 {name=l58 lab=vss}
C {capa.sym} 1320 300 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1320 270 0 1 {name=l59 lab=top}
C {lab_pin.sym} 1320 330 0 1 {name=l60 lab=vss}
C {capa.sym} 1440 300 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1440 270 0 1 {name=l61 lab=bottom}
C {lab_pin.sym} 1440 330 0 1 {name=l62 lab=vss}
C {capa.sym} 1560 300 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1560 270 0 1 {name=l63 lab=pass}
C {lab_pin.sym} 1560 330 0 1 {name=l64 lab=vss}
C {capa.sym} 1680 300 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1680 270 0 1 {name=l65 lab=stack}
C {lab_pin.sym} 1680 330 0 1 {name=l66 lab=vss}
